* DOBEX agree: DC levels held in turn after one start from EN, for the model comparison
* Included by scripts/agree.py after the corner's header, the cells, the top level and the
* schedule's parameters (level1 to level3, and step2, step3 and record in clocks).
.param test_v = 0

* Each step falls half a period before the clock edge that starts its level, so that the last
* counted decision of the level before sees none of it. Full scale is 0.8 V a side.
.param edge2 = {(step2 - 0.5)*tclk}
.param edge3 = {(step3 - 0.5)*tclk}
vinp inp_src 0 pwl(0 {vcm + 0.4*level1} {edge2} {vcm + 0.4*level1} {edge2 + 100p} {vcm + 0.4*level2}
+ {edge3} {vcm + 0.4*level2} {edge3 + 100p} {vcm + 0.4*level3})
vinn inn_src 0 pwl(0 {vcm - 0.4*level1} {edge2} {vcm - 0.4*level1} {edge2 + 100p} {vcm - 0.4*level2}
+ {edge3} {vcm - 0.4*level2} {edge3 + 100p} {vcm - 0.4*level3})
.csparam tstop = {(record + 0.5)*tclk}

.control
set num_threads=1
* the test logic's bridges would lower trtol to 1; keep the bench's own step control
set xtrtol=7
save bs inp_src inn_src
tran 1n $&tstop uic
linearize
wrdata bs.dat v(bs) v(inp_src) v(inn_src)
.endc
