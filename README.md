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

First cut, schematic with estimated wire loads, run with `signoff sim signoff/dobex.toml BENCH` on 2026-12-22. Each figure is the worst of the corners that the row is judged at. The OTA1 phase margin is to be judged after extraction once the core is drawn.

| Row | Limit | Result | Worst corner | Bench |
|---|---|---|---|---|
| convert_tt (SNDR, -6 dBFS tone, 2,048 clocks) | ≥ 68 dB | 69.3 dB | tt only | tone |
| convert_corners (density at +0.5 FS) | 0.6 to 0.9 | 0.699 to 0.787 | ss_cold, ff_hot | dc |
| power (supply and references, +0.5 FS) | ≤ 2.0 mW | 1.17 mW | tt only | dc |
| noise (1 to 192 kHz, 125 C, estimate) | ≤ 150 nV/rtHz | 109.9 nV/rtHz | ss_cold | noise |
| settle_density (every 64 clocks from 2 µs) | 0.48 to 0.52 | 0.484 to 0.516 | tt | settle |
| zero_density (sinc2 over 128) | 0.495 to 0.505 | 0.49994 to 0.5 | tt | zero |
| offset_3sigma | ±8 mV | see the pending list | tt, 30 samples | zero |
| ota1_pm | ≥ 55 deg | 75.4 deg | ff_hot | stab1 |
| ota1_cmfb_pm | ≥ 50 deg | 66.7 deg | ff_hot | stab1 |
| ota2_pm | ≥ 55 deg | 69.0 deg | ff_hot | stab2 |
| ota2_cmfb_pm | ≥ 50 deg | 63.5 deg | ff_hot | stab2 |
| bias_startup (from EN and from a VDD ramp) | ≤ 1 µs | 0.93 µs | ss_cold | startup |

Block figures from the own benches (schematic, same runs):

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| discharge switch R_on / R_DAC | 7.1 % | 9.0 % | 7.6 % | ron |
| SCR window over time constant, W/tau | 7.9 | 6.4 | 9.7 | ron |
| test switch R_on / (Rin/2) | 1.6 % | 8.5 % | 0.9 % | ron |
| comparator decision, 1 mV | 0.88 ns | 2.0 ns | 0.59 ns | comp |
| comparator differential kickback | 6.4 mV | 3.2 mV | 8.3 mV | comp |
| φ1/φ2 non-overlap | 0.45 ns | 0.69 ns | 0.35 ns | clkgen |
| φ2 width | 12.6 ns | 12.4 ns | 12.7 ns | clkgen |
| OTA1 DC gain, GBW | 54.0 dB, 221 MHz | 55.5 dB, 242 MHz | 51.6 dB, 190 MHz | ota1_ac |
| OTA1 own noise, 1 to 192 kHz | 23.8 nV/rtHz | 21.0 nV/rtHz | 27.0 nV/rtHz | ota1_ac |
| OTA2 DC gain, GBW | 52.9 dB, 186 MHz | 54.6 dB, 205 MHz | 50.4 dB, 159 MHz | ota2_ac |
| first integrator peak swing, +0.5 FS (differential) | 0.41 V | 0.41 V | 0.43 V | dc |
| second integrator peak swing, +0.5 FS (differential) | 0.43 V | 0.36 V | 0.56 V | dc |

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

The main job runs the tone bench at tt and prints its SNDR; the spectrum is written to `build/signoff/dobex.sim.tone/spec/tone/tt/spectrum.png`:

    make tone

The tests run the scripts' own tests and then the whole sign-off:

    make test
