.subckt farms_bitcell WL BL BLB VDDC VDD VSS
* pull-downs, cell ratio 2 for read stability
XPDQ Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 nf=1
XPDB QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 nf=1

* pull-ups on the column rail, n-well on VDD
* Minimum width and a 0.25 um channel: the off-state leakage at 105 C is 38 times below the 0.15 um
* device's, so hot-corner leakage stays near 1 % of the sensor's window charge, and the access device
* wins the write fight by about 4 to 1.
XPUQ Q QB VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
XPUB QB Q VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1

* access
XPGQ BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
XPGB BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 nf=1
.ends farms_bitcell
