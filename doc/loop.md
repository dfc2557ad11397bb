# Loop coefficients and OTA gain

The loop filter comes from `scripts/loop.py`. It steps both integrators exactly through each clock period (the SCR exponential, DAC2's step in φ2, each OTA as one lag and, when given, its finite DC gain) and matches the sampled response of the two feedback pulses to the prototype (1 - z^-1)^2. C1 sets the scale of the first integrator and R2 that of the second, each from a target for its peak within the periods. R_D2 then follows from the match.

## Second integrator

The first cut sized R2 for a 0.4 V model peak with the planned SCR time constant. On transistors the second integrator then peaked at 0.61 V at ff_hot, over the 0.5 V of its row. The peak goes with 1/(R2 C2), and bcs rppd and MIM are each 10 % low, so the case to size for is typical devices with bcs parts. We keep C1 and C2 as drawn, fit R_D2 to the SCR time constant and OTA bandwidths measured at tt, and lower the model's target until that case leaves at least 10 % of margin:

    python3 scripts/loop.py --tau 1.58e-9 --gap 0.45e-9 --width 12.5e-9 --gbw1 221e6 --gbw2 186e6 \
        --c1 2.51e-12 --keep-c1 --x2-peak 0.225 \
        --gains tt:54.0:52.9 ss_cold:55.5:54.6 ff_hot:51.6:50.4 both_40db:40:40 both_30db:30:30

    R2 = 70.2 kOhm, C2 = 1.00 pF, R_D2 = 123.2 kOhm
    C1 = 2.51 pF, C_DAC = 203 fF, tau = 1.58 ns
    g = 0.351, k2 = 1.571, match residual = 8.60e-02
    peak |x1| = 0.368 V, peak |x2| = 0.255 V (differential, within periods)
    tt: A1 = 54.0 dB, A2 = 52.9 dB, in-band quantization noise +0.00 dB against infinite gain
    ss_cold: A1 = 55.5 dB, A2 = 54.6 dB, in-band quantization noise -0.00 dB against infinite gain
    ff_hot: A1 = 51.6 dB, A2 = 50.4 dB, in-band quantization noise +0.01 dB against infinite gain
    both_40db: A1 = 40.0 dB, A2 = 40.0 dB, in-band quantization noise +0.18 dB against infinite gain
    both_30db: A1 = 30.0 dB, A2 = 30.0 dB, in-band quantization noise +2.06 dB against infinite gain

| Part | First cut | Now | Drawn (rppd 0.5 µm wide, MIM) |
|---|---|---|---|
| R2, per side | 45.6 kΩ | 70.2 kΩ | 136.35 µm |
| R_D2, per side | 79.4 kΩ | 123.2 kΩ | 239.5 µm |
| C2, per side | 1 pF | 1 pF | 25.7 µm square |
| C1, per side | 2.51 pF | 2.51 pF | in the core, not changed |

The model's peak sits below the circuit's (0.255 V against 0.30 V at tt) because it has no comparator delay, kickback or OTA compression, so the target is set from the transistor runs and not from the model. The transistor figures at every corner and crossing are in the crossing notes.

## OTA gain budget

The plan asked for 60 dB from each OTA, and both give 50 to 56 dB. A finite gain A leaves the summing nodes at x/A, so the resistors on them and the DAC capacitor, which ends each pulse at the summing-node voltage, leak the integrator. Per clock the first integrator loses T/(A Rin C1) + 2 C_DAC/(A C1), about 0.32/A, and the second (T/R2 + W/R_D2)/(A C2), about 0.47/A. The noise transfer zeros move from z = 1 to 1 - ε, which costs in-band noise only once ε nears the band edge π/OSR = 0.031. At 50 dB, ε is near 1.5e-3.

`loop.py --gains` gives the in-band quantization noise of the linearised loop at each corner's gains against the same loop with infinite gain, with the comparator gain of the matched loop. The gains are from `signoff sim signoff/dobex.toml ota1_ac` and `ota2_ac` at each corner, schematic, on 2026-12-22, and the script's run is the command above (model, same day):

| Corner | OTA1 gain | OTA2 gain | In-band quantization noise |
|---|---|---|---|
| tt | 54.0 dB | 52.9 dB | +0.00 dB |
| ss_cold | 55.5 dB | 54.6 dB | -0.00 dB |
| ff_hot | 51.6 dB | 50.4 dB | +0.01 dB |
| both OTAs at 40 dB, for comparison | 40 dB | 40 dB | +0.18 dB |
| both OTAs at 30 dB, for comparison | 30 dB | 30 dB | +2.06 dB |

The measured gains are kept as the budget: at least 50 dB for each OTA at every corner, which costs under 0.05 dB. OTA2 is therefore left as it is. The estimate is linear and says nothing of dead zones for small DC inputs, which the `zero` and `settle` rows see on the transistors.
