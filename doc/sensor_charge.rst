Column write charge against pull-up shift
=========================================

The sensor compares the charge that the monitored column's cell rail delivers over the March window
with the replica's. We measure that charge with both rails held at VDD - 90 mV by bench sources, so
that the sensor itself plays no part. The bench is ``make charge_split`` (farms/charge_split.py): the
sensor slice with its sensor left out, one initialising pass, two guard cycles, then the ascending
(w0, r0, w1, r1) element over all 16 words, integrating the rail source's current from INTEG rise to
FIRE (63 cycles, 32 writes). Every monitored pull-up carries a series gate source of the given shift,
and the solver's step is capped at 50 ps, since a write's contention current is no stored charge and
ngspice's error control does not follow it.

Figures are from the schematic, nominal (no mismatch), with the 0.42/0.25 um pull-ups, from the run of
``make charge_split`` of 2026-12-24 on the circuits of this revision.

=======  ======  ======  ======  ======  ===========  =========  ==========  ============
Corner   0 mV    50 mV   100 mV  150 mV  s (100 mV)   Idle nA    Leakage %   Replica
=======  ======  ======  ======  ======  ===========  =========  ==========  ============
tt       140.3   132.6   125.4   118.7   10.6 %       0.069      0.03        140.32-140.34
ss_cold  116.3   111.0   106.2   101.7   8.7 %        0.014      0.01        116.26-116.28
ff_hot   170.8   162.3   154.2   146.3   9.7 %        2.46       0.91        170.81-170.84
sf_cold  95.4    90.8    86.6    82.6    9.3 %        0.048      0.03        95.41-95.42
fs_hot   159.6   150.4   142.3   134.9   10.8 %       2.94       1.16        159.65-159.68
=======  ======  ======  ======  ======  ===========  =========  ==========  ============

Charges are in fC over the window. s is the fall of the charge for a 100 mV shift, Idle nA the monitored
rail's current between accesses with fresh cells, Leakage % that current's share of the fresh window
charge, and Replica the replica's window charge over the four runs of a corner.

.. image:: sensor_charge.png

What this means
---------------

* s lies between 8.7 % (ss_cold) and 10.8 % (fs_hot), a spread of 1.25 times. With the former
  0.15 um pull-up it spread 2.9 times, because pull-up leakage at the hot corners made up a fifth to a
  quarter of the window charge (doc/sensor_leakage.rst). It is now about 1 % at ff_hot and fs_hot.
* The window charge runs from 95 fC (sf_cold) to 171 fC (ff_hot), 1.8 times. The integrators are sized
  at the low end and checked against the comparator's range at the high one.
* The replica's charge moves by under 0.03 % between runs that differ only in the monitored column's
  shift, so nothing that the two columns share carries the shift across.
* The curves are close to straight. The flip for a trip fraction t lies where the charge has fallen to
  1/(1 + t) of its fresh value. With t = 6.39 %, balanced between ss_cold and fs_hot, the nominal flips
  are 55 (tt), 68 (ss_cold), 61 (ff_hot), 63 (sf_cold) and 52 mV (fs_hot), at least 32 mV from both flag
  rows (``python3 -m farms.charge_split --flips ... --balance ss_cold,fs_hot`` on this run). Balanced
  between tt and fs_hot, t = 7.12 % puts ss_cold at 76 mV, 24 mV under the aged row.
