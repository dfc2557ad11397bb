DOBEX characterisation: comparator threshold from a slow input ramp
.param tper = {1/38.4meg}

xdut inp inn ckc d db valid vdd 0 comp
vdd vdd 0 {vdd}
vclock clocksrc 0 pulse(0 {vdd} 2n 100p 100p {tper/2-100p} {tper})
rclock clocksrc ckc 50

* -2 to +2 mV differential over 46 clocks, through the OTA2 output's impedance
vinp srcp 0 pwl(0 {vcm-1m} 1.2u {vcm+1m})
vinn srcn 0 pwl(0 {vcm+1m} 1.2u {vcm-1m})
rinp srcp inp 2k
rinn srcn inn 2k
cinp inp 0 50f
cinn inn 0 50f
cd d 0 20f
cdb db 0 20f
cvalid valid 0 20f

.control
set num_threads=1
tran 20p 1.2u
linearize
let vin = v(inp) - v(inn)
wrdata comp.dat v(ckc) vin v(d)
.endc
.end
