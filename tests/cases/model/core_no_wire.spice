CWBL0 BL0 VSS 8f
* CWBL1 BL1 VSS 8f
