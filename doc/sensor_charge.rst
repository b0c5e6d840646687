Column write charge against pull-up shift
=========================================

Before the trip ratio and the integrators were sized, we measured the charge that the monitored
column's cell rail delivers over the March window, with both rails held at VDD - 90 mV by bench
sources, so that the sensor itself plays no part. The bench is ``make charge`` (farms/core_bench.py,
``charge``): the sensor slice with its sensor left out, one initialising pass, then the ascending
(w0, r0, w1, r1) element over all 16 words, integrating the rail source's current from INTEG rise to
FIRE. Every monitored pull-up carries a series gate source of the given shift. Figures are from the
schematic, nominal (no mismatch), from the run of ``make charge`` of 2026-12-22 with the circuits of
this revision.

====== ======= ======= ======= ======= ===========
Corner 0 mV    50 mV   100 mV  150 mV  s (100 mV)
====== ======= ======= ======= ======= ===========
tt     173.5   162.2   150.9   140.6   13.0 %
ss_cold 141.5  129.8   117.4   108.1   17.0 %
ff_hot 304.8   265.7   239.8   221.5   21.3 %
sf_cold 100.4  89.7    81.1    77.0    19.2 %
fs_hot 299.3   245.9   209.5   182.9   30.0 %
====== ======= ======= ======= ======= ===========

Charges are in fC over 32 flips. s is the fall of the charge for a 100 mV shift.

.. image:: sensor_charge.png

What this means
---------------

* s is at least 13 % at every corner, well above the 7.5 % that the 30 mV trip-difference row needs
  with a 0.5 V end voltage. A read draws almost nothing from the rail, so the charge is the writes'.
* s varies by 2.3 times across corners (13.0 % at tt to 30.0 % at fs_hot), far over the 1.4 times within
  which one fixed ratio can hold the trip between 50 and 70 mV. With the ratio fixed, the trip in mV is
  about the ratio's share divided by s, so the trip at fs_hot sits at 0.43 of the trip at tt. No share
  keeps both ends inside 50 to 70 mV, and the best compromise for the flag rows puts the trip near 85 mV
  at tt and 35 mV at fs_hot. The project row sensor_trip_point stays open for this reason.
* The replica's charge moves by up to 4 % at sf_cold between runs that differ only in the monitored
  column's shift (96.1 to 100.4 fC), and by under 0.2 % at the other corners. The two columns share
  wordlines and data, but the size of that coupling at sf_cold is not explained yet.
* The trip share is 1/17 (16 main and 1 trip copy unit), chosen on the first cut before this run and
  not changed since, because the sensor works at tt only so far. At tt it puts the trip near 45 mV
  (5.9 % over 13.0 %).

The first cut's integrators (0.48 pF) give an end voltage near 0.35 V at tt, and the trip difference is
then about 0.8 s V_end, about 36 mV at tt.
