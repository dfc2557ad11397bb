v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Fully differential two-stage Miller OTA with CMFB, first integrator} 0 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -160 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 120 -160 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 240 -160 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 360 -160 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} 480 -160 0 0 {name=p5 lab=SENP}
C {devices/ipin.sym} 600 -160 0 0 {name=p6 lab=SENN}
C {devices/ipin.sym} 720 -160 0 0 {name=p7 lab=VCM}
C {devices/iopin.sym} 840 -160 0 0 {name=p8 lab=IB}
C {devices/iopin.sym} 960 -160 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 1080 -160 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 0 0 0 {name=MB l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l0S lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0G lab=IB}
C {devices/lab_pin.sym} 60 30 0 1 {name=l0D lab=IB}
C {devices/lab_pin.sym} 60 0 0 1 {name=l0B lab=VDD}
T {bias diode, 10 uA, W/L 20 keeps the mirrors near 0.12 V saturation} 0 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MT l=2u w=600u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l1S lab=VDD}
C {devices/lab_pin.sym} 500 0 0 0 {name=l1G lab=IB}
C {devices/lab_pin.sym} 540 30 0 1 {name=l1D lab=TAIL}
C {devices/lab_pin.sym} 540 0 0 1 {name=l1B lab=VDD}
T {tail 150 uA, 15x MB, L=2u for output resistance} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M1P l=0.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l2S lab=TAIL}
C {devices/lab_pin.sym} 980 0 0 0 {name=l2G lab=INP}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l2D lab=XP}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2B lab=TAIL}
T {gm/ID above 20 at 75 uA, area for offset and 1/f} 960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=M1N l=0.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l3S lab=TAIL}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l3G lab=INN}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l3D lab=XN}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l3B lab=TAIL}
T {gm/ID above 20 at 75 uA, area for offset and 1/f} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=M3P l=1u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l4D lab=XP}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l4G lab=CF}
C {devices/lab_pin.sym} 1980 30 0 1 {name=l4S lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l4B lab=VSS}
T {CMFB-controlled half of the load, 2.5x MCF} 1920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 220 0 0 {name=M3N l=1u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 190 0 1 {name=l5D lab=XN}
C {devices/lab_pin.sym} 20 220 0 0 {name=l5G lab=CF}
C {devices/lab_pin.sym} 60 250 0 1 {name=l5S lab=VSS}
C {devices/lab_pin.sym} 60 220 0 1 {name=l5B lab=VSS}
T {CMFB-controlled half of the load, 2.5x MCF} 0 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M4P l=2u w=14.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 1 {name=l6D lab=XP}
C {devices/lab_pin.sym} 500 220 0 0 {name=l6G lab=CMX}
C {devices/lab_pin.sym} 540 250 0 1 {name=l6S lab=VSS}
C {devices/lab_pin.sym} 540 220 0 1 {name=l6B lab=VSS}
T {common-mode diode half of the load, L=2u and 29 um2 so its mismatch stays under the pair's} 480 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=M4N l=2u w=14.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l7D lab=XN}
C {devices/lab_pin.sym} 980 220 0 0 {name=l7G lab=CMX}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l7S lab=VSS}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l7B lab=VSS}
T {common-mode diode half of the load, L=2u and 29 um2 so its mismatch stays under the pair's} 960 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 220 0 0 {name=RMP w=0.5e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l8P lab=XP}
C {devices/lab_pin.sym} 1480 250 0 1 {name=l8M lab=CMX}
T {200k, sets X common mode, light in differential mode} 1440 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1960 220 0 0 {name=RMN w=0.5e-6 l=389e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 190 0 1 {name=l9P lab=XN}
C {devices/lab_pin.sym} 1960 250 0 1 {name=l9M lab=CMX}
T {200k, sets X common mode, light in differential mode} 1920 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 440 0 0 {name=M5P l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 410 0 1 {name=l10D lab=OUTP}
C {devices/lab_pin.sym} 20 440 0 0 {name=l10G lab=XP}
C {devices/lab_pin.sym} 60 470 0 1 {name=l10S lab=VSS}
C {devices/lab_pin.sym} 60 440 0 1 {name=l10B lab=VSS}
T {250 uA class A, gm for the second pole} 0 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=M5N l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 410 0 1 {name=l11D lab=OUTN}
C {devices/lab_pin.sym} 500 440 0 0 {name=l11G lab=XN}
C {devices/lab_pin.sym} 540 470 0 1 {name=l11S lab=VSS}
C {devices/lab_pin.sym} 540 440 0 1 {name=l11B lab=VSS}
T {250 uA class A, gm for the second pole} 480 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 440 0 0 {name=M6P l=0.5u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 410 0 1 {name=l12S lab=VDD}
C {devices/lab_pin.sym} 980 440 0 0 {name=l12G lab=IB}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l12D lab=OUTP}
C {devices/lab_pin.sym} 1020 440 0 1 {name=l12B lab=VDD}
T {output source 250 uA, 25x MB} 960 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 440 0 0 {name=M6N l=0.5u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 410 0 1 {name=l13S lab=VDD}
C {devices/lab_pin.sym} 1460 440 0 0 {name=l13G lab=IB}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l13D lab=OUTN}
C {devices/lab_pin.sym} 1500 440 0 1 {name=l13B lab=VDD}
T {output source 250 uA, 25x MB} 1440 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1960 440 0 0 {name=RZP w=1e-6 l=2.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 410 0 1 {name=l14P lab=XP}
C {devices/lab_pin.sym} 1960 470 0 1 {name=l14M lab=ZP}
T {nulling resistor, zero placed near the second pole} 1920 485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 40 660 0 0 {name=RZN w=1e-6 l=2.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 40 630 0 1 {name=l15P lab=XN}
C {devices/lab_pin.sym} 40 690 0 1 {name=l15M lab=ZN}
T {nulling resistor, zero placed near the second pole} 0 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 660 0 0 {name=CCP1 model=cap_cmim w=27e-6 l=13.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 630 0 1 {name=l161c0 lab=ZP}
C {devices/lab_pin.sym} 520 690 0 1 {name=l161c1 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 600 660 0 0 {name=CCP2 model=cap_cmim w=27e-6 l=13.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 630 0 1 {name=l162c0 lab=ZP}
C {devices/lab_pin.sym} 600 690 0 1 {name=l162c1 lab=OUTP}
T {Miller capacitor 1.1 pF for 230 MHz GBW, two halves for the common-centroid pair} 480 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 660 0 0 {name=CCN1 model=cap_cmim w=27e-6 l=13.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l171c0 lab=ZN}
C {devices/lab_pin.sym} 1000 690 0 1 {name=l171c1 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1080 660 0 0 {name=CCN2 model=cap_cmim w=27e-6 l=13.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 630 0 1 {name=l172c0 lab=ZN}
C {devices/lab_pin.sym} 1080 690 0 1 {name=l172c1 lab=OUTN}
T {Miller capacitor 1.1 pF for 230 MHz GBW, two halves for the common-centroid pair} 960 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 660 0 0 {name=RSP w=0.5e-6 l=583e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 630 0 1 {name=l18P lab=SENP}
C {devices/lab_pin.sym} 1480 690 0 1 {name=l18M lab=CMS}
T {300k common-mode sense, light against the 150k load} 1440 705 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1960 660 0 0 {name=RSN w=0.5e-6 l=583e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1960 630 0 1 {name=l19P lab=SENN}
C {devices/lab_pin.sym} 1960 690 0 1 {name=l19M lab=CMS}
T {300k common-mode sense, light against the 150k load} 1920 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 880 0 0 {name=CSP1 model=cap_cmim w=6e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 850 0 1 {name=l201c0 lab=SENP}
C {devices/lab_pin.sym} 40 910 0 1 {name=l201c1 lab=CMS}
C {sg13g2_pr/cap_cmim.sym} 120 880 0 0 {name=CSP2 model=cap_cmim w=6e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 850 0 1 {name=l202c0 lab=SENP}
C {devices/lab_pin.sym} 120 910 0 1 {name=l202c1 lab=CMS}
T {50 fF sense bypass above the RC corner, two halves for the common-centroid pair} 0 925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 880 0 0 {name=CSN1 model=cap_cmim w=6e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 850 0 1 {name=l211c0 lab=SENN}
C {devices/lab_pin.sym} 520 910 0 1 {name=l211c1 lab=CMS}
C {sg13g2_pr/cap_cmim.sym} 600 880 0 0 {name=CSN2 model=cap_cmim w=6e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 850 0 1 {name=l212c0 lab=SENN}
C {devices/lab_pin.sym} 600 910 0 1 {name=l212c1 lab=CMS}
T {50 fF sense bypass above the RC corner, two halves for the common-centroid pair} 480 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 880 0 0 {name=MCT l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l22S lab=VDD}
C {devices/lab_pin.sym} 980 880 0 0 {name=l22G lab=IB}
C {devices/lab_pin.sym} 1020 910 0 1 {name=l22D lab=CT}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l22B lab=VDD}
T {common-mode amplifier tail 30 uA} 960 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 880 0 0 {name=MCA l=0.3u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 850 0 1 {name=l23S lab=CT}
C {devices/lab_pin.sym} 1460 880 0 0 {name=l23G lab=CMS}
C {devices/lab_pin.sym} 1500 910 0 1 {name=l23D lab=CF}
C {devices/lab_pin.sym} 1500 880 0 1 {name=l23B lab=CT}
T {short L keeps the CMS node fast} 1440 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 880 0 0 {name=MCB l=0.3u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 850 0 1 {name=l24S lab=CT}
C {devices/lab_pin.sym} 1940 880 0 0 {name=l24G lab=VCM}
C {devices/lab_pin.sym} 1980 910 0 1 {name=l24D lab=CD}
C {devices/lab_pin.sym} 1980 880 0 1 {name=l24B lab=CT}
T {short L keeps the CMS node fast} 1920 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 1100 0 0 {name=MCF l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 1070 0 1 {name=l25D lab=CF}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l25G lab=CF}
C {devices/lab_pin.sym} 60 1130 0 1 {name=l25S lab=VSS}
C {devices/lab_pin.sym} 60 1100 0 1 {name=l25B lab=VSS}
T {CMFB diode, 15 uA} 0 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MCD l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l26D lab=CD}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l26G lab=CD}
C {devices/lab_pin.sym} 540 1130 0 1 {name=l26S lab=VSS}
C {devices/lab_pin.sym} 540 1100 0 1 {name=l26B lab=VSS}
T {dummy diode for symmetry} 480 1145 0 0 0.2 0.2 {}
