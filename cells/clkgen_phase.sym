v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -90 80 -90 80 90 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
T {RUN} -75 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -80 -50 {}
T {CK} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
T {OTHER} -75 -36 0 0 0.15 0.15 {}
L 4 80 -70 100 -70 {}
T {START_B} 75 -76 0 1 0.15 0.15 {}
L 4 80 -50 100 -50 {}
T {P} 75 -56 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {PB} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {LATE} 75 -16 0 1 0.15 0.15 {}
L 4 0 -110 0 -90 {}
T {VDD} 5 -88 0 0 0.15 0.15 {}
L 4 0 90 0 110 {}
T {VSS} 5 74 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=RUN dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=CK dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=OTHER dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=START_B dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=P dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=PB dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=LATE dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {@symname} -45 -6 0 0 0.25 0.25 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
