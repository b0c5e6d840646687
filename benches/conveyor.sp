FARMS conveyor loop gain
.include ../cells/farms_sensor_bias.spice
.include ../cells/farms_conveyor.spice
.include ../cells/farms_integrator.spice
.include ../cells/farms_bitcell.spice
.include ../cells/farms_column.spice

* SUPPLY AND CONTROLS
VDD VDD 0 {vdd}
VTEST TESTS 0 {vdd}
RTEST TESTS TEST 200
VINTEG INTEGS 0 0
RINTEG INTEGS INTEG 200

* IDLE
XBIASI TEST BOOSTI BLEEDI NBI PBI VSETI VDD 0 farms_sensor_bias
XCVI1 TEST BOOSTI BLEEDI NBI PBI VSETI RI1 SI1 CI1 CI1 MI1 MI1 VDD 0 farms_conveyor
XCVI2 TEST BOOSTI BLEEDI NBI PBI VSETI RI2 RI2 CI2 CSI2 MI2 MI2 VDD 0 farms_conveyor
LBRI1 RI1 SI1 1e12
CINI1 SI1 ACI1 1
VACI1 ACI1 0 dc 0 ac 1
LBRI2 CI2 CSI2 1e12
CINI2 CSI2 ACI2 1
VACI2 ACI2 0 dc 0 ac 1
XINTI1 MI1 INTEG TEST OI1 VDD 0 farms_integrator
XINTI2 MI2 INTEG TEST OI2 VDD 0 farms_integrator

* WRITE CURRENT
XBIASW TEST BOOSTW BLEEDW NBW PBW VSETW VDD 0 farms_sensor_bias
XCVW1 TEST BOOSTW BLEEDW NBW PBW VSETW RW1 SW1 CW1 CW1 MW1 MW1 VDD 0 farms_conveyor
XCVW2 TEST BOOSTW BLEEDW NBW PBW VSETW RW2 RW2 CW2 CSW2 MW2 MW2 VDD 0 farms_conveyor
LBRW1 RW1 SW1 1e12
CINW1 SW1 ACW1 1
VACW1 ACW1 0 dc 0 ac 1
LBRW2 CW2 CSW2 1e12
CINW2 CSW2 ACW2 1
VACW2 ACW2 0 dc 0 ac 1
XINTW1 MW1 INTEG TEST OW1 VDD 0 farms_integrator
XINTW2 MW2 INTEG TEST OW2 VDD 0 farms_integrator
IWR1 RW1 0 10u
IWR2 RW2 0 10u

* RAIL LOADS
* Decoupling as placed in farms_sensor and the column with its wordlines, precharge, write
* enable and clamp held low.
.subckt rail_load RAIL VDD VSS
XDECAP RAIL VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 BL BLB 0 0 0 0 RAIL VDD VSS farms_column
.ends rail_load
XLI1 RI1 VDD 0 rail_load
XLI2 RI2 VDD 0 rail_load
XLW1 RW1 VDD 0 rail_load
XLW2 RW2 VDD 0 rail_load

* CELL STATES
* Each cell starts from a known state, so the operating point is not metastable.
.nodeset v(xli1.xcol.xcell0.q)=0 v(xli1.xcol.xcell1.q)=0 v(xli1.xcol.xcell2.q)=0 v(xli1.xcol.xcell3.q)=0 v(xli1.xcol.xcell4.q)=0 v(xli1.xcol.xcell5.q)=0 v(xli1.xcol.xcell6.q)=0 v(xli1.xcol.xcell7.q)=0 v(xli1.xcol.xcell8.q)=0 v(xli1.xcol.xcell9.q)=0 v(xli1.xcol.xcell10.q)=0 v(xli1.xcol.xcell11.q)=0 v(xli1.xcol.xcell12.q)=0 v(xli1.xcol.xcell13.q)=0 v(xli1.xcol.xcell14.q)=0 v(xli1.xcol.xcell15.q)=0
.nodeset v(xli1.xcol.xcell0.qb)=1.6 v(xli1.xcol.xcell1.qb)=1.6 v(xli1.xcol.xcell2.qb)=1.6 v(xli1.xcol.xcell3.qb)=1.6 v(xli1.xcol.xcell4.qb)=1.6 v(xli1.xcol.xcell5.qb)=1.6 v(xli1.xcol.xcell6.qb)=1.6 v(xli1.xcol.xcell7.qb)=1.6 v(xli1.xcol.xcell8.qb)=1.6 v(xli1.xcol.xcell9.qb)=1.6 v(xli1.xcol.xcell10.qb)=1.6 v(xli1.xcol.xcell11.qb)=1.6 v(xli1.xcol.xcell12.qb)=1.6 v(xli1.xcol.xcell13.qb)=1.6 v(xli1.xcol.xcell14.qb)=1.6 v(xli1.xcol.xcell15.qb)=1.6
.nodeset v(xli2.xcol.xcell0.q)=0 v(xli2.xcol.xcell1.q)=0 v(xli2.xcol.xcell2.q)=0 v(xli2.xcol.xcell3.q)=0 v(xli2.xcol.xcell4.q)=0 v(xli2.xcol.xcell5.q)=0 v(xli2.xcol.xcell6.q)=0 v(xli2.xcol.xcell7.q)=0 v(xli2.xcol.xcell8.q)=0 v(xli2.xcol.xcell9.q)=0 v(xli2.xcol.xcell10.q)=0 v(xli2.xcol.xcell11.q)=0 v(xli2.xcol.xcell12.q)=0 v(xli2.xcol.xcell13.q)=0 v(xli2.xcol.xcell14.q)=0 v(xli2.xcol.xcell15.q)=0
.nodeset v(xli2.xcol.xcell0.qb)=1.6 v(xli2.xcol.xcell1.qb)=1.6 v(xli2.xcol.xcell2.qb)=1.6 v(xli2.xcol.xcell3.qb)=1.6 v(xli2.xcol.xcell4.qb)=1.6 v(xli2.xcol.xcell5.qb)=1.6 v(xli2.xcol.xcell6.qb)=1.6 v(xli2.xcol.xcell7.qb)=1.6 v(xli2.xcol.xcell8.qb)=1.6 v(xli2.xcol.xcell9.qb)=1.6 v(xli2.xcol.xcell10.qb)=1.6 v(xli2.xcol.xcell11.qb)=1.6 v(xli2.xcol.xcell12.qb)=1.6 v(xli2.xcol.xcell13.qb)=1.6 v(xli2.xcol.xcell14.qb)=1.6 v(xli2.xcol.xcell15.qb)=1.6
.nodeset v(xlw1.xcol.xcell0.q)=0 v(xlw1.xcol.xcell1.q)=0 v(xlw1.xcol.xcell2.q)=0 v(xlw1.xcol.xcell3.q)=0 v(xlw1.xcol.xcell4.q)=0 v(xlw1.xcol.xcell5.q)=0 v(xlw1.xcol.xcell6.q)=0 v(xlw1.xcol.xcell7.q)=0 v(xlw1.xcol.xcell8.q)=0 v(xlw1.xcol.xcell9.q)=0 v(xlw1.xcol.xcell10.q)=0 v(xlw1.xcol.xcell11.q)=0 v(xlw1.xcol.xcell12.q)=0 v(xlw1.xcol.xcell13.q)=0 v(xlw1.xcol.xcell14.q)=0 v(xlw1.xcol.xcell15.q)=0
.nodeset v(xlw1.xcol.xcell0.qb)=1.6 v(xlw1.xcol.xcell1.qb)=1.6 v(xlw1.xcol.xcell2.qb)=1.6 v(xlw1.xcol.xcell3.qb)=1.6 v(xlw1.xcol.xcell4.qb)=1.6 v(xlw1.xcol.xcell5.qb)=1.6 v(xlw1.xcol.xcell6.qb)=1.6 v(xlw1.xcol.xcell7.qb)=1.6 v(xlw1.xcol.xcell8.qb)=1.6 v(xlw1.xcol.xcell9.qb)=1.6 v(xlw1.xcol.xcell10.qb)=1.6 v(xlw1.xcol.xcell11.qb)=1.6 v(xlw1.xcol.xcell12.qb)=1.6 v(xlw1.xcol.xcell13.qb)=1.6 v(xlw1.xcol.xcell14.qb)=1.6 v(xlw1.xcol.xcell15.qb)=1.6
.nodeset v(xlw2.xcol.xcell0.q)=0 v(xlw2.xcol.xcell1.q)=0 v(xlw2.xcol.xcell2.q)=0 v(xlw2.xcol.xcell3.q)=0 v(xlw2.xcol.xcell4.q)=0 v(xlw2.xcol.xcell5.q)=0 v(xlw2.xcol.xcell6.q)=0 v(xlw2.xcol.xcell7.q)=0 v(xlw2.xcol.xcell8.q)=0 v(xlw2.xcol.xcell9.q)=0 v(xlw2.xcol.xcell10.q)=0 v(xlw2.xcol.xcell11.q)=0 v(xlw2.xcol.xcell12.q)=0 v(xlw2.xcol.xcell13.q)=0 v(xlw2.xcol.xcell14.q)=0 v(xlw2.xcol.xcell15.q)=0
.nodeset v(xlw2.xcol.xcell0.qb)=1.6 v(xlw2.xcol.xcell1.qb)=1.6 v(xlw2.xcol.xcell2.qb)=1.6 v(xlw2.xcol.xcell3.qb)=1.6 v(xlw2.xcol.xcell4.qb)=1.6 v(xlw2.xcol.xcell5.qb)=1.6 v(xlw2.xcol.xcell6.qb)=1.6 v(xlw2.xcol.xcell7.qb)=1.6 v(xlw2.xcol.xcell8.qb)=1.6 v(xlw2.xcol.xcell9.qb)=1.6 v(xlw2.xcol.xcell10.qb)=1.6 v(xlw2.xcol.xcell11.qb)=1.6 v(xlw2.xcol.xcell12.qb)=1.6 v(xlw2.xcol.xcell13.qb)=1.6 v(xlw2.xcol.xcell14.qb)=1.6 v(xlw2.xcol.xcell15.qb)=1.6

* Gmin and source stepping lose the cell nodesets and leave every cell metastable, drawing
* about 1 uA from the rail, so both are off.
.option itl1=500 gminsteps=0 srcsteps=0
.control
set num_threads=1
op
echo "idle rail $&v(ri1) V, set-point $&v(vseti) V, rail under write current $&v(rw1) V"
ac dec 100 10 10g
let index = vector(length(frequency))
let regulation_idle = -v(ri1)/v(si1)
let regulation_write = -v(rw1)/v(sw1)
let copy_idle = -v(ci2)/v(csi2)
let copy_write = -v(cw2)/v(csw2)
foreach loop regulation_idle regulation_write copy_idle copy_write
  let gain = $loop
  let above = db(gain) gt 0
  let last = vecmax(above*index)
  if above[0] eq 0
    echo "$loop: loop gain below unity at every frequency"
  else
    if last ge length(frequency)-1
      echo "$loop: no unity crossing inside the sweep"
    else
      let margin = 180+180/pi*cph(gain)[last]
      let ugf_mhz = frequency[last]/1e6
      echo "phase_margin_deg = $&margin"
      echo "unity_gain_mhz = $&ugf_mhz"
      echo "$loop: margin and unity-gain frequency above"
    end
  end
end
.endc
.end
