Steady state of the psat bench
==============================

The psat bench starts from the operating point and drives for 28 ns (the transient runs to 30 ns),
and its figures come from the last 12 periods. The slowest nodes are VB, which rises by about
20 mV under drive with a time constant near 8 ns (the replica's 1/gm on the 8.4 pF bypass), and the
cascode gate, which sits behind 5 kohm of ``rhigh`` and 101 pF (505 ns) but carries only even
harmonics and moves by less than 1 mV in 100 ns. The interstage gate feeds are the pa_tank
inductors, with no resistor in series. We ran the same deck once with 598 ns of drive, more than
one time constant of the cascode gate and 70 of VB, at typ and at slow_hot, with the post script of
the standard run. The deck is the one that signoff wrote for the release run of the README's
results, on the drawn core's extraction merged by ``m``, run by hand with only the end of the
transient changed. The 30 ns figures below are the release run's, and the same deck run by hand
to 30 ns gave them again to the last digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Psat, 30 ns run (dBm)
     - Psat, 600 ns run (dBm)
     - Difference (dB)
     - PAE, 30 ns run (%)
     - PAE, 600 ns run (%)
     - Difference (point)
   * - typ
     - 18.987
     - 18.999
     - +0.012
     - 33.579
     - 33.540
     - -0.039
   * - slow_hot
     - 16.464
     - 16.482
     - +0.018
     - 25.451
     - 25.480
     - +0.029

Both differences stay inside 0.1 dB and 0.3 point, so the standard run is kept as it is and no
time constant was shortened. The long run gives slightly more power, because VB is still rising by
a few millivolts at 30 ns, so the standard run errs on the low side. The output moved by less than
0.001 dB between the last two windows of the long runs. The first drawn core's long runs, made on
the schematics before the layout existed, gave +0.015 dB at typ and +0.040 dB at slow_hot.

The first circuit's bench drove for only 14 ns. With that length, a variant of the second cut read 0.05 dB below its settled value at
slow_hot (a 100 ns run of that variant), which is why the standard run is now 30 ns.
