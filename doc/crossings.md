# Crossing runs

Besides the three locked corners, each block's shortest bench and `dc` were run once at the crossings that the specification's ranges allow, outside CI. Fast devices at 125 C with the supply at its lowest, 1.08 V, leave the kit's fast corner the least gate drive, and they run from `signoff/dobex.toml` with `--at vdd=1.08`. Passives against devices run from `crossings/crossings.toml`, which includes `signoff/dobex.toml` and adds four corners:

| Corner | Devices | Resistors, capacitors | Supply | Temperature |
|---|---|---|---|---|
| tt_bcs | tt | bcs | 1.2 V | 27 C |
| tt_wcs | tt | wcs | 1.2 V | 27 C |
| ss_bcs | ss | bcs | 1.08 V | -40 C |
| ff_wcs | ff | wcs | 1.32 V | 125 C |

It lives outside `signoff/`, so CI does not run it. A crossing is run with, for example, `signoff sim crossings/crossings.toml dc --corner tt_bcs`.

## Present design, extracted core

Every figure in this table comes from `signoff sim` on 2026-12-23 with the core simulated from its extracted layout and the other blocks as schematics, with R_DAC = 2.6 kOhm, 8 um discharge switches, R2 = 70.2 kOhm and R_D2 = 123.2 kOhm. The `ron` figures at 1.08 V are those of the row `ron_low_supply`, which `signoff sim` runs at every corner it is given.

| Bench | Figure (row limit) | ff_hot, 1.08 V | tt_bcs | tt_wcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| comp | decision for 1 mV (3 ns) | 0.88 ns | 0.88 ns | 0.88 ns | 2.00 ns | 0.59 ns |
| comp | D held through phi2 | yes | yes | yes | yes | yes |
| comp | kickback (10 mV) | 5.8 mV | 6.4 mV | 6.4 mV | 3.2 mV | 8.3 mV |
| clkgen | non-overlap (0.2 ns) | 0.47 ns | 0.45 ns | 0.45 ns | 0.69 ns | 0.35 ns |
| startup | bias settled (1 us) | 0.20 us | 0.10 us | 0.11 us | 0.09 us | 0.11 us |
| stab1 | OTA1 margin, differential and CMFB (55, 50 deg) | 64.7, 65.6 deg | 65.0, 64.7 deg | 71.3, 68.7 deg | 64.2, 52.9 deg | 71.4, 72.1 deg |
| stab2 | OTA2 margin, differential and CMFB (55, 50 deg) | 68.4, 61.4 deg | 69.0, 64.1 deg | 76.5, 70.9 deg | 68.4, 61.1 deg | 76.2, 70.0 deg |
| ron | R_on / R_DAC at the corner's supply (10 %) | 7.4 % | 5.9 % | 4.6 % | **10.9 %** | 4.0 % |
| ron | R_on / R_DAC at 1.08 V (10 %) | 7.4 % | 8.2 % | 6.2 % | **10.9 %** | 5.8 % |
| ron | W/tau (6) | 9.7 | 9.9 | 6.9 | 9.7 | 6.9 |
| pairs | worst pair skew (0.5 %) | 0.32 % | 0.32 % | 0.26 % | 0.32 % | 0.26 % |
| dc | density at +0.5 FS (0.6 to 0.9) | | 0.778 | 0.690 | 0.780 | 0.687 |
| dc | x1 peak (0.5 V) | | 0.446 V | 0.416 V | 0.457 V | 0.411 V |
| dc | x2 peak (0.5 V) | | 0.416 V | 0.245 V | 0.413 V | 0.226 V |
| dc | summing-node peak | | 57.6 mV | 61.0 mV | 57.6 mV | 58.0 mV |
| dc | power | | 1.37 mW | 1.03 mW | 0.91 mW | 1.68 mW |

At the locked corners the same `ron` runs give R_on of 7.8 % at ss_cold and 5.1 % at ff_hot, and W/tau of 6.79 at ss_cold. The SCR time constant is longest with wcs passives at any temperature, 1.82 to 1.84 ns, so W/tau is smallest there (6.8 to 6.9) and not only at ss_cold.

On the first drawn layout one figure missed its budget. With ss devices at -40 C and 1.08 V and the bcs R_DAC, the discharge switch reached 10.9 % of R_DAC. The budget is there to keep the SCR window, and W/tau was 9.7 at that crossing because the bcs parts shorten tau. The layout with the two discharge paths wired as mirror images (offset notes, section On the drawn core) took about 5 fF off each switch's gate node, and the same crossing now gives 9.69 % and W/tau of 10.27 (`signoff sim crossings/crossings.toml ron --corner ss_bcs`, extracted, 2026-12-23). The CMFB margin of OTA1 at the same crossing, 52.9 deg on the first layout, is the smallest of all cases, 2.9 deg over its row.

The tone bench was run once at ss_cold and once at ss_bcs on the first drawn layout, and at tt for comparison, each alone on a core (`signoff sim signoff/dobex.toml tone --corner tt` and `--corner ss_cold`, `signoff sim crossings/crossings.toml tone --corner ss_bcs`, extracted, 2026-12-23):

| Corner | SNDR | HD2 | HD3 |
|---|---|---|---|
| tt | 69.29 dB | -70.7 dBc | -74.8 dBc |
| ss_cold | 73.00 dB | -78.2 dBc | -74.6 dBc |
| ss_bcs | 66.52 dB | -67.0 dBc | -76.2 dBc |

Second harmonics of -67 to -71 dBc in a differential loop come from an asymmetry, and the first drawn layout had one: the unequal wiring of the two discharge paths that also gave its +4 mV offset. The case under 71 dB was mended at that cause by the mirrored layout: the same crossing now gives 75.35 dB SNDR, HD2 -77.2 dBc and HD3 -80.0 dBc (`signoff sim crossings/crossings.toml tone --corner ss_bcs`, extracted, 2026-12-23, commit 7a12e6a). The tone at tt on the mirrored layout is that of the whole run named in the README.

## Earlier runs

The tables below were taken on the schematic before the core was drawn, and are kept because the sizing choices above rest on them.

### Fast devices at 1.08 V, first cut

Schematic runs with `signoff sim signoff/dobex.toml BENCH --corner ff_hot --at vdd=1.08` on 2026-12-22, with the first-cut R_DAC of 3.2 kOhm and the `ron` bench's earlier one-sided reading of a single pulse.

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

### Second integrator against passives

Since the second integrator's swing follows its RC product more than its devices, it was sized at the crossings of device corners with the opposite passive corners. Every figure below is from the schematic on 2026-12-22, with R2 = 70.2 kΩ and R_D2 = 123.2 kΩ.

| Bench | Figure | Corner or crossing | Value | Run |
|---|---|---|---|---|
| dc | x2_peak_v (row 0.5 V) | tt | 0.304 V | `signoff sim signoff/dobex.toml dc --corner tt` |
| dc | x2_peak_v | ss_cold | 0.237 V | `signoff sim signoff/dobex.toml dc --corner ss_cold` |
| dc | x2_peak_v | ff_hot | 0.433 V | `signoff sim signoff/dobex.toml dc --corner ff_hot` |
| dc | x2_peak_v | tt_bcs | 0.428 V | `signoff sim crossings/crossings.toml dc --corner tt_bcs` |
| dc | x2_peak_v | tt_wcs | 0.235 V | `signoff sim crossings/crossings.toml dc --corner tt_wcs` |
| dc | x2_peak_v | ss_bcs | 0.441 V | `signoff sim crossings/crossings.toml dc --corner ss_bcs` |
| dc | x2_peak_v | ff_wcs | 0.264 V | `signoff sim crossings/crossings.toml dc --corner ff_wcs` |
| dc | x1_peak_v (row 0.5 V) | tt | 0.425 V | as above |
| dc | x1_peak_v | ss_cold | 0.410 V | as above |
| dc | x1_peak_v | ff_hot | 0.464 V | as above |
| dc | x1_peak_v | tt_bcs | 0.462 V | as above |
| dc | x1_peak_v | tt_wcs | 0.400 V | as above |
| dc | x1_peak_v | ss_bcs | 0.463 V | as above |
| dc | x1_peak_v | ff_wcs | 0.437 V | as above |
| dc | density (row 0.6 to 0.9) | tt | 0.738 | as above |
| dc | density | ss_cold | 0.699 | as above |
| dc | density | ff_hot | 0.787 | as above |
| dc | density | tt_bcs | 0.792 | as above |
| dc | density | tt_wcs | 0.697 | as above |
| dc | density | ss_bcs | 0.795 | as above |
| dc | density | ff_wcs | 0.693 | as above |
| settle | density64, every window (row 0.48 to 0.52) | tt | 0.5 | `signoff sim signoff/dobex.toml settle --corner tt` |
| settle | density64, every window | ss_cold | 0.5 | as above, `--corner ss_cold` |
| settle | density64, every window | ff_hot | 0.484 to 0.516 | as above, `--corner ff_hot` |
| tone | sndr_db, -6 dBFS (row 68 dB) | tt | 73.0 dB | `signoff sim signoff/dobex.toml tone --corner tt` |
| zero | density, sinc2 over 128 (row 0.495 to 0.505) | ff_hot | 0.5 | `signoff sim signoff/dobex.toml zero --corner ff_hot --samples 0` |
| stab2 | pm_dm, pm_cm (rows 55 and 50 deg) | tt | 72.9, 67.7 deg | `signoff sim signoff/dobex.toml stab2 --corner tt` |
| stab2 | pm_dm, pm_cm | ss_cold | 75.8, 69.1 deg | as above, `--corner ss_cold` |
| stab2 | pm_dm, pm_cm | ff_hot | 68.5, 63.2 deg | as above, `--corner ff_hot` |
| stab2 | pm_dm, pm_cm | tt_bcs | 69.0, 64.1 deg | `signoff sim crossings/crossings.toml stab2 --corner tt_bcs` |
| stab2 | pm_dm, pm_cm | tt_wcs | 76.5, 70.9 deg | as above, `--corner tt_wcs` |
| stab2 | pm_dm, pm_cm | ss_bcs | 68.4, 61.1 deg | as above, `--corner ss_bcs` |
| stab2 | pm_dm, pm_cm | ff_wcs | 76.2, 70.0 deg | as above, `--corner ff_wcs` |

At ff_hot three of the eight settle windows hold 31 or 33 ones of 64 (255 of 512 in all), where the first cut had 32 in each (the same run on the first-cut second integrator, same day). The row allows 31 to 33, so one more count off in a window would fail it at that corner. The tone at tt gives 73.0 dB against 74.2 dB in the first cut's whole run.

The largest second-integrator peak is now at ss devices with bcs parts, 0.44 V, and the first integrator stays at 0.46 V or less everywhere. The bcs cases also convert with the highest density (about 0.79 at +0.5 FS), because the input resistors and the DAC capacitor are then both 10 % low, which raises the modulator gain by about 23 %.
