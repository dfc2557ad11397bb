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
| offset | 113 | 16 clocks for the loop to settle after EN, 64 clocks at zero input, one clock for the input step and 32 clocks at 0.1 V for the gain | 0.1 mV rms against an offset sigma of 1.0 mV at tt, 2.2 mV before the DAC capacitor was split (below) |
| dc | 334 | as zero, at +0.5 FS | sinc2 over 128 |
| tone | 2,127 | 2 µs plus 2,048 clocks for the spectrum | 18.75 kHz bins |
| agree | 875 | 2 µs, then three levels of 255 counted clocks with 16 settling clocks after each step | sinc2 over 128 at each level |

The sinc2 output over 128 moves in steps of 1/16384 (6.1e-5), with each decision weighted from 1/16384 at the ends of the 255-clock window to 1/128 at its centre. At a steady level the density scatters by a few of these steps with the clock at which the window starts (0.49951 to 0.49982 at 0 FS at tt, below), far inside the 0.005 that the agreement rows allow between model and transistors.

### Offset bench

The offset row takes 30 mismatch samples at tt, so its record is the one worth cutting hardest. The `offset` bench starts the loop from EN as the other modulator benches do and counts from clock 16, holds the input at zero for 64 clocks, steps it to 0.1 V differential inside clock 80 and counts clocks 81 to 112 for the gain. It stops after 2.96 µs, where the `zero` deck used to run 10.56 µs for the same figure. `zero` now ends after its sinc2 window and gives only `zero_density` at the corners.

Each record is read with the first integrator's change added back as a fraction of a step (`output_mv` in `scripts/bitstream.py`), which resolves the output far below one bit. The step is now fitted over the record itself, as half the difference of the change of x1 between a zero and a one at the clock edges. The fixed 0.13 V that `zero` used was 6 % short of the 0.138 V that the extracted core gives at tt, and that error scaled the correction, which moved single samples by up to 0.41 mV in the comparison below. The fit also refuses a record in which x1 does not follow the decisions, such as one started before the loop runs (at clock 4 or 5 at tt), and a step of the wrong sign.

The lengths were chosen before the DAC capacitor was split (offset notes, section Split DAC capacitor), on records of the old `zero` deck, which holds the loop at zero input for 333 clocks from EN and at 0.1 V after that. Each record was read again over every start and length with the script's functions, in a hand-run script that was not kept, and compared with the figure of clocks 8 to 332 (325 clocks) of the same record. At nominal the offset of that record is -0.638 mV at tt, and windows starting anywhere from clock 8 give:

| Zero-input clocks | Range over starts | Sigma over starts |
|---|---|---|
| 32 | -0.934 to -0.434 mV | 0.111 mV |
| 64 | -0.812 to -0.504 mV | 0.071 mV |
| 128 | -0.715 to -0.555 mV | 0.034 mV |
| 255 | -0.643 to -0.586 mV | 0.014 mV |

Over the nine records of the nominal and the first eight mismatch samples, a 64-clock window misses the 325-clock figure by 0.095 mV rms (0.358 mV at most), and a 32-clock window by 0.137 mV rms (0.626 mV at most). The decks hold no noise, so the scatter comes from the bit pattern. The idle pattern is 0011 with slips, and the SCR charge of a clock depends on the decision before it (model notes), so the charge per clock moves with the share of decisions that change. Added in squares to a sigma of 2.2 mV, 0.1 mV is worth 0.002 mV, so 64 clocks are ample, and 32 clocks would do. Windows from clock 8 on scatter no more than later ones, while windows from clocks 6 and 7 still miss by up to 0.48 mV. The bench starts at clock 16 to keep a margin. The gain, read over 16 to 64 clocks from the first edge after the step, lies within 0.9114 to 0.9166 at nominal for every start, so 32 clocks give it to 0.2 %, or 0.01 mV on a 5 mV offset.

The short bench was then run on the same mismatch samples. signoff's seeds follow the sample index, so `--samples 8` draws the same devices in both benches. All runs are of the extracted core with merged fingers and the other blocks as schematics, on 2026-12-24: `signoff sim signoff/dobex.toml zero --corner tt --samples 8 -j 2` with the old deck (its post step failed on the changed script, so its records were read by hand), and `signoff sim signoff/dobex.toml offset --corner tt --samples 8 -j 2`.

| Sample | `offset` bench (mV) | Old record, 255 clocks, fitted step (mV) | Old record, 255 clocks, fixed 0.13 V step as `zero` read it (mV) |
|---|---|---|---|
| nominal | -0.681 | -0.640 | -0.477 |
| 1 | 2.065 | 2.067 | 1.986 |
| 2 | -1.413 | -1.494 | -1.384 |
| 3 | -0.427 | -0.203 | 0.002 |
| 4 | -5.290 | -5.198 | -5.350 |
| 5 | -0.841 | -1.030 | -0.886 |
| 6 | -2.125 | -2.464 | -2.382 |
| 7 | -2.966 | -2.999 | -3.408 |
| 8 | -0.152 | -0.100 | 0.109 |
| mean ± 3 sigma of 1 to 8 | -7.90 to 5.11 | -7.98 to 5.13 | -8.27 to 5.44 |

The short bench differs from the long record by 0.166 mV rms, which is the pattern scatter of both records together, and its mean by 0.03 mV. The nominal line of the short bench is from `signoff sim signoff/dobex.toml offset --corner tt --samples 0`. All 30 samples, `signoff sim signoff/dobex.toml offset --corner tt` (2026-12-24, extracted), give a mean of -0.785 mV and a sigma of 2.148 mV, so offset_3sigma reads -7.23 to +5.66 mV. The gains lie between 0.9101 and 0.9185 and the steps between 0.1380 and 0.1384 V.

`zero` without its gain record gives the same figures at tt as before: a density of 0.49969, x1 and x2 peaks of 0.3226 and 0.2506 V, and 127 ones (`signoff sim signoff/dobex.toml zero --corner tt`, before and after, 2026-12-24, extracted). The record up to the last counted clock is the same simulation, because the input had no breakpoint before 8.68 µs.

### Fault benches

A fault reruns its row at every corner. The swapped SCR resistors and the swapped DAC2 resistors were caught by `dc` rows, a whole modulator record each. Each now fails a block row on a short bench, and both rows state the sense of a feedback path, which every corner must keep:

| Row | Bench | Record | tt | ss_cold | ff_hot | With the fault |
|---|---|---|---|---|---|---|
| scr_feedback: charge of a one taken from SUMP against SUMN, ≥ 163 fC | `charge` | 16 clocks, held summing nodes | 344.7 fC | 377.0 fC | 310.3 fC | -344.7, -377.0, -310.3 fC |
| dac2_feedback: x2 lowered by a one and raised by a zero, ≥ 40 mV | `dac2` | 23 clocks | 90.0 mV | 74.3 mV | 108.8 mV | -90.0, -74.3, -108.8 mV |

Each bound is half of the design value: 0.4 V on each side's 408 fF, or 326 fC between the summing nodes, for the SCR DAC, and 0.4 V across R_D2 for 12.5 ns into C2 on each side, 81 mV differential, for DAC2. `charge` reads the decision from D at the start of each window, so the figure keeps its meaning if the decision sequence changes. `dac2` runs the bias cell, clkgen, int2 and the comparator as a load, with the first integrator's outputs held at VCM and D alternating as in `charge`. It reads x2 1 ns before three falling CLK edges from clock 20.5 on, well after RUN, which rises at clock 7 at tt, 6 at ff_hot and 9 at ss_cold. The faults were checked by hand in copies of the project with each patch applied by `patch -p1` and built as its `[[fault]]` entry says, with `signoff sim signoff/dobex.toml charge --corner CORNER` and the same for `dac2` (2026-12-24, extracted core, before the DAC capacitor was split; the whole run in the README catches both again on the split capacitor).

### Bench times

CPU times are the user time of `signoff sim` at tt with `/usr/bin/time`, including signoff's own start, on 2026-12-24 while other runs shared the machine (load 2 to 9 on 8 cores):

| Bench | Simulated | CPU before | CPU after |
|---|---|---|---|
| zero | 10.56 µs, then 8.7 µs | 328 s | 250 s |
| offset samples | 10.56 µs (`zero`), then 2.96 µs (`offset`) | 338 s a sample (9 runs of `zero` in 3,045 s) | 88 s nominal, 91 s a sample over 8, 105 s a sample over 30 at a load of 8 to 9 |
| scr_swapped, at each corner | `dc`, 8.7 µs, then `charge`, 0.42 µs | 323 s (`dc`) | 28 to 30 s (`charge`) |
| dac2_swapped, at each corner | `dc`, then `dac2`, 0.6 µs | 323 s (`dc`) | 37 to 42 s (`dac2`) |

The whole run of ac68ed7 (below) spent 176 minutes on the 33 runs of `zero` and 33 minutes on each of the two faults. With these benches the 30 offset samples took 53 CPU minutes, the three corners of `zero` about 13, and the two faults about 4 together. The corner runs of `zero` and `dc` were not timed here, so those totals scale the tt times. The tone run alone takes about 35 minutes and has its own time-out. The `zero` record now carries the production test as well and runs 30.5 µs with TEST high (test logic notes, section In the top level); in the whole run named in the README each of its corners took 30 to 32 minutes while eight runs shared the machine.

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

### Drawn second integrator and bias

The `tone` bench at tt was timed on three configurations at once, one core each, with four to six runs sharing the machine (`/usr/bin/time signoff sim signoff/dobex.toml tone --corner tt`, 2026-12-24 and 25):

| Leaves extracted | CPU time | SNDR of the single record |
|---|---|---|
| core | 2,042 s | 74.03 dB |
| core and bias | 2,582 s | 73.23 dB |
| core, second integrator and bias | 2,370 s | 71.62 dB |
| core and second integrator | 2,939 s | 66.97 dB |

The second integrator and the bias add 16 % of CPU time to the tone against the core alone. The same configuration with the resized comparator as a schematic took 3,269 s while four to six runs shared the cores and gave 75.15 dB. The whole `.ci/run` of f8daec3 took 79 minutes on 8 cores: the modulator's rows 59 minutes and its faults 16, over the 60 minutes aimed at. The runs with one of the two leaves extracted ran while more runs shared the machine, so their times are not comparable with the other two. A single record holds only about ten in-band bins, so its SNDR moves by a dB or two with any change of the circuit. The averaged records of `make tone-average` would compare the leaves better. They have not been run on the drawn leaves yet.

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

That run still took the offset samples from `zero` and caught the two circuit faults with `dc` (section Bench times). No whole run has been made with the short benches yet.

The tone ran 35 minutes on the merged-finger core, against 63 minutes of wall time on Magic's netlist in the run of 2026-12-23 before it (and about 27 minutes of one core on the schematics in the first cut).
