.subckt farms_sense_amp BL BLB SAE Q VDD VSS
* BITLINE ISOLATION
XISL SL SAE BL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XISR SLB SAE BLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* ENABLE BUFFERS
XSBP SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XSBN SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XSDP SAED SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XSDN SAED SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1

* LATCH
* Input pair 2 x 0.3 um, offset near 6 mV sigma against the 95 mV that the latch holds at ss_cold.
* Every read charges one latch node back from the supply, and 4 x 0.5 um cost 0.04 mW of 0.52 mW at tt.
XLNL SL SLB TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XLNR SLB SL TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
* the loads start off with both nodes at VDD and matter only after the split has grown
XLPL SL SLB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XLPR SLB SL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
* The tail follows SAE through two inverters, so the isolation is off before the latch pulls
* current and the bitlines are not discharged through it.
XTL TAIL SAED VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 nf=1

* SET AND RESET, QUALIFIED BY SAE
* Writes pull a latch node low through the open isolation, so the set and reset
* gates only listen while SAE is high.
XSPA SS1 SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XSPB SET SLB SS1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XSNA SET SLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSNB SET SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XRPA RS1 SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XRPB RST SL RS1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XRNA RST SL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRNB RST SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* OUTPUT LATCH
XOPA OS1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XOPB QI QBI OS1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XONA QI RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XONB QI QBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XOPC OS2 SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XOPD QBI QI OS2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XONC QBI SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XOND QBI QI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* OUTPUT DRIVER
* RST also drives the output directly, so a read of 0 does not wait for the latch to turn over.
XQPA QS1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 nf=1
XQPB Q QBI QS1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 nf=1
XQNA Q QBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XQNB Q RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
.ends farms_sense_amp
