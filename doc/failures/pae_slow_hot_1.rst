PAE at slow_hot, attempt 1: the planned network
===============================================

This is the second cut as planned: class-AB cells (0.6 mm lv under 30 units of 100 um hv per
side), the interstage ``pa_tank``, the 240 um driver pair on a 230-unit tail, the stack replica
for VB, and the network tuned for 52.5 ohm differential at each primary, with 2.83 pF per drain
sized for 1.1 pF of cell capacitance and the 2 kohm loss resistor at RFOUT.

Figures, from ``bench/psat.sp`` run to 30 ns on scratch copies of the circuits, outside signoff:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pout (dBm)
     - PAE (%)
     - DC power (mW)
   * - typ
     - 18.88
     - 28.66
     - 258.6
   * - slow_hot
     - 15.71
     - 19.82
     - 172.0
   * - fast_cold
     - 20.26
     - 31.34
     - 329.0
   * - slow_cold
     - 17.37
     - 26.40
     - 194.5

Why it fell short. psat and pae miss at slow_hot. The cell's drain carries about 2 pF (the
network bench asks for 2.07 pF per drain to make the primary real), not the 1.1 pF that the
network was sized for, so every drain had about 1 pF too much. The channel current peaked about
50 ps before the drain voltage reached its minimum, and part of the swing was spent on the
reactive load. The capacitors also move by 10 % at the wcs corner, which lowers the load to
49.4 ohm at slow_hot.
