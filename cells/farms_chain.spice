.subckt farms_chain TEST BOOST NBIAS VSET NODE PG PGATE MAIN TRIP VDD VSS

* CONTROL INVERTERS
XTIP TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XTIN TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBIP BOOSTB BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XBIN BOOSTB BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* REFERENCE
* The follower runs near the reference's density, so the node sits just above VSET.
XREF_1 VREF VREF VSET VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 ; one unit at one share, near the follower's density
XREFCAP VREF VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; holds VREF against the node's swing, which the reference's 7 uS cannot near 20 MHz
XRS_1 VREF NBIAS RS_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRS_2 RS_1 NBIAS RS_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRS_3 RS_2 NBIAS RS_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRS_4 RS_3 NBIAS RS_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRS_5 RS_4 NBIAS RS_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRS_6 RS_5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* REFERENCE START-UP
* While BOOST is high VREF is pulled onto a diode from VDD, so it lands near its level
* instead of waiting for the reference sink.
XRBE RBS BOOSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRBD_1 VREF VREF RBS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 ; clamp diode during boost
XRBD_2 VREF VREF RBS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRBD_3 VREF VREF RBS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRBD_4 VREF VREF RBS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRBN VREF BOOST RBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRBK_1 RBN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 ; about 8 uA during boost
XRBK_2 RBN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRBK_3 RBN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRBK_4 RBN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* FOLLOWER
XFOL_1 PG VREF NODE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 ; carries b from the node into the pass-gate diode
XFOL_2 PG VREF NODE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XFOL_3 PG VREF NODE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XFOL_4 PG VREF NODE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* PASS-GATE DIODE AND SINK
* Seven shares of six bias units in series: b = 2/3 of the sink, class A up to two sinks.
XPGD PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 ; one unit, pass-to-diode ratio 2
XPS1_1 PG NBIAS PS1_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS1_2 PS1_1 NBIAS PS1_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS1_3 PS1_2 NBIAS PS1_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS1_4 PS1_3 NBIAS PS1_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS1_5 PS1_4 NBIAS PS1_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS1_6 PS1_5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS2_1 PG NBIAS PS2_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS2_2 PS2_1 NBIAS PS2_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS2_3 PS2_2 NBIAS PS2_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS2_4 PS2_3 NBIAS PS2_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS2_5 PS2_4 NBIAS PS2_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS2_6 PS2_5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS3_1 PG NBIAS PS3_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS3_2 PS3_1 NBIAS PS3_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS3_3 PS3_2 NBIAS PS3_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS3_4 PS3_3 NBIAS PS3_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS3_5 PS3_4 NBIAS PS3_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS3_6 PS3_5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS4_1 PG NBIAS PS4_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS4_2 PS4_1 NBIAS PS4_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS4_3 PS4_2 NBIAS PS4_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS4_4 PS4_3 NBIAS PS4_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS4_5 PS4_4 NBIAS PS4_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS4_6 PS4_5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS5_1 PG NBIAS PS5_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS5_2 PS5_1 NBIAS PS5_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS5_3 PS5_2 NBIAS PS5_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS5_4 PS5_3 NBIAS PS5_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS5_5 PS5_4 NBIAS PS5_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS5_6 PS5_5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS6_1 PG NBIAS PS6_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS6_2 PS6_1 NBIAS PS6_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS6_3 PS6_2 NBIAS PS6_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS6_4 PS6_3 NBIAS PS6_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS6_5 PS6_4 NBIAS PS6_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS6_6 PS6_5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS7_1 PG NBIAS PS7_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS7_2 PS7_1 NBIAS PS7_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS7_3 PS7_2 NBIAS PS7_3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS7_4 PS7_3 NBIAS PS7_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS7_5 PS7_4 NBIAS PS7_5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPS7_6 PS7_5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* LEAD CAPACITOR
* Couples a node step straight onto the pass-gate diode, ahead of the diode's own pole.
XLEAD NODE PG sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* PASS DEVICE
XPASS_1 NODE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XPASS_2 NODE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* FIRST COPY
* Same units as the pass device; the cascode shares the follower's gate, so the copy drain
* sits near the node and the copy sees the pass device's drain voltage.
XCP_1 CPD PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCP_2 CPD PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCPC_1 CPN VREF CPD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 ; twelve units, three times the follower
XCPC_2 CPN VREF CPD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCPC_3 CPN VREF CPD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCPC_4 CPN VREF CPD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCPC_5 CPN VREF CPD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCPC_6 CPN VREF CPD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCPC_7 CPN VREF CPD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCPC_8 CPN VREF CPD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCPC_9 CPN VREF CPD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCPC_10 CPN VREF CPD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCPC_11 CPN VREF CPD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCPC_12 CPN VREF CPD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* SECOND MIRROR STAGE
* Outside the loop, so the copy bank's gate capacitance does not load the pass gate.
XSND_1 CPN CPN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSND_2 CPN CPN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSND_3 CPN CPN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSND_4 CPN CPN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSNM_1 BANK CPN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSNM_2 BANK CPN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSNM_3 BANK CPN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSNM_4 BANK CPN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* COPY BANK
* 20 um2 units; main 16 units against a diode of 8 gives twice the pass current,
* trip one unit, a sixteenth of main.
XBD_1 BANK BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XBD_2 BANK BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XBD_3 BANK BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XBD_4 BANK BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XBD_5 BANK BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XBD_6 BANK BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XBD_7 BANK BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XBD_8 BANK BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_1 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_2 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_3 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_4 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_5 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_6 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_7 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_8 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_9 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_10 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_11 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_12 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_13 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_14 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_15 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XMAIN_16 MAIN BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XTRIP TRIP BANK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1

* DECOUPLING
XDEC NODE VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.29 pF, about 12 mV for a 6 fC flip with the column

* MISSION MODE
* Every gate is pulled to its off level and the node is held at VDD, so a rail switched
* onto the chain at TEST rise shares no charge with an empty capacitor.
XOFFPG PG TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XOFFPA PGATE TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XOFFRF VREF TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XOFFBK BANK TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XOFFND NODE TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XOFFCN CPN TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
.ends farms_chain
