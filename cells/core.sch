v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input resistors, test switch} 80 -760 0 0 0.35 0.35 {}
T {32k half of Rin, 1 um wide for matching} 60 -520 0 0 0.2 0.2 {}
T {TG to VCM, 3k at ss_cold is under 10% of Rin/2} 560 -520 0 0 0.2 0.2 {}
T {min inverter for TESTB} 1380 -520 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -680 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -660 0 0 {name=p3 lab=TEST}
C {devices/ipin.sym} -400 -640 0 0 {name=p4 lab=VCM}
C {devices/ipin.sym} -400 -620 0 0 {name=p5 lab=VREFP}
C {devices/ipin.sym} -400 -600 0 0 {name=p6 lab=VREFN}
C {devices/iopin.sym} -400 -580 0 0 {name=p7 lab=IB1}
C {devices/ipin.sym} -400 -560 0 0 {name=p8 lab=RST}
C {devices/ipin.sym} -400 -540 0 0 {name=p9 lab=RSTB}
C {devices/ipin.sym} -400 -520 0 0 {name=p10 lab=P1}
C {devices/ipin.sym} -400 -500 0 0 {name=p11 lab=P1B}
C {devices/ipin.sym} -400 -480 0 0 {name=p12 lab=P2}
C {devices/ipin.sym} -400 -460 0 0 {name=p13 lab=Q1N}
C {devices/ipin.sym} -400 -440 0 0 {name=p14 lab=Q1PB}
C {devices/ipin.sym} -400 -420 0 0 {name=p15 lab=Q0N}
C {devices/ipin.sym} -400 -400 0 0 {name=p16 lab=Q0PB}
C {devices/opin.sym} -400 -380 0 0 {name=p17 lab=O1P}
C {devices/opin.sym} -400 -360 0 0 {name=p18 lab=O1N}
C {devices/iopin.sym} -400 -340 0 0 {name=p19 lab=C1P}
C {devices/iopin.sym} -400 -320 0 0 {name=p20 lab=C1N}
C {devices/ipin.sym} -400 -300 0 0 {name=p21 lab=SENP}
C {devices/ipin.sym} -400 -280 0 0 {name=p22 lab=SENN}
C {devices/iopin.sym} -400 -260 0 0 {name=p23 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p24 lab=VSS}
C {devices/iopin.sym} -400 -220 0 0 {name=p25 lab=SUMP}
C {devices/iopin.sym} -400 -200 0 0 {name=p26 lab=SUMN}
C {sg13g2_pr/rppd.sym} 100 -600 0 0 {name=RI1 w=1e-6 l=124.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 -630 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 100 -570 0 0 {name=l2 lab=MIDP}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=RI2 w=1e-6 l=124.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l3 lab=MIDP}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l4 lab=SUMP}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=RI3 w=1e-6 l=124.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l5 lab=INN}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l6 lab=MIDN}
C {sg13g2_pr/rppd.sym} 400 -600 0 0 {name=RI4 w=1e-6 l=124.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l7 lab=MIDN}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l8 lab=SUMN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MT1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l9 lab=MIDP}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l10 lab=TEST}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l11 lab=VCM}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MT2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l13 lab=VCM}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l14 lab=TESTB}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l15 lab=MIDP}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -600 0 0 {name=MT3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l17 lab=MIDN}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l18 lab=TEST}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l19 lab=VCM}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MT4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l21 lab=VCM}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l22 lab=TESTB}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l23 lab=MIDN}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MT5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l26 lab=TEST}
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l27 lab=TESTB}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=MT6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l29 lab=TESTB}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l30 lab=TEST}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l32 lab=VSS}
T {First integrator} 80 -460 0 0 0.35 0.35 {}
T {C1 2.5 pF as four units for the common-centroid array, top plate on the summing node} 60 -220 0 0 0.2 0.2 {}
T {reset TG, settles C1 within a few clocks} 380 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 -300 0 0 {name=C1A1 model=cap_cmim w=20.4e-6 l=20.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 -330 0 0 {name=l331 lab=SUMP}
C {devices/lab_pin.sym} 40 -270 0 0 {name=l341 lab=C1N}
C {sg13g2_pr/cap_cmim.sym} 80 -300 0 0 {name=C1A2 model=cap_cmim w=20.4e-6 l=20.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -330 0 0 {name=l332 lab=SUMP}
C {devices/lab_pin.sym} 80 -270 0 0 {name=l342 lab=C1N}
C {sg13g2_pr/cap_cmim.sym} 120 -300 0 0 {name=C1A3 model=cap_cmim w=20.4e-6 l=20.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l333 lab=SUMP}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l343 lab=C1N}
C {sg13g2_pr/cap_cmim.sym} 160 -300 0 0 {name=C1A4 model=cap_cmim w=20.4e-6 l=20.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -330 0 0 {name=l334 lab=SUMP}
C {devices/lab_pin.sym} 160 -270 0 0 {name=l344 lab=C1N}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C1B1 model=cap_cmim w=20.4e-6 l=20.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l351 lab=SUMN}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l361 lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 240 -300 0 0 {name=C1B2 model=cap_cmim w=20.4e-6 l=20.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -330 0 0 {name=l352 lab=SUMN}
C {devices/lab_pin.sym} 240 -270 0 0 {name=l362 lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 280 -300 0 0 {name=C1B3 model=cap_cmim w=20.4e-6 l=20.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l353 lab=SUMN}
C {devices/lab_pin.sym} 280 -270 0 0 {name=l363 lab=C1P}
C {sg13g2_pr/cap_cmim.sym} 320 -300 0 0 {name=C1B4 model=cap_cmim w=20.4e-6 l=20.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l354 lab=SUMN}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l364 lab=C1P}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l37 lab=SUMP}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l38 lab=RST}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l39 lab=C1N}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l41 lab=SUMP}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l42 lab=RSTB}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l43 lab=C1N}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MR3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l45 lab=SUMN}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l46 lab=RST}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l47 lab=C1P}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MR4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l49 lab=SUMN}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l50 lab=RSTB}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l51 lab=C1P}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l52 lab=VDD}
C {ota1.sym} 1400 -300 0 0 {name=XOTA}
C {devices/lab_pin.sym} 1300 -350 0 0 {name=l53 lab=SUMP}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l54 lab=SUMN}
C {devices/lab_pin.sym} 1300 -310 0 0 {name=l55 lab=SENP}
C {devices/lab_pin.sym} 1300 -290 0 0 {name=l56 lab=SENN}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l57 lab=VCM}
C {devices/lab_pin.sym} 1300 -250 0 0 {name=l58 lab=IB1}
C {devices/lab_pin.sym} 1500 -320 0 0 {name=l59 lab=O1P}
C {devices/lab_pin.sym} 1500 -280 0 0 {name=l60 lab=O1N}
C {devices/lab_pin.sym} 1400 -390 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1400 -210 0 0 {name=l62 lab=VSS}
T {SCR DAC} 80 -160 0 0 0.35 0.35 {}
T {C_DAC 408 fF a side to ground, 0.4 V / (Rin fs) / 0.4 V; switch turn-off charge stays on it} 60 80 0 0 0.2 0.2 {}
T {charge switches at the references, 1 ns settling with 0.13 V overdrive at ss_cold} 260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CDA model=cap_cmim w=16.45e-6 l=16.45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l63 lab=CA}
C {devices/lab_pin.sym} 100 30 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CDB model=cap_cmim w=16.45e-6 l=16.45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l85 lab=CB}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MQ1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l65 lab=VREFP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l66 lab=Q0PB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l67 lab=CA}
C {devices/lab_pin.sym} 320 0 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l69 lab=CA}
C {devices/lab_pin.sym} 480 0 0 0 {name=l70 lab=Q1N}
C {devices/lab_pin.sym} 520 30 0 0 {name=l71 lab=VREFN}
C {devices/lab_pin.sym} 520 0 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MQ3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l73 lab=VREFP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l74 lab=Q1PB}
C {devices/lab_pin.sym} 720 30 0 0 {name=l75 lab=CB}
C {devices/lab_pin.sym} 720 0 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MQ4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l77 lab=CB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l78 lab=Q0N}
C {devices/lab_pin.sym} 920 30 0 0 {name=l79 lab=VREFN}
C {devices/lab_pin.sym} 920 0 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RDA w=1e-6 l=9.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l81 lab=RA}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l82 lab=SUMP}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RDB w=1e-6 l=9.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l83 lab=RB}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l84 lab=SUMN}
T {R_DAC 2.6k, so that W/tau stays over 6 with wcs parts at every temperature (tau from both sides of the pulse)} 1060 80 0 0 0.2 0.2 {}
T {Bootstrapped discharge switch A, gate at VDD above its source in phi2} 80 160 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MSA l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l101 lab=CA}
C {devices/lab_pin.sym} 80 300 0 0 {name=l102 lab=GA}
C {devices/lab_pin.sym} 120 330 0 0 {name=l103 lab=RA}
C {devices/lab_pin.sym} 120 300 0 0 {name=l104 lab=VSS}
T {R_on under 10% of R_DAC at 1.08 V with bcs R_DAC, 8 um} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CBA model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l105 lab=BTA}
C {devices/lab_pin.sym} 300 330 0 0 {name=l106 lab=BBA}
T {294 fF, 6x the gate and wiring load on BT and G} 260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MBA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l107 lab=BBA}
C {devices/lab_pin.sym} 480 300 0 0 {name=l108 lab=P1}
C {devices/lab_pin.sym} 520 330 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 520 300 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MBA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l111 lab=BTA}
C {devices/lab_pin.sym} 680 300 0 0 {name=l112 lab=GA}
C {devices/lab_pin.sym} 720 330 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 720 300 0 0 {name=l114 lab=BTA}
T {refresh, well on BT, 2 um to recharge 294 fF in phi1 at ss_cold} 660 360 0 0 0.2 0.2 {}
T {bottom plate to ground in phi1, sized with the refresh} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MBA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l115 lab=GA}
C {devices/lab_pin.sym} 880 300 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 920 330 0 0 {name=l117 lab=NA}
C {devices/lab_pin.sym} 920 300 0 0 {name=l118 lab=VSS}
T {cascode, keeps 1.9 V off MBA4} 860 360 0 0 0.2 0.2 {}
T {gate pull-down, 2 um because its mismatch between the sides moves the turn-off} 1060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MBA4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l119 lab=NA}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l120 lab=P1}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=MBA5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l123 lab=BTA}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l124 lab=ZA}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l125 lab=GA}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l126 lab=BTA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MBA6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l127 lab=BBA}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l128 lab=GA}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l129 lab=CA}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l130 lab=VSS}
T {bottom plate follows the source, 3 um so the lift is quick with the source at VREFP at ss_cold} 1440 360 0 0 0.2 0.2 {}
T {passes BT to the gate in phi2, 2 um for the 8 um switch} 1240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=MBA7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l132 lab=P1B}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l133 lab=ZA}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l134 lab=VDD}
T {holds Z high in phi1, else it couples below ground at ss_cold} 1640 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=MBA8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l135 lab=ZA}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l136 lab=P2}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l137 lab=BBA}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l138 lab=VSS}
T {Bootstrapped discharge switch B, gate at VDD above its source in phi2} 80 460 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=MSB l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 0 {name=l201 lab=CB}
C {devices/lab_pin.sym} 80 600 0 0 {name=l202 lab=GB}
C {devices/lab_pin.sym} 120 630 0 0 {name=l203 lab=RB}
C {devices/lab_pin.sym} 120 600 0 0 {name=l204 lab=VSS}
T {R_on under 10% of R_DAC at 1.08 V with bcs R_DAC, 8 um} 40 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CBB model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l205 lab=BTB}
C {devices/lab_pin.sym} 300 630 0 0 {name=l206 lab=BBB}
T {294 fF, 6x the gate and wiring load on BT and G} 260 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MBB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l207 lab=BBB}
C {devices/lab_pin.sym} 480 600 0 0 {name=l208 lab=P1}
C {devices/lab_pin.sym} 520 630 0 0 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 520 600 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MBB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l211 lab=BTB}
C {devices/lab_pin.sym} 680 600 0 0 {name=l212 lab=GB}
C {devices/lab_pin.sym} 720 630 0 0 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 720 600 0 0 {name=l214 lab=BTB}
T {refresh, well on BT, 2 um to recharge 294 fF in phi1 at ss_cold} 660 660 0 0 0.2 0.2 {}
T {bottom plate to ground in phi1, sized with the refresh} 460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MBB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l215 lab=GB}
C {devices/lab_pin.sym} 880 600 0 0 {name=l216 lab=VDD}
C {devices/lab_pin.sym} 920 630 0 0 {name=l217 lab=NB}
C {devices/lab_pin.sym} 920 600 0 0 {name=l218 lab=VSS}
T {cascode, keeps 1.9 V off MBB4} 860 660 0 0 0.2 0.2 {}
T {gate pull-down, 2 um because its mismatch between the sides moves the turn-off} 1060 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MBB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l219 lab=NB}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l220 lab=P1}
C {devices/lab_pin.sym} 1120 630 0 0 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=MBB5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l223 lab=BTB}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l224 lab=ZB}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l225 lab=GB}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l226 lab=BTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MBB6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l227 lab=BBB}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l228 lab=GB}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l229 lab=CB}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l230 lab=VSS}
T {bottom plate follows the source, 3 um so the lift is quick with the source at VREFP at ss_cold} 1440 660 0 0 0.2 0.2 {}
T {passes BT to the gate in phi2, 2 um for the 8 um switch} 1240 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=MBB7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l232 lab=P1B}
C {devices/lab_pin.sym} 1720 630 0 0 {name=l233 lab=ZB}
C {devices/lab_pin.sym} 1720 600 0 0 {name=l234 lab=VDD}
T {holds Z high in phi1, else it couples below ground at ss_cold} 1640 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=MBB8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l235 lab=ZB}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l236 lab=P2}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l237 lab=BBB}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l238 lab=VSS}
