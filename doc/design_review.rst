Design review
=============

The plan was reviewed twice before design work by reviewers who had no part in it. They worked concrete
cases through it by hand and reported only faults they could show. The first review's ten findings
(R1 to R10) were fixed in the plan before any circuit was written. The second review's six cases (S1 to
S6) arrived with the first cut and were checked against it. A third review of the chopped-sensor plan
(C1 to C5) and four findings read from the first circuit's waveforms and charge runs (W1 to W4) came
after the first cut; the plan took them in, and most of their fixes wait for the chopped sensor. The
table gives each failing case, its
severity, the fix or the reason for none, and the bench and figure, or make target, that covers it.
Where a status names a figure, it is from the sign-off run that the README's table names, on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The copy leg at 60 mV source-drain sits in weak or moderate inversion, so the copy ratio has 2 to
       5 % sigma, 24 to 48 mV of equivalent shift, and one sigma flags a 20 mV shift.
     - serious
     - Pass and copy units are large, saturated and repeated, with the copy drain held at the rail by a
       common-gate PMOS under a local loop. Common centroid waits for the sensor layout.
     - ``sensor.trip_point_mv`` (project row sensor_trip_point, 50 to 70 mV) at every corner with two
       seeds. The 40-seed run at tt with 20 and 100 mV is not built yet (sensor_seeds in signoff/pending).
   * - R2
     - A flipped-voltage-follower conveyor passes its bias through the pass device, 315 fC over the
       window, as large as the signal.
     - serious
     - The regulation loop senses the rail on a MOS gate, so no bias current flows through the pass
       device and none is copied.
     - ``sensor.trip_point_mv`` at ff_hot and ss_cold with both seeds: a copied bias would move the
       trip far from the 20 to 100 mV span.
   * - R3
     - Initialising writes recharge the rail after INTEG rises, and the trip moves to about 1 or 89 mV
       depending on the data left from mission mode.
     - serious
     - 16 idle guard cycles after the initialising pass.
     - The sensor and self-test benches start with the monitored column all ones and the replica all
       zeros (.ic), and print ``rail_mon_v`` and ``rail_rep_v`` at INTEG rise.
   * - R4
     - Only the bias current slews the pass gate at TEST rise, so start-up takes over 200 ns.
     - serious
     - Start-up boost on the pass gates and a rail bleed, 16 idle cycles before the initialising pass.
     - ``startup.settle_ns`` (row sensor_startup) from TEST rise and from a supply ramp with TEST held,
       at all five corners.
   * - R5
     - The conveyor loop has about 14 degrees of phase margin at idle, less under write current.
     - serious
     - Compensated loop, 45 degrees at least at idle and under write current.
     - ``conveyor.phase_margin_deg`` (row conveyor_stability) at both operating points and all five
       corners, rail loaded with the column and the decap.
   * - R6
     - In mission mode nothing holds the replica pass device off; it conducts into the rail clamp.
     - serious
     - Pass gates pulled to VDD and bias off while TEST is low.
     - ``mission.rail_rep_mv`` and ``mission.sensor_current_na`` (project rows mission_replica_rail and
       mission_sensor_current) at tt and ff_hot; ``power.power_mw`` in mission mode.
   * - R7
     - A PMOS input pair has no headroom for a 1 V integrator voltage at ss_cold, the latch does not
       resolve and FLAG keeps a stale value.
     - serious
     - Integrator end voltage kept inside the comparator's range, FLAG preset to 1 while TEST is low.
     - ``comparator.decision_ns`` and ``comparator.flag_errors`` (project rows comparator_decision and
       comparator_flag) at all five corners with two seeds.
   * - R8
     - A trip anywhere from 25 to 80 mV with 8.5 mV of summed errors flags a 20 mV shift on 28 % of
       parts, and the bypass and clamp leak into one rail each.
     - serious
     - Trip centred at 60 mV and held to 50 to 70 mV, leakage twins on both rails (an off clamp on the
       monitored rail, an off bypass on the replica rail).
     - ``sensor.trip_point_mv`` at every corner. The sweep from 0 to 150 mV at all five corners is not
       built yet (sensor_sweep in signoff/pending).
   * - R9
     - With s at 5 % and V_end at 0.5 V the trip difference is 20 mV, under the 30 mV row.
     - serious
     - Integrators sized at the least-charge corner, contention-dominated writes.
     - ``make charge_split`` (doc/sensor_charge.rst) gives s at all five corners; ``sensor.trip_diff_mv``
       (row sensor_trip_difference) at every corner.
   * - R10
     - The self-test in one process runs past the 30-minute time-out, and the sensor rows need two
       simulations a run.
     - serious
     - Self-test and sensor benches run their simulations as parallel processes and set minutes.
     - Wall and CPU time of every bench from the sign-off run, in doc/simulation_time.rst.
   * - S1
     - Nothing pulls the monitored rail down to its set-point, so a repeated self-test, which starts
       with every cell at 1, reaches the window with the rail high and flags a fresh column.
     - serious
     - The initialising pass writes 0 and then 1 to every word (32 cycles), so at least 16 flips pull
       the rail down.
     - The sensor and self-test benches start with the monitored column all ones.
   * - S2
     - Only the monitored column has a sense amplifier, so the replica bitlines are lighter, and the
       sensor slice leaves both out.
     - serious
     - An identical sense amplifier on the replica bitlines, with the same gated controls as bit 0's,
       and both amplifiers in the slice.
     - The sensor slice (benches/farms_slice.spice) and the core hold both amplifiers.
   * - S3
     - The error budget mixes values of s and counts one copy channel, so the 3 sigma window is about
       2 sigma.
     - moderate
     - Budget redone at the lowest measured s with both channels counted: copy ratio 0.25 % sigma per
       channel and comparator offset 1.5 mV are the new targets.
     - Open: the 40-seed run that would measure both is not built yet (signoff/pending).
   * - S4
     - A slow boot clock lengthens the window and integrates leakage that moves the trip.
     - serious
     - The self-test is specified at 100 MHz only (doc/datasheet.rst).
     - No bench runs other clocks.
   * - S5
     - The macro has no reset, so the sequencer can power up owning the memory ports.
     - serious
     - The sequencer will take a reset pin that forces TEST, INTEG, FIRE and BIST_OUT low, and its reset
       test will drive that pin.
     - Not built yet: the sequencer and its reset row stand in signoff/pending with that rule.
   * - S6
     - Swapping the two conveyor chains at mid-element, the plan's fallback for copy accuracy, cancels
       the trip ratio.
     - serious
     - Both conveyors have the same units, main and trip. The trip units of the chain that serves the
       replica rail are dumped, so a swap must move the dump with the replica role.
     - No swap is built. The trip ratio is covered by ``sensor.trip_point_mv``.
   * - C1
     - The fs_hot charge curve is convex, so a trip fraction from the 100 mV secant puts the flip at 28 to
       29 mV there; the best fixed fraction leaves about 1.35 sigma at tt and fs_hot.
     - serious
     - Flip read from a fit through each corner's measured points; rail charge split into contention,
       node charging, bitline flow and leakage; the spread of s narrowed.
     - The charge split is ``make charge_split`` (doc/sensor_leakage.rst, by hand). ``make sensor_sweep``
       reads the flip of every corner and seed with farms/flip.py; it is built but its record waits for the
       chopped sensor (sensor_sweep and sensor_plan_chopped in signoff/pending).
   * - C2
     - Droop builds up over consecutive flips and reaches 164 to 193 mV below VDD at ff_hot.
     - serious
     - Set-point at VDD - 80 mV, refill time constant at most 10 ns, switch drop at most 10 mV.
     - ``sensor.rail_droop_mv`` (row rail_droop) at every corner with both seeds: open, the first-cut
       bias does not start at ss_cold. The conveyor bench does not print the refill time constant yet.
   * - C3
     - SWAP at the edge of word 8's first write lands in the write contention and sends refill to the
       wrong integrator; a trip copy parked on a 0 V dump brings about 1 fC when it joins.
     - serious
     - Four-cycle idle gap with SWAP at the falling edge of its second cycle, steering from one net, dump
       held near the monitored integrator (137-cycle self-test).
     - Sensor bench across the exchange and the sequencer bench. Not built yet: the core has no SWAP pin
       (sensor_plan_chopped in signoff/pending).
   * - C4
     - Sized to the ss_cold limit, the integrators end near 1.06 V at fs_hot, past the comparator's
       range, and the comparator rows ran only at ss_cold and sf_cold.
     - serious
     - Integrators sized in the window between sf_cold and fs_hot; comparator checked at each corner's
       own end voltage.
     - ``comparator.decision_ns``, ``comparator.flag_errors`` and ``comparator.kick_mv`` at all five
       corners with two seeds, fs_hot included, each at three common modes: the ends of the corner's
       window and its integrator end voltage. ``comparator_offset.offset_mv`` (30 seeds at tt). The end
       voltages are estimates for the present 0.5 pF integrators; the integrators are not resized yet
       (sensor_plan_chopped).
   * - C5
     - About 450 CPU-minutes with at most seven whole-core runs in memory does not fit the old budget.
     - moderate
     - CI budgeted at 80 minutes on 8 cores, the self-test's runs in parallel, the 30-minute aim
       recorded as not met.
     - Wall and CPU time of every bench from the last sign-off run in doc/simulation_time.rst.
   * - W1
     - Rails parked above their level at INTEG rise, so 27 fC (monitored) and 13 fC (replica) came from
       the decoupling capacitors and were never integrated.
     - serious
     - Every chain node in regulation at its loaded level when INTEG rises.
     - The sensor bench prints ``rail_mon_v`` and ``rail_rep_v`` at INTEG rise; the window mean and the
       decoupling charge are not printed yet (sensor_plan_chopped).
   * - W2
     - The self-test benches start with TEST high, so the FLAG preset, the integrator reset and the
       replica's release are never simulated.
     - serious
     - Benches start in mission mode and raise TEST as the sequence does.
     - Not built yet: the benches still start with TEST high (sensor_plan_chopped).
   * - W3
     - FIRE kicks both integrators by about 45 mV.
     - moderate
     - Kick kept out of the decision, or measured and held under a tenth of the offset budget.
     - ``comparator.kick_mv`` (project row comparator_kick, at most 0.15 mV) at all five corners with two
       seeds and three common modes a corner. The preamplifier ahead of the latch brought the hand runs
       (``signoff sim``, schematic) to at most 0.024 mV.
   * - W4
     - Pull-up leakage at the hot corners, not contention, makes s twice as large there (110 nA a column
       at fs_hot against 0.2 nA at tt).
     - serious
     - Leakage made a small part of the window charge, or the trip centred on measured curves.
     - ``make charge_split`` prints the split, the idle current and the leakage share at every corner, and
       the flips before and after a pull-up of L = 0.25 um (doc/sensor_leakage.rst, run by hand, not in
       CI). The 0.25 um pull-up is now the product cell's, and doc/sensor_charge.rst has its capped
       charge curves at every corner (leakage at most 1.2 % of the window charge, s from 8.7 to 10.8 %).
