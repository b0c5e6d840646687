Simulation time
===============

The plan budgeted the CI run from an assumed 1.3 ms of CPU per transistor per simulated ns with a third
of the core active. The table sets the plan's figures beside the wall and CPU time of each bench in the
CI run that the README's table comes from (``signoff run -j 6``, 8 cores, 24 GB). CPU is the ngspice
time that each command bench reports (``cpu_s``); the plain decks report none, and their wall time is
taken from their run folders.

============  ==========================  =====  =============  ===========  =========
Bench         Netlist                     Runs   Plan CPU-min   Wall max     CPU-min
============  ==========================  =====  =============  ===========  =========
selftest      whole core, 3 runs in turn  1      80             68.1 min     63.2
checkerboard  whole core, 64 cycles       10     140            19.1 min     161.8
read          whole core, 9 cycles        10     \-             3.2 min      27.1
power         whole core, 16 cycles       2      \-             4.1 min      8.0
sensor        slice, 2 runs in parallel   10     240            8.6 min      105.6
conveyor      column and conveyor, AC     5      \-             0.2 min      \-
startup       sensor and two columns      5      \-             1.1 min      \-
comparator    comparator                  2      \-             0.1 min      \-
mission       sensor, mission mode        2      \-             0.1 min      \-
hold          one bit cell                10     \-             under 0.1    \-
read_snm      one bit cell                40     \-             under 0.1    \-
read_snm_aged one bit cell                40     \-             under 0.1    \-
============  ==========================  =====  =============  ===========  =========

The spec check took 4,087 s (68 minutes) of wall time, set by the self-test, whose three whole-core
simulations now run one after another. All other benches together came to about 390 CPU-minutes and
finished inside that time.

What we learned:

* A whole-core transient costs about 0.4 ms of CPU per transistor per simulated ns at tt (about
  3,200 transistors, 1.6 s per simulated ns), a third of the plan's figure, because most of the array
  is idle for most of each cycle.
* A whole core with the mismatch models takes about 2.9 GB of memory, and the slice about 0.9 GB. With
  the self-test's three simulations in parallel, a first run with eight jobs ran out of memory, so the
  self-test now runs them in turn and ``make check`` runs sign-off with six jobs.
* The whole-core operating point took about 7 minutes of gmin stepping once the sensor was in. The
  core and slice benches start from ``uic`` instead.
* The 30-minute aim for CI is not met: the run takes about 70 minutes, under the 120-minute cap.
