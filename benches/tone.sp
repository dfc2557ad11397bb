DOBEX tone: -6 dBFS coherent tone, 2048 clocks from 2 us, SNDR in 192 kHz
.include $ROOT/spice/dobex.spice
.include $ROOT/benches/modulator.inc
.param test_v = 0

* bin 3 of 2048 at 38.4 MHz is 56.25 kHz, so HD2 (bin 6) and HD3 (bin 9) fall in band; 0.4 V peak differential
.param ftone = {3 * 38.4meg / 2048}
vinp inp_src 0 sin({vcm} 0.2 {ftone})
vinn inn_src 0 sin({vcm} -0.2 {ftone})

.control
set num_threads=1
save bs xdut.o1p xdut.o1n xdut.o2p xdut.o2n
tran 1n 55.4u uic
linearize
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
wrdata bs.dat v(bs) x1 x2
.endc
.end
