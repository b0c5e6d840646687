.subckt farms_sensor TEST INTEG FIRE FLAG VDDC_MON VDDC_REP VDD VSS

* TEST INVERTER
XTINVP TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XTINVN TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* BIAS
XBIAS TEST BOOST BLEED NBIAS PBIAS VSET VDD VSS farms_sensor_bias

* CONVEYORS
XCVMON TEST BOOST BLEED NBIAS PBIAS VSET VDDC_MON VDDC_MON COPY_MON COPY_MON INT_MON INT_MON VDD VSS farms_conveyor
XCVREP TEST BOOST BLEED NBIAS PBIAS VSET VDDC_REP VDDC_REP COPY_REP COPY_REP INT_REP DUMP_REP VDD VSS farms_conveyor
XDUMP DUMP_REP VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 ; replica TRIP share to ground

* INTEGRATORS
* reset follows TESTB, so both integrators sit at 0 V in mission mode and release at TEST rise
XINTMON INT_MON INTEG TESTB OUT_MON VDD VSS farms_integrator
XINTREP INT_REP INTEG TESTB OUT_REP VDD VSS farms_integrator

* COMPARATOR
XCMP OUT_MON OUT_REP FIRE TEST FLAG VDD VSS farms_comparator

* MISSION-MODE BYPASS AND REPLICA CLAMP
XBYP_1 VDDC_MON TEST VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1 ; long channel, so its replica twin leaks little into the clamp
XBYP_2 VDDC_MON TEST VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
XBYP_3 VDDC_MON TEST VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
XBYP_4 VDDC_MON TEST VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
XCLAMP VDDC_REP TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* LEAKAGE TWINS
* Off copies, so each rail carries the leakage of both the bypass and the clamp.
XBYPT_1 VDDC_REP VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
XBYPT_2 VDDC_REP VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
XBYPT_3 VDDC_REP VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
XBYPT_4 VDDC_REP VDD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 nf=1
XCLAMPT VDDC_MON VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* RAIL DECOUPLING
XDECMON VDDC_MON VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF, about 10 mV per write flip
XDECREP VDDC_REP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends farms_sensor
