.subckt farms_core CLK CEN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 TEST INTEG FIRE FLAG VDD VSS

* CONTROL AND DECODE
XCTRL CLK CEN WE A0 A1 A2 A3 DCLK RA0 RA1 RA2 RA3 PCHB WLEN SAE WEN VDD VSS farms_ctrl
XDEC RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS farms_decoder

* DATA REGISTERS
XDIN0 D0 DCLK DR0 VDD VSS farms_dff
XDIN1 D1 DCLK DR1 VDD VSS farms_dff
XDIN2 D2 DCLK DR2 VDD VSS farms_dff
XDIN3 D3 DCLK DR3 VDD VSS farms_dff
XDIN4 D4 DCLK DR4 VDD VSS farms_dff
XDIN5 D5 DCLK DR5 VDD VSS farms_dff
XDIN6 D6 DCLK DR6 VDD VSS farms_dff
XDIN7 D7 DCLK DR7 VDD VSS farms_dff
XDIN8 D8 DCLK DR8 VDD VSS farms_dff
XDIN9 D9 DCLK DR9 VDD VSS farms_dff
XDIN10 D10 DCLK DR10 VDD VSS farms_dff
XDIN11 D11 DCLK DR11 VDD VSS farms_dff
XDIN12 D12 DCLK DR12 VDD VSS farms_dff
XDIN13 D13 DCLK DR13 VDD VSS farms_dff
XDIN14 D14 DCLK DR14 VDD VSS farms_dff
XDIN15 D15 DCLK DR15 VDD VSS farms_dff

* MEASURED COLUMN GATING
XGATEMON VDD PCHB WEN SAE PCHBM WENM SAEM CLAMPM VDD VSS farms_column_gate
XGATEREP TEST PCHB WEN SAE PCHBR WENR SAER CLAMPR VDD VSS farms_column_gate

* ARRAY
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BLB0 PCHBM WENM DR0 CLAMPM VDDC_MON VDD VSS farms_column
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL1 BLB1 PCHB WEN DR1 VSS VDD VDD VSS farms_column
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL2 BLB2 PCHB WEN DR2 VSS VDD VDD VSS farms_column
XCOL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL3 BLB3 PCHB WEN DR3 VSS VDD VDD VSS farms_column
XCOL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL4 BLB4 PCHB WEN DR4 VSS VDD VDD VSS farms_column
XCOL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL5 BLB5 PCHB WEN DR5 VSS VDD VDD VSS farms_column
XCOL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL6 BLB6 PCHB WEN DR6 VSS VDD VDD VSS farms_column
XCOL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL7 BLB7 PCHB WEN DR7 VSS VDD VDD VSS farms_column
XCOL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL8 BLB8 PCHB WEN DR8 VSS VDD VDD VSS farms_column
XCOL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL9 BLB9 PCHB WEN DR9 VSS VDD VDD VSS farms_column
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL10 BLB10 PCHB WEN DR10 VSS VDD VDD VSS farms_column
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL11 BLB11 PCHB WEN DR11 VSS VDD VDD VSS farms_column
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL12 BLB12 PCHB WEN DR12 VSS VDD VDD VSS farms_column
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL13 BLB13 PCHB WEN DR13 VSS VDD VDD VSS farms_column
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL14 BLB14 PCHB WEN DR14 VSS VDD VDD VSS farms_column
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL15 BLB15 PCHB WEN DR15 VSS VDD VDD VSS farms_column
XCOLREP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BLREP BLBREP PCHBR WENR DR0 CLAMPR VDDC_REP VDD VSS farms_column

* COLUMN WIRE ESTIMATES
* The column's schematic carries no wire load, since its layout is extracted. Until the benches take
* the extracted column, its bitlines (16 cells on metal, about 0.2 fF/um with coupling) and the
* measured rails are loaded here.
CWBL0 BL0 VSS 8f
CWBLB0 BLB0 VSS 8f
CWBL1 BL1 VSS 8f
CWBLB1 BLB1 VSS 8f
CWBL2 BL2 VSS 8f
CWBLB2 BLB2 VSS 8f
CWBL3 BL3 VSS 8f
CWBLB3 BLB3 VSS 8f
CWBL4 BL4 VSS 8f
CWBLB4 BLB4 VSS 8f
CWBL5 BL5 VSS 8f
CWBLB5 BLB5 VSS 8f
CWBL6 BL6 VSS 8f
CWBLB6 BLB6 VSS 8f
CWBL7 BL7 VSS 8f
CWBLB7 BLB7 VSS 8f
CWBL8 BL8 VSS 8f
CWBLB8 BLB8 VSS 8f
CWBL9 BL9 VSS 8f
CWBLB9 BLB9 VSS 8f
CWBL10 BL10 VSS 8f
CWBLB10 BLB10 VSS 8f
CWBL11 BL11 VSS 8f
CWBLB11 BLB11 VSS 8f
CWBL12 BL12 VSS 8f
CWBLB12 BLB12 VSS 8f
CWBL13 BL13 VSS 8f
CWBLB13 BLB13 VSS 8f
CWBL14 BL14 VSS 8f
CWBLB14 BLB14 VSS 8f
CWBL15 BL15 VSS 8f
CWBLB15 BLB15 VSS 8f
CWBLREP BLREP VSS 8f
CWBLBREP BLBREP VSS 8f
CWRAILMON VDDC_MON VSS 5f
CWRAILREP VDDC_REP VSS 5f

* SENSE AMPLIFIERS
XSA0 BL0 BLB0 SAEM Q0 VDD VSS farms_sense_amp
XSA1 BL1 BLB1 SAE Q1 VDD VSS farms_sense_amp
XSA2 BL2 BLB2 SAE Q2 VDD VSS farms_sense_amp
XSA3 BL3 BLB3 SAE Q3 VDD VSS farms_sense_amp
XSA4 BL4 BLB4 SAE Q4 VDD VSS farms_sense_amp
XSA5 BL5 BLB5 SAE Q5 VDD VSS farms_sense_amp
XSA6 BL6 BLB6 SAE Q6 VDD VSS farms_sense_amp
XSA7 BL7 BLB7 SAE Q7 VDD VSS farms_sense_amp
XSA8 BL8 BLB8 SAE Q8 VDD VSS farms_sense_amp
XSA9 BL9 BLB9 SAE Q9 VDD VSS farms_sense_amp
XSA10 BL10 BLB10 SAE Q10 VDD VSS farms_sense_amp
XSA11 BL11 BLB11 SAE Q11 VDD VSS farms_sense_amp
XSA12 BL12 BLB12 SAE Q12 VDD VSS farms_sense_amp
XSA13 BL13 BLB13 SAE Q13 VDD VSS farms_sense_amp
XSA14 BL14 BLB14 SAE Q14 VDD VSS farms_sense_amp
XSA15 BL15 BLB15 SAE Q15 VDD VSS farms_sense_amp
* The replica's amplifier loads its bitlines as bit 0's does, and its output goes nowhere.
XSAREP BLREP BLBREP SAER QREP VDD VSS farms_sense_amp

* AGING SENSOR
XSENSOR TEST INTEG FIRE FLAG VDDC_MON VDDC_REP VDD VSS farms_sensor
.ends farms_core
