PAE at slow_hot, attempt 2: drains retuned, load kept at 52 ohm
===============================================================

Changed from attempt 1: the primary capacitors are 1.95 pF (36 um) per drain, so that with the
cell's own 2 pF the primary is real at 2.4 GHz, and the loss resistor at RFOUT is 4 kohm instead
of 2 kohm (0.8 point of network efficiency; mu at fast_cold stays above 1.02). The load is still
52 ohm differential at each primary.

Figures, from ``bench/psat.sp`` run to 30 ns on scratch copies of the circuits, outside signoff:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout (dBm)
     - PAE (%)
     - DC power (mW)
   * - typ
     - 19.32
     - 31.15
     - 264.1
   * - slow_hot
     - 16.06
     - 21.56
     - 172.6
   * - fast_cold
     - 20.79
     - 34.02
     - 342.9
   * - slow_cold
     - 17.77
     - 28.89
     - 196.0

Why it fell short. pae misses at slow_hot by 0.44 point. At slow_hot the gates swing only about
0.55 V and the stage is partly current-limited (in a waveform probe of an earlier variant, the
channel current peaked near 70 mA). Such a stage gives more power for the same DC current into a
higher load, which the plan's load line, drawn for a knee-limited stage, leaves out. In the load
sweep that followed, with the same cells and driver, 57 ohm gave 22.9 % and 65 ohm 24.2 % at
slow_hot. Driving harder does not pay: the driver already sits at its headroom limit at
VDD = 1.08 V (``driver_headroom.rst``).

The next attempt raises the load to about 64 ohm. It meets every row at every corner, and the
circuits in ``circuit/`` are that attempt.
