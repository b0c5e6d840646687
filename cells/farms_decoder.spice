.subckt farms_decoder RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* ADDRESS COMPLEMENTS
XAB0P AB0 RA0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XAB0N AB0 RA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XAB1P AB1 RA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XAB1N AB1 RA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XAB2P AB2 RA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XAB2N AB2 RA2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XAB3P AB3 RA3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XAB3N AB3 RA3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* PREDECODE RA1 RA0
* each line drives four NAND3 gates, about 9 um of gate
XPL0PA PLN0 AB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL0PB PLN0 AB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL0NA PLN0 AB1 PLS0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL0NB PLS0 AB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL0PI PL0 PLN0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XPL0NI PL0 PLN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL1PA PLN1 RA0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL1PB PLN1 AB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL1NA PLN1 AB1 PLS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL1NB PLS1 RA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL1PI PL1 PLN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XPL1NI PL1 PLN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL2PA PLN2 AB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL2PB PLN2 RA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL2NA PLN2 RA1 PLS2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL2NB PLS2 AB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL2PI PL2 PLN2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XPL2NI PL2 PLN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL3PA PLN3 RA0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL3PB PLN3 RA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL3NA PLN3 RA1 PLS3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL3NB PLS3 RA0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPL3PI PL3 PLN3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XPL3NI PL3 PLN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1

* PREDECODE RA3 RA2
XPH0PA PHN0 AB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH0PB PHN0 AB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH0NA PHN0 AB3 PHS0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH0NB PHS0 AB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH0PI PH0 PHN0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XPH0NI PH0 PHN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH1PA PHN1 RA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH1PB PHN1 AB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH1NA PHN1 AB3 PHS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH1NB PHS1 RA2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH1PI PH1 PHN1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XPH1NI PH1 PHN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH2PA PHN2 AB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH2PB PHN2 RA3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH2NA PHN2 RA3 PHS2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH2NB PHS2 AB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH2PI PH2 PHN2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XPH2NI PH2 PHN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH3PA PHN3 RA2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH3PB PHN3 RA3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH3NA PHN3 RA3 PHS3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH3NB PHS3 RA2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPH3PI PH3 PHN3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XPH3NI PH3 PHN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1

* ROW GATES AND WORDLINE DRIVERS
* WLEN arrives last, so it sits next to the output in the NAND3 stack.
* driver pull-up 3 um gives a WL rise under 150 ps at ss_cold into 34 access gates
XR0PE WLB0 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR0PL WLB0 PL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR0PH WLB0 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR0NE WLB0 WLEN R0S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR0NH R0S1 PH0 R0S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR0NL R0S2 PL0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD0P WL0 WLB0 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD0N WL0 WLB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR1PE WLB1 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR1PL WLB1 PL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR1PH WLB1 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR1NE WLB1 WLEN R1S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR1NH R1S1 PH0 R1S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR1NL R1S2 PL1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD1P WL1 WLB1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD1N WL1 WLB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR2PE WLB2 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR2PL WLB2 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR2PH WLB2 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR2NE WLB2 WLEN R2S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR2NH R2S1 PH0 R2S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR2NL R2S2 PL2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD2P WL2 WLB2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD2N WL2 WLB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR3PE WLB3 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR3PL WLB3 PL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR3PH WLB3 PH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR3NE WLB3 WLEN R3S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR3NH R3S1 PH0 R3S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR3NL R3S2 PL3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD3P WL3 WLB3 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD3N WL3 WLB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR4PE WLB4 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR4PL WLB4 PL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR4PH WLB4 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR4NE WLB4 WLEN R4S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR4NH R4S1 PH1 R4S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR4NL R4S2 PL0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD4P WL4 WLB4 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD4N WL4 WLB4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR5PE WLB5 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR5PL WLB5 PL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR5PH WLB5 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR5NE WLB5 WLEN R5S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR5NH R5S1 PH1 R5S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR5NL R5S2 PL1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD5P WL5 WLB5 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD5N WL5 WLB5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR6PE WLB6 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR6PL WLB6 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR6PH WLB6 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR6NE WLB6 WLEN R6S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR6NH R6S1 PH1 R6S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR6NL R6S2 PL2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD6P WL6 WLB6 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD6N WL6 WLB6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR7PE WLB7 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR7PL WLB7 PL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR7PH WLB7 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR7NE WLB7 WLEN R7S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR7NH R7S1 PH1 R7S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR7NL R7S2 PL3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD7P WL7 WLB7 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD7N WL7 WLB7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR8PE WLB8 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR8PL WLB8 PL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR8PH WLB8 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR8NE WLB8 WLEN R8S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR8NH R8S1 PH2 R8S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR8NL R8S2 PL0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD8P WL8 WLB8 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD8N WL8 WLB8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR9PE WLB9 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR9PL WLB9 PL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR9PH WLB9 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR9NE WLB9 WLEN R9S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR9NH R9S1 PH2 R9S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR9NL R9S2 PL1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD9P WL9 WLB9 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD9N WL9 WLB9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR10PE WLB10 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR10PL WLB10 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR10PH WLB10 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR10NE WLB10 WLEN R10S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR10NH R10S1 PH2 R10S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR10NL R10S2 PL2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD10P WL10 WLB10 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD10N WL10 WLB10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR11PE WLB11 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR11PL WLB11 PL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR11PH WLB11 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR11NE WLB11 WLEN R11S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR11NH R11S1 PH2 R11S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR11NL R11S2 PL3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD11P WL11 WLB11 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD11N WL11 WLB11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR12PE WLB12 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR12PL WLB12 PL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR12PH WLB12 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR12NE WLB12 WLEN R12S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR12NH R12S1 PH3 R12S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR12NL R12S2 PL0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD12P WL12 WLB12 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD12N WL12 WLB12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR13PE WLB13 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR13PL WLB13 PL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR13PH WLB13 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR13NE WLB13 WLEN R13S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR13NH R13S1 PH3 R13S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR13NL R13S2 PL1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD13P WL13 WLB13 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD13N WL13 WLB13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR14PE WLB14 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR14PL WLB14 PL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR14PH WLB14 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR14NE WLB14 WLEN R14S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR14NH R14S1 PH3 R14S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR14NL R14S2 PL2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD14P WL14 WLB14 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD14N WL14 WLB14 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

XR15PE WLB15 WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR15PL WLB15 PL3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR15PH WLB15 PH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XR15NE WLB15 WLEN R15S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR15NH R15S1 PH3 R15S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XR15NL R15S2 PL3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 nf=1
XD15P WL15 WLB15 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XD15N WL15 WLB15 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

* WIRE ESTIMATES
* wordline across 17 cells, about 5 fF
CW0 WL0 VSS 5f
CW1 WL1 VSS 5f
CW2 WL2 VSS 5f
CW3 WL3 VSS 5f
CW4 WL4 VSS 5f
CW5 WL5 VSS 5f
CW6 WL6 VSS 5f
CW7 WL7 VSS 5f
CW8 WL8 VSS 5f
CW9 WL9 VSS 5f
CW10 WL10 VSS 5f
CW11 WL11 VSS 5f
CW12 WL12 VSS 5f
CW13 WL13 VSS 5f
CW14 WL14 VSS 5f
CW15 WL15 VSS 5f
* predecode: lines run along the 16 rows
CPL0 PL0 VSS 3f
CPL1 PL1 VSS 3f
CPL2 PL2 VSS 3f
CPL3 PL3 VSS 3f
CPH0 PH0 VSS 3f
CPH1 PH1 VSS 3f
CPH2 PH2 VSS 3f
CPH3 PH3 VSS 3f
.ends farms_decoder
