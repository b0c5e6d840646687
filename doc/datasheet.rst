FARMS datasheet
===============

FARMS is a 16-word by 16-bit synchronous single-port six-transistor SRAM macro on sky130 1.8 V devices.
Each rising clock edge starts one read or write. A power-on self-test runs one March element and a
built-in current sensor compares the write charge of the monitored column (bit 0) with that of a replica
column, whose cell rail is unpowered in mission mode so that its pull-ups never age. FLAG is asserted when
the monitored pull-ups have weakened by more than the trip point.

Every figure below says where it comes from. The column is drawn, but the macro's figures are from its
schematic with estimated wire loads. With the extracted column the reads fail at ss_cold and at
ff 1.98 V -40 C, and power at tt is 0.571 mW against 0.5 mW (power bench trials on the extracted column,
doc/design_notes.rst).

Plots
-----

Both plots are made by ``make plots`` (farms/plots.py) and are from the schematic. The charge plot is
from the run of ``make charge_split`` in doc/sensor_charge.rst. The self-test plot is from the self-test bench
of the CI run that the README's table names: rails and integrators with fresh cells and with a 100 mV
shift, INTEG rise and FIRE marked.

.. image:: selftest.png

Core pins
---------

The transistor core (farms_core) has these pins. The sequencer (farms_bist, below) owns them during the
self-test and adds BIST_START, BIST_OUT and RST_N at the macro's pins. The class-A sensor adds SWAP and
ZERO ahead of FIRE; the core does not have them yet.

============  ======  =====  ==========================================================================
Pin           Dir     Width  Function
============  ======  =====  ==========================================================================
CLK           in      1      clock; an access starts at the rising edge, and the high phase must last
                             at least 3.5 ns because the access timing runs inside it
CEN           in      1      access enable, active high (a low CEN leaves the array untouched)
WE            in      1      1 writes, 0 reads
A0 to A3      in      4      word address, A0 least significant
D0 to D15     in      16     write data
Q0 to Q15     out     16     read data, held until the next read, 10 fF load each
TEST          in      1      self-test mode: sensor on, bypass off, replica column live
INTEG         in      1      integrators collect the copied rail charge while high
FIRE          in      1      comparator decides on the rising edge
FLAG          out     1      1 when the monitored column draws less charge than the trip point allows;
                             preset to 1 while TEST is low
VDD, VSS      supply         1.62 to 1.98 V
============  ======  =====  ==========================================================================

Inputs are captured at the rising clock edge and may change at the falling edge. The data registers are
clocked only when WE is high at the rising edge, so a read leaves them holding the last written word.

Self-test
---------

The self-test must be clocked at 100 MHz, since leakage collected over longer windows (a slower boot
clock) would move the trip point. The core's first-cut sensor has one 64-cycle integration window, and
the transistor benches play it the plan below at the core's pins. The sequencer already runs the class-A
sensor's 278-cycle plan with its zero window (next section), which the core follows once its sensor is
rebuilt with SWAP and ZERO.

=========  ========================  ==============================================================
Edges      Array                     Sensor
=========  ========================  ==============================================================
0          idle                      TEST rises, integrators released from reset, FLAG preset to 1
1 to 16    idle                      both cell rails settle
17 to 48   w0 then w1 on every       rails pulled to their set-point by the flips
           word, descending
49 to 64   idle                      guard, rails recover from the initialising writes
65 to 128  ascending (w0, r0, w1,    INTEG high from edge 65 to edge 128
           r1) on every word
128        r1 of word 15             FIRE in the second half of the cycle
129        idle                      FLAG valid, two cycles after the last write (edge 127)
=========  ========================  ==============================================================

The initialising pass writes 0 and then 1 to each word. A column left all ones by an earlier run would
otherwise see no flip before the window, and its rail, which the conveyor can only charge, would enter
the window above its set-point.

Self-test sequencer
-------------------

farms_bist (rtl/farms_bist.sv) sits between the macro's pins and the core. In mission mode CEN, WE, ADDR
and DIN pass straight to the core. During a self-test the sequencer drives them and the sensor controls,
compares every read and shifts out the result. CLK reaches the core directly and Q bypasses the mux, so
the mux adds setup time but no access time.

============  =====  =====  ==========================================================================
Port          Dir    Width  Function
============  =====  =====  ==========================================================================
CLK           in     1      clock of the core and the sequencer, 100 MHz during the self-test
RST_N         in     1      asserted low at once, released at the second rising edge after it goes high
BIST_START    in     1      a rising edge starts a test, through a two-flop synchroniser
BIST_OUT      out    1      start bit 1, then pass, then flag, one bit a cycle, low otherwise
CEN           in     1      macro pin, passed to the core outside a test
WE            in     1      macro pin, passed to the core outside a test
ADDR          in     4      macro pin, passed to the core outside a test
DIN           in     16     macro pin, passed to the core outside a test
CORE_CEN      out    1      to the core's CEN
CORE_WE       out    1      to the core's WE
CORE_A        out    4      to the core's A0 to A3
CORE_D        out    16     to the core's D0 to D15
Q             in     16     read data from the core, compared during a test
TEST          out    1      sensor controls, low outside a test
INTEG         out    1
SWAP          out    1
ZERO          out    1
FIRE          out    1
FLAG          in     1      comparator result, captured once a test
============  =====  =====  ==========================================================================

A test starts at the third rising edge after BIST_START rises, which is edge 0 below. BIST_START is
ignored while a test runs, a level held high starts only one test, and a new rising edge after the end
starts the same sequence again. BIST_START that is already high when RST_N is released counts as a
rising edge. RST_N low forces TEST, INTEG, SWAP, ZERO, FIRE and BIST_OUT low and hands the core's ports
back to the pins, with no help from initial values.

The sequence has two parameters, GAP (even, 20 by default) and GUARD (16). Each integration window lasts
W = 64 + 2 GAP cycles, the zero window starts at edge Z = 49 + GUARD and the measuring window at
M = Z + W. A test lasts 182 + GUARD + 4 GAP cycles, 278 at the defaults.

================================  ================  ==================================================
Edges                             At the defaults   Action
================================  ================  ==================================================
0 to Z + 2 W                      0 to 273          TEST high
17 to 48                          17 to 48          w0 then w1 on every word, descending
49 to M - 1                       49 to 168         ZERO high
Z to Z + 2 W - 1                  65 to 272         INTEG high
Z + 6 + GAP to Z + 37 + 2 GAP     91 to 142         SWAP high in the zero window
M + 6 + GAP to M + 37 + 2 GAP     195 to 246        SWAP high in the measuring window
M + 1                             170               words 0 to 3 start (w0, r0, w1, r1 on each word)
M + 17 + GAP                      206               words 4 to 11 start
M + 49 + 2 GAP                    258               words 12 to 15 start
Z + 2 W, second half              273               FIRE
Z + 2 W + 1                       274               FLAG captured, TEST low
Z + 2 W + 2 to Z + 2 W + 4        275 to 277        BIST_OUT: 1, pass, flag
================================  ================  ==================================================

A control listed at edge n changes just after that rising edge. An access listed at edge n is captured
by the core at that edge, and the sequencer drives it from the falling edge before it to the falling
edge after it, so the core's input registers get half a cycle of setup and of hold. FIRE rises at the
falling edge of cycle Z + 2 W and falls at the next rising edge. Q of a read at edge n is sampled at
edge n + 1, a whole cycle after the read starts, and every r0 and r1 is compared on all 16 bits. Any
difference clears pass.

``logic.failures`` comes from benches/logic.sh, which runs the sequencer with two instances of the core
model (rtl/farms_model.sv), one fresh and one with a 100 mV shift, in Icarus at GAP 20 with GUARD 16 and
at GAP 12 with GUARD 10. It checks every control edge and every access against the table, with two tests
back to back, BIST_START held, pulsed and given again mid-test, the clock stopped in either phase, a
stuck bit on every bit against r0 and against r1, and RST_N in the middle of a test. The reset test
asserts RST_N with the clock stopped and the other pins held, then runs the clock and releases it, and
``logic.unknown_outputs`` counts the outputs that were X or Z at any check. ``flow.*`` come from
flow/run_flow.sh, which takes the RTL through the OpenROAD flow on sky130hd at 100 MHz with 5 % derates
and the corners slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V). They are the worst setup and hold
slack over both corners from the flow's finish report and the detailed router's violation count.

Figures and test procedures
---------------------------

Every figure is measured by a bench of ``signoff/farms.toml`` at the corners and mismatch seeds its row
names, and judged by ``signoff run``. The values of the last run are in the README's table.

=========================  ==================================================================================
Figure                     Procedure
=========================  ==================================================================================
selftest.fails             Whole core at tt. Three ngspice processes: checkerboard and its inverse written and
                           read at 100 MHz, then the self-test sequence with fresh cells, and the same with a
                           100 mV gate source in series with every monitored pull-up. Counts wrong bits, a
                           fresh run that flags and a shifted run that does not.
checkerboard.errors        Whole core at 100 MHz: 0x5555/0xAAAA by word, written and read back over all 16
                           words, then the inverse. Each output is sampled 0.2 ns before the next edge and
                           counted wrong on the wrong side of VDD/2. ``output_margin_mv`` is the worst
                           distance from VDD/2, ``slowest_read_ns`` the slowest output edge.
read.access_ns             Whole core, four writes and five reads that toggle every output. Rising CLK at 50 %
                           to Q at 50 % into 10 fF, over every bit that changes, from the second read on.
sensor.*                   Sensor slice (control, decoder, bit 0's register, both measured columns with their
                           gates and amplifiers, the other columns' access devices and clock loads, and the
                           sensor) through the self-test sequence, once with 20 mV and once with 100 mV on every
                           monitored pull-up, as two processes. Both runs start with the monitored column all
                           ones and the replica all zeros. FLAG is sampled 0.1 ns before edge 129, the
                           comparator input (monitored less replica integrator) at FIRE, and the droop is the
                           largest fall of the monitored rail below VDD from edge 17 to FIRE.
                           ``trip_diff_mv`` is the 20 mV input less the 100 mV input, and ``trip_point_mv``
                           the shift at which the straight line through both crosses zero.
conveyor.phase_margin_deg  Loop gain of each local loop of the conveyor, broken in the bench, with the rail
                           loaded by its column and decap, idle and with a DC write current drawn from the rail.
startup.settle_ns          TEST rise, and the end of a supply ramp with TEST held high, to both rails within
                           10 mV of their final value.
hold.snm_mv                Largest-square margin of the butterfly of one bit cell instance (both half-cell
read_snm.snm_mv            curves from one instance, so one mismatch draw), wordline low for hold and high
read_snm_aged.snm_mv       with both bitlines at VDD for read; aged with 100 mV on both pull-up gates.
power.power_mw             Whole core in mission mode at 100 MHz, alternating writes and reads over eight words;
                           VDD charge from edge 2 to the end, times VDD, over the time.
comparator.decision_ns     Comparator alone with inputs at the sized common mode and 30 mV apart, both signs.
comparator.kick_mv         Same bench: the monitored integrator's jump less the replica's, from just before FIRE
                           to the decision, averaged over both signs so that only the mismatch part remains.
mission.*                  Sensor with TEST low: replica rail and sensor supply current from a transient.
sense_amp.wrong_reads      One sense amplifier replaying the core's SAE edge and bitline fall at ss_cold, six
                           reads that each turn the output over, three at the core's split and three at half.
column.errors              Column alone, driven by the core's control, decoder and data register: checkerboard
                           and inverse, a read wrong when the split at wordline fall is under 50 mV or of the
                           wrong sign.
=========================  ==================================================================================
