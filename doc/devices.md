# Device thresholds and simulation speed

The table comes from `signoff sim signoff/dobex.toml devices` on 2026-12-22, single-device runs of the kit's models (W = 10 µm, |VDS| = 0.3 V). The same threshold definition was measured before the blocks were sized, with a script that was not kept, and gave the same values within 20 mV. The threshold is the gate-source voltage at a drain current of 100 nA·W/L, and the moderate-inversion figure is taken at 1 µA·W/L.

| Device | L (µm) | Vth tt (V) | Vth ss_cold (V) | Vth ff_hot (V) | VGS at 1 µA·W/L, tt (V) | same, ss_cold (V) |
|---|---|---|---|---|---|---|
| LV NMOS | 0.13 | 0.379 | 0.483 | 0.240 | 0.500 | 0.588 |
| LV NMOS | 0.5 | 0.208 | 0.313 | 0.068 | 0.309 | 0.395 |
| LV PMOS | 0.13 | 0.418 | 0.538 | 0.258 | 0.568 | 0.667 |
| LV PMOS | 0.5 | 0.371 | 0.456 | 0.243 | 0.515 | 0.579 |

At ss_cold (1.08 V, -40 C) a switch whose channel sits at VCM = 0.45 V has 0.63 V of gate drive, only 0.15 V above the short NMOS threshold. This is why the SCR discharge switches are bootstrapped and the test switch is a wide transmission gate.

## Simulation speed

The whole modulator netlist (about 400 transistors with the OTAs, `method=gear`, a 1 ns print step, no maximum step, started from the zero state) was timed in single-threaded runs on an 8-core machine with seven runs in parallel. With `reltol=1e-3` it ran at 1.6 clocks per CPU second: `settle` at ss_cold took 373 s for 591 clocks, `dc` at ss_cold 215 s for 334 clocks and `tone` at tt 1,279 s for 2,127 clocks. That setting lost one `settle` run at ss_cold to "timestep too small" near its end, so the benches use `reltol=5e-4`, which ran the same ss_cold deck to the end in 455 s, or 1.30 clocks per CPU second. A trial with `reltol=1e-4` and a 0.1 ns maximum step ran at 0.45 clocks/s.

That is three times slower than the 4 clocks/s of the plan, so every record is held at the shortest length that its row allows:

| Bench | Clocks | Reason |
|---|---|---|
| settle | 591 | 2 µs after EN plus 512 clocks |
| zero | 334 | 2 µs plus sinc2 over 128 (255 bits) |
| dc | 334 | as zero |
| tone | 2,127 | 2 µs plus 2,048 clocks for the spectrum |

At 1.3 clocks/s the modulator benches of one CI run take about 220 CPU minutes, most of it the 33 runs of `zero` (three corners and 30 mismatch samples at tt), or about 30 minutes on 8 cores. The tone run alone takes about 27 minutes and has its own time-out.
