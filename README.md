# DOBEX

DOBEX is a second-order continuous-time delta-sigma modulator on IHP SG13G2, the ADC of a duty-cycled sensor chip. It samples at 38.4 MHz, converts a 192 kHz band (OSR 100) and has a full scale of 1.6 Vpp differential from a 0.8 V reference. The first integrator is fed back by a switched-capacitor-resistor (SCR) DAC: each clock a 204 fF capacitor is charged to the reference and then discharged through a 2.6 kΩ resistor into the summing nodes. Its exponential pulse has died out by the next edge, so the loop keeps the low power and anti-aliasing of continuous-time operation without the usual sensitivity to clock jitter.

```
          Rin/2      Rin/2            C1                  C2
 INP/INN ──/\/\──┬──/\/\──┬──[OTA1]──||──┬──R2──┬──[OTA2]──||──┬──[StrongARM + NOR latch]── D ─┐
   TEST: VCM ──/─┘        │                     │                            (CLK rising)        │
                  SCR DAC: C_DAC charged in φ1, │                                                │
                  discharged through R_DAC in φ2│   DAC2: R_D2, switched at the references in φ2 │
                          └─────────────────────┴────────────────────────────────────────────────┘
 bias: constant-gm reference with start-up, EN and READY, feeds both OTAs
 clkgen: CLK buffer, φ1/φ2 non-overlap, D gating, bootstrap drivers, EN synchroniser (RUN), BS driver
```

## Results

The core (SCR DAC, first integrator and OTA1) is drawn and simulated from its extracted layout, and the other blocks are schematics with estimated wire loads. Figures are from the whole `make test` of 2026-12-23 on a clean clone of commit 0ad2ed6 with an empty HOME, whose circuits, layout and benches are those of this version apart from the tone bench's time-out (`signoff run signoff/core.toml`, then `signoff run signoff/dobex.toml`: three locked corners, 30 mismatch samples at tt, noise at 125 C), except where a row names another run. Each figure is the worst over the corners that its row is judged at.

| Row | Limit | Result | Worst at | Bench |
|---|---|---|---|---|
| convert_tt: SNDR, -6 dBFS tone, 2,048 clocks | ≥ 68 dB | not measured (timed out, see below) | tt (only) | tone |
| convert_corners: density at +0.5 FS | 0.6 to 0.9 | 0.692 to 0.772 (ss_cold, ff_hot) | | dc |
| power: supply and references at +0.5 FS | ≤ 2.0 mW | 1.18 mW | tt (only) | dc |
| noise: 1 to 192 kHz at 125 C, .noise estimate | ≤ 150 nV/rtHz | 101.9 nV/rtHz | ss_cold | noise |
| settle_density: every 64 clocks from 2 µs | 0.48 to 0.52 | 0.484 to 0.516 | | settle |
| zero_density: sinc2 over 128 | 0.495 to 0.505 | 0.5018 to 0.5026 | | zero |
| offset_3sigma: mean ± 3 sigma, 30 samples | ±8 mV | -6.6 to +5.2 mV (on the mirrored SCR layout, `signoff sim` of 2026-12-23; -2.2 to +9.3 mV in the whole run) | tt | zero |
| ota1_pm, extracted | ≥ 55 deg | 65.0 deg | ff_hot | stab1 |
| ota1_cmfb_pm, extracted | ≥ 50 deg | 58.0 deg | ss_cold | stab1 |
| ota2_pm | ≥ 55 deg | 68.5 deg | ff_hot | stab2 |
| ota2_cmfb_pm | ≥ 50 deg | 63.2 deg | ff_hot | stab2 |
| bias_startup: after EN, and after a VDD ramp ends | ≤ 1 µs | 0.11 µs | ss_cold | startup |
| core_pairs: worst skew of the core's pairs, extracted | ≤ 0.5 % | 0.32 % | ff_hot | pairs |

The tone bench puts the tone at bin 3 of 2,048, so that HD2 and HD3 fall in band. In the same run it printed no spectrum, because the tone run of that CI pass stopped at its 60-minute time-out while other runs shared the machine (its time-out is now 100 minutes). The corrected measurement on the first-cut schematic gave 74.25 dB SNDR, HD2 -79.3 dBc and HD3 -75.9 dBc at tt (`signoff sim signoff/dobex.toml tone --corner tt`, 2026-12-22), and the plot below is still from the first cut at tt.

![Spectrum of the -6 dBFS tone at tt](doc/tone_tt.png)

The spectrum above is the tone bench's own plot from the first cut's whole run of 2026-12-22 (tone at bin 5, schematic), written by `scripts/spectrum.py` in the bench's post step. `make tone` writes it again for the present design.

The project adds rows of its own for the plan's block budgets, all in the same run:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| discharge_ron: discharge switch R_on / R_DAC, both pulse polarities | ≤ 10 % | 5.2 % | 7.8 % | 5.1 % | ron |
| ron_low_supply: the same at ff_hot with 1.08 V | ≤ 10 % | | | 7.4 % | ron |
| scr_window: W/tau of the SCR pulse, tau from both sides | ≥ 6 | 8.21 | 6.79 | 9.94 | ron |
| comp_decision: decision for 1 mV | ≤ 3 ns | 0.88 ns | 2.0 ns | 0.59 ns | comp |
| comp_hold: D held through φ2 | held | held | held | held | comp |
| comp_kickback: differential, at the OTA2 output | ≤ 10 mV | 6.4 mV | 3.2 mV | 8.3 mV | comp |
| clock_gap: φ1/φ2 non-overlap | ≥ 0.2 ns | 0.45 ns | 0.69 ns | 0.35 ns | clkgen |
| clock_logic: D gating and BS for both decisions | right | right | right | right | clkgen |
| x1_swing: first integrator peak at +0.5 FS, differential | ≤ 0.5 V | 0.45 V | 0.46 V | 0.46 V | dc |
| x2_swing: second integrator peak at +0.5 FS, differential | ≤ 0.5 V | 0.33 V | 0.28 V | 0.41 V | dc |

On the present core layout, with the SCR paths wired as mirror images, `signoff sim signoff/dobex.toml ron` (extracted, 2026-12-23) gives discharge_ron of 5.0, 7.2 and 5.0 %, scr_window of 8.67, 7.11 and 10.59 at tt, ss_cold and ff_hot, and ron_low_supply of 7.2 %. `signoff sim signoff/dobex.toml pairs --corner tt` gives core_pairs of 0.29 %.

Other block figures from the whole run: the SCR time constant is 1.54 ns at tt and 1.83 ns at ss_cold, the test switch is 0.8 % of Rin/2 at tt and 4.1 % at ss_cold, and the summing nodes move by at most 61 mV differential during a DAC pulse.

The characterisation benches `ota1_ac`, `ota2_ac` and `devices` carry no row, so `signoff run` does not run them. Their figures come from `signoff sim signoff/dobex.toml BENCH` (schematic, OTA1 on 2026-12-23 with its present load diodes, OTA2 on 2026-12-22):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA1 DC gain, GBW | 55.6 dB, 221 MHz | 57.4 dB, 243 MHz | 53.0 dB, 190 MHz |
| OTA1 own noise, 1 to 192 kHz | 17.9 nV/rtHz | 15.2 nV/rtHz | 21.0 nV/rtHz |
| OTA1 power | 0.86 mW | 0.76 mW | 0.96 mW |
| OTA2 DC gain, GBW | 52.9 dB, 186 MHz | 54.6 dB, 205 MHz | 50.4 dB, 159 MHz |

Both OTAs stay under the plan's 60 dB. `scripts/loop.py` puts the in-band cost of these gains at 0.01 dB or less, so 50 dB at every corner is the budget (`doc/loop.md`).

`doc/offset.md` breaks the offset down by device group, `doc/crossings.md` holds the runs at the crossings of the specification's ranges (fast devices with 1.08 V, and passives against devices), `doc/loop.md` the loop refit and the OTA gain budget, and `doc/devices.md` the device thresholds and the simulation speed.

## Core layout

The core is drawn by `layout/core.tcl` with the kit's Magic generators and wired on fixed tracks: Metal2 stubs from the pins, Metal3 tracks between the rows, and Metal4 trunks for nets that reach more than one channel. From the bottom, the rows hold the SCR DAC (the two bootstrapped discharge paths as mirror images about the DAC capacitor), the Rin array with the test switches and the R_DAC array on the DAC capacitor's axis, the two rows of the C1 array with the reset switches, and then OTA1: two rows of the input quad, its output and CMFB PMOS, the NMOS loads and second stage, its resistors, and its Miller and sense capacitors. A substrate ring surrounds the OTA rows.

The B path of the SCR DAC is drawn with flipped cells, and its wiring is the mirror image of the A path's: each pair of twin nets shares one track, a B net's trunk stands on the right, and the other tracks beside the row are symmetric about the axis. An unequal coupling of one switch's gate node is worth millivolts of offset (offset notes, section On the drawn core).

Matched devices are placed in common centroid with dummies at the ends. The Rin halves are in the order RI1 RI3 RI4 RI2, and C1A and C1B are four units each in A B B A / B A A B. The input pair is a cross-coupled quad, and the M3, M4, RZ, CC and CS pairs and the R_DAC halves are A B B A rows. RM and RS are interleaved series units.

![Core layout](doc/core_layout.png)

| Figure | Value |
|---|---|
| Size | 155.5 × 495.9 µm (77,129 µm²) |
| Wiring capacitance | 2,367 fF in all |
| drc, lvs, pex | pass |
| ota1_pm on the core alone, tt / ss_cold / ff_hot | 68.2 / 70.4 / 65.0 deg |

These come from `signoff run signoff/core.toml` on commit 7fbe1d6 (2026-12-23), extracted. The whole run above was made on the earlier layout, 155.5 × 507.6 µm with 2,403 fF of wiring and the same phase margins. `make png` draws the picture from the GDS with `scripts/layout_png.py`.

The offset row was missed on the first drawn core, which gave +4.0 mV without mismatch against -0.06 mV on the schematic, because the two bootstrapped discharge paths were wired unequally. With the paths wired as mirror images the extracted core gives -0.83 mV, and -6.6 to +5.2 mV at 3 sigma over 30 samples (offset notes, section On the drawn core).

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

The production test logic (`rtl/dobex_test.sv`) counts the ones of BS over 1,024 clocks after 128 clocks of settling, once RUN and the synchronised TEST are both high, and flags a count outside 512 ± 12. RUN low clears it, so EN is its reset. `doc/test_logic.md` describes its sequence, testbench and flow.

| Row | Limit | Result | Bench |
|---|---|---|---|
| logic_bench: failed cases of the testbench | 0 | 0 | logic |
| logic_reset: outputs unknown after reset, Icarus | 0 | 0 | logic |
| logic_setup: worst setup slack, slow and fast, 5 % derate, routed | ≥ 0 | 6.758 ns (slow) | flow |
| logic_hold: worst hold slack, slow and fast, 5 % derate, routed | ≥ 0 | 0.105 ns (fast) | flow |
| logic_route: detailed-route and antenna violations | 0 | 0 | flow |

These come from `signoff sim signoff/dobex.toml logic --corner tt`, around the model's first cut with typical parameters, and `signoff sim signoff/dobex.toml flow --corner tt`, both on 2026-12-23 and not from the whole run above.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells `bias`, `core`, `int2`, `comp`, `clkgen` and of the OTAs |
| `layout/core.tcl` | Magic script that draws the core |
| `rtl/` | SystemVerilog of the production test logic |
| `flow/` | configuration, constraints and script of the test logic's OpenROAD flow |
| `spice/dobex.spice` | top level |
| `benches/` | ngspice decks, one a bench, `benches/characterise/` with the model's characterisation decks, and the test logic's Icarus testbench |
| `model/` | real-number model of the loop (`dobex.sv`) and its testbench (`tb_dobex.sv`) |
| `scripts/` | loop coefficients (`loop.py`), bitstream densities (`bitstream.py`), SNDR (`spectrum.py`), pair skew (`pairs.py`), the logic bench (`logic_bench.py`), EXTBlock over the resistors (`extblock.py`), layout picture (`layout_png.py`), block characterisation for the model (`characterise.py`), model runs and the model bench's figures (`model.py`), the agreement bench (`agree.py`), the datasheet's curves (`datasheet_plots.py`) |
| `signoff/` | sign-off configurations of the modulator and of the drawn core, the locked limits and the pending list |
| `crossings/` | configuration of the crossing runs, outside CI |
| `doc/` | design review, design failures, offset, loop, crossing, device, speed and test logic notes |
| `tests/` | tests of the scripts, their input cases and the planted faults |

## Running

The project needs ngspice 45, xschem, Magic, Icarus Verilog 13, the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module (`$PYTHON_EXE`), Python 3.11 with the packages of `requirements.txt`, and `signoff`, the sign-off tool of this workplace. Only a `signoff` run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` its verdict is SIGNOFF OPEN.

The schematics give no junction areas: the kit's device subcircuits compute them from `w` and `ng` when none are given. The drawn core is built by `make layout` into `build/layout/core.gds`, and `signoff/dobex.toml` simulates it from that layout with its extracted capacitance.

The loop coefficients come from `scripts/loop.py` with C1 kept as drawn, the SCR time constant and OTA bandwidths measured at tt, and the measured non-overlap and φ2 width:

    python3 scripts/loop.py --tau 1.58e-9 --gap 0.45e-9 --width 12.5e-9 --gbw1 221e6 --gbw2 186e6 \
        --c1 2.51e-12 --keep-c1 --x2-peak 0.225

It gives R2 = 70.2 kΩ and R_D2 = 123.2 kΩ for C2 = 1 pF, which `int2` holds. The time constant was later read from both sides of the pulse and R_DAC lowered, which gives 1.54 ns at tt. At that figure the script's g and k2, and so the ratio R_D2/R2, move by under 0.3 %, so no refit was made. Its R2 itself scatters by about 10 % over small changes of tau, because it comes from the largest x2 of a finite record, and the swing rows on the transistors set it in the end.

The main job runs the tone bench at tt and prints its SNDR, HD2 and HD3; the spectrum is written to `build/signoff/dobex.sim.tone/spec/tone/tt/spectrum.png`:

    make tone

The logic bench and the flow of the test logic run on their own, in `build/logic` and `build/flow`:

    make logic
    make flow

The real-number model runs 65,536 clocks in 21 s of CPU, about 3,100 clocks a second (`make model-speed`, Icarus, on this machine with other runs sharing it). `doc/model.md` gives its equations and the characterisation at each corner:

    make model-speed

The tests run the scripts' own tests, then the core's sign-off and then the modulator's, which together took about 75 minutes with other runs sharing the cores (the tone run then timed out) on 8 cores:

    make test
