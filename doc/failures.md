# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures are from schematic runs with `signoff sim` on 2026-12-22 unless an entry says otherwise.

## Test switch at ss_cold

The first mid-point switch (NMOS 1 µm, PMOS 2 µm, L = 0.13 µm) measured 33 % of Rin/2 in the `ron` bench at ss_cold, about 11 kΩ, where its size note claimed 3 kΩ. At 1.08 V and -40 C both devices of a gate at VCM see only 0.63 V against thresholds of 0.48 V (NMOS) and 0.54 V (PMOS) at L = 0.13 µm. A differential voltage left on the pins during test then shifts the count by a third of that voltage. The gate was widened to 4 µm and 8 µm, which gives 8.5 % of Rin/2 at ss_cold.

## Bootstrap node below ground

In the first bootstrapped discharge switch the node Z between the refresh PMOS and the φ2 NMOS was left floating in φ1. The falling edge of the boot capacitor's bottom plate coupled it below ground at ss_cold and forward-biased the junction, which lost charge from the boot capacitor. A PMOS gated by φ1b now holds Z at VDD through φ1.

## OTA gain short of its budget

Both OTAs give 50 to 56 dB of DC gain over the corners (`ota1_ac`, `ota2_ac`), short of the 60 dB that the first-integrator budget asks for. The input pairs run in weak inversion at L = 0.5 µm, and the second stage drives the integrator with 150 kΩ of common-mode sense on its output. The loss shows in the modulator as an integrator leak. It is not yet fixed; its effect on the conversion rows is measured by `zero`, `dc` and `tone`.

## Second harmonic of the bin-5 tone

The first tone run at tt (tone at bin 5 of 2,048, 93.75 kHz) gave 69.3 dB, about 8 dB under the Python loop of `scripts/loop.py` (a model run, not a circuit) with the same coefficients, which gave 73 to 80 dB over small changes of R2 and the tone phase. Most of the in-band error sat in bin 10, at twice the tone frequency, 71 dB under the tone. A diagnostic run with the tone at bin 7, where that product falls out of band, gave 79.7 dB. A second diagnostic run integrated the charge of each SCR pulse: a pulse after a change of decision differs from one after a repeat by 2.6e-4, too little to explain a product 71 dB down. Both diagnostic decks were run once with `signoff sim` at tt and not kept.

After the discharge switches were widened and the benches started from the zero state (both below), the same bench gave 73.4 dB at tt and 73.8 dB at ss_cold, with bin 10 at -77 dBc and -84 dBc. Whether the first product was distortion of the narrower switch or a pattern of that one run was not separated. The tone bench keeps bin 5, so the row sees such a product if it returns.

## Operating point lost in one mismatch sample

Sample 22 of the 30 mismatch runs of `zero` stopped with "timestep too small" while ngspice searched for the operating point, every node at NaN. The same sample ran cleanly from a zero state (`uic`) and gave an offset of 1.6 mV. Every modulator bench now starts its transient from the zero state, which is also how the chip powers up, with EN rising at 100 ps.

## Timestep lost at ss_cold

With `reltol=1e-3` the `settle` run at ss_cold stopped at 15.29 µs of 15.4 µs with "timestep too small" on the EN inverter's output in `bias`, a node that is static by then. `maxord=2` failed at the same instant. `reltol=5e-4` ran the same deck to the end with every 64-clock density at 0.5, at 22 % more CPU time, and is now the setting of every bench.

## Discharge switch at 125 C and 1.08 V

At ff_hot with the supply at 1.08 V (a crossing of the specification's ranges) the discharge switches measured 11.2 % of R_DAC, over the 10 % budget. Hot devices lose mobility, the bootstrapped gate drive is only about the supply, and the bcs R_DAC is 10 % low. The switches were widened from 4 µm to 5 µm, which gives 9.1 % there. The case is kept as the project's row `ron_low_supply`.

## Decks run twice in batch mode

The first OTA and loop-gain decks held both `.ac` lines and a `.control` block with `run`. ngspice in batch mode ran the analyses twice, and the second pass stopped with "no data saved", which voids the run. The analyses are now commands inside `.control` only.

## Core layout against the kit's DRC deck

The first core layout drew every MOS with gate contacts on top only and the kit generator's own via on each gate. The KLayout deck then found pSD too close to the gates at the contact-free end (pSD.i, pSD.j), Metal2 of the gate vias 0.15 µm from the drain and source straps (M2.b), and lone bottom gate contacts under the Metal1 minimum area (M1.d). Every device now has gate contacts at both ends, no generator via on the gate, and one via of our own above the top contact, with the guard ring moved out by 0.3 µm to make room. Single-finger devices get a wider Metal1 plate on the bottom contact.

## rppd missing from the extracted core

The first extraction of the core found no rppd at all, because Magic writes the resistors without the EXTBlock layer (111/0) and the extractor does not see a resistor without it. `scripts/extblock.py` adds the layer over each resistor body and its contact heads after Magic has written the GDS, and `make layout` runs it.

## Phase margin lost to wiring

The first floorplan placed the C1 array at the bottom and the input pair at the top, so the summing nodes ran over the whole height of the block. On the extracted core `stab1` gave 67.3° at tt (schematic 75.9°), with 170 fF of wiring on each summing node and 53 fF between them. The rows were reordered so that Rin, C1 and the input pair sit next to each other, and the track pitch was widened from 0.6 µm to 0.9 µm. The drawn core now gives 68.9° at tt and 65.5° at ff_hot (`signoff run signoff/core.toml`, 22 December 2026, extracted).

## Discharge switch on the drawn core

The boot capacitor of each discharge switch is 96 fF, sized against the gate load alone. On the extracted core the gate node and both capacitor plates carry 15 to 19 fF of wiring each, which takes a large share of the boosted gate drive. The `ron` bench with the extracted core in place of the schematic (a trial configuration that sets the core's netlist to `build/extracted/core.spice`, `signoff sim ... ron --corner tt`, 22 December 2026) gave these figures:

| Core netlist | ron_pct at tt | ron_pct at tt, 1.08 V | tau_ns at tt |
|---|---|---|---|
| schematic | 5.7 | 8.3 | 1.55 |
| extracted, first order of the DAC row | 53.7 | 16.0 | 2.02 |
| extracted, boot nodes next to each other | 8.9 | 13.0 | 1.79 |
| extracted, wiring on the boot nodes removed | 5.4 | | 1.65 |
| extracted, boot capacitor 14 µm square | 6.1 | 7.0 | 1.90 |

The last two rows edit the extracted netlist by hand and are diagnostics only. The boot capacitors are now 14 µm square (294 fF), and the refresh PMOS and the bottom-plate switch were doubled to 2 µm and 1 µm so that the larger capacitor still recharges within φ1 at ss_cold. With the core simulated from its layout in `signoff/dobex.toml` (`signoff sim signoff/dobex.toml ron`, extracted, 23 December 2026), R_on is 5.5 %, 7.1 % and 6.2 % of R_DAC at tt, ss_cold and ff_hot, 8.9 % at ff_hot with 1.08 V, and W/tau is 6.24 at ss_cold.

## Second integrator swing with bcs parts

The whole run gave a 0.61 V differential peak of the second integrator at ff_hot, over the 0.5 V of `x2_swing`. The peak scales with 1/(R2 C2), and bcs rppd and MIM are each 10 % low, while R2 had been sized for a 0.4 V model peak with typical parts. R2 and R_D2 were raised to 70.2 kΩ and 123.2 kΩ at the same C2, with R_D2 refitted to the SCR time constant measured at tt. The peak is now 0.43 V at ff_hot and 0.44 V at ss devices with bcs parts (`dc`, schematic, 2026-12-22).

## Bias start-up under a 1 µs supply ramp

The `startup` bench ramps VDD from zero over 1 µs and counts from the start of the ramp. After EN the bias settles in 0.09 to 0.20 µs, but in the ramp case its output current enters the 1 % band only at 93 to 97 % of the final supply, so the row reads 0.89 to 0.96 µs. Two things set this. The output current rises with the supply by 13 %/V at tt and 24 %/V at ss_cold, because the PMOS mirror device M3 sees the whole supply change on its drain and the cascode bias VCN sits high at ff_hot (MK3 is left with 60 mV across it at 1.08 V). The beta multiplier also needs about 0.85 V to run at ss_cold (PMOS diode, cascode, M2 and R1 in one branch). A count of 0.7 µs asks for the current within 1 % at 70 % of the supply, 0.76 V at 1.08 V, which this topology cannot reach at ss_cold. Three changes were tried in hand runs of the bench's deck with the bias netlist edited: a 6 µm PMOS mirror (0.59 µs after EN and 1.2 to 1.6 µs after the ramp), a stacked PMOS diode and mirror with cascodes gated by VPB (line slope halved, 0.84 µs at tt, 1.0 µs at ss_cold) and a mirror four times wider (no gain). None was kept, and the bias is unchanged.
## OTA1 load diodes at longer L

To cut OTA1's offset, the common-mode load diodes M4 were first lengthened at the same W/L (14.4/1 µm and 21.6/1.5 µm). The kit's threshold falls with length at these sizes, so the longer M4 took more of the first stage's current at the fixed gate voltage that the second stage sets, and the CMFB-controlled load M3 was starved: 8 µA at ss_cold with L = 1 µm and none with 1.5 µm, which leaves the CMFB without authority. These were DC runs of OTA1 alone at the three corners. M4 is now 14.4/2 µm, half the W/L, which keeps M3 between 28 and 49 µA over the corners.

## Bootstrap cascode widened with its switch

Widening both devices of the discharge switch's gate pull-down (MBA3 and MBA4, and the B side) from 0.5 to 2 µm raised the switch's on-resistance to 9.8 % of R_DAC at ff_hot with 1.08 V (`ron`), against the 10 % row, because the cascode's drain is the boosted gate node and its larger junction takes charge from the boot capacitor. Only the switches MBA4 and MBB4 were widened, which gives 8.4 % there.

## Operating point of stab1 at ss_cold

At ss_cold, ngspice finds the operating point of `stab1` only through its transient fallback. The state is the right one: sweeping VDD up from 0 and down from 1.08 V gives the same solution at every supply above 0.95 V, and shunts of 10 or 100 GΩ on every node, which ngspice then solves without the fallback, move no node by more than 0.5 mV. Plain Newton starts with a NaN at the bias's ENB node, dynamic gmin stepping stalls at 3.6e-7 S and source stepping at 5.9 % of the supplies. Each of several unrelated changes (removing int2's reset switches, an ideal bias current for OTA1, keeping only the common-mode copies of the bench) lets one of the three converge, so no single node could be blamed and no fix is made yet. The bench now prints the operating point beside the margins, so a wrong fallback state would show.

## SCR time constant seen from one side

The `ron` bench took the SCR time constant from the voltage across one R_DAC at 1 ns and 6 ns into the first φ2 pulse after 1 µs. That side also carries the common-mode charge of its switch and capacitor plate, and its switch turns on later when its source sits at VREFP than at VREFN, so the figure depended on the polarity of the pulse that happened to be sampled. At tt_wcs (typical devices with wcs passives) it read W/tau = 6.23 at 1.08 V and 5.28 at 1.2 V. Taken from the difference of both R_DAC voltages, it read 5.70 and 5.77, and 5.67 at ss_cold, under the 6 of `scr_window` (`signoff sim`, extracted core, 23 December 2026). The bench now takes tau from both sides and looks at four pulses, and fails a run that does not see both polarities.

R_DAC was then lowered from 3.2 kΩ to 2.6 kΩ and the discharge switches widened from 5 µm to 8 µm to hold R_on against the smaller resistor. The first try of that change gave R_on of 184 % of R_DAC at ss_cold 1 ns into a pulse from VREFP, because the bottom plate of the boot capacitor follows the source through a 1 µm NMOS whose gate is the boosted node itself. With that device at 3 µm and the gate pass PMOS at 2 µm, W/tau is 6.79 at ss_cold, 6.92 at tt_wcs and 6.90 at ff_wcs, and R_on is 7.8 % at ss_cold.

## Noise bench on the drawn core

The `noise` bench takes OTA1's white floor from a copy of `ota1` beside the front end. With the core simulated from its layout, which arrives as one flat subcircuit, `ota1` was no longer defined and the run stopped with "unknown subckt". The bench now includes OTA1's own schematic netlist for that term, so the folded white floor comes from the schematic while the front end is extracted.

## Planted SCR fault on the drawn core

The planted fault that wires the SCR discharge resistors to the opposite summing nodes edited only `core.sch`. Once the core is simulated from its layout, such an edit no longer reaches the simulation. The patch now makes the same slip in the schematic and in `layout/core.tcl`, as a designer drawing to a wrong schematic would, and `convert_corners` still catches it (density 1.0 at ff_hot).

## Offset of the drawn core

The whole run of 2026-12-23 (`make test` on a clean clone, extracted core) gave offset_3sigma of -2.2 to +9.3 mV over 30 samples, against ±8 mV, with a mean of +3.5 mV. Without mismatch the schematic gave -0.06 mV and the extracted core +4.0 mV at tt (`signoff sim signoff/dobex.toml zero --corner tt --samples 0`, with and without `--schematic`). The two bootstrapped discharge paths were placed as mirror images, but every node of side A carried 1 to 4 fF more than its twin. Adding the difference to side B as capacitance to ground, in a bench copy outside the project, moved the offset to +13 mV instead of towards zero.

The `charge` bench, which holds the summing nodes and reads the DAC's charge per decision, reproduced the term (+3.7 mV) in under two minutes. Making the capacitances of the SCR nodes equal on both sides in a copy of the extracted netlist removed it (+0.1 mV), while the summing nodes, OTA1 and the Q lines had no part in it. The gate node of the discharge switch was the most sensitive. The cause was the wiring. The top plate of C_DAC was taken up past the gate tracks of side A, the router gave twin nets different neighbours, both R_DAC trunks stood on the left, and the B cells were not flipped. The B path is now the flipped mirror image of the A path, with shared tracks for twin nets and symmetric tracks beside the row (offset notes, section On the drawn core). The extracted core gives -0.83 mV at tt without mismatch (`signoff sim`, 2026-12-23), and offset_3sigma reads -6.6 to +5.2 mV over 30 samples (mean -0.69 mV, `signoff sim`, extracted, 2026-12-23), within the ±8 mV limit. The same unequal wiring set a second harmonic of -67 to -71 dBc in the transistor tone of the first drawn layout (66.5 dB SNDR at ss devices with bcs passives), and the mirrored layout gives 75.35 dB there (crossing notes).

## Offset of the drawn core against its aim

Referred through the modulator gain, the offset of the extracted core at tt reads -6.90 to +4.71 mV at 3 sigma (15 of the 30 samples, merged netlist, 2026-12-23), against the ±8 mV limit and the ±5 mV that we aim at on the drawn core. The extracted core's sigma is not an extraction effect. The schematic of the same circuits gives the same DAC charge error (1.85 against 1.83 mV in 30 samples of `charge`) and the same OTA1 offset (0.56 against 0.58 mV in 200 samples), and its older figure of 1.21 mV was run before the SCR DAC was resized for its window. The DAC's charge error now dominates. The bootstrap devices give 1.76 mV of its 1.83 mV, and the gate pull-down MBA3/MBA4 with its twin alone 1.45 mV (offset notes, section Mismatch of the drawn core). It is not yet fixed. MBA3 and MBA4 are the devices to enlarge, in the schematic and in `layout/core.tcl`, with the boost of the gate node and the window rows (`ron`) checked after each change, because a wider MBA3 once lowered the boost.

## Bias left off in a characterisation transient

The first `int2` characterisation deck ran its transient from its own operating point. That point landed in the bias cell's zero-current state, so OTA2 did nothing, the summing nodes sat near VDD and the script read C2 as 1.44 pF and R_D2 as 289 kΩ. The DC sweep of the same deck had found the right state. The transient now starts from the zero state with EN rising at 100 ps and releases the reset only after 1 µs, which gives 1.01 pF and 121 kΩ at tt.

## OTA1 gain read without its load

The first OTA1 sweep left the second integrator's OTA open at DC, so R2 carried no current and OTA1 showed 75 dB of gain. In the loop OTA2 holds its summing nodes, so R2 loads OTA1. The sweep now holds the second integrator in reset, which gives 55.6 dB at tt, as `ota1_ac` does. The first fit also spanned the whole output range up to the rails, where the gain falls to a few percent, and its cubic term then hid the small-signal gain. The fit now stops where the incremental gain falls to half.

## φ2 past the comparator edge

On the drawn core P2 falls 0.16 ns after the comparator clock rises at tt, so the characterisation first found no end of φ2 within the period. The script now takes each fall after its own rise, and the model carries the part of both pulses after the period end into the next period.

## OTA sweeps from a failed operating point

At ss_cold the DC operating point of the OTA1 characterisation deck failed through gmin and source stepping and fell back to a transient operating point, and the sweep from it gave output limits of -0.41 and +0.89 V. The int2 deck's sweep converged there only by source stepping. A `.nodeset` on the bias nodes at their ss_cold values did not help. At tt the same DC point of the OTA1 deck had put the second integrator, held in reset, at summing nodes of 1.18 V, which is not the state it reaches from start-up. Both decks now run a transient from the zero state with EN rising and read the transfer from slow ramps of their own integrator, down and up. The ramps lag the DC transfer by 0.2 mV at the summing nodes, so a single ramp read the offset as ±0.23 mV. Averaging the outputs of both ramps at equal summing-node voltages bent the curve and read a3_1 as 7.3e-4 V⁻² at tt, so the script averages the summing-node voltages at equal outputs instead. The averaged curves give gain1 597, a3_1 4.8e-4 V⁻² and limits of ±0.749 V at tt, against 606, 5.1e-4 V⁻² and ±0.754 V from the old DC sweep. The 10 MHz tone read gbw1 as 210 MHz with a 5 ns maximum step and 216.6 MHz with 1 ns, against 217 MHz from the AC analysis.

## Noise deck's operating point at ss_cold

With the OTA decks mended, the characterisation at ss_cold stops at the `noise` deck (`benches/noise.sp`, shared with the `noise` bench). Its `.noise` analysis needs a DC operating point, which fails through gmin and source stepping and falls back to a transient one. Finer stepping (200 and 1000 steps) ended in "timestep too small" at the bias's ENB node, and a `.nodeset` on ENB and the bias nodes changed nothing. The printed operating point of that fallback state is the working one: OTA1's output common mode is 28 mV from VCM at ss_cold against -2 mV at tt, and its differential output 2.9 mV against 0.5 mV. The deck now prints both OTAs' output common mode and OTA1's differential output before its `.noise` runs, and the characterisation keeps a fallback point only where each lies within 50 mV of its working value (OTA2's differential output is left out, because OTA2 has no DC feedback in this deck and sits at about 0.2 V at tt, where the point converges). The model bench then runs at ss_cold.

## Model gain against the transistors

The first agreement run at tt (`signoff sim signoff/dobex.toml agree --corner tt`, first drawn layout) gave the model a modulator gain of 0.926 against 0.900 for the transistors, and agree_m05 read 0.0089 against 0.005. Three terms were found. The characterisation counted each SCR charge over φ2 only, and so missed the charge that the φ1 charging step couples into the summing nodes with the same decision (1.2 %). Its Rin was read at the pins, while every bench and the model's input see the 100 Ω a side of the source as well (0.3 %). The model took the pulse's dependence on the summing-node voltage as C_DAC, and the +0.5 FS run alone could not tell that slope from a difference between the two charges, so the model converted with an offset and a gain that differed between the two signs of input. The charge of each decision is now counted over its whole period, Rin from the source, and the loop deck runs at +0.5 and -0.5 FS so that both charges and their slope are fitted together. With the mirrored layout the rows read at most 0.0020 at every corner (`signoff sim signoff/dobex.toml agree`, 2026-12-23).

## OTA benches on an ideal bias current

`ota1_ac` and `ota2_ac` fed their OTA from an ideal 10 µA source, and the `noise` bench fed its copy of OTA1 the same way, while the bias cell gives 10.4 µA at tt, 6.8 µA at ss_cold and 18.3 µA at ff_hot. The OTA table therefore had the wrong corner trend (OTA1 at 243 MHz at ss_cold, where the characterisation in the loop reads 179 MHz). Each OTA is now fed from its own copy of the bias cell. With the bias cell the DC operating point of `ota1_ac` at ss_cold fails through gmin and source stepping and falls back to a transient one, in which the 1 F drive capacitors of the open-loop copy start empty and held OTA1's inputs near ground (31 dB instead of 58 dB). The drives now sit at VCM, so the fallback point is the working one.

## SCR charge fitted on the closed loop

The model's SCR charges and their slope against the summing-node voltage were fitted from the whole loop at +0.5 and -0.5 FS, and the agreement rows then compared the model at those same levels, so they could not catch a charge or gain error. The fitted slope also came out at -411 fF at tt in the old sign, about twice the C_DAC conductance that a capacitor discharging to the summing-node voltage gives. The charges now come from the `charge` deck of the characterisation, with the summing nodes held and the comparator deciding, and no parameter comes from the closed loop. The slope there is +235 fF at tt, C_DAC plus its switches and wiring.

The first version of that deck drove D, DB and VALID from ideal sources. It read the charge of a one as 0.11 fC larger after a zero than after a one, while with the comparator deciding the same charge is 0.19 fC smaller after a zero. Which path inside the clock generator carries the memory was not found. The deck now uses the comparator.

## Charge deck's operating point at ss_cold

At ss_cold the charge deck's operating point failed through gmin and source stepping and then through the transient operating point ("timestep too small" at the clock generator's CLK_B). Started from the zero state, OTA1's inner nodes settled for about ten clocks and coupled through the input pair into the held summing nodes, so the slope of the first clocks read up to 630 fF. OTA1 is now left unbiased in that deck, where with its inputs and outputs held it plays no part, and the script checks that every counted clock of the slope runs agrees within 2 %.

## Charge windows that held the next decision's charging step

The charge deck first counted each clock between rising clock edges 2 ns late. φ2 ends about 0.2 ns after the next rising edge, and the charging step of the next decision couples into the summing nodes just after it, so each window held the start of the next decision's charge. The table then read a memory of 0.2 to 0.4 fC between a decision and the one before it, in a pattern that the previous decision alone could not explain, and the model built on it gave HD2 near -77 dBc. The windows now run from each end of φ2 0.2 ns late, so each holds one pulse and its own charging step. The product of two decisions then falls to 0.02 fC, as a regression over a transistor tone record also gives.

## Turn-off charge of the discharge switch

Enlarging the gate pull-down of the discharge switch, as planned for the offset aim, helped only part of the way. At four times the area at the same W/L (MBA3 1/0.26 µm, MBA4 4/0.26 µm) the DAC's charge error fell from 1.85 to 1.38 mV of sigma, and at sixteen times it rose again to 1.68 mV (`charge`, 30 samples at tt, schematic, 2026-12-24). The pull-down was not the cause but the most sensitive of several devices. With one C_DAC across the plates, the switch's common-mode turn-off charge met only the plates' 11 fF to ground and was drawn from the summing nodes through R_DAC, about 23 fC a side, so the speed of every device that shapes the turn-off moved the offset. C_DAC is now 408 fF from each plate to VSS, which holds that charge on the plate, and the same bench reads 0.44 mV (offset notes, section Split DAC capacitor).

## Offset sample stopped at ss_cold

One of 30 mismatch samples of the `offset` bench at ss_cold (sample 9) stopped at 145 ns with "timestep too small" at the bias cell's ENB node, during start-up (`signoff sim signoff/dobex.toml offset --corner ss_cold --samples 30`, 2026-12-24). Its own deck ran to the end with reltol=1e-4 in place of 5e-4. The row runs its samples at tt only, where none stopped, so the bench keeps the project's options; the run outside CI at ss_cold counts that sample from the rerun.

## Model distortion against the averaged transistor tone

Averaged over eight records of the tone with the same seeded input noise on both sides, the transistors' SNDR lies 3.7 dB under the model's at tt and 7.2 dB under it at ff_hot, and their HD3 at ff_hot stands 6.4 dB over the model's and 5.8 dB over the floor of the average (`make tone-average`, 2026-12-24). One record of six noise bins had hidden this, and three records at tt had even shown the transistors ahead. The gap was there before the DAC capacitor was split (5.1 dB at ff_hot over three records on the old netlists). A block deck showed OTA1's SCR step shrinking and its leak growing near the ends of its output range, but carried into a copy of the model these moved it by less than its own scatter. The averaged spectra then showed 4 to 6 dB more noise from 0.4 to 4 MHz at both corners, a loop effect. Its main cause was DAC2's tail: when φ2 ends, the switched ends of R_D2 float at the reference and empty into C2 through R_D2 for a few nanoseconds, 12 to 13 % of DAC2's charge, most of it after the comparator's next decision. The second integrator's deck had measured DAC2 only as a steady current and closed the reset as the switches opened. Fix: the deck keeps the reset open after each DAC2 ramp, the characterisation measures the tail's charge and time constant, and the model carries them (model notes, section The tone averaged over records). The gap at tt fell to 1.08 dB and at ff_hot to 5.4 dB. Most of the rest was a leak of the DAC's charging current that followed the comparator's timing (below); with it mended the transistors lie 0.81 dB over the model at tt and 2.49 dB under it at ff_hot, with both harmonics met, and that SNDR gap stands in the pending list.

## Charging switches closed while the SCR switch was on

P1 started both the charging switches of the DAC capacitor (Q1N, Q0N in `cells/clkgen.sch`) and the pull-down of the SCR switches' bootstrapped gates (GA, GB in `cells/core.sch`), so for a few hundred picoseconds after each decision the new reference charged C_DAC while its SCR switch still conducted, and part of the charging current ran through R_DAC into the summing node. At ff_hot the charging switch conducted from 0.4 ns after the rising edge while GA stood at 1.58 V until 0.5 ns and fell by 0.8 ns (hand-run copy of the `charge` characterisation deck, 2026-12-24, extracted core). The comparator decides earlier from a larger input, so the SCR charge grew with its overdrive: a one after a one took 158.48 fC from a 0.1 mV input and 160.62 fC from 400 mV at ff_hot. In the loop this is an error that follows |x2| and the decisions, and it was the largest part of the gap between the transistors' averaged tone and the model's at ff_hot. The `charge` deck had decided every clock from 10 mV and could not see it. Found by stepping a copy of the model from each transistor record's state for one period and regressing what the transistors did beyond it (model notes, section Looking for the mechanism). Fix: the charging switches' gates take p1_late, the delayed φ1 that also gates φ2's start, as a third input, so they close only after GA and GB are down; the charge of every pair is then the same for comparator inputs from 0.1 to 400 mV at tt, ss_cold and ff_hot, and the characterisation now measures the charge at 1, 100 and 400 mV as well, which the model carries.

## Comparator offset from its drawn input quad

The first drawn comparator never changed its decision for the comp bench's ±1 mV input. A slow ramp of the differential input on the extraction, run by hand at tt on 2026-12-24, put its offset at about +22 mV, where the schematic has none. The input pair was drawn as a cross-coupled quad (A B B A about the tail switch), which places PA's drains inside PB's on both sides. The two nodes could then not be wired as mirror images, and their tracks beside the row got different neighbours, so PB carried 1.2 fF more than PA (8.4 against 7.2 fF). A further 0.6 fF of coupling from INP to OP, against 0.08 fF to ON, let OP's rise kick one input only. Setting PB's capacitances to PA's in the netlist alone left 6 to 8 mV. The pair is now interdigitated (B A | B A), so that every twin net is its partner's mirror image. PA and PB and the inputs swap tracks at the axis (`twists` in `layout/lib.tcl`), and OP and ON each cross it once over the latch row (`bridges`). The same ramp then put the flip point within ±1 mV of zero, with decisions near zero alternating from one period to the next, a memory mended later (section Comparator decision memory).

## Comparator decision time on its wiring

On the first mirrored comparator the decision for a 1 mV input took 1.26 ns at ff_hot, 2.04 ns at tt and 4.40 ns at ss_cold (`signoff run signoff/comp.toml`, 2026-12-24), against 0.88 ns at tt on the schematic. The small devices of the latch and its output chain drove about five times their own capacitance in wiring (about 12 fF on OP and ON, 15 fF on Q and QB). Removing the extracted capacitors by hand gave 0.69 ns at tt, removing only those on OP and ON gave 1.33 ns, and only those on the output chain 1.50 ns. The rows were then put in the order of the signal (NOR latch at the bottom, buffers, latch and pair on top), so that each stage's drains meet the next stage's gates in one channel, and cells of one kind were placed with their wells merged. The devices were sized for the drawn wiring: the clock inverter, latch, buffers, NOR latch and drivers two to three times wider, the tail switch six times, and the pair at 4 µm by 0.15 µm, the same area as before with more current and less channel charge to kick back. Doubling only the pair's width had raised the schematic's differential kickback at ff_hot to 10.9 mV.

## Comparator decision memory

With the faster sizes the extracted comparator decided each period against the one before it for any input within ±2.5 mV, which the comp bench cannot see because its own input alternates in the same rhythm. PA and PB float during reset and drain only slowly through the latch PMOS, so they kept 10 to 15 mV of the last decision. Clearing both to VSS in reset removed the memory but took the ss_cold decision to 3.32 ns, because the pair must then charge them from zero. An NMOS that equalises PA and PB in reset (MEQ) removes the memory without that cost. It is drawn in halves beside the tail switch, and the tail switch in two halves with the right one flipped, since a single cell on the axis has its well tie on one side only, which had put 0.8 fF more on one node than on the other. With the equaliser, a tail switch of 12 µm and the swaps of `layout/lib.tcl` drawn with equal track, metal 4 and metal 5 lengths for both nets, the extracted comparator decides in 2.91 ns at ss_cold and flips within 0.25 mV of zero on a slow ramp (hand run at tt, 2026-12-24), where the schematic flips at +0.1 to +0.3 mV. The NAND that forms VALID loads SB and RB unequally in the schematic itself, which accounts for that part.

## Second integrator's tail probe on the extraction

The stab2 bench read OTA2's tail current from the tail device by its hierarchical name. On the extracted second integrator that name no longer exists and all three corners stopped with "no such device or model name". The bench now reports OTA2's supply and bias currents from its own sources and no longer reads inside the drawn cell.

## Clock generator timing on its wiring

The drawn clock generator matches its schematic in LVS, but on its extraction the D gating misses its windows at tt and ss_cold (`signoff run signoff/clkgen.toml`, 2026-12-24). Every gate level switches correctly, only late: the rows and tracks put 6 to 50 fF of wiring on the nodes of the phase path (50 fF on the buffered clock, 18 to 27 fF on the start and late phases) against a few fF of gate load, so the minimum-size NAND3s and inverters run 2 to 4 times slower. T1N rose 2.45 ns after the falling edge at tt against 0.89 ns on the schematic, and 0.72 ns with the extracted capacitors removed by hand. Trunks placed at the free spot nearest their pins in place of left of the leftmost pin cut the wiring from 1,016 to 780 fF and T1N to 2.18 ns, which mended ff_hot only. Halving the remaining wiring by hand still left 2.35 ns at ss_cold, while three times wider devices along the phase chain met every window there. The clock generator stays a schematic in the modulator benches until its gates are sized for the drawn wiring. On the same extraction the bench's gap figure read -24 ns at ss_cold because phi1 started more than 3 ns after the edge and was paired with the next period's phi2; the non-overlap itself was about 1.9 ns.

## Clock generator DRC on narrow fingers

The first drawn clock generator failed DRC with 288 Metal1 width markers and 8 Metal2 space markers. A local procedure had drawn 0.06 µm Metal1 tabs on every 0.3 µm device, and the Metal2 bridge to a moved stub was 0.2 µm tall, which left a 0.01 µm notch against the contact's own Metal2. The narrow cells are now drawn as in the comparator, with the gate contacts moved out and the pads widened once placed (`narrow_cells` and `widen_pads` in `layout/lib.tcl`), and the bridge is as tall as the contact's metal.

## Planted DAC2 fault on the drawn second integrator

The planted `dac2_swapped` fault swapped the DAC2 resistors in `cells/int2.sch` only. Once the modulator benches simulated the second integrator's extraction, signoff found that the extraction no longer matched the patched schematic and ran no row on it, so the fault was not caught (whole run of f8daec3). The patch now swaps the resistors in the schematic and in `layout/int2.tcl` alike, and its build makes the layout too. In the whole run of the first cut with the test logic placed (2026-12-25, pins driven straight from the bridges, a commit not kept in the history) the faults check caught all four planted faults.

## Production test flags missing from the top level

The top level `dobex` had neither TEST_DONE nor TEST_FAIL among its ports and did not place the test logic. RUN, the logic's clear, stayed a net inside the clock generator, so the logic could not be wired from outside either, and a tester that raised TEST got no flag. The logic had been checked only as RTL beside the model (`logic` bench) and routed on its own (`flow` bench), and no bench read the top level's pins. A production test bench on that top level (`signoff sim` of its own deck at tt, 2026-12-25, the ngspice record read again by the bench's script after its start-up fix below) counted 512 ones from RUN's edge 9 but read TEST_DONE low after edge 1,163. The top level now places `dobex_test` with RUN from the clock generator and drives both flags out as pins. Simulating the kit's cells of the routed logic at transistor level made a 3 µs record of the modulator more than six times slower, so the benches run the routed netlist as events (test logic notes, section In the top level). The first cut of the bench's script refused every record, because the first point of a record from the zero state shows RUN at 0.76 V before the clock generator pulls it low. A rise now counts only after RUN has been low.

## Agreement record stops at ff_hot with the test logic placed

In the first whole run with the logic placed (2026-12-25, the pins driven straight from the bridges, a commit not kept in the history) the agreement record at ff_hot stopped at 13.0469 µs, on the rising clock edge 501, with "timestep too small" (step 1.25e-21 s, cause unrecorded), so the three agreement rows had no value at that corner. The record's own deck, run again by hand on 2026-12-26 with the run's header and cells at ff_hot (extracted core, second integrator and bias), stopped at the same instant. So did a record of 510 clocks and the full record with other bridge delays (37, 173 and 410 ps), with an input band from a third to two thirds of VDD, with `minbreak=1p`, and with the routed netlist compiled at 1 fs precision. With the logic replaced by two resistors, which leaves no XSPICE device, the full record ran to its end, as it had in every run before the logic was placed. With only the input bridges and no co-simulation, a 510-clock record ran past that instant. The RTL in place of the routed netlist stopped at the same instant. Without `set xtrtol=7`, where ngspice lowers trtol to 1 for the whole circuit, a 510-clock record ran past it, at about twice the CPU time.

More 510-clock records at ff_hot on 2026-12-26 found the part that brings the stop. Each of these stopped at the same instant after the same 67,220 time points: the co-simulation with `irreversible=0`, so that Icarus never stepped; no co-simulation, with XSPICE pull-downs holding the output bridges' inputs low; and `itl4=40` in place of 10, so it is not the iteration limit. With the co-simulation kept and the output bridges removed, the record ran past it with the same 68,505 time points as the deck with the input bridges alone. So the output bridges, whose `dac_bridge` outputs put ideal voltage sources on TEST_DONE and TEST_FAIL, bring the stop at that instant. With them the solver takes another sequence of time points, and at ff_hot that sequence meets a clock edge where the step is cut below its minimum.

The event view now drives each pin through 1.8 kΩ behind a 50 ps step, the on-resistance of the output buffer (sg13g2_buf_1) that gives the library's 0.33 to 0.45 ns edges into the bench's 100 fF, so that no ideal source sits on a pin. This did not mend the stop. In the next whole run (2026-12-26, pins through 1.8 kΩ, the production test in a bench of its own, a commit not kept in the history) the agreement record at ff_hot ran to its end, but the production test record at ff_hot stopped at 1.9531 µs, on the rising clock edge 75, in the same way (step 1.25e-21 s, cause unrecorded), where the first run, without the resistors, had passed it. The output stage only changes the sequence of time points, and some sequences meet a clock edge at ff_hot where the step is cut below its minimum.

That record stops after 9,629 time points and 4.4 minutes of CPU, so it serves as a short case (its deck and cells at 2.2 µs, hand runs on 2026-12-26). It ran past the edge with KLU in place of Sparse 1.3 as the linear solver at the same CPU time, with a 0.2 ns maximum step at 24 % more, and with the trapezoidal rule. The agreement record of the first run at ff_hot, with the output bridges driving the pins directly, also ran past 13.05 µs with KLU (stopped by hand at 13.2 µs). Which step of Sparse 1.3 fails was not traced. A stop with no trouble node recorded would fit a matrix that it takes for singular there. Fix: the production test is read on the `zero` bench's record, which now runs in production test mode from power-up, and that deck sets KLU. `signoff sim` of this deck cut at 2.2 µs at ff_hot stopped at 1.95313 µs with Sparse 1.3 and ran to its end with KLU (2026-12-26). The other transient decks keep Sparse 1.3, with which each ran to its end in the run above, and the `.noise` deck must keep it, since KLU breaks `.noise`. In the whole run of b55f7e4 (README, section Results) that record ran to its end at all three corners, with 512 ones counted and both flags right at ff_hot, and the agreement record at ff_hot ran to its end with Sparse 1.3 as in the run before.
