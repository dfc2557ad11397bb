DOBEX zero: zero input, sinc2 density over 128
.include $ROOT/spice/dobex.spice
.include $ROOT/benches/modulator.inc
.param test_v = 0

vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}

.control
set num_threads=1
save bs xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.sump xdut.sumn
* ends just after the last counted clock at 8.671875 us
tran 1n 8.7u uic
linearize
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
let sum = v(xdut.sump) - v(xdut.sumn)
wrdata bs.dat v(bs) x1 x2 sum
.endc
.end
