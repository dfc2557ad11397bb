# Crossing runs

Besides the three locked corners, each block's shortest bench was run once at fast devices and 125 C with the supply at its lowest, 1.08 V, where the kit's fast corner leaves the least gate drive. The tone bench was run once at ss_cold. These runs are outside CI. All are schematic runs with `signoff sim signoff/dobex.toml BENCH --corner ff_hot --at vdd=1.08` (or `--corner ss_cold` for the tone), on 2026-12-22.

| Bench | Figure | ff_hot, 1.32 V (CI corner) | ff_hot, 1.08 V |
|---|---|---|---|
| comp | decision for 1 mV | 0.59 ns | 0.88 ns |
| comp | D held through phi2 | yes | yes |
| clkgen | non-overlap | 0.35 ns | 0.47 ns |
| clkgen | phi2 width | 12.7 ns | 12.6 ns |
| startup | bias settled after EN or VDD ramp | 0.89 µs | 0.96 µs |
| stab1 | OTA1 phase margin, differential and CMFB | 75.4, 66.7 deg | 74.7, 65.2 deg |
| stab2 | OTA2 phase margin, differential and CMFB | 69.0, 63.5 deg | 68.9, 61.7 deg |
| ron | discharge switch R_on / R_DAC, 4 µm switch | 7.6 % | 11.2 % |
| ron | discharge switch R_on / R_DAC, 5 µm switch | 6.1 % | 9.1 % |

The stab1 figures were taken with every DAC switch open. The bench now holds the DAC in its φ1 state, which gives 71.6 deg at ff_hot and 1.32 V in the whole run. The 5 µm switch figure at 1.32 V is from the whole run as well.

Only the discharge switch missed its budget at the crossing. It was widened and the case is now the project's row `ron_low_supply`, run in CI.

The tone bench at ss_cold gave 73.8 dB SNDR for the -6 dBFS tone (2,048 clocks, bin 5), against 73.4 dB at tt from the same design. Both runs used `reltol=1e-3`; the benches have since moved to `reltol=5e-4`.
