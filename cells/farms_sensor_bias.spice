.subckt farms_sensor_bias TEST BOOST BLEED NBIAS PBIAS VSET VDD VSS

* TEST INVERTER
XTINVP TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XTINVN TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* SELF-BIASED CORE
* Beta multiplier with a triode NMOS as its resistor. The resistor's gate is TEST, so the
* core has no current path while TEST is low.
XCP1 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 ; unit PMOS reference, 2 uA
XCP2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 ; unit NMOS reference, 2 uA
XCN2_1 PBIAS NBIAS NSRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCN2_2 PBIAS NBIAS NSRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCN2_3 PBIAS NBIAS NSRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCN2_4 PBIAS NBIAS NSRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCN2_5 PBIAS NBIAS NSRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCN2_6 PBIAS NBIAS NSRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCN2_7 PBIAS NBIAS NSRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCN2_8 PBIAS NBIAS NSRC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCR NSRC TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 ; sets the reference current

* START-UP LEG
XSU1 KICK TESTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 ; weak pull-up, test mode only
XSU2 KICK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XSU3 PBIAS KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XSU4 KICK TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* MISSION-MODE OFF
XOFFP PBIAS TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XOFFN NBIAS TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XOFFS VSET TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* RAIL SET-POINT
* VDD - VSET is the gate-source difference of two PMOS in weak inversion at one current
* density ratio, so the set-point follows the supply.
XSPA SETG SETG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSPAN SETG NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSPC VSET PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XSPB_1 VSS SETG VSET VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSPB_2 VSS SETG VSET VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XSPCAP VSET VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; ties VSET to supply ripple

* START-UP TIMER
* A weak fixed device charges the ramp, because PBIAS overshoots while the core starts.
XTMC RAMP TESTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XTMR RAMP TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XTMCAP RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* early threshold ends the boost, the late one ends the bleed
XTMB1P RAMPB1 RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XTMB1N RAMPB1 RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XTMB2P RAMPB2 RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XTMB2N RAMPB2 RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* BOOST AND BLEED GATES
XBONP1 BOOSTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBONP2 BOOSTB RAMPB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBONN1 BOOSTB TEST BOOSTM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBONN2 BOOSTM RAMPB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBOIP BOOST BOOSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XBOIN BOOST BOOSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBLNP1 BLEEDB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBLNP2 BLEEDB RAMPB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBLNN1 BLEEDB TEST BLEEDM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBLNN2 BLEEDM RAMPB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XBLIP BLEED BLEEDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XBLIN BLEED BLEEDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
.ends farms_sensor_bias
