v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
T {D} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {START_B} -75 -16 0 0 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {N} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {PB} 75 -16 0 1 0.15 0.15 {}
L 4 0 -70 0 -50 {}
T {VDD} 5 -48 0 0 0.15 0.15 {}
L 4 0 50 0 70 {}
T {VSS} 5 34 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=D dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=START_B dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=N dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=PB dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -45 -6 0 0 0.25 0.25 {}
T {@name} 85 -70 0 0 0.2 0.2 {}
