* flat column in the form a layout extraction writes
.subckt small_column_flat WL0 WL1 PCB BL BLB VDDC VDD VSS
X0 x0_q x0_qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X1 x0_qb x0_q VSS VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X2 x0_q x0_qb VDDC VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42
+ as=0.12 ps=1.42 w=0.42 l=0.15
X3 VDDC x0_q x0_qb VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42
+ as=0.12 ps=1.42 w=0.42 l=0.15
X4 BL WL0 x0_q VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X5 BLB WL0 x0_qb VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X6 x1_n x1_nb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X7 x1_nb x1_n VSS VSS sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X8 x1_n x1_nb VDDC VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X9 x1_nb x1_n VDDC VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X10 BL WL1 x1_n VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X11 BLB WL1 x1_nb VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X12 BL PCB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X13 BLB PCB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X14 BL PCB BLB VDD sky130_fd_pr__pfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
C0 BL VSS 2.1f
C1 BLB VSS 2.0f
.ends
