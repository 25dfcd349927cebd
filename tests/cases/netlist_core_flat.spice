* small stand-in for an extracted, flat integrator core, written for the netlist tests
.subckt integrator_core VDD VSS INP INN OUTP OUTN
X0 xota_tail xp xota_fold_n xota_tail sg13_lv_pmos ad=3.4p pd=20.68u w=10u l=0.5u
X1 xota_tail xn xota_fold_p xota_tail sg13_lv_pmos ad=3.4p pd=20.68u w=10u l=0.5u
X2 xota_tail xp xota_fold_n xota_tail sg13_lv_pmos ad=3.4p pd=20.68u w=10u l=0.5u
X3 VDD xota_cmfb xota_source_n VDD sg13_lv_pmos ad=1.9p pd=12.2u w=5.8u l=1u
X4 xp p1ef iar VSS sg13_lv_nmos ad=0.2p pd=2.4u w=1u l=0.13u
X5 OUTP xota_cmfb cap_cmim l=7.2u w=7.2u
C0 xp xn 7.7f
.ends integrator_core
