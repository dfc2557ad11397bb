DOBEX characterisation: second integrator and DAC2, transfer by a slow ramp, gain-bandwidth and ramps
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* Both transients start from the zero state with EN rising, because the operating point can
* land in the bias cell's zero-current state, and at ss_cold gmin stepping fails. The reset is
* released for three ramps once the bias has settled: input step, DAC2 for a one, DAC2 for a
* zero. After each DAC2 ramp it stays open for 15 and 10 ns while the switched ends of R_D2,
* left floating, give their charge to C2: the tail of DAC2 after phi2. It opens again at
* 1.2 us for the same tone and slow ramps down and up as the OTA1 deck,
* here at 25 mV because R2 C2 is shorter than Rin C1.
ven en 0 dc {vdd} pwl(0 0 100p {vdd})
xbias en ib1 ib2 ready vdd 0 bias
xint i1p i1n vcm vrefp vrefn ib2 rst rstb t1n t1pb t0n t0pb o2p o2n o2p o2n o2p o2n vdd 0 int2
xcomp o2p o2n 0 d db valid vdd 0 comp
btone tone 0 v = 0.05*sin(2*pi*10meg*(time-1.2u))*u(time-1.2u)*u(2u-time)
vstep sweep tone pwl(0 0 2u 0 2.01u 25m 6u 25m 6.01u -25m 14u -25m 14.01u 25m)
eneg i1n vcm sweep 0 -0.5
esweep dif i1n sweep 0 1
vdif i1p dif dc 0 pwl(0 0 1040n 0 1040.1n 0.1 1070n 0.1 1070.1n 0)
vrst rst 0 dc 0 pwl(0 {vdd} 1040n {vdd} 1040.1n 0 1070n 0 1070.1n {vdd} 1110n {vdd} 1110.1n 0 1140n 0 1140.1n {vdd}
+ 1165n {vdd} 1165.1n 0 1190n 0 1190.1n {vdd} 1200n {vdd} 1200.1n 0)
vrstb rstb 0 dc {vdd} pwl(0 0 1040n 0 1040.1n {vdd} 1070n {vdd} 1070.1n 0 1110n 0 1110.1n {vdd} 1140n {vdd} 1140.1n 0
+ 1165n 0 1165.1n {vdd} 1190n {vdd} 1190.1n 0 1200n 0 1200.1n {vdd})
vt1n t1n 0 dc 0 pwl(0 0 1110n 0 1110.1n {vdd} 1125n {vdd} 1125.1n 0)
vt1pb t1pb 0 dc {vdd} pwl(0 {vdd} 1110n {vdd} 1110.1n 0 1125n 0 1125.1n {vdd})
vt0n t0n 0 dc 0 pwl(0 0 1165n 0 1165.1n {vdd} 1180n {vdd} 1180.1n 0)
vt0pb t0pb 0 dc {vdd} pwl(0 {vdd} 1165n {vdd} 1165.1n 0 1180n 0 1180.1n {vdd})

.control
set num_threads=1
tran 0.05n 1.19u 0 0.1n uic
linearize
let out = v(o2p) - v(o2n)
let vs = v(xint.s2p) - v(xint.s2n)
let r2_drop = v(i1p) - v(xint.s2p)
let r2_current = -i(vdif)
let d2_drop = v(xint.s2p) - v(xint.fa)
let d2_drop_n = v(xint.s2n) - v(xint.fb)
wrdata ramps.dat out vs r2_drop r2_current d2_drop d2_drop_n
tran 0.5n 22u 0 1n uic
linearize
let vs = v(xint.s2p) - v(xint.s2n)
let out = v(o2p) - v(o2n)
wrdata sweep.dat vs out
.endc
.end
