Design notes
============

Each entry is a failure met while building FARMS, with its cause and the fix taken. Figures are from
hand runs on the schematic unless an entry says otherwise.

Array and control
-----------------

* **Parked replica column fought its own clamps.** The cross-coupled restore pair of the write driver
  sat on VDD, and with both replica bitlines clamped to 0 V both of its PMOS devices were on. We put a
  PMOS header enabled only during a write (WEN) under the pair, so it is off while the replica is parked.
* **Parked replica sense amplifier leaked into the clamped bitlines.** With SAE low the isolation PMOS
  devices connect the latch, whose PMOS devices then source current into the clamps. The replica's SAE
  is forced high while TEST is low (farms_column_gate), so the amplifier stays latched with its isolation
  off. Bit 0 gets the same gate with TEST tied high, so both measured columns see the same delays.
* **Write charge sensitivity to the write driver.** A single-cell run at tt gave s = 8.4 % per 100 mV
  with 1 um write-driver devices and 9.6 % with 0.42 um ones, but the weaker driver left writes
  unfinished inside a 2 ns wordline at ss_cold and fs_hot. We kept 1 um devices and the robust write.

* **Early precharge undid a write.** In the whole core at tt with mismatch, a 0 written into word 15 of
  bit 0 was lost: precharge came back on while the selected wordline was still half up, and the bitline
  pulled the written node back through the access device. Bit 0's gated precharge made it the first to
  show. Two long-channel stages were added in farms_ctrl between the end of the wordline and the
  precharge, and the read bench then passed at tt on both seeds.
* **A read of 1 was lost at ss_cold with mismatch** (checkerboard, seed 1, word 6, bit 11). The saved
  waveforms showed the latch holding 95 mV the right way when its tail turned on, and the next time
  point, 157 ps later, already past the decision and on the wrong side, so Q stayed at 0. Of the 64 reads
  of that bit in both seeds' runs, the 40 that went through the decision in 32 to 48 ps steps were all
  right. The same amplifier driven by the recorded SAE and bitline edges with 5 ps steps reads right on 30
  seeds. The fault was in the bench, not in the amplifier: ngspice judged the step by the quiet points
  before it and crossed the whole regeneration in one step. The core benches now put breakpoints every
  100 ps from 0.5 to 2.5 ns after the clock of every read (farms/stimulus.py), which brings the step into
  the decision to about 15 ps and cost nothing measurable on a short core run at ss_cold (93 s against
  92 s). The benches/sense_amp.sp row (sense_amp_set, 30 seeds at ss_cold) keeps the amplifier's own
  margin in view.
* **Power was 0.54 mW at tt** against 0.5 mW. A run with an ammeter on each block's supply (power
  bench plan, tt, seed 1) gave the columns 0.183 mW, the control 0.154 mW, the sense amplifiers
  0.120 mW, the data registers 0.056 mW and the decoder 0.016 mW. At tt a cell takes its bitline from
  1.8 V to 0.05 V in about 0.4 ns, before the wordline can fall, so ending the read wordline earlier
  saves nothing unless the split at ss_cold (0.2 V at SAE) is given up. The inverter-chain timing is set
  by ss_cold, where the cell is about five times slower against the gates than at tt, and a read swing
  near 200 mV at every corner needs replica-bitline timing. Two cheaper changes were taken instead:
  the data registers are clocked only on writes, through a latch on WE (0.517 mW), and the amplifier's
  input pair went from 4/0.5 to 2/0.3, since every read charges one latch node back from the supply
  (0.476 mW, 0 wrong reads). The 0.35 mW aim is not reached.
* **A smaller sense-amplifier pair first read every bit inverted** in the power bench at tt (120 wrong
  reads). The cause was the bench's time step, as above, and not the pair: with the breakpoints the same
  2/0.3 pair reads right there and on 30 seeds of the sense_amp bench at ss_cold, with the worst
  resolution 0.65 ns against 0.76 ns for 4/0.5.
* **Sense amplifier set and reset both rose** to about 0.7 V during resolution, because a slow long-L
  input pair and weak loads let both latch nodes sag together. The pair went to 4/0.5 with 1.5 um PMOS
  loads, and the set and reset pull-downs were skewed strong.
* **A write could corrupt the output latch.** With SAE low the isolation is open, so a latch node
  follows a written bitline low. Set and reset are NOR gates with SAEB, so they act only while SAE is
  high.
* **A read of 0 was slow** (about 400 ps at tt) through three gates of the SR latch. The reset line
  also drives the output directly through a NOR2 driver.
* **The bitline discharged through the latch** on the slow SAE edge, since the isolation was still on
  when the tail turned on. The tail is driven from SAE through two local inverters (about 80 ps at
  ss_cold).
* **PCHB and WEN glitched to 0.7 V** in a CEN-low cycle at ss_cold, because the arm tap came before the
  registered CEN cleared. The arm stages moved to L = 0.25 um.
* **WEN rose after WLEN** at tt, because WEN has the heavier gate and load. The wordline segment of the
  delay chain was lengthened to L = 0.25 um.
* **WLEN ended 285 to 469 ps after SAE**, because the slow write-chain stage loaded the read-end tap.
  The write segment now starts with L = 0.3 um stages.
* **SAE fell 310 ps after PCHB** when it was gated by the heavily loaded PCHB line. It is now taken from
  the precharge predriver through a small inverter.
* **The replica timing tips the first-cut sensor's fresh flag.** The replica-bitline timing below is
  built and measured, but it is kept out of farms_ctrl for now. With it the self-test at tt (whole core,
  schematic, nominal, fresh cells) ends with the comparator input at +0.79 mV at FIRE and FLAG at 1,
  where the present control gives +1.79 mV and FLAG at 0 (a hand run of the fresh self-test against
  ``signoff sim signoff/farms.toml selftest --corner tt``), so selftest_typical would fail. The first
  cut's trip sits within a few mV of 0 mV at tt, and any change to the array's timing can move it across.
  Both wait for the class-A sensor, whose zero window removes the first cut's constant errors. The
  replica timing's own failures and figures, from trials on the former 0.15 um pull-up cell:

  * **Reads lost at ss_cold on the extracted column.** The drawn column adds about 2.05 fF of wire to
    every wordline for each column, 35 fF a line against the decoder's 5 fF estimate, and the wordline's
    rise at ss_cold grew from 142 to 342 ps. SAE, timed by the inverter chain, did not move, so it reached
    20 % of the supply as the wordline crossed half of it (1.38 and 1.35 ns after the clock). The least
    split at SAE 20 % was -0.6 and 6.6 mV, with 11 and 1 wrong bits on seeds 1 and 2 (read bench, ss_cold,
    extracted column without the column's wire estimates). SAE and the end of the read wordline now come
    from a replica wordline, driven by a copy of the decoder's row gate and driver and loaded like a real
    row (34 access gates, 35 fF), and a replica bitline that eight replica cells discharge. A read ends
    when the replica bitline trips its detector, and a write keeps the delay chain's end. With it every
    bit reads right at all five corners with both seeds, the least split at SAE 20 % is 207 mV (fs_hot,
    seed 1) and 242 mV at ss_cold, and access at ss_cold is 2.48 and 2.46 ns (read bench, extracted
    column). The checkerboard at ss_cold and fs_hot reads every bit on both seeds.
  * **The read swing stays near the full supply.** A cell takes the extracted bitline down at about 2.5
    V/ns at ss_cold and 5 V/ns at tt, and the read wordline falls after the replica detector trips, 0.36
    ns at ff_hot and 0.6 ns at ss_cold (end gate, WLEN, row gate, driver and the wordline's own fall,
    column bench, extracted column, seed 1). By then the falling bitline has swung most of the way,
    whatever the replica's ratio: four replica cells on 10 fF tripped when the real bitline was 0.35 V
    down and eight cells on about 6 fF trip earlier, yet SAE 20 % moved by only 60 ps. The largest swing
    is 1.5 to 1.94 V over the five corners (read bench, extracted column, both seeds), so the power that a
    200 mV swing would save is not available with this decoder. The replica fires on reads only and costs
    little, but power at tt is 0.485 and 0.487 mW on the schematic (seeds 1 and 2, against 0.479 mW
    before) and 0.571 and 0.572 mW on the extracted column, against 0.5 mW. The split at SAE is far above
    the amplifier's needs in return.

Sensor
------

* **The pass device could not carry 10 uA** before its gate reached the floor set by the amplifier's
  tail, because the pfet threshold is near 1 V. Pass units went from 2/1 to 4/0.5, which serves at tt.
  At ss_cold the rails did not start at all on the first cut, see the open items.
* **Mirrors of different widths gave 0.4 times the intended current**, because the kit's models bin by
  width. Every mirror is now built from identical repeated units.
* **The AC operating point landed with every cell metastable** at 0.62 V, drawing 0.4 uA per pull-up and
  pulling the rail to 1.39 V. The conveyor bench sets .nodeset on the cells and rails.
* **A 1e6 H loop-break inductor loaded the idle rail**, whose impedance is near 1 Gohm. The bench uses
  1e12 H.
* **The start-up boost ended 10 ns after TEST**, because its timing ramp ran from PBIAS, which overshoots
  while the core starts. A weak PMOS gated by TESTB charges the ramp instead.
* **The start-up kick stayed on for about 70 ns**, because the pull-down that senses NBIAS was too weak.
  The core is now up in about 5 ns.
* **Rails park about 25 mV above the set-point** after start-up, because the pass device closes slowly
  near zero current and nothing pulls the rail down. The initialising writes (0, then 1, on every word)
  pull the rails below the set-point before INTEG rises.
* **Bias locked near zero current at ss_cold and sf_cold.** The start-up device tied PBIAS to NBIAS, and
  with cold slow NMOS its kick stayed on, drained the NBIAS diode and held the core at 0.15 uA (1.94 uA
  at tt). The PMOS and NMOS diodes then sat in series across 1.62 V with no way out. Feeding it from VDD
  started both rails there but took over 450 ns and slowed tt to 180 ns. The device now pulls PBIAS to
  VSS, which starts the core at all five corners (rails up in 80 ns at tt, 300 to 440 ns elsewhere,
  where they still park high).
* **Pass gate cannot swing low at ss_cold.** With the set-point near the rail, the input pair's tail
  sits near 0.85 V, and a PMOS diode or gate driven from it needs about 0.5 V. A folded-cascode
  amplifier let the pass gate swing, but at tt the rail then overshot to 1.78 V against a 1.716 V
  set-point and was not pulled back. Still open.
* **Idle phase margin of 16 to 18 degrees at ff_hot and fs_hot.** At idle the pass-gate diode is starved,
  so the pass-gate node is high impedance and makes a second low pole beside the rail pole. Still open:
  it needs a zero or pole splitting at the pass gate.
* **Rail collapsed under write current at ff_hot** (1.33 V at 10 uA) with a pass-to-diode ratio of 8.
  The diode went to 4 units: 1.84 V, and 42 and 53 degrees under write current at ff_hot and fs_hot.
* **Slow start-up at ff_hot and fs_hot** (about 390 and 410 ns). After the overshoot, off-leakage of the
  pass and copy devices at 105 C lets the rail creep up, and nothing pulls it back once the bleed ends.
  Still open.
* **Mission current of 1.6 uA at ff_hot** from the copy legs and the short-channel bypass twin. The copy
  cascode gate is pulled to VDD in mission mode and the bypass and its twin went to L = 0.5 um, which
  gave 223 nA. We had put the rest down to the replica pass device leaking into the clamped rail, but an
  operating point of the mission bench at ff_hot, device by device, showed otherwise: the two inverters
  that drive BOOST and BLEED (75 nA each, an off minimum-length PMOS with the full supply across it),
  the latch tail of the comparator (66 nA through the reset devices) and the PMOS of its flag latch
  (16 nA). The inverters and the flag latch's PMOS went to L = 0.5 um and the tail from 4/0.15 to
  6.6/0.25, which keeps its strength. The sensor now draws 4.1 nA at ff_hot and 0.46 nA at tt, and the
  comparator decides in 1.46 ns at ss_cold with the offset unchanged (1.36 mV sigma over 30 seeds).
* **Comparator undecided at sf_cold.** The input pair's channel forms when the tail switch closes, and
  part of its charge was drawn from DP and DN, which were released on the same edge. They fell to about
  -0.5 V (-0.69 V at tt), and the latch lost more than a nanosecond before the 4/1 pair, short of
  overdrive at a 0.4 V input, could charge them. DP and DN now stay clamped for four inverter delays
  after the tail turns on, and each side of the pair is eight units of 4/0.5, so the decision takes
  2.2 ns at ss_cold and 2.7 ns at sf_cold with no wrong flag at any corner.
* **Comparator kick and offset over budget.** The latch's input pair sat directly on the integrators, so
  FIRE lifted both by 23 to 78 mV in common mode, and mismatch turned that into up to 0.42 mV of
  difference against 0.15 mV. The offset was near 3 mV sigma against 1.5 mV, and neither a 32 um2 pair
  nor larger latch devices moved it, because the latch pair's own mismatch at its short decision time
  set it. A continuous PMOS preamplifier (16 units of 8/0.35 a side, cascodes to triode loads) now sits
  ahead of the latch, so the integrators see a gate whose channel is already formed when FIRE rises and
  the latch's kick stops at the cascodes. The offset is 1.36 mV sigma over 30 seeds at tt and the kick
  at most 0.024 mV. The preamplifier adds about 0.14 pF to each integrator and lifts both by 45 to
  54 mV when TEST rises, which the integrator reset at INTEG removes.
* **The comparator's preamplifier divides the integrators' difference.** Its pair's gate capacitance
  couples the two integrators through the pair's common source, which holds still for a difference and
  follows a common mode. An AC bench of the comparator alone at tt, inputs at 0.5 V, gives 198 fF a side
  for a difference and 83 fF for a common mode. The end voltage is set by the common-mode capacitance
  and the trip difference by the larger differential one, so every offset referred to the comparator
  input weighs more in equivalent shift than the plan's budget assumed, and the more so the smaller the
  integrator capacitor. The trip point itself does not move, because both integrators are divided alike.
  A quarter of the preamplifier's current only brings the differential figure to 162 fF. Still open: the
  plan's fallback, a ratioed share of the replica current subtracted from both integrators, lowers the
  common mode so that the integrators can shrink.
* **A conveyor attempt used devices outside the kit set.** Low-threshold mirrors, native followers on the
  pass gate and a low-threshold set-point reference reached 52 to 79 degrees under write current, but the
  design is held to nfet_01v8, pfet_01v8 and cap_mim_m3_1, so that attempt was not taken. It also kept
  24 degrees at idle at ff_hot and lost its operating point at fs_hot under mismatch.
* **A conveyor on the allowed devices alone missed its targets.** A set-point from two NMOS followers of
  unequal size, an NMOS pair driving an 80-unit pass-gate diode through a short-channel mirror, and 80
  pass, 80 main and 10 trip units of 4/0.5 gave 81 degrees idle and 51 under write current at tt, but
  refill of 12.6 to 29 ns, no copy-loop gain under write at ff_hot and sf_cold, no rail-loop gain at idle
  at ff_hot, rails 65 to 106 mV below VDD across corners, start-up up to 204 ns, no operating point at
  ss_cold, and rails still parked 30 to 40 mV above the set-point after start-up. Refill within 10 ns
  needs the pass-gate pole above about 27 MHz, so the diode must carry 7 to 10 uA under write, which a
  class-A pair delivers only over a rail error that the margin does not allow at every corner. A pass-gate
  buffer is ruled out here: 80 units need 1.02 to 1.06 V of gate drive cold but only 0.17 to 0.21 V at
  idle hot, beyond the reach of a regular NMOS or PMOS follower. The first cut stays in. A lead
  capacitor from the rail to the pass gate and a class-AB control stage are the next candidates.
* **The chopped sensor with the first-cut conveyor missed the trip by about 100 mV at tt.** With two
  identical chains exchanged by SWAP and the 137-cycle plan, the chain nodes were still 8 to 12 mV above
  their regulated level at INTEG rise, so the decoupling capacitors gave 12 fC to the monitored rail
  and 7 fC to the replica uncounted, and each chain's copy lagged its pass device by about 8 fC at the
  exchange (copied 49 against 57 fC passed in the first half, 74 against 70 in the second). With an
  ideal bench-only conveyor in its place the trip sat at 33 mV, and at 51 mV once a twin of the dump
  follower loaded the replica integrator as the follower loads the monitored one. The chopped sensor
  waits for a conveyor that regulates without parking and refills within a quarter of the gap.
* **A first class-A chain was built alone.** A chain that the sensor would use twice (a flipped
  voltage follower on its own node, b from the bias through the pass device, the copy bank behind a
  second mirror stage) and a conveyor bench that checked its operating point before it measured were
  built and run at every corner with seeds 1 and 2 by hand (``signoff sim``, schematic). They met
  45 degrees, 25 ns of refill and 1.2 uA of class-A range everywhere (worst 46.7 degrees at sf_cold
  seed 1, 24.7 ns at fs_hot seed 2, 2.37 uA). Its files did not reach the product tree and were lost;
  the chain in the tree (farms_chain, next entry) was built again. The failures met on the way to the
  first one:

  * **The first class-A chain fell 70 mV under a 1.2 uA load** (conveyor bench, tt, nominal). The
    chain is a flipped voltage follower on its own node, with a pass-to-diode ratio of 3 and a sink of
    four bias shares at the pass gate. Each share was twelve bias units in series, which gave a standing
    current of 0.41 uA. At 1.2 uA the follower kept 21 % of it, so its gate-source voltage and the node
    fell with it, to 166 mV below VDD. Eight units in series raised b to 0.62 uA at tt, and six units to
    0.83 uA.
  * **Refill of 42 ns under load.** With eight-unit shares and a 20 x 20 um decoupling capacitor (0.92 pF
    on the node) the refill time constant at tt was 25 ns at idle and 42 ns at 1.2 uA, with 79 and 105
    degrees of margin, because the follower's transconductance falls with its current. A 14 x 14 um
    capacitor (0.52 pF) gave 17.0 and 25.7 ns and 69.6 and 97.8 degrees, but at fs_hot the follower then
    fell to 27 % of its idle current at 1.2 uA and the node dropped 64 mV. Six-unit shares gave 12.8 and
    16.3 ns at tt and 18.7 and 28.9 ns at fs_hot, where b is lowest (0.57 uA). A fifth sink share and a
    fourth follower unit raised b to 0.73 uA at fs_hot (15.6 and 20.5 ns), and the idle margin at
    ss_cold fell from 63.3 to 56.6 degrees.
  * **The copy gave 2.9 times the pass current instead of 4 under load at ss_cold.** The first copy's
    cascode had the follower's three units and carried the pass current while the follower's own current
    fell, so at 1.2 uA it ran at 4.75 times the follower's density. The copy drain then sat 48 mV above
    the node and 38 mV from VDD, too little for a weak-inversion device at -40 C (0.39 uA a unit against
    0.51 uA in the pass device). The cascode now has three times the follower's units, which match its
    density near the largest refill: the ratio is 4.1 at idle and 3.7 at 1.2 uA at ss_cold. The NMOS
    mirror of the second stage still gives about 6 % less than its diode there, because its drain sits at
    0.41 V against 0.68 V.
  * **Refill of 30 ns under load on seed 2, and 45.2 degrees of margin on seed 1.** The bias's standing
    current moves with mismatch, and b ranged from 0.61 to 1.64 uA over the two seeds and five corners.
    Seeds with a low b refilled in 30.4 ns (fs_hot) and 30.2 ns (ss_cold) at 1.2 uA, and seeds with a
    high b kept the least margin (45.2 degrees at sf_cold). Pass-gate units of 2/0.5 um instead of 4/0.5
    um halve the capacitance on the pass gate, which let the decoupling capacitor shrink from 14 x 14 to
    12 x 12 um (0.41 pF on the node, 14.5 mV a flip). The worst seeds then give 24.7 ns (fs_hot, seed 2)
    and 46.7 degrees (sf_cold, seed 1).
  * **The node sat 102 to 111 mV below VDD** (tt and fs_hot, nominal) with the reference diode matched
    to the follower's density, because the two chains' reference legs draw their current from VSET and
    pull it down (by 23 mV at tt in the final chain). The reference now has two units at one
    bias share, about half the follower's density, and the node sits 19 to 31 mV above VSET, 62 mV
    (ss_cold) to 102 mV (ff_hot) below VDD. The spread follows VSET, which moves with temperature.
  * **The bias's set-point moves with mismatch.** On seed 1 at tt, VSET sat 174 mV below VDD against 107 mV
    nominal, so the chain's node sat 145 mV below VDD and its standing current rose from 1.03 to 1.48 uA.
    The chain follows VSET as designed (its node 28.5 mV above it), and the spread belongs to
    farms_sensor_bias. Still open.
  * **The conveyor bench fell back to a transient operating point** at tt with eight-unit bias shares.
    The idle node sat at 1.797 V with the pass device off and the loaded node at -6.5 V, and the bench's
    own checks stopped it. Nodesets on each chain's levels made it converge at tt, but at ss_cold and
    sf_cold the loaded column's cells then settled metastable (both cell nodes at 0.53 to 0.64 V) and drew
    1.1 to 1.6 uA from the rail, which the check on the pass current caught (2.3 uA against 1.2 uA).
    Neither the cells' nodesets, nor ``.ic``, nor a gmin of 1e-10 S held them. The column's wordlines are
    now high with BL on VSS and BLB on the rail, so every cell is held at 0 with no current, and the bench
    has no nodeset and allows gmin stepping again. This adds the column's BLB junctions to the rail.
  * **The conveyor bench took almost 4 minutes.** A 150-point DC sweep of the load took 170 to 190 s, and
    the transient through the 1e12 H loop breaks took 29 s. The sweep now has 31 points and interpolates
    the class-A limit, and the breaks are shorted with ``alter`` before the transient, which then takes
    6.5 s.

* **The class-A chain in the tree (farms_chain).** The chain was built again from the plan's
  feasibility sizing: a follower of four 2/0.5 um units on the node, its gate on a reference diode from
  VSET, a pass-gate diode with a sink of bias shares, the pass device, a first copy cascoded by the
  follower's gate, and a copy bank of 20 um2 units behind an NMOS mirror stage. Its bench
  (benches/chain.sp) opens the loop between the pass-gate diode and the pass gates and gives the diode
  side a twin of the gates it lost, checks the operating point, then measures the margin at b alone
  and at 1.2 uA, the refill from a 6 fC pulse, the class-A range from a DC sweep and the return from
  about 30 mV above the set-point. The failures met:

  * **Idle margin of 28 degrees with a pass-to-diode ratio of 3** (chain bench, tt, nominal). The loop
    gain of a flipped follower on a diode is close to the ratio N, so the crossing lies near the node's
    pole, and the diode, starved to b/N at idle, put the pass-gate pole just above it. With N = 2 the
    margin was 75.6 degrees at idle and 125 under load, the refill 14.4 ns and the class-A range
    2.3 uA at tt.
  * **The transient stalled at its first step** (chain bench, tt and fs_hot, seed 1 and 2): ngspice
    reported a time step too small in the bias's TEST inverter with the 1e12 H breaks still in. The
    bench now closes the opened loops with ``alter`` before the transient.
  * **Samples with a low standing current left class A under the 1.2 uA load** (ss_cold and fs_hot,
    seed 2, b near 0.56 uA, class-A range 1.06 uA). Seven sink shares instead of five raised b to
    0.77 to 2.1 uA over the corners and seeds.
  * **No loop gain at fs_hot, seed 2.** With the reference at half the follower's density the node sat
    48 mV above VSET, 64 mV below VDD, so the pass device left saturation hot and the loop gain fell
    below unity. The reference is now one unit at one share, near the follower's density, and the node
    sits within 13 mV of VSET.
  * **Idle margin of 37 to 45 degrees on the samples with the highest b** (sf_cold, ss_cold and tt,
    seed 1, b of 1.6 to 2.0 uA). A lead capacitor from the node to the pass-gate diode (3 x 3 um, then
    4.5 x 4.5 um) gained only a few degrees. The cause was the reference node: the follower's
    gate-source capacitance carries the node's swing onto VREF, which the reference's own conductance
    (about 7 uS) cannot hold near the 20 MHz crossing, and that pole does not move with b. A 10 x 10 um
    capacitor from VREF to VDD holds it, and the worst margin rose to 91.8 degrees.

  The chain now meets its targets at every corner with seeds 1 and 2 (rows chain_stability,
  chain_refill and chain_class_a of signoff/farms.toml; hand runs with ``signoff sim``, schematic):
  at least 91.8 degrees of margin, at most 18.4 ns of refill and at least 2.19 uA of class-A range.
  Two things stay open for the sensor. The node follows VSET, whose mismatch puts it 77 to 204 mV
  below VDD against the plan's 80 mV, and the copy bank delivers 63 % of a flip's charge at MAIN 104
  to 152 ns after the flip, so the guard before the memories hold must outlast it.

  * **The chain does not start from mission mode** (chain bench's start-up part, a bias and two chains
    with TEST rising at 20 ns, five corners, seeds 1 and 2). The first start-up check took each node's
    last 100 ns as its level and reported 126 to 188 ns, but the nodes had stayed at VDD: in mission
    mode VREF is held at VDD, and after the 80 ns boost it still sat above its level, so the follower
    stayed off and only the reference's own sink, 0.16 to 0.27 uA on about 0.3 pF, brought VREF down
    at about 0.5 V/us. The bench now also requires each node to end within 40 mV of VSET on a flat tail,
    and gives the run's 460 ns otherwise, which it does at every corner. A boost of sixteen bias units
    onto a one-unit clamp took VREF to 0.17 V at ss_cold, so the reference diode then drew VSET down to
    1.35 V, which recovered only over 300 ns through the bias's own 2 uA; tt seed 1 settled in 169 ns
    and fs_hot seed 1 in 255 ns, the others not within the run. It was taken back. VREF must land near
    its level without loading VSET, which the set-point buffer above would also give.
  * **Two attempts on the set-point spread, not kept** (chain bench, five corners, seeds 1 and 2). The
    chains' reference legs draw their current from VSET, which the bias feeds with about 2 uA, so VSET
    sags with each leg's share and with its mismatch. Four parallel copies of every set-point device in
    farms_sensor_bias (same densities, so the same nominal VSET) narrowed VSET at tt from 109 to 177 mV
    below VDD to 76 to 122 mV, but the node then sat only 51 mV below VDD at ss_cold on seed 2, where the
    pass device left saturation and the loop gain fell below unity. A reference at three shares moved
    each node 30 to 50 mV under VSET, but loaded VSET again, and the nodes spread from 98 to 211 mV
    below VDD. Both were taken back. The next candidate is a buffer between VSET and the chains'
    reference legs.

* **The current memory alone (farms_memory).** The memory that will end each chain's main output is
  built with its own bench (benches/memory.sp): two 4/2 um NMOS units behind an NMOS cascode on NBIAS,
  a 10 x 10 um hold capacitor, a sample switch that makes the cascoded pair a diode on its own output
  (with a half-size dummy on the gate), and a preset switch that starts the gate at NBIAS. A long-channel PMOS source at 1.5 and at 4 uA
  stands for the main output, and after the hold a transmission gate joins it to a source at 0.33 V,
  then 0.15 and 0.5 V. The failure met:

  * **The bench read a held current that drifted by 3 to 15 % and did not match the device** (memory
    bench, tt, ss_cold and fs_hot, nominal). The gate, the cascode's source and the output were flat to
    30 uV over the hold, and the memory device's own drain current was constant to 0.04 %, but the
    current through the bench's series sources jumped from point to point. Trapezoidal integration
    rang on the currents into the capacitive nodes. The bench runs with Gear integration, and the drift
    is now 0.007 to 0.051 % over the five corners and two samples.

  * **The hold edge injected 2.8 to 5.9 % of the sampled current** (memory bench, five corners, seeds 1
    and 2), a constant that the memories would leave in both integrators' common mode. A 0.84/0.15 um
    sample switch with a half-size dummy on the gate, clocked by the inverted SAMPLE, brought it to 0.66
    to 2.8 %, and the drift rose from at most 0.051 to at most 0.112 % with the shorter switch.
  * **Without the cascode the held current moved by 13 to 19 %** between an output at 0.15 and 0.5 V
    (4/4 um units on the output, tt, ss_cold and fs_hot), against 1.5 to 7.0 % with it. The cascode
    stays.

  The memory meets its rows memory_hold (drift at most 1 %) and memory_settle (at most 160 ns, the
  sequencer's 16-cycle guard) at every corner with both samples (hand runs with ``signoff sim``,
  schematic): drift at most 0.112 % and settling 63 to 137 ns. Two figures it prints stay open for the
  sensor. The hold edge still injects 0.66 to 2.8 % of the sampled current, and the held current moves
  by 1.5 to 7.0 % between an output at 0.15 and at 0.5 V, because the cascode's source sits near
  0.11 V and leaves saturation when the output falls below about 0.2 V. The integrators must therefore
  start from a pedestal above 0.2 V, or the cascode's gate must sit lower.

* **The sensor around two class-A chains, first trials.** The sensor was then rebuilt around two
  chains in a trial tree (rail and copy steering by SWAP, ZERO exchanging the integrators, current
  memories on the main outputs with their controls derived from ZERO and INTEG, trip sinks, the core's
  SWAP and ZERO pins and the 198 + 4 GAP cycle plan from mission mode). It is not in the product: no
  sensor row is met with it yet and the self-test was not run on it. The common-mode subtraction, a
  dump held near the monitored integrator, integrators sized for 0.33 V and the replica rail's
  start-up precharge were not built in these trials. The failures met:

  * **The chain's reference took microseconds to start.** VREF is pulled to VDD in mission mode and
    carries the follower and cascode gates and VREFCAP, about 0.8 pF, which its sink of a sixth of a bias
    unit discharged at about 0.36 V/us. In the start-up bench at tt (nominal, schematic) both rails still
    sat at VDD 400 ns after TEST rose, and the bench read that as settled after 232 to 309 ns because it
    judged against its last sample (finding E2). While BOOST is high a pull-down now drives VREF onto a
    diode of eight units from VDD, and the bench judges each rail against the level of a flat 300 ns tail
    of a 1.2 us run. The rails then settle to 1.719 V within 10 mV after 347 to 403 ns at tt (nominal),
    against 150 ns. We tried a pull-down alone (VREF fell to 20 mV and took 300 ns to recover, because
    VSET sources only a few microamperes), eight bias units switched by BOOST (VREF moved only 0.2 V
    during the boost) and diodes of four and two units (VREF lands low and the rail dips to 1.56 V before
    it rises). The tail is the reference node's own time constant, about 100 ns for two units at a sixth
    of a bias unit on 0.8 pF. Still open: the cascode gates on a reference of their own, or a larger
    reference current.
  * **Mission current of 411 nA at ff_hot** once the two chains and their steering logic were in
    (mission bench, nominal, schematic). Each minimum-length gate leaked 60 to 75 nA through its off
    device. With L = 0.5 um in every gate of the control logic it fell to 62.7 nA, of which 57 nA ran
    from the bypassed monitored rail through two off rail switches in series and the chain node into
    the replica clamp. The rail switches are now six units of 4/0.5 um per path, and the sensor draws
    5.2 nA at ff_hot with the replica rail at 0.1 uV. The switches' drop is printed by the sensor bench
    (switch_drop_mv).
  * **The monitored rail fell to 0.62 V at TEST rise** (sensor bench, tt, nominal). The chain nodes
    floated near 0.15 V in mission mode, and the rail switch shared the bypassed rail's charge with the
    chain's decoupling capacitor. Every cell of the monitored column could lose its data there. A small
    PMOS gated by TEST now holds each chain node at VDD in mission mode, and the mission current stays at
    5.25 nA at ff_hot. Start-up is slower with the precharge, because the pass device cannot pull a
    node down and only the standing current brings it from VDD to its level: 543 to 574 ns at tt, and
    at ss_cold both rails still move by 4 to 5 mV over the last 250 ns of the 1.2 us run, which the
    bench reports as 1000 ns (start-up bench, nominal, schematic).
  * **The first run of the class-A sensor ended near 1.0 V on both integrators** (sensor bench, tt,
    nominal, schematic, before the precharge above). The flag stayed 0 at both shifts, the comparator
    input was +50.1 mV at 20 mV and +42.2 mV at 100 mV, so the trip difference was 7.8 mV. The main
    outputs were still moving by about 70 nA a cycle when the memories held (memory_a_drift20_na), so
    the guard of 16 cycles does not let them settle within 1 nA (finding G2). The memories' drains then
    fell from their sampled gate voltage near 0.6 V to the integrators' 0 V start, where the 2/2 um units
    left saturation: the integrators rose 0.35 V in the first 35 cycles of the zero window and the held
    unit current moved from 1.04 to 1.23 uA over the two windows as its drain rose. After the zero
    window the difference was -74.3 mV, and the exchanges stepped it by -2.2 to +6.0 mV. The memories
    went to 8/2 um units, which stay saturated near 0.1 V.
  * **Trip difference of 7.0 mV at tt with the 8/2 um memories** (sensor bench, tt, seed 1, schematic):
    the flag stayed 0 at both shifts, the comparator input was +49.2 mV at 20 mV and +42.2 mV at 100 mV,
    and the integrators ended at 0.83 and 0.78 V. At INTEG rise the memories' drains fell from their
    sampled level near 0.6 V to the integrators' 0 V start. That step coupled through each memory's
    gate-drain overlap into its held gate, and each unit's current fell from 1.03 to 0.87 uA, so the
    integrators rose 0.25 V in the first 12 cycles. Above that the held current rose with the drain
    voltage (1.07 to 1.15 uA a unit over the measuring window), and each integrator leaked toward about
    0.8 V, which compresses the signal. A current that depends on the integrator's own voltage is not the
    same in the two windows, so the zero window no longer removes it (difference -46.5 mV after the zero
    window, exchange steps -4.2 to +3.2 mV). The main outputs still moved by 21 to 44 nA a cycle at the
    hold edge, and the run also showed 20.7 mV of switch drop with the 4/0.5 um switches and 151.6 mV of
    rail droop. Each memory now sits behind an NMOS cascode biased from NBIAS, which holds its drain
    near 0.15 V.
  * **With the memory cascode the integrators still ended near 1.07 V** (sensor bench, tt, nominal,
    schematic). Each held unit's current now moves by only 1.7 % over the two windows (1.096 to 1.115
    uA), but the main outputs were still rising by 130 to 148 nA a cycle when the memories held, so the
    guard of 16 cycles leaves their settling tail to the integrators. The comparator input was +14.6 mV
    at 20 mV and +7.6 mV at 100 mV (trip difference 7.0 mV, difference -101.8 mV after the zero window,
    exchange steps -2.0 to +5.5 mV). FLAG read 0 at 20 mV and 1 at 100 mV, but with a positive input the
    1 is the preset of a comparator that did not decide at 1.07 V, so neither flag row is shown met.
    Three attempts on the memories (2/2 um units, 8/2 um units, the cascode) leave the common mode out of
    the comparator's range at tt. What is left is a guard that outlasts the second mirror stage's
    settling (finding G2), the common-mode subtraction and integrators sized for 0.33 V at ss_cold.
* **The first-cut sensor's fresh margin at tt nearly vanished with the 0.25 um pull-ups.** The self-test
  at tt (whole core, schematic, nominal) still meets selftest_typical, but the comparator input at FIRE
  is +1.8 mV with fresh cells and -24.1 mV with a 100 mV shift (``signoff sim signoff/farms.toml selftest
  --corner tt``, 2026-12-24), against about +15 and -20 mV with the 0.15 um pull-ups (doc/selftest.png
  of the previous CI run). The slice at tt puts the trip at 3.5 mV (sensor bench, nominal). The window
  charge fell from 182 to 140 fC at tt, and we take it that the first cut's other errors (rails parked
  above the set-point at INTEG rise, finding W1) did not shrink with it and now weigh more against the
  trip share; the split of the difference was not measured. No fix is taken inside the first cut:
  the class-A sensor with its zero window removes every constant term from the difference.
* **ngspice control-language slips** in the benches: ``<`` and ``>`` act as redirections, a failed string
  compare is silent, and the name ``last`` clashes with ``cross=last``. The benches use ``gt`` and
  ``lt`` and compute settling from vectors.
* **The whole-core operating point took about 7 minutes** of gmin stepping once the sensor was in. The
  whole-core and slice benches start from ``uic`` instead: the supply is on at 0 s, every node starts
  at 0 V except the cells that a bench initialises, and 20 ns pass before the first clock edge.

Layout
------

* **Implant necks at the column's well taps.** A well tap in every tap row sat 0.29 um from the
  substrate tap's P+ implant and 0.365 um from a pull-down's N+ implant, and Magic's implant generation
  joined them with necks 0.045 um wide (nsdm.2, 32 places). The well tap moved to the middle of the well
  and is strapped to the VDD line in metal 1.
* **Substrate taps too close to gate contacts.** With taps centred between cells at a 2.3 um pitch, each
  was 0.165 um from a pull-down's gate contact (licon.14, licon.9 and psdm.5a, 64 places each). The cell
  pitch went to 2.4 um and each tap moved 0.05 um away from its gate contact.
* **Via pads too wide for the track pitch.** Pads 0.32 um tall on 0.26 um metal-1 tracks, and 0.32 um wide
  on metal-2 lines 0.4 um apart, broke met1.2 and met2.2. The metal-2 pad now runs along the column at
  the line width and the metal-1 pad across it on its track.
* **LVS refused the wire-estimate capacitors** of the column and bit cell schematics, since they cannot be
  drawn. The bitline and rail estimates moved into farms_core, the sensor slice and the rail loads of the
  conveyor and start-up benches, and the 0.15 fF node estimates of the bit cell were dropped.

Sequencer
---------

* **Half-cycle access path too slow.** The first farms_bist decoded each access from the cycle counter
  straight into the falling-edge registers that drive the core's ports. Through the flow that path had
  5 ns at the slow corner (ss, -40 C, 1.60 V) and ended 2.68 ns short (flow/run_flow.sh, routed). The
  access is now decoded one cycle ahead into rising-edge registers, so the half-cycle path carries no
  logic, and the worst setup slack moved to the FLAG input (0.122 ns, with FLAG 9 ns after the edge).
* **Icarus versions differ.** .ci/run puts /usr/bin first on PATH, which gives Icarus 12, while the
  tools' PATH gives Icarus 13. Version 12 rejects a return from a task and the assignment of a whole
  unpacked array, and both versions warn that they cannot follow a constant bit select in always_comb.
  The sequencer and its benches avoid all three, and benches/logic.sh runs iverilog and vvp from the same
  PATH because a vvp file of one version does not run on the other.

Benches
-------

* **PWL instants collided.** Clock points 100 ps apart were printed with four digits, so two instants
  near 1 us became equal and ngspice warned of non-increasing PWL points, on stderr only, and carried on.
  Times are now printed with eight digits, and the runner treats that warning as an error.
* **Maximum time step set by the print step.** ngspice takes the smaller of the print step and a fiftieth
  of the run as its largest step, so ``.tran 20p`` forced 20 ps steps through idle time. The benches use
  a 0.5 ns print step and let the sources' breakpoints set the fine steps.
* **Run ended with "timestep too small".** A constant source written as a single PWL point failed at the
  last instant of the run. Every bench source is now held by a last point at the end of the run.
* **Checkerboard samples looked alike at tt.** Both seeds gave no wrong bit and the same output margin,
  which sits at the rail, so only the printed run time told the samples apart. The checkerboard bench
  now also prints its slowest output edge (1.466 and 1.484 ns at tt on the two seeds), which mismatch
  does move.
* **First read measured as slow.** Bits that already held the read value never cross, and the first read
  of a run had no earlier value to compare with. Access time is now taken only on bits that change, from
  the second read on.
* **The butterfly margin accepted broken curves.** farms/butterfly.py printed a margin for a sweep that
  stopped short of the switching region, printed 0 mV with success for a finely sampled curve that
  climbs, because each step stayed under the per-step rise tolerance, and gave the open lobe as 0 when
  the other lobe was closed. Each sweep must now cover the outputs of both curves, the rise is measured
  from the lowest output so far, and a monostable pair reports its open lobe with a margin of 0. The hold,
  read and aged read margins at tt and the read margin at sf_cold (hand runs, seed 1) are unchanged.
* **The window charge depended on the solver's step.** A cell's contention current is not a stored
  charge, so ngspice's error control let a flip at sf_cold pass in steps of 0.17 to 0.4 ns, and the
  window charge of the former ``make charge`` came out up to 20 % low (89.8 against 112.3 fC at
  sf_cold); the replica's charge also moved with the monitored column's shift for that reason alone.
  ``make charge_split`` caps the step at 50 ps, which agrees with 20 ps within 0.02 %
  (doc/sensor_leakage.rst), and has replaced ``make charge``, so doc/sensor_charge.rst now comes from
  the capped bench. The sensor and self-test benches still run uncapped.
* **The cell floor is twice the plan's cell budget** (``make sensor_floor``, 40 seeds at tt, schematic,
  both rails held at VDD - 90 mV, doc/sensor_floor.rst). The sigma of the monitored-to-replica charge
  ratio is 0.0170 at 20 mV and 0.0169 at 100 mV, 17.7 and 17.6 mV of equivalent shift, against
  8.5 mV for the two cell terms of the budget. A flip centred at 60 mV is then 2.3 sigma from each
  row on the cells alone. No sensor design removes this term; it needs the plan's budget revised,
  or a comparison that averages more cells.
* **make plots failed with an import traceback** where matplotlib is not installed. farms/plots.py now
  names the missing package, and the README lists it.

Model
-----

The model's read access is built from the circuit's own path. SAE comes from the control's delay
chain, the bitline falls at the cell's read current over its capacitance from the wordline's
half-supply point until SAE, and the amplifier adds its delay for that split, with bit 0 later by
the delay of the monitored column's gate. The model bench (``python3 -m farms.model_bench``)
measures these parameters at each corner on the control and decoder with the core's loads, one bit
cell, one column with its amplifier and one amplifier pair, then runs the model in Icarus and a
short whole-core read, and takes both access times as the read bench does. With the fixes below
the model meets model_access_agreement at every corner (``signoff sim signoff/farms.toml model``,
2026-12-24, model against the schematic, nominal):

=========  ==============  ==================  ==
Corner     Model (ns)      Schematic (ns)      Error (%)
=========  ==============  ==================  =========
tt         1.411           1.406               0.38
ss_cold    2.180           2.167               0.60
ff_hot     1.068           1.064               0.42
sf_cold    2.020           2.029               0.45
fs_hot     1.687           1.670               1.05
=========  ==============  ==================  =========

Each corner took 95 to 130 s of wall time on one thread, on a machine shared with other runs.

* **The bench's whole-core run ended with non-increasing PWL points.** The run stopped 1 ns after the
  last clock edge, but the clock source carries points until half a period and an edge after it.
  The run now stops 6 ns after the last edge.
* **Bit 0 came out 3.7 % fast at ss_cold** in the first cut (model 2.087 ns, schematic 2.167 ns). The
  gate's delay was taken from SAE to SAEM in the control run (0.200 ns), and bit 0's split at its own
  later enable reached the supply, so the amplifier's log law took 0.15 ns off. The gated enable rises
  faster than SAE, which shortens the amplifier's own delay, and bit 0's amplifier already sees most of
  the split, which the log law overstates. The gate's delay is now the difference between an amplifier
  behind the gate and one on SAE in the same sense run, and every bit takes the split at SAE.
* **The model came out 9.3 % fast at sf_cold** (1.841 ns against 2.029 ns) with the amplifier's
  figures taken at 0.2 and 0.8 V of split. At sf_cold the cell takes its bitline down at 7.2 V/ns and
  the split at SAE reaches the supply, where the log law through those two points gave a sense delay
  of 0.343 ns. A sweep of the amplifier from 0.2 V to the full supply (hand runs of the sense run at
  tt, ss_cold and sf_cold, schematic) showed the delay flattening instead, 0.525 ns at 0.8 V and
  0.471 ns at 1.62 V at sf_cold, and the gate adding 50 ps at 0.8 V against 100 ps at the full split,
  which is what the whole core shows (about 105 ps). The amplifier's figures are now taken at half and
  at the full supply, the split is capped at the supply, and the gate's delay is taken at the full
  split.
* **Icarus 12 refused the access testbench** (``sorry: break statements not supported``), which
  Icarus 13 had compiled. The plan loop now ends on a flag, and the bench gives the same access times
  with either version (ff_hot, 1.068 ns).
=======
Crossings
---------

* **A failed deck lost the figures it had printed.** The first ``make crossings`` run kept the ngspice
  log of a plain deck out of the record when the run ended in an error, so the chain bench, which fails
  at its last measure at 1.98 V, showed no phase margin or refill time at all. The runner now keeps the
  log in every case. The run still counts as failed, and doc/crossings.rst lists the figures printed
  before the error beside it.
