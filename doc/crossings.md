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

## Process against passives

Since the second integrator's swing follows its RC product more than its devices, the crossings of device corners with the opposite resistor and capacitor corners are run from `crossings/crossings.toml`. That configuration includes `signoff/dobex.toml`, so it has the same kit, kind, rows and benches, and adds four corners:

| Corner | Devices | Resistors, capacitors | Supply | Temperature |
|---|---|---|---|---|
| tt_bcs | tt | bcs | 1.2 V | 27 C |
| tt_wcs | tt | wcs | 1.2 V | 27 C |
| ss_bcs | ss | bcs | 1.08 V | -40 C |
| ff_wcs | ff | wcs | 1.32 V | 125 C |

It lives outside `signoff/`, so CI does not run it. A locked corner is run from `signoff/dobex.toml` and a crossing with `signoff sim crossings/crossings.toml dc --corner tt_bcs`. Every figure below is from the schematic on 2026-12-22, with R2 = 70.2 kΩ and R_D2 = 123.2 kΩ.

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
