DOBEX charge: SCR DAC charge into held summing nodes for alternating decisions
* The summing nodes, OTA1 outputs and C1 plates are held at VCM, so the charge of each clock can be
* read from the holding sources. The mean differential charge over pairs of opposite decisions,
* against half their difference, is the offset that the DAC gives the modulator.

.param tclk = {1/38.4meg}
.param tedge = 100p
.param tstart = 5n
.param ten = {tstart + 1.6*tclk}
.csparam vref = {vrefp - vrefn}

xclk clk en ready d db valid run rst rstb ckc p1 p1b p2 p2b q1n q1pb q0n q0pb t1n t1pb t0n t0pb bs vdd 0 clkgen
xcore vcm vcm 0 vcm vrefp vrefn ib1 rst rstb p1 p1b p2 q1n q1pb q0n q0pb o1p o1n c1p c1n senp senn vdd 0 sump sumn core

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ibias ib1 0 10u

* clock and enable
vclk clk_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {ten} 0 {ten + tedge} {vdd})
ren en_src en 1k
vready ready 0 {vdd}

* decisions alternate
vd d_src 0 pulse(0 {vdd} {tstart + 2.5n} {tedge} {tedge} {tclk - tedge} {2*tclk})
vdb db_src 0 pulse({vdd} 0 {tstart + 2.5n} {tedge} {tedge} {tclk - tedge} {2*tclk})
vvalid valid_src 0 pulse(0 {vdd} {tstart + 3n} {tedge} {tedge} {tclk/2 - 3n + 300p} {tclk})
rd d_src d 1k
rdb db_src db 1k
rvalid valid_src valid 1k

* held nodes
vsump sump 0 {vcm}
vsumn sumn 0 {vcm}
vo1p o1p 0 {vcm}
vo1n o1n 0 {vcm}
vc1p c1p 0 {vcm}
vc1n c1n 0 {vcm}
vsenp senp 0 {vcm}
vsenn senn 0 {vcm}

.control
set num_threads=1
save i(vsump) i(vsumn) d
tran 20p 422n 0 50p
let qd = i(vsump) - i(vsumn)

* windows from falling CLK edges, each holding one phi2 pulse and its turn-off
let period = 1/38.4e6
let t0 = 5n + 8.5*period
let t1 = t0 + period
let t2 = t1 + period
let t3 = t0 + 6*period
meas tran q_total integ qd from=t0 to=t3
meas tran q_first integ qd from=t0 to=t1
meas tran q_second integ qd from=t1 to=t2
let charge_mean_fc = 1e15*q_total/6
let charge_step_fc = 1e15*abs(q_first - q_second)/2
let offset_mv = 1e3*vref*charge_mean_fc/charge_step_fc
echo "charge_mean_fc = $&charge_mean_fc"
echo "charge_step_fc = $&charge_step_fc"
echo "offset_mv = $&offset_mv"

* feedback sense: a one must take charge from SUMP, against a zero, as a positive input gives it
meas tran d_first find v(d) at=t0
meas tran d_second find v(d) at=t1
let decision = (d_first - d_second)/abs(d_first - d_second)
let feedback_fc = 1e15*decision*(q_second - q_first)/2
echo "feedback_fc = $&feedback_fc"
.endc
.end
