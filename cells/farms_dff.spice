.subckt farms_dff D CK Q VDD VSS
* LOCAL CLOCK
* one inverter load on the clock line, so DCLK sees 16 small gates
XCBP CKB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XCBN CKB CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCPP CKP CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XCPN CKP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* MASTER, TRANSPARENT WHILE CK LOW
XMTN D CKB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XMTP D CKP M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XMFP MB M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XMFN MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
* clocked feedback, minimum size because it never fights the input gate
XMKP1 MK1 MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XMKP2 M CKB MK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XMKN2 M CKP MK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XMKN1 MK2 MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* SLAVE, TRANSPARENT WHILE CK HIGH
XSTN MB CKP S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XSTP MB CKB S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
* output inverter sized for about 10 fF of fan-out (decoder or control gates)
XSFP Q S VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XSFN Q S VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XSKP1 SK1 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XSKP2 S CKP SK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XSKN2 S CKB SK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XSKN1 SK2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
.ends farms_dff
