v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -110 80 -110 80 110 -80 110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
T {D} -75 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -80 -70 {}
T {CK} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
T {CKB} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
T {CLR} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {CLRB} -75 -16 0 0 0.15 0.15 {}
L 4 80 -90 100 -90 {}
T {Q} 75 -96 0 1 0.15 0.15 {}
L 4 0 -130 0 -110 {}
T {VDD} 5 -108 0 0 0.15 0.15 {}
L 4 0 110 0 130 {}
T {VSS} 5 94 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=D dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=CK dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=CKB dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=CLR dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=CLRB dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=Q dir=out}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
T {@symname} -45 -6 0 0 0.25 0.25 {}
T {@name} 85 -130 0 0 0.2 0.2 {}
