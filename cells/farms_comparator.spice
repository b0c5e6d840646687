.subckt farms_comparator INP INN FIRE TEST FLAG VDD VSS

* CLOCK INVERTER
XFIP FIREB FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XFIN FIREB FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* RESET RELEASE DELAY
* DP and DN stay clamped for four inverter delays after the tail turns on. The input pair's
* channel forms at that edge and draws part of its charge from the drains, which pulled them
* to about -0.5 V below ground when the clamps let go at the same instant.
XFDP FIRED FIREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 ; L = 0.5 adds delay and keeps the chain's leakage out of the mission current
XFDN FIRED FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XFEP FIREE FIRED VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XFEN FIREE FIRED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XFFP FIREF FIREE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XFFN FIREF FIREE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XFRP FIRER FIREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XFRN FIRER FIREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* PREAMPLIFIER BIAS
* The reference leg is the only path gated by TEST, so the preamplifier draws nothing in mission
* mode. Its 8 um channel keeps the current within about 2 to 1 across the corners.
XPD_1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPR_1 PBIAS TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XPT_1 PTAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPT_2 PTAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPT_3 PTAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPT_4 PTAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1

* PREAMPLIFIER
* Continuous PMOS pair, so the integrators see a gate whose channel is already formed when FIRE
* rises and the latch's kick stops at the cascodes. Each side is 16 units of 8/0.35 (44.8 um2 of
* gate), and L = 0.35 keeps the threshold low enough for a 0.5 V input at ss_cold. Each drain feeds
* the latch input of the other side, so the output on the side of the lower input still rises.
XPP_1 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1 ; offset sigma near 1.2 mV from the pair alone
XPP_2 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_3 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_4 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_5 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_6 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_7 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_8 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_9 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_10 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_11 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_12 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_13 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_14 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_15 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPP_16 CN INP PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_1 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_2 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_3 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_4 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_5 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_6 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_7 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_8 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_9 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_10 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_11 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_12 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_13 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_14 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_15 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPN_16 CP INN PTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPCP_1 AN VSS CN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1 ; cascode on VSS, its source sits near the pair's saturation limit at a 0.2 V input
XPCP_2 AN VSS CN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPCN_1 AP VSS CP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPCN_2 AP VSS CP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1
XPLP_1 AP VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=4 as=0.174 ad=0.174 ps=1.78 pd=1.78 nf=1 ; triode load on VDD, gain near 9 at tt with the output near 0.4 V. It also holds the outputs at VSS in mission mode, since they would float up and take over 20 ns to come down
XPLN_1 AN VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=4 as=0.174 ad=0.174 ps=1.78 pd=1.78 nf=1

* STRONGARM LATCH
* PMOS input on the preamplifier outputs. Every internal node resets to VSS while FIRE is low.
XTAIL TAIL FIREB VDD VDD sky130_fd_pr__pfet_01v8 w=6.6 l=0.25 as=1.914 ad=1.914 ps=13.78 pd=13.78 nf=1
XINP_1 DP AP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINP_2 DP AP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINP_3 DP AP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINP_4 DP AP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINN_1 DN AN TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINN_2 DN AN TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINN_3 DN AN TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINN_4 DN AN TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XLPP OUTP OUTN DP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XLPN OUTN OUTP DN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XLNP OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XLNN OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRDP DP FIRER VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 ; on the delayed clock
XRDN DN FIRER VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XROP OUTP FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XRON OUTN FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* OUTPUT INVERTERS
* high threshold, so the common rise of both outputs before regeneration sets nothing
XOIPP SETB OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XOIPN SETB OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XOINP RESETB OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XOINN RESETB OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* SR LATCH
* NAND latch with a third input on the set side, so FLAG is preset to 1 while TEST is low.
XSQP1 Q SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSQP3 Q TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSQN1 Q SETB SQ1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XSQN2 SQ1 QB SQ2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XSQN3 SQ2 TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XSBP1 QB RESETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSBN1 QB RESETB SB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XSBN2 SB1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* OUTPUT DRIVER
XDRP FLAG QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XDRN FLAG QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
.ends farms_comparator
