v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 -100 140 {}
L 4 -100 -140 100 0 {}
L 4 -100 140 100 0 {}
L 4 -140 -120 -100 -120 {}
L 4 -140 -100 -100 -100 {}
L 4 -140 -40 -100 -40 {}
L 4 -140 40 -100 40 {}
L 4 100 -20 140 -20 {}
L 4 100 20 140 20 {}
L 4 -140 100 -100 100 {}
L 4 -140 120 -100 120 {}
L 4 -20 -200 -20 -85 {}
L 4 20 -200 20 -15 {}
L 4 -20 200 -20 85 {}
L 4 20 200 20 15 {}
B 5 -22.5 -202.5 -17.5 -197.5 {name=VDD dir=inout}
B 5 -22.5 197.5 -17.5 202.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INP dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=INN dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=out}
B 5 17.5 -202.5 22.5 -197.5 {name=VCM dir=in}
B 5 17.5 197.5 22.5 202.5 {name=IB dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=P1 dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=P1B dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=P2 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=P2B dir=in}
T {VDD} -25 -195 0 1 0.2 0.2 {}
T {VSS} -25 180 0 1 0.2 0.2 {}
T {INP} -95 -48 0 0 0.2 0.2 {}
T {INN} -95 32 0 0 0.2 0.2 {}
T {OUTP} 135 -38 0 1 0.2 0.2 {}
T {OUTN} 135 22 0 1 0.2 0.2 {}
T {VCM} 25 -195 0 0 0.2 0.2 {}
T {IB} 25 180 0 0 0.2 0.2 {}
T {P1} -95 -128 0 0 0.2 0.2 {}
T {P1B} -95 -108 0 0 0.2 0.2 {}
T {P2} -95 92 0 0 0.2 0.2 {}
T {P2B} -95 112 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 60 -90 0 0 0.2 0.2 {}
