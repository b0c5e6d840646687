Simulation time
===============

The plan budgeted the CI run from an assumed 1.3 ms of CPU per transistor per simulated ns with a third
of the core active. The table sets the plan's figures beside the wall and CPU time of each bench in the
CI run that the README's table comes from (``signoff run -j 5``, 8 cores, 24 GB, on 2026-12-23). CPU is the ngspice
time that each command bench reports (``cpu_s``); the plain decks report none, and their wall time is
taken from their run folders.

=================  ===========================  =====  =============  ===========  =========
Bench              Netlist                      Runs   Plan CPU-min   Wall max     CPU-min
=================  ===========================  =====  =============  ===========  =========
selftest           whole core, 3 runs at once   1      80             20.0 min     52.4
checkerboard       whole core, 64 cycles        10     140            15.1 min     123.2
read               whole core, 9 cycles         10     \-             2.9 min      21.9
power              whole core, 16 cycles        2      \-             3.4 min      6.7
sensor             slice, 2 runs in parallel    10     240            6.6 min      90.0
conveyor           column and conveyor, AC      5      \-             25.9 min     \-
startup            sensor and two columns       5      \-             0.8 min      \-
comparator         comparator                   10     \-             0.2 min      \-
comparator_offset  comparator, 30 seeds at tt   30     \-             0.4 min      \-
mission            sensor, mission mode         2      \-             under 0.1    \-
sense_amp          one sense amplifier          30     \-             under 0.1    \-
hold               one bit cell                 10     \-             under 0.1    \-
read_snm           one bit cell                 40     \-             under 0.1    \-
read_snm_aged      one bit cell                 40     \-             under 0.1    \-
column             extracted column alone       10     \-             see below    \-
=================  ===========================  =====  =============  ===========  =========

The whole ``.ci/run`` took 6,023 s (100 minutes), over the 80-minute budget and under the 120-minute
cap. The spec check of signoff/farms.toml took 4,112 s of that, signoff/farms_column.toml 185 s for its
row on the extracted column (DRC, LVS and extraction a few seconds each, the planted fault 4 s) and
signoff/farms_sensor.toml 1,696 s. Both long figures come from one run: the conveyor bench at ss_cold,
which now that the bias starts there reaches its operating point only by ngspice's transient fallback
and took 26 minutes in each configuration before it failed. Without the 5 fF rail estimate that the
bench's rail load had gained (beside a 1 pF decoupling capacitor) the same run failed after 8 minutes by
hand, so the estimate was left out of that bench after this CI run; the change was not run through CI
again. All benches together came to about 385 CPU-minutes.

What we learned:

* A whole-core transient costs about 0.4 ms of CPU per transistor per simulated ns at tt (about
  3,200 transistors, 1.6 s per simulated ns), a third of the plan's figure, because most of the array
  is idle for most of each cycle.
* A whole core with the mismatch models takes about 2.9 GB of memory, and the slice about 0.9 GB. The
  self-test runs its three simulations at once, and ``make check`` runs sign-off with five jobs so that
  no more than seven whole cores are in memory.
* The breakpoints that the core benches place every 100 ps while the sense amplifiers decide cost no
  measurable time: a short core run at ss_cold took 93 s with them and 92 s without.
* The whole-core operating point took about 7 minutes of gmin stepping once the sensor was in. The
  core and slice benches start from ``uic`` instead.
* The 30-minute aim for CI is not met.
