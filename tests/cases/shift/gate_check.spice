* resistive stand-in for the kit pfet, so the check needs no models
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
RSD d s 1meg
RG g b 1meg
.ends sky130_fd_pr__pfet_01v8

.subckt small_bitcell WL BL BLB VDDC VDD VSS
RPDQ Q VSS 10k
RPDB QB VSS 20k
XPUQ Q QB VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPUB QB Q VDDC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends small_bitcell
