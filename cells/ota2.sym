v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -70 80 -70 80 70 -80 70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
T {INP} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
T {INN} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {SENP} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {SENN} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {VCM} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
T {IB} -75 44 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {OUTP} 75 -26 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {OUTN} 75 14 0 1 0.15 0.15 {}
L 4 0 -90 0 -70 {}
T {VDD} 5 -68 0 0 0.15 0.15 {}
L 4 0 70 0 90 {}
T {VSS} 5 54 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SENP dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=SENN dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=VCM dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=IB dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} -30 -6 0 0 0.25 0.25 {}
T {@name} 85 -90 0 0 0.2 0.2 {}
