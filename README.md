# DOBEX

DOBEX is a second-order continuous-time delta-sigma modulator on IHP SG13G2, the ADC of a duty-cycled sensor chip. It samples at 38.4 MHz, converts a 192 kHz band (OSR 100) and has a full scale of 1.6 Vpp differential from a 0.8 V reference. The first integrator is fed back by a switched-capacitor-resistor (SCR) DAC: each clock a 408 fF capacitor on each side is charged to its reference and then discharged through a 2.6 kΩ resistor into its summing node. Its exponential pulse has died out by the next edge, so the loop keeps the low power and anti-aliasing of continuous-time operation without the usual sensitivity to clock jitter.

```
          Rin/2      Rin/2            C1                  C2
 INP/INN ──/\/\──┬──/\/\──┬──[OTA1]──||──┬──R2──┬──[OTA2]──||──┬──[StrongARM + NOR latch]── D ─┐
   TEST: VCM ──/─┘        │                     │                            (CLK rising)        │
                  SCR DAC: C_DAC charged in φ1, │                                                │
                  discharged through R_DAC in φ2│   DAC2: R_D2, switched at the references in φ2 │
                          └─────────────────────┴────────────────────────────────────────────────┘
 bias: constant-gm reference with start-up, EN and READY, feeds both OTAs
 clkgen: CLK buffer, φ1/φ2 non-overlap, D gating (the DAC's charging switches close after the SCR switches are off), bootstrap drivers, EN synchroniser (RUN), BS driver
 test logic: standard cells, cleared by RUN, counts BS over 1,024 clocks while TEST is high, drives TEST_DONE and TEST_FAIL
```

## Results

The core (SCR DAC, first integrator and OTA1), the second integrator and the bias are drawn and simulated from their extracted layouts, with each device's fingers merged into one instance. The comparator is drawn and signed off in its own configuration, but the modulator benches still simulate its schematic (pending list), and the clock generator is drawn but its timing on the drawn wiring is still open, so it too is a schematic here. No schematic carries estimated wire loads any more. Figures are from the whole `make test` of 2026-12-26 on a clean clone of commit b55f7e4 with an empty HOME (`.ci/run`, 97 minutes on 8 cores), whose circuits, layout, model and benches are those of this version. It ended SIGNOFF PASS for `signoff/core.toml`, `int2.toml`, `bias.toml`, `comp.toml` and `dobex.toml`, the last with all 40 spec items met and all four planted faults caught. The production test is read on the `zero` bench's record, which KLU solves, because Sparse 1.3 stopped that record at ff_hot on a clock edge (failure notes, section Agreement record stops at ff_hot with the test logic placed). `signoff/pending` holds the project's own open items (below). Each figure is the worst over the corners that its row is judged at.

| Row | Limit | Worst over the corners | Source |
|---|---|---|---|
| convert_tt: SNDR of a -6 dBFS tone, 2,048 clocks | ≥ 68 dB | 71.74 dB (tt only), HD3 -71.95 dBc | transistors |
| sndr: SNDR of a -6 dBFS tone, 65,536 clocks, noise on | ≥ 68 dB | 71.92 dB (ff_hot) | model |
| jitter_loss: 40 ps rms on the DAC edges | ≤ 1 dB | 0.48 dB (ss_cold) | model |
| dynamic_range (stretch) | ≥ 74 dB | 76.1 dB (tt) | model |
| gain (reported) | | 0.774 to 1.113 | model |
| model_tone: the model on the tone bench's stimulus, noise off | ≥ 68 dB | 72.47 dB (tt only) | model |
| agree_m05, agree_zero, agree_p05: model against transistors | ≤ 0.005 | 0.00079, 0.00012, 0.00092 (ff_hot, ss_cold, ff_hot) | model and transistors |
| offset_3sigma: mean ± 3 sigma, 30 samples of the `offset` bench, referred through the measured gain | ±8 mV | -5.35 to +4.63 mV (tt) | transistors |
| zero_density: sinc2 over 128, production test mode | 0.495 to 0.505 | 0.4999 to 0.5001 | transistors |
| settle_density: every 64 clocks from 2 µs | 0.48 to 0.52 | 0.484 to 0.516 at tt, 0.5 to 0.516 at ss_cold, 0.5 at ff_hot | transistors |
| convert_corners: density at +0.5 FS | 0.6 to 0.9 | 0.693 to 0.777 | transistors |
| power at +0.5 FS | ≤ 2.0 mW | 1.15 mW (tt only) | transistors |
| noise, 1 to 192 kHz at 125 C, .noise estimate | ≤ 150 nV/rtHz | 104.2 nV/rtHz (ss_cold, C_DAC at the corner) | transistors |
| ota1_pm, ota1_cmfb_pm | ≥ 55, 50 deg | 65.0 deg (ff_hot, core configuration), 61.8 deg (ss_cold) | transistors, core extracted |
| ota2_pm, ota2_cmfb_pm | ≥ 55, 50 deg | 64.7, 55.8 deg (ff_hot) | transistors, second integrator extracted |
| bias_startup | ≤ 1 µs | 0.15 µs (ss_cold) | transistors, bias extracted |
| scr_window, discharge_ron, ron_low_supply | ≥ 6, ≤ 10 %, ≤ 10 % | 7.07 (ss_cold), 7.08 % (ss_cold), 7.07 % | transistors, core extracted |
| scr_feedback, dac2_feedback | ≥ 163 fC, ≥ 40 mV | 309.3 fC (ff_hot), 77.2 mV (ss_cold) | transistors |
| core_pairs | ≤ 0.5 % | 0.32 % | extracted core |
| logic_bench, logic_reset | 0, 0 | 0, 0 | RTL in Icarus |
| logic_setup, logic_hold, logic_route | ≥ 0, ≥ 0 ns, 0 | 6.758 ns, 0.105 ns, 0 | routed, OpenROAD |

The model's parameters now come from block decks only (model notes), so the agreement rows compare it with the transistors at levels where nothing was fitted. A 2,048-clock transistor tone holds six noise bins, and its SNDR scatters by several dB with any small change, so the model's distortion is compared with the transistors' over eight records of the tone with the same seeded input noise on both sides (`make tone-average`). That comparison, on 2026-12-24 with the extracted core, first put the transistors' SNDR 3.7 dB under the model's at tt and 7.2 dB under it at ff_hot. The averaged spectra traced part of it to DAC2's tail: when φ2 ends, the switched ends of R_D2 float at the reference and give 12 to 13 % of DAC2's charge to C2 after the comparator's next decision. The second integrator's deck now measures that tail and the model carries it. Stepping the model from each transistor record's own state then found a fault in the circuit: P1 closed the DAC's charging switches while the SCR switch's bootstrapped gate was still high, so part of the charging current leaked into the summing node, the more the earlier the comparator decided, and the SCR charge grew by 1.35 % with the comparator's input at ff_hot. The clock generator now closes the charging switches only after the SCR switches are off, which took the transistors' averaged SNDR at ff_hot from 67.87 to 71.12 dB and their HD3 from -75.6 to -90.1 dBc, and the characterisation measures the charge against the comparator's input. On eight new records a corner the transistors lie 0.81 dB over the model at tt and 2.49 dB under it at ff_hot (71.12 against 73.61 dB), with both harmonics within the 3 dB allowed at both corners. The rows that rest on the model (sndr, jitter_loss, dynamic_range) are therefore optimistic at ff_hot by up to 2.5 dB (model notes, section The tone averaged over records). The pending list holds this gap and the open items of the drawn leaves.

Against the run of af3fab0, whose second integrator and bias were schematics (OTA2 with estimated wire loads) and whose comparator had its earlier sizes, the extracted second integrator and bias with the resized comparator change the rows as follows, all in the two whole runs. The single tone record at tt rose from 74.15 to 75.15 dB, but the model's SNDR fell by 0.6 to 1.5 dB (72.70, 73.36 and 73.44 dB to 72.10, 72.26 and 71.92 dB at tt, ss_cold and ff_hot), and its dynamic range by 3.2 dB at tt (79.3 to 76.1 dB). The offset spread over 30 samples widened from -3.79 to +3.17 mV to -5.34 to +4.62 mV. The noise estimate stayed at 104 nV/rtHz, and the swings moved by 15 mV at most (x1 0.467 to 0.482 V at ff_hot, x2 0.446 to 0.430 V). OTA2 lost phase margin on its drawn loads: 68.5 to 64.7 deg and its common-mode loop 63.2 to 55.8 deg at ff_hot, against 55 and 50. These losses are not yet traced to the layout, and hand-made tone runs of each leaf extracted alone (pending list, int2_tone_margin) point at the second integrator.

The planted faults are caught in the same run: the swapped SCR resistors and the swapped DAC2 resistors (circuits, caught by the feedback-sense rows `scr_feedback` and `dac2_feedback` on short block benches), R_DAC drawn four times too long (circuit, caught by the model's jitter loss), a C1 unit in the wrong slot and the second integrator's N-side reset switch drawn to the wrong plate (layout, caught by lvs in the core's and the second integrator's configurations) and an off-by-one window bound (logic).

The datasheet (`doc/datasheet.md`) gives every row at each corner, the pins and operating conditions, and the main curves: the model's spectrum with the transistor tone, SNDR against input amplitude, and SNDR against DAC clock jitter for SCR, RZ and NRZ feedback.

The characterisation benches `ota1_ac`, `ota2_ac` and `devices` carry no row, so `signoff run` does not run them. The OTA figures come from `signoff sim signoff/dobex.toml ota1_ac --corner CORNER` and the same for `ota2_ac` on 2026-12-23 (schematic), with each OTA fed from its own copy of the bias cell. The bias cell's current moves with the corner, which sets the trend of the gain-bandwidth and power:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bias current into each OTA | 10.4 µA | 6.8 µA | 18.3 µA |
| OTA1 DC gain, GBW | 55.6 dB, 227 MHz | 57.7 dB, 186 MHz | 53.1 dB, 295 MHz |
| OTA1 own noise, 1 to 192 kHz | 17.8 nV/rtHz | 15.3 nV/rtHz | 20.5 nV/rtHz |
| OTA1 power | 0.89 mW | 0.52 mW | 1.74 mW |
| OTA2 DC gain, GBW | 53.0 dB, 191 MHz | 54.5 dB, 157 MHz | 51.3 dB, 250 MHz |

The gain-bandwidths follow those that the characterisation reads from its own OTA decks within 5 % (OTA1 217, 179 and 279 MHz, OTA2 185, 153 and 240 MHz; model notes, section Characterisation and results). Both OTAs stay under the plan's 60 dB. `scripts/loop.py` puts the in-band cost of these gains at 0.01 dB or less, so 50 dB at every corner is the budget (`doc/loop.md`).

`doc/model.md` describes the real-number model and its characterisation, `doc/offset.md` breaks the offset down by device group, `doc/crossings.md` holds the runs at the crossings of the specification's ranges (fast devices with 1.08 V, and passives against devices), `doc/loop.md` the loop refit and the OTA gain budget, `doc/noise.md` the noise estimate and its C_DAC at each corner, `doc/test_logic.md` the production test logic, and `doc/devices.md` the device thresholds and the simulation speed.

## Layout

Every drawn leaf has its own Magic script in `layout/`, which sources the few shared procedures of `layout/lib.tcl`. The core is drawn by `layout/core.tcl` with the kit's Magic generators and wired on fixed tracks: Metal2 stubs from the pins, Metal3 tracks between the rows, and Metal4 trunks for nets that reach more than one channel. From the bottom, the rows hold the SCR DAC (the two bootstrapped discharge paths as mirror images about the two DAC capacitors), the Rin array with the test switches and the R_DAC array on the DAC capacitor's axis, the two rows of the C1 array with the reset switches, and then OTA1: two rows of the input quad, its output and CMFB PMOS, the NMOS loads and second stage, its resistors, and its Miller and sense capacitors. A substrate ring surrounds the OTA rows.

The B path of the SCR DAC is drawn with flipped cells, and its wiring is the mirror image of the A path's: each pair of twin nets shares one track, a B net's trunk stands on the right, and the other tracks beside the row are symmetric about the axis. An unequal coupling of one switch's gate node is worth millivolts of offset (offset notes, section On the drawn core).

Matched devices are placed in common centroid with dummies at the ends. The Rin halves are in the order RI1 RI3 RI4 RI2, and C1A and C1B are four units each in A B B A / B A A B. The input pair is a cross-coupled quad, and the M3, M4, RZ, CC and CS pairs and the R_DAC halves are A B B A rows. RM and RS are interleaved series units.

![Core layout](doc/core_layout.png)

| Figure | Value |
|---|---|
| Size | 155.5 × 495.9 µm (77,129 µm²) |
| Wiring capacitance | 2,367 fF in all |
| drc, lvs, pex | pass |
| ota1_pm on the core alone, tt / ss_cold / ff_hot | 68.2 / 70.4 / 65.0 deg |

These come from `signoff run signoff/core.toml` in the whole run named above, extracted. `make png` draws the picture from the GDS with `scripts/layout_png.py`.

### Second integrator

`layout/int2.tcl` draws R2 and the DAC2 resistors at the bottom as A B B A rows with dummies, and above them the DAC2 and reset switches, whose N side is the P side's mirror image about C2's centre line. Then come the two rows of the C2 array (A B B A over B A A B, dummy columns at both ends), OTA2's input pair as a cross-coupled quad in two rows with its tail halves, the output sources and CMFB amplifier, the loads and second stage in A B B A order, the nulling resistors with the Miller and sense capacitors in halves, and the CMX and CMFB sense resistors on top. A substrate ring surrounds the OTA rows.

![Second integrator layout](doc/int2_layout.png)

| Figure | Value |
|---|---|
| Size | 103.9 × 399.1 µm (41,478 µm²) |
| Wiring capacitance | 1,299 fF in all |
| drc, lvs, pex | pass |
| ota2_pm on the second integrator alone, tt / ss_cold / ff_hot | 67.2 / 69.8 / 63.4 deg |
| int2_pairs (worst of R2, R_D2, the summing nodes, C2 and its plates), tt / ss_cold / ff_hot | 0.32 / 0.38 / 0.33 % |

### Comparator

`layout/comp.tcl` draws the comparator in three rows in the order of the signal: the NOR latch and the output drivers at the bottom, the second buffers with the VALID NAND and the clock inverter in the middle, and the StrongARM on top with the first buffers beside it. Every row is a mirror image about one axis, the D side on the left, so that the two decision paths see the same wiring. The input pair is interdigitated (B A | B A) about the tail switch with dummies at its ends, since a cross-coupled quad would put PA inside PB and no mirror wiring would then exist. Twin nets that must cross the axis (PA and PB, the inputs) swap tracks at the axis with equal lengths of every metal for both, and OP and ON each cross it once over the latch row. The equaliser of PA and PB and the tail switch are drawn in halves so that their well ties stand mirrored too. On a slow ramp of the input the extracted comparator flips within 0.25 mV of zero (design failures, section Comparator decision memory).

![Comparator layout](doc/comp_layout.png)

| Figure | Value |
|---|---|
| Size | 52.3 × 47.4 µm (2,479 µm²) |
| Wiring capacitance | 226 fF in all |
| drc, lvs, pex | pass |
| comp_decision on the comparator alone, tt / ss_cold / ff_hot | 1.13 / 2.91 / 0.73 ns |
| comp_kickback on the comparator alone, tt / ss_cold / ff_hot | 3.48 / 1.33 / 4.77 mV |

### Bias

`layout/bias.tcl` places the start-up, enable and ready logic in a row of its own at the bottom, outside the substrate ring. Above it, M1 and M2 (1:4) share one centroid with the output mirrors MO1 and MO2 interleaved about it (D MO1 MO2 M2 M2 M1 M2 M2 MO2 MO1 D), and R1 is four series units between dummy bodies at the end of that row. The cascodes sit over their mirror units in the same order, and the PMOS mirrors on VPB form one mirror-symmetric row of 1 µm units (D M3 M4 MC1 MR1 M4 M3 M3 M4 MR1 MC1 M4 M3 D), so that every device has its centroid in the middle. R1 is the cell's only resistor and it holds no capacitor, so the bias has no pair row; its matched devices are MOS units checked by LVS.

![Bias layout](doc/bias_layout.png)

| Figure | Value |
|---|---|
| Size | 103.5 × 83.8 µm (8,670 µm²) |
| Wiring capacitance | 357 fF in all |
| drc, lvs, pex | pass |
| bias_startup on the bias alone, tt / ss_cold / ff_hot | 0.142 / 0.153 / 0.119 µs |

The figures of these three leaves come from `signoff run signoff/int2.toml`, `signoff/comp.toml` and `signoff/bias.toml` on 2026-12-24, extracted. The planted fault `tests/faults/int2_reset_crossed.patch` (the N side's reset NMOS drawn to the P side's plate) is caught by LVS there.

The offset row was missed on the first drawn core, which gave +4.0 mV without mismatch against -0.06 mV on the schematic, because the two bootstrapped discharge paths were wired unequally. With the paths wired as mirror images the extracted core gave -0.83 mV, and -6.6 to +5.2 mV at 3 sigma over 30 samples (offset notes, section On the drawn core). The rest of that spread came from the discharge switches' turn-off charge, which a single C_DAC across the plates let into the summing nodes. C_DAC is now 408 fF from each plate to VSS. With the clock generator whose charging switches wait for the SCR switches, the `offset` bench reads -3.79 to +3.17 mV at tt, -3.91 to +3.11 mV at ss_cold and -3.57 to +3.27 mV at ff_hot over 30 samples each (`signoff sim signoff/dobex.toml offset --corner CORNER --samples 30`, extracted, 2026-12-24; sample 27 at ff_hot stopped with "timestep too small" at the bias cell's ENB node and was run again with reltol=1e-4; offset notes, section Split DAC capacitor). Before that change it read -3.44 to +2.74, -3.82 to +3.03 and -2.54 to +2.49 mV.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | signal, common mode 0.45 V, ±0.8 V differential full scale |
| VREFP, VREFN | in | 0.85 V and 0.05 V |
| VCM | in | 0.45 V, high-impedance use only |
| CLK | in | 38.4 MHz, 50 % duty |
| EN | in | enable; low powers the modulator down and clears the integrators |
| TEST | in | production test mode, ties the input resistors' mid-points to VCM |
| BS | out | bitstream, changes after the falling CLK edge, stable at the rising edge |
| TEST_DONE | out | production test finished, held until TEST falls |
| TEST_FAIL | out | with TEST_DONE: the count of ones over 1,024 clocks lies outside 500 to 524 |

## Test logic

The production test logic (`rtl/dobex_test.sv`) counts the ones of BS over 1,024 clocks after 128 clocks of settling, once RUN and the synchronised TEST are both high, and flags a count outside 512 ± 12. RUN low clears it, so EN is its reset. The top level places it with RUN from the clock generator and drives TEST_DONE and TEST_FAIL out as pins. The modulator benches run its routed netlist as events in Icarus inside ngspice, and its transistor view is the routed design over the kit's cell netlists. `doc/test_logic.md` describes its sequence, testbench, flow and place in the top level.

| Row | Limit | Result | Bench |
|---|---|---|---|
| logic_bench: failed cases of the testbench | 0 | 0 | logic |
| logic_reset: outputs unknown after reset, Icarus | 0 | 0 | logic |
| logic_setup: worst setup slack, slow and fast, 5 % derate, routed | ≥ 0 | 6.758 ns (slow) | flow |
| logic_hold: worst hold slack, slow and fast, 5 % derate, routed | ≥ 0 | 0.105 ns (fast) | flow |
| logic_route: detailed-route and antenna violations | 0 | 0 | flow |
| test_done: TEST_DONE on the top level's pin after the 1,154th edge from RUN, production test at zero input | 1 | 1 | zero |
| test_done_early: TEST_DONE still low before that edge | 0 | 0 | zero |
| test_pass: TEST_FAIL low with TEST_DONE | 0 | 0 | zero |

The logic rows come from the whole run named under Results: the logic bench around the model with the typical parameters of `tests/cases/params_tt.txt`, and the flow. The production test rows come from the same run, on the `zero` bench's record with the extracted core, second integrator and bias and the routed logic as events, at tt, ss_cold and ff_hot. Each corner counted 512 ones, from RUN's edge 9, 11 and 8.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells `bias`, `core`, `int2`, `comp`, `clkgen` and of the OTAs |
| `layout/core.tcl` | Magic script that draws the core |
| `rtl/` | SystemVerilog of the production test logic |
| `flow/` | configuration, constraints and script of the test logic's OpenROAD flow, and the script that writes its transistor netlist (`cdl.tcl`) |
| `spice/` | top level (`dobex.spice`) and the test logic's event view (`dobex_test.spice`) |
| `benches/` | ngspice decks, one a bench, `benches/characterise/` with the model's characterisation decks, and the test logic's Icarus testbench |
| `model/` | real-number model of the loop (`dobex.sv`) and its testbench (`tb_dobex.sv`) |
| `scripts/` | loop coefficients (`loop.py`), bitstream densities (`bitstream.py`), SNDR (`spectrum.py`), pair skew (`pairs.py`), the logic bench (`logic_bench.py`), EXTBlock over the resistors (`extblock.py`), the extracted core's fingers merged into devices (`merge_fingers.py`), layout picture (`layout_png.py`), block characterisation for the model (`characterise.py`), model runs and the model bench's figures (`model.py`), the agreement bench (`agree.py`), the datasheet's curves and table (`datasheet_plots.py`, `datasheet_table.py`), the model's idle tones against DC input (`idle_tones.py`), the tone averaged over records with seeded input noise (`tone_average.py`), the production test read on the top level's pins (`prodtest.py`) |
| `signoff/` | sign-off configurations of the modulator and of the drawn core, the locked limits and the pending list |
| `crossings/` | configuration of the crossing runs, outside CI |
| `doc/` | datasheet, design review, design failures, model, offset, loop, noise, crossing, device, speed and test logic notes |
| `tests/` | tests of the scripts, their input cases and the planted faults |

## Running

The project needs ngspice 45, xschem, Magic, Icarus Verilog 13, the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`), Python 3.11 with the packages of `requirements.txt`, and `signoff`, the sign-off tool of this workplace. Only a `signoff` run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` its verdict is SIGNOFF OPEN.

The schematics give no junction areas: the kit's device subcircuits compute them from `w` and `ng` when none are given. The drawn core is built by `make layout` into `build/layout/core.gds`. The same target extracts it with `signoff extract signoff/core.toml core` and merges the fingers of each device in Magic's netlist (`build/merged/core.spice`, 137 instances against Magic's 391), and `signoff/dobex.toml` simulates that netlist, with every capacitance that Magic extracted. The merged netlist runs the modulator benches about twice as fast (device notes, section Simulation speed).

The loop coefficients come from `scripts/loop.py` with C1 kept as drawn, the SCR time constant and OTA bandwidths measured at tt, and the measured non-overlap and φ2 width:

    python3 scripts/loop.py --tau 1.58e-9 --gap 0.45e-9 --width 12.5e-9 --gbw1 221e6 --gbw2 186e6 \
        --c1 2.51e-12 --keep-c1 --x2-peak 0.225

It gives R2 = 70.2 kΩ and R_D2 = 123.2 kΩ for C2 = 1 pF, which `int2` holds. The time constant was later read from both sides of the pulse and R_DAC lowered, which gives 1.54 ns at tt. At that figure the script's g and k2, and so the ratio R_D2/R2, move by under 0.3 %, so no refit was made. Its R2 itself scatters by about 10 % over small changes of tau, because it comes from the largest x2 of a finite record, and the swing rows on the transistors set it in the end.

The main job runs the tone bench at tt and prints its SNDR, HD2 and HD3; the spectrum is written to `build/signoff/dobex.sim.tone/spec/tone/tt/spectrum.png`:

    make tone

The logic bench and the flow of the test logic run on their own, in `build/logic` and `build/flow`:

    make logic
    make flow

The modulator benches need the test logic's views, which `make logic-views` makes from the flow's routed design in `build/flow` (the `test` and `tone` targets make them first):

    make logic-views

The real-number model runs 65,536 clocks in 21.6 s of CPU, about 3,000 clocks a second (`make model-speed`, Icarus, 2026-12-23, on this machine with the whole CI run sharing it). `doc/model.md` gives its equations and the characterisation at each corner:

    make model-speed

The datasheet's idle tone map runs the model at 45 DC inputs and three corners, two runs at a time, in 25 to 50 minutes depending on what else the machine runs:

    make idle-tones

The transistor tone and the model's are compared over eight records of the tone with the same seeded input noise on both sides, averaged at the tone's phase, at tt and ff_hot. Each corner characterises the blocks and then runs its eight transistor records on eight cores, about 40 minutes a corner (model notes, section The tone averaged over records):

    make tone-average

The tests start the modulator's sign-off as soon as the build is done and run the scripts' own tests and the four leaves' sign-offs beside it. The modulator's log is printed last, so the output still ends on its verdict. In the run named under Results the build took 2 minutes, the modulator's rows 79 and its faults 17, with 568 CPU minutes in all. The tone at tt, the longest single run, took 63 minutes. The `zero` bench's three records of 30.5 µs, which carry the production test, started at minute 45 of the modulator's run with the other locked rows' runs and took 30 to 32 minutes each. Machines differ: in a whole run of an earlier cut of this version on 2026-12-26 the scripts' tests took 502 s against 185 s here and the tone at tt alone 133 minutes, so `signoff/dobex.toml` doubles every time-out, and on a machine that slow the whole run exceeds CI's 120 minutes:

    make test
