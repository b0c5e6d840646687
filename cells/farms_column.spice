.subckt farms_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB PCHB WEN DIN CLAMP VDDC VDD VSS
* CELLS
XCELL0 WL0 BL BLB VDDC VDD VSS farms_bitcell
XCELL1 WL1 BL BLB VDDC VDD VSS farms_bitcell
XCELL2 WL2 BL BLB VDDC VDD VSS farms_bitcell
XCELL3 WL3 BL BLB VDDC VDD VSS farms_bitcell
XCELL4 WL4 BL BLB VDDC VDD VSS farms_bitcell
XCELL5 WL5 BL BLB VDDC VDD VSS farms_bitcell
XCELL6 WL6 BL BLB VDDC VDD VSS farms_bitcell
XCELL7 WL7 BL BLB VDDC VDD VSS farms_bitcell
XCELL8 WL8 BL BLB VDDC VDD VSS farms_bitcell
XCELL9 WL9 BL BLB VDDC VDD VSS farms_bitcell
XCELL10 WL10 BL BLB VDDC VDD VSS farms_bitcell
XCELL11 WL11 BL BLB VDDC VDD VSS farms_bitcell
XCELL12 WL12 BL BLB VDDC VDD VSS farms_bitcell
XCELL13 WL13 BL BLB VDDC VDD VSS farms_bitcell
XCELL14 WL14 BL BLB VDDC VDD VSS farms_bitcell
XCELL15 WL15 BL BLB VDDC VDD VSS farms_bitcell

* PRECHARGE AND EQUALIZE
* 1 um restores a 20 fF bitline from a full write swing in about 300 ps at ss_cold
XPREL BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPRER BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XEQ BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1

* DATA AND ENABLE COMPLEMENTS
XDBP DB DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 nf=1
XDBN DB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
XWBP WENB WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 nf=1
XWBN WENB WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1

* WRITE DRIVER PULL-DOWNS
* stack of 1 um devices takes the bitline to ground in about 150 ps, several times faster than a cell flip
XWLE BL WEN NWL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWLD NWL DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWRE BLB WEN NWR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWRD NWR DIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* CROSS-COUPLED RESTORE
* The header is on only during a write, so the pair never fights the clamps of a parked replica column.
XWHD NXC WENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 nf=1
XXCL BL BLB NXC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
XXCR BLB BL NXC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1

* BITLINE CLAMPS
XCLL BL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
XCLR BLB CLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
.ends farms_column
