.subckt small_bitcell WL BL BLB VDDC VDD VSS
XPUQ Q QB VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPUB
@@ QB Q VDDC VDD pfet
.ends small_bitcell
