DOBEX prodtest: production test mode from power-up, flags read on the top level's pins
.include $ROOT/spice/dobex.spice
.include $ROOT/benches/modulator.inc
.param test_v = {vdd}

vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}

.control
set num_threads=1
save bs xdut.run test_done test_fail
* RUN rises within 16 edges of t = 0, so the flags are read by 1,170.5 periods
tran 1n 30.482u uic
linearize
wrdata bs.dat v(bs) v(xdut.run) v(test_done) v(test_fail)
.endc
.end
