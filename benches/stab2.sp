DOBEX stab2: second-integrator OTA loop gains in its integrator, real bias and comparator load
.include $ROOT/spice/dobex.spice
.include $ROOT/build/spice/bias.spice
.include $ROOT/build/spice/comp.spice

* a: OTA outputs, b: C2 plates and comparator, s: CMFB sense; input held at VCM through 1k, DAC2 off
.subckt backend ap an bp bn sp sn vdd vcm vrefp vrefn
xbias vdd ib1 ib2 ready vdd 0 bias
rinp vcm i1p 1k
rinn vcm i1n 1k
xint2 i1p i1n vcm vrefp vrefn ib2core 0 vdd 0 vdd 0 vdd ap an bp bn sp sn vddint2 0 int2
vbias ib2 ib2core 0
vsupply vdd vddint2 0
xcomp bp bn 0 d db valid vdd 0 comp
.ends

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* differential loop, voltage and current injection
x1 a1p a1n b1p b1n b1p b1n vdd vcm vrefp vrefn backend
vinj1p b1p a1p dc 0 ac 1
vinj1n b1n a1n dc 0 ac 1 180
x2 a2p a2n b2p b2n b2p b2n vdd vcm vrefp vrefn backend
vprb2p b2p a2p dc 0
vprb2n b2n a2n dc 0
iinj2p 0 a2p dc 0 ac 1
iinj2n 0 a2n dc 0 ac 1 180

* common-mode loop at the sense pins
x3 b3p b3n b3p b3n s3p s3n vdd vcm vrefp vrefn backend
vinj3p s3p b3p dc 0 ac 1
vinj3n s3n b3n dc 0 ac 1
x4 b4p b4n b4p b4n s4p s4n vdd vcm vrefp vrefn backend
vprb4p s4p b4p dc 0
vprb4n s4n b4n dc 0
iinj4p 0 b4p dc 0 ac 1
iinj4n 0 b4n dc 0 ac 1

* operating point; the drawn second integrator has no hierarchy left inside, so OTA2 is
* seen through the bench's own supply and bias sources
.control
op
let ota2_out_cm_v = (v(a1p) + v(a1n))/2
let ota2_supply_ua = 1e6*i(v.x1.vsupply)
let ota2_bias_ua = -1e6*i(v.x1.vbias)
echo "ota2_out_cm_v = $&ota2_out_cm_v"
echo "ota2_supply_ua = $&ota2_supply_ua"
echo "ota2_bias_ua = $&ota2_bias_ua"
.endc

.include $ROOT/benches/loopgain.inc
.end
