FARMS sensor mission mode
.include ../cells/farms_sensor.spice
.include ../cells/farms_sensor_bias.spice
.include ../cells/farms_conveyor.spice
.include ../cells/farms_integrator.spice
.include ../cells/farms_comparator.spice
.include ../cells/farms_bitcell.spice

* RAIL LOADS
* Sixteen cells and a wire estimate stand in for each column. Their wells and bitlines sit on a
* separate supply, so only the sensor's own current flows through VSENSOR.
.subckt rail_load RAIL VDDCOL VSS
XC0 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC1 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC2 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC3 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC4 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC5 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC6 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC7 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC8 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC9 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC10 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC11 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC12 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC13 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC14 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
XC15 0 VDDCOL VDDCOL RAIL VDDCOL VSS farms_bitcell
CWIRE RAIL VSS 40f ; rail wire estimate
.ends rail_load

* SUPPLIES AND CONTROLS
VSENSOR VDD 0 {vdd}
VCOLUMN VDDCOL 0 {vdd}
VTEST TESTS 0 0
RTEST TESTS TEST 200
VINTEG INTEGS 0 0
RINTEG INTEGS INTEG 200
VFIRE FIRES 0 0
RFIRE FIRES FIRE 200

* DEVICE UNDER TEST
XSEN TEST INTEG FIRE FLAG MONRAIL REP VDD 0 farms_sensor
CFLAG FLAG 0 10f
VMONRAIL MONRAIL MON 0 ; current from the bypass into the monitored column
XLMON MON VDDCOL 0 rail_load
XLREP REP VDDCOL 0 rail_load

* CELL STATES
.ic v(xlmon.xc0.q)=0 v(xlmon.xc1.q)=0 v(xlmon.xc2.q)=0 v(xlmon.xc3.q)=0 v(xlmon.xc4.q)=0 v(xlmon.xc5.q)=0 v(xlmon.xc6.q)=0 v(xlmon.xc7.q)=0 v(xlmon.xc8.q)=0 v(xlmon.xc9.q)=0 v(xlmon.xc10.q)=0 v(xlmon.xc11.q)=0 v(xlmon.xc12.q)=0 v(xlmon.xc13.q)=0 v(xlmon.xc14.q)=0 v(xlmon.xc15.q)=0
.ic v(xlmon.xc0.qb)={vdd} v(xlmon.xc1.qb)={vdd} v(xlmon.xc2.qb)={vdd} v(xlmon.xc3.qb)={vdd} v(xlmon.xc4.qb)={vdd} v(xlmon.xc5.qb)={vdd} v(xlmon.xc6.qb)={vdd} v(xlmon.xc7.qb)={vdd} v(xlmon.xc8.qb)={vdd} v(xlmon.xc9.qb)={vdd} v(xlmon.xc10.qb)={vdd} v(xlmon.xc11.qb)={vdd} v(xlmon.xc12.qb)={vdd} v(xlmon.xc13.qb)={vdd} v(xlmon.xc14.qb)={vdd} v(xlmon.xc15.qb)={vdd}
.ic v(xlrep.xc0.q)=0 v(xlrep.xc1.q)=0 v(xlrep.xc2.q)=0 v(xlrep.xc3.q)=0 v(xlrep.xc4.q)=0 v(xlrep.xc5.q)=0 v(xlrep.xc6.q)=0 v(xlrep.xc7.q)=0 v(xlrep.xc8.q)=0 v(xlrep.xc9.q)=0 v(xlrep.xc10.q)=0 v(xlrep.xc11.q)=0 v(xlrep.xc12.q)=0 v(xlrep.xc13.q)=0 v(xlrep.xc14.q)=0 v(xlrep.xc15.q)=0
.ic v(xlrep.xc0.qb)=0 v(xlrep.xc1.qb)=0 v(xlrep.xc2.qb)=0 v(xlrep.xc3.qb)=0 v(xlrep.xc4.qb)=0 v(xlrep.xc5.qb)=0 v(xlrep.xc6.qb)=0 v(xlrep.xc7.qb)=0 v(xlrep.xc8.qb)=0 v(xlrep.xc9.qb)=0 v(xlrep.xc10.qb)=0 v(xlrep.xc11.qb)=0 v(xlrep.xc12.qb)=0 v(xlrep.xc13.qb)=0 v(xlrep.xc14.qb)=0 v(xlrep.xc15.qb)=0

.control
set num_threads=1
save v(rep) i(vsensor) i(vmonrail)
tran 1n 600n
meas tran rep_avg avg v(rep) from=400n to=600n
meas tran supply_avg avg i(vsensor) from=400n to=600n
meas tran column_avg avg i(vmonrail) from=400n to=600n
let rep_mv = rep_avg*1000
let sensor_na = (-supply_avg-column_avg)*1e9
echo "rail_rep_mv = $&rep_mv"
echo "sensor_current_na = $&sensor_na"
.endc
.end
