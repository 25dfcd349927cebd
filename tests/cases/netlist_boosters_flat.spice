* small stand-in for an extracted, flat integrator core with the OTA's boosters, written for the netlist tests
.subckt integrator_core VDD VSS INP INN OUTP OUTN
X0 xota_nbias xota_boost_rep xota_fold_rep VSS sg13_lv_nmos ad=2.1p pd=20.84u w=10u l=0.5u
X1 xota_boost_rep xota_fold_rep VSS VSS sg13_lv_nmos ad=1.5p pd=14.84u w=7u l=2u
X2 OUTN xota_boost_n xota_fold_n VSS sg13_lv_nmos ad=2.1p pd=20.84u w=10u l=0.5u
X3 xota_boost_n xota_fold_n VSS VSS sg13_lv_nmos ad=1.5p pd=14.84u w=7u l=2u
X4 xota_boost_p xota_fold_p VSS VSS sg13_lv_nmos ad=1.5p pd=14.84u w=7u l=2u
X5 xota_fold_n xota_nbias VSS VSS sg13_lv_nmos ad=1.7p pd=16.84u w=8u l=2u
X6 xota_boost_p VSS cap_cmim l=8.2u w=8.2u
X7 xota_tail xp xota_fold_n xota_tail sg13_lv_pmos ad=3.4p pd=20.68u w=10u l=0.5u
C0 xota_fold_n xota_boost_n 2.3f
.ends integrator_core
