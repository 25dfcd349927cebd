v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dynamic latch with a signal pair and a reference pair, followed by an SR latch} -600 -320 0 0 0.4 0.4 {}
T {The reference pair is the same size as the signal pair, and its taps sit at VCM +- Vref/8 (3:2:3 ladder).
At the threshold the four input gates then form two equal pairs (INP = taph, INN = tapl),
so the threshold is exactly taph - tapl = Vref/4 whatever the devices' I-V law at the corner.
With a half-size pair on taps at VCM +- Vref/4 the threshold is Vref/4 only in square law,
and at 1.08 V these gates sit near weak inversion.} -600 -280 0 0 0.25 0.25 {}

C {iopin.sym} -600 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 0 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -600 40 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -600 80 0 0 {name=p7 lab=STB}
C {opin.sym} -600 120 0 0 {name=p8 lab=Q}
C {opin.sym} -600 160 0 0 {name=p9 lab=QB}

T {latch} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M8 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=outl}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=outr}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M9 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=outr}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=outl}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M6 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=outl}
C {lab_pin.sym} 20 150 0 0 {name=l10 lab=xl}
C {lab_pin.sym} -20 120 0 0 {name=l11 lab=outr}
C {lab_pin.sym} 20 120 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M7 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l13 lab=outr}
C {lab_pin.sym} 420 150 0 0 {name=l14 lab=xr}
C {lab_pin.sym} 380 120 0 0 {name=l15 lab=outl}
C {lab_pin.sym} 420 120 0 0 {name=l16 lab=VSS}
T {M6 to M9: cross-coupled pair, 0.4u long. Their offset reaches the input about 0.65 times
(M6, M7), so 1.6 um2 keeps them below the input pairs' share} 700 40 0 0 0.2 0.2 {}

T {reset} 180 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l18 lab=outl}
C {lab_pin.sym} 180 0 0 0 {name=l19 lab=strobe}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l22 lab=outr}
C {lab_pin.sym} 580 0 0 0 {name=l23 lab=strobe}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 220 150 0 0 {name=l26 lab=xl}
C {lab_pin.sym} 180 120 0 0 {name=l27 lab=strobe}
C {lab_pin.sym} 220 120 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 620 150 0 0 {name=l30 lab=xr}
C {lab_pin.sym} 580 120 0 0 {name=l31 lab=strobe}
C {lab_pin.sym} 620 120 0 0 {name=l32 lab=VDD}
T {M10 to M13: minimum size, the 7 ns reset only has to charge about 20 fF.
M12, M13 also return xl and xr to VDD, so the last decision leaves no charge behind} 700 -60 0 0 0.2 0.2 {}

T {input pairs} -40 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l33 lab=xl}
C {lab_pin.sym} -20 240 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 20 270 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 20 240 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l37 lab=xl}
C {lab_pin.sym} 180 240 0 0 {name=l38 lab=tapl}
C {lab_pin.sym} 220 270 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 220 240 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l41 lab=xr}
C {lab_pin.sym} 380 240 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 420 270 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 420 240 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l45 lab=xr}
C {lab_pin.sym} 580 240 0 0 {name=l46 lab=taph}
C {lab_pin.sym} 620 270 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 620 240 0 0 {name=l48 lab=VSS}
T {M1, M3 signal pair and M2, M4 reference pair: four equal devices, each its own instance.
2 um2 each gives 2.8 mV of threshold sigma per device, about 6 mV at the input for all four.
Doubling them gains little, because their gate charge sets the kick on the taps.
0.5u long for a lower threshold than minimum length at 1.08 V, 0 C} 700 210 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l49 lab=tail}
C {lab_pin.sym} -20 360 0 0 {name=l50 lab=strobe}
C {lab_pin.sym} 20 390 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l52 lab=VSS}
T {M5: tail switch, wide and short so the tail falls fast after the strobe} 700 330 0 0 0.2 0.2 {}

T {strobe buffer} -40 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 20 510 0 0 {name=l58 lab=strobe_n}
C {lab_pin.sym} -20 480 0 0 {name=l59 lab=STB}
C {lab_pin.sym} 20 480 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=strobe_n}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=STB}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 220 510 0 0 {name=l66 lab=strobe}
C {lab_pin.sym} 180 480 0 0 {name=l67 lab=strobe_n}
C {lab_pin.sym} 220 480 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l69 lab=strobe}
C {lab_pin.sym} 180 600 0 0 {name=l70 lab=strobe_n}
C {lab_pin.sym} 220 630 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l72 lab=VSS}
T {M14 to M17: strobe buffer. The reset devices of the two sides turn off at slightly different
gate voltages, and with the 0.5 ns strobe edge that skew gives one side a head start.
A sharp local edge on M5 and M10 to M13 keeps that skew small} 300 480 0 0 0.2 0.2 {}

T {output buffers} 880 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l74 lab=setl}
C {lab_pin.sym} 880 0 0 0 {name=l75 lab=outl}
C {lab_pin.sym} 920 0 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l77 lab=setl}
C {lab_pin.sym} 880 120 0 0 {name=l78 lab=outl}
C {lab_pin.sym} 920 150 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 120 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1120 30 0 0 {name=l82 lab=setr}
C {lab_pin.sym} 1080 0 0 0 {name=l83 lab=outr}
C {lab_pin.sym} 1120 0 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 90 0 0 {name=l85 lab=setr}
C {lab_pin.sym} 1080 120 0 0 {name=l86 lab=outr}
C {lab_pin.sym} 1120 150 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1120 120 0 0 {name=l88 lab=VSS}
T {M18 to M21: small inverters, so outl and outr see the same load whatever Q holds.
Both inverters sit in the same state when a decision starts. Gates of the SR latch
on outl and outr directly load the side of the last decision more and add hysteresis} 880 180 0 0 0.2 0.2 {}

T {SR latch} 1280 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l90 lab=pq}
C {lab_pin.sym} 1280 0 0 0 {name=l91 lab=setr}
C {lab_pin.sym} 1320 0 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l93 lab=pq}
C {lab_pin.sym} 1320 150 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 1280 120 0 0 {name=l95 lab=QB}
C {lab_pin.sym} 1320 120 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 1280 240 0 0 {name=l98 lab=setr}
C {lab_pin.sym} 1320 270 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1320 240 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 240 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 210 0 0 {name=l101 lab=Q}
C {lab_pin.sym} 1480 240 0 0 {name=l102 lab=QB}
C {lab_pin.sym} 1520 270 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1520 240 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1720 30 0 0 {name=l106 lab=pqb}
C {lab_pin.sym} 1680 0 0 0 {name=l107 lab=setl}
C {lab_pin.sym} 1720 0 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 120 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 90 0 0 {name=l109 lab=pqb}
C {lab_pin.sym} 1720 150 0 0 {name=l110 lab=QB}
C {lab_pin.sym} 1680 120 0 0 {name=l111 lab=Q}
C {lab_pin.sym} 1720 120 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 240 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 210 0 0 {name=l113 lab=QB}
C {lab_pin.sym} 1680 240 0 0 {name=l114 lab=setl}
C {lab_pin.sym} 1720 270 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1720 240 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 240 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 210 0 0 {name=l117 lab=QB}
C {lab_pin.sym} 1880 240 0 0 {name=l118 lab=Q}
C {lab_pin.sym} 1920 270 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1920 240 0 0 {name=l120 lab=VSS}
T {M22 to M29: two NOR gates, NMOS 1u and series PMOS 2u, to drive about 20 fF of logic inputs.
setl and setr are both low during reset, so the latch holds the last decision} 1280 300 0 0 0.2 0.2 {}

T {reference ladder} -40 680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 760 0 0 {name=R1 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 730 0 0 {name=l121 lab=VREFP}
C {lab_pin.sym} 0 790 0 0 {name=l122 lab=ref1}
C {sg13g2_pr/rppd.sym} 150 760 0 0 {name=R2 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 730 0 0 {name=l123 lab=ref1}
C {lab_pin.sym} 150 790 0 0 {name=l124 lab=ref2}
C {sg13g2_pr/rppd.sym} 300 760 0 0 {name=R3 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 730 0 0 {name=l125 lab=ref2}
C {lab_pin.sym} 300 790 0 0 {name=l126 lab=taph}
C {sg13g2_pr/rppd.sym} 450 760 0 0 {name=R4 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 730 0 0 {name=l127 lab=taph}
C {lab_pin.sym} 450 790 0 0 {name=l128 lab=mid}
C {sg13g2_pr/rppd.sym} 600 760 0 0 {name=R5 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 730 0 0 {name=l129 lab=mid}
C {lab_pin.sym} 600 790 0 0 {name=l130 lab=tapl}
C {sg13g2_pr/rppd.sym} 750 760 0 0 {name=R6 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 730 0 0 {name=l131 lab=tapl}
C {lab_pin.sym} 750 790 0 0 {name=l132 lab=ref3}
C {sg13g2_pr/rppd.sym} 900 760 0 0 {name=R7 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 730 0 0 {name=l133 lab=ref3}
C {lab_pin.sym} 900 790 0 0 {name=l134 lab=ref4}
C {sg13g2_pr/rppd.sym} 1050 760 0 0 {name=R8 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 730 0 0 {name=l135 lab=ref4}
C {lab_pin.sym} 1050 790 0 0 {name=l136 lab=VREFN}
T {R1 to R8: eight equal 50 kOhm units (192 squares of rppd each), 400 kOhm in all.
That is 1.25 uA from VREFP to VREFN, about half of the comparator's power} 1200 730 0 0 0.2 0.2 {}

T {tap decoupling} -40 880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C1 model=cap_cmim w=28.0e-6 l=28.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l137 lab=taph}
C {lab_pin.sym} 0 990 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 150 960 0 0 {name=C2 model=cap_cmim w=28.0e-6 l=28.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 930 0 0 {name=l139 lab=tapl}
C {lab_pin.sym} 150 990 0 0 {name=l140 lab=VSS}
T {C1, C2: 1.2 pF each. The tail kicks all four gates alike during reset, but the OTA
recovers INP and INN within the 7 ns reset while the taps (94 kOhm) take 110 ns.
The remaining step on the taps scales the threshold up by about 3% (4 mV) at 1.2 pF,
5% at 0.6 pF. About 2% of a kick is left at the next strobe} 250 930 0 0 0.2 0.2 {}

T {estimated wire loads} 380 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 400 1100 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l141 lab=outl}
C {lab_pin.sym} 400 1130 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 1100 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l143 lab=outr}
C {lab_pin.sym} 500 1130 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l145 lab=tail}
C {lab_pin.sym} 600 1130 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1100 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l149 lab=xl}
C {lab_pin.sym} 800 1130 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1100 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l151 lab=xr}
C {lab_pin.sym} 900 1130 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1100 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=l153 lab=strobe}
C {lab_pin.sym} 1000 1130 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1100 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l155 lab=Q}
C {lab_pin.sym} 1100 1130 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l157 lab=QB}
C {lab_pin.sym} 1200 1130 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 1100 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l159 lab=taph}
C {lab_pin.sym} 1300 1130 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 1100 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l161 lab=tapl}
C {lab_pin.sym} 1400 1130 0 0 {name=l162 lab=VSS}
T {C3 to C12: short local wires 1 to 2 fF, the strobe line, the outputs and the tap lines across the ladder 3 fF} 380 1160 0 0 0.2 0.2 {}
