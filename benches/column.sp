FARMS column checkerboard
.include ../cells/farms_column.spice
.include ../cells/farms_sense_amp.spice
.include ../cells/farms_dff.spice
.include ../cells/farms_ctrl.spice
.include ../cells/farms_decoder.spice
.include ../cells/farms_column_gate.spice

* SUPPLY
VDD VDD 0 {vdd}

* PINS
* Checkerboard and its inverse, each written into words 0 to 15 and read back, 64 cycles from
* the clock edge at 20 ns. Inputs change at the falling clock edge before their cycle.
VCLK CLKS 0 PULSE(0 {vdd} 19.95n 0.1n 0.1n 4.9n 10n)
RCLK CLKS CLK 200
VCEN CENS 0 {vdd}
RCEN CENS CEN 200
VWE WES 0 PULSE({vdd} 0 175n 0.1n 0.1n 159.9n 320n)
RWE WES WE 200
VA0 A0S 0 PULSE(0 {vdd} 25n 0.1n 0.1n 9.9n 20n)
RA0 A0S A0 200
VA1 A1S 0 PULSE(0 {vdd} 35n 0.1n 0.1n 19.9n 40n)
RA1 A1S A1 200
VA2 A2S 0 PULSE(0 {vdd} 55n 0.1n 0.1n 39.9n 80n)
RA2 A2S A2 200
VA3 A3S 0 PULSE(0 {vdd} 95n 0.1n 0.1n 79.9n 160n)
RA3 A3S A3 200
VD DS 0 PWL(0 {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd} 65n {vdd} 65.1n 0
+ 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0 95n 0 95.1n {vdd} 105n {vdd} 105.1n 0 115n 0 115.1n {vdd}
+ 125n {vdd} 125.1n 0 135n 0 135.1n {vdd} 145n {vdd} 145.1n 0 155n 0 155.1n {vdd} 165n {vdd} 165.1n 0
+ 345n 0 345.1n {vdd} 355n {vdd} 355.1n 0 365n 0 365.1n {vdd} 375n {vdd} 375.1n 0 385n 0 385.1n {vdd}
+ 395n {vdd} 395.1n 0 405n 0 405.1n {vdd} 415n {vdd} 415.1n 0 425n 0 425.1n {vdd} 435n {vdd} 435.1n 0
+ 445n 0 445.1n {vdd} 455n {vdd} 455.1n 0 465n 0 465.1n {vdd} 475n {vdd} 475.1n 0 485n 0 485.1n {vdd}
+ 495n {vdd} 495.1n 0)
RD DS D 200

* CONTROL, DECODE AND DATA REGISTER
XCTRL CLK CEN WE A0 A1 A2 A3 DCLK RA0 RA1 RA2 RA3 PCHB WLEN SAE WEN VDD 0 farms_ctrl
XDEC RA0 RA1 RA2 RA3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 farms_decoder
XDIN D DCLK DR VDD 0 farms_dff

* COLUMN UNDER TEST
XCOL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB PCHB WEN DR 0 VDD VDD 0 farms_column
XSA BL BLB SAE Q VDD 0 farms_sense_amp
CQ Q 0 10f

* REST OF THE CORE
* The control sees the fifteen other data registers, the two measured-column gates and the
* fourteen other plain columns with their amplifiers, as in farms_slice.
XDLOADP DLOAD DCLK VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 as=3.65 ad=3.65 ps=25.8 pd=25.8 nf=1
XDLOADN DLOAD DCLK 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 as=1.83 ad=1.83 ps=13.2 pd=13.2 nf=1
XGATEMON VDD PCHB WEN SAE PCHBM WENM SAEM CLAMPM VDD 0 farms_column_gate
XGATEREP 0 PCHB WEN SAE PCHBR WENR SAER CLAMPR VDD 0 farms_column_gate
CWPCHB PCHB 0 56f
CWWEN WEN 0 42f
CWSAE SAE 0 37f

* Each wordline carries the access devices of sixteen more columns, one of each kind merged
* into a device of their summed width with both ends tied, so that no current flows.
.subckt row_load WL VDD VSS
XLOW VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.95 ad=1.95 ps=14.0 pd=14.0 nf=1
XHIGH VDD WL VDD VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 as=1.95 ad=1.95 ps=14.0 pd=14.0 nf=1
.ends row_load
XLOAD0 WL0 VDD 0 row_load
XLOAD1 WL1 VDD 0 row_load
XLOAD2 WL2 VDD 0 row_load
XLOAD3 WL3 VDD 0 row_load
XLOAD4 WL4 VDD 0 row_load
XLOAD5 WL5 VDD 0 row_load
XLOAD6 WL6 VDD 0 row_load
XLOAD7 WL7 VDD 0 row_load
XLOAD8 WL8 VDD 0 row_load
XLOAD9 WL9 VDD 0 row_load
XLOAD10 WL10 VDD 0 row_load
XLOAD11 WL11 VDD 0 row_load
XLOAD12 WL12 VDD 0 row_load
XLOAD13 WL13 VDD 0 row_load
XLOAD14 WL14 VDD 0 row_load
XLOAD15 WL15 VDD 0 row_load

* INITIAL STATES
* The amplifier's latches are left to the first read, as they do not reach the bitlines while
* its enable is low.
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd}
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
.ic v(bl)={vdd} v(blb)={vdd} v(dr)=0
.ic v(xdin.m)={vdd} v(xdin.mb)=0 v(xdin.s)={vdd}
.ic v(xctrl.xregrcen.m)={vdd} v(xctrl.xregrcen.mb)=0 v(xctrl.xregrcen.s)={vdd}
.ic v(xctrl.xregrwe.m)={vdd} v(xctrl.xregrwe.mb)=0 v(xctrl.xregrwe.s)={vdd}
.ic v(xctrl.xregra0.m)=0 v(xctrl.xregra0.mb)={vdd} v(xctrl.xregra0.s)={vdd}
.ic v(xctrl.xregra1.m)=0 v(xctrl.xregra1.mb)={vdd} v(xctrl.xregra1.s)={vdd}
.ic v(xctrl.xregra2.m)=0 v(xctrl.xregra2.mb)={vdd} v(xctrl.xregra2.s)={vdd}
.ic v(xctrl.xregra3.m)=0 v(xctrl.xregra3.mb)={vdd} v(xctrl.xregra3.s)={vdd}

.control
set num_threads=1
save v(vdd) v(bl) v(blb) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 50p 670n uic

* READS
* Word w is read in cycles 16+w and 48+w. Its split is taken where its wordline falls through
* half the supply, interpolated between the two samples around the crossing. A read whose
* wordline does not fall inside its cycle counts as a wrong bit and leaves no split.
let half = v(vdd)[0]/2
let split = v(bl)-v(blb)
let index = vector(length(time))
let errors = 0
let missed = 0
let worst = 1e3
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach pass 0 1
    let start = 20e-9+(16+32*$pass+$word)*10e-9
    let high = (time gt start)*(time lt start+10e-9)*(v(wl$word) gt half)
    let last = vecmax(high*index)
    let next = last+1
    if (vecmax(high) eq 0) | (next ge length(time))
      let missed = missed+1
    else
      let above = v(wl$word)[last]
      let below = v(wl$word)[next]
      if (below ge half) | (time[next] ge start+10e-9)
        let missed = missed+1
      else
        let fraction = (above-half)/(above-below)
        let value = split[last]+fraction*(split[next]-split[last])
        * a one is stored at even words in the first pass and at odd words in the second
        let parity = $word+$pass
        let sign = 1-2*(parity-2*floor(parity/2))
        let signed = sign*value
        if signed lt 0.05
          let errors = errors+1
        end
        if signed lt worst
          let worst = signed
        end
      end
    end
  end
end
let errors = errors+missed
echo "errors = $&errors"
if missed eq 0
  let split_mv = worst*1e3
  echo "min_split_mv = $&split_mv"
else
  echo "$&missed reads without a wordline fall in their cycle"
end
.endc
.end
