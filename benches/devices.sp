DOBEX devices: threshold and moderate-inversion gate-source voltage of the LV devices
* constant-current threshold at 100 nA W/L, gate-source voltage at 1 uA W/L, |VDS| = 0.3 V

vdd vdd 0 {vdd}
vgn gn 0 0
vdn dn 0 0.3
xn13 dn gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
vdn5 dn5 0 0.3
xn50 dn5 gn 0 0 sg13_lv_nmos w=10u l=0.5u ng=1
egp gp 0 gn 0 -1
vdp dp 0 -0.3
xp13 dp gp 0 0 sg13_lv_pmos w=10u l=0.13u ng=1
vdp5 dp5 0 -0.3
xp50 dp5 gp 0 0 sg13_lv_pmos w=10u l=0.5u ng=1

.control
set num_threads=1
dc vgn 0 1 2m
let in13 = -i(vdn)
let in50 = -i(vdn5)
let ip13 = i(vdp)
let ip50 = i(vdp5)
meas dc vt_n013 find v(gn) when in13=7.692e-6
meas dc vt_n050 find v(gn) when in50=2e-6
meas dc vgs_n013 find v(gn) when in13=76.92e-6
meas dc vgs_n050 find v(gn) when in50=20e-6
let vgp_abs = -v(gp)
meas dc vt_p013 find vgp_abs when ip13=7.692e-6
meas dc vt_p050 find vgp_abs when ip50=2e-6
meas dc vgs_p013 find vgp_abs when ip13=76.92e-6
meas dc vgs_p050 find vgp_abs when ip50=20e-6
.endc
.end
