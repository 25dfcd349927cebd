v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -160 100 160 {}
T {@symname} -60 -190 0 0 0.3 0.3 {}
T {@name} -60 165 0 0 0.2 0.2 {}
L 4 -140 -140 -100 -140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=CLK dir=in}
T {CLK} -95 -146 0 0 0.15 0.15 {}
L 4 100 -140 140 -140 {}
B 5 137.5 -142.5 142.5 -137.5 {name=P1 dir=out}
T {P1} 95 -146 0 1 0.15 0.15 {}
L 4 100 -120 140 -120 {}
B 5 137.5 -122.5 142.5 -117.5 {name=P1B dir=out}
T {P1B} 95 -126 0 1 0.15 0.15 {}
L 4 100 -100 140 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=P2 dir=out}
T {P2} 95 -106 0 1 0.15 0.15 {}
L 4 100 -80 140 -80 {}
B 5 137.5 -82.5 142.5 -77.5 {name=P2B dir=out}
T {P2B} 95 -86 0 1 0.15 0.15 {}
L 4 100 -60 140 -60 {}
B 5 137.5 -62.5 142.5 -57.5 {name=P1E dir=out}
T {P1E} 95 -66 0 1 0.15 0.15 {}
L 4 100 -40 140 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=P1EB dir=out}
T {P1EB} 95 -46 0 1 0.15 0.15 {}
L 4 100 -20 140 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=P2E dir=out}
T {P2E} 95 -26 0 1 0.15 0.15 {}
L 4 100 0 140 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=P2EB dir=out}
T {P2EB} 95 -6 0 1 0.15 0.15 {}
L 4 100 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=STB dir=out}
T {STB} 95 14 0 1 0.15 0.15 {}
L 4 100 40 140 40 {}
B 5 137.5 37.5 142.5 42.5 {name=CLKO dir=out}
T {CLKO} 95 34 0 1 0.15 0.15 {}
L 4 -140 -120 -100 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VDD dir=inout}
T {VDD} -95 -126 0 0 0.15 0.15 {}
L 4 -140 -100 -100 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VSS dir=inout}
T {VSS} -95 -106 0 0 0.15 0.15 {}
