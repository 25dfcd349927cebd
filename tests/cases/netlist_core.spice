* small stand-in for the integrator netlist, written for the netlist tests
.subckt ota VDD VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B
XMTOPN source_n cmfb VDD VDD sg13_lv_pmos w=5u l=1u ng=1 m=2
XMTOPP source_p cmfb VDD VDD sg13_lv_pmos w=5u l=1u ng=1 m=2
XMS2N cmfb P1 bottom_pa VSS sg13_lv_nmos w=0.3u l=0.15u ng=1 m=1
XC2P OUTP cmfb cap_cmim w=7.2e-6 l=7.2e-6 m=1
.ends ota
.subckt integrator_core VDD VSS INP INN OUTP OUTN
XCIA IAR IAL cap_cmim w=14e-6 l=14e-6 m=1
XCIB IBR IBL cap_cmim w=14e-6 l=14e-6 m=1
XCRA RAR RAL cap_cmim w=14e-6 l=14e-6 m=1
XCRB RBR RBL cap_cmim w=14e-6 l=14e-6 m=1
XC2PA XN OUTP cap_cmim w=14e-6 l=14e-6 m=1
XOTA VDD VSS XP XN OUTP OUTN VCM IB P1 P1B P2 P2B ota
.ends integrator_core
