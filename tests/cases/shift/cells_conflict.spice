.subckt small_bitcell WL BL BLB VDDC VDD VSS
XPDQ Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 nf=1
XPDB QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 nf=1
XPUQ Q QB VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
XPUB QB Q VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
XPGQ BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
XPGB BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
.ends small_bitcell

* four cells, precharge and equalize on VDD
.subckt small_column WL0 WL1 WL2 WL3 PCB BL BLB VDDC VDD VSS
XC0 WL0 BL BLB VDDC VDD VSS small_bitcell
XC1 WL1 BL BLB VDDC VDD VSS small_bitcell
XC2 WL2 BL BLB VDDC VDD VSS small_bitcell
XC3 WL3 BL BLB VDDC VDD VSS small_bitcell
XPRE BL PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 nf=1
XPREB BLB PCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 nf=1
XEQ BL PCB BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
XDEC VDDC VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends small_column

* child written again, differently
.subckt small_bitcell WL BL BLB VDDC VDD VSS
XPDQ Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=90.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 nf=1
XPDB QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 nf=1
XPUQ Q QB VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
XPUB QB Q VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
XPGQ BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
XPGB BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
.ends small_bitcell
