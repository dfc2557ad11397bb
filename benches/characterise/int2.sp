DOBEX characterisation: second integrator and DAC2, DC sweep, gain-bandwidth and ramps
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* The transient starts from the zero state with EN rising, because its own operating point
* can land in the bias cell's zero-current state. The reset is released for three ramps once
* the bias has settled: input step, DAC2 for a one, DAC2 for a zero.
ven en 0 dc {vdd} pwl(0 0 100p {vdd})
xbias en ib1 ib2 ready vdd 0 bias
xint i1p i1n vcm vrefp vrefn ib2 rst rstb t1n t1pb t0n t0pb o2p o2n o2p o2n o2p o2n vdd 0 int2
xcomp o2p o2n 0 d db valid vdd 0 comp
vneg i1n 0 dc {vcm}
vdif i1p i1n dc 0 ac 1 pwl(0 0 1040n 0 1040.1n 0.1 1070n 0.1 1070.1n 0)
vrst rst 0 dc 0 pwl(0 {vdd} 1040n {vdd} 1040.1n 0 1070n 0 1070.1n {vdd} 1110n {vdd} 1110.1n 0 1125n 0 1125.1n {vdd}
+ 1165n {vdd} 1165.1n 0 1180n 0 1180.1n {vdd})
vrstb rstb 0 dc {vdd} pwl(0 0 1040n 0 1040.1n {vdd} 1070n {vdd} 1070.1n 0 1110n 0 1110.1n {vdd} 1125n {vdd} 1125.1n 0
+ 1165n 0 1165.1n {vdd} 1180n {vdd} 1180.1n 0)
vt1n t1n 0 dc 0 pwl(0 0 1110n 0 1110.1n {vdd} 1125n {vdd} 1125.1n 0)
vt1pb t1pb 0 dc {vdd} pwl(0 {vdd} 1110n {vdd} 1110.1n 0 1125n 0 1125.1n {vdd})
vt0n t0n 0 dc 0 pwl(0 0 1165n 0 1165.1n {vdd} 1180n {vdd} 1180.1n 0)
vt0pb t0pb 0 dc {vdd} pwl(0 {vdd} 1165n {vdd} 1165.1n 0 1180n 0 1180.1n {vdd})

.control
set num_threads=1
dc vdif -8m 8m 10u
let vs = v(xint.s2p) - v(xint.s2n)
let out = v(o2p) - v(o2n)
wrdata sweep.dat vs out
meas dc balance when out=0 cross=1
alter vdif dc = $&balance
ac dec 10 1meg 100meg
let gain_ol = mag((v(o2p) - v(o2n))/(v(xint.s2p) - v(xint.s2n)))
meas ac a10meg find gain_ol at=10e6
let gbw_hz = a10meg*10e6
echo "gbw_hz = $&gbw_hz"
alter vdif dc = 0
tran 0.05n 1.19u 0 0.1n uic
linearize
let out = v(o2p) - v(o2n)
let vs = v(xint.s2p) - v(xint.s2n)
let r2_drop = v(i1p) - v(xint.s2p)
let r2_current = -i(vdif)
let d2_drop = v(xint.s2p) - v(xint.fa)
let d2_drop_n = v(xint.s2n) - v(xint.fb)
wrdata ramps.dat out vs r2_drop r2_current d2_drop d2_drop_n
.endc
.end
