# Offset of the modulator

The input-referred offset of DOBEX is the DC input at which the ones density is 0.5. It has three sources. OTA1's own offset reaches the input doubled, because the SCR DAC acts as a conductance C_DAC fs from each summing node that equals its input resistor's own (1 + Rin C_DAC fs = 2.0 at tt, with C_DAC of 408 fF a side). Any charge that the DAC delivers unevenly for the two decisions adds directly, 0.8 V for each 163 fC. Everything after the first integrator is divided by its gain and hardly counts.

The specification allows ±8 mV for the mean ± 3 sigma of 30 samples. We aim at ±5 mV on the schematic, because extraction will add some of its own.

## Breakdown by device group

We switched mismatch on for one device group at a time and off everywhere else, with the kit's `mm_ok` instance parameter set to 0 on the other groups' instances. This was done in a copy of the project outside the repository, so the product netlists carry no switch. Each group was run with `signoff sim signoff/dobex.toml zero --corner tt --samples 10` from that copy, and stopped early where the answer was already clear. Note that an instance with `mm_ok=0` draws no random number, so a device keeps the same draw only between runs in which the same devices are on.

OTA1 was also split by a DC run of the OTA alone at tt, inverting with a gain of 10 (64 kΩ in, 640 kΩ back), with the kit's mismatch on the same groups and seeds 1 to 50. Its input-referred offset times 2.0 reproduced the modulator's offset sample by sample (1.92 to 2.08 times the OTA figure over seeds 1 to 4 of the load group), so the OTA rows below use the 50 seeds.

All runs are schematic runs at tt on 2026-12-22, on the netlists before the repair below.

| Group | Devices | Sigma at the input (mV) | Runs |
|---|---|---|---|
| OTA1 input pair | M1P, M1N | 0.44 | OTA alone, 50 seeds (0.22 mV at the OTA) |
| OTA1 common-mode load diodes | M4P, M4N (7.2/0.5 µm) | 1.6 | OTA alone, 50 seeds (0.81 mV at the OTA) |
| OTA1 CMFB-controlled loads | M3P, M3N (20/1 µm) | 0.79 | OTA alone, 50 seeds (0.40 mV at the OTA) |
| OTA1 load resistors | RMP, RMN | 0.00 | OTA alone, 50 seeds |
| OTA1 loads together | M3, M4, RM | 3.6 | `zero`, 4 samples (seeds 1 to 4 happen to be large; 1.8 mV from 50 seeds of the OTA alone) |
| OTA1, the rest | tail, second stage, CMFB, Miller, sense | 0.08 | OTA alone, 50 seeds |
| SCR DAC | C_DAC, MQ*, R_DAC, MS*, boot capacitors, MB* | 1.28 | `zero`, 7 samples |
| SCR discharge switches alone | MSA, MSB | 0.04 | `zero`, 3 samples |
| SCR discharge switches with their bootstrap | MS*, MB*, boot capacitors | 1.05 | `zero`, 5 samples |
| Everything else | Rin, C1, test and reset switches, int2 with OTA2 and DAC2, comparator, clkgen, bias | 0.10 | `zero`, 4 samples |

The last row was run as one group because it was small. Taking the load diodes and CMFB loads from the 50 seeds, the groups add in squares to 2.3 mV, which agrees with the 2.2 mV sigma of the whole 30-sample run (-6.4 to +6.7 mV).

Inside the bootstrap, each device on side A was made 20 mV weaker in turn (a source in series with its gate, in the copy) and the offset was measured without mismatch. The gate pull-down at the end of φ2 dominates: the cascode MBA3 and the switch MBA4, both minimum size, move the offset by 31 and 27 µV per mV of their threshold, which with the kit's 15 mV threshold sigma at 0.5/0.13 µm gives 0.47 and 0.41 mV a side. The refresh PMOS MBA2 (16 µV/mV) and the φ1 pull-up MBA7 (10 µV/mV) follow, and the rest are under 3 µV/mV. How fast the gate falls sets how the switch's channel charge divides between C_DAC and R_DAC, so a difference between the sides shows up as a charge error every cycle.

## Repair

Two terms were large for devices that were simply too small for their job, and layout cannot match random threshold errors:

| Device | Old | New | Why |
|---|---|---|---|
| OTA1 M4P, M4N | 7.2/0.5 µm, ng=1 | 14.4/2 µm, ng=2 | 8 times the area at the same W/L. The current split between M3 and M4 stays close to the old one (at tt 40.8 and 38.9 µA against 39.9 and 39.7 µA), and M4's share of the offset falls from 0.81 to 0.19 mV at the OTA. |
| SCR MBA4, MBB4 | 0.5/0.13 µm | 2/0.13 µm | 4 times the area and drive of the gate pull-down. |

MBA3 and MBB3 were left at 0.5 µm, because their drain is the boosted gate node and a wider cascode lowered the boost (see the design failures). M3 is now OTA1's largest term (0.39 mV at the OTA) and the pair is next (0.22 mV).

The other rows of the changed blocks, from schematic runs with `signoff sim` on 2026-12-22 and 23 (noise at 125 C, ron_low_supply at ff_hot with 1.08 V):

| Row | Limit | Before | After, tt | After, ss_cold | After, ff_hot |
|---|---|---|---|---|---|
| ota1_pm | ≥ 55 deg | 75.2, 77.6, 71.6 deg | 74.9 deg | 77.3 deg | 71.4 deg |
| ota1_cmfb_pm | ≥ 50 deg | 71.2, 72.1, 66.8 deg | 62.5 deg | 57.3 deg | 62.0 deg |
| noise | ≤ 150 nV/rtHz | 102.5, 109.9, 95.6 | 95.8 | 101.9 | 89.9 |
| power | ≤ 2.0 mW | 1.17 mW | 1.17 mW | | |
| discharge_ron | ≤ 10 % | 5.7, 7.3, 6.1 % | 5.8 % | 7.4 % | 6.1 % |
| scr_window | ≥ 6 | 8.0, 6.5, 9.7 | 7.99 | 6.47 | 9.72 |
| ron_low_supply | ≤ 10 % | 9.1 % | | | 8.4 % |

The "before" figures are at tt, ss_cold and ff_hot in that order. The stab1, noise and power runs were made with the new M4 and the old bootstrap, which neither bench exercises (stab1 holds the DAC in φ1 and the noise bench replaces it by a resistor), and the power run differs only by the gate load of the wider MBA4 and MBB4. The CMFB margin lost 9 to 15 degrees. The larger M4 gates load the common-mode node CMX behind RMP and RMN (100 kΩ in parallel), which moves the pole-zero pair of that local loop from about 20 MHz, near the CMFB's crossover, down to about 3 MHz. With the supply at 1.08 V at ff_hot it is 59.9 deg. OTA1 alone (`ota1_ac`) gains 1.4 to 1.9 dB of DC gain (55.6 dB at tt) and its own noise falls from 23.8 to 17.9 nV/rtHz at tt, since M4's flicker noise scales with its area.

## Result

With both changes, `signoff sim signoff/dobex.toml zero --corner tt --samples 30 -j 4` (schematic, 2026-12-23) gives a mean of +0.19 mV and a sigma of 1.21 mV, so the offset_3sigma row reads -3.45 to +3.83 mV against the ±8 mV limit and the ±5 mV aim. The same row read -6.4 to +6.7 mV in the last whole run before the repair. The zero-input density stays at 0.5.

What is left is mostly OTA1's CMFB-controlled loads M3 (about 0.8 mV at the input), the input pair (0.44 mV) and what remains of the bootstrap, chiefly MBA3 and MBB3 (about 0.67 mV together before the repair). M3 cannot simply grow, because its gates sit on the CMFB's mirror node CF and its capacitance there would cost the CMFB margin that M4 already took.

## On the drawn core

The figures above are schematic runs made before the SCR DAC was resized for its window (R_DAC 2.6 kΩ, 8 µm discharge switches, larger bootstrap devices). The first drawn core gave the modulator +4.0 mV of offset at tt without mismatch, against -0.06 mV on the schematic of the same version, and -2.2 to +9.3 mV at 3 sigma over 30 samples in the whole run of 2026-12-23.

### Charge bench

The `charge` bench finds this term without the loop, in under two minutes. It runs clkgen and the core with alternating decisions and holds the summing nodes, OTA1's outputs and the C1 plates at VCM, so the charge of every clock can be read from the holding sources. The mean differential charge over pairs of opposite decisions, divided by half their difference, times the 0.8 V reference, is the offset the DAC gives the modulator. For example, the first drawn core delivered -353.3 and +356.6 fC for the two decisions, a mean of +1.65 fC per clock against a step of 354.9 fC, which reads +3.7 mV against the +4.0 mV of the loop. The schematic reads -0.01 mV.

We traced the term by making the capacitances of a group of nets equal on the two sides (each pair and its mirror set to their mean) in a copy of the extracted netlist, and running the bench again. These were hand runs of the bench's first version on 2026-12-23, on `signoff extract signoff/core.toml core` of the first drawn core:

| Made equal on both sides | Offset (mV) |
|---|---|
| nothing | +3.7 |
| every capacitance of the SCR nodes (C_DAC plates, gates, boot plates, Z, cascode nodes, R_DAC ends) | +0.1 |
| summing nodes, C1 plates, OTA1 and input nodes | +3.7 |
| Q lines | +3.6 |
| gate node GA/GB alone | -2.5 |
| R_DAC end RA/RB alone | +7.6 |
| boot capacitor bottom plate BBA/BBB alone | +5.7 |

So the whole term sits on the SCR nodes, and it is a sum of large terms of both signs. The gate node is the most sensitive. It is boosted to VDD above CA in φ2 and pulled to ground at its end, and its charge and the speed of its fall decide how much of the switch's channel charge and coupled gate charge stays on C_DAC, where the next φ1 removes it, rather than reaching the summing node. A femtofarad of coupling from GA to the clocks or to the supply that GB lacks therefore moves a fixed charge into one summing node every clock, which is an offset. Adding the capacitance difference to side B as capacitance to ground made the offset worse (+13 mV), because it is the coupling to each particular neighbour that matters, not the total.

### Cause in the layout

The paths were placed as mirror images, but their cells were not flipped and their wiring was not mirrored:

- The top plate of C_DAC (CA) was taken up into the gate channel and back down by a Metal4 trunk, so CA ran for 40 µm beside GA, ZA and the Q lines, while the bottom plate CB stayed in the channel below (CA to GA 3.2 fF against 0.9 fF for CB to GB).
- The router ordered tracks of equal span by their order of insertion, so GA and GB, and the other twins, had different neighbours.
- Both R_DAC trunks stood left of the R_DAC array, so the RB track ran under the whole A path.
- The B cells were in reversed order but not flipped, so a single-finger device had its drain on the same side as its A twin instead of the mirrored one.

### Fix

The B path is now drawn with flipped cells, as the true mirror image of the A path about the axis of C_DAC. Twin nets (CA/CB, GA/GB, BTA/BTB, BBA/BBB, NA/NB, ZA/ZB, RA/RB and the Q lines) share one track in each channel beside the row, a B twin takes its trunk on the right, and the other tracks there (supplies, references, clocks) are drawn symmetric about the axis, with a mirror image of the VDD and VSS trunks beside the row. Both plates of C_DAC leave downwards, 1 µm either side of the axis, and the R_DAC array sits on the axis. The two channels beside the row need 13 tracks fewer, so the core is 11.7 µm shorter. The wiring capacitance of each node, summed over its neighbours, from `signoff extract signoff/core.toml core` before and after:

| Node, A / B | First drawn core (fF) | Mirrored (fF) |
|---|---|---|
| switch gate GA / GB | 24.0 / 21.8 | 18.8 / 18.8 |
| boot capacitor top plate BTA / BTB | 20.7 / 18.4 | 17.1 / 17.1 |
| boot capacitor bottom plate BBA / BBB | 26.6 / 22.7 | 19.4 / 19.4 |
| C_DAC plate CA / CB | 37.4 / 35.9 | 27.8 / 28.6 |
| R_DAC end RA / RB | 17.3 / 19.7 | 10.3 / 9.8 |
| refresh gate ZA / ZB | 11.9 / 10.6 | 9.6 / 9.6 |
| summing node SUMP / SUMN | 159.9 / 144.8 | 166.4 / 153.4 |

The summing nodes stay unequal, through the Rin and C1 arrays and OTA1, but the loop (-0.83 mV) and the charge bench (-0.87 mV), whose summing nodes are held, agree, so that difference costs no offset.

With the fix, the extracted core gives -0.83 mV at tt without mismatch (`signoff sim signoff/dobex.toml zero --corner tt --samples 0`, 2026-12-23), and the charge bench -0.87 mV (a mean of -0.37 fC per clock against a step of 344.9 fC) against -0.01 mV on the schematic (`signoff sim signoff/dobex.toml charge --corner tt`, with and without `--schematic`, 2026-12-23). Over 30 samples, `signoff sim signoff/dobex.toml zero --corner tt --samples 30 -j 3` (extracted, 2026-12-23) gives a mean of -0.69 mV and a sigma of 1.96 mV, so offset_3sigma reads -6.6 to +5.2 mV against the ±8 mV limit.

What is left on the SCR nodes is CA against CB to ground (11.0 against 11.7 fF, because CB is the bottom plate of C_DAC) and RA against RB to ground (4.4 against 3.8 fF, because RA holds the outer units of the R_DAC array). Each is worth about 0.25 mV in the charge bench, and with every SCR capacitance made equal in a copy the bench still reads -0.35 mV, so the rest lies in the devices' extracted geometry or outside these nets. The bootstrap also gained drive, because the gate node carries 5 fF less. `signoff sim signoff/dobex.toml ron` gives R_on of 5.0, 7.2 and 5.0 % of R_DAC and W/tau of 8.67, 7.11 and 10.59 at tt, ss_cold and ff_hot, and 7.2 % at ff_hot with 1.08 V (extracted, 2026-12-23).

## Offset referred through the gain

The density at zero input gives the offset times the modulator gain, not the offset itself. The gain is set by the input resistors against the DAC charge and was 0.91 at tt in the model (0.77 to 1.1 over the corners), so a figure read as if the gain were one was about 10 % low at tt. The `offset` bench therefore counts 64 zero-input clocks from clock 16, steps the input to 0.1 V differential inside clock 80 and counts clocks 81 to 112 there, each record corrected by the first integrator's change. The integrator's step for one decision is fitted over each record rather than typed in. The offset is the zero-input output divided by the gain that the two records give. On the extracted core at tt the mismatch samples read gains of 0.908 to 0.922. The device notes (section Simulation speed) give the lengths and the resolution, 0.1 mV rms against a sigma of 1 to 2 mV. Until 2026-12-24 the samples ran the whole `zero` record with its gain record appended, which cost four times as long.

## Mismatch of the drawn core

The extracted core's offset sigma (1.96 mV over 30 samples) looked 1.6 times the schematic's 1.21 mV. That schematic figure is older than the SCR DAC that is drawn, because it was run before the DAC was resized for its window (R_DAC of 2.6 kΩ, 8 µm discharge switches and larger bootstrap devices). On the present circuits the schematic and the extracted core agree. We split the offset into OTA1's own offset and the DAC's charge error with two short benches, each with mismatch samples at tt:

| Term | Bench | Schematic | Extracted, merged fingers | Extracted, Magic's fingers |
|---|---|---|---|---|
| OTA1 offset at its input, sigma | OTA1 alone, inverting with a gain of 10, 200 samples | 0.564 mV | 0.578 mV | 0.534 mV |
| DAC charge error at the input, sigma | `charge`, 30 samples | 1.85 mV | 1.83 mV | |

OTA1's offset reaches the input doubled, so the two terms add in squares to 2.2 mV, read at a gain of one, close to the 1.96 mV that the modulator gave over 30 samples when read in the same way. The DAC's charge error now dominates. With mismatch on one group of the DAC and off on every other device of the core and clkgen, `charge` gives:

| Devices with mismatch | Sigma (mV) | Samples |
|---|---|---|
| bootstrap devices and boot capacitors | 1.76 | 20 |
| gate pull-down alone (MBA3, MBA4, MBB3, MBB4) | 1.45 | 20 |
| discharge switches, reference switches, C_DAC, R_DAC | 0.64 | 20 |

The gate pull-down at the end of φ2 holds two thirds of the variance. MBA3 (0.5/0.13 µm) and MBA4 (2/0.13 µm) are small, minimum-length devices, and how fast they pull the gate down sets how the switch's channel charge divides between C_DAC and R_DAC (section Breakdown by device group).
 The OTA runs were `signoff sim signoff/dobex.toml ota1_offset --corner tt --samples 200` (with `--schematic`, and without `extracted` for Magic's netlist). That bench holds the DAC in φ1 as `stab1` does and closes OTA1 with 640 kΩ from each output back to the opposite summing node, and its 200 samples take under five minutes. The charge runs were `signoff sim signoff/dobex.toml charge --corner tt --samples 30`, with `--schematic` for the first column, and the group runs set `mm_ok=0` on the other instances in copies of the netlists. All were run on 2026-12-23.

The kit draws the threshold and mobility mismatch of a MOS instance with a sigma over the square root of its gate area, so one device of n fingers and n instances of one finger are the same there. It draws W and L once for each instance with a fixed sigma (4 nm and 2 nm), so Magic's netlist, with one instance for each finger, gives a wide device sqrt(n) less L mismatch than the schematic does. In silicon the fingers' edges do vary independently, which Magic's netlist follows. The kit's subcircuit, however, applies its W and L figures once to an instance whatever its `ng`, and the schematics and the merged netlist use it that way, so only the merged netlist is read by the model as the schematic is. The table shows that the choice moves OTA1's offset by under 8 % (within the spread of 200 samples) and the modulator's by less. We sign off on the merged netlist, which the kit's device model and the schematics read in the same way.

With the gain referral, `signoff sim signoff/dobex.toml zero --corner tt --samples 30 -j 1` on the merged netlist (2026-12-23) ran its first 15 samples, and the rest were not run. They give a mean of -1.10 mV and a sigma of 1.93 mV, so offset_3sigma would read -6.90 to +4.71 mV. That is inside the ±8 mV limit with little margin, and outside the ±5 mV aim (design failures, section Offset of the drawn core against its aim). The whole 30-sample figure on this netlist is still to be run.

## Split DAC capacitor

The gate pull-down was only the largest of several bootstrap devices whose strength moved the offset, and the reason lies in where the discharge switch's channel charge goes. C_DAC was one capacitor between the plates CA and CB. When the two switches turn off together at the start of φ1, their channel and overlap charge is common mode, and for common mode the plates see only their own wiring and junctions, about 11 fF each. The plates were pulled from VCM to -0.2 V, and while the switches were still conducting about 23 fC a side was drawn from the summing nodes through R_DAC (a hand-run copy of the `charge` deck at tt with the waveforms saved, schematic, 2026-12-24). Only the difference between the sides is an offset, but 1 % of 23 fC is already 0.5 mV at the input, and how much of the charge each side draws depends on how fast its gate falls and on its switch's threshold.

C_DAC is now two capacitors of 408 fF, one from each plate to VSS. Each side then carries the same charge step as before (0.4 V over 408 fF against 0.8 V over 204 fF), with the same time constant with its own R_DAC, the same reference charge and the same kT/C noise, and the turn-off charge stays mostly on the plate, where the next φ1 removes it. The cost is 540 µm² of MIM in place of 135 µm². The capacitors' own mismatch is no offset to first order, because a one and a zero draw opposite charges from each of them. Making CDA 1 % larger moved the charge bench by +0.05 mV. They are drawn as a mirrored pair on the axis of the SCR row, with the top plates leaving on their outer sides.

The sensitivity of the charge bench's offset to each device of side A, with its threshold raised by 10 mV through a source in series with its gate and no mismatch (hand runs of the `charge` deck at tt, schematic, 2026-12-24), shows the change:

| Device | Job | One C_DAC across the plates (µV/mV) | 408 fF a side (µV/mV) |
|---|---|---|---|
| MSA | discharge switch | 69.3 | 2.8 |
| MBA3 | pull-down cascode, 0.5/0.13 µm | -80.5 | -8.8 |
| MBA4 | pull-down switch | -13.0 | -0.9 |
| MBA5 | boot capacitor to gate | 46.6 | 10.0 |
| MBA6 | bottom plate to source | 21.6 | 17.0 |
| MBA7 | Z pull-up in φ1 | -34.4 | -3.7 |
| MBA2 | refresh | -13.9 | -16.2 |
| MBA8 | Z to bottom plate in φ2 | 13.8 | 1.4 |
| MBA1 | bottom plate to ground | 4.1 | 6.7 |
| MQ1, MQ2 | charge switches | -1.9, -0.6 | -1.2, 0.4 |

Three changes were tried, each judged by `signoff sim signoff/dobex.toml charge --corner tt --samples 30 -j 3` (schematic unless noted, 2026-12-24), whose offset is the DAC's charge error read at a gain of one:

| Attempt | DAC charge error, sigma over 30 samples |
|---|---|
| as before (MBA3 0.5/0.13 µm, MBA4 2/0.13 µm) | 1.85 mV |
| MBA3 1/0.26 µm and MBA4 4/0.26 µm, four times the area at the same W/L | 1.38 mV |
| MBA3 2/0.52 µm and MBA4 8/0.52 µm, sixteen times the area | 1.68 mV |
| C_DAC split into 408 fF a side, pull-down as before | 0.44 mV (0.43 mV on the extracted core) |

The sixteen-fold pull-down was worse than the four-fold one. MBA3 no longer mattered, but the larger junctions and gate on its source node slowed the pull-down and left MBA4 with -180 µV/mV, and MBA2, MBA5 and MBA8 grew too, so sizing alone could not reach the aim (design failures, section Turn-off charge of the discharge switch). The split capacitor was kept, and the pull-down keeps its sizes.

On the extracted core the charge bench reads -0.02 mV without mismatch, against -0.61 mV before the split (`signoff sim signoff/dobex.toml charge --corner tt`, 2026-12-24), because the wiring that each gate node still carries counts for much less. The modulator, `signoff sim signoff/dobex.toml offset --corner CORNER --samples 30` on the extracted core (2026-12-24):

| Corner | Mean | Sigma | offset_3sigma | Gain |
|---|---|---|---|---|
| tt | -0.35 mV | 1.03 mV | -3.44 to +2.74 mV | 0.908 to 0.922 |
| ss_cold | -0.39 mV | 1.14 mV | -3.82 to +3.03 mV | 0.770 to 0.773 |
| ff_hot | -0.02 mV | 0.84 mV | -2.54 to +2.49 mV | 1.072 to 1.114 |

Before the split the same tt bench read -7.23 to +5.66 mV (mean -0.79 mV, sigma 2.15 mV). At ss_cold sample 9 stopped at 145 ns with "timestep too small" at the bias cell's ENB node, and it was run again by hand from its own deck with reltol=1e-4 in place of 5e-4 (-1.51 mV). The row is judged at tt only, where all 30 samples ran. What remains is mostly OTA1's own offset, doubled at the input (0.58 mV at its input in the 200 samples above).

The clock generator then changed so that the DAC's charging switches close only after the SCR switches' gates are down (design failures, section Charging switches closed while the SCR switch was on). The gates now fall with C_DAC floating instead of held by the reference, and the same bench reads (`signoff sim signoff/dobex.toml offset --corner CORNER --samples 30`, extracted core, 2026-12-24):

| Corner | Mean | Sigma | offset_3sigma |
|---|---|---|---|
| tt | -0.31 mV | 1.16 mV | -3.79 to +3.17 mV |
| ss_cold | -0.40 mV | 1.17 mV | -3.91 to +3.11 mV |
| ff_hot | -0.15 mV | 1.14 mV | -3.57 to +3.27 mV |

Sigma grew by 0.13 mV at tt and 0.30 mV at ff_hot, and the figure stays within ±5 mV at every corner. At ff_hot sample 27 stopped at 1.28 µs with "timestep too small" at the bias cell's ENB node and was run again from its own deck with reltol=1e-4 (+0.09 mV). The `ron`, `charge` and `clkgen` rows at tt read scr_window 8.65, discharge_ron 4.97 %, ron_low_supply 6.63 %, scr_feedback 343 fC and clock_gap 0.446 ns with it (`signoff sim signoff/dobex.toml offset clkgen charge ron --corner tt`, 2026-12-24).

The other rows of the DAC moved little (`signoff sim signoff/dobex.toml ron` and `noise` at each corner, `model` at each corner, extracted core, 2026-12-24):

| Row | Limit | Before, tt / ss_cold / ff_hot | After, tt / ss_cold / ff_hot |
|---|---|---|---|
| scr_window | ≥ 6 | 8.67 / 7.11 / 10.59 | 8.68 / 7.12 / 10.58 |
| discharge_ron | ≤ 10 % | 5.0 / 7.2 / 5.0 % | 4.97 / 7.08 / 4.97 % |
| ron_low_supply (ff_hot, 1.08 V) | ≤ 10 % | 7.2 % | 7.08 % |
| jitter_loss | ≤ 1 dB | up to 0.32 dB (ss_cold) | 0.31 / 0.41 / -0.05 dB |
| noise (125 C) | ≤ 150 nV/rtHz | up to 104.0 (ss_cold) | 94.7 / 104.1 / 86.0 |

The jitter loss at ff_hot lies under the scatter of eight paired records. Over four sets of eight seeds with the ff_hot parameters it read -0.05, 0.00, +0.15 and +0.33 dB, and 0.10 dB over all 32 (model, `scripts/model.py` runs by hand, 2026-12-24), so its figure may print below zero. The part of the SCR charge that follows the decision before it fell from 0.38 to 0.12 fC a side at tt (model notes, section Characterisation and results).
