# Real-number model

The model in `model/dobex.sv` is the loop of the modulator written as its equations, in real-number SystemVerilog for Icarus. It carries the conversion rows that need long records (SNDR, jitter loss, dynamic range and gain) at every corner, and it stands in for the analog blocks on the test-logic bench. Its numbers are never typed in. `scripts/characterise.py` simulates the blocks at the corner and writes them into a parameter file, which the model reads at start-up.

## Loop equations

The state is kept as differential voltages. For each integrator, y is the charge on its capacitor expressed as a voltage and x is the OTA output, so the summing-node voltage is v = y - x. Every clock period is stepped at the rising CLK edge, after the comparator has decided d = +1 (BS = 1) when x2 > comp_offset and d = -1 otherwise. The period is cut into `steps` equal parts (32 by default), and in each part we apply:

    dy1/dt = (u - v1) / (Rin C1) - 2 i_scr(t) / C1
    dy2/dt = (x1 - v2) / (R2 C2) - [2 i_d2 + v2 / R_D2] / C2      (the bracket only in phi2)
             - 2 q_tail exp(-(t - t_off)/tau_d2) / (tau_d2 C2)       (from phi2's end to the next phi2)
    dx/dt  = 2 pi GBW (v - g(x)),   g(x) = offset + x/A + a2 x^2 + a3 x^3

The OTA step is taken exactly for the linear part, and x is clipped at its output limits. When x is clipped, v grows and the input current drops, as it does in the circuit. In test mode the input is u = 0 and the mid-points see VCM through Rin/2, so the first term becomes -2 v1 / (Rin C1).

The SCR pulse of a decision d after the decision before it carries one of four charges (q_pos_pos, q_pos_neg for d = +1 after +1 or -1, and q_neg_pos, q_neg_neg for d = -1), plus c_sum times the summing-node voltage at the start of the period. C_DAC discharges to that voltage, so the charge grows with it, and c_sum comes out near C_DAC plus the switches' and wiring's share. The charge also grows with the comparator's overdrive |x2 - comp_offset| at the decision, which sets how late in the period D arrives: the four charges are those of a 10 mV overdrive, and the model adds dq(v) in the decision's sense, linear in log10 v through zero at 10 mV and the measured growth at 1, 100 and 400 mV, held beyond 1 and 400 mV. It takes dq_same_* when d equals the decision before it and dq_change_* when it does not, because the two grew differently. Since the clock generator closes the charging switches only after the SCR switches are off, the measured terms are below 0.06 fC at every corner; the model keeps them so that a circuit whose charge follows the comparator's timing again shows it in its figures (section Looking for the mechanism). It flows as q exp(-(t - t_on)/tau)/tau between the φ2 edges t_on and t_off, and what has not flowed by t_off is lost. DAC2 conducts i_d2_pos or i_d2_neg in the same window. When its switches open at the end of φ2, the ends of R_D2 that they drove are left floating at the reference, and their charge (the resistor's own capacitance to the substrate, the switches' junctions and the wire) flows on into C2 through R_D2. The model gives this tail the measured charge q_d2_tail a side, signed by the decision, with the time constant tau_d2, from the φ2 end until the next φ2 start, when the switches drive those ends again. Most of it arrives after the next decision (section Looking for the mechanism). Because φ2 ends just after the comparator edge on the drawn core, the part of both pulses after the period end is applied at the start of the next period, after that period's decision.

The input u is the testbench's `vin` plus `vos` plus white noise. The noise is drawn once a period with a standard deviation of vn sqrt(fs/2), which gives a density vn up to fs/2, and vn is the `noise` bench's input-referred figure at the same corner. Jitter moves t_on and t_off by independent Gaussian draws of `+jitter_ps` rms. The noise and the jitter have their own random streams from `+seed`, so a run with jitter has exactly the noise sequence of the run without it.

With `+noise_file=FILE` the noise is read from a file instead of drawn, so that the model can repeat the noise of a transistor record (section The tone averaged over records).

With `+dac=rz` the same charge per clock flows as a constant current within the φ2 window, and with `+dac=nrz` as a constant current from one φ2 start to the next. The loop is not refitted for those shapes.

## Parameters

| Name | Meaning | Source |
|---|---|---|
| fs | clock, from the bench clock's period | `charge` |
| rin | input resistor a side from the bench's source (100 Ω of it is the source) | `charge`: extra charge with 0.1 V at the inputs |
| c1 | C1 a side | `ota1`: input current over the rate of the charge state on the rising ramp, output within ±0.2 V |
| q_pos_pos, q_pos_neg, q_neg_pos, q_neg_neg | SCR charge a side for BS = 1 or 0 after a 1 or a 0, at zero summing-node voltage, extrapolated past the window | `charge`: holding sources' charge between rising edges |
| c_sum | growth of that charge with the summing-node voltage | `charge` at +20 and -20 mV |
| dq_same_1mv, dq_same_100mv, dq_same_400mv | growth of the charge a side, after an equal decision, when the comparator decides from 1, 100 or 400 mV instead of 10 mV | `charge`: the base case again at each comparator input |
| dq_change_1mv, dq_change_100mv, dq_change_400mv | the same after the other decision | `charge` |
| c_dac | mean of the four charges over VREFP - VREFN | `charge` |
| tau | SCR time constant, from both R_DAC | `charge` |
| t2_delay, t2_advance | φ2 start after the middle of the period, and φ2 end before the next rising edge (negative when it ends after) | `charge`: P2 against CLK |
| r2, c2 | second integrator resistor and capacitor | `int2`: input ramp |
| r_d2, i_d2_pos, i_d2_neg | DAC2 resistor and current a side | `int2`: DAC2 ramps |
| q_d2_tail, tau_d2 | charge a side that DAC2 gives after its switches open, and the time in which 1 - 1/e of it has flowed | `int2`: the charge state after each DAC2 ramp, with the reset still open |
| gain1, offset1, a2_1, a3_1, x1_min, x1_max | OTA1 DC transfer | `ota1`: slow ramps of the core's integrator |
| gbw1 | OTA1 gain-bandwidth | `ota1`: output over summing node for a 10 MHz tone |
| gain2 ... x2_max, gbw2 | the same for OTA2 | `int2` |
| comp_offset | comparator threshold at its input | `comp`: slow input ramp |
| vn | input-referred noise density, .noise estimate | `benches/noise.sp` |

The decks are in `benches/characterise/`, and none of them closes the loop, so the agreement rows judge a model whose every number comes from a block. `charge` holds the summing nodes, OTA1's outputs, the C1 plates and the CMFB sense at VCM and lets the comparator decide from a 10 mV input set half a period before each rising edge, so that D, DB and VALID reach the clock generator as they do in the loop. The decisions run 1 0 1 0 1 1 and then 0 0 0 1 0 1 1 1, which gives every pair of a decision and the one before it twice, and the charge of a clock is what the holding sources take between ends of φ2, 0.2 ns late, so that each window holds one pulse and, at its start, the charge that the φ1 charging step of the same decision couples into the summing nodes. The deck runs seven times: at VCM, at +20 and -20 mV differential with the inputs beside the summing nodes so that Rin carries nothing, and at VCM with 0.1 V at the inputs for Rin, each with the comparator deciding from 10 mV; then at VCM again with the comparator deciding from 1, 100 and 400 mV, whose charges less those of the 10 mV run give the dq terms. The script checks that every counted clock of the two slope runs gives the same slope, because at ss_cold the operating point falls back to a transient one. The time constant is fitted to the voltage across both R_DAC from 1 to 6 ns into φ2.

Both OTA decks run transients from the zero state with EN rising at 100 ps, as the chip starts, because at ss_cold the DC operating point of the front end fails through gmin and source stepping. After the bias has settled and the reset opens, a 10 MHz tone at the input gives the gain-bandwidth, and the input then steps to ±50 mV (±25 mV for the second integrator, whose R2 C2 is shorter), so that the integrating capacitor ramps the output slowly through its whole range, once down and once up. The summing nodes follow the DC transfer but lag it by the ramp rate over the gain-bandwidth, about 0.2 mV at 0.3 V/µs, with opposite signs in the two directions, so the script averages the summing-node voltages of both ramps at each output voltage. The OTA1 deck holds the DAC in its φ1 state and the second integrator in reset, so that R2 loads OTA1 into a virtual ground, as in the loop, and drives the input symmetrically about VCM. An OTA is fitted where its incremental gain is at least half its value at zero output, and its output limit is where that gain has fallen to a fifth. The OTA1 deck also records half the difference of the two input currents, and C1 a side is twice that current over the rate of the charge state (x1 plus the summing-node voltage) where the output lies within ±0.2 V on the rising ramp. The script checks the orientations it finds against each other (the ramp of x1, the sweeps, the comparator sense and the signs of all four feedback charges) and stops if any disagree.

The second integrator's deck opens its reset for three short ramps before the slow ones: the input stepped to 0.1 V, then DAC2 for a one and for a zero, each 15 ns with its switches driven by ideal sources. R2 over its current and the rate of the charge state give R2 and C2, and the DAC2 ramps give i_d2 and R_D2. After each DAC2 ramp the reset stays open for 15 and 10 ns, so that the charge state goes on moving while the floating ends of R_D2 empty into C2. That further change, times C2/2, is q_d2_tail, and the time in which it reaches 1 - 1/e of itself is tau_d2; the script stops if the tail moves against its ramp, has no time constant in the record, or still moves by more than 2 % of itself over the last tenth of the window.

## Figures of the bench

The `model` bench characterises, then runs the model:

| Figure | Runs |
|---|---|
| sndr_db | -6 dBFS tone at bin 53 of 65,536 (31.1 kHz), after 512 settling clocks, noise on, Hann window, 192 kHz band; mean noise-to-signal ratio over seeds 1 to 8 |
| jitter_loss_db | the same eight runs with 40 ps rms on both φ2 edges, against those without |
| dr_db | tones at -70, -60, -50 and -40 dBFS, seed 1; median of SNDR less the level |
| gain | ones density at +0.5 FS less that at -0.5 FS, over 0.5 (1 at unity gain), 16,384 clocks each |
| tone_sndr_db, tone_hd2_dbc, tone_hd3_dbc | the `tone` bench's stimulus, 2,048 clocks from clock 78, noise off (below) |

We average over eight seeds because one 65,536-point record scatters by about 0.2 dB, which is as large as the loss to be measured.

## Characterisation and results

The table is the parameter file of each corner, written by the characterisation of `signoff sim signoff/dobex.toml model --corner CORNER` on 2026-12-24 with DAC2's tail, the charge against the comparator's input and the clock generator whose charging switches wait for the SCR switches (the files in `tests/cases/`), with C_DAC split into 408 fF a side, on the drawn core simulated from its extracted layout with each device's fingers merged, and the other blocks as schematics.

| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| fs | MHz | 38.3997 | 38.3999 | 38.4000 |
| rin | kΩ | 64.16 | 69.89 | 58.94 |
| c1 | pF | 2.529 | 2.777 | 2.258 |
| c_dac | fF | 218.9 | 239.7 | 197.7 |
| c_sum | fF | 239 | 260 | 219 |
| q_pos_pos | fC | 175.22 | 191.81 | 158.34 |
| q_pos_neg | fC | 175.10 | 191.70 | 158.09 |
| q_neg_pos | fC | 175.09 | 191.69 | 158.04 |
| q_neg_neg | fC | 175.21 | 191.80 | 158.31 |
| dq_same_1mv | fC | 0.002 | -0.017 | 0.000 |
| dq_same_100mv | fC | -0.001 | 0.003 | 0.000 |
| dq_same_400mv | fC | -0.004 | 0.045 | -0.003 |
| dq_change_1mv | fC | -0.004 | -0.039 | 0.001 |
| dq_change_100mv | fC | -0.017 | -0.008 | 0.002 |
| dq_change_400mv | fC | -0.057 | 0.008 | -0.006 |
| tau | ns | 1.289 | 1.536 | 1.083 |
| t2_delay | ns | 0.562 | 0.860 | 0.432 |
| t2_advance | ns | -0.164 | -0.249 | -0.119 |
| r2 | kΩ | 69.38 | 75.58 | 63.72 |
| c2 | pF | 1.010 | 1.110 | 0.910 |
| r_d2 | kΩ | 121.2 | 129.4 | 116.5 |
| i_d2_pos | µA | 3.190 | 2.917 | 3.481 |
| i_d2_neg | µA | 3.190 | 2.918 | 3.481 |
| q_d2_tail | fC | 6.31 | 6.23 | 6.36 |
| tau_d2 | ns | 1.538 | 1.682 | 1.398 |
| gain1 | V/V | 597 | 756 | 456 |
| gbw1 | MHz | 219 | 180 | 282 |
| offset1 | µV | 0.02 | 0.01 | 2.19 |
| a3_1 | V⁻² | 4.82e-04 | 2.10e-04 | 2.40e-03 |
| x1_min | V | -0.749 | -0.877 | -0.595 |
| x1_max | V | 0.749 | 0.877 | 0.595 |
| gain2 | V/V | 462 | 543 | 382 |
| gbw2 | MHz | 185 | 153 | 240 |
| a3_2 | V⁻² | 6.43e-04 | 3.53e-04 | 1.67e-03 |
| x2_min | V | -0.762 | -0.766 | -0.744 |
| x2_max | V | 0.762 | 0.766 | 0.744 |
| comp_offset | µV | 46 | -40 | 46 |
| vn | nV/rtHz | 80.7 | 76.4 | 86.0 |

The four SCR charges differ by the decision before them, and almost wholly in one sign: a decision after a one carries more charge towards a one (q_pos_pos above q_pos_neg, q_neg_pos below q_neg_neg) by (q_pos_pos - q_pos_neg - q_neg_pos + q_neg_neg)/4 = 0.06 fC a side at tt, 0.05 fC at ss_cold and 0.13 fC at ff_hot. Before the charging switches waited for the SCR switches to open it was 0.12, 0.11 and 0.96 fC, so most of it at ff_hot was the charging current that leaked through the SCR switch (section Looking for the mechanism), and 0.38 fC at tt before the DAC capacitor was split. That part acts as a fraction of the previous decision fed back with it, which is linear and only moves the loop's coefficients a little. The part that depends on the product of the two decisions, (q_pos_pos - q_pos_neg + q_neg_pos - q_neg_neg)/4, is 0.005 fC or less at every corner, under 4e-5 of the charge.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db | 72.70 dB | 73.37 dB | 73.44 dB |
| jitter_loss_db | 0.25 dB | 0.73 dB | -0.07 dB |
| dr_db | 79.26 dB | 80.53 dB | 80.80 dB |
| gain | 0.923 | 0.774 | 1.113 |
| tone_sndr_db (tone bench's stimulus, noise off) | 71.93 dB | 74.97 dB | 73.70 dB |

These figures come from the same model bench runs (model, with parameters from the merged-finger extracted core and the schematics), not from a whole run. With the clock generator from before, whose charging switches closed with P1, and the same model without the dq terms, they were 72.80, 72.97 and 73.31 dB of sndr_db, 0.11, 0.44 and 0.13 dB of jitter loss and 79.48, 77.63 and 80.66 dB of dynamic range. The jitter loss at ss_cold rose from 0.44 to 0.73 dB against the 1 dB allowed; eight paired records scatter by about 0.2 dB (below), and the change was not looked into further. Before the model carried DAC2's tail the same runs gave sndr_db 74.68, 74.88 and 74.16 dB and dr_db 80.85, 80.65 and 81.36 dB: the tail costs the model 1.2 to 1.9 dB of SNDR and 0.7 to 3.0 dB of dynamic range, and moves the tone record's six noise bins by its scatter. The SCR window over its time constant, from these parameters, is 9.8 at tt, 8.1 at ss_cold and 11.8 at ff_hot. The jitter loss at ff_hot lies under the scatter of eight paired records: before the tail, four sets of eight seeds gave -0.05, 0.00, +0.15 and +0.33 dB with the ff_hot parameters, and all 32 together 0.10 dB (hand runs of `scripts/model.py`'s model, 2026-12-24), so the bench prints the figure as it comes, below zero too.

At ss_cold the `noise` deck's DC operating point fails through gmin and source stepping and ngspice falls back to a transient one. The deck prints the operating point first, and the characterisation keeps a fallback point only where OTA1's output common mode and differential output and OTA2's output common mode lie within 50 mV of their working values. At ss_cold they are 28, 2.9 and -16 mV, against -2, 0.5 and -6 mV at tt, where the point converges.

The jitter loss is larger than the SCR pulse alone would give. With W/tau at 8.7 (the earlier characterisation at tt), the SCR charge moved by 40 ps of jitter is about 5e-6 of a pulse. DAC2 is a return-to-zero current gated by the same φ2 edges, and its charge moves by 40 ps over 12.66 ns, about 0.3 %. Entering at the second integrator, this error is shaped by one integration only, and it comes to about 89 dB below the -6 dBFS tone against the thermal floor near 75 dB. The start edge also moves the SCR pulse within the period, which the second integrator sees in the same way. A run with 400 ps on the end edge alone gave 70.0 dB and on the start edge alone 67.6 dB, against 74.95 dB without jitter (seed 1, tt parameters, same record).

## The model against the transistor tone

The `model` bench also runs the model on the `tone` bench's own stimulus: 0.4 V peak at bin 3 of 2,048 clocks (56.25 kHz), counted from clock 78 (2.03 µs), with the thermal noise off, as the transistors are silent in a transient. It prints `tone_sndr_db`, `tone_hd2_dbc` and `tone_hd3_dbc`, and the project row `model_tone` holds that SNDR at tt to the 68 dB of the SNDR row.

A 2,048-clock record holds only ten bins in the 192 kHz band. With the tone and its two neighbours and DC taken out, the noise and distortion are bins 5 to 10, which are also where HD2 (bin 6) and HD3 (bin 9) fall with their neighbours. The figure is therefore the quantization noise of six bins, and it scatters widely with any small change of the loop. Moving Rin by steps of 0.02 % in the model (tt parameters of the earlier characterisation, nine runs, noise off) gave 73.4 to 83.0 dB, and the "HD2" and "HD3" of those runs are the same noise. The transistor tone is one such draw. We ran it at the three corners with the model beside it (transistors from `signoff sim signoff/dobex.toml tone --corner CORNER` on Magic's netlist of the core, 2026-12-23, except tt, which is the whole run of 2026-12-23 named in the README; model from the runs of the table above):

| Corner | Transistors | Model |
|---|---|---|
| tt | 73.15 dB (HD2 -74.1, HD3 -80.1 dBc) on Magic's netlist; 81.09 dB (HD2 -83.6, HD3 -84.7 dBc) on the merged-finger netlist | 74.85 dB (HD2 -87.0, HD3 -75.1 dBc) |
| ss_cold | 78.10 dB (HD2 -88.5, HD3 -78.5 dBc) | 78.39 dB (HD2 -84.4, HD3 -79.7 dBc) |
| ff_hot | 72.68 dB (HD2 -74.6, HD3 -77.2 dBc) | 77.43 dB (HD2 -84.1, HD3 -78.5 dBc) |

On Magic's netlist the transistors' HD2 lay about 10 dB above the model's at tt and ff_hot, while at ss_cold both were low. The same transistor tone at tt on the merged-finger netlist, whose bitstream differs from Magic's by about one decision in 255 on `dc`, gave 81.09 dB with HD2 -83.6 dBc (the whole run of `.ci/run` on 2026-12-23 named in the README), 8 dB better than on Magic's netlist and 6 dB better than the model. A change that small moving the figure by 8 dB is the scatter of six bins, not distortion. We looked for a mechanism that the model leaves out. The SCR charge's dependence on the decision before it is now measured and carried, but the part that can make distortion (the product of the two decisions) is 1e-4 of the charge, which in an ideal second-order loop gives HD2 near -82 dBc. A regression of the charge of each clock in a transistor record of the tone at tt (21 µs, summing nodes and input currents saved, a hand-run deck not kept) on the decisions, the summing-node voltage and x1 found the same small product term (1e-4) and no other term large enough. Whether the transistors' HD2 is a real second harmonic or the scatter of six bins cannot be told from one 2,048-clock record, and a longer transistor tone does not fit CI. The single-record figures above are therefore no comparison of distortion, and the goal of holding the two within 2 dB is not a gate on them. The comparison is made instead over several records with the same seeded noise on both sides, averaged at the tone's phase (next section).

## The tone averaged over records

Distortion is locked to the tone, while the quantization noise of the six bins is not. If a small random input noise makes each record's quantization noise a new draw, the harmonics add up coherently over records and the noise does not. The `tone_average` bench (`scripts/tone_average.py`) runs K records of the tone bench's stimulus on the transistors, each with its own seeded input noise, and runs the model on exactly the same noise sequences.

### Noise

Every record gets white noise of the density vn that the characterisation writes into its parameter file (the `noise` bench's input-referred figure at the corner), one value a clock period with a standard deviation of vn sqrt(fs/2) differential, as the model draws it. Record r takes seed r (seeds 1 to K by default, numpy's default generator). At tt this is 353 µV rms a period (vn = 80.6 nV/rtHz).

The sequence is written to a file with one value a line, in volts. Line k is held through the period that starts at rising clock edge k, at k/fs from t = 0. Both sides count the edges in the same way:

| Side | Source of the noise | Edge k |
|---|---|---|
| Transistors | two PWL sources, one in series with each input between the tone's source and the 100 Ω source resistor, +n/2 on INP and -n/2 on INN | the clock source starts rising at t = 0, so edge k is at k/fs |
| Model | `+noise_file`; the period stepped at an edge takes line k = round(t fs) | the testbench's first edge is at 1/fs, so its first decision line is edge 1, and clock 78 is its line 77 |

The model counts time with the characterised fs (38.39995 MHz at tt), which moves its last edge of the record against the bench's by 3e-3 of a period. The PWL steps from line k-1 to line k over 0.3 ns either side of edge k. The ramp is centred on the edge, so the charge that the input delivers over a period is that of the held value, and every point lies at least 0.2 ns from the clock source's corners, which keeps ngspice clear of the coincident breakpoints that stop a transient with "timestep too small" (tool notes, section IHP SG13G2). The deck saves the voltage across both noise sources, and the script reads it back at the middle of every period from edge 1 to the end of the record and stops if any period differs from the file by more than 1e-3 of the noise's rms. The model's reader stops on a missing file, a line that is not one number, or a file that ends before the run.

### Averaging

Each record is read as on the tone bench: 2,048 decisions from clock 78 as +1 and -1, periodic Hann window. Its spectrum is turned so that the tone's bin 3 has zero phase, and the lobe of harmonic k (bins 3k-1 to 3k+1) is turned by k times that angle. The lobes are then averaged over the K records, for the transistors and for the model apart:

| Figure | Meaning |
|---|---|
| `transistors_hd2_dbc`, `model_hd2_dbc` (and HD3) | power of the averaged harmonic lobe over that of the averaged tone |
| `transistors_floor_hd2_dbc`, `model_floor_hd2_dbc` (and HD3) | the floor that averaging leaves at the lobe: its variance over the records divided by K, against the tone |
| `transistors_sndr_db`, `model_sndr_db` | SNDR of the mean noise-to-signal ratio of the K records, each as on the tone bench |
| `hd2_over_db`, `hd3_over_db` | transistors' HD less the model's |
| `sndr_under_db` | model's SNDR less the transistors' |
| `recordN_transistors_sndr_db`, `recordN_model_sndr_db` | each record alone |

Noise that is not locked to the tone falls by K in power, so an HD figure near its floor is noise, and only a harmonic well above the floor is distortion. In the 2,048-clock record, bins 5 to 10 are exactly the HD2 and HD3 lobes, so the SNDR is their summed power and includes both harmonics.

### Running

The bench has no row, so `signoff run` leaves it out. It characterises the blocks at the corner first, as the `model` bench does, so that vn and the model's parameters come from the same netlists as the records. It then runs the transistor records a core each:

    make tone-average                                            # tt and ff_hot, K = 8 on 8 workers
    make tone-average TONE_CORNERS=tt TONE_RECORDS=3 TONE_WORKERS=3

Each corner goes to `build/tone-average/CORNER`. `scripts/tone_average.py --reuse FOLDER` reads a finished run's noise files and records again, and `--model-only --params FILE` runs the model's records alone. A transistor record costs about 31 CPU minutes at tt, so K = 8 takes about 250 CPU minutes a corner, or roughly the trial's 33 minutes of wall time when eight cores are free.

### Figures

The trial run of the target at tt with K = 3 (`make tone-average TONE_CORNERS=tt TONE_RECORDS=3 TONE_WORKERS=3`, 2026-12-24, 33 minutes of wall time on three cores, 92.2 CPU minutes for the three records and 3.3 for the characterisation) simulated the drawn core from its extracted layout with each device's fingers merged, and the other blocks as schematics. Its characterisation gave exactly the parameters of `tests/cases/params_tt.txt`.

| K = 3, tt | Transistors | Model |
|---|---|---|
| SNDR, mean noise-to-signal | 77.40 dB | 74.22 dB |
| HD2 (floor) | -87.02 dBc (-83.72) | -82.22 dBc (-90.41) |
| HD3 (floor) | -83.84 dBc (-87.47) | -78.00 dBc (-81.50) |
| Records 1, 2, 3 | 78.31, 79.60, 75.39 dB | 72.77, 73.02, 79.70 dB |

This is a trial of the method, not the comparison. Three records leave floors of -82 to -90 dBc, and a floor estimated from three draws is itself uncertain by several dB, so none of these HD figures resolves a harmonic. The model's HD2 of -82.2 dBc here, 8 dB over its estimated floor, is -88.6 dBc over 32 records (below). The transistors came out 3.2 dB better than the model in SNDR and lower in both harmonics, but the eight-record runs below show that three records were too few, and that trial ran before the DAC capacitor was split.

The model's records alone show what K reaches (`python3 scripts/tone_average.py --model-only --params FILE --records K`, 2026-12-24, with the parameters of `tests/cases/params_tt.txt` and `tests/cases/params_ff_hot.txt`, comment lines removed; model only, seeds 1 to K):

| Corner, K | SNDR | HD2 (floor) | HD3 (floor) |
|---|---|---|---|
| tt, 8 | 75.47 dB | -86.11 dBc (-89.66) | -85.62 dBc (-86.52) |
| tt, 32 | 75.23 dB | -88.62 dBc (-96.22) | -85.27 dBc (-92.30) |
| ff_hot, 8 | 75.94 dB | -84.99 dBc (-90.86) | -82.11 dBc (-88.27) |
| ff_hot, 32 | 75.74 dB | -86.79 dBc (-97.05) | -85.83 dBc (-92.91) |

With 32 records the model's HD3 stands 7 dB above its floor at about -85 dBc at both corners, and its HD2 at -87 to -89 dBc. Eight records bring the floor to about -86 to -91 dBc, which is just enough to see harmonics near -82 dBc and not enough to resolve the model's own. A transistor harmonic that the model leaves out, such as the -74 dBc HD2 of the single records on Magic's netlist, would stand clear of it. These model-only runs used the parameters from before the DAC capacitor was split.

The comparison itself, `make tone-average` on 2026-12-24 (K = 8 on eight cores, extracted core with the split DAC capacitor and merged fingers, other blocks as schematics), took 81 minutes of wall time and 607 CPU minutes, of which the transistor records were 281 CPU minutes at tt and 320 at ff_hot:

| K = 8 | tt, transistors | tt, model | ff_hot, transistors | ff_hot, model |
|---|---|---|---|---|
| SNDR, mean noise-to-signal | 72.14 dB | 75.85 dB | 67.87 dB | 75.08 dB |
| HD2 (floor) | -80.88 dBc (-83.51) | -84.96 dBc (-91.73) | -76.78 dBc (-80.38) | -81.49 dBc (-91.90) |
| HD3 (floor) | -82.96 dBc (-86.25) | -85.20 dBc (-86.67) | -75.60 dBc (-81.40) | -82.00 dBc (-87.27) |
| records | 69.75 to 74.78 dB | 73.05 to 79.94 dB | 65.05 to 71.22 dB | 73.50 to 78.76 dB |

Both corners miss what the comparison asks of the model. The transistors' SNDR lies 3.7 dB under the model's at tt and 7.2 dB under it at ff_hot, against 1 dB, and their HD2 lies 4.1 and 4.7 dB over the model's, and their HD3 2.2 and 6.4 dB over it, against 3 dB. The harmonics at ff_hot stand 3.6 and 5.8 dB over the floor that eight records leave, so they are distortion and not noise. At tt the transistors' HD2 stands only 2.6 dB over its floor. The model's own scatter over eight records is about 0.8 dB.

The gap is older than the split capacitor. The same script on the netlists from before the split (`scripts/tone_average.py` with the header and netlist of the trial run, seeds 4 to 8, and `signoff sim signoff/dobex.toml tone_average --corner ff_hot` with three records, both 2026-12-24) gave 74.00 dB against 75.47 dB for the model over seeds 1 to 8 at tt, and 70.06 dB against 75.17 dB at ff_hot (HD3 -76.24 dBc, 9 dB over its floor, against -80.39 dBc). At tt the old circuit's eight records scatter by 10 dB, so its 1.5 dB and the new circuit's 3.7 dB differ by about two standard errors.

### Looking for the mechanism

The largest signal in the first integrator that the model draws from static measurements only is OTA1's response to the SCR pulse, 145 µA a side for about a nanosecond, which the model gives a single pole and the static transfer of the slow ramps. A block deck held OTA1 in its integrator with the SCR DAC, the clock generator, the bias cell and the second integrator in reset as its load, forced the decisions to alternate so that the DAC's charge cancels over two clocks, and set x1 to levels from -0.6 to +0.6 V by short input pulses, with the inputs at VCM between them (a hand-run deck with the tone bench's header and netlists at tt and ff_hot, 2026-12-24, not kept). The change of the charge state y1 = x1 + v1 over each clock was fitted as d S(x1) + C(x1):

| x1 | S(x1) / S(0), tt | S(x1) / S(0), ff_hot | C(x1), tt | C(x1), ff_hot |
|---|---|---|---|---|
| -0.5 V | 0.99869 | 0.98623 | +0.43 mV | +1.73 mV |
| -0.4 V | 0.99957 | 0.99483 | +0.28 mV | +0.87 mV |
| -0.2 V | 0.99991 | 0.99946 | +0.13 mV | +0.22 mV |
| +0.2 V | 1.00000 | 0.99975 | -0.13 mV | -0.23 mV |
| +0.4 V | 0.99982 | 0.99660 | -0.27 mV | -0.75 mV |
| +0.5 V | 0.99925 | 0.99122 | -0.40 mV | -1.30 mV |

The step S(0) is 137.9 mV at tt and 138.3 mV at ff_hot. Near OTA1's output limits the SCR step shrinks by up to 0.5 % at the ±0.4 V that x1 reaches in the tone records at ff_hot, and the leak C(x1) grows to about twice what the model's static gain and cubic give there. Both were carried into a copy of the model as polynomials of x1 of degree 6, applied once a period, and the model's records were run again on the same eight noise files. At ff_hot the model read 74.63 dB, HD2 -80.64 and HD3 -83.21 dBc with both terms, 74.01 dB with the step term alone and 76.05 dB with the leak alone, which is within the model's own scatter. This mechanism is real but too small to explain the gap, so it was not added to the product model.

The spectra say where the rest lies. The power of the eight records averaged bin by bin, transistors over model, in bands of the 2,048-bin record (same records and model runs as the table above, summed by a hand-run script, 2026-12-24, not kept):

| Bins | 5-10 | 11-20 | 21-50 | 51-100 | 101-200 | 201-400 | 401-1024 |
|---|---|---|---|---|---|---|---|
| tt | +3.7 dB | -0.1 dB | +4.5 dB | +4.1 dB | +5.3 dB | +2.3 dB | -0.8 dB |
| ff_hot | +7.2 dB | -0.2 dB | +4.7 dB | +6.2 dB | +4.4 dB | +2.9 dB | -0.7 dB |

The transistors carry 4 to 6 dB more noise from 0.4 to 4 MHz at both corners, and less near fs/2, so their noise transfer is shaped differently: this is the loop, not the first integrator's linearity. Moving any one of the model's loop numbers by 10 % (i_d2, r_d2, c1, c2, r2), halving gbw1, doubling tau or tripling t2_delay moved those bands by 1.5 dB at most. Nor is it the simulator: a 512-clock transistor record of the ff_hot tone with the currents into the summing nodes and both R_DAC saved, run at the benches' `reltol=5e-4`, at `reltol=5e-5`, with a 50 ps step limit and with the trapezoidal rule (hand-run decks, 2026-12-24, not kept), left the same per-period residual of the first integrator's charge balance, 140 to 160 µV of x1 in each.

The second integrator's output in the tone records shows the difference. Regressing the change of x2 over each sixteenth of a period on the decisions (record 1 at ff_hot), a decision's DAC2 pulls x2 by 12.4 mV a sixteenth through φ2, as in the model, but after φ2 has ended x2 goes on moving the same way by 13.5, 5.8, 1.5 and 0.5 mV in the next four sixteenths, 21 mV in all, where the model moves 3.3 mV (OTA2's own lag). A transient of the modulator saving DAC2's nodes (hand-run deck, ff_hot, 2026-12-24) shows why: when the switches open, the ends of R_D2 that they drove (FA and FB in `cells/int2.sch`) float at the reference and decay towards the summing node's voltage in about 2.5 ns, emptying the resistor's own substrate capacitance, the switches' junctions and the wire into C2 through R_D2. The characterisation measured DAC2 only as a steady current, with the reset closing as the switches opened, and so missed this charge, which lands after the comparator's next decision. The second integrator's deck now keeps the reset open after each DAC2 ramp: the tail is 6.36 fC a side at ff_hot, 6.31 at tt and 6.23 at ss_cold, 12 to 13 % of DAC2's charge, with tau_d2 of 1.40, 1.54 and 1.68 ns, and the model carries it (section Loop equations).

The model's records on the same eight noise files with the new parameters (`scripts/tone_average.py --reuse` on the runs above, with `tests/cases/params_tt.txt` and `params_ff_hot.txt`, 2026-12-24, 8 s each; the band table below it from the same hand-run script):

| K = 8 | tt, transistors | tt, model with tail | ff_hot, transistors | ff_hot, model with tail |
|---|---|---|---|---|
| SNDR, mean noise-to-signal | 72.14 dB | 73.23 dB | 67.87 dB | 73.30 dB |
| HD2 (floor) | -80.88 dBc (-83.51) | -83.81 dBc (-88.74) | -76.78 dBc (-80.38) | -85.64 dBc (-89.02) |
| HD3 (floor) | -82.96 dBc (-86.25) | -81.74 dBc (-84.08) | -75.60 dBc (-81.40) | -85.61 dBc (-83.33) |

| Bins, transistors over model with tail | 5-10 | 11-20 | 21-50 | 51-100 | 101-200 | 201-400 | 401-1024 |
|---|---|---|---|---|---|---|---|
| tt | +1.1 dB | -2.5 dB | +1.3 dB | +1.8 dB | +3.2 dB | +1.8 dB | -0.7 dB |
| ff_hot | +6.0 dB | -2.0 dB | +2.8 dB | +2.7 dB | +3.4 dB | +1.9 dB | -0.5 dB |

At tt the tail closes the gap to 1.08 dB of SNDR, with HD2 2.9 dB over the model's and HD3 under it, which meets the comparison's 3 dB and misses its 1 dB by 0.08 dB, within the model's own scatter of about 0.8 dB over eight records. At ff_hot it halves the excess between 0.4 and 4 MHz, but the transistors' SNDR stays 5.4 dB under the model's and their HD2 and HD3 stand 8.9 and 10.0 dB over it, 3.6 and 5.8 dB over the floor of eight records. The model moves most towards the transistors at ff_hot when OTA2 is made slower: with gbw2 halved (a parameter copy, not a measurement) the in-band excess falls to 3.3 dB and the bands from 0.4 to 4 MHz to within 1.6 dB. The next step showed that this was not OTA2.

#### The SCR charge against the comparator's timing

A hand-run script (2026-12-24, not kept) copied the model's period into Python, checked it against the model bit for bit over 400 clocks of a record, and then stepped it from each transistor record's own state for one period: x1 and x2 read from the record at 14/32 of the period, after DAC2's tail and before φ2, the charge states set from them through the OTAs' static transfer, the record's own decision and noise applied, and the result compared with the record 32/32 later. Over the eight ff_hot records of the table above (16,520 periods), least squares on the decisions, x1, x2, their powers and products and the input explained 99.9 % of what the transistors did beyond the model in each integrator. Added back to the model's closed loop as a correction once a period, the fitted terms took the model on the same eight noise files from 73.30 to 68.60 dB (transistors 67.87 dB), and those of the first integrator alone to 68.59 dB, so the gap lay in the first integrator. Its largest terms followed x2. Binned by |x2| at the rising edge, the comparator's input, the first integrator took up to 1.1 mV more per decision after a large |x2| than after one below 5 mV, 0.8 % of the SCR step.

The `charge` characterisation deck had let the comparator decide from 10 mV only. Hand-run copies of it at ff_hot with the comparator deciding from other inputs (2026-12-24, extracted core, other blocks as schematics) gave, in fC a side:

| Comparator input | 0.1 mV | 1 mV | 10 mV | 100 mV | 400 mV |
|---|---|---|---|---|---|
| a one after a one | 158.48 | 158.89 | 159.51 | 160.30 | 160.62 |
| a one after a zero | 157.93 | 157.68 | 157.53 | 157.89 | 158.51 |

The extra charge flowed between 0.3 and 1 ns after the rising edge. P1 started both the charging switches of C_DAC and the pull-down of the SCR switches' bootstrapped gates, so the charging switch conducted from 0.4 ns while GA still stood at 1.58 V, falling only by 0.8 ns, and part of the charging current ran through the SCR switch and R_DAC into the summing node. A larger input makes the comparator decide earlier, about 0.1 ns between 1 and 400 mV, which closed the charging switch earlier and let more charge through.

The characterisation now runs the deck's base case again with the comparator deciding from 1, 100 and 400 mV, and the model adds that growth to the charge (the dq terms, section Loop equations). With the charges of that clock generator at ff_hot, the model on the same eight noise files gave 69.38 dB, HD2 -76.91 and HD3 -79.53 dBc against the transistors' 67.87 dB, -76.78 and -75.60 dBc, a gap of 1.51 dB where it had been 5.43 dB (`scripts/tone_average.py --reuse` with that parameter file, 2026-12-24). The same model also showed what the error costs at low levels: the growth follows |x2|, so it feeds the loop's own quantization noise back into the band, and a -70 dBFS tone read -27.2 dB of SNDR against 10.8 dB without the terms (65,536 clocks, seed 1, ff_hot); the `model` bench stopped on its dynamic-range fit, with SNDR growing 1.87 dB a dB at ff_hot and 1.23 at tt. No transistor record at a low level was run with that clock generator.

The clock generator now gives each charging switch's gate p1_late, the delayed φ1 that also gates φ2's start, as a third input (`cells/clkgen.sch`), so the switches close only once GA and GB are down: at ss_cold, the slowest corner, GA falls from 0.9 to 1.4 ns after the edge and Q1N rises from 1.3 ns, when GA is at 0.3 V and still falling. With it, the charge deck reads the same charge for every pair to 0.1 aC at comparator inputs from 0.1 to 400 mV at tt, ss_cold and ff_hot (hand-run copies as above), and the characterisation's dq terms are below 0.06 fC. The difference between a one after a one and after a zero fell from 2.0 to 0.25 fC at ff_hot, so most of that memory was the same leak. φ2 now starts 29 to 58 ps later (t2_delay), because p1_late drives two more gates.

With that clock generator the comparison ran again (`make tone-average TONE_CORNERS=ff_hot` and `make tone-average TONE_CORNERS=tt`, 2026-12-24, K = 8, each corner characterised again, the same noise seeds, 314 and 310 CPU minutes of transistor records, about 55 and 60 minutes of wall time while the machine also ran the idle-tone map and offset samples):

| K = 8 | tt, transistors | tt, model | ff_hot, transistors | ff_hot, model |
|---|---|---|---|---|
| SNDR, mean noise-to-signal | 73.24 dB | 72.42 dB | 71.12 dB | 73.61 dB |
| HD2 (floor) | -84.38 dBc (-88.34) | -83.62 dBc (-88.88) | -86.64 dBc (-87.95) | -86.73 dBc (-87.80) |
| HD3 (floor) | -82.64 dBc (-83.96) | -81.93 dBc (-82.72) | -90.13 dBc (-80.46) | -79.85 dBc (-85.56) |
| records | 71.72 to 75.13 dB | 67.96 to 78.41 dB | 66.31 to 78.14 dB | 72.03 to 77.22 dB |

| Bins, transistors over model | 5-10 | 11-20 | 21-50 | 51-100 | 101-200 | 201-400 | 401-1024 |
|---|---|---|---|---|---|---|---|
| tt | -0.8 dB | +2.3 dB | +1.5 dB | +2.0 dB | +4.0 dB | +1.5 dB | -0.7 dB |
| ff_hot | +2.5 dB | +5.0 dB | +1.9 dB | +3.3 dB | +2.8 dB | +1.2 dB | -0.4 dB |

The transistors gained 3.25 dB of SNDR at ff_hot (67.87 to 71.12 dB) and 1.1 dB at tt, and their harmonics at ff_hot fell by 10 dB (HD2) and 14.5 dB (HD3), to the floor that eight records leave. At tt the comparison is met: the transistors lie 0.81 dB over the model in SNDR and under it in both harmonics. At ff_hot the harmonics are met (HD2 0.09 dB over the model's, HD3 under it), but the transistors' SNDR stays 2.49 dB under the model's against the 1 dB allowed, and the averaged spectra still carry 2 to 5 dB more noise from 0.2 to 3.7 MHz at both corners. The single-period step of the transistor records no longer finds it: over the new ff_hot records the fitted corrections, added to the model's loop, move it by 0.3 dB only (73.81 against 74.13 dB in the Python copy), and the x2 terms are gone (under 0.02 mV). Whatever remains has a memory longer than one period or lies in a state that the two OTA outputs do not show, such as OTA2's inner node; that is the next place to look. The transistor decisions agree with the sign of x2 0.35 ns before the clock edge in all but 0.13 % of periods, so the comparator's timing does not explain it either. The gap at ff_hot stays in the pending list with these figures.


## Speed

`make model-speed` runs 65,536 clocks with the tone and noise on. On this machine, shared with other runs, it took 21.6 s of CPU at 32 steps a period, or 3,038 clocks a second (`make model-speed` on 2026-12-23, with the typical parameters of `tests/cases/params_tt.txt`). The bench's 22 runs take about 3 minutes on three cores.

## Agreement runs

`scripts/model.py run --params FILE --dc X --clocks N --seed S --out BITS` writes one decision a line from the first rising edge after EN, with X the input as a fraction of full scale (±0.8 V differential). EN rises 100 ps after t = 0 with the integrators cleared, RUN rises at the second rising edge after it, and the bits before RUN are 0. `--no-noise` switches the noise off, and `--noise-file FILE` reads the noise from a file of one value a clock period from the edge at t = 0 (section The tone averaged over records).
