.subckt farms_conveyor TEST BOOST BLEED NBIAS PBIAS VSET RAIL SENSE COPY COPYSENSE MAIN TRIP VDD VSS

* REGULATION AMPLIFIER
* The pass-gate node carries a current source equal to half the tail and a diode that mirrors
* into the pass device. At balance the diode is starved, so no bias current reaches the rail,
* and under load the diode current sets the pass current, which keeps the pass-gate pole
* above the rail pole at every load.
XRA1 VDD SENSE TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1 ; rail input
XRA2 PG VSET TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1 ; set-point input
XRAT_1 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 ; 16 uA in all
XRAT_2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRAT_3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRAT_4 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRAT_5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRAT_6 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRAT_7 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRAT_8 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XRAS_1 PG PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 ; half the tail
XRAS_2 PG PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRAS_3 PG PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRAS_4 PG PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XRAD_1 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 ; pass-to-diode ratio 4, for margin under write current at the hot corners
XRAD_2 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XRAD_3 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XRAD_4 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1

* START-UP BOOST
XBT_1 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 ; 48 uA in all while BOOST is high
XBT_2 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_3 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_4 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_5 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_6 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_7 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_8 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_9 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_10 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_11 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_12 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_13 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_14 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_15 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_16 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_17 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_18 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_19 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_20 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_21 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_22 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_23 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBT_24 TAIL NBIAS BTS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBTS BTS BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* START-UP BLEED
* Sinks more than the idle loop can source, because the pass device cannot pull a rail down.
XBL_1 RAIL NBIAS BLS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 ; 24 uA in all
XBL_2 RAIL NBIAS BLS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBL_3 RAIL NBIAS BLS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBL_4 RAIL NBIAS BLS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBL_5 RAIL NBIAS BLS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBL_6 RAIL NBIAS BLS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBL_7 RAIL NBIAS BLS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBL_8 RAIL NBIAS BLS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBL_9 RAIL NBIAS BLS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBL_10 RAIL NBIAS BLS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBL_11 RAIL NBIAS BLS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBL_12 RAIL NBIAS BLS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XBLS BLS BLEED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* MISSION-MODE PASS-GATE PULL-UP
XPGOFF PG TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
* The copy cascodes are turned off as well, so the copy legs leak through two off devices in
* series rather than one.
XCGOFF VCG TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* PASS DEVICE
XPASS_1 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_2 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_3 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_4 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_5 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_6 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_7 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_8 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_9 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_10 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_11 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_12 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_13 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_14 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_15 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XPASS_16 RAIL PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1

* MAIN COPY
XCPM_1 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_2 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_3 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_4 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_5 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_6 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_7 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_8 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_9 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_10 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_11 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_12 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_13 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_14 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_15 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XCPM_16 COPY PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1

* TRIP COPY
XCPT_1 COPYT PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1

* COPY CASCODES
* one unit per copy unit, so MAIN and TRIP run at the same current density
XCGM_1 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_2 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_3 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_4 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_5 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_6 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_7 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_8 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_9 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_10 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_11 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_12 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_13 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_14 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_15 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGM_16 MAIN VCG COPY VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XCGT_1 TRIP VCG COPYT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* CASCODE GATE TRACKING
* A pass-gate copy feeds the cascode-gate diode, so the cascode gate follows the copy current
* in a refill without waiting for the copy loop.
XTRK_1 TRK PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XTRK_2 TRK PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XTRK_3 TRK PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XTRK_4 TRK PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XTRN1 TRK TRK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XTRN2 VCG TRK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCGD VCG VCG VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 as=0.174 ad=0.174 ps=1.78 pd=1.78 nf=1 ; density ratio against the cascodes sets the copy drain near the rail

* COPY LOOP AMPLIFIER
XCA1 VCG COPYSENSE CTAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCA2 CMIR SENSE CTAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCAP1 VCG CMIR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCAP2 CMIR CMIR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XCAT CTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
.ends farms_conveyor
