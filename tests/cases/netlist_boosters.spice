* small stand-in for the integrator netlist with the OTA's boosters, written for the netlist tests
.subckt ota VDD VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B
XMRCAS nbias boost_rep fold_rep VSS sg13_lv_nmos w=10u l=0.5u ng=1 m=1
XMNREF fold_rep nbias VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XMRBOOST boost_rep fold_rep VSS VSS sg13_lv_nmos w=7u l=2u ng=1 m=1
XMSINKN fold_n nbias VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=7
XMNCN OUTN boost_n fold_n VSS sg13_lv_nmos w=10u l=0.5u ng=1 m=1
XMNCP OUTP boost_p fold_p VSS sg13_lv_nmos w=10u l=0.5u ng=1 m=1
XMBOOSTN boost_n fold_n VSS VSS sg13_lv_nmos w=7u l=2u ng=1 m=1
XMBOOSTP boost_p fold_p VSS VSS sg13_lv_nmos w=7u l=2u ng=1 m=1
XCBN boost_n VSS cap_cmim w=8.2e-6 l=8.2e-6 m=1
XCWFN fold_n VSS cparasitic C=5f
XMTOPN source_n cmfb VDD VDD sg13_lv_pmos w=5.8u l=1u ng=1 m=2
.ends ota
.subckt integrator_core VDD VSS INP INN OUTP OUTN
XC2PA XN OUTP cap_cmim w=14e-6 l=14e-6 m=1
XOTA VDD VSS XP XN OUTP OUTN VCM IB P1 P1B P2 P2B ota
.ends integrator_core
