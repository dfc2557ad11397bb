DOBEX comparator decision, hold, kickback and power

.param tper=26.04n tfirst=2n vdiff=1m

xdut inp inn ckc d db valid vdd 0 comp
vdd vdd 0 {vdd}
vclock clocksrc 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {tper/2-100p} {tper})
rclock clocksrc ckc 50

* input alternates -1, +1, -1 ... mV, changing in the middle of the CKC-low phase
vinp srcp 0 pulse({vcm-vdiff/2} {vcm+vdiff/2} {tfirst+0.75*tper} 100p 100p {tper-100p} {2*tper})
vinn srcn 0 pulse({vcm+vdiff/2} {vcm-vdiff/2} {tfirst+0.75*tper} 100p 100p {tper-100p} {2*tper})
rinp srcp inp 2k
rinn srcn inn 2k
cinp inp 0 50f
cinn inn 0 50f

cd d 0 20f
cdb db 0 20f
cvalid valid 0 20f

.tran 5p {tfirst+8*tper}

.control
set num_threads=1
run
let n = length(time) - 1
let vsupply = v(vdd)[n]
let half = vsupply / 2
let period = 26.04e-9
let first = 2e-9
* the first decision only sets the latch; edges 2 to 7 are measured
let t_decide_ns = 0
let d_held = 1
foreach k 2 3 4 5 6 7
  let edge = first + ($k - 1) * period
  let search = edge - 0.1e-9
  meas tran tdk trig v(ckc) val=$&half rise=$k targ v(d) val=$&half cross=1 td=$&search
  meas tran tbk trig v(ckc) val=$&half rise=$k targ v(db) val=$&half cross=1 td=$&search
  meas tran tvk trig v(ckc) val=$&half rise=$k targ v(valid) val=$&half rise=1 td=$&search
  let worst = tdk
  if tbk > worst
    let worst = tbk
  end
  if tvk > worst
    let worst = tvk
  end
  if worst*1e9 > t_decide_ns
    let t_decide_ns = worst * 1e9
  end
  * D must hold from the CKC fall to the next CKC rise
  let window = (time gt edge + period/2) * (time lt edge + period)
  let expected = ($k + 1) % 2
  if expected > 0.5
    let low = vecmin(v(d)*window + vsupply*(1 - window))
    if low < 0.9*vsupply
      let d_held = 0
    end
  else
    let high = vecmax(v(d)*window)
    if high > 0.1*vsupply
      let d_held = 0
    end
  end
end
let settled = time gt first + period
let kick_p = vecmax(abs(v(inp) - v(srcp)) * settled)
let kick_n = vecmax(abs(v(inn) - v(srcn)) * settled)
let kickback_mv = kick_p * 1e3
if kick_n > kick_p
  let kickback_mv = kick_n * 1e3
end
let kick_diff_mv = vecmax(abs((v(inp) - v(srcp)) - (v(inn) - v(srcn))) * settled) * 1e3
meas tran isupply avg i(vdd) from=28.04e-9 to=184.28e-9
let power_uw = -isupply * vsupply * 1e6
echo "t_decide_ns = $&t_decide_ns"
echo "d_held = $&d_held"
echo "kickback_mv = $&kickback_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "power_uw = $&power_uw"
.endc
.end
