# DOBEX datasheet

DOBEX is a second-order continuous-time delta-sigma modulator on IHP SG13G2 for a duty-cycled sensor chip. It samples at 38.4 MHz, converts a 192 kHz band (OSR 100) and delivers a single-bit stream on BS. Full scale is 1.6 Vpp differential, set by a 0.8 V differential reference. The first integrator is fed back by a switched-capacitor-resistor (SCR) DAC: each clock a 204 fF capacitor is charged to the reference in φ1 and discharged through 2.6 kΩ into the summing nodes in φ2. Its exponential pulse has died out long before the next edge (W/tau of 7 or more), so clock jitter on the DAC edges costs little. A production test mode ties the inputs to common mode through the input resistors and counts the bitstream's ones on chip.

The core (SCR DAC, first integrator and OTA1), the second integrator and the bias are drawn, and every transistor figure below is simulated with their extracted layouts. The comparator is drawn and signed off on its own, but the modulator benches still simulate its schematic, and the clock generator is drawn with its timing on the drawn wiring still open, so it too is a schematic here. The production test logic runs as its routed netlist in Icarus inside ngspice. Figures of the model come from the real-number model with parameters characterised on the same netlists at the same corner.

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

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Clock | | 38.4 | | MHz |
| Input common mode, VCM | | 0.45 | | V |
| VREFP, VREFN | | 0.85, 0.05 | | V |
| Input resistance, each input to its summing node | | 64 | | kΩ |
| Input source resistance used in characterisation | | 100 | | Ω a side |

The three corners of every figure are tt (typical devices and passives, 1.2 V, 27 C), ss_cold (slow devices, wcs passives, 1.08 V, -40 C) and ff_hot (fast devices, bcs passives, 1.32 V, 125 C). The noise figure is taken at 125 C at each of them.

## Operation

BS is the comparator's decision at each rising CLK edge, held by a NOR latch and driven out after the falling edge, so a receiver samples it on the rising edge. A one means that the input was above the loop's running estimate, and the mean ones density is 0.5 + 0.5 g x / 0.8 V for a differential input x, where g is the modulator gain in the table below. A sinc2 or longer decimation filter recovers the signal.

EN low powers the bias down, clears both integrators and stops the comparator clock. After EN rises, the bias settles within 0.2 µs and RUN releases the loop two clock edges after the bias is ready. Conversions are valid from 2 µs after EN, when every 64-clock density at zero input is within 0.02 of 0.5.

For a production test, the tester leaves INP and INN undriven or at VCM and raises TEST with EN high. The test logic waits 128 clocks, counts the ones over the next 1,024 and raises TEST_DONE 1,154 clock edges (30.05 µs) after TEST, with TEST_FAIL when the count lies outside 500 to 524. With TEST already high when EN rises, the count starts from RUN, and TEST_DONE rises 1,154 edges after the edge at which RUN rose. A new rise of TEST starts a new test, and a count made while TEST is low is never reported. One count is about 1.4 mV of input-referred offset (`doc/test_logic.md`).

## Performance

Every figure below is from the whole `make test` of 2026-12-26 on a clean clone of commit b55f7e4 with an empty HOME (97 minutes on 8 cores) (`.ci/run`: `signoff run` of `signoff/core.toml`, `int2.toml`, `bias.toml` and `comp.toml`, all SIGNOFF PASS, then of `signoff/dobex.toml`, whose 40 rows all passed and whose faults check caught all four planted faults; README, section Results), whose circuits, layout, model and benches are those of this version. Transistor rows are simulated with the core, the second integrator and the bias extracted, the comparator and clock generator as schematics and the routed test logic as events, the noise row at 125 C at each corner, the offset row over 30 mismatch samples at tt, and ron_low_supply at ff_hot with 1.08 V. The model rows come from the real-number model, characterised at the same corner on the same netlists. The table was written by `python3 scripts/datasheet_table.py build/signoff/dobex/spec/values.csv` from that run.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| convert_tt: main function at typical: SNDR of a -6 dBFS tone, transistors (device noise silent) | ≥ 68 dB | 71.74 |  |  | extracted core, second integrator and bias |
| sndr: SNDR, -6 dBFS tone, model with thermal noise, worst corner | ≥ 68 dB | 72.1 | 72.26 | 71.92 | model |
| jitter_loss: SNDR loss with 40 ps rms DAC clock jitter against none, model | ≤ 1.0 dB | 0.27 | 0.481 | -0.103 | model |
| dynamic_range: dynamic range, model | ≥ 74 dB (stretch) | 76.07 | 76.99 | 79.88 | model |
| gain: modulator gain, set by the input resistors and the DAC capacitor, model (reported, not bound) | reported | 0.922 | 0.774 | 1.113 | model |
| agree_m05: \|model - transistors\| ones density at -0.5 FS, sinc2 over 256 clocks | ≤ 0.005 | 0.00055 | 0.00037 | 0.00079 | model against extracted |
| agree_zero: \|model - transistors\| ones density at 0 FS, sinc2 over 256 clocks | ≤ 0.005 | 6e-05 | 0.00012 | 0 | model against extracted |
| agree_p05: \|model - transistors\| ones density at +0.5 FS, sinc2 over 256 clocks | ≤ 0.005 | 0.00049 | 0.00018 | 0.00092 | model against extracted |
| settle_density: every 64-clock ones density at zero input from 2 us after EN rises, transistors | 0.48 to 0.52 | 0.4844 to 0.5156 | 0.5 to 0.5156 | 0.5 | extracted core, second integrator and bias |
| convert_corners: main function at every corner: ones density at +0.5 FS DC, transistors (0.75 at unity gain) | 0.6 to 0.9 | 0.7299 | 0.693 | 0.7772 | extracted core, second integrator and bias |
| power: supply and reference power at +0.5 FS, transistors | ≤ 2.0 mW | 1.15 |  |  | extracted core, second integrator and bias |
| offset_3sigma: input-referred offset under mismatch, mean +/- 3 sigma of 30 samples, transistors | -8 to 8 mV | -5.347 to 4.626 |  |  | extracted core, second integrator and bias |
| zero_density: untrimmed ones density at zero input, sinc2 average, transistors | 0.495 to 0.505 | 0.4999 | 0.5001 | 0.4999 | extracted core, second integrator and bias, routed test logic as events |
| noise: input-referred noise averaged over 1 to 192 kHz, .noise estimate, transistors, 125 C | ≤ 150 nV/rtHz | 94.77 | 104.2 | 86.08 | extracted core, second integrator and bias |
| ota1_pm: first-integrator OTA phase margin, differential loop, extracted once the core is drawn | ≥ 55 deg | 70.31 | 72.68 | 66.82 | extracted core, second integrator and bias |
| ota2_pm: second-integrator OTA phase margin, differential loop, schematic | ≥ 55 deg | 68.65 | 71.36 | 64.72 | extracted second integrator |
| ota1_cmfb_pm: first OTA common-mode feedback loop phase margin | ≥ 50 deg | 70.03 | 61.83 | 71.37 | extracted core, second integrator and bias |
| ota2_cmfb_pm: second OTA common-mode feedback loop phase margin | ≥ 50 deg | 60.58 | 61.6 | 55.8 | extracted second integrator |
| bias_startup: bias current settles within 1% of its final value after EN rises and after VDD ramps up, from zero current | ≤ 1.0 us | 0.1404 | 0.1513 | 0.1171 | extracted core, second integrator and bias |
| core_pairs: worst relative mismatch of the core's resistor and capacitor pairs after extraction | ≤ 0.5 % | 0.2853 | 0.2597 | 0.3165 | extracted core, second integrator and bias |
| logic_bench: self-checking bench of the production test logic, failed checks | ≤ 0 | 0 |  |  | RTL in Icarus |
| logic_reset: outputs unknown after reset, Icarus | ≤ 0 | 0 |  |  | RTL in Icarus |
| logic_setup: setup slack at the slow and fast corners, 5% derate, routed | ≥ 0 ns | 6.758 |  |  | routed, OpenROAD |
| logic_hold: hold slack at the slow and fast corners, 5% derate, routed | ≥ 0 ns | 0.1053 |  |  | routed, OpenROAD |
| logic_route: detailed-route and antenna violations after the stock flow | ≤ 0 | 0 |  |  | routed, OpenROAD |
| test_done: TEST_DONE high after the 1,154th edge from RUN of a production test at zero input (1 = high) | ≥ 1 | 1 | 1 | 1 | extracted core, second integrator and bias, routed test logic as events |
| test_done_early: TEST_DONE still low before that edge (0 = low) | ≤ 0 | 0 | 0 | 0 | extracted core, second integrator and bias, routed test logic as events |
| test_pass: TEST_FAIL low with TEST_DONE, so the part converting zero passes (0 = low) | ≤ 0 | 0 | 0 | 0 | extracted core, second integrator and bias, routed test logic as events |
| ron_low_supply: discharge switch on-resistance against R_DAC, fast devices at 125 C and 1.08 V | ≤ 10 % |  |  | 7.07 | extracted core, second integrator and bias |
| model_tone: SNDR of the model on the tone bench's stimulus, 2,048 clocks from 2.03 us, noise off | ≥ 68 dB | 72.47 |  |  | model |
| scr_window: SCR discharge window over its time constant, which sets the jitter loss | ≥ 6 | 8.631 | 7.074 | 10.55 | extracted core, second integrator and bias |
| scr_feedback: SCR DAC charge of a one taken from SUMP against SUMN, and given by a zero; at least half of its design value, 0.4 V on 408 fF a side (326 fC) | ≥ 163 fC | 343.3 | 375.8 | 309.3 | extracted core, second integrator and bias |
| dac2_feedback: x2 lowered by a one and raised by a zero, DAC2 switched by clkgen; at least half of its design step (81 mV) | ≥ 40 mV | 93.44 | 77.23 | 112.5 | extracted core, second integrator and bias |
| comp_decision: comparator decision for a 1 mV input, D and DB and VALID settled | ≤ 3 ns | 0.6937 | 1.757 | 0.4563 | extracted core, second integrator and bias |
| comp_hold: decision held by the NOR latch through all of phi2 (1 = held) | ≥ 1 | 1 | 1 | 1 | extracted core, second integrator and bias |
| clock_gap: non-overlap between phi1 and phi2 | ≥ 0.2 ns | 0.4464 | 0.6927 | 0.3459 | extracted core, second integrator and bias |
| clock_logic: D gating of the charge and DAC2 switches and the BS level for both decisions (1 = right) | ≥ 1 | 1 | 1 | 1 | extracted core, second integrator and bias |
| discharge_ron: bootstrapped discharge switch on-resistance against R_DAC | ≤ 10 % | 4.968 | 7.078 | 4.977 | extracted core, second integrator and bias |
| comp_kickback: differential kickback of the comparator at the OTA2 output | ≤ 10 mV | 7.312 | 4.224 | 8.237 | extracted core, second integrator and bias |
| clock_overlap: phi1 and phi2 never high together after start-up (1 = never) | ≥ 1 | 1 | 1 | 1 | extracted core, second integrator and bias |
| x1_swing: first integrator's differential peak within the periods at +0.5 FS | ≤ 0.5 V | 0.4425 | 0.467 | 0.482 | extracted core, second integrator and bias |
| x2_swing: second integrator's differential peak within the periods at +0.5 FS | ≤ 0.5 V | 0.3205 | 0.2774 | 0.4275 | extracted core, second integrator and bias |

In the earlier whole run of af3fab0 (second integrator and bias as schematics), the modulator gain moves with Rin and C_DAC over the corners, from 0.776 at ss_cold to 1.106 at ff_hot (0.918 at tt, from the `dc` bench's mean ones density), because the bcs and wcs passives move both by about 10 % in the same direction and the gain goes with 1/(Rin C_DAC). A decimation filter that needs an absolute scale must be trimmed for it. The transistor tone at tt gives 74.15 dB SNDR with HD2 -76.1 dBc and HD3 -78.6 dBc over 2,048 clocks, device noise silent (71.36 dB before the charging switches waited for the SCR switches; one record scatters by several dB, model notes). At the crossing of ss devices with bcs passives the same bench gives 75.35 dB (`doc/crossings.md`).

Other figures of that earlier run: the SCR time constant is 1.45 ns at tt, 1.74 ns at ss_cold and 1.20 ns at ff_hot within a φ2 window of 12.4 to 12.7 ns, the summing nodes move by at most 62 mV differential during a DAC pulse, the test switch is 1.5 % of Rin/2 at tt and 6.7 % at ss_cold, and the references draw 8.5 to 8.8 µW. The power row binds at tt only, and the same bench gives 0.69 mW at ss_cold and 2.26 mW at ff_hot, where the fast devices at 1.32 V and 125 C raise the bias currents.

## Curves

![Spectrum of a -6 dBFS tone at tt, model and transistors](spectrum_tt.png)

The model's record is 65,536 clocks at tt (tone at bin 53, noise on) and the transistor record 2,048 clocks of the `tone` bench at tt (tone at bin 3, device noise silent). Both are drawn as a density per hertz, so that the shaped noise of the two records lies on one curve while the tone of the shorter record stands 15 dB lower.

![SNDR against input amplitude at tt, model](sndr_amplitude.png)

![SNDR against DAC clock jitter for SCR, RZ and NRZ feedback, model at tt](sndr_jitter.png)

The jitter curves keep the loop and its coefficients and change only the shape of the first DAC's pulse, with the same charge per clock: the SCR exponential, a constant current within φ2 (RZ) and a constant current over the whole period (NRZ). DAC2 stays return-to-zero in all three, and its edges are jittered too. Each point averages four seeds of 65,536 clocks.

![Core layout](core_layout.png) ![Second integrator layout](int2_layout.png) ![Bias layout](bias_layout.png) ![Comparator layout](comp_layout.png)

The curves are drawn by `scripts/datasheet_plots.py`. The amplitude and jitter curves come from `--only amplitude` and `--only jitter` on 2026-12-24 with the parameter file `tests/cases/params_tt.txt` (comment lines removed), which the model bench characterised at tt on the circuits and layout of this version. The spectrum comes from `--only spectrum` with the parameter file of the model bench at tt and the `tone` bench's record at tt, both from the whole run named under Performance. The layout pictures are drawn by `make png` from the GDS of `make layout`.

## Idle tones

A sensor's input sits close to zero, and there a second-order loop with a one-bit quantiser makes idle tones. With a small DC input x (as a fraction of full scale) the bitstream settles into a pattern that slips once every 1/(g x) clocks, so its tone lies near g x fs. It falls inside the 192 kHz band for inputs below about 0.0054 FS at tt, 0.0065 FS at ss_cold and 0.0045 FS at ff_hot, where the gain g differs. With the DAC capacitor split, the SCR charges of a one and a zero agree within 0.01 %, so the loop's own offset hardly moves this law (the tone of 0.005 FS lies at 176 kHz at tt, against 177 kHz for g x fs).

The worst spur is -75.6 dBFS at tt (0.0025 FS, 174.6 kHz), -76.1 dBFS at ss_cold (0.003 FS, 177.0 kHz) and -74.8 dBFS at ff_hot (0.0045 FS, 186.9 kHz), 4.6, 6.2 and 5.9 dB over the integrated in-band noise at those inputs. Above 0.0075 FS the largest in-band bin lies between -90 and -98 dBFS at every corner, as for the ideal loop (-93 to -100 dBFS), and it is a peak of the noise and not a tone. The ideal loop's worst tone is -81.4 dBFS at 0.005 FS. The thermal noise of the model (0.4 mFS rms a clock at tt) is too small to dither the tones away.

![Largest in-band spur and in-band noise against DC input, model at three corners and the ideal loop](idle_tones.png)

| DC input (FS) | tt spur (dBFS, kHz) | tt noise (dBFS) | ss_cold spur (dBFS, kHz) | ss_cold noise (dBFS) | ff_hot spur (dBFS, kHz) | ff_hot noise (dBFS) | ideal spur (dBFS, kHz) | ideal noise (dBFS) |
|---|---|---|---|---|---|---|---|---|
| 0 | -96.6 at 92.6 | -83.6 | -98.8 at 158.8 | -84.8 | -93.7 at 159.4 | -81.6 | -96.3 at 190.4 | -83.4 |
| 0.0005 | -93.0 at 150.0 | -81.1 | -94.1 at 127.1 | -82.3 | -94.8 at 179.3 | -81.0 | -95.1 at 165.8 | -83.2 |
| 0.001 | -89.1 at 102.5 | -81.1 | -88.3 at 87.3 | -81.4 | -88.6 at 188.7 | -80.4 | -92.3 at 141.2 | -83.0 |
| 0.0015 | -82.9 at 155.9 | -79.9 | -81.5 at 131.8 | -80.4 | -83.4 at 117.8 | -79.6 | -89.3 at 158.8 | -84.1 |
| 0.002 | -79.2 at 139.5 | -82.1 | -76.8 at 176.4 | -79.6 | -77.9 at 160.5 | -80.0 | -95.2 at 70.9 | -83.9 |
| 0.0025 | -75.6 at 174.6 | -80.2 | -79.3 at 147.1 | -83.1 | -85.3 at 101.4 | -81.6 | -92.2 at 88.5 | -83.2 |
| 0.003 | -85.4 at 104.9 | -82.5 | -76.1 at 177.0 | -82.3 | -81.3 at 123.0 | -81.2 | -90.2 at 106.1 | -83.5 |
| 0.0035 | -82.6 at 123.0 | -82.6 | -90.4 at 103.1 | -83.9 | -78.9 at 144.1 | -81.2 | -87.8 at 123.6 | -83.1 |
| 0.004 | -80.2 at 140.6 | -82.7 | -86.5 at 118.4 | -83.2 | -77.0 at 165.8 | -81.5 | -85.1 at 141.8 | -84.0 |
| 0.0045 | -78.2 at 158.2 | -82.4 | -85.2 at 133.0 | -83.7 | -74.8 at 186.9 | -80.7 | -83.7 at 159.4 | -83.1 |
| 0.005 | -76.5 at 175.8 | -82.7 | -82.6 at 147.7 | -83.4 | -93.7 at 92.6 | -81.8 | -81.4 at 177.0 | -83.5 |
| 0.0055 | -93.4 at 158.8 | -82.4 | -81.3 at 162.9 | -83.6 | -94.9 at 38.7 | -81.9 | -97.5 at 191.0 | -83.9 |
| 0.006 | -95.2 at 178.1 | -82.8 | -80.8 at 177.5 | -83.0 | -94.6 at 147.1 | -81.5 | -94.3 at 185.2 | -83.5 |
| 0.0065 | -95.6 at 159.4 | -83.2 | -94.2 at 191.0 | -84.0 | -96.4 at 174.0 | -81.6 | -98.4 at 168.8 | -83.5 |
| 0.007 | -96.6 at 179.3 | -83.1 | -96.7 at 169.3 | -83.7 | -95.1 at 131.2 | -81.6 | -95.0 at 165.8 | -83.8 |
| 0.0075 | -95.8 at 189.3 | -82.4 | -95.9 at 189.3 | -82.9 | -92.5 at 187.5 | -81.2 | -95.1 at 189.8 | -83.0 |
| 0.008 | -94.3 at 159.4 | -82.5 | -95.6 at 191.0 | -83.8 | -94.8 at 155.9 | -81.3 | -97.4 at 148.2 | -83.4 |
| 0.0085 | -95.4 at 183.4 | -82.7 | -95.1 at 174.0 | -83.8 | -93.6 at 158.8 | -82.2 | -96.1 at 190.4 | -83.2 |
| 0.009 | -95.4 at 181.6 | -82.7 | -97.0 at 175.2 | -84.3 | -95.2 at 38.7 | -81.5 | -96.0 at 190.4 | -83.7 |
| 0.0095 | -95.4 at 186.9 | -83.3 | -95.6 at 175.2 | -84.0 | -95.0 at 38.7 | -81.8 | -97.0 at 189.8 | -83.9 |
| 0.01 | -94.6 at 148.8 | -82.6 | -98.0 at 160.0 | -84.8 | -95.1 at 38.7 | -81.3 | -93.3 at 168.2 | -83.1 |
| 0.0105 | -95.3 at 186.9 | -82.9 | -95.9 at 181.6 | -84.0 | -94.9 at 92.6 | -81.7 | -96.9 at 184.6 | -83.7 |
| 0.011 | -94.0 at 158.8 | -82.2 | -96.5 at 149.4 | -84.0 | -95.0 at 92.6 | -81.3 | -96.2 at 191.6 | -83.1 |
| 0.0115 | -94.2 at 158.8 | -82.4 | -96.8 at 191.6 | -84.2 | -94.2 at 158.8 | -81.5 | -96.2 at 175.8 | -83.1 |
| 0.012 | -95.0 at 191.6 | -82.7 | -95.6 at 158.8 | -84.1 | -95.2 at 38.7 | -81.4 | -99.8 at 190.4 | -84.1 |
| 0.0125 | -96.9 at 159.4 | -82.9 | -95.3 at 182.2 | -84.3 | -94.2 at 158.8 | -81.6 | -97.1 at 190.4 | -83.4 |
| 0.013 | -96.5 at 122.5 | -82.9 | -95.5 at 177.5 | -83.3 | -95.1 at 92.6 | -81.5 | -96.9 at 140.6 | -83.5 |
| 0.0135 | -95.4 at 159.4 | -82.4 | -95.3 at 184.0 | -84.1 | -95.3 at 38.7 | -81.5 | -97.5 at 174.6 | -83.8 |
| 0.014 | -94.1 at 165.2 | -82.5 | -95.3 at 191.0 | -84.0 | -95.0 at 92.6 | -81.7 | -96.3 at 165.8 | -84.0 |
| 0.0145 | -91.5 at 187.5 | -81.6 | -95.5 at 158.2 | -83.7 | -94.7 at 92.6 | -81.5 | -97.8 at 182.8 | -83.8 |
| 0.015 | -93.4 at 177.0 | -82.6 | -96.2 at 159.4 | -84.2 | -96.4 at 58.0 | -81.6 | -95.7 at 185.7 | -83.5 |
| 0.0175 | -95.1 at 190.4 | -82.0 | -93.4 at 182.8 | -82.6 | -95.2 at 92.6 | -81.0 | -95.4 at 188.7 | -83.6 |
| 0.02 | -95.1 at 188.1 | -81.6 | -94.9 at 151.2 | -83.3 | -94.8 at 123.0 | -81.5 | -96.9 at 172.3 | -83.5 |
| 0.0225 | -93.0 at 159.4 | -81.9 | -94.8 at 168.8 | -83.3 | -94.0 at 177.5 | -81.1 | -98.8 at 191.6 | -83.6 |
| 0.025 | -94.6 at 173.4 | -81.3 | -93.5 at 148.2 | -81.8 | -93.2 at 92.6 | -81.0 | -96.9 at 191.6 | -83.6 |
| 0.0275 | -93.6 at 189.8 | -81.9 | -94.9 at 179.9 | -83.0 | -94.1 at 159.4 | -81.3 | -98.0 at 153.5 | -83.8 |
| 0.03 | -94.9 at 191.6 | -81.8 | -94.6 at 159.4 | -82.5 | -91.7 at 184.0 | -81.0 | -97.7 at 147.7 | -84.1 |
| 0.0325 | -94.3 at 158.8 | -82.0 | -92.9 at 191.0 | -82.8 | -94.0 at 183.4 | -80.8 | -95.8 at 186.3 | -83.3 |
| 0.035 | -96.1 at 191.6 | -82.3 | -93.9 at 170.5 | -82.7 | -95.7 at 131.2 | -81.8 | -96.6 at 152.3 | -83.6 |
| 0.0375 | -95.3 at 92.6 | -82.2 | -93.7 at 191.6 | -82.7 | -94.0 at 180.5 | -81.4 | -97.2 at 168.2 | -83.6 |
| 0.04 | -95.5 at 187.5 | -82.2 | -95.0 at 184.0 | -83.1 | -94.0 at 182.2 | -80.8 | -96.8 at 190.4 | -84.1 |
| 0.0425 | -94.9 at 183.4 | -82.2 | -96.6 at 183.4 | -84.0 | -90.4 at 187.5 | -80.7 | -97.6 at 184.6 | -83.8 |
| 0.045 | -95.6 at 182.2 | -81.7 | -92.3 at 179.3 | -83.4 | -94.7 at 189.8 | -81.1 | -95.2 at 175.2 | -83.3 |
| 0.0475 | -92.0 at 149.4 | -81.6 | -95.9 at 185.7 | -83.3 | -95.3 at 186.9 | -81.2 | -95.1 at 175.2 | -83.5 |
| 0.05 | -96.2 at 162.9 | -82.9 | -94.0 at 178.7 | -83.3 | -93.6 at 182.2 | -80.9 | -97.6 at 191.6 | -83.7 |

The map, the picture and both tables come from the real-number model with the parameters of each corner, by one `make idle-tones` on 2026-12-24 (`scripts/idle_tones.py`, about 50 minutes on two cores while the machine ran transistor records). The parameters are the files `tests/cases/params_*.txt` of the split DAC capacitor with DAC2's tail and the clock generator whose charging switches wait for the SCR switches, tt from `make params-tt` and the others from `signoff sim signoff/dobex.toml model` at ss_cold and ff_hot on 2026-12-24, on the extracted core and the other blocks' schematics. Each input is one record of 65,536 clocks after 512 clocks of settling, thermal noise on, seed 1. The spectrum is that of the model bench (periodic Hann window), the spur is the largest bin from 1.2 to 192 kHz together with the bin either side, in dBFS of a full-scale sine, and the noise is the rest of that band. The ideal column is a second-order loop with the noise transfer (1 - 1/z)^2, the gain of tt (0.923) and the same input noise, computed in the script. It shows the same tones, sweeping through the band at the same rate and reaching -82 dBFS, so they belong to the loop and are no artefact of the model. Note that the tone moves by about 17 kHz for each step of 0.0005 FS, so an input between two steps can give a stronger tone than the map shows.

A sinc decimator by 100 (output rate 384 kHz) takes a few dB off these tones, because they lie near the band edge, and it folds the shaped noise around each multiple of 384 kHz into the band. The table gives, for the worst spur of each corner, the decimator's response at the spur and at its first image (384 kHz less the spur, whose content folds onto the spur), and the spur and the in-band noise at the output, both taken from the decimated record itself.

| Corner | Spur in (dBFS at kHz) | Decimator | Response at the spur (dB) | Response at its image (dB at kHz) | Spur out (dBFS) | Output noise (dBFS) | Spur out over the output noise, over its median bin (dB) | Largest output spur (dBFS at kHz) |
|---|---|---|---|---|---|---|---|---|
| tt | -75.6 at 174.6 (0.0025 FS) | sinc2 | -6.37 | -9.5 at 209.4 | -84.7 | -72.5 | -12.2, 18.1 | -84.7 at 174.4 |
| tt | -75.6 at 174.6 (0.0025 FS) | sinc3 | -9.56 | -14.3 at 209.4 | -85.2 | -84.2 | -1.0, 27.4 | -85.2 at 174.7 |
| ss_cold | -76.1 at 177.0 (0.003 FS) | sinc2 | -6.56 | -9.3 at 207.0 | -80.6 | -71.2 | -9.5, 20.7 | -80.6 at 176.7 |
| ss_cold | -76.1 at 177.0 (0.003 FS) | sinc3 | -9.84 | -13.9 at 207.0 | -85.5 | -85.6 | 0.0, 28.6 | -85.5 at 177.0 |
| ff_hot | -74.8 at 186.9 (0.0045 FS) | sinc2 | -7.39 | -8.3 at 197.1 | -81.3 | -72.1 | -9.2, 20.0 | -81.3 at 187.3 |
| ff_hot | -74.8 at 186.9 (0.0045 FS) | sinc3 | -11.09 | -12.5 at 197.1 | -86.3 | -84.2 | -2.1, 25.3 | -86.3 at 187.0 |

A sinc2 after this second-order loop leaves folded noise of -71 to -73 dBFS, 9 to 12 dB over the spur. A sinc3 keeps the output noise at -84 to -86 dBFS, level with the spur to 2 dB over it, and the spur is a line 25 to 29 dB over the output's median bin, so a narrow-band measurement after the decimator will see it. A DC input above 0.0075 FS (6 mV) keeps the tone out of band at every corner of the map, which covers positive inputs only.

## Layout

The drawn core measures 155.5 × 495.9 µm (77,129 µm²) and carries 2,367 fF of extracted wiring capacitance. It passes DRC with no error, LVS and extraction (`signoff run signoff/core.toml`). The second integrator measures 103.9 × 399.1 µm (41,478 µm², 1,299 fF of wiring) and the bias 103.5 × 83.8 µm (8,670 µm², 357 fF); both pass DRC, LVS and extraction in their own configurations (`signoff run signoff/int2.toml` and `signoff/bias.toml`, 2026-12-24). On the extracted second integrator alone OTA2's phase margin is 63.4 deg at worst (ff_hot) and its resistor and capacitor pairs differ by 0.38 % at worst, and the extracted bias starts within 0.153 µs (ss_cold). The comparator measures 52.3 × 47.4 µm (2,479 µm², 226 fF of wiring) and decides a 1 mV input within 2.91 ns at ss_cold on its extraction (`signoff run signoff/comp.toml`). Matched resistors and capacitors are placed in common centroid with dummies, the OTA1 input pair is a cross-coupled quad, and the two bootstrapped discharge paths of the SCR DAC are mirror images about the DAC capacitor, wired on shared tracks.
