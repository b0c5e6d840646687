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

* TEST INVERTER
XTIP TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XTIN TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* STRONGARM LATCH
* PMOS input, so the integrators can end near 0.4 V. Every internal node resets to VSS while
* FIRE is low, and the output on the side of the lower input rises.
XTAIL TAIL FIREB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINP_1 DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 ; 8 units of 4/0.5 a side, 16 um2 of gate: L = 0.5 gives four times the W/L of 4/1 for the headroom at 0.4 V
XINP_2 DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINP_3 DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINP_4 DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINP_5 DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINP_6 DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINP_7 DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINP_8 DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINN_1 DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINN_2 DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINN_3 DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINN_4 DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINN_5 DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINN_6 DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINN_7 DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XINN_8 DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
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
XSBP1 QB RESETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSBN1 QB RESETB SB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XSBN2 SB1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* OUTPUT DRIVER
XDRP FLAG QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XDRN FLAG QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
.ends farms_comparator
