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

## OTA1 load diodes at longer L

To cut OTA1's offset, the common-mode load diodes M4 were first lengthened at the same W/L (14.4/1 µm and 21.6/1.5 µm). The kit's threshold falls with length at these sizes, so the longer M4 took more of the first stage's current at the fixed gate voltage that the second stage sets, and the CMFB-controlled load M3 was starved: 8 µA at ss_cold with L = 1 µm and none with 1.5 µm, which leaves the CMFB without authority. These were DC runs of OTA1 alone at the three corners. M4 is now 14.4/2 µm, half the W/L, which keeps M3 between 28 and 49 µA over the corners.

## Bootstrap cascode widened with its switch

Widening both devices of the discharge switch's gate pull-down (MBA3 and MBA4, and the B side) from 0.5 to 2 µm raised the switch's on-resistance to 9.8 % of R_DAC at ff_hot with 1.08 V (`ron`), against the 10 % row, because the cascode's drain is the boosted gate node and its larger junction takes charge from the boot capacitor. Only the switches MBA4 and MBB4 were widened, which gives 8.4 % there.

## Operating point of stab1 at ss_cold

At ss_cold, ngspice finds the operating point of `stab1` only through its transient fallback. The state is the right one: sweeping VDD up from 0 and down from 1.08 V gives the same solution at every supply above 0.95 V, and shunts of 10 or 100 GΩ on every node, which ngspice then solves without the fallback, move no node by more than 0.5 mV. Plain Newton starts with a NaN at the bias's ENB node, dynamic gmin stepping stalls at 3.6e-7 S and source stepping at 5.9 % of the supplies. Each of several unrelated changes (removing int2's reset switches, an ideal bias current for OTA1, keeping only the common-mode copies of the bench) lets one of the three converge, so no single node could be blamed and no fix is made yet. The bench now prints the operating point beside the margins, so a wrong fallback state would show.
