Design review
=============

The plan was reviewed twice before the circuits existed. The table keeps each failing case
that held, how severe it is, what was done about it, and the test or run that covers it. The
figures are from ``signoff run signoff/jabex.toml`` on the schematics, the run that CI repeats.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and where it stands
   * - 1
     - A 600 um cascode cannot carry the 90 mA peak inside a 0.35 V knee, so Psat falls to
       13 to 16 dBm at the slow corners.
     - serious
     - The triode columns of the gm/ID tables (``make gmid``) are cited in ``pa_cell``. In
       simulation the hv device was the limit in a different way: wider devices lowered the
       static knee but added source capacitance that cost more at 2.4 GHz than they gained
       (see ``doc/failures/cascode_knee.rst``). The cell uses 1.2 mm lv and 1.2 mm hv per side.
     - psat and pae at slow_hot and slow_cold. Not met: 9.62 dBm and 2.91 % at slow_hot,
       12.89 dBm and 9.89 % at slow_cold. Pending.
   * - 2
     - The gain budget used the wrong output formula and only the gate-area capacitance, so
       slow_hot gain was about 14 dB.
     - serious
     - Real gate and Miller capacitance counted in the driver sizing. The README compares
       budget and measured gain at each corner.
     - gain at every corner. Met at typ (23.71 dB), fast_cold (28.34 dB) and slow_cold
       (22.45 dB). Not met at slow_hot (5.92 dB), where the common-source device sits in
       triode. Pending.
   * - 3
     - At 0.1 GHz the output sees only Cout and two nearly shorted windings, so mu cannot
       exceed 1.001 at fast_cold.
     - serious
     - A 2 kohm ``rppd`` from RFOUT to VSS in ``pa_xfmr``.
     - stability at fast_cold. Met: 1.041, least at 0.1 GHz.
   * - 4
     - A driver tail taken from the constant-gm current rises at 125 C and leaves the pair no
       headroom at 1.08 V.
     - serious
     - The tail is Vgs/R from a string of the load's own ``rppd`` unit. The psat bench prints
       the driver output common mode and swing.
     - psat at slow_hot and slow_cold, with ``drv_cm_v`` and ``drv_swing_v``. The common mode
       is 0.60 V at typ and 0.49 to 0.51 V at the slow corners. psat not met there, pending.
   * - 5
     - A 1:1 network with k = 0.6 and Q = 8 reaches 66 % only near 92 ohm, and PAE at
       slow_hot came out at 21.4 %.
     - serious
     - The load was chosen in simulation. The network presents about 100 ohm differential,
       where the 1:1 network needs no shunt output capacitor and is near its 66 % limit.
     - pae at slow_hot. Not met (2.91 %), pending. The model that prints the network
       efficiency is not built yet.
   * - 6
     - A model that drives the cells with a sinusoid misses the driver's third harmonic.
     - minor
     - Not built yet. The model is split at the primaries when it is written.
     - model_agreement at every corner. Not built, pending.
   * - 7
     - slow_cold limits power too, because the hv threshold is highest there.
     - minor
     - slow_cold is simulated as a power corner.
     - psat at slow_cold: 12.89 dBm, not met, pending. psat_spread: model not built, pending.
   * - 8
     - The CI estimate left out the pdc points, the model's own runs and the faults.
     - minor
     - The whole sign-off run takes about 30 s on 8 cores without the model and faults.
     - The CI log's run time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and where it stands
   * - 1
     - A bias that never starts passes bias_settle, because its value at 2 us equals its
       final value.
     - serious
     - The bias bench compares against the operating point with EN high, counts the error at
       the end of the record as well, and refuses an operating point with any output below
       0.25 V. The row ``bias_running`` (VB at least 0.3 V) was added. With the start-up
       device's gate tied to VSS in a scratch copy, ``signoff sim ... bias`` gave 100.09 % at
       slow_cold and 100.03 % at typ.
     - bias_settle and bias_running at every corner. Met. The planted fault startup_open is
       not built yet, pending.
   * - 2
     - Capacitance-only extraction hides strap and via resistance, which would take PAE at
       slow_hot under 22 %.
     - serious
     - Not built yet. The layout script must add strap, via and bus resistance from the
       kit's sheet and via values to the extracted netlist, within the 3.5 ohm stack budget.
     - Pending as ``layout_metal_resistance``.
   * - 3
     - A tail of (VDD - Vgs)/R grows with VDD, so PAE fails at high VDD with low VDD_PA.
     - serious
     - Already handled: the tail reference is Vgs/R and does not follow VDD. From 1.08 to
       1.32 V at slow_hot with VDD_PA at 1.35 V the driver current rose from 55.8 to 61.4 mA
       (10 %), against the 39 % of the case.
     - ``pae_supply_cross``, PAE at slow_hot at all four supply combinations. Not met
       (2.91 to 11.19 %), because the output stage fails at slow_hot as in the pae row. Pending.

Review of the second cut
------------------------

The power stage was planned again after the first circuit (class AB, a stack replica for VB, the
interstage, a lighter network and a narrower common-source device), and one independent review
worked the slow corners through that plan by hand. Its cases, with two more from the results of
the first circuit, are below. Figures are from the sign-off run that the README's results name,
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and where it stands
   * - 1
     - The charge of the node between the devices costs Q_mid f VDD_PA, 31 to 38 mW in all,
       not the 20 mW budgeted, so PAE at slow_hot falls to 19 to 21 %.
     - serious
     - ``make gmid`` writes the charge sweep (``qmid_CORNER.csv``): 2.4 pC per side for 3 mm of
       hv at slow_hot, 7.8 mW per side, cited in ``pa_cell``. The load was raised to about
       64 ohm after two recorded attempts at 52 ohm missed PAE at slow_hot
       (``doc/failures/pae_slow_hot_1.rst``, ``pae_slow_hot_2.rst``).
     - pae at slow_hot and slow_cold. Met (see the results table).
   * - 2
     - A resistive pull-up on 1.08 V cannot give a class-AB gate swing, so Psat at slow_hot is
       about 15.2 dBm.
     - serious
     - ``pa_tank``, a centre-tapped 9 nH inductor (Q 8) at each cell's gates, with the cell's
       0.33 pF coupling capacitors as the series element. The driver swings about 0.4 V per
       side and takes 16.6 mW at typ. The psat bench prints ``drv_min_v`` and
       ``gate_swing_v``.
     - psat and pae at slow_hot and slow_cold. Met. The gates swing 0.55 V at slow_hot.
   * - 3
     - Sized from saturation data, 2.5 mm of hv is 3.0 ohm in triode at the current peak and the
       knee reaches 0.45 V at slow_hot.
     - serious
     - ``make gmid`` writes large-signal triode tables (``ron_large_CORNER.csv``): hv
       Ron*W = 11110 ohm um at VGS 1.2 V and VDS 0.25 V at slow_hot, 3.7 ohm for the 3 mm per
       side that ``pa_cell`` uses. The psat bench prints ``knee_v``, the drain voltage at the
       gate's peak, where the common-source device carries its peak current.
     - psat at slow_hot. Met. ``knee_v`` is 0.37 V at slow_hot.
   * - 4
     - Leaving out one via of a drain strap's array keeps the net connected, so LVS still
       matches and the planted fault is not caught.
     - minor
     - The fault ``drain_via`` leaves out the whole via stack of one drain strap.
     - The ``drain_via`` fault in ``signoff/pa_core.toml``.
   * - 5
     - The psat transient drove for 14 ns, far shorter than the bias feeds' and the cascode
       gate's time constants, so a slow shift under drive would not show.
     - minor
     - The standard run now drives for 28 ns. A run with 598 ns of drive moved Psat by at most
       0.04 dB and PAE by at most 0.11 point (``doc/steady_state.rst``).
     - The recorded long run, at typ and slow_hot.
   * - 6
     - The common-source device reached 1.78 V drain-source at fast_cold, above the lv device's
       operating voltage.
     - serious
     - Rows ``lv_stress`` (1.2 V) and ``hv_stress`` (3.3 V) on the psat bench's peak
       drain-source voltages, from the operating voltages of the two oxides (SG13G2 Process
       Specification, section 1). In class AB the middle node stays under 0.93 V.
     - lv_stress and hv_stress at every corner. Met.
