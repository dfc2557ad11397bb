# DOBEX

DOBEX is a second-order continuous-time delta-sigma modulator on IHP SG13G2, the ADC of a duty-cycled sensor chip. It samples at 38.4 MHz, converts a 192 kHz band (OSR 100) and has a full scale of 1.6 Vpp differential from a 0.8 V reference. The first integrator is fed back by a switched-capacitor-resistor (SCR) DAC: each clock a 204 fF capacitor is charged to the reference and then discharged through a 3.2 kΩ resistor into the summing nodes. Its exponential pulse has died out by the next edge, so the loop keeps the low power and anti-aliasing of continuous-time operation without the usual sensitivity to clock jitter.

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

First cut, schematic with estimated wire loads. Figures are from the whole `signoff run signoff/dobex.toml` of 2026-12-22 on a clean clone (three locked corners, 30 mismatch samples at tt, noise at 125 C), except where a row names another run. Each figure is the worst over the corners that its row is judged at.

| Row | Limit | Result | Worst at | Bench |
|---|---|---|---|---|
| convert_tt: SNDR, -6 dBFS tone, 2,048 clocks | ≥ 68 dB | 74.2 dB | tt (only) | tone |
| convert_corners: density at +0.5 FS | 0.6 to 0.9 | 0.699 to 0.787 | ss_cold, ff_hot | dc |
| power: supply and references at +0.5 FS | ≤ 2.0 mW | 1.17 mW | tt (only) | dc |
| noise: 1 to 192 kHz at 125 C, .noise estimate | ≤ 150 nV/rtHz | 109.9 nV/rtHz | ss_cold | noise |
| settle_density: every 64 clocks from 2 µs | 0.48 to 0.52 | 0.5 | all | settle |
| zero_density: sinc2 over 128 | 0.495 to 0.505 | 0.5 | all | zero |
| offset_3sigma: mean ± 3 sigma, 30 samples | ±8 mV | -6.4 to +6.7 mV | tt | zero |
| ota1_pm | ≥ 55 deg | 71.6 deg | ff_hot | stab1 |
| ota1_cmfb_pm | ≥ 50 deg | 66.8 deg | ff_hot | stab1 |
| ota2_pm | ≥ 55 deg | 69.0 deg | ff_hot | stab2 |
| ota2_cmfb_pm | ≥ 50 deg | 63.5 deg | ff_hot | stab2 |
| bias_startup: after EN and after a VDD ramp | ≤ 1 µs | 0.93 µs | ss_cold | startup |

![Spectrum of the -6 dBFS tone at tt](doc/tone_tt.png)

The spectrum above is the tone bench's own plot from that run, written by `scripts/spectrum.py` in the bench's post step (`make tone` writes it again) and copied to `doc/tone_tt.png`.

The project adds rows of its own for the plan's block budgets, all in the same run:

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| discharge_ron: discharge switch R_on / R_DAC | ≤ 10 % | 5.7 % | 7.3 % | 6.1 % | ron |
| ron_low_supply: the same at ff_hot with 1.08 V | ≤ 10 % | | | 9.1 % | ron |
| scr_window: W/tau of the SCR pulse | ≥ 6 | 8.0 | 6.5 | 9.7 | ron |
| comp_decision: decision for 1 mV | ≤ 3 ns | 0.88 ns | 2.0 ns | 0.59 ns | comp |
| comp_hold: D held through φ2 | held | held | held | held | comp |
| comp_kickback: differential, at the OTA2 output | ≤ 10 mV | 6.4 mV | 3.2 mV | 8.3 mV | comp |
| clock_gap: φ1/φ2 non-overlap | ≥ 0.2 ns | 0.45 ns | 0.69 ns | 0.35 ns | clkgen |
| clock_logic: D gating and BS for both decisions | right | right | right | right | clkgen |
| x1_swing: first integrator peak at +0.5 FS, differential | ≤ 0.5 V | 0.43 V | 0.38 V | 0.44 V | dc |
| x2_swing: second integrator peak at +0.5 FS, differential | ≤ 0.5 V | 0.44 V | 0.30 V | 0.61 V | dc |

The second integrator's swing at ff_hot is over its budget and stands in `signoff/pending`. Other block figures, from the same run: the SCR time constant is 1.58 ns at tt and 1.93 ns at ss_cold, the test switch is 1.6 % of Rin/2 at tt and 8.4 % at ss_cold, and the summing nodes move by at most 53 mV differential during a DAC pulse.

The characterisation benches `ota1_ac`, `ota2_ac` and `devices` carry no row, so `signoff run` does not run them; their figures come from `signoff sim signoff/dobex.toml BENCH` on the same day:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA1 DC gain, GBW | 54.0 dB, 221 MHz | 55.5 dB, 242 MHz | 51.6 dB, 190 MHz |
| OTA1 own noise, 1 to 192 kHz | 23.8 nV/rtHz | 21.0 nV/rtHz | 27.0 nV/rtHz |
| OTA1 power | 0.86 mW | 0.76 mW | 0.96 mW |
| OTA2 DC gain, GBW | 52.9 dB, 186 MHz | 54.6 dB, 205 MHz | 50.4 dB, 159 MHz |

`doc/devices.md` holds the device thresholds and the simulation speed, and `doc/crossings.md` the runs at fast devices with 1.08 V and the tone at ss_cold.

The model rows (SNDR and jitter loss over the corners, dynamic range, gain), the agreement rows, the layout's pair matching and the test logic are not built yet. They stand in `signoff/pending`, which CI prints with the reason for each.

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

TEST_DONE and TEST_FAIL come with the test logic, which is not built yet.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells `bias`, `core`, `int2`, `comp`, `clkgen` and of the OTAs |
| `spice/dobex.spice` | top level |
| `benches/` | ngspice decks, one a bench |
| `scripts/` | loop coefficients (`loop.py`), bitstream densities (`bitstream.py`), SNDR (`spectrum.py`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, device and speed notes |
| `tests/` | tests of the scripts, their input cases and the planted faults |

## Running

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the sign-off tool of this workplace. Only a `signoff` run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` its verdict is SIGNOFF OPEN.

The schematics give no junction areas: the kit's device subcircuits compute them from `w` and `ng` when none are given. The loop coefficients come from `python3 scripts/loop.py --tau 1.45e-9 --gap 0.45e-9 --width 12.5e-9 --gbw1 160e6 --gbw2 150e6`, the planned SCR time constant with the measured non-overlap and φ2 width, which gives C1 = 2.48 pF, R2 = 45.9 kΩ and R_D2 = 78.2 kΩ for C2 = 1 pF (the schematics hold 2.51 pF, 46.2 kΩ and 80.4 kΩ). With the time constant measured at tt, 1.58 ns, the script asks for R_D2 = 73.9 kΩ, 8 % under the drawn value. That refit is not made yet.

The main job runs the tone bench at tt and prints its SNDR; the spectrum is written to `build/signoff/dobex.sim.tone/spec/tone/tt/spectrum.png`:

    make tone

The tests run the scripts' own tests and then the whole sign-off, which takes about 50 minutes on 8 cores:

    make test
