v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping phases, early phases, strobe and sequencer clock} 0 -560 0 0 0.4 0.4 {}
T {Each phase gate starts its phase only after STB has risen at the end of the gap, and the phase then holds
itself until the clock edge. The old phase turning off raises CLKO, CLKO starts RAMP, RAMP raises STB and STB
starts the next phase, so the order cannot reverse at any corner. RAMP is the only delay, a long NMOS
discharging gate capacitance.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=CLK}
C {opin.sym} 100 -400 0 0 {name=p2 lab=P1}
C {opin.sym} 200 -400 0 0 {name=p3 lab=P1B}
C {opin.sym} 300 -400 0 0 {name=p4 lab=P2}
C {opin.sym} 400 -400 0 0 {name=p5 lab=P2B}
C {opin.sym} 500 -400 0 0 {name=p6 lab=P1E}
C {opin.sym} 600 -400 0 0 {name=p7 lab=P1EB}
C {opin.sym} 700 -400 0 0 {name=p8 lab=P2E}
C {opin.sym} 800 -400 0 0 {name=p9 lab=P2EB}
C {opin.sym} 900 -400 0 0 {name=p10 lab=STB}
C {opin.sym} 1000 -400 0 0 {name=p11 lab=CLKO}
C {iopin.sym} 1100 -400 0 0 {name=p12 lab=VDD}
C {iopin.sym} 1200 -400 0 0 {name=p13 lab=VSS}

T {input inverter} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CKB}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MI0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=CKB}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l8 lab=CLK}
T {minimum, sees only the pad net} 0 160 0 0 0.2 0.2 {}

T {phase 1} 0 380 0 0 0.3 0.3 {}
T {P1EB = not(CLK and (STB and GAPD or P1E))} 0 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M1CP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=P1EB}
C {lab_pin.sym} -20 500 0 0 {name=l12 lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 500 0 0 {name=M1HP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 470 0 1 {name=l13 lab=N1P}
C {lab_pin.sym} 170 500 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 170 530 0 1 {name=l15 lab=P1EB}
C {lab_pin.sym} 130 500 0 0 {name=l16 lab=P1E}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M1SP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 320 500 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 320 530 0 1 {name=l19 lab=N1P}
C {lab_pin.sym} 280 500 0 0 {name=l20 lab=STB}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 500 0 0 {name=M1DP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 470 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 470 500 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 470 530 0 1 {name=l23 lab=N1P}
C {lab_pin.sym} 430 500 0 0 {name=l24 lab=GAPD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1CN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=P1EB}
C {lab_pin.sym} 20 600 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=N1M}
C {lab_pin.sym} -20 600 0 0 {name=l28 lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 600 0 0 {name=M1HN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 570 0 1 {name=l29 lab=N1M}
C {lab_pin.sym} 170 600 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 170 630 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 130 600 0 0 {name=l32 lab=P1E}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M1SN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l33 lab=N1M}
C {lab_pin.sym} 20 700 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 730 0 1 {name=l35 lab=N1S}
C {lab_pin.sym} -20 700 0 0 {name=l36 lab=STB}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 700 0 0 {name=M1DN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 670 0 1 {name=l37 lab=N1S}
C {lab_pin.sym} 170 700 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 170 730 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 130 700 0 0 {name=l40 lab=GAPD}
T {M1CP 1.5u: P1EB rises fast when CLK falls, which is the sampling edge
M1SN, M1DN L 0.5u: the phase starts 0.5 ns to 1.1 ns after STB
M1CN, M1HN 1u, M1HP to M1DP 0.6u: plain gate driving one inverter} 0 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MA1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 720 500 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 720 530 0 1 {name=l43 lab=P1E}
C {lab_pin.sym} 680 500 0 0 {name=l44 lab=P1EB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l45 lab=P1E}
C {lab_pin.sym} 720 600 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 720 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 680 600 0 0 {name=l48 lab=P1EB}
T {drives P1E and the next stage} 700 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MA2P l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1020 500 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1020 530 0 1 {name=l51 lab=P1B}
C {lab_pin.sym} 980 500 0 0 {name=l52 lab=P1E}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MA2N l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l53 lab=P1B}
C {lab_pin.sym} 1020 600 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1020 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 980 600 0 0 {name=l56 lab=P1E}
T {L 0.4u sets the early lead} 1000 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MA3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1320 500 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1320 530 0 1 {name=l59 lab=P1}
C {lab_pin.sym} 1280 500 0 0 {name=l60 lab=P1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MA3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l61 lab=P1}
C {lab_pin.sym} 1320 600 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1320 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1280 600 0 0 {name=l64 lab=P1B}
T {phase line to core and CMFB} 1300 660 0 0 0.2 0.2 {}

T {phase 2} 0 980 0 0 0.3 0.3 {}
T {P2EB = not(CKB and (STB and GAPD or P2E))} 0 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M2CP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 1130 0 1 {name=l67 lab=P2EB}
C {lab_pin.sym} -20 1100 0 0 {name=l68 lab=CKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1100 0 0 {name=M2HP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 1070 0 1 {name=l69 lab=N2P}
C {lab_pin.sym} 170 1100 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 170 1130 0 1 {name=l71 lab=P2EB}
C {lab_pin.sym} 130 1100 0 0 {name=l72 lab=P2E}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=M2SP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 320 1100 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 320 1130 0 1 {name=l75 lab=N2P}
C {lab_pin.sym} 280 1100 0 0 {name=l76 lab=STB}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1100 0 0 {name=M2DP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1070 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 470 1100 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 470 1130 0 1 {name=l79 lab=N2P}
C {lab_pin.sym} 430 1100 0 0 {name=l80 lab=GAPD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M2CN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l81 lab=P2EB}
C {lab_pin.sym} 20 1200 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 20 1230 0 1 {name=l83 lab=N2M}
C {lab_pin.sym} -20 1200 0 0 {name=l84 lab=CKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1200 0 0 {name=M2HN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1170 0 1 {name=l85 lab=N2M}
C {lab_pin.sym} 170 1200 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 170 1230 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 130 1200 0 0 {name=l88 lab=P2E}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M2SN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l89 lab=N2M}
C {lab_pin.sym} 20 1300 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 20 1330 0 1 {name=l91 lab=N2S}
C {lab_pin.sym} -20 1300 0 0 {name=l92 lab=STB}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 1300 0 0 {name=M2DN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1270 0 1 {name=l93 lab=N2S}
C {lab_pin.sym} 170 1300 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 170 1330 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 130 1300 0 0 {name=l96 lab=GAPD}
T {M2CP 1.5u: P2EB rises fast when CKB falls, which is the sampling edge
M2SN, M2DN L 0.5u: the phase starts 0.5 ns to 1.1 ns after STB
M2CN, M2HN 1u, M2HP to M2DP 0.6u: plain gate driving one inverter} 0 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1100 0 0 {name=MB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 720 1100 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 720 1130 0 1 {name=l99 lab=P2E}
C {lab_pin.sym} 680 1100 0 0 {name=l100 lab=P2EB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l101 lab=P2E}
C {lab_pin.sym} 720 1200 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 720 1230 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 680 1200 0 0 {name=l104 lab=P2EB}
T {drives P2E and the next stage} 700 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=MB2P l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1020 1100 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1020 1130 0 1 {name=l107 lab=P2B}
C {lab_pin.sym} 980 1100 0 0 {name=l108 lab=P2E}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MB2N l=0.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l109 lab=P2B}
C {lab_pin.sym} 1020 1200 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1020 1230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=l112 lab=P2E}
T {L 0.4u sets the early lead} 1000 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1100 0 0 {name=MB3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1320 1100 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1320 1130 0 1 {name=l115 lab=P2}
C {lab_pin.sym} 1280 1100 0 0 {name=l116 lab=P2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MB3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l117 lab=P2}
C {lab_pin.sym} 1320 1200 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1320 1230 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1280 1200 0 0 {name=l120 lab=P2B}
T {phase line to core and CMFB} 1300 1260 0 0 0.2 0.2 {}

T {gap, sequencer clock and strobe} 0 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MG1P l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 20 1800 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 20 1830 0 1 {name=l123 lab=CLKOM}
C {lab_pin.sym} -20 1800 0 0 {name=l124 lab=P1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MG2P l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l125 lab=CLKOM}
C {lab_pin.sym} 20 1900 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 20 1930 0 1 {name=l127 lab=CLKO}
C {lab_pin.sym} -20 1900 0 0 {name=l128 lab=P2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MG1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l129 lab=CLKO}
C {lab_pin.sym} 20 2000 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 20 2030 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} -20 2000 0 0 {name=l132 lab=P1}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 2000 0 0 {name=MG2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 1970 0 1 {name=l133 lab=CLKO}
C {lab_pin.sym} 170 2000 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 170 2030 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 130 2000 0 0 {name=l136 lab=P2}
T {CLKO = nor(P1, P2), high while both phases are off
MG1P, MG2P L 0.2u: CLKO rises 0.4 ns after the old phase at ff_cold
MG1N, MG2N 1u: CLKO stays low until the old phase is well below half} 0 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1800 0 0 {name=MR1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1770 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 470 1800 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 470 1830 0 1 {name=l139 lab=RAMP}
C {lab_pin.sym} 430 1800 0 0 {name=l140 lab=CLKO}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1900 0 0 {name=MR1N l=8.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1870 0 1 {name=l141 lab=RAMP}
C {lab_pin.sym} 470 1900 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 470 1930 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 430 1900 0 0 {name=l144 lab=CLKO}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MD1P l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 820 1800 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 820 1830 0 1 {name=l147 lab=GAPD}
C {lab_pin.sym} 780 1800 0 0 {name=l148 lab=RAMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=MD1N l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l149 lab=GAPD}
C {lab_pin.sym} 820 1900 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 820 1930 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 780 1900 0 0 {name=l152 lab=RAMP}
T {L 1u: its gates load RAMP} 800 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 1800 0 0 {name=MD2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 1770 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1170 1800 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 1170 1830 0 1 {name=l155 lab=GAPDB}
C {lab_pin.sym} 1130 1800 0 0 {name=l156 lab=GAPD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1900 0 0 {name=MD2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 1870 0 1 {name=l157 lab=GAPDB}
C {lab_pin.sym} 1170 1900 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 1170 1930 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1130 1900 0 0 {name=l160 lab=GAPD}
T {minimum, squares the STB edge} 1150 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MS1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1520 1800 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 1520 1830 0 1 {name=l163 lab=STB}
C {lab_pin.sym} 1480 1800 0 0 {name=l164 lab=CLKO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1800 0 0 {name=MS2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 1770 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1670 1800 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 1670 1830 0 1 {name=l167 lab=STB}
C {lab_pin.sym} 1630 1800 0 0 {name=l168 lab=GAPDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1900 0 0 {name=MS1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1870 0 1 {name=l169 lab=STB}
C {lab_pin.sym} 1520 1900 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1520 1930 0 1 {name=l171 lab=STBM}
C {lab_pin.sym} 1480 1900 0 0 {name=l172 lab=CLKO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MS2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l173 lab=STBM}
C {lab_pin.sym} 1520 2000 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 1520 2030 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1480 2000 0 0 {name=l176 lab=GAPDB}
T {MR1N 0.15u x 8.5u discharges the gates on RAMP from the start of the gap, which puts
5.3 ns to 10.5 ns from CLKO to STB over the corners. MR1P resets RAMP in the phase} 0 2140 0 0 0.2 0.2 {}
T {STB = nand(CLKO, GAPDB), low from the start of the gap until GAPD rises
MS1P to MS2N 2u: drive both comparators} 0 2220 0 0 0.2 0.2 {}

T {wire loads} 0 2380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l177 lab=P1}
C {lab_pin.sym} 0 2530 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 2500 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 150 2470 0 0 {name=l179 lab=P2}
C {lab_pin.sym} 150 2530 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 2500 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 2470 0 0 {name=l181 lab=P1E}
C {lab_pin.sym} 300 2530 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 450 2500 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 450 2470 0 0 {name=l183 lab=P2E}
C {lab_pin.sym} 450 2530 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 2500 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 2470 0 0 {name=l185 lab=P1B}
C {lab_pin.sym} 600 2530 0 0 {name=l186 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 750 2500 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 750 2470 0 0 {name=l187 lab=P2B}
C {lab_pin.sym} 750 2530 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 2500 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 2470 0 0 {name=l189 lab=STB}
C {lab_pin.sym} 900 2530 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1050 2500 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1050 2470 0 0 {name=l191 lab=CLKO}
C {lab_pin.sym} 1050 2530 0 0 {name=l192 lab=VSS}
