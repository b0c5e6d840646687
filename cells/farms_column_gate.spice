.subckt farms_column_gate TEST PCHB WEN SAE PCHBO WENO SAEO CLAMPO VDD VSS
* Tied to VDD on the monitored column, so both measured columns see the same two gate delays.

* CLAMP
XCOP CLAMPO TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XCON CLAMPO TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* PRECHARGE, HELD OFF WHILE PARKED
XPIP PCHBI PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XPIN PCHBI PCHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XPNPA PCHBO PCHBI VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XPNPB PCHBO TEST VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XPNNA PCHBO PCHBI NPN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XPNNB NPN TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1

* WRITE ENABLE, HELD LOW WHILE PARKED
XWNPA WENN WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XWNPB WENN TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XWNNA WENN WEN NWN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XWNNB NWN TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XWOP WENO WENN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XWON WENO WENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1

* SENSE ENABLE, HELD HIGH WHILE PARKED
* A parked amplifier stays latched with its isolation off, so it draws nothing from the clamped bitlines.
XSIP SAEI SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XSIN SAEI SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XSNPA SAEO SAEI VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XSNPB SAEO TEST VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XSNNA SAEO SAEI NSN VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XSNNB NSN TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
.ends farms_column_gate
