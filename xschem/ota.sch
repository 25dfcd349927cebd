v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded cascode OTA, PMOS input pair in its own well, regulated NMOS cascodes, switched-capacitor CMFB of constant load
after "A 20 uW 95 dB DR Single-Bit Delta-Sigma Modulator for Portable Measurement Applications", section III.A (Fig. 7)} -200 -500 0 0 0.35 0.35 {}
T {Every current is a multiple of the 2 uA drawn from IB by the bias cell.
The CMFB compares the output common mode with VCM and sets the gate of the top PMOS sources (net cmfb).
Its reference level is the IB diode voltage, because the top sources are two units of that diode.} -200 -400 0 0 0.25 0.25 {}

C {iopin.sym} -200 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -190 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -130 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 -100 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -200 -70 0 0 {name=p7 lab=VCM}
C {iopin.sym} -200 -40 0 0 {name=p8 lab=IB}
C {ipin.sym} -200 -10 0 0 {name=p9 lab=P1}
C {ipin.sym} -200 20 0 0 {name=p10 lab=P1B}
C {ipin.sym} -200 50 0 0 {name=p11 lab=P2}
C {ipin.sym} -200 80 0 0 {name=p12 lab=P2B}

T {bias} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREF l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {unit PMOS, 2 uA at 0.4 uA/um,
weak inversion; L 1u for ro} -30 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MNFEED l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {one unit, 2 uA
into the NMOS reference} 270 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MRLOAD l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=boost_rep}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {half unit, 1 uA,
as the booster loads} 570 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPCAS l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pcas}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=pcas}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
T {narrow diode in strong inversion at 1 uA,
its overdrive leaves 0.13 V (0 C) to 0.18 V (85 C)
across the top sources, tracking their saturation voltage} 870 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MRCAS l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 280 250 0 0 {name=l18 lab=boost_rep}
C {lab_pin.sym} 320 280 0 1 {name=l19 lab=fold_rep}
C {lab_pin.sym} 320 250 0 1 {name=l20 lab=VSS}
T {replica of the output cascode,
the NMOS reference sees the fold-node voltage} 270 300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MNREF l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l21 lab=fold_rep}
C {lab_pin.sym} 280 500 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 320 530 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l24 lab=VSS}
T {unit NMOS sink, 2 uA; L 2u for ro,
Vds equal to the sinks so the ratio holds} 270 550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MRBOOST l=2u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l25 lab=boost_rep}
C {lab_pin.sym} 580 500 0 0 {name=l26 lab=fold_rep}
C {lab_pin.sym} 620 530 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l28 lab=VSS}
T {replica booster} 570 550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MPCSINK l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l29 lab=pcas}
C {lab_pin.sym} 880 500 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 920 530 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l32 lab=VSS}
T {half unit, 1 uA} 870 550 0 0 0.2 0.2 {}

T {input pair and folding sinks} 1300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MTAIL l=1u w=5u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l34 lab=IB}
C {lab_pin.sym} 1520 30 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1520 0 0 1 {name=l36 lab=VDD}
T {ten units, 20 uA, at the current density
of the eight that kept 0.23 V at 1.08 V
with the input at 0.35 V} 1470 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1300 250 0 0 {name=MINP l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1280 250 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 1320 280 0 1 {name=l39 lab=fold_n}
C {lab_pin.sym} 1320 250 0 1 {name=l40 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 250 0 0 {name=MINN l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 220 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 1680 250 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 1720 280 0 1 {name=l43 lab=fold_p}
C {lab_pin.sym} 1720 250 0 1 {name=l44 lab=tail}
T {10 uA each at 0.17 uA/um, near weak inversion;
8 uA gave gm about 170 uS and a cyclic step of
356.6 ns at ss_cold, 10 uA gives 339.8 ns. Bulk on
the common source, so the input works down to 0.1 V} 1270 300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=MSINKN l=2u w=8u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l45 lab=fold_n}
C {lab_pin.sym} 1280 500 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 1320 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 500 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=MSINKP l=2u w=8u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l49 lab=fold_p}
C {lab_pin.sym} 1680 500 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 1720 530 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1720 500 0 1 {name=l52 lab=VSS}
T {twelve units, 24 uA: above the 20 uA tail, so a cascode keeps
4 uA when the pair steers the whole tail into its fold node, with
room for the tail-to-sink mirror error and the tail node's own
transient current; 10 uA of the pair plus 14 uA for the output branch} 1270 550 0 0 0.2 0.2 {}

T {output branches} 2100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MTOPN l=1u w=5.8u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l54 lab=cmfb}
C {lab_pin.sym} 2120 30 0 1 {name=l55 lab=source_n}
C {lab_pin.sym} 2120 0 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MTOPP l=1u w=5.8u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2480 0 0 0 {name=l58 lab=cmfb}
C {lab_pin.sym} 2520 30 0 1 {name=l59 lab=source_p}
C {lab_pin.sym} 2520 0 0 1 {name=l60 lab=VDD}
T {seven units of the IB diode, 16% wider because they run at 0.15 V
against 0.45 V in the diode; 14 uA, gate from the CMFB} 2140 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPCN l=1u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l61 lab=source_n}
C {lab_pin.sym} 2080 200 0 0 {name=l62 lab=pcas}
C {lab_pin.sym} 2120 230 0 1 {name=l63 lab=OUTN}
C {lab_pin.sym} 2120 200 0 1 {name=l64 lab=source_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 200 0 0 {name=MPCP l=1u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l65 lab=source_p}
C {lab_pin.sym} 2480 200 0 0 {name=l66 lab=pcas}
C {lab_pin.sym} 2520 230 0 1 {name=l67 lab=OUTP}
C {lab_pin.sym} 2520 200 0 1 {name=l68 lab=source_p}
T {wide PMOS cascode in its own well, low Vdsat for the top
of the swing; L 1u for ro, since the 14 uA branch sets the gain} 2140 245 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MNCN l=0.5u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} 2080 400 0 0 {name=l70 lab=boost_n}
C {lab_pin.sym} 2120 430 0 1 {name=l71 lab=fold_n}
C {lab_pin.sym} 2120 400 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MNCP l=0.5u w=30u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 2480 400 0 0 {name=l74 lab=boost_p}
C {lab_pin.sym} 2520 430 0 1 {name=l75 lab=fold_p}
C {lab_pin.sym} 2520 400 0 1 {name=l76 lab=VSS}
T {NMOS cascode, regulated by the booster, because NMOS gm/gds
is only 20 to 30 here; three fingers for the 14 uA branch, so it
keeps its drain-source room at the low end of the swing} 2140 445 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MBOOSTN l=2u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l77 lab=boost_n}
C {lab_pin.sym} 2080 600 0 0 {name=l78 lab=fold_n}
C {lab_pin.sym} 2120 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MBOOSTP l=2u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l81 lab=boost_p}
C {lab_pin.sym} 2480 600 0 0 {name=l82 lab=fold_p}
C {lab_pin.sym} 2520 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2520 600 0 1 {name=l84 lab=VSS}
T {booster, 1 uA: its Vgs sets the fold node (0.19 V at ff_cold,
0.26 V at ss_cold); small gate to keep the fold-node pole high} 2140 645 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MBLOADN l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2080 800 0 0 {name=l86 lab=IB}
C {lab_pin.sym} 2120 830 0 1 {name=l87 lab=boost_n}
C {lab_pin.sym} 2120 800 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 800 0 0 {name=MBLOADP l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2480 800 0 0 {name=l90 lab=IB}
C {lab_pin.sym} 2520 830 0 1 {name=l91 lab=boost_p}
C {lab_pin.sym} 2520 800 0 1 {name=l92 lab=VDD}
T {half unit, 1 uA} 2140 845 0 0 0.2 0.2 {}

T {booster compensation} 2800 500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=CBN model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l245 lab=boost_n}
C {lab_pin.sym} 2800 630 0 0 {name=l246 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2900 600 0 0 {name=CBP model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 570 0 0 {name=l247 lab=boost_p}
C {lab_pin.sym} 2900 630 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CBR model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l249 lab=boost_rep}
C {lab_pin.sym} 700 330 0 0 {name=l250 lab=VSS}
T {100 fF keeps the booster loop crossover below the fold-node pole.
Without it the booster loop rings at ss and 0 C.} 2780 650 0 0 0.2 0.2 {}

T {CMFB capacitors: C2 always across, C1 in two sets that swap every phase} 3000 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C2P model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l93 lab=OUTP}
C {lab_pin.sym} 3000 30 0 0 {name=l94 lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=C2N model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l95 lab=OUTN}
C {lab_pin.sym} 3200 30 0 0 {name=l96 lab=cmfb}
T {C2 80 fF, about twice the top-source gate load} 2980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 0 0 0 {name=C1PA model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l97 lab=top_pa}
C {lab_pin.sym} 3400 30 0 0 {name=l98 lab=bottom_pa}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=C1PB model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l99 lab=top_pb}
C {lab_pin.sym} 3600 30 0 0 {name=l100 lab=bottom_pb}
C {sg13g2_pr/cap_cmim.sym} 3800 0 0 0 {name=C1NA model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 0 {name=l101 lab=top_na}
C {lab_pin.sym} 3800 30 0 0 {name=l102 lab=bottom_na}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=C1NB model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l103 lab=top_nb}
C {lab_pin.sym} 4000 30 0 0 {name=l104 lab=bottom_nb}
T {C1 40 fF; each output sees C1 + C2 in both phases} 3380 60 0 0 0.2 0.2 {}

T {estimated wire loads} 4300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 4300 0 0 0 {name=CWOP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4300 -30 0 0 {name=l105 lab=OUTP}
C {lab_pin.sym} 4300 30 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4450 0 0 0 {name=CWON model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4450 -30 0 0 {name=l107 lab=OUTN}
C {lab_pin.sym} 4450 30 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4600 0 0 0 {name=CWFP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4600 -30 0 0 {name=l109 lab=fold_p}
C {lab_pin.sym} 4600 30 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4750 0 0 0 {name=CWFN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4750 -30 0 0 {name=l111 lab=fold_n}
C {lab_pin.sym} 4750 30 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4900 0 0 0 {name=CWCM model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4900 -30 0 0 {name=l113 lab=cmfb}
C {lab_pin.sym} 4900 30 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5050 0 0 0 {name=CWTAIL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5050 -30 0 0 {name=l115 lab=tail}
C {lab_pin.sym} 5050 30 0 0 {name=l116 lab=VSS}

T {CMFB switches, transmission gates. Set A joins the outputs and cmfb in P1 and is recharged to VCM and IB in P2, set B the other way round} 3000 250 0 0 0.3 0.3 {}
T {NMOS 0.3u/0.15u and PMOS 0.6u/0.15u: small for low charge injection on cmfb, still under 1 ns with 40 fF} 3000 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MS1N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l117 lab=OUTP}
C {lab_pin.sym} 2980 400 0 0 {name=l118 lab=P1}
C {lab_pin.sym} 3020 430 0 1 {name=l119 lab=top_pa}
C {lab_pin.sym} 3020 400 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 400 0 0 {name=MS1P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l121 lab=OUTP}
C {lab_pin.sym} 3180 400 0 0 {name=l122 lab=P1B}
C {lab_pin.sym} 3220 430 0 1 {name=l123 lab=top_pa}
C {lab_pin.sym} 3220 400 0 1 {name=l124 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 3400 400 0 0 {name=MS2N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 370 0 1 {name=l125 lab=cmfb}
C {lab_pin.sym} 3380 400 0 0 {name=l126 lab=P1}
C {lab_pin.sym} 3420 430 0 1 {name=l127 lab=bottom_pa}
C {lab_pin.sym} 3420 400 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 400 0 0 {name=MS2P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l129 lab=cmfb}
C {lab_pin.sym} 3580 400 0 0 {name=l130 lab=P1B}
C {lab_pin.sym} 3620 430 0 1 {name=l131 lab=bottom_pa}
C {lab_pin.sym} 3620 400 0 1 {name=l132 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 3800 400 0 0 {name=MS3N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 370 0 1 {name=l133 lab=VCM}
C {lab_pin.sym} 3780 400 0 0 {name=l134 lab=P2}
C {lab_pin.sym} 3820 430 0 1 {name=l135 lab=top_pa}
C {lab_pin.sym} 3820 400 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 400 0 0 {name=MS3P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 370 0 1 {name=l137 lab=VCM}
C {lab_pin.sym} 3980 400 0 0 {name=l138 lab=P2B}
C {lab_pin.sym} 4020 430 0 1 {name=l139 lab=top_pa}
C {lab_pin.sym} 4020 400 0 1 {name=l140 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 4200 400 0 0 {name=MS4N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l141 lab=IB}
C {lab_pin.sym} 4180 400 0 0 {name=l142 lab=P2}
C {lab_pin.sym} 4220 430 0 1 {name=l143 lab=bottom_pa}
C {lab_pin.sym} 4220 400 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 400 0 0 {name=MS4P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 370 0 1 {name=l145 lab=IB}
C {lab_pin.sym} 4380 400 0 0 {name=l146 lab=P2B}
C {lab_pin.sym} 4420 430 0 1 {name=l147 lab=bottom_pa}
C {lab_pin.sym} 4420 400 0 1 {name=l148 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 3000 550 0 0 {name=MS5N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 520 0 1 {name=l149 lab=OUTP}
C {lab_pin.sym} 2980 550 0 0 {name=l150 lab=P2}
C {lab_pin.sym} 3020 580 0 1 {name=l151 lab=top_pb}
C {lab_pin.sym} 3020 550 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 550 0 0 {name=MS5P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 520 0 1 {name=l153 lab=OUTP}
C {lab_pin.sym} 3180 550 0 0 {name=l154 lab=P2B}
C {lab_pin.sym} 3220 580 0 1 {name=l155 lab=top_pb}
C {lab_pin.sym} 3220 550 0 1 {name=l156 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 3400 550 0 0 {name=MS6N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 520 0 1 {name=l157 lab=cmfb}
C {lab_pin.sym} 3380 550 0 0 {name=l158 lab=P2}
C {lab_pin.sym} 3420 580 0 1 {name=l159 lab=bottom_pb}
C {lab_pin.sym} 3420 550 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 550 0 0 {name=MS6P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 520 0 1 {name=l161 lab=cmfb}
C {lab_pin.sym} 3580 550 0 0 {name=l162 lab=P2B}
C {lab_pin.sym} 3620 580 0 1 {name=l163 lab=bottom_pb}
C {lab_pin.sym} 3620 550 0 1 {name=l164 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 3800 550 0 0 {name=MS7N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 520 0 1 {name=l165 lab=VCM}
C {lab_pin.sym} 3780 550 0 0 {name=l166 lab=P1}
C {lab_pin.sym} 3820 580 0 1 {name=l167 lab=top_pb}
C {lab_pin.sym} 3820 550 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 550 0 0 {name=MS7P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 520 0 1 {name=l169 lab=VCM}
C {lab_pin.sym} 3980 550 0 0 {name=l170 lab=P1B}
C {lab_pin.sym} 4020 580 0 1 {name=l171 lab=top_pb}
C {lab_pin.sym} 4020 550 0 1 {name=l172 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 4200 550 0 0 {name=MS8N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 520 0 1 {name=l173 lab=IB}
C {lab_pin.sym} 4180 550 0 0 {name=l174 lab=P1}
C {lab_pin.sym} 4220 580 0 1 {name=l175 lab=bottom_pb}
C {lab_pin.sym} 4220 550 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 550 0 0 {name=MS8P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 520 0 1 {name=l177 lab=IB}
C {lab_pin.sym} 4380 550 0 0 {name=l178 lab=P1B}
C {lab_pin.sym} 4420 580 0 1 {name=l179 lab=bottom_pb}
C {lab_pin.sym} 4420 550 0 1 {name=l180 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=MS9N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l181 lab=OUTN}
C {lab_pin.sym} 2980 700 0 0 {name=l182 lab=P1}
C {lab_pin.sym} 3020 730 0 1 {name=l183 lab=top_na}
C {lab_pin.sym} 3020 700 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 700 0 0 {name=MS9P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 670 0 1 {name=l185 lab=OUTN}
C {lab_pin.sym} 3180 700 0 0 {name=l186 lab=P1B}
C {lab_pin.sym} 3220 730 0 1 {name=l187 lab=top_na}
C {lab_pin.sym} 3220 700 0 1 {name=l188 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 3400 700 0 0 {name=MS10N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 670 0 1 {name=l189 lab=cmfb}
C {lab_pin.sym} 3380 700 0 0 {name=l190 lab=P1}
C {lab_pin.sym} 3420 730 0 1 {name=l191 lab=bottom_na}
C {lab_pin.sym} 3420 700 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 700 0 0 {name=MS10P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 670 0 1 {name=l193 lab=cmfb}
C {lab_pin.sym} 3580 700 0 0 {name=l194 lab=P1B}
C {lab_pin.sym} 3620 730 0 1 {name=l195 lab=bottom_na}
C {lab_pin.sym} 3620 700 0 1 {name=l196 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 3800 700 0 0 {name=MS11N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 670 0 1 {name=l197 lab=VCM}
C {lab_pin.sym} 3780 700 0 0 {name=l198 lab=P2}
C {lab_pin.sym} 3820 730 0 1 {name=l199 lab=top_na}
C {lab_pin.sym} 3820 700 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 700 0 0 {name=MS11P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 670 0 1 {name=l201 lab=VCM}
C {lab_pin.sym} 3980 700 0 0 {name=l202 lab=P2B}
C {lab_pin.sym} 4020 730 0 1 {name=l203 lab=top_na}
C {lab_pin.sym} 4020 700 0 1 {name=l204 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 4200 700 0 0 {name=MS12N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 670 0 1 {name=l205 lab=IB}
C {lab_pin.sym} 4180 700 0 0 {name=l206 lab=P2}
C {lab_pin.sym} 4220 730 0 1 {name=l207 lab=bottom_na}
C {lab_pin.sym} 4220 700 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 700 0 0 {name=MS12P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 670 0 1 {name=l209 lab=IB}
C {lab_pin.sym} 4380 700 0 0 {name=l210 lab=P2B}
C {lab_pin.sym} 4420 730 0 1 {name=l211 lab=bottom_na}
C {lab_pin.sym} 4420 700 0 1 {name=l212 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 3000 850 0 0 {name=MS13N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 820 0 1 {name=l213 lab=OUTN}
C {lab_pin.sym} 2980 850 0 0 {name=l214 lab=P2}
C {lab_pin.sym} 3020 880 0 1 {name=l215 lab=top_nb}
C {lab_pin.sym} 3020 850 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 850 0 0 {name=MS13P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 820 0 1 {name=l217 lab=OUTN}
C {lab_pin.sym} 3180 850 0 0 {name=l218 lab=P2B}
C {lab_pin.sym} 3220 880 0 1 {name=l219 lab=top_nb}
C {lab_pin.sym} 3220 850 0 1 {name=l220 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 3400 850 0 0 {name=MS14N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 820 0 1 {name=l221 lab=cmfb}
C {lab_pin.sym} 3380 850 0 0 {name=l222 lab=P2}
C {lab_pin.sym} 3420 880 0 1 {name=l223 lab=bottom_nb}
C {lab_pin.sym} 3420 850 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 850 0 0 {name=MS14P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 820 0 1 {name=l225 lab=cmfb}
C {lab_pin.sym} 3580 850 0 0 {name=l226 lab=P2B}
C {lab_pin.sym} 3620 880 0 1 {name=l227 lab=bottom_nb}
C {lab_pin.sym} 3620 850 0 1 {name=l228 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 3800 850 0 0 {name=MS15N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 820 0 1 {name=l229 lab=VCM}
C {lab_pin.sym} 3780 850 0 0 {name=l230 lab=P1}
C {lab_pin.sym} 3820 880 0 1 {name=l231 lab=top_nb}
C {lab_pin.sym} 3820 850 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 850 0 0 {name=MS15P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 820 0 1 {name=l233 lab=VCM}
C {lab_pin.sym} 3980 850 0 0 {name=l234 lab=P1B}
C {lab_pin.sym} 4020 880 0 1 {name=l235 lab=top_nb}
C {lab_pin.sym} 4020 850 0 1 {name=l236 lab=VDD}

C {sg13g2_pr/sg13_lv_nmos.sym} 4200 850 0 0 {name=MS16N l=0.15u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 820 0 1 {name=l237 lab=IB}
C {lab_pin.sym} 4180 850 0 0 {name=l238 lab=P1}
C {lab_pin.sym} 4220 880 0 1 {name=l239 lab=bottom_nb}
C {lab_pin.sym} 4220 850 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 850 0 0 {name=MS16P l=0.15u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 820 0 1 {name=l241 lab=IB}
C {lab_pin.sym} 4380 850 0 0 {name=l242 lab=P1B}
C {lab_pin.sym} 4420 880 0 1 {name=l243 lab=bottom_nb}
C {lab_pin.sym} 4420 850 0 1 {name=l244 lab=VDD}
