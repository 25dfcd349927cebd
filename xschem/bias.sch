v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier} 0 -680 0 0 0.4 0.4 {}
T {Start-up} 1380 -680 0 0 0.4 0.4 {}
T {OTA reference} 1960 -680 0 0 0.4 0.4 {}
T {VCMI} 2380 -680 0 0 0.4 0.4 {}
T {Wire loads} 300 420 0 0 0.4 0.4 {}
T {The core runs in weak inversion, so VR stays close to n UT ln4 (51 mV at tt) and IR = VR / R1.
VCMI is IR scaled by RV / R1, so it follows one PTAT voltage and not the resistor corner.} 0 -620 0 0 0.25 0.25 {}

C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p3 lab=IBOTA}
C {opin.sym} -400 -350 0 0 {name=p4 lab=VCMI}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l2 lab=PG}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {L 4u for output resistance,
Vsg about 0.55 V at 1 uA} 60 -440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 1020 -370 0 0 {name=l6 lab=NG}
C {lab_pin.sym} 980 -400 0 0 {name=l7 lab=PG}
C {lab_pin.sym} 1020 -400 0 0 {name=l8 lab=VDD}
T {copy of M4} 1060 -440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M1 l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l9 lab=NG}
C {lab_pin.sym} 980 -100 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 1020 -70 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l12 lab=VSS}
T {W/L 10 keeps 1 uA in weak
inversion, L 2u for matching} 1060 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2A l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=PG}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 20 -70 0 0 {name=l15 lab=NR}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 250 -100 0 0 {name=M2B l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -130 0 0 {name=l17 lab=PG}
C {lab_pin.sym} 230 -100 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 270 -70 0 0 {name=l19 lab=NR}
C {lab_pin.sym} 270 -100 0 0 {name=l20 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M2C l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l21 lab=PG}
C {lab_pin.sym} 480 -100 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 520 -70 0 0 {name=l23 lab=NR}
C {lab_pin.sym} 520 -100 0 0 {name=l24 lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 750 -100 0 0 {name=M2D l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -130 0 0 {name=l25 lab=PG}
C {lab_pin.sym} 730 -100 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 770 -70 0 0 {name=l27 lab=NR}
C {lab_pin.sym} 770 -100 0 0 {name=l28 lab=VSS}
T {M2A to M2D: K = 4 units of M1, drawn apart
so that their mismatch against M1 averages} 0 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R1 w=0.5u l=108u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 0 {name=l29 lab=NR}
C {lab_pin.sym} 0 180 0 0 {name=l30 lab=VSS}
T {55 kohm, about 0.95 uA from VR} 60 140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MS2A l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1420 -470 0 0 {name=l32 lab=SU1}
C {lab_pin.sym} 1380 -500 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1420 -500 0 0 {name=l34 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -350 0 0 {name=MS2B l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -380 0 0 {name=l35 lab=SU1}
C {lab_pin.sym} 1420 -320 0 0 {name=l36 lab=SU2}
C {lab_pin.sym} 1380 -350 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1420 -350 0 0 {name=l38 lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MS2C l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l39 lab=SU2}
C {lab_pin.sym} 1420 -170 0 0 {name=l40 lab=SX}
C {lab_pin.sym} 1380 -200 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l42 lab=VDD}
T {three in series: 25 nA to 75 nA
pull-up, the only static
cost of the start-up} 1460 -560 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -50 0 0 {name=MS3 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 0 {name=l43 lab=SX}
C {lab_pin.sym} 1380 -50 0 0 {name=l44 lab=NG}
C {lab_pin.sym} 1420 -20 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1420 -50 0 0 {name=l46 lab=VSS}
T {half of M1: about 0.5 uA against
a pull-up below 80 nA} 1460 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MS1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l47 lab=PG}
C {lab_pin.sym} 1680 -200 0 0 {name=l48 lab=SX}
C {lab_pin.sym} 1720 -170 0 0 {name=l49 lab=NG}
C {lab_pin.sym} 1720 -200 0 0 {name=l50 lab=VSS}
T {small kick from PG into NG,
short L for a high threshold} 1760 -240 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -250 0 0 {name=MOC l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=l51 lab=IBOTA}
C {lab_pin.sym} 1980 -250 0 0 {name=l52 lab=NA}
C {lab_pin.sym} 2020 -220 0 0 {name=l53 lab=NO}
C {lab_pin.sym} 2020 -250 0 0 {name=l54 lab=VSS}
T {density of MR, so NO sits at NV
and MO sees about the Vds of M1} 2060 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -50 0 0 {name=MO l=2u w=20u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 0 {name=l55 lab=NO}
C {lab_pin.sym} 1980 -50 0 0 {name=l56 lab=NG}
C {lab_pin.sym} 2020 -20 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2020 -50 0 0 {name=l58 lab=VSS}
T {2 x M1, 2 uA} 2060 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -500 0 0 {name=MV l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2420 -470 0 0 {name=l60 lab=NA}
C {lab_pin.sym} 2380 -500 0 0 {name=l61 lab=PG}
C {lab_pin.sym} 2420 -500 0 0 {name=l62 lab=VDD}
T {copy of M4, about 1 uA} 2460 -540 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -250 0 0 {name=MR l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 0 {name=l63 lab=NA}
C {lab_pin.sym} 2380 -250 0 0 {name=l64 lab=NA}
C {lab_pin.sym} 2420 -220 0 0 {name=l65 lab=NV}
C {lab_pin.sym} 2420 -250 0 0 {name=l66 lab=VSS}
T {replica of MF at a quarter
of its current} 2460 -290 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RV w=0.5u l=405u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l67 lab=NV}
C {lab_pin.sym} 2400 30 0 0 {name=l68 lab=VSS}
T {3.75 x R1 at the same width:
NV = 0.2 V and tracks VR} 2460 -10 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -400 0 0 {name=MF l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 2780 -400 0 0 {name=l70 lab=NA}
C {lab_pin.sym} 2820 -370 0 0 {name=l71 lab=VCMI}
C {lab_pin.sym} 2820 -400 0 0 {name=l72 lab=VSS}
T {4 x MR at 4 x its current, so Vgs is that of MR.
gm of 90 uS gives 43 ns with 3.9 pF on VCMI} 2860 -440 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -150 0 0 {name=MT l=2u w=20u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -180 0 0 {name=l73 lab=VCMI}
C {lab_pin.sym} 2780 -150 0 0 {name=l74 lab=NG}
C {lab_pin.sym} 2820 -120 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2820 -150 0 0 {name=l76 lab=VSS}
T {4 x M1, 4 uA tail} 2860 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 3200 -150 0 0 {name=CD model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -180 0 0 {name=l77 lab=VCMI}
C {lab_pin.sym} 3200 -120 0 0 {name=l78 lab=VSS}
T {1.9 pF takes the reset
and switched-capacitor charge} 3240 -190 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 300 350 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 320 0 0 {name=l79 lab=NG}
C {lab_pin.sym} 300 380 0 0 {name=l80 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 500 350 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 320 0 0 {name=l81 lab=PG}
C {lab_pin.sym} 500 380 0 0 {name=l82 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 700 350 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 320 0 0 {name=l83 lab=NA}
C {lab_pin.sym} 700 380 0 0 {name=l84 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 900 350 0 0 {name=CP4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 320 0 0 {name=l85 lab=VCMI}
C {lab_pin.sym} 900 380 0 0 {name=l86 lab=VSS}

C {sg13g2_pr/cap_cpara.sym} 1100 350 0 0 {name=CP5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 320 0 0 {name=l87 lab=IBOTA}
C {lab_pin.sym} 1100 380 0 0 {name=l88 lab=VSS}
T {NG and PG run to every mirror, VCMI and IBOTA
leave the cell for the integrator and the OTA} 300 440 0 0 0.2 0.2 {}
T {core gate decoupling against the switched loads on VCMI and VDD} 3400 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3400 450 0 0 {name=CPG model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 420 0 0 {name=l901 lab=VDD}
C {lab_pin.sym} 3400 480 0 0 {name=l902 lab=PG}
C {sg13g2_pr/cap_cmim.sym} 3550 450 0 0 {name=CNG model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3550 420 0 0 {name=l903 lab=NG}
C {lab_pin.sym} 3550 480 0 0 {name=l904 lab=VSS}
T {0.6p each holds PG and NG through the kicks of the cyclic steps} 3400 530 0 0 0.2 0.2 {}
