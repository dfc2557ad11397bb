DOBEX characterisation: OTA1 in the drawn core, DC sweep and gain-bandwidth
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* core with its DAC held in the phi1 state and its reset open; the second integrator is held in
* reset, so that R2 loads OTA1 into a virtual ground at DC as it does while the loop runs
xbias vdd ib1 ib2 ready vdd 0 bias
xcore inp inn 0 vcm vrefp vrefn ib1 0 vdd vdd 0 0 0 vdd vdd 0 o1p o1n o1p o1n o1p o1n vdd 0 sump sumn core
xload o1p o1n vcm vrefp vrefn ib2 vdd 0 0 vdd 0 vdd o2p o2n o2p o2n o2p o2n vdd 0 int2
vneg inn 0 dc {vcm}
vdif inp inn dc 0 ac 1

.control
set num_threads=1
dc vdif -8m 8m 10u
let vs = v(sump) - v(sumn)
let out = v(o1p) - v(o1n)
wrdata sweep.dat vs out
meas dc balance when out=0 cross=1
alter vdif dc = $&balance
* open-loop gain from the summing nodes, so the network around the OTA drops out
ac dec 10 1meg 100meg
let gain_ol = mag((v(o1p) - v(o1n))/(v(sump) - v(sumn)))
meas ac a10meg find gain_ol at=10e6
let gbw_hz = a10meg*10e6
echo "gbw_hz = $&gbw_hz"
.endc
.end
