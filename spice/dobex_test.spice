* DOBEX production test logic as events: the routed netlist of dobex_test, run by Icarus inside ngspice
* make logic-views writes the copy that the benches simulate, build/dobex_test/events.spice, with the
* project's own path. The bridges read and drive against ground, so VSS must be the bench's ground.
.subckt dobex_test BS CLK RUN TEST TEST_DONE TEST_FAIL VDD VSS
abridge_in [BS CLK RUN TEST] [bs_d clk_d run_d test_d] pin_in
alogic [bs_d clk_d run_d test_d] [done_d fail_d] routed
abridge_out [done_d fail_d] [done_a fail_a] pin_out

* the output buffers (sg13g2_buf_1) as a fast step behind their on-resistance, so that no ideal
* source sits on the pins; 1.8 kohm into the bench's 100 fF gives the library's 0.33 to 0.45 ns edges
rdone done_a TEST_DONE 1.8k
rfail fail_a TEST_FAIL 1.8k

* delays of the typical library: input buffer, flip-flop, output buffer into 100 fF;
* an unknown output sits at mid-supply, where no reading of the pin takes it for a level
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model routed d_cosim simulation="ivlng" sim_args=["$ROOT/build/dobex_test/routed.vvp"] delay=200p
.model pin_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.ends dobex_test
