DOBEX zero: production test from power-up at zero input; sinc2 density over 128, flags on the pins
.include $ROOT/spice/dobex.spice
.include $ROOT/benches/modulator.inc
.param test_v = {vdd}

vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}

* Sparse 1.3 stopped this record at ff_hot on a clock edge at 1.95 us ("timestep too small",
* no node named); KLU solves the same matrices past it (failure notes)
.option klu

.control
set num_threads=1
save bs xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.sump xdut.sumn xdut.run test_done test_fail
* The density reads the 255 clocks from clock 78; the production test needs its whole sequence, and RUN rises
* within 16 edges of t = 0, so TEST_DONE and TEST_FAIL are read by 1,170.5 periods
tran 1n 30.482u uic
linearize
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
let sum = v(xdut.sump) - v(xdut.sumn)
wrdata bs.dat v(bs) x1 x2 sum
wrdata test.dat v(bs) v(xdut.run) v(test_done) v(test_fail)
.endc
.end
