# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures are from schematic runs with `signoff sim`.

## Test switch at ss_cold

The first mid-point switch (NMOS 1 µm, PMOS 2 µm, L = 0.13 µm) measured 33 % of Rin/2 in the `ron` bench at ss_cold, about 11 kΩ, where its size note claimed 3 kΩ. At 1.08 V and -40 C both devices of a gate at VCM see only 0.63 V against thresholds of 0.48 V (NMOS) and 0.54 V (PMOS) at L = 0.13 µm. A differential voltage left on the pins during test then shifts the count by a third of that voltage. The gate was widened to 4 µm and 8 µm, which gives 8.5 % of Rin/2 at ss_cold.

## Bootstrap node below ground

In the first bootstrapped discharge switch the node Z between the refresh PMOS and the φ2 NMOS was left floating in φ1. The falling edge of the boot capacitor's bottom plate coupled it below ground at ss_cold and forward-biased the junction, which lost charge from the boot capacitor. A PMOS gated by φ1b now holds Z at VDD through φ1.

## OTA gain short of its budget

Both OTAs give 52 to 56 dB of DC gain over the corners (`ota1_ac`, `ota2_ac`), short of the 60 dB that the first-integrator budget asks for. The input pairs run in weak inversion at L = 0.5 µm, and the second stage drives the integrator with 150 kΩ of common-mode sense on its output. The loss shows in the modulator as an integrator leak. It is not yet fixed; its effect on the conversion rows is measured by `zero`, `dc` and `tone`.

## Decks run twice in batch mode

The first OTA and loop-gain decks held both `.ac` lines and a `.control` block with `run`. ngspice in batch mode ran the analyses twice, and the second pass stopped with "no data saved", which voids the run. The analyses are now commands inside `.control` only.
