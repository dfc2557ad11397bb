DOBEX pairs: the two halves of each resistor and capacitor pair of the core
* DAC held in its phi1 state (discharge switches open), reset and test switches off,
* OTA1 biased, every loop-break port held at VCM so that it is an AC ground

.param step = 0.1

.subckt held inp inn sump sumn c1p c1n vdd vcm vrefp vrefn
ibias ib1 0 10u
xcore inp inn 0 vcm vrefp vrefn ib1 0 vdd vdd 0 0 0 vdd vdd 0 o1p o1n c1p c1n senp senn vdd 0 sump sumn core
vo1p o1p vcm 0
vo1n o1n vcm 0
vsenp senp vcm 0
vsenn senn vcm 0
.ends

* DAC capacitors: every charge and discharge switch open, each plate driven on its own
.subckt opened vdd vcm vrefp vrefn
ibias ib1 0 10u
xcore vcm vcm 0 vcm vrefp vrefn ib1 0 vdd vdd 0 0 0 vdd 0 vdd vcm vcm vcm vcm vcm vcm vdd 0 vcm vcm core
.ends

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* resistors: step on both inputs, current into both R_DAC feet
xr rinp rinn rsump rsumn rc1p rc1n vdd vcm vrefp vrefn held
vrinp rinp 0 {vcm + step}
vrinn rinn 0 {vcm + step}
vrsump rsump 0 {vcm}
vrsumn rsumn 0 {vcm}
vrc1p rc1p 0 {vcm}
vrc1n rc1n 0 {vcm}
ira 0 xr.xcore.ra 10u
irb 0 xr.xcore.rb 10u

* capacitors: one node driven at a time, the rest at AC ground
xp pinp pinn psump psumn pc1p pc1n vdd vcm vrefp vrefn held
vpinp pinp 0 {vcm}
vpinn pinn 0 {vcm}
vpsump psump 0 dc {vcm} ac 1
vpsumn psumn 0 {vcm}
vpc1p pc1p 0 {vcm}
vpc1n pc1n 0 {vcm}
xn ninp ninn nsump nsumn nc1p nc1n vdd vcm vrefp vrefn held
vninp ninp 0 {vcm}
vninn ninn 0 {vcm}
vnsump nsump 0 {vcm}
vnsumn nsumn 0 dc {vcm} ac 1
vnc1p nc1p 0 {vcm}
vnc1n nc1n 0 {vcm}
xbp binp binn bsump bsumn bc1p bc1n vdd vcm vrefp vrefn held
vbinp binp 0 {vcm}
vbinn binn 0 {vcm}
vbsump bsump 0 {vcm}
vbsumn bsumn 0 {vcm}
vbc1p bc1p 0 {vcm}
vbc1n bc1n 0 dc {vcm} ac 1
xbn cinp cinn csump csumn cc1p cc1n vdd vcm vrefp vrefn held
vcinp cinp 0 {vcm}
vcinn cinn 0 {vcm}
vcsump csump 0 {vcm}
vcsumn csumn 0 {vcm}
vcc1p cc1p 0 dc {vcm} ac 1
vcc1n cc1n 0 {vcm}
xda vdd vcm vrefp vrefn opened
vdaa xda.xcore.ca 0 dc {vcm} ac 1
vdab xda.xcore.cb 0 {vcm}
xdb vdd vcm vrefp vrefn opened
vdba xdb.xcore.ca 0 {vcm}
vdbb xdb.xcore.cb 0 dc {vcm} ac 1

.control
set num_threads=1
op
let rin_p = (v(rinp) - v(rsump))/-i(vrinp)
let rin_n = (v(rinn) - v(rsumn))/-i(vrinn)
let rout_p = (v(rinp) - v(xr.xcore.midp))/-i(vrinp)
let rout_n = (v(rinn) - v(xr.xcore.midn))/-i(vrinn)
let rinner_p = (v(xr.xcore.midp) - v(rsump))/-i(vrinp)
let rinner_n = (v(xr.xcore.midn) - v(rsumn))/-i(vrinn)
let rdac_a = (v(xr.xcore.ra) - v(rsump))/10e-6
let rdac_b = (v(xr.xcore.rb) - v(rsumn))/10e-6
echo "rin $&rin_p $&rin_n" > pairs.dat
echo "rin_outer $&rout_p $&rout_n" >> pairs.dat
echo "rin_inner $&rinner_p $&rinner_n" >> pairs.dat
echo "rdac $&rdac_a $&rdac_b" >> pairs.dat

ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
* a plate's own capacitance, and C1 across from each summing node to its plate
let csum_p = imag(-i(vpsump))/w
let csum_n = imag(-i(vnsumn))/w
let c1_a = imag(i(vpc1n))/w
let c1_b = imag(i(vnc1p))/w
let cplate_a = imag(-i(vbc1n))/w
let cplate_b = imag(-i(vcc1p))/w
echo "sum $&csum_p $&csum_n" >> pairs.dat
echo "c1 $&c1_a $&c1_b" >> pairs.dat
let cdac_a = imag(-i(vdaa))/w
let cdac_b = imag(-i(vdbb))/w
echo "c1_plate $&cplate_a $&cplate_b" >> pairs.dat
echo "cdac $&cdac_a $&cdac_b" >> pairs.dat
.endc
.end
