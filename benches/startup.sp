FARMS sensor start-up
.include ../cells/farms_sensor.spice
.include ../cells/farms_sensor_bias.spice
.include ../cells/farms_conveyor.spice
.include ../cells/farms_integrator.spice
.include ../cells/farms_comparator.spice
.include ../cells/farms_bitcell.spice
.include ../cells/farms_column.spice

* RAIL LOADS
* The column with its wordlines, precharge, write enable and clamp held low. The rail
* decoupling sits in farms_sensor.
.subckt rail_load RAIL VDD VSS
XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 BL BLB 0 0 0 0 RAIL VDD VSS farms_column
CWRAIL RAIL VSS 5f ; rail wire estimate
.ends rail_load

* TEST RISE
VDDA VDDA 0 {vdd}
VTESTA TESTAS 0 PWL(0 0 20n 0 20.1n {vdd})
RTESTA TESTAS TESTA 200
VINTEGA INTEGAS 0 0
RINTEGA INTEGAS INTEGA 200
VFIREA FIREAS 0 0
RFIREA FIREAS FIREA 200
XSENA TESTA INTEGA FIREA FLAGA MONA REPA VDDA 0 farms_sensor
CFLAGA FLAGA 0 10f
XLMONA MONA VDDA 0 rail_load
XLREPA REPA VDDA 0 rail_load

* SUPPLY RAMP WITH TEST HELD HIGH
VDDB VDDB 0 PWL(0 0 20n 0 120n {vdd})
RTESTB VDDB TESTB 200
VINTEGB INTEGBS 0 0
RINTEGB INTEGBS INTEGB 200
VFIREB FIREBS 0 0
RFIREB FIREBS FIREB 200
XSENB TESTB INTEGB FIREB FLAGB MONB REPB VDDB 0 farms_sensor
CFLAGB FLAGB 0 10f
XLMONB MONB VDDB 0 rail_load
XLREPB REPB VDDB 0 rail_load

* CELL STATES
.ic v(xlmona.xcol.xcell0.q)=0 v(xlmona.xcol.xcell1.q)=0 v(xlmona.xcol.xcell2.q)=0 v(xlmona.xcol.xcell3.q)=0 v(xlmona.xcol.xcell4.q)=0 v(xlmona.xcol.xcell5.q)=0 v(xlmona.xcol.xcell6.q)=0 v(xlmona.xcol.xcell7.q)=0 v(xlmona.xcol.xcell8.q)=0 v(xlmona.xcol.xcell9.q)=0 v(xlmona.xcol.xcell10.q)=0 v(xlmona.xcol.xcell11.q)=0 v(xlmona.xcol.xcell12.q)=0 v(xlmona.xcol.xcell13.q)=0 v(xlmona.xcol.xcell14.q)=0 v(xlmona.xcol.xcell15.q)=0
.ic v(xlmona.xcol.xcell0.qb)={vdd} v(xlmona.xcol.xcell1.qb)={vdd} v(xlmona.xcol.xcell2.qb)={vdd} v(xlmona.xcol.xcell3.qb)={vdd} v(xlmona.xcol.xcell4.qb)={vdd} v(xlmona.xcol.xcell5.qb)={vdd} v(xlmona.xcol.xcell6.qb)={vdd} v(xlmona.xcol.xcell7.qb)={vdd} v(xlmona.xcol.xcell8.qb)={vdd} v(xlmona.xcol.xcell9.qb)={vdd} v(xlmona.xcol.xcell10.qb)={vdd} v(xlmona.xcol.xcell11.qb)={vdd} v(xlmona.xcol.xcell12.qb)={vdd} v(xlmona.xcol.xcell13.qb)={vdd} v(xlmona.xcol.xcell14.qb)={vdd} v(xlmona.xcol.xcell15.qb)={vdd}
.ic v(xlrepa.xcol.xcell0.q)=0 v(xlrepa.xcol.xcell1.q)=0 v(xlrepa.xcol.xcell2.q)=0 v(xlrepa.xcol.xcell3.q)=0 v(xlrepa.xcol.xcell4.q)=0 v(xlrepa.xcol.xcell5.q)=0 v(xlrepa.xcol.xcell6.q)=0 v(xlrepa.xcol.xcell7.q)=0 v(xlrepa.xcol.xcell8.q)=0 v(xlrepa.xcol.xcell9.q)=0 v(xlrepa.xcol.xcell10.q)=0 v(xlrepa.xcol.xcell11.q)=0 v(xlrepa.xcol.xcell12.q)=0 v(xlrepa.xcol.xcell13.q)=0 v(xlrepa.xcol.xcell14.q)=0 v(xlrepa.xcol.xcell15.q)=0
.ic v(xlrepa.xcol.xcell0.qb)=0 v(xlrepa.xcol.xcell1.qb)=0 v(xlrepa.xcol.xcell2.qb)=0 v(xlrepa.xcol.xcell3.qb)=0 v(xlrepa.xcol.xcell4.qb)=0 v(xlrepa.xcol.xcell5.qb)=0 v(xlrepa.xcol.xcell6.qb)=0 v(xlrepa.xcol.xcell7.qb)=0 v(xlrepa.xcol.xcell8.qb)=0 v(xlrepa.xcol.xcell9.qb)=0 v(xlrepa.xcol.xcell10.qb)=0 v(xlrepa.xcol.xcell11.qb)=0 v(xlrepa.xcol.xcell12.qb)=0 v(xlrepa.xcol.xcell13.qb)=0 v(xlrepa.xcol.xcell14.qb)=0 v(xlrepa.xcol.xcell15.qb)=0

.control
set num_threads=1
save v(mona) v(repa) v(monb) v(repb) v(vdda) v(vddb)
tran 0.1n 520n
let tramp = 120n
let tref = 20n
foreach case a b
  let fmon = v(mon$case)[length(v(mon$case))-1]
  let frep = v(rep$case)[length(v(rep$case))-1]
  let outside = (abs(v(mon$case)-fmon) gt 0.01) + (abs(v(rep$case)-frep) gt 0.01)
  let tlast = vecmax((outside gt 0)*time)
  let settle = (tlast-tref)*1e9
  let fsup = v(vdd$case)[length(v(vdd$case))-1]
  * A rail that never starts sits still and would read as settled, so it reports 1000 ns.
  if (fmon lt 0.8*fsup) | (frep lt 0.8*fsup)
    let settle = 1000
    echo "case $case: a rail did not start"
  end
  echo "settle_ns = $&settle"
  if tlast gt 500n
    echo "case $case: rails still outside the 10 mV band at the end of the run"
  end
  echo "case $case: final rails $&fmon $&frep"
  let tref = tramp
end
.endc
.end
