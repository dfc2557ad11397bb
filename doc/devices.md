# Device thresholds and simulation speed

The table comes from `signoff sim signoff/dobex.toml devices` on 2026-12-22, single-device runs of the kit's models (W = 10 µm, |VDS| = 0.3 V). The same threshold definition was measured before the blocks were sized, with a script that was not kept, and gave the same values within 20 mV. The threshold is the gate-source voltage at a drain current of 100 nA·W/L, and the moderate-inversion figure is taken at 1 µA·W/L.

| Device | L (µm) | Vth tt (V) | Vth ss_cold (V) | Vth ff_hot (V) | VGS at 1 µA·W/L, tt (V) | same, ss_cold (V) |
|---|---|---|---|---|---|---|
| LV NMOS | 0.13 | 0.379 | 0.483 | 0.240 | 0.500 | 0.588 |
| LV NMOS | 0.5 | 0.208 | 0.313 | 0.068 | 0.309 | 0.395 |
| LV PMOS | 0.13 | 0.418 | 0.538 | 0.258 | 0.568 | 0.667 |
| LV PMOS | 0.5 | 0.371 | 0.456 | 0.243 | 0.515 | 0.579 |

At ss_cold (1.08 V, -40 C) a switch whose channel sits at VCM = 0.45 V has 0.63 V of gate drive, only 0.15 V above the short NMOS threshold. This is why the SCR discharge switches are bootstrapped and the test switch is a wide transmission gate.

## Simulation speed

The whole modulator netlist (about 400 transistors with the OTAs, `method=gear`, a 1 ns print step, no maximum step, started from the zero state) was timed in single-threaded runs on an 8-core machine with seven runs in parallel. With `reltol=1e-3` it ran at 1.6 clocks per CPU second: `settle` at ss_cold took 373 s for 591 clocks, `dc` at ss_cold 215 s for 334 clocks and `tone` at tt 1,279 s for 2,127 clocks. That setting lost one `settle` run at ss_cold to "timestep too small" near its end, so the benches use `reltol=5e-4`, which ran the same ss_cold deck to the end in 455 s, or 1.30 clocks per CPU second. A trial with `reltol=1e-4` and a 0.1 ns maximum step ran at 0.45 clocks/s.

That is three times slower than the 4 clocks/s of the plan, so every record is held at the shortest length that its row allows:

| Bench | Clocks | Reason | Resolution of the figure |
|---|---|---|---|
| settle | 591 | 2 µs after EN plus 512 clocks | 1/64 for each 64-clock window |
| zero | 334 | 2 µs plus sinc2 over 128 (255 bits) | sinc2 over 128 |
| dc | 334 | as zero | sinc2 over 128 |
| tone | 2,127 | 2 µs plus 2,048 clocks for the spectrum | 18.75 kHz bins |
| agree | 875 | 2 µs, then three levels of 255 counted clocks with 16 settling clocks after each step | sinc2 over 128 at each level |

The sinc2 output over 128 moves in steps of 1/16384 (6.1e-5), with each decision weighted from 1/16384 at the ends of the 255-clock window to 1/128 at its centre. At a steady level the density scatters by a few of these steps with the clock at which the window starts (0.49951 to 0.49982 at 0 FS at tt, below), far inside the 0.005 that the agreement rows allow between model and transistors.

At 1.3 clocks/s the modulator benches of one CI run take about 220 CPU minutes, most of it the 33 runs of `zero` (three corners and 30 mismatch samples at tt), or about 30 minutes on 8 cores. The tone run alone takes about 27 minutes and has its own time-out.

## Agreement record

The `agree` bench runs one transistor record. The input starts at -0.5 FS with EN and is counted from clock 78 as in `zero` and `dc`. It then steps to 0 and to +0.5 FS, half a period before a clock edge, and each level is counted over 255 clocks after a settling gap. The script reads the input sources from the record and finds each level's stretch there, so it stops on a level order other than -0.5, 0, +0.5 FS, on an input at no level and on a stretch too short for its window. The model still runs once per level from EN and is counted from clock 78, since it takes a DC input only.

The gap was measured at tt on a record with 128 clocks after each step (`scripts/agree.py --gap 128 --sweep`, run by hand on 2026-12-23 with the corner's header and the extracted core). The density of the counted window shows no recovery at any gap, and from the first clock after the step it lies within the scatter that later starts give:

| Level after the step | Gap 0 | Gap 4 | Gap 8 | Gap 16 | Gaps 64 to 128 | From EN, own record |
|---|---|---|---|---|---|---|
| 0 FS | 0.49963 | 0.49957 | 0.49963 | 0.49957 | 0.49957 to 0.49976 | 0.49957 |
| +0.5 FS | 0.72784 | 0.72784 | 0.72809 | 0.72791 | 0.72778 to 0.72815 | 0.72797 |

The bench keeps 16 clocks as a margin, because the decisions of the first 16 clocks would weigh 0.0083 together if they were still disturbed. The record then holds 875 clocks against 3 × 334 for three records from EN.

| Run at tt, 2026-12-23 | Clocks | CPU | m05 | zero | p05 | \|model - transistors\| |
|---|---|---|---|---|---|---|
| Three records from EN (commit 7daafe5) | 1,002 | 2,272 s | 0.27118 | 0.49957 | 0.72797 | 0.00098, 0.00019, 0.00152 |
| One record, 16-clock gaps | 875 | 1,385 s | 0.27118 | 0.49957 | 0.72778 | 0.00098, 0.00018, 0.00171 |

Both are transistor runs of the extracted core with the other blocks as schematics, made by hand with the tt header of `signoff sim` and the model on the typical parameters of `tests/cases/params_tt.txt` without its comment lines, which `model.py` does not read (model densities 0.27020, 0.49976 and 0.72949). The CPU times are the user and system time of ngspice on this machine while other runs shared it. The three older records ran at a load of about 13 on 8 cores and the new one at about 7, so part of the 39 % saving is the load, and the clock count alone gives 13 %. The wall time of the bench falls with its CPU time, since its records always ran one after the other.

