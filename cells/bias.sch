v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=IB1}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=IB2}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=READY}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {EN inverter, static only} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 lab=EN}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {EN inverter, minimum size} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=N1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l10 lab=VNB}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {unit NMOS, L=2u for matching} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MK0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=VNB}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l14 lab=VCN}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 lab=N1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {cascode so M1 Vds matches the outputs} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M2 l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=N2}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l18 lab=VNB}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=NS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {K=4 copies of M1} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MK3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=VPB}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l22 lab=VCN}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=N2}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
T {cascode, same density as MK0} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=0.5e-6 l=36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l25 lab=NS}
C {devices/lab_pin.sym} 0 290 0 0 {name=l26 lab=VSS}
T {sets 5 uA per branch at tt} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 400 260 0 1 {name=l28 lab=VPB}
C {devices/lab_pin.sym} 440 290 0 0 {name=l29 lab=VNB}
C {devices/lab_pin.sym} 440 260 0 0 {name=l30 lab=VDD}
T {5 uA, L=2u for supply rejection} 480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 820 260 0 1 {name=l32 lab=VPB}
C {devices/lab_pin.sym} 860 290 0 0 {name=l33 lab=VPB}
C {devices/lab_pin.sym} 860 260 0 0 {name=l34 lab=VDD}
T {diode, matches M3} 900 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=ME1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1240 260 0 1 {name=l36 lab=EN}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l37 lab=VPB}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l38 lab=VDD}
T {off: PMOS gates to VDD} 1320 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=ME2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l39 lab=VNB}
C {devices/lab_pin.sym} 1660 260 0 1 {name=l40 lab=ENB}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l42 lab=VSS}
T {off: mirror gate to VSS} 1740 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=ME3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l43 lab=VCN}
C {devices/lab_pin.sym} 2080 260 0 1 {name=l44 lab=ENB}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l46 lab=VSS}
T {off: cascode gate to VSS} 2160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} -20 520 0 1 {name=l48 lab=ENB}
C {devices/lab_pin.sym} 20 550 0 0 {name=l49 lab=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l50 lab=VDD}
T {weak pull-up, about 0.1 uA} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 0 {name=l51 lab=X}
C {devices/lab_pin.sym} 400 520 0 1 {name=l52 lab=VNB}
C {devices/lab_pin.sym} 440 550 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 440 520 0 0 {name=l54 lab=VSS}
T {sense, copy of M1 outruns MS1} 480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 0 {name=l55 lab=VPB}
C {devices/lab_pin.sym} 820 520 0 1 {name=l56 lab=X}
C {devices/lab_pin.sym} 860 550 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 860 520 0 0 {name=l58 lab=VSS}
T {start-up kick on the PMOS gates} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MS4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l59 lab=X}
C {devices/lab_pin.sym} 1240 520 0 1 {name=l60 lab=ENB}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l62 lab=VSS}
T {holds the kick off while disabled} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MC1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1660 520 0 1 {name=l64 lab=VPB}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l65 lab=VCN}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l66 lab=VDD}
T {half copy for the cascode bias} 1740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MC2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l67 lab=VCN}
C {devices/lab_pin.sym} 2080 520 0 1 {name=l68 lab=VCN}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l70 lab=VSS}
T {weak diode, about 0.3 V above VNB} 2160 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MO1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l71 lab=C1}
C {devices/lab_pin.sym} -20 780 0 1 {name=l72 lab=VNB}
C {devices/lab_pin.sym} 20 810 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 0 {name=l74 lab=VSS}
T {2x M1 for 10 uA} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MK1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 0 {name=l75 lab=IB1}
C {devices/lab_pin.sym} 400 780 0 1 {name=l76 lab=VCN}
C {devices/lab_pin.sym} 440 810 0 0 {name=l77 lab=C1}
C {devices/lab_pin.sym} 440 780 0 0 {name=l78 lab=VSS}
T {cascode, flat to 0.5 V at the pin} 480 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MO2 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 0 {name=l79 lab=C2}
C {devices/lab_pin.sym} 820 780 0 1 {name=l80 lab=VNB}
C {devices/lab_pin.sym} 860 810 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 860 780 0 0 {name=l82 lab=VSS}
T {2x M1 for 10 uA} 900 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=MK2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l83 lab=IB2}
C {devices/lab_pin.sym} 1240 780 0 1 {name=l84 lab=VCN}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l85 lab=C2}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l86 lab=VSS}
T {cascode, flat to 0.5 V at the pin} 1320 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=MR1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1660 780 0 1 {name=l88 lab=VPB}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l89 lab=RD}
C {devices/lab_pin.sym} 1700 780 0 0 {name=l90 lab=VDD}
T {half copy of the branch current} 1740 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MR2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l91 lab=RD}
C {devices/lab_pin.sym} 2080 780 0 1 {name=l92 lab=EN}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l94 lab=VSS}
T {fixed sink, about 0.5 uA} 2160 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MR3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l95 lab=RD}
C {devices/lab_pin.sym} -20 1040 0 1 {name=l96 lab=ENB}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l98 lab=VSS}
T {clears READY while disabled} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=MRC l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 400 1040 0 1 {name=l100 lab=RD}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l102 lab=VSS}
T {gate cap, delays READY past settling} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 820 1040 0 1 {name=l104 lab=RD}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l105 lab=RDB}
C {devices/lab_pin.sym} 860 1040 0 0 {name=l106 lab=VDD}
T {detector inverter} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MR5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1010 0 0 {name=l107 lab=RDB}
C {devices/lab_pin.sym} 1240 1040 0 1 {name=l108 lab=RD}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l110 lab=VSS}
T {detector inverter} 1320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=MR6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1660 1040 0 1 {name=l112 lab=RDB}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l113 lab=READY}
C {devices/lab_pin.sym} 1700 1040 0 0 {name=l114 lab=VDD}
T {drives 20 fF} 1740 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MR7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l115 lab=READY}
C {devices/lab_pin.sym} 2080 1040 0 1 {name=l116 lab=RDB}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l118 lab=VSS}
T {drives 20 fF} 2160 980 0 0 0.2 0.2 {}
