FARMS comparator input offset by bisection
.include ../cells/farms_comparator.spice
.include ../cells/farms_integrator.spice

.param cm=0.4 dv=0

* SUPPLY AND CONTROLS
VDD VDD 0 {vdd}
VTEST TESTS 0 PWL(0 0 5n 0 5.1n {vdd} 80n {vdd})
RTEST TESTS TEST 200
VINTEG INTEGS 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 80n 0)
RINTEG INTEGS INTEG 200
VFIRE FIRES 0 PWL(0 0 65n 0 65.1n {vdd} 70n {vdd} 70.1n 0 80n 0)
RFIRE FIRES FIRE 200
VRST RSTS 0 0
RRST RSTS RST 200
BTEMP TEMPC 0 V={temper}
RTEMP TEMPC 0 1meg

* INPUT LEVELS
* The preamplifier's bias takes up to 40 ns to settle after TEST rises, so FIRE comes 60 ns
* after it. Both integrators are loaded through their steering switches and then left floating, so the
* latch fires into the real capacitors with their switch charge and kick.
VMON MONS 0 {cm+dv/2}
VREP REPS 0 {cm-dv/2}
RMON MONS MONIN 200
RREP REPS REPIN 200
XINTMON MONIN INTEG RST MON VDD 0 farms_integrator
XINTREP REPIN INTEG RST REP VDD 0 farms_integrator

* BENCH LOAD SWITCHES
* Ideal switches on the integrator nodes open with the steering switches. The steering switch
* alone is too weak near 0.75 V at fs_hot to load the integrator and the preamplifier's gate
* within a case, and an ideal switch adds no charge of its own.
SLOADMON MONS MON INTEG 0 LOAD
SLOADREP REPS REP INTEG 0 LOAD
.model LOAD sw vt={vdd/2} vh=0.05 ron=200 roff=1e13

* DEVICE UNDER TEST
XCMP MON REP FIRE TEST FLAG VDD 0 farms_comparator
CFLAG FLAG 0 10f

.control
set num_threads=1

* COMMON MODE
* The integrator end voltage of the corner at 0.5 pF, from its supply and temperature. The cold
* value is that of ss_cold, since sf_cold has the same supply and temperature.
op
let supply = v(vdd)
let celsius = v(tempc)
set level = 0
if (abs(supply - 1.8) lt 0.005) & (abs(celsius - 27) lt 0.5)
  set level = 0.40
end
if (abs(supply - 1.62) lt 0.005) & (abs(celsius + 40) lt 0.5)
  set level = 0.31
end
if (abs(supply - 1.62) lt 0.005) & (abs(celsius - 105) lt 0.5)
  set level = 0.66
end
if (abs(supply - 1.98) lt 0.005) & (abs(celsius - 105) lt 0.5)
  set level = 0.67
end
if $level lt 0.01
  echo "no common mode for $&supply V and $&celsius C"
  quit 1
end
echo "common mode $level V"
alterparam cm = $level
save v(flag) v(mon) v(rep)

* BISECTION
* FLAG is 1 while INP is below INN by more than the offset. The search starts 20 mV either side
* and halves the bracket eleven times, to about 20 uV; both ends must disagree first.
set low = -0.02
set high = 0.02
set trial = $low
set flag_low = 0
set flag_high = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12
  if $step eq 0
    set trial = $low
  end
  if $step eq 1
    set trial = $high
  end
  if $step gt 1
    let middle = ($low + $high)/2
    set trial = "$&middle"
  end
  alterparam dv = $trial
  reset
  tran 20p 76n
  let flag_mid = -1
  meas tran flag_mid find v(flag) at=75n
  let high_flag = flag_mid gt v(vdd)[0]/2
  if $step eq 0
    set flag_low = "$&high_flag"
  end
  if $step eq 1
    set flag_high = "$&high_flag"
    if $flag_low eq $flag_high
      echo "the flag does not change between -20 and 20 mV"
      quit 1
    end
  end
  if $step gt 1
    if $&high_flag eq $flag_low
      set low = $trial
    else
      set high = $trial
    end
  end
end

* OFFSET AT THE NODES
* The bracket's middle, read as the difference of the integrator nodes just before FIRE, so the
* steering switches' own charge is not counted as comparator offset.
let middle = ($low + $high)/2
alterparam dv = $&middle
reset
tran 20p 76n
meas tran mon_before find v(mon) at=64.9n
meas tran rep_before find v(rep) at=64.9n
let offset = (mon_before - rep_before)*1000
echo "offset_mv = $&offset"
.endc
.end
