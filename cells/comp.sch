v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CKC}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=D}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=DB}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VALID}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=CI1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=CKC}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=CKB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {clock inverter, 3x for the CKB wiring} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=CI2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=CKB}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 lab=CKC}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {3x for the 16 fF of CKB wiring, kickback stays under 10 mV} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MT l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l10 lab=CKB}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
T {tail switch, 6x to feed the wider pair and charge OP and ON through their wiring} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M1 l=0.15u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l14 lab=INP}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 lab=PA}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 lab=VDD}
T {input, 4 mV sigma; short and wide for current, less channel charge to kick back} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M2 l=0.15u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l18 lab=INN}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 lab=PB}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 lab=VDD}
T {input, 4 mV sigma; short and wide for current, less channel charge to kick back} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=PA}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l22 lab=OP}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=ON}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=VDD}
T {latch PMOS, 3x against 11 fF of wiring on OP and ON} 2160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=PB}
C {devices/lab_pin.sym} -20 260 0 1 {name=l26 lab=ON}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 lab=OP}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=VDD}
T {latch PMOS, 3x against 11 fF of wiring on OP and ON} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 0 {name=l29 lab=ON}
C {devices/lab_pin.sym} 400 260 0 1 {name=l30 lab=OP}
C {devices/lab_pin.sym} 440 290 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 440 260 0 0 {name=l32 lab=VSS}
T {latch NMOS, 3x against the wiring} 480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 0 {name=l33 lab=OP}
C {devices/lab_pin.sym} 820 260 0 1 {name=l34 lab=ON}
C {devices/lab_pin.sym} 860 290 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 860 260 0 0 {name=l36 lab=VSS}
T {latch NMOS, 3x against the wiring} 900 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=MR3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l37 lab=ON}
C {devices/lab_pin.sym} 1240 260 0 1 {name=l38 lab=CKB}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l40 lab=VSS}
T {slow reset for low kickback} 1320 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MR4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l41 lab=OP}
C {devices/lab_pin.sym} 1660 260 0 1 {name=l42 lab=CKB}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l44 lab=VSS}
T {slow reset for low kickback} 1740 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1500 0 0 {name=MEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 1470 0 0 {name=l141 lab=PA}
C {devices/lab_pin.sym} 2140 1500 0 1 {name=l142 lab=CKB}
C {devices/lab_pin.sym} 2180 1530 0 0 {name=l143 lab=PB}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l144 lab=VSS}
T {equalises PA and PB in reset, so that no decision is remembered} 2220 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=B1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2080 260 0 1 {name=l46 lab=OP}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l47 lab=SB}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l48 lab=VDD}
T {3x for the wiring on SB, small against OP} 2160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=B2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l49 lab=SB}
C {devices/lab_pin.sym} -20 520 0 1 {name=l50 lab=OP}
C {devices/lab_pin.sym} 20 550 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 lab=VSS}
T {3x for the wiring on SB, small against OP} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=B3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 400 520 0 1 {name=l54 lab=ON}
C {devices/lab_pin.sym} 440 550 0 0 {name=l55 lab=RB}
C {devices/lab_pin.sym} 440 520 0 0 {name=l56 lab=VDD}
T {3x for the wiring on RB, small against ON} 480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=B4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 0 {name=l57 lab=RB}
C {devices/lab_pin.sym} 820 520 0 1 {name=l58 lab=ON}
C {devices/lab_pin.sym} 860 550 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 860 520 0 0 {name=l60 lab=VSS}
T {3x for the wiring on RB, small against ON} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=B5 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1240 520 0 1 {name=l62 lab=SB}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l63 lab=S}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l64 lab=VDD}
T {set drive, 3x for the wiring on S} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=B6 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l65 lab=S}
C {devices/lab_pin.sym} 1660 520 0 1 {name=l66 lab=SB}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l68 lab=VSS}
T {set drive, 3x for the wiring on S} 1740 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=B7 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2080 520 0 1 {name=l70 lab=RB}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l71 lab=R}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l72 lab=VDD}
T {reset drive, 3x for the wiring on R} 2160 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=B8 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l73 lab=R}
C {devices/lab_pin.sym} -20 780 0 1 {name=l74 lab=RB}
C {devices/lab_pin.sym} 20 810 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 0 {name=l76 lab=VSS}
T {reset drive, 3x for the wiring on R} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=L1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 400 780 0 1 {name=l78 lab=R}
C {devices/lab_pin.sym} 440 810 0 0 {name=l79 lab=LQ1}
C {devices/lab_pin.sym} 440 780 0 0 {name=l80 lab=VDD}
T {NOR series PMOS, 4x for balance, 2x again for 14 fF on Q and QB} 480 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=L2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 0 {name=l81 lab=LQ1}
C {devices/lab_pin.sym} 820 780 0 1 {name=l82 lab=QB}
C {devices/lab_pin.sym} 860 810 0 0 {name=l83 lab=Q}
C {devices/lab_pin.sym} 860 780 0 0 {name=l84 lab=VDD}
T {NOR series PMOS, 2x for the wiring on Q and QB} 900 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=L3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l85 lab=Q}
C {devices/lab_pin.sym} 1240 780 0 1 {name=l86 lab=R}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l88 lab=VSS}
T {NOR pull-down, 2x for the wiring on Q and QB} 1320 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=L4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l89 lab=Q}
C {devices/lab_pin.sym} 1660 780 0 1 {name=l90 lab=QB}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1700 780 0 0 {name=l92 lab=VSS}
T {NOR pull-down, 2x for the wiring on Q and QB} 1740 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=L5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2080 780 0 1 {name=l94 lab=S}
C {devices/lab_pin.sym} 2120 810 0 0 {name=l95 lab=LQ2}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l96 lab=VDD}
T {NOR series PMOS, 2x for the wiring on Q and QB} 2160 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=L6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l97 lab=LQ2}
C {devices/lab_pin.sym} -20 1040 0 1 {name=l98 lab=Q}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l99 lab=QB}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l100 lab=VDD}
T {NOR series PMOS, 2x for the wiring on Q and QB} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=L7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l101 lab=QB}
C {devices/lab_pin.sym} 400 1040 0 1 {name=l102 lab=S}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l104 lab=VSS}
T {NOR pull-down, 2x for the wiring on Q and QB} 480 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=L8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 0 0 {name=l105 lab=QB}
C {devices/lab_pin.sym} 820 1040 0 1 {name=l106 lab=Q}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 860 1040 0 0 {name=l108 lab=VSS}
T {NOR pull-down, 2x for the wiring on Q and QB} 900 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=D1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1010 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1240 1040 0 1 {name=l110 lab=QB}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l111 lab=D}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l112 lab=VDD}
T {drives 20 fF and its wiring} 1320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=D2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l113 lab=D}
C {devices/lab_pin.sym} 1660 1040 0 1 {name=l114 lab=QB}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1700 1040 0 0 {name=l116 lab=VSS}
T {drives 20 fF and its wiring} 1740 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=D3 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2080 1040 0 1 {name=l118 lab=Q}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l119 lab=DB}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l120 lab=VDD}
T {drives 20 fF and its wiring} 2160 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=D4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l121 lab=DB}
C {devices/lab_pin.sym} -20 1300 0 1 {name=l122 lab=Q}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l124 lab=VSS}
T {drives 20 fF and its wiring} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=V1 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1270 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 400 1300 0 1 {name=l126 lab=SB}
C {devices/lab_pin.sym} 440 1330 0 0 {name=l127 lab=VALID}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l128 lab=VDD}
T {NAND of SB, RB gives OP or ON, 2x for the wiring on VALID} 480 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=V2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1270 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l130 lab=RB}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l131 lab=VALID}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l132 lab=VDD}
T {NAND, drives 20 fF, 2x for its wiring} 900 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=V3 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l133 lab=VALID}
C {devices/lab_pin.sym} 1240 1300 0 1 {name=l134 lab=SB}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l135 lab=NV}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l136 lab=VSS}
T {NAND series NMOS, 2x for the wiring on VALID} 1320 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=V4 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l137 lab=NV}
C {devices/lab_pin.sym} 1660 1300 0 1 {name=l138 lab=RB}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1700 1300 0 0 {name=l140 lab=VSS}
T {NAND series NMOS, 2x for the wiring on VALID} 1740 1240 0 0 0.2 0.2 {}
