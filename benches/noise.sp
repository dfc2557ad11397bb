DOBEX noise: input-referred noise of the front end, .noise estimate with the DAC as a resistor
.include $ROOT/spice/dobex.spice
* OTA1's own schematic for its white floor, since the drawn core arrives flat
.include $ROOT/build/spice/ota1.spice

* Estimate, not a measurement of the clocked circuit: ngspice has no periodic noise, so each
* half of the SCR DAC is replaced by its conductance C_DAC fs from its summing node to VCM, whose
* thermal noise equals its two kT/C events a clock in band. C_DAC a side is read from a copy of
* the core's capacitor at the corner (408 fF at tt) before the resistors are set.
* The OTA1 white floor that C_DAC samples and folds into the band (3.4 times its power) is added
* afterwards.

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* front end: bias, core with its DAC held in the phi1 state, second integrator as load
xbias vdd ib1 ib2 ready vdd 0 bias
xcore inp inn 0 vcm vrefp vrefn ib1 0 vdd vdd 0 0 0 vdd vdd 0 o1p o1n o1p o1n o1p o1n vdd 0 sump sumn core
xload o1p o1n vcm vrefp vrefn ib2 0 vdd 0 vdd 0 vdd o2p o2n o2p o2n o2p o2n vdd 0 int2
* nominal value, set again from the measured C_DAC before the noise runs
rdacp sump vcm {1/(408f*38.4meg)}
rdacn sumn vcm {1/(408f*38.4meg)}

* copy of one side of the core's C_DAC
xcdac cdac 0 cap_cmim w=16.45u l=16.45u
vcdac cdac 0 dc 0 ac 1

* differential source through 100 ohm a side
vin srcp srcn dc 0 ac 1
rtie srcn vcm 1
rsrcp srcp inp 100
rsrcn srcn inn 100

* OTA1 alone for its white floor, noiseless network around it, fed by a bias cell of its own
xota gp gn ap an ap an vcm ibw vdd 0 ota1
xbiasw vdd ibw vdd readyw vdd 0 bias
rgp vcm gp 100k noisy=0
rfbp gp an 100k noisy=0
rgn vcm gn_s 100k noisy=0
rfbn gn_s ap 100k noisy=0
vwhite gn gn_s dc 0 ac 1

.control
set num_threads=1

* DAC conductance at the corner's C_DAC
ac lin 1 1meg 1meg
let c_dac = -imag(i(vcdac))/(2*pi*frequency)
let r_dac = 1/(c_dac*38.4e6)
let c_dac_ff = 1e15*c_dac
echo "c_dac_ff = $&c_dac_ff"
alter rdacp = $&r_dac
alter rdacn = $&r_dac

* operating point printed, because at ss_cold ngspice reaches it only through its transient fallback
op
let ota1_cm_mv = 1e3*((v(o1p) + v(o1n))/2 - v(vcm))
let ota1_dm_mv = 1e3*(v(o1p) - v(o1n))
let ota2_cm_mv = 1e3*((v(o2p) + v(o2n))/2 - v(vcm))
let ota2_dm_mv = 1e3*(v(o2p) - v(o2n))
echo "ota1_cm_mv = $&ota1_cm_mv"
echo "ota1_dm_mv = $&ota1_dm_mv"
echo "ota2_cm_mv = $&ota2_cm_mv"
echo "ota2_dm_mv = $&ota2_dm_mv"

noise v(o1p,o1n) vin dec 50 1k 192k
setplot noise1
let npts = length(frequency)
let flow = frequency[0,npts-2]
let fhigh = frequency[1,npts-1]
let plow = inoise_spectrum[0,npts-2]^2
let phigh = inoise_spectrum[1,npts-1]^2
let area = mean(0.5*(plow+phigh)*(fhigh-flow))*(npts-1)
let vn_static = sqrt(area/(frequency[npts-1]-frequency[0]))
noise v(ap,an) vwhite lin 5 8meg 12meg
setplot noise3
let vn_white = mean(inoise_spectrum)
let vn_avg = sqrt(noise1.vn_static^2 + 3.4*vn_white^2)
let vn_static_nv = 1e9*noise1.vn_static
let vn_white_nv = 1e9*vn_white
let vn_avg_nv = 1e9*vn_avg
echo "vn_static_nv = $&vn_static_nv"
echo "ota1_white_nv = $&vn_white_nv"
echo "vn_avg_nv = $&vn_avg_nv"
.endc
.end
