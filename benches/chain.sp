FARMS class-A chain: operating point, loop gain, refill and class-A range
.include ../cells/farms_sensor_bias.spice
.include ../cells/farms_chain.spice
.include ../cells/farms_bitcell.spice
.include ../cells/farms_column.spice

* SUPPLY
VDD VDD 0 {vdd}
VTEST TESTS 0 {vdd}
RTEST TESTS TEST 200

* CHAIN LOAD
* The column of one rail with every wordline high, BL on VSS and BLB on the node, so each cell
* holds a 0 and draws no current, and the operating point needs no nodeset.
.subckt chain_load NODE VDD VSS
XCOL VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD 0 NODE VDD 0 0 0 NODE VDD VSS farms_column
.ends chain_load

* BROKEN LOOP
* The loop is opened between the pass-gate diode and the pass gates. A twin of the pass and
* first-copy gates, its drains following the node, keeps the diode side's load.
.subckt broken_chain TEST BOOST NBIAS VSET NODE MAIN TRIP VDD VSS
XCH TEST BOOST NBIAS VSET NODE PG PGATE MAIN TRIP VDD VSS farms_chain
XLD NODE VDD VSS chain_load
LBR PG PGATE 1e12
CIN PGATE INJ 1
VINJ INJ 0 dc 0 ac 1
ENX NX 0 NODE 0 1
XGT_1 NX PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XGT_2 NX PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XGT_3 NX PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XGT_4 NX PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
.ends broken_chain

* BIASES
* One bias feeds the two opened loops and another the two closed ones, two chains each as in the
* sensor, so that idle and write current are compared on one set-point.
XBIASI TEST BOOSTI BLEEDI NBI PBI VSETI VDD 0 farms_sensor_bias
XBIASW TEST BOOSTW BLEEDW NBW PBW VSETW VDD 0 farms_sensor_bias

* IDLE: b alone
XI1 TEST BOOSTI NBI VSETI NI1 MI1 TI1 VDD 0 broken_chain
XI2 TEST BOOSTW NBW VSETW NI2 PI2 PI2 MI2 TI2 VDD 0 farms_chain
XLI2 NI2 VDD 0 chain_load
VMI1 MI1 0 0.2
VTI1 TI1 0 0.2
VMI2 MI2 0 0.2
VTI2 TI2 0 0.2
IPI2 NI2 0 pwl(0 0 100n 0 100.1n 6u 100.9n 6u 101n 0 380n 0 380.1n -16u 380.9n -16u 381n 0)

* WRITE: the largest refill current
XW1 TEST BOOSTI NBI VSETI NW1 MW1 TW1 VDD 0 broken_chain
XW2 TEST BOOSTW NBW VSETW NW2 PW2 PW2 MW2 TW2 VDD 0 farms_chain
XLW2 NW2 VDD 0 chain_load
VMW1 MW1 0 0.2
VTW1 TW1 0 0.2
VMW2 MW2 0 0.2
VTW2 TW2 0 0.2
ILW1 NW1 0 {iwrite}
ILW2 NW2 0 {iwrite}
IPW2 NW2 0 pwl(0 0 100n 0 100.1n 6u 100.9n 6u 101n 0)
.param iwrite=1.2u

* START-UP
* A third bias and two chains in mission mode until TEST rises at 20 ns.
VTESTU TESTUS 0 pwl(0 0 20n 0 20.2n {vdd})
RTESTU TESTUS TESTU 200
XBIASU TESTU BOOSTU BLEEDU NBU PBU VSETU VDD 0 farms_sensor_bias
XU1 TESTU BOOSTU NBU VSETU NU1 PU1 PU1 MU1 TU1 VDD 0 farms_chain
XU2 TESTU BOOSTU NBU VSETU NU2 PU2 PU2 MU2 TU2 VDD 0 farms_chain
XLU1 NU1 VDD 0 chain_load
XLU2 NU2 VDD 0 chain_load
VMU1 MU1 0 0.2
VTU1 TU1 0 0.2
VMU2 MU2 0 0.2
VTU2 TU2 0 0.2

.option itl1=500
.control
set num_threads=1
save v(vdd) v(ni1) v(nw1) v(ni2) v(nw2) v(vseti) v(vsetw) v(xi1.pg) v(xi1.pgate) v(xw1.pg) v(xw1.pgate) v(mi2) v(mw2)
save @m.xi1.xch.xfol_1.msky130_fd_pr__pfet_01v8[id] @m.xi1.xch.xfol_2.msky130_fd_pr__pfet_01v8[id] @m.xi1.xch.xfol_3.msky130_fd_pr__pfet_01v8[id] @m.xi1.xch.xfol_4.msky130_fd_pr__pfet_01v8[id] @m.xi1.xch.xpass_1.msky130_fd_pr__pfet_01v8[id] @m.xi1.xch.xpass_2.msky130_fd_pr__pfet_01v8[id] @m.xi1.xch.xcp_1.msky130_fd_pr__pfet_01v8[id] @m.xi1.xch.xcp_2.msky130_fd_pr__pfet_01v8[id]
save @m.xw1.xch.xfol_1.msky130_fd_pr__pfet_01v8[id] @m.xw1.xch.xfol_2.msky130_fd_pr__pfet_01v8[id] @m.xw1.xch.xfol_3.msky130_fd_pr__pfet_01v8[id] @m.xw1.xch.xfol_4.msky130_fd_pr__pfet_01v8[id] @m.xw1.xch.xpass_1.msky130_fd_pr__pfet_01v8[id] @m.xw1.xch.xpass_2.msky130_fd_pr__pfet_01v8[id] @m.xw1.xch.xcp_1.msky130_fd_pr__pfet_01v8[id] @m.xw1.xch.xcp_2.msky130_fd_pr__pfet_01v8[id]
save v(nu1) v(nu2) v(vsetu) i(vmi2) i(vmw2) i(vti2) @m.xw2.xfol_1.msky130_fd_pr__pfet_01v8[id] @m.xw2.xfol_2.msky130_fd_pr__pfet_01v8[id] @m.xw2.xfol_3.msky130_fd_pr__pfet_01v8[id] @m.xw2.xfol_4.msky130_fd_pr__pfet_01v8[id]
op

* OPERATING POINT
let vdd_v = v(vdd)
let node_idle_mv = (vdd_v - v(ni1))*1000
let node_write_mv = (vdd_v - v(nw1))*1000
let vset_mv = (vdd_v - v(vseti))*1000
let b_ua = (abs(@m.xi1.xch.xfol_1.msky130_fd_pr__pfet_01v8[id])+abs(@m.xi1.xch.xfol_2.msky130_fd_pr__pfet_01v8[id])+abs(@m.xi1.xch.xfol_3.msky130_fd_pr__pfet_01v8[id])+abs(@m.xi1.xch.xfol_4.msky130_fd_pr__pfet_01v8[id]))*1e6
let follower_write_ua = (abs(@m.xw1.xch.xfol_1.msky130_fd_pr__pfet_01v8[id])+abs(@m.xw1.xch.xfol_2.msky130_fd_pr__pfet_01v8[id])+abs(@m.xw1.xch.xfol_3.msky130_fd_pr__pfet_01v8[id])+abs(@m.xw1.xch.xfol_4.msky130_fd_pr__pfet_01v8[id]))*1e6
let pass_write_ua = (abs(@m.xw1.xch.xpass_1.msky130_fd_pr__pfet_01v8[id])+abs(@m.xw1.xch.xpass_2.msky130_fd_pr__pfet_01v8[id]))*1e6
let copy_write_ua = (abs(@m.xw1.xch.xcp_1.msky130_fd_pr__pfet_01v8[id])+abs(@m.xw1.xch.xcp_2.msky130_fd_pr__pfet_01v8[id]))*1e6
let load_ua = 1.2
echo "node_idle_mv = $&node_idle_mv"
echo "node_write_mv = $&node_write_mv"
echo "vset_mv = $&vset_mv"
echo "standing_ua = $&b_ua"
echo "follower_write_ua = $&follower_write_ua"
echo "pass_write_ua = $&pass_write_ua"
echo "copy_write_ua = $&copy_write_ua"
let bad = 0
let above_vset_mv = vset_mv - node_idle_mv
echo "node_above_vset_mv = $&above_vset_mv"
if above_vset_mv lt -20
  echo "operating point: idle node more than 20 mV below the set-point"
  let bad = 1
end
if above_vset_mv gt 60
  echo "operating point: idle node more than 60 mV above the set-point"
  let bad = 1
end
if node_write_mv - node_idle_mv gt 80
  echo "operating point: node falls more than 80 mV under write current"
  let bad = 1
end
if b_ua lt 0.2
  echo "operating point: standing current under 0.2 uA"
  let bad = 1
end
if abs(pass_write_ua - load_ua - follower_write_ua) gt 0.1*load_ua
  echo "operating point: the pass device does not carry the load"
  let bad = 1
end
if abs(copy_write_ua/pass_write_ua - 1) gt 0.3
  echo "operating point: the first copy is more than 30 % off the pass current"
  let bad = 1
end
if bad eq 1
  echo "operating point failed, no loop figure measured"
  quit 1
end

* LOOP GAIN
ac dec 30 100k 2g
let index = vector(length(frequency))
let gain_idle = -v(xi1.pg)/v(xi1.pgate)
let gain_write = -v(xw1.pg)/v(xw1.pgate)
let worst = 180
foreach loop gain_idle gain_write
  let gain = $loop
  let above = db(gain) gt 0
  let lastabove = vecmax(above*index)
  if above[0] eq 0
    echo "$loop: loop gain below unity at every frequency"
    quit 1
  end
  if lastabove ge length(frequency)-1
    echo "$loop: no unity crossing inside the sweep"
    quit 1
  end
  let margin = 180+180/pi*cph(gain)[lastabove]
  let ugf_mhz = frequency[lastabove]/1e6
  let dc_db = db(gain)[0]
  echo "$loop: dc $&dc_db dB, unity $&ugf_mhz MHz, margin $&margin deg"
  if margin lt worst
    let worst = margin
  end
end
let pm_idle = 180+180/pi*cph(gain_idle)[vecmax((db(gain_idle) gt 0)*index)]
let pm_write = 180+180/pi*cph(gain_write)[vecmax((db(gain_write) gt 0)*index)]
echo "margin_idle_deg = $&pm_idle"
echo "margin_write_deg = $&pm_write"
echo "phase_margin_deg = $&worst"

* REFILL AND RETURN
* The opened loops are closed again, because a 1e12 H break stalls the transient's first steps.
alter l.xi1.lbr = 1n
alter l.xw1.lbr = 1n
alter c.xi1.cin = 1e-18
alter c.xw1.cin = 1e-18
tran 0.05n 480n 0 0.5n
meas tran v0i find v(ni2) at=99n
meas tran vmini min v(ni2) from=100n to=150n
let vei = v0i - (v0i - vmini)/exp(1)
meas tran tei when v(ni2)=vei rise=1 from=101n
meas tran v0w find v(nw2) at=99n
meas tran vminw min v(nw2) from=100n to=150n
let vew = v0w - (v0w - vminw)/exp(1)
meas tran tew when v(nw2)=vew rise=1 from=101n
let refill_idle_ns = (tei - 101n)*1e9
let refill_write_ns = (tew - 101n)*1e9
let flip_droop_mv = (v0i - vmini)*1000
echo "flip_droop_mv = $&flip_droop_mv"
echo "refill_idle_ns = $&refill_idle_ns"
echo "refill_write_ns = $&refill_write_ns"
let refill_ns = refill_idle_ns
if refill_write_ns gt refill_ns
  let refill_ns = refill_write_ns
end
echo "refill_ns = $&refill_ns"

meas tran vmaxr max v(ni2) from=380n to=400n
let vback = v0i + 0.005
meas tran tback when v(ni2)=vback fall=1 from=381n
let rise_mv = (vmaxr - v0i)*1000
let return_ns = (tback - 381n)*1e9
echo "return_rise_mv = $&rise_mv"
echo "return_ns = $&return_ns"

* START-UP FROM TEST
* Each node is judged against the level of the run's last 100 ns, which must be flat within 2 mV and
* within 40 mV of VSET, and settles when it stays within 5 mV of that level. A node that fails either
* test gets the run's length.
let worst_start = 0
meas tran vset_final avg v(vsetu) from=380n to=480n
foreach node nu1 nu2
  meas tran final avg v($node) from=380n to=480n
  meas tran early_tail find v($node) at=380n
  meas tran late_tail find v($node) at=480n
  let away = abs(v($node) - final) gt 5m
  let start_ns = (vecmax(time*away) - 20n)*1e9
  if abs(late_tail - early_tail) gt 2m
    echo "start-up: $node still moves by more than 2 mV over the last 100 ns"
    let start_ns = 460
  end
  if abs(final - vset_final) gt 40m
    echo "start-up: $node ends more than 40 mV from VSET"
    let start_ns = 460
  end
  meas tran dip min v($node) from=20n to=480n
  let dip_mv = (vset_final - dip)*1000
  echo "$node: lowest $&dip_mv mV under VSET"
  if start_ns gt worst_start
    let worst_start = start_ns
  end
end
echo "startup_ns = $&worst_start"

* MAIN COPY
* charge of the 6 fC pulse that MAIN delivers, and the time after the pulse to 63 % of it
meas tran mbase find i(vmi2) at=99n
let main_signal = i(vmi2) - mbase
let main_charge = integ(main_signal)
meas tran qstart find main_charge at=100n
meas tran qend find main_charge at=375n
let main_charge_fc = (qend - qstart)*1e15
let q63 = qstart + 0.632*(qend - qstart)
meas tran t63 when main_charge=q63 rise=1 from=100n
let main_delay_ns = (t63 - 101n)*1e9
echo "main_charge_fc = $&main_charge_fc"
echo "main_delay_ns = $&main_delay_ns"
* CLASS-A RANGE
* load at which the follower keeps a tenth of its idle current; 4 uA means past the sweep's end
dc ILW2 0 4u 0.25u
let follower = abs(@m.xw2.xfol_1.msky130_fd_pr__pfet_01v8[id])+abs(@m.xw2.xfol_2.msky130_fd_pr__pfet_01v8[id])+abs(@m.xw2.xfol_3.msky130_fd_pr__pfet_01v8[id])+abs(@m.xw2.xfol_4.msky130_fd_pr__pfet_01v8[id])
let ratio = follower/follower[0]
let below = ratio lt 0.1
if vecmax(below) eq 0
  echo "class_a_ua = 4"
else
  let step = vector(length(ratio))
  let first = vecmin(below*step + (1 - below)*1000)
  let load = step*0.25u
  let r1 = ratio[first - 1]
  let r2 = ratio[first]
  let l1 = load[first - 1]
  let l2 = load[first]
  let class_a_ua = (l1 + (l2 - l1)*(r1 - 0.1)/(r1 - r2))*1e6
  echo "class_a_ua = $&class_a_ua"
end
.endc
.end
