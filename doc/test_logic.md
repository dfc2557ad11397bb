# Production test logic

With TEST high, the input resistors' mid-points are tied to VCM, so a good part converts zero and its bitstream holds close to 512 ones in 1,024 clocks. The test logic (`rtl/dobex_test.sv`, module `dobex_test`) counts those ones and flags a count outside 512 ± 12 on TEST_FAIL. It is a small synchronous block of 26 flip-flops on CLK: a two-stage synchroniser for TEST, a 10-bit clock counter, an 11-bit count of ones, a flag for the end of settling, and the two output registers.

| Port | Direction | Function |
|---|---|---|
| CLK | in | modulator clock, 38.4 MHz |
| RUN | in | from the clock generator, high while the modulator converts |
| TEST | in | production test pin, asynchronous |
| BS | in | bitstream, stable at the rising CLK edge |
| TEST_DONE | out | the count is complete, held until TEST falls |
| TEST_FAIL | out | the count lies outside 500 to 524, valid while TEST_DONE is high |

## Operation

The logic is held cleared unless RUN and the synchronised TEST are both high. From the first clock on which both are high it lets the loop settle for 128 clocks, then adds BS at each rising edge over the next 1,024 clocks. At the last of these edges TEST_DONE rises, and TEST_FAIL rises with it when the count is below 500 or above 524, so 500 to 524 pass. Both outputs hold until TEST falls. Since TEST low clears the counters, a count always starts from a rise of TEST, and a count made while the modulator converts with TEST low is never reported. A new test needs TEST low for at least three clocks, so that the synchroniser sees the low level and the outputs clear.

The sequence below counts rising CLK edges from the rise of TEST, with EN already high and RUN high.

| Edge after TEST rises | Event |
|---|---|
| 1 | TEST enters the synchroniser |
| 2 | synchronised TEST high |
| 3 to 130 | settling, 128 clocks |
| 131 to 1,154 | BS counted, 1,024 clocks |
| 1,154 | TEST_DONE rises, with TEST_FAIL for a count outside 500 to 524 (30.05 µs after TEST) |
| 3rd edge after TEST falls | TEST_DONE and TEST_FAIL clear |

If TEST is raised before EN, the count starts in the same way from RUN: RUN high after edge k gives the first settling clock at edge k + 3.

## Reset

There is no reset pin. RUN is the logic's asynchronous clear (active low) and covers every register, the synchroniser included. The clock generator pulls RUN low as soon as EN falls, and releases it through its own synchroniser after a rising CLK edge, so the release is synchronous and is timed as a recovery check in the flow. EN low therefore resets the logic, and at power-up RUN stays low until the bias is ready, which clears the registers' unknown power-on state before the first test. If EN falls during a count, no result is reported, and when EN returns with TEST still high the test starts again from its settling clocks.

## Testbench

The logic bench (`scripts/logic_bench.py`, testbench `benches/logic_tb.sv`) runs the RTL in Icarus around the modulator model (`dobex_model`). The model drives BS and RUN, and RUN reaches the logic 1 ns after the rising edge, as a flip-flop output of the clock generator would. TEST and EN move only between 20 % and 80 % of the clock period, at pseudo-random points.

The testbench keeps its own count. At every rising edge it samples RUN, TEST and BS and follows the sequence above, and 3 ns after the edge it compares TEST_DONE and TEST_FAIL with its expectation. Any difference at any clock, an unknown value included, fails the case it falls in. The window cases search the model's offset (`vos`) until the testbench's count lands exactly on the target. Each trial of the search is a full test that is checked in the same way, and a target not reached in 24 trials is a failure. The testbench runs twice, once with EN low at power-up and once with EN and TEST already high, and the reset test counts each output that is unknown at any check after RUN was first seen low.

The script prints `failures` (cases missed) and `unknown_outputs`. It exits with an error, and prints neither, when a source or the parameter file is missing, when Icarus fails or writes to stderr, or when the testbench's output has a line it does not know, lacks its summary, or disagrees with its own case list.

The bench needs model parameters, but a bench that runs at no corner has no simulation header for the characterisation. It reads `tests/cases/params_tt.txt`, which `make params-tt` writes from the model bench's characterisation at tt (extracted core, other blocks as schematics). The file is committed with that generator and says so in its first lines.

| Case | Power-up | What is checked | Count | Result |
|---|---|---|---|---|
| reset | EN low | outputs known after RUN low | | none, ok |
| good_part | EN low | zero offset passes | 511 | pass, ok |
| offset_20mv | EN low | the count follows the offset (sets the search step) | 525 | fail, ok |
| count_500 | EN low | lower bound passes (2 trials, -18.57 mV) | 500 | pass, ok |
| count_524 | EN low | upper bound passes (3 trials, +18.57 mV) | 524 | pass, ok |
| count_499 | EN low | one below fails (3 trials, -20.00 mV) | 499 | fail, ok |
| count_525 | EN low | one above fails (1 trial, +20.00 mV) | 525 | fail, ok |
| conversion_only | EN low | 1,352 clocks of +0.3 V with TEST low report nothing | | none, ok |
| test_during_conversion | EN low | TEST raised during that conversion counts from its own rise | 512 | pass, ok |
| first_of_two | EN low | a failing result held 300 clocks | 540 | fail, ok |
| second_of_two | EN low | a new rise gives a new result | 514 | pass, ok |
| third_after_pass | EN low | a failing part after a good one | 486 | fail, ok |
| test_before_en_idle | EN low | TEST high with EN low reports nothing | | none, ok |
| test_before_en | EN low | TEST then EN | 513 | pass, ok |
| en_before_test | EN low | EN then TEST | 514 | pass, ok |
| en_low_after_result | EN low | EN low clears a result | | none, ok |
| en_dropped_while_counting | EN low | EN low 600 clocks into the count reports nothing | | none, ok |
| restart_after_en | EN low | EN back with TEST high restarts cleanly | 513 | pass, ok |
| reset | EN and TEST high | outputs known after RUN low | | none, ok |
| power_on_test | EN and TEST high | a test started at power-up | 512 | pass, ok |

The table is from `signoff sim signoff/dobex.toml logic --corner tt` on 2026-12-23 with the model's first cut (failures 0, unknown outputs 0), which took 13 s. The counts and offsets are those of that run. With the parameters characterised at tt (`tests/cases/params_tt.txt`), the whole run named in the README gave failures 0 and unknown outputs 0 again. The offsets are those of the model, whose count moves by one for about 1.4 mV of offset in test mode.

The planted fault `tests/faults/window_off_by_one.patch` takes the upper bound as exclusive. On a patched copy the bench reports 2 failures: count_524 is reported as failing, and count_499 meets a trial that counts 524 during its search.

## Flow

`flow/run.sh` runs the PDK's stock OpenROAD flow (ORFS under `$FLOW_HOME`, platform ihp-sg13g2) on `dobex_test` with `flow/config.mk` and `flow/constraint.sdc`, in `$SIGNOFF_DIR` or `build/flow`, on two cores. The clock is 38.4 MHz with 0.2 ns of uncertainty, and the flow repairs both the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) library with a 5 % derate (early 0.95, late 1.05). RUN is constrained as leaving the clock generator 0.5 to 4 ns after the rising edge, and BS 0.5 to 4 ns after the falling edge. TEST is a false path into the synchroniser. The routing tracks are placed on the cells' grid (0.48 µm in x and 0.42 µm in y on Metal1 to Metal5) with a layer adjustment of 0.3, and no decap cells are used as fill.

After the flow, `flow/report.tcl` loads the routed design with both libraries and the extracted parasitics, and prints the worst setup and hold slack at each corner and the antenna check. `flow/figures.py` adds the detailed router's last violation count and fails if any figure is missing.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack | 6.758 ns | 7.969 ns |
| Hold slack | 0.524 ns | 0.105 ns |

| Figure | Value |
|---|---|
| Route violations (detailed route and antenna) | 0 |
| Cells after synthesis | 123, of which 26 flip-flops |
| Core area | 3,039 µm², 43 % utilisation |
| Flow run time | about 1 minute |

These come from `signoff sim signoff/dobex.toml flow --corner tt` on 2026-12-23. The setup path is BS into the count of ones, which has half a period from the falling edge. The hold path is between registers of the count at the fast corner.

## In the top level

The top level `dobex` (`spice/dobex.spice`) places the logic as `xtest`. It takes CLK from the pin, RUN from the clock generator, TEST and BS, and drives the pins TEST_DONE and TEST_FAIL. `make logic-views` runs the flow above in `build/flow` and makes two netlists of the routed design:

| View | File | Made from | Simulated by |
|---|---|---|---|
| events | `build/dobex_test/events.spice` | `spice/dobex_test.spice`, in which Icarus runs the routed netlist (`6_final.v` with the kit's cell models) inside ngspice through `d_cosim` | every modulator bench, as the cell's `netlist` in `signoff/dobex.toml` |
| transistors | `build/dobex_test/cells.spice` | OpenROAD's `write_cdl` of the routed design (`flow/cdl.tcl`) over the kit's cell netlists | no bench; it is the cell's `schematic` |

In the event view, bridges read BS, CLK, RUN and TEST at half the supply, and drive the two pins between 0 and VDD through 1.8 kΩ, the on-resistance of the output buffer (sg13g2_buf_1) that gives the library's 0.33 to 0.45 ns edges into 100 fF. An unknown output sits at mid-supply, where the bench's script refuses to read it as a level. The logic draws no supply current in this view, so the power row leaves it out. The routed netlist passes the logic bench's testbench in Icarus with the kit's cell models as the RTL does (20 cases, failures 0, unknown outputs 0, hand run on 2026-12-25).

The transistor view holds 1,816 MOS devices, several times as many as the analog blocks. A 3 µs record of the modulator with it had not finished after 30 minutes, where the same record without the logic took 5 minutes. With the event view the record took 7 % longer than without the logic and gave the same decisions (hand runs at tt, 2026-12-25). When any XSPICE device is present, ngspice lowers trtol from 7 to 1 for the whole circuit, which doubled the time of that record. `set xtrtol=7` keeps the step control with which the benches were signed off. It is one of the `[spice]` start-up lines of `signoff/dobex.toml` for the decks, and it stands in the control sections of `benches/agree.sp` and `benches/tone_noise.sp`, which scripts run outside those start-up lines. On a zero-input record of 8.7 µs at tt with TEST low and Sparse 1.3 the logic left the sinc2 density at 0.49994 and the 128 ones unchanged, and moved the integrators' peaks by 0.1 and 0.3 mV (hand runs, 2026-12-25).

The `zero` bench runs the top level in production test mode from power-up: TEST high, INP and INN at VCM through 100 Ω a side, EN rising at 100 ps, and the clock, references and loads of the other modulator benches, with 100 fF on each flag. Its record gives the zero-input density of the specification's zero_density row over the 255 clocks from clock 78, and goes on to the end of the logic's sequence, since that is the test a tester runs. `scripts/prodtest.py` finds the edge k after which RUN rises, counts the ones of BS at edges k + 131 to k + 1,154, and reads TEST_DONE a quarter period before edge k + 1,154 and both flags a quarter period after it. The record of 1,170.5 periods (30.5 µs) holds the whole sequence for a RUN edge up to 16. It is the longest after the tone's, and it is solved with KLU, because Sparse 1.3 stopped it at ff_hot (failure notes, section Agreement record stops at ff_hot with the test logic placed).

| Figure | Row limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| test_done: TEST_DONE after edge k + 1,154 (1 = high) | 1 | 1 | 1 | 1 |
| test_done_early: TEST_DONE a quarter period before it | 0 | 0 | 0 | 0 |
| test_pass: TEST_FAIL after it | 0 | 0 | 0 | 0 |
| RUN's edge k | | 9 | 11 | 8 |
| Ones counted from BS | | 512 | 512 | 512 |
| First point of TEST_DONE over half the supply after edge k + 1,154 | | 0.54 ns | 1.46 ns | 0.58 ns |
| zero_density: sinc2 density over the 255 clocks from clock 78 | 0.495 to 0.505 | 0.49994 | 0.50006 | 0.49994 |

These come from the whole run named in the README (section Results), with the extracted core, second integrator and bias, the comparator and clock generator as schematics and the routed logic as events, each pin driven through 1.8 kΩ into 100 fF. The times are read on the record's 1 ns grid. The loop idles in the pattern 0011 at zero input, so every corner counts exactly 512.
