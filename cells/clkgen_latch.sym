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
T {IN} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
T {EN} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {ENB} -75 -16 0 0 0.15 0.15 {}
L 4 80 -50 100 -50 {}
T {X} 75 -56 0 1 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {XB} 75 -36 0 1 0.15 0.15 {}
L 4 0 -90 0 -70 {}
T {VDD} 5 -68 0 0 0.15 0.15 {}
L 4 0 70 0 90 {}
T {VSS} 5 54 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=IN dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=EN dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ENB dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=X dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=XB dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} -45 -6 0 0 0.25 0.25 {}
T {@name} 85 -90 0 0 0.2 0.2 {}
