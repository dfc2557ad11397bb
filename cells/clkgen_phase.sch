v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=RUN}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=OTHER}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=START_B}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=P}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=PB}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=LATE}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {Phase driver: starts on CK once the other phase has ended (OTHER low)} 0 -20 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 120 130 0 1 {name=l3 sig_type=std_logic lab=START_B}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {2x NMOS for the stack, drives the phase drivers} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 100 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 70 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 100 0 0 {name=l6 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 460 130 0 1 {name=l7 sig_type=std_logic lab=START_B}
C {devices/lab_pin.sym} 460 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {2x NMOS for the stack, drives the phase drivers} 380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 100 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 100 0 0 {name=l10 sig_type=std_logic lab=OTHER}
C {devices/lab_pin.sym} 800 130 0 1 {name=l11 sig_type=std_logic lab=START_B}
C {devices/lab_pin.sym} 800 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {2x NMOS for the stack, drives the phase drivers} 720 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 100 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l13 sig_type=std_logic lab=START_B}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l14 sig_type=std_logic lab=OTHER}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l15 sig_type=std_logic lab=start_b_x1}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {2x NMOS for the stack, drives the phase drivers} 1060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 100 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 70 0 1 {name=l17 sig_type=std_logic lab=start_b_x1}
C {devices/lab_pin.sym} 1440 100 0 0 {name=l18 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l19 sig_type=std_logic lab=start_b_x2}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {2x NMOS for the stack, drives the phase drivers} 1400 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l21 sig_type=std_logic lab=start_b_x2}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l22 sig_type=std_logic lab=RUN}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {2x NMOS for the stack, drives the phase drivers} 1740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=M7 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 290 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 320 0 0 {name=l26 sig_type=std_logic lab=START_B}
C {devices/lab_pin.sym} 120 350 0 1 {name=l27 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 120 320 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {drives 50 fF} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 320 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 290 0 1 {name=l29 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 420 320 0 0 {name=l30 sig_type=std_logic lab=START_B}
C {devices/lab_pin.sym} 460 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {drives 50 fF} 380 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 320 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 320 0 0 {name=l34 sig_type=std_logic lab=START_B}
C {devices/lab_pin.sym} 800 350 0 1 {name=l35 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 800 320 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {min size, complement pre-driver} 720 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 320 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 290 0 1 {name=l37 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l38 sig_type=std_logic lab=START_B}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {min size, complement pre-driver} 1060 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 320 0 0 {name=M11 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 290 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 320 0 0 {name=l42 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1480 350 0 1 {name=l43 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1480 320 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {drives 50 fF} 1400 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l45 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l46 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {drives 50 fF} 1740 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 540 0 0 {name=M13 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 540 0 0 {name=l50 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 570 0 1 {name=l51 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 120 540 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {L=0.6u sets the non-overlap gap} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 540 0 0 {name=M14 l=0.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 510 0 1 {name=l53 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 420 540 0 0 {name=l54 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 460 570 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 540 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {L=0.6u sets the non-overlap gap} 380 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 540 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 510 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 540 0 0 {name=l58 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 800 570 0 1 {name=l59 sig_type=std_logic lab=LATE}
C {devices/lab_pin.sym} 800 540 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {min size, light load} 720 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 540 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 510 0 1 {name=l61 sig_type=std_logic lab=LATE}
C {devices/lab_pin.sym} 1100 540 0 0 {name=l62 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1140 570 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 540 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {min size, light load} 1060 590 0 0 0.2 0.2 {}
