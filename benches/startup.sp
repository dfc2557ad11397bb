DOBEX bias start-up and currents


* EN rises at 0.5 us with VDD up
vdd1 vdd1 0 {vdd}
ven en1 0 pulse(0 {vdd} 0.5u 100p 100p 20u 40u)
xbias1 en1 ib1a ib2a ready1 vdd1 0 bias
vm1 load1 ib1a 0
xload1 load1 load1 vdd1 vdd1 sg13_lv_pmos w=4u l=1u ng=1 m=1
vm2 load2 ib2a 0
xload2 load2 load2 vdd1 vdd1 sg13_lv_pmos w=4u l=1u ng=1 m=1
cready1 ready1 0 20f

* VDD ramps from 0 over 0.5 to 1.5 us with EN tied to VDD
vdd2 vdd2 0 pwl(0 0 0.5u 0 1.5u {vdd})
xbias2 vdd2 ib1b ib2b ready2 vdd2 0 bias
vm3 load3 ib1b 0
xload3 load3 load3 vdd2 vdd2 sg13_lv_pmos w=4u l=1u ng=1 m=1
vm4 load4 ib2b 0
xload4 load4 load4 vdd2 vdd2 sg13_lv_pmos w=4u l=1u ng=1 m=1
cready2 ready2 0 20f

.tran 1n 6u

.control
set num_threads=1
run
* final values and the last excursion outside 1 %
let n = length(time) - 1
let ien = i(vm1)
let iramp = i(vm3)
let fen = ien[n]
let framp = iramp[n]
let outen = (abs(ien - fen) gt 0.01*fen) * time
let outramp = (abs(iramp - framp) gt 0.01*framp) * time
let t_en_us = (vecmax(outen) - 0.5u) * 1e6
* the ramp case counts from the end of the ramp, when VDD has reached its value; the time
* from the ramp's start is printed too, since it holds the bench's own 1 us of ramp
let t_ramp_us = (vecmax(outramp) - 0.5u) * 1e6
let t_vdd_us = (vecmax(outramp) - 1.5u) * 1e6
if t_vdd_us < 0
  let t_vdd_us = 0
end
let t_start_us = t_en_us
if t_vdd_us > t_en_us
  let t_start_us = t_vdd_us
end
let ib1_ua = fen * 1e6
let ib2_ua = i(vm2)[n] * 1e6
let i_total_ua = -i(vdd1)[n] * 1e6
* supply current with EN low, just before EN rises
let before = (time lt 0.49u) * (time gt 0.3u)
let i_off_ua = vecmax(abs(i(vdd1)) * before) * 1e6
let half = v(vdd1)[n] / 2
meas tran tready when v(ready1)=$&half rise=1
let t_ready_us = (tready - 0.5u) * 1e6
echo "t_start_us = $&t_start_us"
echo "t_en_us = $&t_en_us"
echo "t_vdd_us = $&t_vdd_us"
echo "t_ramp_us = $&t_ramp_us"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "i_total_ua = $&i_total_ua"
echo "i_off_ua = $&i_off_ua"
echo "t_ready_us = $&t_ready_us"
.endc
.end
