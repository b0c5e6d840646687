.subckt small_core_flat WL0 WL1 PCB BL0 BLB0 BL1 BLB1 VDDC_MON VDDC_REP VDD VSS
xmon WL0 WL1 PCB BL0 BLB0 VDDC_MON VDD VSS small_column_flat
xrep WL0 WL1 PCB BL1 BLB1 VDDC_REP VDD VSS small_column_flat
.ends small_core_flat
