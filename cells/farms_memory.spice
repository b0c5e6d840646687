.subckt farms_memory OUT SAMPLE PRESET NBIAS VDD VSS

* SAMPLE INVERTER
XSIP SAMPLEB SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XSIN SAMPLEB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* MEMORY DEVICE
XMEM_1 MD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 ; long channel, so the held current hardly follows its drain
XMEM_2 MD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1

* CASCODE
* Its gate on NBIAS holds the memory's drain near 0.15 V while OUT moves with the integrator.
XCAS_1 OUT NBIAS MD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCAS_2 OUT NBIAS MD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1

* HOLD CAPACITOR
XHOLD GATE VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF beside the gates' own, against leakage over 2.1 us hot

* SAMPLE AND PRESET SWITCHES
* Sampling closes the loop through the cascode, so the memory is a diode carrying OUT's own current.
* The preset puts the gate near a bias unit's level first, so the guard need not slew it from 0 V.
XSMP OUT SAMPLE GATE VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XSMD GATE SAMPLEB GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 ; half-size dummy takes back the channel charge released onto the gate
XPRE GATE PRESET NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
.ends farms_memory
