DOBEX stab1: first-integrator OTA loop gains in its integrator, real bias and second-integrator load
.include $ROOT/spice/dobex.spice
.include $ROOT/build/spice/bias.spice
.include $ROOT/build/spice/int2.spice

* a: OTA outputs, b: C1 plates and load, s: CMFB sense; DAC held in its phi1 state (charged, discharge switches open), reset off
.subckt frontend ap an bp bn sp sn vdd vcm vrefp vrefn
xbias vdd ib1 ib2 ready vdd 0 bias
rinp vcm inp 100
rinn vcm inn 100
xcore inp inn 0 vcm vrefp vrefn ib1core 0 vdd vdd 0 0 0 vdd vdd 0 ap an bp bn sp sn vddcore 0 sump sumn core
vbias ib1 ib1core 0
vsupply vdd vddcore 0
xload bp bn vcm vrefp vrefn ib2 0 vdd 0 vdd 0 vdd o2p o2n o2p o2n o2p o2n vdd 0 int2
.ends

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* differential loop, voltage and current injection
x1 a1p a1n b1p b1n b1p b1n vdd vcm vrefp vrefn frontend
vinj1p b1p a1p dc 0 ac 1
vinj1n b1n a1n dc 0 ac 1 180
x2 a2p a2n b2p b2n b2p b2n vdd vcm vrefp vrefn frontend
vprb2p b2p a2p dc 0
vprb2n b2n a2n dc 0
iinj2p 0 a2p dc 0 ac 1
iinj2n 0 a2n dc 0 ac 1 180

* common-mode loop at the sense pins
x3 b3p b3n b3p b3n s3p s3n vdd vcm vrefp vrefn frontend
vinj3p s3p b3p dc 0 ac 1
vinj3n s3n b3n dc 0 ac 1
x4 b4p b4n b4p b4n s4p s4n vdd vcm vrefp vrefn frontend
vprb4p s4p b4p dc 0
vprb4n s4n b4n dc 0
iinj4p 0 b4p dc 0 ac 1
iinj4n 0 b4n dc 0 ac 1

* operating point
* The core's own supply feeds only OTA1 while the DAC rests in phi1, so it stands for OTA1's current.
* No device probe of the core survives extraction, and no resistor carries the tail current alone.
.control
op
let ota1_out_cm_v = (v(a1p) + v(a1n))/2
let ota1_supply_ua = 1e6*i(v.x1.vsupply)
let ota1_bias_ua = -1e6*i(v.x1.vbias)
echo "ota1_out_cm_v = $&ota1_out_cm_v"
echo "ota1_supply_ua = $&ota1_supply_ua"
echo "ota1_bias_ua = $&ota1_bias_ua"
.endc

.include $ROOT/benches/loopgain.inc
.end
