v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 100 0 120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 60 -80 60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VREFP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREFN dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=STB dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=Q dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=QB dir=out}
T {VDD} 5 -115 0 0 0.2 0.2 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
T {INP} -75 -87 0 0 0.2 0.2 {}
T {INN} -75 -67 0 0 0.2 0.2 {}
T {VREFP} -75 -27 0 0 0.2 0.2 {}
T {VREFN} -75 -7 0 0 0.2 0.2 {}
T {STB} -75 53 0 0 0.2 0.2 {}
T {Q} 65 -47 0 0 0.2 0.2 {}
T {QB} 55 -27 0 0 0.2 0.2 {}
T {@symname} -40 20 0 0 0.25 0.25 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
