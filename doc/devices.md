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
| zero | 405 | 2 µs plus sinc2 over 128 (255 bits), then 8 clocks at 0.1 V and 64 counted clocks for the gain | sinc2 over 128; offset far below one bit (below) |
| dc | 334 | as zero, without the gain record | sinc2 over 128 |
| tone | 2,127 | 2 µs plus 2,048 clocks for the spectrum | 18.75 kHz bins |
| agree | 875 | 2 µs, then three levels of 255 counted clocks with 16 settling clocks after each step | sinc2 over 128 at each level |

The sinc2 output over 128 moves in steps of 1/16384 (6.1e-5), with each decision weighted from 1/16384 at the ends of the 255-clock window to 1/128 at its centre. At a steady level the density scatters by a few of these steps with the clock at which the window starts (0.49951 to 0.49982 at 0 FS at tt, below), far inside the 0.005 that the agreement rows allow between model and transistors.

Every mismatch sample of `zero` runs the whole record, because the same deck gives `zero_density` at the corners. The offset is read from the 255 zero-input clocks with the first integrator's change added back, which resolves it far below one bit (6.3 mV at the input for 255 clocks). The gain record adds 21 % to the run and is read in the same way. The gain needs little resolution, because an error of 1 % in it moves a 2 mV offset by only 20 µV. The record's own resolution was not measured apart from the mismatch samples, whose gains at tt lie between 0.904 and 0.924 with their own resistors and capacitors.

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

### Extracted core with merged fingers

Magic writes the drawn core as 391 instances, one for each finger of a device (the input device M1P, 300 µm in 30 fingers, becomes 30 instances of 10 µm), against 112 in the schematics. `scripts/merge_fingers.py` joins the fingers of each device (same model, gate, bulk and L, drain and source on the same pair of nets) into one instance with the widths, junction areas and perimeters summed and `ng` the number of fingers, and keeps every capacitance, resistor and net as Magic wrote them. The result has 137 instances, 52 of them MOS in place of 306. The modulator benches simulate it (`extracted` on the core in `signoff/dobex.toml`).

Both netlists were run at once, one core each, with the machine shared by other runs (`signoff sim signoff/dobex.toml dc --corner tt`, and the same configuration without `extracted` for Magic's netlist, 2026-12-23, extracted core):

| Figure | Magic's netlist | Merged fingers |
|---|---|---|
| `dc` CPU time | 758 s | 391 s |
| density, sinc2 over 128 | 0.72797 | 0.72821 |
| plain density (ones of 255) | 0.72549 (185) | 0.72941 (186) |
| x1 peak | 0.431 V | 0.451 V |
| x2 peak | 0.313 V | 0.319 V |
| power | 1.1758 mW | 1.1755 mW |
| `stab1` CPU time | 25.0 s | 10.3 s |
| ota1_pm, unity-gain frequency | 68.2 deg, 148.4 MHz | 70.6 deg, 156.1 MHz |
| ota1_cmfb_pm, unity-gain frequency | 66.9 deg, 21.6 MHz | 70.4 deg, 22.6 MHz |

The merged netlist runs `dc` 1.94 times faster. The density and the power agree within one bit and 0.03 %, and the bitstreams differ by one decision in 255. The peak of x1, which depends on the sequence, differs by 20 mV. OTA1 gains 2.4 degrees of phase margin and 5 % of bandwidth. The kit's PSP model gives a device of n fingers less drain capacitance than n instances of one finger at the same current. For the output device M6P (250 µm in 50 fingers) a single-device run at tt (source-gate 0.5 V, source-drain 0.6 V, 10 MHz, a hand-run deck not kept) gave 103 fF against 128 fF, with equal drain current (456 µA) and output conductance. The difference stayed the same with the junction areas set to zero, so it lies in the model's own per-instance terms, not in Magic's areas. The schematics place every device with its `ng` fingers, so the merged netlist is read by the model as the schematic is.

## Whole run

The whole `.ci/run` of commit ac68ed7 on a clean clone took 59 minutes on 8 cores, against 97 to 108 minutes before the fingers were merged and the agreement levels shared one record. The modulator's rows took 46 minutes and its faults 10. The table sums the wall time of each bench's runs in that run, from the times its run folders were written. Eight runs shared the eight cores all along, so these are close to CPU time.

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| zero | 33 | 176 | 5.7 |
| agree | 3 | 63 | 21.1 |
| settle | 3 | 36 | 13.6 |
| tone | 1 | 35 | 34.5 |
| model | 3 | 24 | 8.1 |
| dc | 3 | 18 | 6.0 |
| ron | 4 | 7 | 1.8 |
| the other benches | 26 | 4 | 0.9 |

The tone ran 35 minutes on the merged-finger core, against 63 minutes of wall time on Magic's netlist in the run of 2026-12-23 before it (and about 27 minutes of one core on the schematics in the first cut).
