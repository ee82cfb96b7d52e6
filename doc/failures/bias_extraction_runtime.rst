Drawn bias slowed every transient bench
=======================================

Once ``signoff/jabex.toml`` simulated the drawn bias from its extraction, the top level's
sign-off took 50 minutes instead of about 19 (``signoff run signoff/jabex.toml`` at commit
feaaa1c: 2450 s for the rows, 554 s for the planted faults). Every figure was unchanged, but CI
would have passed its 30-minute budget.

Cause. The extraction of ``pa_bias`` holds 526 capacitors, many of them between its own nets,
and its fingers merged into 61 transistor instances, against about 37 in the schematic. One psat
run at typ (the same deck, the same ``cells.spice`` with only the bias exchanged, one thread):

.. list-table::
   :header-rows: 1

   * - Netlist of ``pa_bias``
     - Default solver
     - KLU
   * - schematic
     - 65 s
     - 56 s
   * - extraction
     - 153 s
     - 87 s
   * - extraction, capacitors between nets moved to VSS
     - 90 s
     -
   * - extraction, no capacitors
     - 77 s
     - 79 s

With the default sparse solver the coupling capacitors cost most of the difference. With KLU they
cost nothing, and what is left goes with the number of transistor instances.

Fix. Every transient deck (psat, enable, even_mode, ruggedness, bias, off_current and the model's
block) now runs on KLU. Its figures of the psat run above are the same to the last printed digit.
``.noise``, ``.sp`` and ``.ac`` stay on the default solver, because KLU breaks ``.noise``. The
finger merge writes each finger with its drain and source in one order, exchanging their junction
areas and perimeters with them (the kit's transistor is one symmetric PSP device), and leaves out
dummies with every terminal on one net. The amplifier then has 65 transistor instances instead of
111, and the psat run takes 61 s with the same figures. ``make extract`` still shows the merged
netlist equal to Magic's own: supply currents within 2.3e-5 % and S-parameters within 2.1e-6 dB
at commit ec26591.
