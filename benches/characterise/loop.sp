DOBEX characterisation: modulator at +0.5 or -0.5 FS for the SCR pulse, the first integrator and phi2 against the comparator clock
.include $ROOT/benches/modulator.inc
.param test_v = 0
.param level = 0.5

vinp inp_src 0 {vcm + 0.4*level}
vinn inn_src 0 {vcm - 0.4*level}

.control
set num_threads=1
save xdut.ckc bs inp inn inp_src inn_src xdut.p2 xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.sump xdut.sumn
+ xdut.xcore.ra xdut.xcore.rb i(vinp) i(vinn)
tran 0.1n 2u 0 0.5n uic
linearize
let o1 = v(xdut.o1p) - v(xdut.o1n)
let o2 = v(xdut.o2p) - v(xdut.o2n)
let s1 = v(xdut.sump) - v(xdut.sumn)
let u = v(inp) - v(inn)
let source = v(inp_src) - v(inn_src)
let current = i(vinn) - i(vinp)
let vpulse = (v(xdut.xcore.ra) - v(xdut.sump)) - (v(xdut.xcore.rb) - v(xdut.sumn))
wrdata loop.dat v(xdut.ckc) v(xdut.p2) v(bs) o1 s1 u current vpulse o2 source
.endc
.end
