lv device at its voltage limit through enable
=============================================

Each cascode stack of ``pa_cell`` now has a hold-down on the node between its devices (``sp`` and
``sn``, the lv device's drain). It is a 0.3 x 10 um ``sg13_hv_pmos`` from the node to VSS, with
its well tied to the node, and its gate at VB through 50 kohm of ``rhigh`` from the cell's own
gate (GP or GN, which sit at VB through the tank's centre tap). With EN low, or with VDD absent,
VB is near 0 V, so the pmos is on and sinks 40 to 155 nA from the node. The cascode must then carry
that current in subthreshold, which it does with the node lower. Once the bias runs, VB is at 0.56
to 0.64 V and the node averages 0.54 to 0.61 V under drive, within 0.05 V of VB, so the pmos is off.
The sink takes its current from the node itself, so it needs neither VDD nor EN and holds in any
supply order. The pmos and its resistor are drawn beside the coupling capacitor, on the left for
``sp``, and mirrored on the right for ``sn``.

What was seen
-------------

With EN low and the supplies at their maximum (VDD 1.32 V, VDD_PA 1.65 V), both devices of a stack
are off and the node settles at 1.14 to 1.17 V at every corner. When EN rises under 5 dBm of drive,
the node rose a further 21 to 50 mV and reached 1.203 V at fast_cold, over the lv device's 1.2 V
operating voltage.

Cause. The node settles where the hv device's subthreshold current equals the lv device's
off-state leakage, which puts it near VDD_PA less the hv threshold. When EN rises, VB and the lv
gates rise for about 5 ns before the lv device conducts, and the lv gate-drain capacitance couples
that step into the node. A switch from the node to VSS would turn the hv device on, because the
cascode gate stays at VDD_PA. Pulling the cascode gate down instead would bring it back only through
5 kohm and 101 pF (0.5 us), several times the 73 to 126 ns that turn-on takes now. So the fix
lowers the node's starting level with a small sink.

Fix
---

The sink current is a trade between the node voltage and the current with EN low. The four sinks
take 0.44 uA at typ with the supplies at their maximum, which leaves 0.4 uA of the 1 uA bound. At
fast_cold the node moves down by 70 mV. At slow_hot it moves by only 15 mV, because the leakage
there is about 0.2 uA per stack. We tried a wider sink in a scratch operating-point run with EN
low, on the core's extraction from before the hold-down with the schematic's hold-down added
(which gives the after currents of the table below). At 0.6 um it lowered the node by a further
10 mV at fast_cold and 9 mV at slow_hot, and took 0.89 uA at typ, so the narrowest hv pmos that the
kit draws was kept. The gate resistor keeps the pmos gate capacitance, with its Miller effect, off
the lv gate.

The enable bench (``bench/enable.sp``) runs three transients, each from its own operating point
with EN low. The first drives 5 dBm from t = 0 with EN low and raises EN at 10 ns. It runs to
260 ns, 250 ns after the edge. In the second and third, VDD_PA is up from the start and VDD and EN
rise together from 0 V over 1 us and over 10 ns, without drive. ``vds_lv_max_v`` is the highest
value of the four lv drains over all of them. ``ton_ns`` is the time from the EN edge (half its
swing) until the output's fundamental, period by period, stays within 0.2 dB of its value over the
last 12 periods. The post script fails the run unless that has held for the last 100 ns. The
off-current bench (``bench/off_current.sp``) takes the operating point with EN low.

Figures
-------

Every run below is ``signoff sim`` on the merged extraction of the drawn core. The before runs are
commit 12ab6be with ``circuit/pa_cell.spice`` as of d433927, which matches the core as drawn then
(no hold-down). The after runs are commit d7ae4d7 after ``make layout extract``. The enable and
off-current runs have the supplies at their maximum, by ``--at vdd=1.32 --at vdd_pa=1.65``.

Enable, ``signoff sim signoff/jabex.toml enable --corner CORNER --at vdd=1.32 --at vdd_pa=1.65
--samples 0 -j 2``:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vds_lv_max_v``, before (V)
     - ``vds_lv_max_v``, after (V)
     - EN low / EN edge / supply order, after (V)
     - ``ton_ns``, before / after
     - ``off_gain_db``, before / after
   * - typ
     - 1.1907
     - 1.1466
     - 1.1184 / 1.1466 / 1.1340
     - 93.33 / 93.33
     - -54.995 / -54.971
   * - slow_hot
     - 1.1872
     - 1.1730
     - 1.1547 / 1.1730 / 1.1668
     - 125.83 / 125.83
     - -54.640 / -54.632
   * - fast_cold
     - 1.2030
     - 1.1334
     - 1.1005 / 1.1334 / 1.1137
     - 73.33 / 73.33
     - -55.706 / -55.664
   * - slow_cold
     - 1.1951
     - 1.0537
     - 1.0051 / 1.0537 / 1.0494
     - 107.50 / 107.50
     - -54.577 / -54.506

The output with EN low (``off_pout_dbm``) was -50.0, -49.6, -50.7 and -49.5 dBm after, in the
order of the table. At the end of the turn-on record it was 19.948, 18.959, 20.309 and 20.069 dBm
after, 0.005 to 0.013 dB below before. Once the bias is up the node runs as before: at fast_cold
its peak over the last 110 ns was 1.0166 V after and 1.0175 V before, and it does not overshoot
when the sink lets go (0.930 V at most from 15 to 50 ns after the edge, 0.969 V before).

Current with EN low, ``signoff sim signoff/jabex.toml off_current --corner CORNER --at vdd=1.32
--at vdd_pa=1.65 --samples 0 -j 2``, and for the last row ``--corner fast_cold`` with
``--at temp=125`` as well:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``off_current_ua``, before
     - ``off_current_ua``, after
     - Node with EN low, before / after (V)
     - Row
   * - typ
     - 0.160
     - 0.601
     - 1.1604 / 1.1157
     - ``off_current``, at most 1 uA
   * - slow_hot
     - 1.598
     - 2.005
     - 1.1665 / 1.1518
     -
   * - fast_cold
     - 0.034
     - 0.593
     - 1.1684 / 1.0980
     -
   * - slow_cold
     - 0.001
     - 0.171
     - 1.1447 / 1.0020
     -
   * - fast process, 125 C
     - 30.721
     - 31.338
     - 1.1669 / 1.1659
     - ``off_current_hot``, at most 40 uA

At fast process and 125 C the sinks add 0.62 uA, 2 % of the total.

Psat at the band's upper edge at slow_hot, the tightest of the Psat and PAE rows, ``signoff sim
signoff/jabex.toml psat --corner slow_hot --at f0=2.4835e9 --samples 0 -j 2`` (the corner's own
supplies): 16.407 dBm and 24.596 % before, 16.394 dBm and 24.539 % after, against 16 dBm and 22 %.

``signoff run signoff/pa_core.toml`` ends SIGNOFF PASS on the drawn hold-down (DRC, LVS, the
symmetry row at 0.139 % and the ``drain_via`` fault caught). The rows ``enable_stress``,
``off_current`` and ``off_current_hot`` in ``signoff/jabex.toml`` hold these figures. An enable run
took 3 to 4.5 minutes of one core per corner.

What remains
------------

The margin is smallest at slow_hot, 27 mV, where the hot leakage leaves the sink little to move.
The supply-order runs have no drive. Fast process at 125 C is no corner of the stress row. There
the node sits at 1.166 V with EN low, with or without the sinks, and a scratch run of the EN edge
without drive, on the netlist of that scratch run, peaked at 1.168 V.
