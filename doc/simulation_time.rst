Simulation time
===============

The plan budgeted the CI run from an assumed 1.3 ms of CPU per transistor per simulated ns with a third
of the core active. The table sets the plan's figures beside the wall and CPU time of each bench in the
CI run that the README's table comes from (``.ci/run`` in a fresh clone with an empty HOME, 8 cores,
24 GB, on 2026-12-24, with ``signoff run -j 4`` on signoff/farms.toml and the two block configurations
at one job each beside it). CPU is the ngspice time that each command bench reports (``cpu_s``); the
plain decks report none, and their wall time is taken from their run folders.

=================  ===========================  =====  =============  ===========  =========
Bench              Netlist                      Runs   Plan CPU-min   Wall max     CPU-min
=================  ===========================  =====  =============  ===========  =========
selftest           whole core, 3 runs at once   1      80             30.4 min     78.7
checkerboard       whole core, 64 cycles        10     140            22.7 min     180.0
read               whole core, 9 cycles         10     \-             3.7 min      31.2
power              whole core, 16 cycles        2      \-             5.0 min      9.7
sensor             slice, 2 runs in parallel    10     240            7.7 min      132.8
conveyor           column and conveyor, AC      5      \-             under 1      \-
startup            sensor and two columns       5      \-             1.3 min      \-
flow               sequencer, OpenROAD          1      \-             1.8 min      \-
logic              sequencer in Icarus          1      \-             under 0.1    \-
comparator         comparator                   10     \-             0.3 min      \-
comparator_offset  comparator, 30 seeds at tt   30     \-             0.6 min      \-
mission            sensor, mission mode         2      \-             under 0.1    \-
sense_amp          one sense amplifier          30     \-             under 0.1    \-
hold               one bit cell                 10     \-             under 0.1    \-
read_snm           one bit cell                 40     \-             under 0.1    \-
read_snm_aged      one bit cell                 40     \-             under 0.1    \-
column             extracted column alone       10     \-             see below    \-
=================  ===========================  =====  =============  ===========  =========

The whole ``.ci/run`` took 5,359 s (89 minutes), over the 80-minute budget and under the 120-minute
cap. The spec check of signoff/farms.toml took 5,220 s of that and its two planted faults 100 s;
signoff/farms_column.toml took 1,242 s for its row on the extracted column at one job (DRC, LVS and
extraction a few seconds each) and signoff/farms_sensor.toml 130 s, both beside the macro's run. The
conveyor bench no longer falls into a 26-minute transient operating point at ss_cold now that its rail
carries no estimate beside its decoupling, and the block configurations no longer run after the macro's.
The macro's benches ran at four jobs instead of five to leave memory for them, so its spec check took
87 minutes against 69 before, and the whole run came out 11 minutes shorter than the previous one.
All benches together came to about 450 CPU-minutes.

What we learned:

* A whole-core transient costs about 0.4 ms of CPU per transistor per simulated ns at tt (about
  3,200 transistors, 1.6 s per simulated ns), a third of the plan's figure, because most of the array
  is idle for most of each cycle.
* A whole core with the mismatch models takes about 2.9 GB of memory, and the slice about 0.9 GB. The
  self-test runs its three simulations at once, and ``make check`` runs the macro's sign-off with four
  jobs so that no more than six whole cores are in memory beside the block configurations. A hand run
  of seven whole cores beside other work was killed by the kernel for memory.
* The breakpoints that the core benches place every 100 ps while the sense amplifiers decide cost no
  measurable time: a short core run at ss_cold took 93 s with them and 92 s without.
* The whole-core operating point took about 7 minutes of gmin stepping once the sensor was in. The
  core and slice benches start from ``uic`` instead.
* The 30-minute aim for CI is not met. The class-A sensor's self-test is about twice as long, so its
  benches must cap the step only while cells flip.
