DOBEX OTA1 offset: the core's OTA1 inverting with a gain of 10, DAC resting in phi1
.include $ROOT/spice/dobex.spice
.include $ROOT/build/spice/bias.spice

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
xbias vdd ib1 ib2 ready vdd 0 bias
rinp vcm inp 100
rinn vcm inn 100
xcore inp inn 0 vcm vrefp vrefn ib1 0 vdd vdd 0 0 0 vdd vdd 0 o1p o1n o1p o1n o1p o1n vdd 0 sump sumn core
rfp sump o1n 640k
rfn sumn o1p 640k

.control
set num_threads=1
op
let out_mv = 1e3*(v(o1p) - v(o1n))
let ota_mv = out_mv/11
echo "out_mv = $&out_mv"
echo "ota_mv = $&ota_mv"
.endc
.end
