v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=I1P}
C {devices/ipin.sym} -400 -680 0 0 {name=p2 lab=I1N}
C {devices/ipin.sym} -400 -660 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} -400 -640 0 0 {name=p4 lab=VREFP}
C {devices/ipin.sym} -400 -620 0 0 {name=p5 lab=VREFN}
C {devices/iopin.sym} -400 -600 0 0 {name=p6 lab=IB2}
C {devices/ipin.sym} -400 -580 0 0 {name=p7 lab=RST}
C {devices/ipin.sym} -400 -560 0 0 {name=p8 lab=RSTB}
C {devices/ipin.sym} -400 -540 0 0 {name=p9 lab=T1N}
C {devices/ipin.sym} -400 -520 0 0 {name=p10 lab=T1PB}
C {devices/ipin.sym} -400 -500 0 0 {name=p11 lab=T0N}
C {devices/ipin.sym} -400 -480 0 0 {name=p12 lab=T0PB}
C {devices/opin.sym} -400 -460 0 0 {name=p13 lab=O2P}
C {devices/opin.sym} -400 -440 0 0 {name=p14 lab=O2N}
C {devices/iopin.sym} -400 -420 0 0 {name=p15 lab=C2P}
C {devices/iopin.sym} -400 -400 0 0 {name=p16 lab=C2N}
C {devices/ipin.sym} -400 -380 0 0 {name=p17 lab=SENP}
C {devices/ipin.sym} -400 -360 0 0 {name=p18 lab=SENN}
C {devices/iopin.sym} -400 -340 0 0 {name=p19 lab=VDD}
C {devices/iopin.sym} -400 -320 0 0 {name=p20 lab=VSS}
T {Second integrator} 80 -760 0 0 0.35 0.35 {}
T {R2 70.2k, C2 1 pF: x2 peak under 0.5 V with bcs R and C} 60 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -600 0 0 {name=R2A w=0.5e-6 l=136.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -630 0 0 {name=l1 lab=I1P}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l2 lab=S2P}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=R2B w=0.5e-6 l=136.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l3 lab=I1N}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l4 lab=S2N}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=C2A model=cap_cmim w=25.7e-6 l=25.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l5 lab=S2P}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l6 lab=C2N}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=C2B model=cap_cmim w=25.7e-6 l=25.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l7 lab=S2N}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l8 lab=C2P}
T {reset TG} 560 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l9 lab=S2P}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l10 lab=RST}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l11 lab=C2N}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l13 lab=S2P}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l14 lab=RSTB}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l15 lab=C2N}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l17 lab=S2N}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l18 lab=RST}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l19 lab=C2P}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MR4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l21 lab=S2N}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l22 lab=RSTB}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l23 lab=C2P}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l24 lab=VDD}
C {ota2.sym} 1600 -600 0 0 {name=XOTA}
C {devices/lab_pin.sym} 1500 -650 0 0 {name=l25 lab=S2P}
C {devices/lab_pin.sym} 1500 -630 0 0 {name=l26 lab=S2N}
C {devices/lab_pin.sym} 1500 -610 0 0 {name=l27 lab=SENP}
C {devices/lab_pin.sym} 1500 -590 0 0 {name=l28 lab=SENN}
C {devices/lab_pin.sym} 1500 -570 0 0 {name=l29 lab=VCM}
C {devices/lab_pin.sym} 1500 -550 0 0 {name=l30 lab=IB2}
C {devices/lab_pin.sym} 1700 -620 0 0 {name=l31 lab=O2P}
C {devices/lab_pin.sym} 1700 -580 0 0 {name=l32 lab=O2N}
C {devices/lab_pin.sym} 1600 -690 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1600 -510 0 0 {name=l34 lab=VSS}
T {DAC2, switched at the references, conducts in phi2 only} 80 -460 0 0 0.35 0.35 {}
T {R_D2 123.2k, k2 = 2 - g at the measured tau} 60 -220 0 0 0.2 0.2 {}
T {small switches, R_on under 1% of R_D2} 260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=RDA w=0.5e-6 l=239.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l35 lab=FA}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l36 lab=S2P}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=RDB w=0.5e-6 l=239.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l37 lab=FB}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l38 lab=S2N}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l39 lab=FA}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l40 lab=T1N}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l41 lab=VREFN}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l43 lab=VREFP}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l44 lab=T1PB}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l45 lab=FB}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l47 lab=VREFP}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l48 lab=T0PB}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l49 lab=FA}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l51 lab=FB}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l52 lab=T0N}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l53 lab=VREFN}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l54 lab=VSS}
