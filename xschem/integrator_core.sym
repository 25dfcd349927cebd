v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -300 100 300 {}
T {@symname} -60 -330 0 0 0.3 0.3 {}
T {@name} -60 305 0 0 0.2 0.2 {}
L 4 -140 -280 -100 -280 {}
B 5 -142.5 -282.5 -137.5 -277.5 {name=VDD dir=inout}
T {VDD} -95 -286 0 0 0.15 0.15 {}
L 4 -140 -260 -100 -260 {}
B 5 -142.5 -262.5 -137.5 -257.5 {name=VSS dir=inout}
T {VSS} -95 -266 0 0 0.15 0.15 {}
L 4 -140 -240 -100 -240 {}
B 5 -142.5 -242.5 -137.5 -237.5 {name=INP dir=in}
T {INP} -95 -246 0 0 0.15 0.15 {}
L 4 -140 -220 -100 -220 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=INN dir=in}
T {INN} -95 -226 0 0 0.15 0.15 {}
L 4 -140 -200 -100 -200 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=VREFP dir=in}
T {VREFP} -95 -206 0 0 0.15 0.15 {}
L 4 -140 -180 -100 -180 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=VREFN dir=in}
T {VREFN} -95 -186 0 0 0.15 0.15 {}
L 4 -140 -160 -100 -160 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=VCM dir=in}
T {VCM} -95 -166 0 0 0.15 0.15 {}
L 4 -140 -140 -100 -140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=VCMI dir=in}
T {VCMI} -95 -146 0 0 0.15 0.15 {}
L 4 -140 -120 -100 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=IB dir=in}
T {IB} -95 -126 0 0 0.15 0.15 {}
L 4 100 -280 140 -280 {}
B 5 137.5 -282.5 142.5 -277.5 {name=OUTP dir=out}
T {OUTP} 95 -286 0 1 0.15 0.15 {}
L 4 100 -260 140 -260 {}
B 5 137.5 -262.5 142.5 -257.5 {name=OUTN dir=out}
T {OUTN} 95 -266 0 1 0.15 0.15 {}
L 4 -140 -100 -100 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=P1 dir=in}
T {P1} -95 -106 0 0 0.15 0.15 {}
L 4 -140 -80 -100 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=P1B dir=in}
T {P1B} -95 -86 0 0 0.15 0.15 {}
L 4 -140 -60 -100 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=P2 dir=in}
T {P2} -95 -66 0 0 0.15 0.15 {}
L 4 -140 -40 -100 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=P2B dir=in}
T {P2B} -95 -46 0 0 0.15 0.15 {}
L 4 -140 -20 -100 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=P1E dir=in}
T {P1E} -95 -26 0 0 0.15 0.15 {}
L 4 -140 0 -100 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=P1EB dir=in}
T {P1EB} -95 -6 0 0 0.15 0.15 {}
L 4 -140 20 -100 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=P2E dir=in}
T {P2E} -95 14 0 0 0.15 0.15 {}
L 4 -140 40 -100 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=P2EB dir=in}
T {P2EB} -95 34 0 0 0.15 0.15 {}
L 4 -140 60 -100 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=RES dir=in}
T {RES} -95 54 0 0 0.15 0.15 {}
L 4 -140 80 -100 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=CNT dir=in}
T {CNT} -95 74 0 0 0.15 0.15 {}
L 4 -140 100 -100 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=CYC dir=in}
T {CYC} -95 94 0 0 0.15 0.15 {}
L 4 -140 120 -100 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=SIDE dir=in}
T {SIDE} -95 114 0 0 0.15 0.15 {}
L 4 -140 140 -100 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=DH dir=in}
T {DH} -95 134 0 0 0.15 0.15 {}
L 4 -140 160 -100 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=DHB dir=in}
T {DHB} -95 154 0 0 0.15 0.15 {}
L 4 -140 180 -100 180 {}
B 5 -142.5 177.5 -137.5 182.5 {name=DL dir=in}
T {DL} -95 174 0 0 0.15 0.15 {}
L 4 -140 200 -100 200 {}
B 5 -142.5 197.5 -137.5 202.5 {name=DLB dir=in}
T {DLB} -95 194 0 0 0.15 0.15 {}
