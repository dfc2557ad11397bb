DOBEX dc: +0.5 FS input, sinc2 density and supply plus reference power
.include $ROOT/spice/dobex.spice
.include $ROOT/benches/modulator.inc
.param test_v = 0

* +0.4 V differential
vinp inp_src 0 {vcm + 0.2}
vinn inn_src 0 {vcm - 0.2}

.control
set num_threads=1
save bs xdut.o1p xdut.o1n xdut.o2p xdut.o2n xdut.sump xdut.sumn vdd refp_src refn_src cm_src
+ i(vdd) i(vrefp) i(vrefn) i(vcm)
tran 1n 8.7u uic
linearize
let x1 = v(xdut.o1p) - v(xdut.o1n)
let x2 = v(xdut.o2p) - v(xdut.o2n)
let sum = v(xdut.sump) - v(xdut.sumn)
wrdata bs.dat v(bs) x1 x2 sum

* power drawn from the supply and the three references over the counted clocks
let supply = -v(vdd)*i(vdd)
let reference = -(v(refp_src)*i(vrefp) + v(refn_src)*i(vrefn) + v(cm_src)*i(vcm))
meas tran p_supply avg supply from=2.03125u to=8.6771u
meas tran p_reference avg reference from=2.03125u to=8.6771u
let power_mw = 1e3*(p_supply + p_reference)
let reference_uw = 1e6*p_reference
echo "power_mw = $&power_mw"
echo "reference_uw = $&reference_uw"
.endc
.end
