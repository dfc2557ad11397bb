DOBEX int2 pairs: the two halves of each resistor and capacitor pair of the second integrator
* DAC2 and reset switches off, OTA2 biased, outputs and sense pins held at VCM so that they are AC grounds

.param step = 0.1

.subckt held i1p i1n s2p s2n c2p c2n vdd vcm vrefp vrefn
ibias ib2 0 10u
xint2 i1p i1n vcm vrefp vrefn ib2 0 vdd 0 vdd 0 vdd o2p o2n c2p c2n senp senn vdd 0 int2
vs2p xint2.s2p s2p 0
vs2n xint2.s2n s2n 0
vo2p o2p vcm 0
vo2n o2n vcm 0
vsenp senp vcm 0
vsenn senn vcm 0
.ends

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* resistors: step on both inputs, current into both DAC2 resistor feet
xr ri1p ri1n rs2p rs2n rc2p rc2n vdd vcm vrefp vrefn held
vri1p ri1p 0 {vcm + step}
vri1n ri1n 0 {vcm + step}
vrs2p rs2p 0 {vcm}
vrs2n rs2n 0 {vcm}
vrc2p rc2p 0 {vcm}
vrc2n rc2n 0 {vcm}
ifa 0 xr.xint2.fa 1u
ifb 0 xr.xint2.fb 1u

* capacitors: one node driven at a time, the rest at AC ground
xp pi1p pi1n ps2p ps2n pc2p pc2n vdd vcm vrefp vrefn held
vpi1p pi1p 0 {vcm}
vpi1n pi1n 0 {vcm}
vps2p ps2p 0 dc {vcm} ac 1
vps2n ps2n 0 {vcm}
vpc2p pc2p 0 {vcm}
vpc2n pc2n 0 {vcm}
xn ni1p ni1n ns2p ns2n nc2p nc2n vdd vcm vrefp vrefn held
vni1p ni1p 0 {vcm}
vni1n ni1n 0 {vcm}
vns2p ns2p 0 {vcm}
vns2n ns2n 0 dc {vcm} ac 1
vnc2p nc2p 0 {vcm}
vnc2n nc2n 0 {vcm}
xbp bi1p bi1n bs2p bs2n bc2p bc2n vdd vcm vrefp vrefn held
vbi1p bi1p 0 {vcm}
vbi1n bi1n 0 {vcm}
vbs2p bs2p 0 {vcm}
vbs2n bs2n 0 {vcm}
vbc2p bc2p 0 {vcm}
vbc2n bc2n 0 dc {vcm} ac 1
xbn ci1p ci1n cs2p cs2n cc2p cc2n vdd vcm vrefp vrefn held
vci1p ci1p 0 {vcm}
vci1n ci1n 0 {vcm}
vcs2p cs2p 0 {vcm}
vcs2n cs2n 0 {vcm}
vcc2p cc2p 0 dc {vcm} ac 1
vcc2n cc2n 0 {vcm}

.control
set num_threads=1
op
let r2_p = (v(ri1p) - v(rs2p))/-i(vri1p)
let r2_n = (v(ri1n) - v(rs2n))/-i(vri1n)
let rd2_a = (v(xr.xint2.fa) - v(rs2p))/1e-6
let rd2_b = (v(xr.xint2.fb) - v(rs2n))/1e-6
echo "r2 $&r2_p $&r2_n" > pairs.dat
echo "rd2 $&rd2_a $&rd2_b" >> pairs.dat

ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
* a summing node's own capacitance, C2 across from it to its plate, and the plate's own
let cs2_p = imag(-i(vps2p))/w
let cs2_n = imag(-i(vns2n))/w
let c2_a = imag(i(vpc2n))/w
let c2_b = imag(i(vnc2p))/w
let cplate_a = imag(-i(vbc2n))/w
let cplate_b = imag(-i(vcc2p))/w
echo "s2 $&cs2_p $&cs2_n" >> pairs.dat
echo "c2 $&c2_a $&c2_b" >> pairs.dat
echo "c2_plate $&cplate_a $&cplate_b" >> pairs.dat
.endc
.end
