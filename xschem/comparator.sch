v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ratioed dynamic latch with triode input devices, followed by an SR latch} -600 -320 0 0 0.4 0.4 {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -120 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 0 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -600 40 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -600 80 0 0 {name=p7 lab=STB}
C {opin.sym} -600 120 0 0 {name=p8 lab=Q}
C {opin.sym} -600 160 0 0 {name=p9 lab=QB}
T {The input devices sit between the latch sources and VSS and stay in triode while the latch decides,
so each side pulls down with a conductance close to linear in its gate voltages. The reference devices
are 0.55 of the signal devices and their taps sit at VCM +- Vref/4 (2:4:2 ladder), so the two sides
balance at INP - INN = +Vref/4, or -Vref/4 with the references swapped. A linear conductance also
cancels the common mode of INP and INN against that of the taps.} -600 -280 0 0 0.25 0.25 {}
T {latch} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=outr}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=outl}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=outl}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=outr}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=outl}
C {lab_pin.sym} -20 120 0 0 {name=l10 lab=outr}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=xl}
C {lab_pin.sym} 20 120 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l13 lab=outr}
C {lab_pin.sym} 380 120 0 0 {name=l14 lab=outl}
C {lab_pin.sym} 420 150 0 0 {name=l15 lab=xr}
C {lab_pin.sym} 420 120 0 0 {name=l16 lab=VSS}
T {M6 to M9: cross-coupled pair, 2 um2 each. The triode devices turn an input step into a small current
step, so latch mismatch reaches the input amplified} 700 40 0 0 0.2 0.2 {}
T {reset} 180 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=strobe}
C {lab_pin.sym} 220 30 0 0 {name=l19 lab=outl}
C {lab_pin.sym} 220 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=strobe}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=outr}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VDD}
T {M10, M11: precharge both outputs to VDD while STB is low. M6, M7 and the input devices conduct during
reset, so these must overpower them. That current flows only in the gap, about 2% of a phase.
The input drains stay near VSS in reset and in the decision, so little kick reaches INP and INN} 700 -60 0 0 0.2 0.2 {}
T {triode input devices} -40 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=xl}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M2 l=1u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=l29 lab=xl}
C {lab_pin.sym} 180 240 0 0 {name=l30 lab=tapl}
C {lab_pin.sym} 220 270 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 240 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=l33 lab=xr}
C {lab_pin.sym} 380 240 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 420 270 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 240 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=M4 l=1u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l37 lab=xr}
C {lab_pin.sym} 580 240 0 0 {name=l38 lab=taph}
C {lab_pin.sym} 620 270 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 240 0 0 {name=l40 lab=VSS}
T {M1, M3 signal devices and M2, M4 reference devices, each its own instance, 1u long for a lower
threshold at 1.08 V and 0 C. 4 um2 for M1, M3 keeps the four devices at about 3.5 mV of threshold
sigma, and larger gates would load OUTP and OUTN, which the OTA must settle. Ratio 0.55, not 1/2:
at exactly 1/2 the thresholds read 8 mV to 11 mV inside Vref/4 at ss_cold, ss_hot and 1.08 V on tt,
because the latch current leaves a drain voltage on the input devices and their current is then
not quite linear in the gate voltage} 700 210 0 0 0.2 0.2 {}
T {strobe buffer} -40 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l42 lab=STB}
C {lab_pin.sym} 20 510 0 0 {name=l43 lab=strobe_n}
C {lab_pin.sym} 20 480 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=strobe_n}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=STB}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 180 480 0 0 {name=l50 lab=strobe_n}
C {lab_pin.sym} 220 510 0 0 {name=l51 lab=strobe}
C {lab_pin.sym} 220 480 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l53 lab=strobe}
C {lab_pin.sym} 180 600 0 0 {name=l54 lab=strobe_n}
C {lab_pin.sym} 220 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l56 lab=VSS}
T {M14 to M17: two inverters give M10 and M11 a sharp local edge, so neither side starts early} 300 480 0 0 0.2 0.2 {}
T {output buffers} 880 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l58 lab=outl}
C {lab_pin.sym} 920 30 0 0 {name=l59 lab=setl}
C {lab_pin.sym} 920 0 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l61 lab=setl}
C {lab_pin.sym} 880 120 0 0 {name=l62 lab=outl}
C {lab_pin.sym} 920 150 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 120 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l66 lab=outr}
C {lab_pin.sym} 1120 30 0 0 {name=l67 lab=setr}
C {lab_pin.sym} 1120 0 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 120 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 90 0 0 {name=l69 lab=setr}
C {lab_pin.sym} 1080 120 0 0 {name=l70 lab=outr}
C {lab_pin.sym} 1120 150 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1120 120 0 0 {name=l72 lab=VSS}
T {M18 to M21: small inverters, so outl and outr see the same load whatever Q holds.
Gates of the SR latch on outl and outr directly would load the side of the last decision more} 880 180 0 0 0.2 0.2 {}
T {SR latch} 1280 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l74 lab=setr}
C {lab_pin.sym} 1320 30 0 0 {name=l75 lab=pq}
C {lab_pin.sym} 1320 0 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 120 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 0 {name=l77 lab=pq}
C {lab_pin.sym} 1280 120 0 0 {name=l78 lab=QB}
C {lab_pin.sym} 1320 150 0 0 {name=l79 lab=Q}
C {lab_pin.sym} 1320 120 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 1280 240 0 0 {name=l82 lab=setr}
C {lab_pin.sym} 1320 270 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1320 240 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 240 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 210 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 1480 240 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 1520 270 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 240 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l90 lab=setl}
C {lab_pin.sym} 1720 30 0 0 {name=l91 lab=pqb}
C {lab_pin.sym} 1720 0 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 120 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 90 0 0 {name=l93 lab=pqb}
C {lab_pin.sym} 1680 120 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 1720 150 0 0 {name=l95 lab=QB}
C {lab_pin.sym} 1720 120 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 240 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 210 0 0 {name=l97 lab=QB}
C {lab_pin.sym} 1680 240 0 0 {name=l98 lab=setl}
C {lab_pin.sym} 1720 270 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1720 240 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 240 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 210 0 0 {name=l101 lab=QB}
C {lab_pin.sym} 1880 240 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 1920 270 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1920 240 0 0 {name=l104 lab=VSS}
T {M22 to M29: two NOR gates, NMOS 1u and series PMOS 2u, to drive about 20 fF of logic inputs
and the gating of the integrator core. setl and setr are both low during reset, so the latch holds} 1280 300 0 0 0.2 0.2 {}
T {reference ladder} -40 680 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 760 0 0 {name=R1 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 730 0 0 {name=l105 lab=VREFP}
C {lab_pin.sym} 0 790 0 0 {name=l106 lab=ref1}
C {sg13g2_pr/rppd.sym} 150 760 0 0 {name=R2 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 730 0 0 {name=l107 lab=ref1}
C {lab_pin.sym} 150 790 0 0 {name=l108 lab=taph}
C {sg13g2_pr/rppd.sym} 300 760 0 0 {name=R3 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 730 0 0 {name=l109 lab=taph}
C {lab_pin.sym} 300 790 0 0 {name=l110 lab=ref2}
C {sg13g2_pr/rppd.sym} 450 760 0 0 {name=R4 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 730 0 0 {name=l111 lab=ref2}
C {lab_pin.sym} 450 790 0 0 {name=l112 lab=mid}
C {sg13g2_pr/rppd.sym} 600 760 0 0 {name=R5 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 730 0 0 {name=l113 lab=mid}
C {lab_pin.sym} 600 790 0 0 {name=l114 lab=ref3}
C {sg13g2_pr/rppd.sym} 750 760 0 0 {name=R6 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 730 0 0 {name=l115 lab=ref3}
C {lab_pin.sym} 750 790 0 0 {name=l116 lab=tapl}
C {sg13g2_pr/rppd.sym} 900 760 0 0 {name=R7 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 730 0 0 {name=l117 lab=tapl}
C {lab_pin.sym} 900 790 0 0 {name=l118 lab=ref4}
C {sg13g2_pr/rppd.sym} 1050 760 0 0 {name=R8 w=0.5e-6 l=97e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 730 0 0 {name=l119 lab=ref4}
C {lab_pin.sym} 1050 790 0 0 {name=l120 lab=VREFN}
T {R1 to R8: eight equal 50 kOhm units (192 squares of rppd each), 400 kOhm in all, 1.25 uA from VREFP
to VREFN. The taps are two units in from each end} 1200 730 0 0 0.2 0.2 {}
T {tap decoupling} -40 880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C1 model=cap_cmim w=28.0e-6 l=28.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l121 lab=taph}
C {lab_pin.sym} 0 990 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 150 960 0 0 {name=C2 model=cap_cmim w=28.0e-6 l=28.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 930 0 0 {name=l123 lab=tapl}
C {lab_pin.sym} 150 990 0 0 {name=l124 lab=VSS}
T {C1, C2: 1.2 pF each hold the taps against the gate charge of M2 and M4 at the strobe} 250 930 0 0 0.2 0.2 {}
T {estimated wire loads} 380 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 400 1100 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l125 lab=outl}
C {lab_pin.sym} 400 1130 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 1100 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l127 lab=outr}
C {lab_pin.sym} 500 1130 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l129 lab=xl}
C {lab_pin.sym} 600 1130 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 1100 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 1070 0 0 {name=l131 lab=xr}
C {lab_pin.sym} 700 1130 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 1100 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l133 lab=strobe}
C {lab_pin.sym} 800 1130 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1100 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l135 lab=Q}
C {lab_pin.sym} 900 1130 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1100 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=l137 lab=QB}
C {lab_pin.sym} 1000 1130 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1100 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l139 lab=taph}
C {lab_pin.sym} 1100 1130 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l141 lab=tapl}
C {lab_pin.sym} 1200 1130 0 0 {name=l142 lab=VSS}
T {C3 to C11: short local wires 1 to 2 fF, the strobe line, the outputs and the tap lines across the ladder 3 fF} 380 1160 0 0 0.2 0.2 {}
