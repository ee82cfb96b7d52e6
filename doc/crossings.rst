Corner crossings
================

The four sign-off corners keep the process, the supplies, the temperature and the passives moving
together. The ranges also allow them to cross, so each block's shortest bench was run once at the
crossings below, outside CI. The decks are the sign-off benches (``bias``, ``network``, ``sparam``
and ``psat``, the last run to its standard 30 ns) on the schematics, with the models and the
supplies set by hand for each crossing.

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
     - 16.91
     - 25.61
     - 17.56
     - 1.0173
     - 0.00003
     - 0.475
     - 64.25
     - 65.8
   * - fast against wcs passives
     - 20.16
     - 33.12
     - 18.62
     - 1.0141
     - 0.00013
     - 0.501
     - 64.68
     - 62.4
   * - slow hot against bcs passives
     - 16.53
     - 23.42
     - 18.03
     - 1.0220
     - 0.00000
     - 0.609
     - 63.60
     - 69.7
   * - slow cold against bcs passives
     - 18.00
     - 30.61
     - 17.72
     - 1.0221
     - 0.00002
     - 0.628
     - 63.58
     - 69.7

Every block works at every crossing and every row holds. The closest are the fast, hot and
low-supply crossing, where the fast process and 125 C lower VB to 0.475 V and the gates swing
only 0.46 V, so Psat is 16.91 dBm, and slow against bcs passives, where the lighter load and the
highest VB (0.609 V, 55 mA of quiescent drain current) give the lowest PAE, 23.42 %. No crossing
missed a row, so none was added as a row of its own. The peak drain-source voltages stay under
0.94 V on the lv devices and 2.42 V on the hv devices.
