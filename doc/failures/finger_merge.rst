Extracted fingers merged into ng
================================

Magic writes every finger of the drawn cells as a device of its own (840 in ``pa_cell``, 326 in
``pa_driver``), and a psat run on that netlist did not finish in 15 minutes. The first drawn core
therefore merged the parallel fingers into instances of ten with ``ng=10``, and every power bench
simulated that merge. It was signed off on it, but it is not the circuit that was drawn.

What it did. On the circuits of commit c626fdc the same amplifier gave, at typ:

.. list-table::
   :header-rows: 1

   * - Netlist of ``pa_cell`` and ``pa_driver``
     - Gain at 2.4 GHz
     - Gain peak
     - Psat / PAE, typ
     - Psat / PAE, slow_hot
   * - merged into ``ng=10`` (signed off)
     - 19.24 dB
     - 19.57 dB at 2.37 GHz
     - 18.79 dBm / 32.4 %
     - 16.30 dBm / 25.2 %
   * - Magic's own, one device a finger
     - 13.83 dB
     - 15.60 dB at 2.11 GHz
     -
     -
   * - merged by ``m``
     - 13.83 dB
     -
     - 15.53 dBm / 21.6 %
     - 12.96 dBm / 14.8 %

The first two rows and the Psat figures of the third come from the sparam and psat benches run
through ``signoff sim`` at commit c626fdc with only the cells' netlist changed. The psat figure at
slow_hot of the third row was run again here (``signoff sim signoff/jabex.toml psat --corner
slow_hot``, 12.96 dBm and 14.80 %) and so was the gain at typ (13.83 dB). The equivalence run that
``make extract`` now makes, applied to the same circuits, put the ``ng`` merge 7 dB away from
Magic's own netlist (Ssd21 at 2.30 GHz) and the ``m`` merge within 4e-8 dB, with the supply
currents of all three within 2e-6 %. So the operating point was right, and only the capacitance
was wrong.

Cause. The lv model card (``sg13g2_lv_nmos_psp`` in the kit's ``sg13g2_moslv_parm.lib``) sets
the outer fringe capacitance per unit width as ``cfrw = 2e-16 / ng``. PSP applies it on each side
of the gate, to source and to drain, so one device of ten fingers keeps a tenth of the fringe
capacitance of ten single fingers. For a 600 um common-source device at VGS 0.55 V, VDS 0.62 V and
2.4 GHz the gate saw 501 fF on the ``ng`` merge and 717 fF on Magic's netlist, and Cgd was 179 fF
against 287 fF. The interstage was tuned on the lighter gates, so on the drawn core it resonated
near 2.1 GHz and the gate swing fell from 0.55 V to 0.30 V at typ. The hv card's ``cfrw`` is zero
in an extracted netlist (``pre_layout * 1.2e-16 / ng``), so the cascode was not affected.

Fix. ``layout/merge_fingers.py`` now merges only fingers that are the same in every respect
(model, terminals in order, width, length and each junction area and perimeter) and writes them
as ``m`` single fingers (``ng=1``). ``m`` multiplies the whole device in the model, so the merged
netlist is Magic's netlist with its copies counted. ``make extract`` simulates the whole amplifier
on both netlists at typ (operating point, S-parameters from 1 to 4 GHz) and fails if a supply
current differs by more than 0.1 % or any mixed-mode S-parameter by more than 0.05 dB. On the
retuned circuits the two agree within 2e-6 % and 1.4e-7 dB, and an ``ng`` merge of the same
layout fails by 6.1 dB. The merged runs are as fast as before (20 s for the equivalence run,
against 46 s on Magic's netlist).

A group merged by ``m`` shares one mismatch draw, which overstates that group's mismatch by about
the square root of m. The mismatch row (``psat_mismatch``) is therefore conservative.

The interstage was then retuned on the drawn core, see the README.
