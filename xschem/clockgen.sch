v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping phases, early phases, strobe and sequencer clock} 0 -560 0 0 0.4 0.4 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=CLK}
C {opin.sym} 200 -400 0 0 {name=p2 lab=P1}
C {opin.sym} 300 -400 0 0 {name=p3 lab=P1B}
C {opin.sym} 400 -400 0 0 {name=p4 lab=P2}
C {opin.sym} 500 -400 0 0 {name=p5 lab=P2B}
C {opin.sym} 600 -400 0 0 {name=p6 lab=P1E}
C {opin.sym} 700 -400 0 0 {name=p7 lab=P1EB}
C {opin.sym} 800 -400 0 0 {name=p8 lab=P2E}
C {opin.sym} 900 -400 0 0 {name=p9 lab=P2EB}
C {opin.sym} 1000 -400 0 0 {name=p10 lab=STB}
C {opin.sym} 1100 -400 0 0 {name=p11 lab=CLKO}
C {iopin.sym} 1200 -400 0 0 {name=p12 lab=VDD}
C {iopin.sym} 1300 -400 0 0 {name=p13 lab=VSS}

T {input buffer} 0 -120 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 270 0 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 270 30 0 1 {name=l11 lab=CK}
C {lab_pin.sym} 230 0 0 0 {name=l12 lab=CKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=l13 lab=CK}
C {lab_pin.sym} 270 100 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 270 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 230 100 0 0 {name=l16 lab=CKB}

T {phase 1} 0 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MN1PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l19 lab=N1}
C {lab_pin.sym} -20 500 0 0 {name=l20 lab=CK}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 500 0 0 {name=MN1PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 470 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 140 500 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 140 530 0 1 {name=l23 lab=N1}
C {lab_pin.sym} 100 500 0 0 {name=l24 lab=Q2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN1NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 20 600 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=N1M}
C {lab_pin.sym} -20 600 0 0 {name=l28 lab=CK}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN1NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l29 lab=N1M}
C {lab_pin.sym} 20 700 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 20 730 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -20 700 0 0 {name=l32 lab=Q2B}
T {phase 1 held off until phase 2 has been low for the gap} 0 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 500 0 0 {name=MA1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 470 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 370 500 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 370 530 0 1 {name=l35 lab=P1E}
C {lab_pin.sym} 330 500 0 0 {name=l36 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 600 0 0 {name=MA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 570 0 1 {name=l37 lab=P1E}
C {lab_pin.sym} 370 600 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 370 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 330 600 0 0 {name=l40 lab=N1}
T {drives the early-phase gating} 350 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MA2P l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 620 500 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 620 530 0 1 {name=l43 lab=P1EB}
C {lab_pin.sym} 580 500 0 0 {name=l44 lab=P1E}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MA2N l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l45 lab=P1EB}
C {lab_pin.sym} 620 600 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 620 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l48 lab=P1E}
T {L 0.5u sets the early lead} 600 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 500 0 0 {name=MA3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 470 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 870 500 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 870 530 0 1 {name=l51 lab=P1}
C {lab_pin.sym} 830 500 0 0 {name=l52 lab=P1EB}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 600 0 0 {name=MA3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 570 0 1 {name=l53 lab=P1}
C {lab_pin.sym} 870 600 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 870 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 830 600 0 0 {name=l56 lab=P1EB}
T {phase line to core and CMFB} 850 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MA4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1120 500 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1120 530 0 1 {name=l59 lab=P1B}
C {lab_pin.sym} 1080 500 0 0 {name=l60 lab=P1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MA4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l61 lab=P1B}
C {lab_pin.sym} 1120 600 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1120 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1080 600 0 0 {name=l64 lab=P1}
C {sg13g2_pr/rppd.sym} 1350 550 0 0 {name=RR1 w=0.5e-6 l=120e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 520 0 0 {name=l65 lab=P1B}
C {lab_pin.sym} 1350 580 0 0 {name=l66 lab=R1}
C {sg13g2_pr/cap_cmim.sym} 1500 550 0 0 {name=CR1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 520 0 0 {name=l67 lab=R1}
C {lab_pin.sym} 1500 580 0 0 {name=l68 lab=VSS}
T {62k with 0.2p sets the 11 ns gap} 1350 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 500 0 0 {name=MA5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 470 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1670 500 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1670 530 0 1 {name=l71 lab=R1B}
C {lab_pin.sym} 1630 500 0 0 {name=l72 lab=R1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 600 0 0 {name=MA5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 570 0 1 {name=l73 lab=R1B}
C {lab_pin.sym} 1670 600 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1670 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1630 600 0 0 {name=l76 lab=R1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 500 0 0 {name=MA6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1920 500 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1920 530 0 1 {name=l79 lab=Q1B}
C {lab_pin.sym} 1880 500 0 0 {name=l80 lab=R1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=MA6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l81 lab=Q1B}
C {lab_pin.sym} 1920 600 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1920 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1880 600 0 0 {name=l84 lab=R1B}
T {minimum, squares the slow RC edge} 1650 660 0 0 0.2 0.2 {}

T {phase 2} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MN2PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l87 lab=N2}
C {lab_pin.sym} -20 1000 0 0 {name=l88 lab=CKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1000 0 0 {name=MN2PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 970 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 140 1000 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 140 1030 0 1 {name=l91 lab=N2}
C {lab_pin.sym} 100 1000 0 0 {name=l92 lab=Q1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN2NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l93 lab=N2}
C {lab_pin.sym} 20 1100 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 20 1130 0 1 {name=l95 lab=N2M}
C {lab_pin.sym} -20 1100 0 0 {name=l96 lab=CKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN2NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=N2M}
C {lab_pin.sym} 20 1200 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l100 lab=Q1B}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1000 0 0 {name=MB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 970 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 370 1000 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 370 1030 0 1 {name=l103 lab=P2E}
C {lab_pin.sym} 330 1000 0 0 {name=l104 lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1100 0 0 {name=MB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1070 0 1 {name=l105 lab=P2E}
C {lab_pin.sym} 370 1100 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 370 1130 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 330 1100 0 0 {name=l108 lab=N2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MB2P l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 620 1000 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 620 1030 0 1 {name=l111 lab=P2EB}
C {lab_pin.sym} 580 1000 0 0 {name=l112 lab=P2E}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MB2N l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l113 lab=P2EB}
C {lab_pin.sym} 620 1100 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 620 1130 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 580 1100 0 0 {name=l116 lab=P2E}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1000 0 0 {name=MB3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 970 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 870 1000 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 870 1030 0 1 {name=l119 lab=P2}
C {lab_pin.sym} 830 1000 0 0 {name=l120 lab=P2EB}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1100 0 0 {name=MB3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1070 0 1 {name=l121 lab=P2}
C {lab_pin.sym} 870 1100 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 870 1130 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 830 1100 0 0 {name=l124 lab=P2EB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1000 0 0 {name=MB4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1120 1000 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 1120 1030 0 1 {name=l127 lab=P2B}
C {lab_pin.sym} 1080 1000 0 0 {name=l128 lab=P2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MB4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 1 {name=l129 lab=P2B}
C {lab_pin.sym} 1120 1100 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1120 1130 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1080 1100 0 0 {name=l132 lab=P2}
C {sg13g2_pr/rppd.sym} 1350 1050 0 0 {name=RR2 w=0.5e-6 l=120e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 1020 0 0 {name=l133 lab=P2B}
C {lab_pin.sym} 1350 1080 0 0 {name=l134 lab=R2}
C {sg13g2_pr/cap_cmim.sym} 1500 1050 0 0 {name=CR2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1020 0 0 {name=l135 lab=R2}
C {lab_pin.sym} 1500 1080 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1000 0 0 {name=MB5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 970 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1670 1000 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 1670 1030 0 1 {name=l139 lab=R2B}
C {lab_pin.sym} 1630 1000 0 0 {name=l140 lab=R2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1100 0 0 {name=MB5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1070 0 1 {name=l141 lab=R2B}
C {lab_pin.sym} 1670 1100 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1670 1130 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1630 1100 0 0 {name=l144 lab=R2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1000 0 0 {name=MB6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 970 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1920 1000 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 1920 1030 0 1 {name=l147 lab=Q2B}
C {lab_pin.sym} 1880 1000 0 0 {name=l148 lab=R2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1100 0 0 {name=MB6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 1 {name=l149 lab=Q2B}
C {lab_pin.sym} 1920 1100 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 1920 1130 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1880 1100 0 0 {name=l152 lab=R2B}
T {same sizes as phase 1} 0 1260 0 0 0.2 0.2 {}

T {gap detector and sequencer clock} 0 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MGAPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 20 1530 0 1 {name=l155 lab=GA}
C {lab_pin.sym} -20 1500 0 0 {name=l156 lab=P1B}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1500 0 0 {name=MGAPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1470 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 140 1500 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 140 1530 0 1 {name=l159 lab=GA}
C {lab_pin.sym} 100 1500 0 0 {name=l160 lab=P2B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MGANA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l161 lab=GA}
C {lab_pin.sym} 20 1600 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 20 1630 0 1 {name=l163 lab=GAM}
C {lab_pin.sym} -20 1600 0 0 {name=l164 lab=P1B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MGANB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l165 lab=GAM}
C {lab_pin.sym} 20 1700 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 20 1730 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} -20 1700 0 0 {name=l168 lab=P2B}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1500 0 0 {name=MGBPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 1470 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 370 1500 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 370 1530 0 1 {name=l171 lab=GB}
C {lab_pin.sym} 330 1500 0 0 {name=l172 lab=P1EB}
C {sg13g2_pr/sg13_lv_pmos.sym} 470 1500 0 0 {name=MGBPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 490 1470 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 490 1500 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 490 1530 0 1 {name=l175 lab=GB}
C {lab_pin.sym} 450 1500 0 0 {name=l176 lab=P2EB}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1600 0 0 {name=MGBNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1570 0 1 {name=l177 lab=GB}
C {lab_pin.sym} 370 1600 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 370 1630 0 1 {name=l179 lab=GBM}
C {lab_pin.sym} 330 1600 0 0 {name=l180 lab=P1EB}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1700 0 0 {name=MGBNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 1670 0 1 {name=l181 lab=GBM}
C {lab_pin.sym} 370 1700 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 370 1730 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 330 1700 0 0 {name=l184 lab=P2EB}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=MGPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 720 1500 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 720 1530 0 1 {name=l187 lab=GPM}
C {lab_pin.sym} 680 1500 0 0 {name=l188 lab=GA}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=MGPB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l189 lab=GPM}
C {lab_pin.sym} 720 1600 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 720 1630 0 1 {name=l191 lab=GAP}
C {lab_pin.sym} 680 1600 0 0 {name=l192 lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1700 0 0 {name=MGNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1670 0 1 {name=l193 lab=GAP}
C {lab_pin.sym} 720 1700 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 720 1730 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 680 1700 0 0 {name=l196 lab=GA}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1700 0 0 {name=MGNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1670 0 1 {name=l197 lab=GAP}
C {lab_pin.sym} 840 1700 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 840 1730 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 800 1700 0 0 {name=l200 lab=GB}
T {GAP is high only while every phase is off} 0 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1500 0 0 {name=MG4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 1470 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1070 1500 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 1070 1530 0 1 {name=l203 lab=GAPB}
C {lab_pin.sym} 1030 1500 0 0 {name=l204 lab=GAP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1600 0 0 {name=MG4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 1570 0 1 {name=l205 lab=GAPB}
C {lab_pin.sym} 1070 1600 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 1070 1630 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1030 1600 0 0 {name=l208 lab=GAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1500 0 0 {name=MG5P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1470 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1320 1500 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} 1320 1530 0 1 {name=l211 lab=CLKO}
C {lab_pin.sym} 1280 1500 0 0 {name=l212 lab=GAPB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MG5N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l213 lab=CLKO}
C {lab_pin.sym} 1320 1600 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1320 1630 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1280 1600 0 0 {name=l216 lab=GAPB}
T {CLKO rises as the old phase ends} 1050 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 1550 0 0 {name=RR3 w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1550 1520 0 0 {name=l217 lab=GAP}
C {lab_pin.sym} 1550 1580 0 0 {name=l218 lab=R3}
C {sg13g2_pr/cap_cmim.sym} 1700 1550 0 0 {name=CR3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1520 0 0 {name=l219 lab=R3}
C {lab_pin.sym} 1700 1580 0 0 {name=l220 lab=VSS}
T {73k with 0.1p holds STB low 5 ns past CLKO} 1550 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 1500 0 0 {name=MG6P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 1470 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1870 1500 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 1870 1530 0 1 {name=l223 lab=GDB}
C {lab_pin.sym} 1830 1500 0 0 {name=l224 lab=R3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 1600 0 0 {name=MG6N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 1570 0 1 {name=l225 lab=GDB}
C {lab_pin.sym} 1870 1600 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 1870 1630 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1830 1600 0 0 {name=l228 lab=R3}

T {strobe} 0 1880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MSPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l230 lab=VDD}
C {lab_pin.sym} 20 2030 0 1 {name=l231 lab=SN}
C {lab_pin.sym} -20 2000 0 0 {name=l232 lab=GAP}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2000 0 0 {name=MSPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1970 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 140 2000 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 140 2030 0 1 {name=l235 lab=SN}
C {lab_pin.sym} 100 2000 0 0 {name=l236 lab=GDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MSNA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l237 lab=SN}
C {lab_pin.sym} 20 2100 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 20 2130 0 1 {name=l239 lab=SNM}
C {lab_pin.sym} -20 2100 0 0 {name=l240 lab=GAP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MSNB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l241 lab=SNM}
C {lab_pin.sym} 20 2200 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 20 2230 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} -20 2200 0 0 {name=l244 lab=GDB}
T {low from the gap start until the delayed gap} 0 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 2000 0 0 {name=MS1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 1970 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 370 2000 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 370 2030 0 1 {name=l247 lab=SNB}
C {lab_pin.sym} 330 2000 0 0 {name=l248 lab=SN}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 2100 0 0 {name=MS1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 2070 0 1 {name=l249 lab=SNB}
C {lab_pin.sym} 370 2100 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 370 2130 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 330 2100 0 0 {name=l252 lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MS2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 620 2000 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 620 2030 0 1 {name=l255 lab=STB}
C {lab_pin.sym} 580 2000 0 0 {name=l256 lab=SNB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MS2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l257 lab=STB}
C {lab_pin.sym} 620 2100 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 620 2130 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 580 2100 0 0 {name=l260 lab=SNB}
T {drives both comparators} 600 2160 0 0 0.2 0.2 {}

T {wire loads} 0 2380 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 2470 0 0 {name=l261 lab=P1}
C {lab_pin.sym} 0 2530 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 150 2500 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 150 2470 0 0 {name=l263 lab=P2}
C {lab_pin.sym} 150 2530 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 2500 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 2470 0 0 {name=l265 lab=P1E}
C {lab_pin.sym} 300 2530 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 450 2500 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 450 2470 0 0 {name=l267 lab=P2E}
C {lab_pin.sym} 450 2530 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 2500 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 2470 0 0 {name=l269 lab=P1B}
C {lab_pin.sym} 600 2530 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 750 2500 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 750 2470 0 0 {name=l271 lab=P2B}
C {lab_pin.sym} 750 2530 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 2500 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 2470 0 0 {name=l273 lab=STB}
C {lab_pin.sym} 900 2530 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1050 2500 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1050 2470 0 0 {name=l275 lab=CLKO}
C {lab_pin.sym} 1050 2530 0 0 {name=l276 lab=VSS}
