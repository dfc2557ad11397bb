# Noise estimate

The `noise` bench estimates the input-referred noise of the front end at 125 C with `.noise`, because ngspice has no periodic noise analysis. The bias cell, the core (extracted) and the second integrator as its load run at their operating point, with the DAC held in its φ1 state. The SCR DAC is replaced by its conductance C_DAC fs across the summing nodes, whose thermal noise equals the DAC's two kT/C events a clock in the band. A copy of OTA1's schematic in a noiseless feedback network gives OTA1's white floor near 10 MHz, and 3.4 times its power is added for the part that C_DAC samples and folds into the band. The figure is the noise averaged over 1 to 192 kHz.

C_DAC is read at the corner from a copy of the core's capacitor (cap_cmim, 11.6 × 11.6 µm) with a 1 MHz AC run in the same deck, and the resistor is set to 1/(C_DAC fs) before the noise runs. OTA1's copy is fed from a bias cell of its own, as the core's OTA1 is, and no longer from an ideal 10 µA source.

## Figures

Both sets come from `signoff sim signoff/dobex.toml noise --corner CORNER` on 2026-12-23, extracted core and schematics. The old set is the bench of commit 7daafe5 with C_DAC fixed at 203.7 fF and OTA1's copy on an ideal 10 µA. The limit is 150 nV/rtHz at every corner.

| Corner (at 125 C) | C_DAC, old / new | OTA1 white floor, old / new | Static part, old / new | Input-referred, old / new |
|---|---|---|---|---|
| tt | 203.7 / 203.8 fF | 21.1 / 19.4 nV/rtHz | 87.5 / 87.5 nV/rtHz | 95.8 / 94.6 nV/rtHz |
| ss_cold | 203.7 / 224.0 fF | 21.0 / 19.9 nV/rtHz | 94.3 / 97.3 nV/rtHz | 101.9 / 104.0 nV/rtHz |
| ff_hot | 203.7 / 183.6 fF | 21.3 / 19.0 nV/rtHz | 80.8 / 78.4 nV/rtHz | 89.9 / 85.9 nV/rtHz |

The wcs capacitor at ss_cold adds conductance across the summing nodes, so its static part rises by 3 nV/rtHz, and the bcs capacitor at ff_hot lowers it by 2.4 nV/rtHz. OTA1's white floor falls at every corner, because at 125 C the bias cell gives more than 10 µA: 15.3 µA at tt, 13.0 µA at ss_cold and 18.3 µA at ff_hot (`ota1_ac` run by hand at 125 C with each corner's models on 2026-12-23, schematic). The worst corner stays ss_cold at 104.0 nV/rtHz.

Note that the kit's capacitor alone is used. The characterisation of the drawn core reads an effective C_DAC of 219.7 fF at tt and 241.7 fF at ss_cold (model notes, section Characterisation and results), about 8 % above the capacitor, since it counts the wiring and switch capacitance that the pulse also discharges.
