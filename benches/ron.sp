DOBEX ron: discharge switch against R_DAC, SCR time constant, test switch against Rin/2
.include $ROOT/spice/dobex.spice
.include $ROOT/benches/modulator.inc

* test mode with 0.2 V differential left on the pins
.param test_v = {vdd}
vinp inp_src 0 {vcm + 0.1}
vinn inn_src 0 {vcm - 0.1}

.control
set num_threads=1
save xdut.p2 xdut.xcore.ca xdut.xcore.ra xdut.xcore.rb xdut.sump xdut.sumn xdut.xcore.midp xdut.xcore.midn inp inn vcm
tran 0.05n 1.2u 0 0.05n uic
let half = 0.5*v(xdut.p2)[0] + 0.5*vecmax(v(xdut.p2))
let vsw = v(xdut.xcore.ca) - v(xdut.xcore.ra)
let vres = v(xdut.xcore.ra) - v(xdut.sump)
* the pulse's time constant from both R_DAC, so that a common-mode step of the summing
* nodes or of the switches' charge does not bend the exponential
let vpulse = vres - (v(xdut.xcore.rb) - v(xdut.sumn))
let ratio = vsw/vres

* the first four phi2 pulses after 1 us, the loop running by then at every corner; a pulse
* from VREFP turns its switch on later than one from VREFN, so both polarities must be seen
let ron_pct = 0
let tau_ns = 0
let w_ns = 1e3
let polarities = 0
let pulse = 1
while pulse <= 4
  meas tran t2r when v(xdut.p2)=half rise=$&pulse td=1u
  meas tran t2f when v(xdut.p2)=half fall=$&pulse td=1u
  let t1 = t2r + 1n
  let t2 = t2r + 3n
  let t3 = t2r + 6n
  meas tran r1 find ratio at=t1
  meas tran r2 find ratio at=t2
  meas tran r3 find ratio at=t3
  meas tran p1 find vpulse at=t1
  meas tran p3 find vpulse at=t3
  let worst = 100*r1
  if r2*100 > worst
    let worst = 100*r2
  end
  if r3*100 > worst
    let worst = 100*r3
  end
  if worst > ron_pct
    let ron_pct = worst
  end
  let tau_pulse = 1e9*(t3 - t1)/ln(p1/p3)
  if tau_pulse > tau_ns
    let tau_ns = tau_pulse
  end
  if 1e9*(t2f - t2r) < w_ns
    let w_ns = 1e9*(t2f - t2r)
  end
  if p1 > 0
    let polarities = polarities + 1
  else
    let polarities = polarities + 10
  end
  let pulse = pulse + 1
end
let w_over_tau = w_ns/tau_ns

* a run that saw one polarity only has not measured the worst switch
if polarities % 10 = 0
  let ron_pct = 1e3
end
if polarities < 10
  let ron_pct = 1e3
end

* test switch, from the mid-point and the outer half
meas tran vmid find v(xdut.xcore.midp) at=1.1u
meas tran vin find v(inp) at=1.1u
meas tran vref find v(vcm) at=1.1u
let test_ratio = (vmid - vref)/(vin - vmid)
let test_ron_pct = 100*test_ratio
echo "ron_pct = $&ron_pct"
echo "w_ns = $&w_ns"
echo "tau_ns = $&tau_ns"
echo "w_over_tau = $&w_over_tau"
echo "test_ron_pct = $&test_ron_pct"
.endc
.end
