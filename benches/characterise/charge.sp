DOBEX characterisation: SCR DAC charge of each decision after each previous one, into held summing nodes
* The summing nodes, OTA1 outputs, C1 plates and CMFB sense are held, so the charge of every clock
* is read from the holding sources, between ends of phi2 0.2 ns late, so each window holds one pulse
* and its own charging step. After twelve warm-up clocks
* the decisions hold each pair of a decision and the one before it twice. The four cases are the
* summing nodes at VCM, at +20 mV and -20 mV differential with the inputs beside them so that Rin
* carries nothing, and at VCM with 0.1 V differential at the inputs for Rin. Each case starts from
* the zero state, because at ss_cold the operating point fails even through a transient one. The
* slope then settles over about ten clocks, which the warm-up covers, and the script checks that
* every counted clock of the slope runs agrees. The comparator decides from 10 mV in those four
* cases; the base case runs again with 1, 100 and 400 mV at its input, because a decision's charge
* grows with the comparator's overdrive, which sets when D arrives in the period.
.param tclk = {1/38.4meg}
.param tedge = 100p
.param tstart = 5n
.param ten = {tstart + 1.6*tclk}
.param dm = 0
.param u = 0
* comparator input, differential: 10 mV for the four cases, then 1, 100 and 400 mV on the base case
.param vcmp = 10m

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

* decisions 1 0 five more times, 1 1, then 0 0 0 1 0 1 1 1, by the comparator from vcmp set half a period
* before each rising edge
xcomp cp cn ckc d db valid vdd 0 comp
vcp cp 0 pwl(
+ 0 {vcm + vcmp/2} 18.021n {vcm + vcmp/2} 18.121n {vcm - vcmp/2} 44.062n {vcm - vcmp/2} 44.162n {vcm + vcmp/2}
+ 70.104n {vcm + vcmp/2} 70.204n {vcm - vcmp/2} 96.146n {vcm - vcmp/2} 96.246n {vcm + vcmp/2}
+ 122.188n {vcm + vcmp/2} 122.287n {vcm - vcmp/2} 148.229n {vcm - vcmp/2} 148.329n {vcm + vcmp/2}
+ 174.271n {vcm + vcmp/2} 174.371n {vcm - vcmp/2} 200.313n {vcm - vcmp/2} 200.413n {vcm + vcmp/2}
+ 226.354n {vcm + vcmp/2} 226.454n {vcm - vcmp/2} 252.396n {vcm - vcmp/2} 252.496n {vcm + vcmp/2}
+ 278.438n {vcm + vcmp/2} 278.538n {vcm + vcmp/2} 304.479n {vcm + vcmp/2} 304.579n {vcm - vcmp/2}
+ 330.521n {vcm - vcmp/2} 330.621n {vcm - vcmp/2} 356.562n {vcm - vcmp/2} 356.663n {vcm - vcmp/2}
+ 382.604n {vcm - vcmp/2} 382.704n {vcm + vcmp/2} 408.646n {vcm + vcmp/2} 408.746n {vcm - vcmp/2}
+ 434.688n {vcm - vcmp/2} 434.788n {vcm + vcmp/2} 460.729n {vcm + vcmp/2} 460.829n {vcm + vcmp/2}
+ 486.771n {vcm + vcmp/2} 486.871n {vcm + vcmp/2})
vcn cn 0 pwl(
+ 0 {vcm - vcmp/2} 18.021n {vcm - vcmp/2} 18.121n {vcm + vcmp/2} 44.062n {vcm + vcmp/2} 44.162n {vcm - vcmp/2}
+ 70.104n {vcm - vcmp/2} 70.204n {vcm + vcmp/2} 96.146n {vcm + vcmp/2} 96.246n {vcm - vcmp/2}
+ 122.188n {vcm - vcmp/2} 122.287n {vcm + vcmp/2} 148.229n {vcm + vcmp/2} 148.329n {vcm - vcmp/2}
+ 174.271n {vcm - vcmp/2} 174.371n {vcm + vcmp/2} 200.313n {vcm + vcmp/2} 200.413n {vcm - vcmp/2}
+ 226.354n {vcm - vcmp/2} 226.454n {vcm + vcmp/2} 252.396n {vcm + vcmp/2} 252.496n {vcm - vcmp/2}
+ 278.438n {vcm - vcmp/2} 278.538n {vcm - vcmp/2} 304.479n {vcm - vcmp/2} 304.579n {vcm + vcmp/2}
+ 330.521n {vcm + vcmp/2} 330.621n {vcm + vcmp/2} 356.562n {vcm + vcmp/2} 356.663n {vcm + vcmp/2}
+ 382.604n {vcm + vcmp/2} 382.704n {vcm - vcmp/2} 408.646n {vcm - vcmp/2} 408.746n {vcm + vcmp/2}
+ 434.688n {vcm + vcmp/2} 434.788n {vcm - vcmp/2} 460.729n {vcm - vcmp/2} 460.829n {vcm - vcmp/2}
+ 486.771n {vcm - vcmp/2} 486.871n {vcm - vcmp/2})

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
alterparam vcmp = 1m
reset
tran 20p 531.3n 0 100p uic
wrdata od1.dat v(ckc) v(d) v(p2) i(vsump) i(vsumn) v(xcore.ra) v(xcore.rb) v(sump) v(sumn) v(inp_src) v(inn_src)
alterparam vcmp = 100m
reset
tran 20p 531.3n 0 100p uic
wrdata od100.dat v(ckc) v(d) v(p2) i(vsump) i(vsumn) v(xcore.ra) v(xcore.rb) v(sump) v(sumn) v(inp_src) v(inn_src)
alterparam vcmp = 400m
reset
tran 20p 531.3n 0 100p uic
wrdata od400.dat v(ckc) v(d) v(p2) i(vsump) i(vsumn) v(xcore.ra) v(xcore.rb) v(sump) v(sumn) v(inp_src) v(inn_src)
alterparam vcmp = 10m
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
