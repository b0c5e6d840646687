.subckt farms_ctrl CLK CEN WE A0 A1 A2 A3 DCLK RA0 RA1 RA2 RA3 PCHB WLEN SAE WEN VDD VSS
* CLOCK BUFFERS
XCKAP CKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XCKAN CKN CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCKBP CKI CKN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XCKBN CKI CKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1

* DATA REGISTER CLOCK, GATED BY WE
* The data registers are clocked only for writes, which saves 0.024 mW at tt.
* WE is held by a latch that is open while CLK is low, so DCLK cannot glitch while CLK is high.
XWLTN WE CKN WEM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XWLTP WE CKI WEM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XWLIP WEMB WEM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XWLIN WEMB WEM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XWLKP1 WLK1 WEMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XWLKP2 WEM CKN WLK1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XWLKN2 WEM CKI WLK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XWLKN1 WLK2 WEMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XWLOP WEL WEMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XWLON WEL WEMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XDCAPA DCN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XDCAPB DCN WEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XDCANA DCN CLK DCS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XDCANB DCS WEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
* 16 register clock inputs and the wire
XDCBP DCLK DCN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XDCBN DCLK DCN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

* INPUT REGISTERS
XREGRCEN CEN CKI RCEN VDD VSS farms_dff
XREGRWE WE CKI RWE VDD VSS farms_dff
XREGRA0 A0 CKI RA0 VDD VSS farms_dff
XREGRA1 A1 CKI RA1 VDD VSS farms_dff
XREGRA2 A2 CKI RA2 VDD VSS farms_dff
XREGRA3 A3 CKI RA3 VDD VSS farms_dff
XWEIP RWEB RWE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XWEIN RWEB RWE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* DELAY CHAIN
* Long-channel inverters set the delays, so a tap moves with the corner as the cell current does.
* The chain runs on the high phase of CLK, which must outlast the access (precharge back on about 3.3 ns after CLK at sf_cold).
* registers settled
XCH1P CH1 CKI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH1N CH1 CKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH2P CH2 CH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH2N CH2 CH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
* decoder settled, wordline on
XCH3P CH3 CH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH3N CH3 CH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH4P CH4 CH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH4N CH4 CH3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
* bitline split ready, sense
XCH5P CH5 CH4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH5N CH5 CH4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH6P CH6 CH5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH6N CH6 CH5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
* read wordline off
XCH7P CH7 CH6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH7N CH7 CH6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH8P CH8 CH7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH8N CH8 CH7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
* write wordline off
XCH9P CH9 CH8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH9N CH9 CH8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH10P CH10 CH9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH10N CH10 CH9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH11P CH11 CH10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH11N CH11 CH10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH12P CH12 CH11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH12N CH12 CH11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH13P CH13 CH12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH13N CH13 CH12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH14P CH14 CH13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XCH14N CH14 CH13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* ACCESS ENABLE
* The arm tap must follow the registers by a safe margin. Two minimum inverters were too early at ss_cold,
* and a cycle with CEN low after an access then gave a 0.7 V glitch on PCHB and WEN.
XACNPA ACTB RCEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XACNPB ACTB CH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XACNNA ACTB CH2 ACS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XACNNB ACS RCEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XACIP ACT ACTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 nf=1
XACIN ACT ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1

* END OF WORDLINE, SELECTED BY RWE
XEPA EP1 RWE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XEPB EP1 CH14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XEPC ENDB RWEB EP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XEPD ENDB CH8 EP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XENA ENDB CH14 EN1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XENB EN1 RWE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XENC ENDB CH8 EN2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XEND EN2 RWEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
* write enable off after the wordline
XEDAP ED1 ENDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XEDAN ED1 ENDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XEDBP ENDD1B ED1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XEDBN ENDD1B ED1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
* precharge back on once the wordline is down
XEDCP ED2 ENDD1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XEDCN ED2 ENDD1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XEDDP ENDD2B ED2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XEDDN ENDD2B ED2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
* Two long-channel stages more, because the selected wordline is still half up when ENDD2B falls,
* and a precharge that starts then pulls the written node back through the access device.
XEDEP ED3 ENDD2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XEDEN ED3 ENDD2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XEDFP ENDD3B ED3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.4 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XEDFN ENDD3B ED3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1

* PRECHARGE RELEASE
XPCPA PCHN ACT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPCPB PCHN ENDD3B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XPCNA PCHN ENDD3B PCS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XPCNB PCS ACT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
* 17 columns of precharge and equalize gates, about 40 um
XPCDP PCHB PCHN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPCDN PCHB PCHN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* WORDLINE ENABLE
XWLGPA WLN CH4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWLGPB WLN ACT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWLGPC WLN ENDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWLGNA WLN CH4 WLGS1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XWLGNB WLGS1 ACT WLGS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XWLGNC WLGS2 ENDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
* 16 row gates in the decoder, about 34 um
XWLDP WLEN WLN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XWLDN WLEN WLN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1

* WRITE ENABLE
XWEGPA WENN ENDD1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWEGPB WENN RWE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWEGPC WENN ACT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XWEGNA WENN ENDD1B WEGS1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XWEGNB WEGS1 RWE WEGS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XWEGNC WEGS2 ACT VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
* 17 write drivers, about 55 um
XWEDP WEN WENN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XWEDN WEN WENN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* SENSE ENABLE
* Taken from the precharge predriver rather than PCHB, whose falling edge is slow under its load.
XWNIP WINI PCHN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 nf=1
XWNIN WINI PCHN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 nf=1
XSAGPA SAEN CH6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSAGPB SAEN RWEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSAGPC SAEN WINI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSAGNA SAEN CH6 SAGS1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XSAGNB SAGS1 RWEB SAGS2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XSAGNC SAGS2 WINI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
* 17 sense amplifiers, about 70 um
XSADP SAE SAEN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1
XSADN SAE SAEN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1

* WIRE ESTIMATES
* control lines run across 17 columns, the enable along 16 rows
CWDCLK DCLK VSS 10f
CWPCHB PCHB VSS 10f
CWWEN WEN VSS 10f
CWSAE SAE VSS 10f
CWWLEN WLEN VSS 10f
.ends farms_ctrl
