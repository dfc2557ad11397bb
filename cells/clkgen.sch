v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=READY}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=D}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=DB}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VALID}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=RUN}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=RST}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=RSTB}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=CKC}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=P1}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=P1B}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=P2}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=P2B}
C {devices/opin.sym} -400 560 0 0 {name=p15 lab=Q1N}
C {devices/opin.sym} -400 600 0 0 {name=p16 lab=Q1PB}
C {devices/opin.sym} -400 640 0 0 {name=p17 lab=Q0N}
C {devices/opin.sym} -400 680 0 0 {name=p18 lab=Q0PB}
C {devices/opin.sym} -400 720 0 0 {name=p19 lab=T1N}
C {devices/opin.sym} -400 760 0 0 {name=p20 lab=T1PB}
C {devices/opin.sym} -400 800 0 0 {name=p21 lab=T0N}
C {devices/opin.sym} -400 840 0 0 {name=p22 lab=T0PB}
C {devices/opin.sym} -400 880 0 0 {name=p23 lab=BS}
C {devices/iopin.sym} -400 920 0 0 {name=p24 lab=VDD}
C {devices/iopin.sym} -400 960 0 0 {name=p25 lab=VSS}
T {CLK input buffer} 0 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {small, only load on CLK} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 1 {name=l5 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 420 100 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 460 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {small, only load on CLK} 380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 100 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 100 0 0 {name=l10 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 800 130 0 1 {name=l11 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 800 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drives FF and gate clocks} 720 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 100 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l14 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {drives FF and gate clocks} 1060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 100 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 70 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l18 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l19 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {drives FF and gate clocks} 1400 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l21 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l22 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {drives FF and gate clocks} 1740 150 0 0 0.2 0.2 {}
T {enable and synchroniser clear} 0 360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 450 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 480 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 510 0 1 {name=l27 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 120 480 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {min size, light load} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 480 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 450 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 480 0 0 {name=l30 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 460 510 0 1 {name=l31 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 460 480 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {min size, light load} 380 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l33 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 760 480 0 0 {name=l34 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 800 510 0 1 {name=l35 sig_type=std_logic lab=clear_x}
C {devices/lab_pin.sym} 800 480 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {min size, light load} 720 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 480 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 450 0 1 {name=l37 sig_type=std_logic lab=clear_x}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l38 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1140 510 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 480 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {min size, light load} 1060 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 480 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 450 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 480 0 0 {name=l42 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1480 510 0 1 {name=l43 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 1480 480 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {min size, light load} 1400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l45 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l46 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1820 510 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {min size, light load} 1740 530 0 0 0.2 0.2 {}
T {RUN, RST and RSTB drivers} 0 740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 860 0 0 {name=M53 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 830 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 860 0 0 {name=l50 sig_type=std_logic lab=sync2_q}
C {devices/lab_pin.sym} 120 890 0 1 {name=l51 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 120 860 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {drives 40 fF} 40 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 860 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 830 0 1 {name=l53 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 420 860 0 0 {name=l54 sig_type=std_logic lab=sync2_q}
C {devices/lab_pin.sym} 460 890 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 860 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {drives 40 fF} 380 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 860 0 0 {name=M55 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 830 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 860 0 0 {name=l58 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 800 890 0 1 {name=l59 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 800 860 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {drives 40 fF and the phase gates} 720 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 860 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 830 0 1 {name=l61 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1100 860 0 0 {name=l62 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1140 890 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 860 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {drives 40 fF and the phase gates} 1060 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 860 0 0 {name=M57 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 830 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 860 0 0 {name=l66 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1480 890 0 1 {name=l67 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1480 860 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {drives 40 fF} 1400 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 860 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l69 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1780 860 0 0 {name=l70 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1820 890 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 860 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {drives 40 fF} 1740 910 0 0 0.2 0.2 {}
T {comparator clock} 0 1120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1240 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1210 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1240 0 0 {name=l74 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l75 sig_type=std_logic lab=ckc_b}
C {devices/lab_pin.sym} 120 1240 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {min size, light load} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1240 0 0 {name=M60 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 1210 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1240 0 0 {name=l78 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 460 1270 0 1 {name=l79 sig_type=std_logic lab=ckc_b}
C {devices/lab_pin.sym} 460 1240 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {min size, light load} 380 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1240 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1210 0 1 {name=l81 sig_type=std_logic lab=ckc_b}
C {devices/lab_pin.sym} 760 1240 0 0 {name=l82 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l83 sig_type=std_logic lab=ckc_b_x}
C {devices/lab_pin.sym} 800 1240 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {min size, light load} 720 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1240 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1210 0 1 {name=l85 sig_type=std_logic lab=ckc_b_x}
C {devices/lab_pin.sym} 1100 1240 0 0 {name=l86 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1140 1270 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 1240 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {min size, light load} 1060 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1240 0 0 {name=M63 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1210 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 1240 0 0 {name=l90 sig_type=std_logic lab=ckc_b}
C {devices/lab_pin.sym} 1480 1270 0 1 {name=l91 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 1480 1240 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {drives 30 fF} 1400 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1240 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1210 0 1 {name=l93 sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 1780 1240 0 0 {name=l94 sig_type=std_logic lab=ckc_b}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1240 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {drives 30 fF} 1740 1290 0 0 0.2 0.2 {}
T {BS output driver} 0 1500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1620 0 0 {name=M149 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1590 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1620 0 0 {name=l98 sig_type=std_logic lab=bs_s}
C {devices/lab_pin.sym} 120 1650 0 1 {name=l99 sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 120 1620 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {drives 100 fF} 40 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1620 0 0 {name=M150 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 1590 0 1 {name=l101 sig_type=std_logic lab=BS}
C {devices/lab_pin.sym} 420 1620 0 0 {name=l102 sig_type=std_logic lab=bs_s}
C {devices/lab_pin.sym} 460 1650 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 1620 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {drives 100 fF} 380 1670 0 0 0.2 0.2 {}
T {synchroniser} 0 1850 0 0 0.4 0.4 {}
C {clkgen_dff.sym} 200 2040 0 0 {name=xsync1}
C {devices/lab_pin.sym} 100 1950 0 0 {name=l105 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 100 1970 0 0 {name=l106 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 100 1990 0 0 {name=l107 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 100 2010 0 0 {name=l108 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 100 2030 0 0 {name=l109 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 300 1950 0 1 {name=l110 sig_type=std_logic lab=sync1_q}
C {devices/lab_pin.sym} 200 1910 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 2170 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {clkgen_dff.sym} 800 2040 0 0 {name=xsync2}
C {devices/lab_pin.sym} 700 1950 0 0 {name=l113 sig_type=std_logic lab=sync1_q}
C {devices/lab_pin.sym} 700 1970 0 0 {name=l114 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 700 1990 0 0 {name=l115 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 700 2010 0 0 {name=l116 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 700 2030 0 0 {name=l117 sig_type=std_logic lab=clear_b}
C {devices/lab_pin.sym} 900 1950 0 1 {name=l118 sig_type=std_logic lab=sync2_q}
C {devices/lab_pin.sym} 800 1910 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 2170 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {phase 1 and phase 2} 0 2250 0 0 0.4 0.4 {}
C {clkgen_phase.sym} 200 2440 0 0 {name=xphase1}
C {devices/lab_pin.sym} 100 2370 0 0 {name=l121 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 100 2390 0 0 {name=l122 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 100 2410 0 0 {name=l123 sig_type=std_logic lab=p2_late}
C {devices/lab_pin.sym} 300 2370 0 1 {name=l124 sig_type=std_logic lab=p1_start_b}
C {devices/lab_pin.sym} 300 2390 0 1 {name=l125 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 300 2410 0 1 {name=l126 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 300 2430 0 1 {name=l127 sig_type=std_logic lab=p1_late}
C {devices/lab_pin.sym} 200 2330 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 2550 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {clkgen_phase.sym} 800 2440 0 0 {name=xphase2}
C {devices/lab_pin.sym} 700 2370 0 0 {name=l130 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 700 2390 0 0 {name=l131 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 700 2410 0 0 {name=l132 sig_type=std_logic lab=p1_late}
C {devices/lab_pin.sym} 900 2370 0 1 {name=l133 sig_type=std_logic lab=p2_start_b}
C {devices/lab_pin.sym} 900 2390 0 1 {name=l134 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 900 2410 0 1 {name=l135 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 900 2430 0 1 {name=l136 sig_type=std_logic lab=p2_late}
C {devices/lab_pin.sym} 800 2330 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 2550 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {DAC charge switch gates} 0 2650 0 0 0.4 0.4 {}
C {clkgen_qdrive.sym} 200 2840 0 0 {name=xq1}
C {devices/lab_pin.sym} 100 2770 0 0 {name=l139 sig_type=std_logic lab=VALID}
C {devices/lab_pin.sym} 100 2790 0 0 {name=l140 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 100 2810 0 0 {name=l141 sig_type=std_logic lab=p1_start_b}
C {devices/lab_pin.sym} 100 2830 0 0 {name=l142 sig_type=std_logic lab=p1_late}
C {devices/lab_pin.sym} 300 2770 0 1 {name=l143 sig_type=std_logic lab=Q1N}
C {devices/lab_pin.sym} 300 2790 0 1 {name=l144 sig_type=std_logic lab=Q1PB}
C {devices/lab_pin.sym} 200 2730 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 2950 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {clkgen_qdrive.sym} 800 2840 0 0 {name=xq0}
C {devices/lab_pin.sym} 700 2770 0 0 {name=l147 sig_type=std_logic lab=VALID}
C {devices/lab_pin.sym} 700 2790 0 0 {name=l148 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 700 2810 0 0 {name=l149 sig_type=std_logic lab=p1_start_b}
C {devices/lab_pin.sym} 700 2830 0 0 {name=l150 sig_type=std_logic lab=p1_late}
C {devices/lab_pin.sym} 900 2770 0 1 {name=l151 sig_type=std_logic lab=Q0N}
C {devices/lab_pin.sym} 900 2790 0 1 {name=l152 sig_type=std_logic lab=Q0PB}
C {devices/lab_pin.sym} 800 2730 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 2950 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {DAC2 switch gates} 0 3050 0 0 0.4 0.4 {}
C {clkgen_tdrive.sym} 200 3240 0 0 {name=xt1}
C {devices/lab_pin.sym} 100 3210 0 0 {name=l155 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 100 3230 0 0 {name=l156 sig_type=std_logic lab=p2_start_b}
C {devices/lab_pin.sym} 300 3210 0 1 {name=l157 sig_type=std_logic lab=T1N}
C {devices/lab_pin.sym} 300 3230 0 1 {name=l158 sig_type=std_logic lab=T1PB}
C {devices/lab_pin.sym} 200 3170 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 3310 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {clkgen_tdrive.sym} 800 3240 0 0 {name=xt0}
C {devices/lab_pin.sym} 700 3210 0 0 {name=l161 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 700 3230 0 0 {name=l162 sig_type=std_logic lab=p2_start_b}
C {devices/lab_pin.sym} 900 3210 0 1 {name=l163 sig_type=std_logic lab=T0N}
C {devices/lab_pin.sym} 900 3230 0 1 {name=l164 sig_type=std_logic lab=T0PB}
C {devices/lab_pin.sym} 800 3170 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 3310 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {BS flip-flop, falling edge: master and slave latches} 0 3450 0 0 0.4 0.4 {}
C {clkgen_latch.sym} 200 3640 0 0 {name=xbsm}
C {devices/lab_pin.sym} 100 3590 0 0 {name=l167 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 100 3610 0 0 {name=l168 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 100 3630 0 0 {name=l169 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 300 3590 0 1 {name=l170 sig_type=std_logic lab=bs_m}
C {devices/lab_pin.sym} 300 3610 0 1 {name=l171 sig_type=std_logic lab=bs_mb}
C {devices/lab_pin.sym} 200 3550 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 3730 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {clkgen_latch.sym} 800 3640 0 0 {name=xbss}
C {devices/lab_pin.sym} 700 3590 0 0 {name=l174 sig_type=std_logic lab=bs_mb}
C {devices/lab_pin.sym} 700 3610 0 0 {name=l175 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 700 3630 0 0 {name=l176 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 900 3590 0 1 {name=l177 sig_type=std_logic lab=bs_s}
C {devices/lab_pin.sym} 900 3610 0 1 {name=l178 sig_type=std_logic lab=bs_q}
C {devices/lab_pin.sym} 800 3550 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 3730 0 1 {name=l180 sig_type=std_logic lab=VSS}
