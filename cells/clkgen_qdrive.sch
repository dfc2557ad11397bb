v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=VALID}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=START_B}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=LATE}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=N}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=PB}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
T {Charge switch gate driver: N rises only once LATE has fallen, after P1 has pulled the SCR switch gates GA and GB down, so that no charging current reaches the summing nodes through a switch still on; N falls as START_B rises} 0 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=VALID}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {min size, light load} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 100 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 100 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 460 130 0 1 {name=l7 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 460 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {min size, light load} 380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=l9 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 760 100 0 0 {name=l10 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 800 130 0 1 {name=l11 sig_type=std_logic lab=select_b_x}
C {devices/lab_pin.sym} 800 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {min size, light load} 720 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 100 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l13 sig_type=std_logic lab=select_b_x}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l14 sig_type=std_logic lab=VALID}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {min size, light load} 1060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 100 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 70 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l18 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l19 sig_type=std_logic lab=n_x}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {drives 15 fF} 1400 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l21 sig_type=std_logic lab=n_y}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l22 sig_type=std_logic lab=START_B}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l23 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {drives 15 fF} 1740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 1 {name=l25 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 80 320 0 0 {name=l26 sig_type=std_logic lab=START_B}
C {devices/lab_pin.sym} 120 350 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {drives 15 fF} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 320 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 290 0 1 {name=l29 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 420 320 0 0 {name=l30 sig_type=std_logic lab=select_b}
C {devices/lab_pin.sym} 460 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {drives 15 fF} 380 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 320 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 320 0 0 {name=l34 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 800 350 0 1 {name=l35 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 800 320 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {drives 15 fF} 720 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 320 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 290 0 1 {name=l37 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l38 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {drives 15 fF} 1060 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 320 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l41 sig_type=std_logic lab=n_x}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l42 sig_type=std_logic lab=LATE}
C {devices/lab_pin.sym} 1480 350 0 1 {name=l43 sig_type=std_logic lab=n_y}
C {devices/lab_pin.sym} 1480 320 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {LATE holds N low until the SCR switch gate is off; third in series, drives 15 fF} 1400 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l45 sig_type=std_logic lab=N}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l46 sig_type=std_logic lab=LATE}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {LATE input of the NOR, as M7} 1740 370 0 0 0.2 0.2 {}
