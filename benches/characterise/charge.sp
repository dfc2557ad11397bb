DOBEX characterisation: SCR DAC charge of each decision after each previous one, into held summing nodes
* The summing nodes, OTA1 outputs, C1 plates and CMFB sense are held, so the charge of every clock
* is read from the holding sources, between ends of phi2 0.2 ns late, so each window holds one pulse
* and its own charging step. After twelve warm-up clocks
* the decisions hold each pair of a decision and the one before it twice. The four cases are the
* summing nodes at VCM, at +20 mV and -20 mV differential with the inputs beside them so that Rin
* carries nothing, and at VCM with 0.1 V differential at the inputs for Rin. Each case starts from
* the zero state, because at ss_cold the operating point fails even through a transient one. The
* slope then settles over about ten clocks, which the warm-up covers, and the script checks that
* every counted clock of the slope runs agrees.
.param tclk = {1/38.4meg}
.param tedge = 100p
.param tstart = 5n
.param ten = {tstart + 1.6*tclk}
.param dm = 0
.param u = 0

xclk clk en ready d db valid run rst rstb ckc p1 p1b p2 p2b q1n q1pb q0n q0pb t1n t1pb t0n t0pb bs vdd 0 clkgen
xcore inp inn 0 vcm vrefp vrefn ib1 rst rstb p1 p1b p2 q1n q1pb q0n q0pb o1p o1n c1p c1n senp senn vdd 0 sump sumn core

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
* OTA1 is left unbiased: with the summing nodes and outputs held it plays no part, and from the
* zero state its inner nodes would settle for microseconds and couple into the held inputs
rib ib1 vdd 1

* clock and enable
vclk clk_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {ten} 0 {ten + tedge} {vdd})
ren en_src en 1k
vready ready 0 {vdd}

* decisions 1 0 five more times, 1 1, then 0 0 0 1 0 1 1 1, by the comparator from 10 mV set half a period
* before each rising edge
xcomp cp cn ckc d db valid vdd 0 comp
vcp cp 0 pwl(
+ 0 {vcm + 5m} 18.021n {vcm + 5m} 18.121n {vcm - 5m} 44.062n {vcm - 5m} 44.162n {vcm + 5m}
+ 70.104n {vcm + 5m} 70.204n {vcm - 5m} 96.146n {vcm - 5m} 96.246n {vcm + 5m}
+ 122.188n {vcm + 5m} 122.287n {vcm - 5m} 148.229n {vcm - 5m} 148.329n {vcm + 5m}
+ 174.271n {vcm + 5m} 174.371n {vcm - 5m} 200.313n {vcm - 5m} 200.413n {vcm + 5m}
+ 226.354n {vcm + 5m} 226.454n {vcm - 5m} 252.396n {vcm - 5m} 252.496n {vcm + 5m}
+ 278.438n {vcm + 5m} 278.538n {vcm + 5m} 304.479n {vcm + 5m} 304.579n {vcm - 5m}
+ 330.521n {vcm - 5m} 330.621n {vcm - 5m} 356.562n {vcm - 5m} 356.663n {vcm - 5m}
+ 382.604n {vcm - 5m} 382.704n {vcm + 5m} 408.646n {vcm + 5m} 408.746n {vcm - 5m}
+ 434.688n {vcm - 5m} 434.788n {vcm + 5m} 460.729n {vcm + 5m} 460.829n {vcm + 5m}
+ 486.771n {vcm + 5m} 486.871n {vcm + 5m})
vcn cn 0 pwl(
+ 0 {vcm - 5m} 18.021n {vcm - 5m} 18.121n {vcm + 5m} 44.062n {vcm + 5m} 44.162n {vcm - 5m}
+ 70.104n {vcm - 5m} 70.204n {vcm + 5m} 96.146n {vcm + 5m} 96.246n {vcm - 5m}
+ 122.188n {vcm - 5m} 122.287n {vcm + 5m} 148.229n {vcm + 5m} 148.329n {vcm - 5m}
+ 174.271n {vcm - 5m} 174.371n {vcm + 5m} 200.313n {vcm + 5m} 200.413n {vcm - 5m}
+ 226.354n {vcm - 5m} 226.454n {vcm + 5m} 252.396n {vcm + 5m} 252.496n {vcm - 5m}
+ 278.438n {vcm - 5m} 278.538n {vcm - 5m} 304.479n {vcm - 5m} 304.579n {vcm + 5m}
+ 330.521n {vcm + 5m} 330.621n {vcm + 5m} 356.562n {vcm + 5m} 356.663n {vcm + 5m}
+ 382.604n {vcm + 5m} 382.704n {vcm - 5m} 408.646n {vcm - 5m} 408.746n {vcm + 5m}
+ 434.688n {vcm + 5m} 434.788n {vcm - 5m} 460.729n {vcm - 5m} 460.829n {vcm - 5m}
+ 486.771n {vcm - 5m} 486.871n {vcm - 5m})

* inputs through the bench's 100 ohm a side
vinp inp_src 0 {vcm + dm/2 + u/2}
vinn inn_src 0 {vcm - dm/2 - u/2}
rinp inp_src inp 100
rinn inn_src inn 100

* held nodes
vsump sump 0 {vcm + dm/2}
vsumn sumn 0 {vcm - dm/2}
vo1p o1p 0 {vcm}
vo1n o1n 0 {vcm}
vc1p c1p 0 {vcm}
vc1n c1n 0 {vcm}
vsenp senp 0 {vcm}
vsenn senn 0 {vcm}

.control
set num_threads=1
save ckc d p2 i(vsump) i(vsumn) xcore.ra xcore.rb sump sumn inp_src inn_src
tran 20p 531.3n 0 100p uic
wrdata base.dat v(ckc) v(d) v(p2) i(vsump) i(vsumn) v(xcore.ra) v(xcore.rb) v(sump) v(sumn) v(inp_src) v(inn_src)
alterparam dm = 20m
reset
tran 20p 531.3n 0 100p uic
wrdata plus.dat v(ckc) v(d) v(p2) i(vsump) i(vsumn) v(xcore.ra) v(xcore.rb) v(sump) v(sumn) v(inp_src) v(inn_src)
alterparam dm = -20m
reset
tran 20p 531.3n 0 100p uic
wrdata minus.dat v(ckc) v(d) v(p2) i(vsump) i(vsumn) v(xcore.ra) v(xcore.rb) v(sump) v(sumn) v(inp_src) v(inn_src)
alterparam dm = 0
alterparam u = 0.1
reset
tran 20p 531.3n 0 100p uic
wrdata input.dat v(ckc) v(d) v(p2) i(vsump) i(vsumn) v(xcore.ra) v(xcore.rb) v(sump) v(sumn) v(inp_src) v(inn_src)
.endc
.end
