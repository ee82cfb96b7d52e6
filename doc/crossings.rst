Corner crossings
================

The four sign-off corners keep the process, the supplies, the temperature and the passives moving
together. The ranges also allow them to cross, so each block's shortest bench was run once at the
crossings below, outside CI. The decks are the sign-off benches (``bias``, ``network``, ``sparam``
and ``psat``, the last run to its standard 30 ns) as ``signoff sim`` writes them, on the drawn
core's extraction (merged by ``m``) with the other blocks' schematics, run again with the models
and the supplies set by hand for each crossing. The circuits are those of the README's results
(5.4 nH interstage, 0.44 pF coupling capacitors, 24 core currents for VB, isolation resistors in
``pa_xfmr``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Passives
     - VDD (V)
     - VDD_PA (V)
     - Temperature (C)
   * - fast, hot, low supply
     - ff
     - typical
     - 1.08
     - 1.35
     - 125
   * - fast against wcs passives
     - ff
     - wcs
     - 1.32
     - 1.65
     - -40
   * - slow hot against bcs passives
     - ss
     - bcs
     - 1.08
     - 1.35
     - 125
   * - slow cold against bcs passives
     - ss
     - bcs
     - 1.08
     - 1.35
     - -40

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Pout (dBm)
     - PAE (%)
     - Gain (dB)
     - Least mu
     - Bias error (%)
     - VB (V)
     - Network efficiency (%)
     - Load at each primary (ohm)
   * - fast, hot, low supply
     - 17.24
     - 27.54
     - 20.51
     - 1.0162
     - 0.00003
     - 0.538
     - 64.25
     - 65.8
   * - fast against wcs passives
     - 20.05
     - 33.91
     - 21.05
     - 1.0133
     - 0.00013
     - 0.540
     - 64.68
     - 62.4
   * - slow hot against bcs passives
     - 16.86
     - 26.36
     - 20.98
     - 1.0204
     - 0.00001
     - 0.680
     - 63.60
     - 69.7
   * - slow cold against bcs passives
     - 17.99
     - 34.11
     - 21.29
     - 1.0205
     - 0.00003
     - 0.672
     - 63.58
     - 69.7

Every block works at every crossing and every row holds. The closest to the Psat row is slow and
hot against bcs passives, 16.86 dBm, where the lighter load (69.7 ohm) caps the swing. The fast,
hot, low-supply crossing has the smallest gate swing (0.39 V), because the fast process at 125 C
lowers VB to 0.538 V, and still gives 17.24 dBm. The lowest PAE is 26.36 %, at slow and hot
against bcs passives. No crossing missed a row, so none was added as a row of its own. The peak
drain-source voltages stay under 0.99 V on the lv devices and 2.20 V on the hv devices, both at
the fast process against wcs passives.

The first drawn core's crossings, run on the schematics before the layout existed, gave 16.91 dBm
at the fast, hot, low-supply crossing and 23.42 % at slow and hot against bcs passives. Those
figures described neither the drawn core nor the ``ng`` merge, and are replaced by the table above.
