FARMS comparator decision time and kick at each corner's common modes
.include ../cells/farms_comparator.spice
.include ../cells/farms_integrator.spice

.param cm=0.4 diff=0.03

* SUPPLY AND CONTROLS
VDD VDD 0 {vdd}
VTEST TESTS 0 PWL(0 0 5n 0 5.1n {vdd} 200n {vdd})
RTEST TESTS TEST 200
VINTEG INTEGS 0 PWL(0 {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0 200n 0)
RINTEG INTEGS INTEG 200
VFIRE FIRES 0 PULSE(0 {vdd} 65n 0.1n 0.1n 5n 40n)
RFIRE FIRES FIRE 200
VRST RSTS 0 0
RRST RSTS RST 200
VHALF HALF 0 {vdd/2}
BTEMP TEMPC 0 V={temper}
RTEMP TEMPC 0 1meg

* INPUT LEVELS
* The preamplifier's bias takes up to 40 ns to settle after TEST rises, so the first case
* fires 60 ns after it. Each case loads both integrators through their steering switches, then opens them, so the
* latch fires into the real capacitors. Cases alternate the sign of the difference.
VMON MONS 0 PWL(0 {cm-diff/2} 70n {cm-diff/2} 75n {cm+diff/2} 110n {cm+diff/2} 115n {cm-diff/2} 150n {cm-diff/2} 155n {cm+diff/2} 200n {cm+diff/2})
VREP REPS 0 PWL(0 {cm+diff/2} 70n {cm+diff/2} 75n {cm-diff/2} 110n {cm-diff/2} 115n {cm+diff/2} 150n {cm+diff/2} 155n {cm-diff/2} 200n {cm-diff/2})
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

* COMMON-MODE WINDOW
* The window's ends and the integrator end voltage at 0.5 pF, from the supply and temperature
* of the corner. ss_cold and sf_cold share one window (sf_cold ends near 0.22 V, by the low end).
op
let supply = v(vdd)
let celsius = v(tempc)
set modes = ( 0 )
if (abs(supply - 1.8) lt 0.005) & (abs(celsius - 27) lt 0.5)
  set modes = ( 0.25 0.40 0.60 )
end
if (abs(supply - 1.62) lt 0.005) & (abs(celsius + 40) lt 0.5)
  set modes = ( 0.20 0.31 0.50 )
end
if (abs(supply - 1.62) lt 0.005) & (abs(celsius - 105) lt 0.5)
  set modes = ( 0.30 0.66 0.75 )
end
if (abs(supply - 1.98) lt 0.005) & (abs(celsius - 105) lt 0.5)
  set modes = ( 0.30 0.67 0.80 )
end

save v(fire) v(flag) v(xcmp.outp) v(xcmp.outn) v(half) v(mon) v(rep)
foreach level $modes
  if $level lt 0.01
    echo "no common-mode window for $&supply V and $&celsius C"
    break
  end
  echo "common mode $level V"
  alterparam cm = $level
  reset
  tran 20p 200n
  let split = abs(v(xcmp.outp)-v(xcmp.outn))
  let half = v(half)[0]
  let td1 = -1
  let td2 = -1
  let td3 = -1
  let td4 = -1
  meas tran td1 trig v(fire) val=$&half rise=1 targ split val=$&half rise=1
  meas tran td2 trig v(fire) val=$&half rise=2 targ split val=$&half rise=2
  meas tran td3 trig v(fire) val=$&half rise=3 targ split val=$&half rise=3
  meas tran td4 trig v(fire) val=$&half rise=4 targ split val=$&half rise=4
  meas tran f1 find v(flag) at=75n
  meas tran f2 find v(flag) at=115n
  meas tran f3 find v(flag) at=155n
  meas tran f4 find v(flag) at=195n
  if (td1 gt 0) & (td2 gt 0) & (td3 gt 0) & (td4 gt 0)
    let worst = td1
    if td2 gt worst
      let worst = td2
    end
    if td3 gt worst
      let worst = td3
    end
    if td4 gt worst
      let worst = td4
    end
    let decision = worst*1e9
    echo "decision_ns = $&decision"

    * KICK AT FIRE
    * Each node's jump runs from just before FIRE to the decision. The mean over both signs of
    * the input leaves the part of the kick that acts as an offset.
    let at1 = 65.05e-9 + td1
    let at2 = 105.05e-9 + td2
    let at3 = 145.05e-9 + td3
    let at4 = 185.05e-9 + td4
    meas tran mb1 find v(mon) at=64.9n
    meas tran rb1 find v(rep) at=64.9n
    meas tran mb2 find v(mon) at=104.9n
    meas tran rb2 find v(rep) at=104.9n
    meas tran mb3 find v(mon) at=144.9n
    meas tran rb3 find v(rep) at=144.9n
    meas tran mb4 find v(mon) at=184.9n
    meas tran rb4 find v(rep) at=184.9n
    meas tran ma1 find v(mon) at=$&at1
    meas tran ra1 find v(rep) at=$&at1
    meas tran ma2 find v(mon) at=$&at2
    meas tran ra2 find v(rep) at=$&at2
    meas tran ma3 find v(mon) at=$&at3
    meas tran ra3 find v(rep) at=$&at3
    meas tran ma4 find v(mon) at=$&at4
    meas tran ra4 find v(rep) at=$&at4
    let kick = abs((ma1-mb1) - (ra1-rb1) + (ma2-mb2) - (ra2-rb2) + (ma3-mb3) - (ra3-rb3) + (ma4-mb4) - (ra4-rb4))*250
    let kick_cm = ((ma1-mb1) + (ra1-rb1) + (ma2-mb2) + (ra2-rb2) + (ma3-mb3) + (ra3-rb3) + (ma4-mb4) + (ra4-rb4))*125
    echo "kick_mv = $&kick"
    echo "kick_cm_mv = $&kick_cm"
  else
    echo "decision time not measured at $level V"
    echo "kick not measured at $level V"
  end
  let wrong = (f1 lt half) + (f2 gt half) + (f3 lt half) + (f4 gt half)
  echo "flag_errors = $&wrong"
end
.endc
.end
