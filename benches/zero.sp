DOBEX zero: zero input, sinc2 density over 128, then 0.1 V for the gain that refers the offset to the input
.include $ROOT/spice/dobex.spice
.include $ROOT/benches/modulator.inc
.param test_v = 0

* zero until the last counted clock at 8.671875 us, then +0.1 V differential from 8.685 us
vinp inp_src 0 pwl(0 {vcm} 8.68u {vcm} 8.685u {vcm + 0.05})
vinn inn_src 0 pwl(0 {vcm} 8.68u {vcm} 8.685u {vcm - 0.05})

.control
set num_threads=1
save bs xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.sump xdut.sumn
tran 1n 10.56u uic
linearize
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
let sum = v(xdut.sump) - v(xdut.sumn)
wrdata bs.dat v(bs) x1 x2 sum
.endc
.end
