* COLUMN WIRE ESTIMATES
CWBL0 BL0 VSS 8f
CWBLB0 BLB0 VSS 8f
CWBL1 BL1 VSS 9.5f
CWBLB1 BLB1 VSS 9.5f
