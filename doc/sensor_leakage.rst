Monitored rail charge and pull-up leakage
=========================================

The sensor flips where the monitored column's window charge has fallen by t/(1 + t) against the
replica's. That charge has parts that react differently to the pull-up shift and to the corner, and
their mix sets how far the flip moves across corners. We split the monitored rail's window charge into
those parts at every corner and tried a longer pull-up channel in the bit cell. Hot-corner pull-up
leakage causes most of the spread of s, and the solver's step had distorted the figures of
doc/sensor_charge.rst by up to 20 %.

Bench
-----

``make charge_split`` runs ``python3 -m farms.charge_split`` at the five corners and then prints the
flips (``--flips``). The slice and plan are the sensor slice without its sensor,
both rails held at VDD - 90 mV by bench sources, one initialising pass, two guard cycles and the
ascending (w0, r0, w1, r1) element. The window runs from the INTEG edge to the FIRE edge, 63 cycles
(630 ns) with 32 writes. Every monitored pull-up carries a series gate source of the shift (farms.shift).
The bench exits non-zero when a simulation fails, a saved vector is missing or a written wordline has
no edge in its cycle.

The window is tiled by whole cycles, and each write cycle runs from its clock edge to the next. With I
the current drawn from the monitored rail source:

==============  ==========================================================================
Part            Definition
==============  ==========================================================================
idle current    net charge of the window's read and idle cycles divided by their length
contention      positive charge of each write cycle while the written wordline is above 20 %
                of VDD, less the idle current over that time
node charging   positive charge from the wordline's fall through 20 % of VDD to the end of
                the cycle, less the idle current over that time
given back      negative charge of the write cycles
leakage         idle current times the window length
residue         window charge less the four parts above
==============  ==========================================================================

The parts sum to the window charge by construction. The residue is what the write cycles draw above
leakage before their wordline rises, and it stays within 0.2 fC at every corner. A read cycle's net
charge counts as leakage. The 20 % level is used because the access device conducts well before the
wordline is halfway up, and at 50 % about 2 fC of contention at sf_cold fell into the residue.

Two solver effects shape the bench:

* The rail current rings from one solver step to the next (about 3 uA either way at tt while the
  wordline is high), as the trapezoidal rule does, while the charge of each step is right. The sign is
  therefore taken per step. Taken per sample, the ringing showed up at tt as 51 fC of give-back and
  33 fC of node charging, against 4 fC of each per step.
* The contention current flows through conducting channels, not into a stored charge, so the solver's
  error control does not follow it. With the default limit of 0.5 ns a flip at sf_cold passed in two or
  three steps of 0.17 to 0.4 ns, and the charge of one write depended on where the steps fell (2.2 to
  3.8 fC, 0.52 fC standard deviation over the 32 writes). The bench caps the step at 50 ps
  (``--max-step``). At sf_cold a 20 ps cap gives the same window charge within 0.02 % (112.33 against
  112.32 fC), and the 32 writes then differ by 0.02 fC standard deviation. A 20 ps cap stopped with
  "timestep too small" at 960 ns in the 100 mV run at sf_cold.

The former ``make charge`` ran with the default step, and its figures were off by up to 20 %. The
same circuits run both ways on 2026-12-23 gave:

=======  ===============  ============  =============  ==========
Corner   0 mV, default    0 mV, 50 ps   s, default     s, 50 ps
=======  ===============  ============  =============  ==========
tt       189.7            181.6         11.0 %         10.6 %
ss_cold  142.0            131.1         14.7 %         9.7 %
ff_hot   285.9            294.6         23.5 %         21.7 %
sf_cold  89.8             112.3         17.3 %         11.6 %
fs_hot   278.1            282.5         30.4 %         28.2 %
=======  ===============  ============  =============  ==========

Charges are in fC. The error has either sign and is largest at the cold corners.

Split of the former cell
------------------------

Schematic, nominal, pull-ups w = 0.42 um and l = 0.15 um, from the runs of 2026-12-23 of
``FARMS_CORNER=<corner> python3 -m farms.charge_split --shifts 0,50,100 --jobs 1`` (0 and 100 mV only
at ss_cold and sf_cold, and a separate 150 mV run at ss_cold). Charges are in fC over the window.
Leak % is the leakage share of the window charge, and Fall % the leakage share of the charge's fall
from 0 mV.

=======  =====  =====  ==========  ========  ==========  =======  =======  =======  ======  ======  =======
Corner   Shift  Total  Contention  Charging  Given back  Leakage  Residue  Idle nA  Leak %  Fall %  Replica
=======  =====  =====  ==========  ========  ==========  =======  =======  =======  ======  ======  =======
tt       0      181.6  181.0       3.9       -3.5        0.1      0.1      0.192    0.1             181.60
         50     172.0  171.4       4.0       -3.5        0.1      0.1      0.108    0.0     1       181.62
         100    162.4  161.7       3.9       -3.4        0.1      0.1      0.0836   0.0     0       181.63
ss_cold  0      131.1  129.9       2.8       -1.7        0.0      0.1      0.0175   0.0             131.12
         100    118.5  117.0       3.0       -1.6        0.0      0.1      0.0194   0.0     0       131.15
         150    112.7  111.0       3.2       -1.6        0.0      0.1      0.0218   0.0     0       131.16
ff_hot   0      294.6  239.4       3.0       -3.8        56.0     -0.1     89       19.0            294.57
         50     255.8  228.6       3.1       -4.0        28.2     -0.1     44.7     11.0    72      294.58
         100    230.6  218.1       3.1       -4.2        13.5     -0.0     21.5     5.9     66      294.60
sf_cold  0      112.3  110.0       3.2       -0.9        0.0      0.0      0.025    0.0             112.32
         100    99.3   96.6        3.5       -0.8        0.0      0.0      0.0333   0.0     0       112.32
fs_hot   0      282.5  214.7       2.2       -3.6        69.3     -0.2     110      24.5            282.45
         50     234.1  200.2       2.2       -3.9        35.7     -0.1     56.7     15.3    70      282.46
         100    202.9  187.4       2.2       -4.1        17.4     -0.1     27.6     8.6     65      282.47
=======  =====  =====  ==========  ========  ==========  =======  =======  =======  ======  ======  =======

* At tt and the cold corners nearly all of the window charge is drawn while the wordline is high.
  Leakage is under 0.1 fC there, and node charging after the wordline falls is 3 to 4 fC, since every
  flip finishes inside the wordline pulse.
* At ff_hot and fs_hot the column leaks 89 and 110 nA between accesses (6 to 7 nA a cell), 19 and 25 %
  of the window charge. A 100 mV shift cuts the leakage by four, which is 65 to 66 % of the charge's
  fall there. s is 21.7 and 28.2 % at those corners against 9.7 to 11.6 % at the others.
* The wordline-high part alone falls by 8.9 % (ff_hot) to 12.7 % (fs_hot) for 100 mV, so without
  leakage s would spread 1.4 times across corners instead of 2.9 times.
* The time split cannot tell the fight from the charging of the rising node, since both happen while
  the wordline is high. A single cell with a 300 ohm bitline driver and 10 fF of bitline, run with the
  pull-ups on separate rail sources, draws 3.9 fC a write through the pull-up of the rising node and
  0.6 fC through the fighting one at tt (4.1 and 1.3 fC at fs_hot). A 100 mV shift takes 0.15 fC off
  the first, since more of the rising node's charge then comes from the bitline through the access
  device, and 0.3 fC (0.4 fC at fs_hot) off the second. The column draws 5.7 fC a write at tt against
  4.4 fC in this check, probably because its driver and bitline are slower, so the check understates
  the fight.

Replica charge between runs
---------------------------

doc/sensor_charge.rst records the replica's window charge moving by up to 4 % at sf_cold between runs
that differed only in the monitored column's shift, and by under 0.2 % elsewhere. That revision was not
rerun. In the present one, with the default step, the replica moves by 1.2 % at sf_cold (88.9 to 90.0
fC) and by under 0.05 % elsewhere, and this is the solver's step, not a coupling through the shared
nets. The shift sources sit between the monitored cells' storage nodes and their own pull-up gates and
touch no shared net. Every run has one step sequence for the whole deck, and with the shift the
monitored column's waveforms change that sequence. The replica's coarsely sampled flips then land on
other steps. In the present revision nearly all of the difference came from the first write of the
window, whose replica charge was 3.19 fC at 0 mV and 2.21 fC at 100 mV, with the wordline edge itself
moved by 27 ps between the runs. sf_cold showed it most, because it had the largest error per write.
With the step capped at 50 ps the replica's charge at sf_cold is 112.317 fC at 0 mV and 112.323 fC at
100 mV, so whatever reaches the replica through the wordlines, the data line and the control is under
0.01 %. At the other corners the replica now moves by under 0.05 % between shifts.

Flip points
-----------

The flip for a trip fraction t is the shift at which the charge has fallen to 1/(1 + t) of its 0 mV
value, read on the straight segments through the measured points (farms/flip.py). t is chosen so that
the corner with the least fall is as far under the 100 mV row as the corner with the most fall is over
the 20 mV row, in mV at nominal. The margin is the distance to the nearer of the two rows.

=======  ===============  ======  ======  =======  =======  =======  ======  ==============
Cell     Balanced at      t       tt      ss_cold  ff_hot   sf_cold  fs_hot  Least margin
=======  ===============  ======  ======  =======  =======  =======  ======  ==============
l 0.15   tt, fs_hot       10.76   91.6    100.6    36.9     83.5     28.4    -0.6 (ss_cold)
l 0.15   ss_cold, fs_hot  9.93    85.2    93.6     34.3     77.7     26.4    6.4
l 0.25   tt, fs_hot       6.95    62.8    77.9     67.9     70.2     57.2    22.1 (ss_cold)
l 0.25   ss_cold, fs_hot  6.16    55.9    69.6     60.5     62.8     50.4    30.4
=======  ===============  ======  ======  =======  =======  =======  ======  ==============

t is in percent and the flips and margins in mV. We also balanced ss_cold against fs_hot, since with
the step capped ss_cold, not tt, has the least fall. With the present cell the
flips span 26 to 101 mV and no t leaves more than 6.4 mV to a row at nominal, before mismatch. With
l = 0.25 um one t puts every corner between 50 and 70 mV, at least 30 mV from both rows. Against the
budget's 10 mV sigma of equivalent shift that is 3 sigma, where the present cell leaves 0.6 sigma.

Longer pull-up channel
----------------------

We lengthened both pull-ups from 0.15 to 0.25 um and kept the width at 0.42 um. At fs_hot, with the
source at the rail (1.53 V), the gate at the source and the n-well 90 mV above it, one device leaks
6.87 nA at l = 0.15, 0.18 nA at 0.25 and 8.9 pA at 0.35, while its current with the gate at 0 V falls
from 68 to 35 and 25 uA. l = 0.25 already takes the leakage 38 times down, and 0.35 would weaken the
pull-up by another 30 % for a leakage that is already negligible. Widening to 0.84 um would restore
the drive but double the leakage and break the rule that the pull-up is no wider than the access
device. With the weaker pull-up the access device wins the write fight by about 4 to 1.

The same runs as above on a copy of the tree with the changed bit cell:

=======  =====  =====  ==========  ========  ==========  =======  =======  =======  ======  ======  =======
Corner   Shift  Total  Contention  Charging  Given back  Leakage  Residue  Idle nA  Leak %  Fall %  Replica
=======  =====  =====  ==========  ========  ==========  =======  =======  =======  ======  ======  =======
tt       0      145.3  144.0       4.9       -3.7        0.0      0.0      0.0699   0.0             145.27
         50     137.7  136.2       4.8       -3.4        0.0      0.0      0.0706   0.0     0       145.28
         100    130.4  128.8       4.7       -3.2        0.0      0.0      0.0725   0.0     0       145.29
ss_cold  0      121.3  119.3       3.5       -1.5        0.0      0.1      0.0131   0.0             121.27
         100    111.2  108.8       3.7       -1.4        0.0      0.1      0.0122   0.0     0       121.29
         150    106.7  104.1       3.8       -1.3        0.0      0.1      0.0193   0.0     0       121.29
ff_hot   0      175.1  174.2       4.6       -5.2        1.5      -0.1     2.45     0.9             175.09
         50     166.6  166.1       4.7       -5.2        1.1      -0.1     1.73     0.7     5       175.10
         100    158.6  158.1       4.7       -5.1        0.9      -0.1     1.45     0.6     4       175.12
sf_cold  0      99.4   96.3        3.9       -0.9        0.0      0.0      0.0467   0.0             99.36
         100    90.2   86.6        4.1       -0.6        0.0      0.0      0.0359   0.0     0       99.37
fs_hot   0      165.5  165.9       2.7       -5.0        1.8      0.0      2.93     1.1             165.50
         50     156.0  157.4       2.8       -5.1        0.7      0.0      1.19     0.5     12      165.51
         100    147.6  149.5       2.9       -5.1        0.3      0.0      0.486    0.2     9       165.52
=======  =====  =====  ==========  ========  ==========  =======  =======  =======  ======  ======  =======

========  ================  ================  ===============  ===============
Corner    Charge, l 0.15    Charge, l 0.25    s, l 0.15        s, l 0.25
========  ================  ================  ===============  ===============
tt        181.6             145.3             10.6 %           10.2 %
ss_cold   131.1             121.3             9.7 %            8.3 %
ff_hot    294.6             175.1             21.7 %           9.4 %
sf_cold   112.3             99.4              11.6 %           9.2 %
fs_hot    282.5             165.5             28.2 %           10.8 %
========  ================  ================  ===============  ===============

The column leaks 2.9 nA at fs_hot and 2.5 nA at ff_hot, about 1 % of the window charge, and s spreads
1.3 times across corners (8.3 to 10.8 %) instead of 2.9 times. The window charge falls by 7 to 41 %,
most at the hot corners, which brings the highest charge (ff_hot) from 2.6 to 1.8 times the lowest
(sf_cold).

Cell margins
------------

``signoff sim signoff/farms.toml hold read_snm read_snm_aged --corner <all five> --samples 2`` on both
trees, schematic, worst of the two seeds, in mV:

========  ==========  ==========  ==========  ==========  ==============  ==============
Corner    Hold 0.15   Hold 0.25   Read 0.15   Read 0.25   Aged read 0.15  Aged read 0.25
========  ==========  ==========  ==========  ==========  ==============  ==============
tt        671.3       656.9       384.5       364.3       375.2           353.4
ss_cold   650.7       622.6       392.2       378.8       375.8           359.9
ff_hot    650.3       648.6       344.0       315.5       338.1           307.0
sf_cold   557.6       528.1       310.0       293.3       288.5           269.3
fs_hot    607.9       629.9       390.5       373.2       385.4           364.5
========  ==========  ==========  ==========  ==========  ==============  ==============

Over the 40 seeds of the read rows at tt, the worst read margin goes from 359.5 to 339.2 mV and the aged
one from 350.3 to 328.6 mV, against 90 mV. Hold loses up to 30 mV (sf_cold) against a 250 mV row and
gains 22 mV at fs_hot.

Decision
--------

* The 0.25 um pull-up is now the product cell's (cells/farms_bitcell.spice), and the column's layout
  draws it at the same 2.4 um pitch with DRC and LVS clean. It takes the hot-corner leakage out of the
  window charge, narrows the spread of s from 2.9 to 1.3 times, and lets one trip fraction near 6.2 %
  hold the nominal flip between 50 and 70 mV at every corner.
* It costs 13 to 31 mV of read margin and up to 30 mV of hold margin, all far above their rows, and 7 to
  41 % of the window charge.
* s at sf_cold drops from 11.6 to 9.2 %, under the 10.6 % that the 30 mV trip-difference row needs at
  the present end voltage. The narrower charge spread lets the integrators end higher at sf_cold for
  the same headroom elsewhere. By hand, with the trip difference near 0.8 s V_end and the comparator's
  range near 0.5 V at ss_cold and 0.73 V at fs_hot, V_end at sf_cold can rise from about 0.29 V
  (limited by fs_hot) to 0.41 V (limited by ss_cold), which gives about 30 mV at sf_cold against 27 mV
  with the former cell, before spread. The integrators of the class-A sensor are sized with these
  charges.
* ``make charge`` was retired in favour of this bench, and doc/sensor_charge.rst was rerun on the new
  cell with the step capped.
* The access, checkerboard, power, cell-margin and sensor benches run on the new cell in every sign-off
  run (README). Mismatch on the charge split has not been run.
