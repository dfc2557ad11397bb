DOBEX offset: short zero-input record, then 0.1 V for the gain that refers the offset to the input
.include $ROOT/spice/dobex.spice
.include $ROOT/benches/modulator.inc
.param test_v = 0

* Records, counted from clock edges (n/38.4 MHz):
* clock 16 on: the loop is settled, and 64-clock windows from clock 8 on agree with later ones
* clocks 16 to 79 at zero input: 64 clocks resolve the offset to 0.1 mV rms, against a sigma of 2 mV
* clocks 81 to 112 at 0.1 V: 32 clocks give the gain within 0.2 %, or 0.01 mV of a 5 mV offset
* The input steps inside clock 80, away from its edges, and that clock is not counted.
vinp inp_src 0 pwl(0 {vcm} 2.09u {vcm} 2.095u {vcm + 0.05})
vinn inn_src 0 pwl(0 {vcm} 2.09u {vcm} 2.095u {vcm - 0.05})

.control
set num_threads=1
save bs xdut.o1p xdut.o1n
* ends just after edge 113 at 2.9427 us
tran 1n 2.96u uic
linearize
let x1 = v(xdut.o1p) - v(xdut.o1n)
wrdata bs.dat v(bs) x1
.endc
.end
