.subckt small_core WL0 WL1 WL2 WL3 PCB BL0 BLB0 BL1 BLB1 VDDC_MON VDD VSS
xcol0 WL0 WL1 WL2 WL3 PCB BL0 BLB0 VDDC_MON VDD VSS small_column
xcol1 WL0 WL1 WL2 WL3 PCB BL1 BLB1 VDD VDD VSS small_column
.ends small_core
