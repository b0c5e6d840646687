Simulation time
===============

The plan budgeted the CI run from an assumed 1.3 ms of CPU per transistor per simulated ns with a third
of the core active. The table sets the plan's figures beside the wall and CPU time of each bench in the
CI run that the README's table comes from (``signoff run -j 5``, 8 cores, 24 GB). CPU is the ngspice
time that each command bench reports (``cpu_s``); the plain decks report none, and their wall time is
taken from their run folders.

=============  ===========================  =====  =============  ===========  =========
Bench          Netlist                      Runs   Plan CPU-min   Wall max     CPU-min
=============  ===========================  =====  =============  ===========  =========
selftest       whole core, 3 runs at once   1      80             22.0 min     57.8
checkerboard   whole core, 64 cycles        10     140            15.4 min     133.1
read           whole core, 9 cycles         10     \-             3.1 min      24.0
power          whole core, 16 cycles        2      \-             3.2 min      6.3
sensor         slice, 2 runs in parallel    10     240            6.7 min      95.3
conveyor       column and conveyor, AC      5      \-             0.1 min      \-
startup        sensor and two columns       5      \-             0.8 min      \-
comparator     comparator                   10     \-             under 0.1    \-
mission        sensor, mission mode         2      \-             under 0.1    \-
sense_amp      one sense amplifier          30     \-             under 0.1    \-
hold           one bit cell                 10     \-             under 0.1    \-
read_snm       one bit cell                 40     \-             under 0.1    \-
read_snm_aged  one bit cell                 40     \-             under 0.1    \-
column         column with control          10     \-             1.6 min      \-
=============  ===========================  =====  =============  ===========  =========

The whole ``.ci/run`` took 3,322 s (55 minutes), against the 80-minute budget and the 120-minute cap.
The spec check of signoff/farms.toml took 3,096 s of that, signoff/farms_column.toml 194 s (the column
bench, in the same table) and signoff/farms_sensor.toml 8 s. With five jobs at most seven whole cores
were in memory at once: the self-test's three and four other whole-core runs. All benches together came
to about 320 CPU-minutes.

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
