.subckt farms_slice CLK CEN WE A0 A1 A2 A3 D0 Q0 TEST VDDC_MON VDDC_REP VDD VSS

* CONTROL AND DECODE
XCTRL CLK CEN WE A0 A1 A2 A3 DCLK RA0 RA1 RA2 RA3 PCHB WLEN SAE WEN VDD VSS farms_ctrl
XDEC RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS farms_decoder
XDIN0 D0 DCLK DR0 VDD VSS farms_dff

* The other fifteen registers load the clock through their input inverters, merged into one.
XDLOADP DLOAD DCLK VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 as=3.65 ad=3.65 ps=25.8 pd=25.8 nf=1
XDLOADN DLOAD DCLK VSS VSS sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.83 ad=1.83 ps=13.2 pd=13.2 nf=1

* MEASURED COLUMNS
XGATEMON VDD PCHB WEN SAE PCHBM WENM SAEM CLAMPM VDD VSS farms_column_gate
XGATEREP TEST PCHB WEN SAE PCHBR WENR SAER CLAMPR VDD VSS farms_column_gate
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BLB0 PCHBM WENM DR0 CLAMPM VDDC_MON VDD VSS farms_column
XCOLREP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLREP BLBREP PCHBR WENR DR0 CLAMPR VDDC_REP VDD VSS farms_column
XSA0 BL0 BLB0 SAEM Q0 VDD VSS farms_sense_amp
* wire estimates of the two columns, which their schematic no longer carries
CWBL0 BL0 VSS 8f
CWBLB0 BLB0 VSS 8f
CWBLREP BLREP VSS 8f
CWBLBREP BLBREP VSS 8f
CWRAILMON VDDC_MON VSS 5f
CWRAILREP VDDC_REP VSS 5f
XSAREP BLREP BLBREP SAER QREP VDD VSS farms_sense_amp

* OTHER COLUMNS ON THE WORDLINES
XWLLOAD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS farms_wordline_load
* ctrl outputs carry fifteen more columns and amplifiers
CWPCHB PCHB VSS 60f
CWWEN WEN VSS 45f
CWSAE SAE VSS 40f
.ends farms_slice
