DOBEX dac2: second integrator's step for each decision, DAC2 switched by the clock generator
* The first integrator's outputs are held at VCM, so R2 carries nothing and x2 moves by the DAC2
* charge of each phi2 pulse alone. A one must lower x2 (O2P - O2N), which is the inner loop's
* negative feedback.

.param tclk = {1/38.4meg}
.param tedge = 100p
.param tstart = 5n
.param ten = {tstart + 1.6*tclk}

xbias en ib1 ib2 ready vdd 0 bias
xclk clk en ready d db valid run rst rstb ckc p1 p1b p2 p2b q1n q1pb q0n q0pb t1n t1pb t0n t0pb bs vdd 0 clkgen
xint vcm vcm vcm vrefp vrefn ib2 rst rstb t1n t1pb t0n t0pb o2p o2n o2p o2n o2p o2n vdd 0 int2
xcomp o2p o2n ckc dc dbc validc vdd 0 comp

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* clock and enable
vclk clk_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {ten} 0 {ten + tedge} {vdd})
ren en_src en 1k

* decisions alternate; the comparator only loads the outputs
vd d_src 0 pulse(0 {vdd} {tstart + 2.5n} {tedge} {tedge} {tclk - tedge} {2*tclk})
vdb db_src 0 pulse({vdd} 0 {tstart + 2.5n} {tedge} {tedge} {tclk - tedge} {2*tclk})
vvalid valid_src 0 pulse(0 {vdd} {tstart + 3n} {tedge} {tedge} {tclk/2 - 3n + 300p} {tclk})
rd d_src d 1k
rdb db_src db 1k
rvalid valid_src valid 1k
cdc dc 0 20f
cdbc dbc 0 20f
cvalidc validc 0 20f

.control
set num_threads=1
save o2p o2n d
tran 20p 600n 0 50p
let x2 = v(o2p) - v(o2n)

* x2 read 1 ns before falling CLK edges, so that each step holds one phi2 pulse. RUN rises at clocks 6 to 9
* over the corners, and the windows start well after it.
let period = 1/38.4e6
let t0 = 5n + 20.5*period - 1n
let t1 = t0 + period
let t2 = t1 + period
meas tran x2_0 find x2 at=t0
meas tran x2_1 find x2 at=t1
meas tran x2_2 find x2 at=t2
meas tran d_first find v(d) at=t0
meas tran d_second find v(d) at=t1
let decision = (d_first - d_second)/abs(d_first - d_second)
let step_first = x2_1 - x2_0
let step_second = x2_2 - x2_1
let feedback_mv = 1e3*decision*(step_second - step_first)/2
echo "feedback_mv = $&feedback_mv"
.endc
.end
