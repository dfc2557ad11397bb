* DOBEX tone with seeded input noise: the tone bench's stimulus, one record of the averaged comparison
* Included by scripts/tone_average.py after the corner's header, the cells, the top level, the
* modulator bench and the two noise sources, which stand between these sources and the 100 ohm
* source resistors (vnoisep from inp_tone to inp_src, vnoisen from inn_tone to inn_src).
.param test_v = 0

* bin 3 of 2048 at 38.4 MHz, 0.4 V peak differential, as on the tone bench
.param ftone = {3 * 38.4meg / 2048}
vinp inp_tone 0 sin({vcm} 0.2 {ftone})
vinn inn_tone 0 sin({vcm} -0.2 {ftone})

.control
set num_threads=1
* the test logic's bridges would lower trtol to 1; keep the bench's own step control
set xtrtol=7
save bs xdut.o1p xdut.o1n xdut.o2p xdut.o2n inp_src inp_tone inn_src inn_tone
tran 1n 55.4u uic
linearize
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
let noise = v(inp_src) - v(inp_tone) - v(inn_src) + v(inn_tone)
wrdata bs.dat v(bs) x1 x2 noise
.endc
