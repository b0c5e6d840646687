Design review
=============

The plan was reviewed twice before design work by reviewers who had no part in it. They worked concrete
cases through it by hand and reported only faults they could show. The first review's ten findings
(R1 to R10) were fixed in the plan before any circuit was written. The second review's six cases (S1 to
S6) arrived with the first cut and were checked against it. A third review of the chopped-sensor plan
(C1 to C5) and four findings read from the first circuit's waveforms and charge runs (W1 to W4) came
after the first cut; the plan took them in, and most of their fixes wait for the chopped sensor. A
review of the corners work (E1 to E6) and two reviews of the class-A sensor plan (F1 to F4, G1 to G4)
followed, and their fixes wait for the class-A sensor and the replica timing. The table gives each
failing case, its severity, the fix or the reason for none, and the bench and figure, or make target,
that covers it.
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
       chopped sensor (sensor_sweep and sensor_class_a in signoff/pending).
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
       (sensor_class_a in signoff/pending).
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
       (sensor_class_a).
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
       decoupling charge are not printed yet (sensor_class_a).
   * - W2
     - The self-test benches start with TEST high, so the FLAG preset, the integrator reset and the
       replica's release are never simulated.
     - serious
     - Benches start in mission mode and raise TEST as the sequence does.
     - Not built yet: the benches still start with TEST high (sensor_class_a).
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
   * - E1
     - The conveyor bench at sf_cold measured a loop whose operating point had failed (rail at
       -0.6 V), and its 10 uA DC load is not the chain's load, since the decoupling carries each flip.
     - serious
     - Class-A chain sized for refill. The bench fails unless each node sits near its regulated level
       and the pass and copy devices carry the load, prints the operating point, and loads the chain
       with b alone and with the largest refill current.
     - ``chain.phase_margin_deg``, ``chain.refill_ns`` and ``chain.class_a_ua`` (rows chain_stability,
       chain_refill and chain_class_a, every corner, two samples): benches/chain.sp stops before any
       loop figure unless the node sits within 20 mV below to 60 mV above VSET, falls less than 80 mV
       under the load, b is at least 0.2 uA, the pass device carries the load and the first copy is
       within 30 % of the pass current. The sensor still uses the first-cut chain, so
       ``conveyor.phase_margin_deg`` (row conveyor_stability) still runs the first-cut bench
       (sensor_class_a in signoff/pending).
   * - E2
     - The start-up bench takes each rail's final value from its last sample, so a rail that never
       regulates reads as settled.
     - serious
     - Settling judged against each rail's regulated level, with a flat tail, and a rail still moving at
       the end fails.
     - ``startup.settle_ns`` (row sensor_startup). Not built yet for the sensor: its bench is rebuilt
       with the class-A sensor (sensor_class_a). The chain bench's start-up part already judges each
       node against VSET on a flat tail and gives the run's 460 ns otherwise (``chain.startup_ns``,
       printed, no row), and shows that the class-A chain does not start from mission mode yet
       (doc/design_notes.rst).
   * - E3
     - The access time never timed word 0, because its only read was the first of the run.
     - moderate
     - Word 0 read after a read of its inverse in word 15, so every bit of it toggles and is timed.
     - ``read.access_ns`` (row access_time) at every corner with two seeds. Built with the replica
       timing and held back with it (column_in_benches in signoff/pending); the present read bench still
       times words 15, 6 and 9 only.
   * - E4
     - With a 20 to 37 ns refill, 61 to 76 % of the last flip's refill is still outside the integrators
       when INTEG falls, and it cancels only for equal time constants.
     - serious
     - Class-A chains with time constants set by the bias; the sensor bench prints each node's voltage
       change across the window times its capacitance.
     - Not built yet (sensor_class_a). The chain alone refills in at most 18.4 ns over five corners and
       two samples (``chain.refill_ns``, row chain_refill, schematic).
   * - E5
     - With the extracted column the wordline rises in 342 ps at ss_cold, and SAE from the inverter chain
       fires at 6 mV of median split and loses reads.
     - serious
     - SAE and the read wordline's end from a replica wordline with a real row's load and a replica
       bitline discharged by eight replica cells.
     - ``read.split_mv`` with ``read.access_ns``, ``checkerboard.errors`` and ``sense_amp.wrong_reads``.
       In trials with the extracted column every bit reads right at all five corners with two seeds and
       the least split is 207 mV (doc/design_notes.rst), but the replica timing is held back because it
       tips the first-cut sensor's fresh flag (column_in_benches). The macro's benches simulate the
       column's schematic. On the extracted column the shipped control reads wrong words at ss_cold and at
       ff 1.98 V -40 C, so checkerboard and access_time fail there.
   * - E6, G1
     - Every read takes the bitlines of all 17 columns to ground, so the extracted column draws more
       than 0.5 mW at tt, and a 200 mV swing alone would not bring it under.
     - serious
     - None found yet: with the replica timing the read wordline still falls 0.36 to 0.6 ns after the
       replica trips, when a cell has swung its bitline most of the way (doc/design_notes.rst). The
       cut must come from the control, the amplifiers and outputs and the column drivers.
     - ``power.power_mw`` at tt (row power): 0.475 and 0.478 mW on the schematic (``signoff sim``,
       2026-12-24), 0.571 and 0.572 mW on the extracted column in trials. No per-block split of the
       extracted bench yet (column_in_benches).
   * - F1
     - At an exchange each rail's own 200 fF moves by the chains' set-point difference, 4 mV of
       equivalent shift per mV at ss_cold.
     - serious
     - Chains run A, B, B, A, so the two exchange steps cancel.
     - Fresh-against-fresh sensor run printing the integrator difference across each exchange. Not built
       yet (sensor_class_a). The sequencer runs A, B, B, A (``logic.failures``, edge by edge).
   * - F2
     - The trip copy's share of b, removed by a sink, leaves 10 to 16 mV of error.
     - serious
     - A zero window of equal length with the integrators exchanged cancels that share exactly.
     - Not built yet (sensor_class_a). The sequencer drives ZERO over the zero window
       (``logic.failures``).
   * - F3
     - A 340 um2 copy bank on the pass gate slows the refill to 44 to 69 ns.
     - serious
     - The bank moves behind a second mirror stage outside the loop.
     - The class-A chain carries its bank behind a second stage and meets 45 degrees and 25 ns at every
       corner with two samples alone (rows chain_stability and chain_refill, schematic); not yet in the
       sensor (sensor_class_a). The bank's own delay, 104 to 152 ns to 63 % of a flip's charge
       (``chain.main_delay_ns``), sets the guard.
   * - F4
     - The main outputs' leftover standing current spreads each integrator's end voltage past the
       comparator's range in about 13 % of seeds at ss_cold.
     - serious
     - Current memories on the main outputs, end voltage sized near 0.39 V at ss_cold.
     - The memory is built alone and holds within 0.112 % over 2.04 us at every corner with two samples
       (``memory.drift_pct``, row memory_hold, schematic); not yet in the sensor (sensor_class_a).
   * - G2
     - A memory holds the refill current still flowing when it samples, 13 to 15 mV of flip.
     - serious
     - Zero window, guard long enough for every output to settle within 1 nA; the bench prints each
       output's current at the hold edge.
     - Not built yet (sensor_class_a). GAP and GUARD are parameters of the sequencer and its bench. The
       memory alone settles within the 16-cycle guard (``memory.settle_ns``, row memory_settle), but
       the chain's copy bank needs 104 to 152 ns to deliver 63 % of a flip's charge
       (``chain.main_delay_ns``), so the guard must be set from the bank's settling.
   * - G3
     - A trip-output memory slews too slowly and a second self-test starts from its old voltage.
     - serious
     - No memory on the trip output; main memories preset at TEST rise.
     - A bench of two self-tests back to back. Not built yet (sensor_class_a). The sequencer bench runs a
       second test after the first and checks that it runs the same way (``logic.failures``).
   * - G4
     - The monitored input ends within 20 to 50 mV of the comparator's range at ss_cold, and the trip
       output's node falls from a sink's gate voltage at INTEG rise.
     - serious
     - k near 0.6 and V_end near 0.33 V; outputs joined a cycle before the reset is released.
     - Not built yet (sensor_class_a).
