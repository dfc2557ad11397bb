* DOBEX agree: DC input of {level} times full scale, for the model comparison
* Included by scripts/agree.py after the corner's header, the cells and the top level.
.param test_v = 0

* full scale is 0.8 V a side of the differential input
vinp inp_src 0 {vcm + 0.4*level}
vinn inn_src 0 {vcm - 0.4*level}

.control
set num_threads=1
save bs
tran 1n 8.7u uic
linearize
wrdata bs.dat v(bs)
.endc
