# DOBEX datasheet

DOBEX is a second-order continuous-time delta-sigma modulator on IHP SG13G2 for a duty-cycled sensor chip. It samples at 38.4 MHz, converts a 192 kHz band (OSR 100) and delivers a single-bit stream on BS. Full scale is 1.6 Vpp differential, set by a 0.8 V differential reference. The first integrator is fed back by a switched-capacitor-resistor (SCR) DAC: each clock a 204 fF capacitor is charged to the reference in φ1 and discharged through 2.6 kΩ into the summing nodes in φ2. Its exponential pulse has died out long before the next edge (W/tau of 7 or more), so clock jitter on the DAC edges costs little. A production test mode ties the inputs to common mode through the input resistors and counts the bitstream's ones on chip.

The core (SCR DAC, first integrator and OTA1) is drawn and every transistor figure below is simulated with its extracted layout. The other blocks are schematics with estimated wire loads. Figures of the model come from the real-number model with parameters characterised on the same netlists at the same corner.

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

For a production test, the tester leaves INP and INN undriven or at VCM and raises TEST with EN high. The test logic waits 128 clocks, counts the ones over the next 1,024 and raises TEST_DONE 1,154 clock edges (30.05 µs) after TEST, with TEST_FAIL when the count lies outside 500 to 524. A new rise of TEST starts a new test, and a count made while TEST is low is never reported. One count is about 1.4 mV of input-referred offset (`doc/test_logic.md`).

## Performance

Every figure below is from the whole `make test` of 2026-12-23 on a clean clone of commit ef8fb6c with an empty HOME (`.ci/run`: `signoff run signoff/core.toml`, then `signoff run signoff/dobex.toml`, both SIGNOFF PASS), whose circuits, layout, model and benches are those of this version. Transistor rows are simulated with the core extracted and the other blocks as schematics, the noise row at 125 C at each corner, the offset row over 30 mismatch samples at tt, and ron_low_supply at ff_hot with 1.08 V. The model rows come from the real-number model, characterised at the same corner on the same netlists. The table was written by `python3 scripts/datasheet_table.py build/signoff/dobex/spec/values.csv` from that run.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| convert_tt: main function at typical: SNDR of a -6 dBFS tone, transistors (device noise silent) | ≥ 68 dB | 73.15 |  |  | extracted core, schematics |
| sndr: SNDR, -6 dBFS tone, model with thermal noise, worst corner | ≥ 68 dB | 75.04 | 75.18 | 75.16 | model |
| jitter_loss: SNDR loss with 40 ps rms DAC clock jitter against none, model | ≤ 1.0 dB | 0.444 | 0.733 | 0.061 | model |
| dynamic_range: dynamic range, model | ≥ 74 dB (stretch) | 81.38 | 81.21 | 81.73 | model |
| gain: modulator gain, set by the input resistors and the DAC capacitor, model (reported, not bound) | reported (stretch) | 0.919 | 0.77 | 1.106 | model |
| agree_m05: \|model - transistors\| ones density at -0.5 FS, sinc2 over 256 clocks | ≤ 0.005 | 0.00098 | 0.00018 | 0.00195 | model against extracted |
| agree_zero: \|model - transistors\| ones density at 0 FS, sinc2 over 256 clocks | ≤ 0.005 | 0.00018 | 6e-05 | 0.00037 | model against extracted |
| agree_p05: \|model - transistors\| ones density at +0.5 FS, sinc2 over 256 clocks | ≤ 0.005 | 0.00153 | 0.00031 | 0.00201 | model against extracted |
| offset_3sigma: input-referred offset under mismatch, mean +/- 3 sigma of 30 samples, transistors | -8 to 8 mV | -6.58 to 5.201 |  |  | extracted core, schematics |
| zero_density: untrimmed ones density at zero input, sinc2 average, transistors | 0.495 to 0.505 | 0.4996 | 0.4997 | 0.5 | extracted core, schematics |
| settle_density: every 64-clock ones density at zero input from 2 us after EN rises, transistors | 0.48 to 0.52 | 0.5 to 0.4844 to 0.5156 | 0.5 to 0.4844 to 0.5156 | 0.5 to 0.4844 to 0.5156 | extracted core, schematics |
| convert_corners: main function at every corner: ones density at +0.5 FS DC, transistors (0.75 at unity gain) | 0.6 to 0.9 | 0.728 | 0.6919 | 0.7741 | extracted core, schematics |
| power: supply and reference power at +0.5 FS, transistors | ≤ 2.0 mW | 1.176 |  |  | extracted core, schematics |
| noise: input-referred noise averaged over 1 to 192 kHz, .noise estimate, transistors, 125 C | ≤ 150 nV/rtHz | 95.82 | 101.9 | 89.87 | extracted core, schematics |
| ota1_pm: first-integrator OTA phase margin, differential loop, extracted once the core is drawn | ≥ 55 deg | 68.2 | 70.4 | 64.98 | extracted core, schematics |
| ota2_pm: second-integrator OTA phase margin, differential loop, schematic | ≥ 55 deg | 72.88 | 75.82 | 68.53 | schematic OTA2 |
| ota1_cmfb_pm: first OTA common-mode feedback loop phase margin | ≥ 50 deg | 66.87 | 57.98 | 68.47 | extracted core, schematics |
| ota2_cmfb_pm: second OTA common-mode feedback loop phase margin | ≥ 50 deg | 67.74 | 69.12 | 63.15 | schematic OTA2 |
| bias_startup: bias current settles within 1% of its final value after EN rises and after VDD ramps up, from zero current | ≤ 1.0 us | 0.1033 | 0.1064 | 0.09231 | extracted core, schematics |
| core_pairs: worst relative mismatch of the core's resistor and capacitor pairs after extraction | ≤ 0.5 % | 0.2853 | 0.26 | 0.3169 | extracted core, schematics |
| logic_bench: self-checking bench of the production test logic, failed checks | ≤ 0 | 0 |  |  | RTL in Icarus |
| logic_reset: outputs unknown after reset, Icarus | ≤ 0 | 0 |  |  | RTL in Icarus |
| logic_setup: setup slack at the slow and fast corners, 5% derate, routed | ≥ 0 ns | 6.758 |  |  | routed, OpenROAD |
| logic_hold: hold slack at the slow and fast corners, 5% derate, routed | ≥ 0 ns | 0.1053 |  |  | routed, OpenROAD |
| logic_route: detailed-route and antenna violations after the stock flow | ≤ 0 | 0 |  |  | routed, OpenROAD |
| ron_low_supply: discharge switch on-resistance against R_DAC, fast devices at 125 C and 1.08 V | ≤ 10 % |  |  | 7.189 | extracted core, schematics |
| scr_window: SCR discharge window over its time constant, which sets the jitter loss | ≥ 6 | 8.674 | 7.108 | 10.59 | extracted core, schematics |
| comp_decision: comparator decision for a 1 mV input, D and DB and VALID settled | ≤ 3 ns | 0.8785 | 1.999 | 0.5929 | extracted core, schematics |
| comp_hold: decision held by the NOR latch through all of phi2 (1 = held) | ≥ 1 | 1 | 1 | 1 | extracted core, schematics |
| clock_gap: non-overlap between phi1 and phi2 | ≥ 0.2 ns | 0.4464 | 0.6933 | 0.3459 | extracted core, schematics |
| clock_logic: D gating of the charge and DAC2 switches and the BS level for both decisions (1 = right) | ≥ 1 | 1 | 1 | 1 | extracted core, schematics |
| discharge_ron: bootstrapped discharge switch on-resistance against R_DAC | ≤ 10 % | 5.033 | 7.232 | 5.03 | extracted core, schematics |
| comp_kickback: differential kickback of the comparator at the OTA2 output | ≤ 10 mV | 6.434 | 3.168 | 8.254 | extracted core, schematics |
| clock_overlap: phi1 and phi2 never high together after start-up (1 = never) | ≥ 1 | 1 | 1 | 1 | extracted core, schematics |
| x1_swing: first integrator's differential peak within the periods at +0.5 FS | ≤ 0.5 V | 0.431 | 0.4116 | 0.442 | extracted core, schematics |
| x2_swing: second integrator's differential peak within the periods at +0.5 FS | ≤ 0.5 V | 0.3125 | 0.2251 | 0.3717 | extracted core, schematics |

The modulator gain moves with Rin and C_DAC over the corners, from 0.770 at ss_cold to 1.106 at ff_hot (0.919 at tt), because the bcs and wcs passives move both by about 10 % in the same direction and the gain goes with 1/(Rin C_DAC). A decimation filter that needs an absolute scale must be trimmed for it. The transistor tone at tt gives 73.15 dB SNDR with HD2 -74.1 dBc and HD3 -80.1 dBc over 2,048 clocks, device noise silent. At the crossing of ss devices with bcs passives the same bench gives 75.35 dB (`doc/crossings.md`).

Other figures of the same run: the SCR time constant is 1.45 ns at tt, 1.74 ns at ss_cold and 1.20 ns at ff_hot within a φ2 window of 12.4 to 12.7 ns, the summing nodes move by at most 63 mV differential during a DAC pulse, the test switch is 1.0 % of Rin/2 at tt and 4.4 % at ss_cold, and the references draw 7 to 8 µW. The power row binds at tt only, and the same bench gives 0.69 mW at ss_cold and 2.26 mW at ff_hot, where the fast devices at 1.32 V and 125 C raise the bias currents.

## Curves

![Spectrum of a -6 dBFS tone at tt, model and transistors](spectrum_tt.png)

The model's record is 65,536 clocks at tt (tone at bin 53, noise on) and the transistor record 2,048 clocks of the `tone` bench at tt (tone at bin 3, device noise silent). Both are drawn as a density per hertz, so that the shaped noise of the two records lies on one curve while the tone of the shorter record stands 15 dB lower.

![SNDR against input amplitude at tt, model](sndr_amplitude.png)

![SNDR against DAC clock jitter for SCR, RZ and NRZ feedback, model at tt](sndr_jitter.png)

The jitter curves keep the loop and its coefficients and change only the shape of the first DAC's pulse, with the same charge per clock: the SCR exponential, a constant current within φ2 (RZ) and a constant current over the whole period (NRZ). DAC2 stays return-to-zero in all three, and its edges are jittered too. Each point averages four seeds of 65,536 clocks.

![Core layout](core_layout.png)

The curves are drawn by `scripts/datasheet_plots.py`. The amplitude and jitter curves come from `--only amplitude` and `--only jitter` on 2026-12-23 with the parameter file that the `agree` bench characterised at tt (`signoff sim signoff/dobex.toml agree --corner tt`, commit 7a12e6a, which has the circuits and layout of this version). The spectrum comes from `--only spectrum` with the parameter file of the model bench at tt and the `tone` bench's record at tt, both from the whole run named under Performance. The layout picture is drawn by `make png` from the GDS of `make layout`.

## Layout

The drawn core measures 155.5 × 495.9 µm (77,129 µm²) and carries 2,367 fF of extracted wiring capacitance. It passes DRC with no error, LVS and extraction (`signoff run signoff/core.toml`). Matched resistors and capacitors are placed in common centroid with dummies, the OTA1 input pair is a cross-coupled quad, and the two bootstrapped discharge paths of the SCR DAC are mirror images about the DAC capacitor, wired on shared tracks.
