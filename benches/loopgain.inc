* Loop gains from voltage and current injection (Tian), printed as phase margins
.control
set num_threads=1
ac dec 40 10 10g
setplot ac1
let tv_dm = -(v(a1p)-v(a1n))/(v(b1p)-v(b1n))
let ib_dm = -(i(vprb2p)-i(vprb2n))
let ti_dm = (2-ib_dm)/ib_dm
let t_dm = (tv_dm*ti_dm-1)/(tv_dm+ti_dm+2)
let tv_cm = -(v(b3p)+v(b3n))/(v(s3p)+v(s3n))
let ib_cm = -(i(vprb4p)+i(vprb4n))
let ti_cm = (2-ib_cm)/ib_cm
let t_cm = (tv_cm*ti_cm-1)/(tv_cm+ti_cm+2)
let mag_dm = mag(t_dm)
let mag_cm = mag(t_cm)
let ph_dm = 180/pi*cph(t_dm)
let ph_cm = 180/pi*cph(t_cm)
* start the unwrapped phase within +-180 deg at the lowest frequency
let ph_dm = ph_dm-360*floor(ph_dm[0]/360+0.5)
let ph_cm = ph_cm-360*floor(ph_cm[0]/360+0.5)
* the integrator's loop gain rises through 0 dB at a few kHz; the margin is at the falling crossing
meas ac ugf_dm when mag_dm=1 fall=1
meas ac ph_dm_u find ph_dm at=ugf_dm
meas ac ugf_cm when mag_cm=1 fall=1
meas ac ph_cm_u find ph_cm at=ugf_cm
let pm_dm = 180+ph_dm_u
let pm_cm = 180+ph_cm_u
let ugf_dm_mhz = ugf_dm/1e6
let ugf_cm_mhz = ugf_cm/1e6
echo "pm_dm = $&pm_dm"
echo "pm_cm = $&pm_cm"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
.endc
