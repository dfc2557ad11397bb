DOBEX characterisation: OTA1 in the drawn core, transfer by a slow ramp of its integrator and gain-bandwidth
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* At ss_cold the operating point fails through gmin and source stepping, so the deck runs one
* transient from the zero state with EN rising, as the chip starts, and C1 stays in place. The
* reset opens at 1 us and a 10 MHz tone gives the gain-bandwidth. The input then holds +50 mV
* until the output rests at its limit, and steps to -50 mV and back, so that C1 ramps the output
* through its whole range down and up at about 0.3 V/us. The summing nodes then follow the DC
* transfer, lagging it by the ramp rate over the gain-bandwidth (0.2 mV), and the script averages
* the two ramps to cancel that lag. The DAC is held in its phi1 state and the second integrator
* in reset, so that R2 loads OTA1 into a virtual ground as it does while the loop runs.
ven en 0 pwl(0 0 100p {vdd})
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vrstb rstb 0 pwl(0 0 1u 0 1.001u {vdd})
xbias en ib1 ib2 ready vdd 0 bias
xcore inp inn 0 vcm vrefp vrefn ib1 rst rstb vdd 0 0 0 vdd vdd 0 o1p o1n o1p o1n o1p o1n vdd 0 sump sumn core
xload o1p o1n vcm vrefp vrefn ib2 vdd 0 0 vdd 0 vdd o2p o2n o2p o2n o2p o2n vdd 0 int2
* input symmetric about VCM, as in the loop
btone tone 0 v = 0.05*sin(2*pi*10meg*(time-1u))*u(time-1u)*u(2u-time)
vstep step tone pwl(0 0 2u 0 2.01u 25m 6u 25m 6.01u -25m 14u -25m 14.01u 25m)
einp inp vcm step 0 1
einn inn vcm step 0 -1

.control
set num_threads=1
save sump sumn o1p o1n i(einp) i(einn)
tran 0.5n 22u 0 1n uic
linearize
let vs = v(sump) - v(sumn)
let out = v(o1p) - v(o1n)
* half the difference of the currents into the summing nodes, for C1
let current = (i(einn) - i(einp))/2
wrdata ota1.dat vs out current
.endc
.end
