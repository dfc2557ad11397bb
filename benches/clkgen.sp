DOBEX clkgen bench


.param tclk={1/38.4e6}
.param tedge=100p
.param tstart=5n
.param ten={tstart+2.6*tclk}
.param tdis={tstart+10.3*tclk}
.param tcyc={tstart+6*tclk+3n}
.param tone={tstart+6*tclk}
.param tzero={tstart+8*tclk}
.param tpwr={tstart+5*tclk}
.param tstop={tstart+11*tclk}

xdut clk en ready d db valid run rst rstb ckc p1 p1b p2 p2b q1n q1pb q0n q0pb t1n t1pb t0n t0pb bs vdd 0 clkgen
vsupply vdd 0 {vdd}

* clock and enable
vclk clk_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd} {tdis} {vdd} {tdis+tedge} 0)
ren en_src en 1k
vready ready_src 0 {vdd}
rready ready_src ready 1k

* comparator stand-in
* Decisions repeat 1, 1, 0 so that both held and toggling bits reach the gates.
vd d_src 0 pulse(0 {vdd} {tstart+2.5n} {tedge} {tedge} {2*tclk-tedge} {3*tclk})
vdb db_src 0 pulse({vdd} 0 {tstart+2.5n} {tedge} {tedge} {2*tclk-tedge} {3*tclk})
vvalid valid_src 0 pulse(0 {vdd} {tstart+3n} {tedge} {tedge} {tclk/2-3n+300p} {tclk})
rd d_src d 1k
rdb db_src db 1k
rvalid valid_src valid 1k

* loads
crun run 0 40f
crst rst 0 40f
crstb rstb 0 40f
cckc ckc 0 30f
cp1 p1 0 50f
cp1b p1b 0 50f
cp2 p2 0 50f
cp2b p2b 0 50f
cq1n q1n 0 15f
cq1pb q1pb 0 15f
cq0n q0n 0 15f
cq0pb q0pb 0 15f
ct1n t1n 0 15f
ct1pb t1pb 0 15f
ct0n t0n 0 15f
ct0pb t0pb 0 15f
cbs bs 0 100f

* gate overlap monitor
* Largest voltage two switch gates reach together while both are on: either gate set against the
* other phase, or the two polarities of one set against each other.
bq2 qp2 0 v=max(max(min(v(p2),v(q1n)),min(v(p2),v(q0n))),max(min(v(p2),v(vdd)-v(q1pb)),min(v(p2),v(vdd)-v(q0pb))))
bt1 tp1 0 v=max(max(min(v(p1),v(t1n)),min(v(p1),v(t0n))),max(min(v(p1),v(vdd)-v(t1pb)),min(v(p1),v(vdd)-v(t0pb))))
bqq qq 0 v=max(min(v(q1n),v(q0n)),min(v(vdd)-v(q1pb),v(vdd)-v(q0pb)))
btt tt 0 v=max(min(v(t1n),v(t0n)),min(v(vdd)-v(t1pb),v(vdd)-v(t0pb)))
bov overlap 0 v=max(max(v(qp2),v(tp1)),max(v(qq),v(tt)))
rqp2 qp2 0 1g
rtp1 tp1 0 1g
rqq qq 0 1g
rtt tt 0 1g
rov overlap 0 1g

.save v(clk) v(en) v(run) v(rst) v(rstb) v(ckc) v(p1) v(p1b) v(p2) v(p2b) v(q1n) v(q1pb) v(q0n) v(q0pb)
+ v(t1n) v(t1pb) v(t0n) v(t0pb) v(bs) v(d) v(overlap) i(vsupply)
.tran 20p {tstop}

* non-overlap and phase widths in one settled cycle
.meas tran gap12 trig v(p1) val={vdd/2} fall=1 td={tcyc} targ v(p2) val={vdd/2} rise=1 td={tcyc}
.meas tran gap21 trig v(p2) val={vdd/2} fall=1 td={tcyc} targ v(p1) val={vdd/2} rise=1 td={tcyc}
.meas tran t_gap_min_ns param='min(gap12,gap21)*1e9'
.meas tran wp2 trig v(p2) val={vdd/2} rise=1 td={tcyc} targ v(p2) val={vdd/2} fall=1 td={tcyc}
.meas tran w_phi2_ns param='wp2*1e9'
.meas tran wp1 trig v(p1) val={vdd/2} rise=1 td={tcyc+tclk/2} targ v(p1) val={vdd/2} fall=1 td={tcyc+tclk/2}
.meas tran w_phi1_ns param='wp1*1e9'

* complement skew at the crossing
.meas tran tp1f when v(p1)={vdd/2} fall=1 td={tcyc}
.meas tran tp1bx when v(p1)=v(p1b) cross=1 td={tcyc}
.meas tran skew_p1_ps param='(tp1bx-tp1f)*1e12'
.meas tran tp2r when v(p2)={vdd/2} rise=1 td={tcyc}
.meas tran tp2bx when v(p2)=v(p2b) cross=1 td={tone+tclk/2-1n}
.meas tran skew_p2_ps param='(tp2bx-tp2r)*1e12'

* RUN start and clear
.meas tran t_en_high when v(en)={vdd/2} rise=1
.meas tran t_run_high when v(run)={vdd/2} rise=1
.meas tran run_edges param='floor((t_run_high-tstart-tedge/2)/tclk)-floor((t_en_high-tstart-tedge/2)/tclk)'
.meas tran run_delay_ns param='(t_run_high-tstart-tedge/2-floor((t_run_high-tstart-tedge/2)/tclk)*tclk)*1e9'
.meas tran run_clear trig v(en) val={vdd/2} fall=1 targ v(run) val={vdd/2} fall=1
.meas tran run_clear_ns param='run_clear*1e9'
.meas tran p1_after_clear max v(p1) from={tdis+2n} to={tstop}
.meas tran p2_after_clear max v(p2) from={tdis+2n} to={tstop}

* gate release after P1 falls, in a cycle with D high
.meas tran tq1pb_off when v(q1pb)={vdd/2} rise=1 td={tcyc}
.meas tran tq1n_off when v(q1n)={vdd/2} fall=1 td={tcyc}
.meas tran q_lag_ps param='(max(tq1pb_off,tq1n_off)-tp1f)*1e12'

* gate and BS levels, D high in cycle 6 and low in cycle 8
.meas tran q1n_one min v(q1n) from={tone+5n} to={tone+11n}
.meas tran q0n_one max v(q0n) from={tone+5n} to={tone+11n}
.meas tran t1n_one min v(t1n) from={tone+15n} to={tone+24n}
.meas tran t0n_one max v(t0n) from={tone+15n} to={tone+24n}
.meas tran bs_one min v(bs) from={tone+15n} to={tone+tclk+12n}
.meas tran q1n_zero max v(q1n) from={tzero+5n} to={tzero+11n}
.meas tran q0n_zero min v(q0n) from={tzero+5n} to={tzero+11n}
.meas tran t1n_zero max v(t1n) from={tzero+15n} to={tzero+24n}
.meas tran t0n_zero min v(t0n) from={tzero+15n} to={tzero+24n}
.meas tran bs_zero max v(bs) from={tzero+15n} to={tzero+tclk+12n}
.meas tran logic_ok param='(min(min(min(q1n_one,t1n_one),min(q0n_zero,t0n_zero)),min(bs_one,vdd-bs_zero)) > 0.9*vdd) && (max(max(max(q0n_one,t0n_one),max(q1n_zero,t1n_zero)),0) < 0.1*vdd) ? 1 : 0'

* gates and BS
.meas tran overlap_v_max max v(overlap) from={tstart+4*tclk+2n} to={tstop}
.meas tran overlap_ok param='overlap_v_max < 0.1*vdd ? 1 : 0'
.meas tran bs_delay trig v(clk) val={vdd/2} fall=1 td={tcyc} targ v(bs) val={vdd/2} cross=1 td={tcyc}
.meas tran bs_delay_ns param='bs_delay*1e9'

* supply power over four settled cycles
.meas tran i_avg avg i(vsupply) from={tpwr} to={tpwr+4*tclk}
.meas tran power_uw param='-i_avg*vdd*1e6'

.control
set num_threads=1
.endc
.end
