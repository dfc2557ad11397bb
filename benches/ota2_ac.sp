OTA2 in its integrator: loop gains, open-loop gain, power
.include $ROOT/build/spice/ota2.spice
.include $ROOT/build/spice/bias.spice


* integrator around the OTA
* a: OTA output pins, b: output nets, s: sense pins, g: OTA input pins, m: summing nodes
.subckt integrator ap an bp bn sp sn gp gn mp mn vdd vcm ib
xota gp gn ap an sp sn vcmref ib vdd 0 ota2
rvcm vcm vcmref 10
rsrcp vcm srcp 100
rsrcn vcm srcn 100
rinp srcp mp 150k
rinn srcn mn 150k
rdacp mp vcm 150k
rdacn mn vcm 150k
c2p mp bn 1p
c2n mn bp 1p
cloadp bp 0 50f
cloadn bn 0 50f
.ends

* bias cells on a supply of their own, so that vdd1 to vdd6 carry the OTA alone; the unused
* output sinks from that supply
vddb vddb 0 {vdd}
xbias1 vddb vddb ib1 ready1 vddb 0 bias
xbias2 vddb vddb ib2 ready2 vddb 0 bias
xbias3 vddb vddb ib3 ready3 vddb 0 bias
xbias4 vddb vddb ib4 ready4 vddb 0 bias
xbias5 vddb vddb ib5b ready5 vddb 0 bias
xbias6 vddb vddb ib6 ready6 vddb 0 bias
vprbib5 ib5 ib5b dc 0

* differential loop, voltage injection
vdd1 vdd1 0 {vdd}
x1 a1p a1n b1p b1n b1p b1n m1p m1n m1p m1n vdd1 vcm ib1 integrator
vinj1p b1p a1p dc 0 ac 1
vinj1n b1n a1n dc 0 ac 1 180

* differential loop, current injection
vdd2 vdd2 0 {vdd}
x2 a2p a2n b2p b2n b2p b2n m2p m2n m2p m2n vdd2 vcm ib2 integrator
vprb2p b2p a2p dc 0
vprb2n b2n a2n dc 0
iinj2p 0 a2p dc 0 ac 1
iinj2n 0 a2n dc 0 ac 1 180

* common-mode loop at the sense pins, voltage injection
vdd3 vdd3 0 {vdd}
x3 b3p b3n b3p b3n s3p s3n m3p m3n m3p m3n vdd3 vcm ib3 integrator
vinj3p s3p b3p dc 0 ac 1
vinj3n s3n b3n dc 0 ac 1

* common-mode loop at the sense pins, current injection
vdd4 vdd4 0 {vdd}
x4 b4p b4n b4p b4n s4p s4n m4p m4n m4p m4n vdd4 vcm ib4 integrator
vprb4p s4p b4p dc 0
vprb4n s4n b4n dc 0
iinj4p 0 b4p dc 0 ac 1
iinj4n 0 b4n dc 0 ac 1

* closed loop for power
vdd5 vdd5 0 {vdd}
x5 b5p b5n b5p b5n b5p b5n m5p m5n m5p m5n vdd5 vcm ib5 integrator

* open loop with the real load: inputs DC-closed by inductors, driven through capacitors
vdd6 vdd6 0 {vdd}
x6 b6p b6n b6p b6n b6p b6n g6p g6n m6p m6n vdd6 vcm ib6 integrator
lbrk6p m6p g6p 1e12
lbrk6n m6n g6n 1e12
* The drives sit at VCM, because where the operating point falls back to a transient one
* (ss_cold, with the bias cells) the 1 F capacitors start empty and would hold the inputs there.
vdrv6p d6p vcm dc 0 ac 0.5
vdrv6n d6n vcm dc 0 ac 0.5 180
cdrv6p d6p g6p 1
cdrv6n d6n g6n 1

vcm vcm 0 {vcm}


.control
set num_threads=1
ac dec 40 10 10g
op
* loop gains from the two injections (voltage return ratio, current return ratio)
setplot ac1
let tv_dm = -(v(a1p)-v(a1n))/(v(b1p)-v(b1n))
let ib_dm = -(i(vprb2p)-i(vprb2n))
let ti_dm = (2-ib_dm)/ib_dm
let t_dm = (tv_dm*ti_dm-1)/(tv_dm+ti_dm+2)
let tv_cm = -(v(b3p)+v(b3n))/(v(s3p)+v(s3n))
let ib_cm = -(i(vprb4p)+i(vprb4n))
let ti_cm = (2-ib_cm)/ib_cm
let t_cm = (tv_cm*ti_cm-1)/(tv_cm+ti_cm+2)
let a_ol = (v(b6p)-v(b6n))/(v(g6p)-v(g6n))
let mag_dm = mag(t_dm)
let mag_cm = mag(t_cm)
let mag_ol = mag(a_ol)
let ph_dm = 180/pi*cph(t_dm)
let ph_cm = 180/pi*cph(t_cm)
* fold the phase so that it starts within +-180 deg at the lowest frequency
let ph_dm = ph_dm-360*floor(ph_dm[0]/360+0.5)
let ph_cm = ph_cm-360*floor(ph_cm[0]/360+0.5)
meas ac ugf_dm when mag_dm=1 fall=1
meas ac ph_dm_u find ph_dm at=ugf_dm
meas ac ugf_cm when mag_cm=1 fall=1
meas ac ph_cm_u find ph_cm at=ugf_cm
* gain-bandwidth from the single-pole region, not the unity crossing the nulling zero flattens
meas ac a10meg find mag_ol at=10e6
meas ac a0 find mag_ol at=10
let pm_dm = 180+ph_dm_u
let pm_cm = 180+ph_cm_u
* the low-frequency phase of the common-mode loop can sit at the branch edge, so fold the margins
let pm_dm = pm_dm-360*floor((pm_dm+180)/360)
let pm_cm = pm_cm-360*floor((pm_cm+180)/360)
let ugf_dm_mhz = ugf_dm/1e6
let ugf_cm_mhz = ugf_cm/1e6
let gbw_mhz = a10meg*10
let gain_db = 20*log10(a0)
setplot op1
let power_mw = -1e3*i(vdd5)*v(vdd5)
let bias_ua = 1e6*i(vprbib5)
echo "pm_dm = $&ac1.pm_dm"
echo "pm_cm = $&ac1.pm_cm"
echo "ugf_dm_mhz = $&ac1.ugf_dm_mhz"
echo "ugf_cm_mhz = $&ac1.ugf_cm_mhz"
echo "gbw_mhz = $&ac1.gbw_mhz"
echo "gain_db = $&ac1.gain_db"
echo "power_mw = $&op1.power_mw"
echo "bias_ua = $&op1.bias_ua"
.endc
.end
