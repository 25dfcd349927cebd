* BIRCA channel: leaf cells, sequencer in d_cosim and its mode drivers

.subckt channel VDD VSS INP INN VREFP VREFN VCM CLK RST_N VALID
+ CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0

* bias, clocks, integrator
Xbias VDD VSS IBOTA VCMI bias
Xclock CLK P1 P1B P2 P2B P1E P1EB P2E P2EB STB CLKO VDD VSS clockgen
Xcore VDD VSS INP INN VREFP VREFN VCM VCMI IBOTA OUTP OUTN P1 P1B P2 P2B P1E P1EB P2E P2EB
+ RES CNT CYC SIDE DH DHB DL DLB integrator_core

* decisions at +Vref/4 and -Vref/4
Xhigh VDD VSS OUTP OUTN VREFP VREFN STB DH DHB comparator
Xlow VDD VSS OUTP OUTN VREFN VREFP STB DL DLB comparator

* sequencer
Ain [CLKO RST_N DH DL] [d_clko d_rst_n d_dh d_dl] to_logic
Aseq [d_clko d_rst_n d_dh d_dl]
+ [d_res d_cnt d_adj d_cyc d_side d_valid d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ sequencer
Aout [d_res d_cnt d_cyc d_side d_valid d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [RES_S CNT_S CYC_S SIDE_S VALID CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0]
+ to_analog

* Bridges switch at one level: a band between in_low and in_high reads as unknown,
* which Icarus counts as a second clock edge.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* mode drivers
XMRES1P RES_B RES_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMRES1N RES_B RES_S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMRES2P RES RES_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMRES2N RES RES_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMCNT1P CNT_B CNT_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMCNT1N CNT_B CNT_S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMCNT2P CNT CNT_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCNT2N CNT CNT_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMCYC1P CYC_B CYC_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMCYC1N CYC_B CYC_S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMCYC2P CYC CYC_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMCYC2N CYC CYC_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMSIDE1P SIDE_B SIDE_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMSIDE1N SIDE_B SIDE_S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMSIDE2P SIDE SIDE_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMSIDE2N SIDE SIDE_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

.ends channel
