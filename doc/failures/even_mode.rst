Even mode at the upper band edge
================================

In common mode (both drains of a cell moving together) the series secondaries carry no current, so
the load does not damp it. Each drain then sees half of its primary (0.8 nH, Q 8) to the centre
tap, with its own capacitance to VSS: the 1.95 pF tuning capacitor, 60 fF of wiring and the
cascode's drain, 1.25 pF at 1.5 V and 1.07 pF at 3 V at typ (``make gmid``, ``cdrain_typ.csv``;
the extraction puts 1.66 and 1.50 pF on the drawn cell's drain net, wiring included). The gates see
half of ``pa_tank`` to VB with the common-source gate and the coupling capacitor. Both are lightly
damped resonances between f0 and 2f0. The switching devices modulate the drains and gates at 2f0,
and that pumps a common-mode component at f0 that is locked to the drive. Where the pumping beats
the damping, the component grows until the swing limits it: the two halves of each cell part, and
the output gains a second harmonic. A symmetric run starts it only from the start-up residue and the
small asymmetry of the drawn halves, so an amplitude row can miss it for tens of ns.

The ``even_mode`` bench therefore kicks it. Under 5 dBm of drive, a 0.2 ns pulse of 20 mA (through
1 kohm from a source that idles at VDD_PA) goes into all four drains at 12 ns. The bench takes the
drains' common-mode fundamental over two periods before the kick as the steady value, subtracts it
as a phasor from the fundamental just after the kick (from 12.4 ns) and 10 ns later, and prints the
ratio (``cm_decay``, worst of the two cells), the seed (``cm_seed_mv``), the same ratio at the gates
(``cm_gate_decay``) and the steady common mode against the differential swing (``cm_steady_pct``).
The project's row ``even_mode`` asks for a decay of at least ten times (0.1) at 2.400 and
2.4835 GHz at every corner.

The kick is large on purpose. The steady residue drifts by about 0.4 mV over 10 ns while the bias
settles, and a 5 V kick (about 10 mV of seed at 2.4417 GHz, fast_cold) read that drift as a decay of
only 0.045. Doubling and quadrupling the kick halved and quartered the ratio (0.023 and 0.012,
``signoff sim ... even_mode --at vkick=10`` and ``20,40``), so the figure was the floor and not the
mode.

Before
------

The circuits of commit c626fdc, on that commit's ``ng`` merge of the extraction, with this bench
added in a scratch copy (``signoff sim signoff/jabex.toml even_mode --corner
typ,slow_hot,fast_cold,slow_cold --at f0=2.4e9,2.4417e9,2.4835e9``):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``cm_decay`` 2.400 GHz
     - 2.4417 GHz
     - 2.4835 GHz
     - ``cm_steady_pct`` at 2.4835 GHz
   * - typ
     - 0.0042
     - 0.101
     - 0.687
     - 3.78 %
   * - slow_hot
     - 0.0003
     - 0.0005
     - 0.0002
     - 0.13 %
   * - fast_cold
     - 0.013
     - 1.463
     - 0.702
     - 18.8 %
   * - slow_cold
     - 0.0021
     - 0.0053
     - 0.080
     - 0.73 %

The bench fails those circuits at 2.4835 GHz at typ and fast_cold, as it must. At 2.4417 GHz and
fast_cold the kicked mode grows (1.46 times in 10 ns). With a 5 V kick, the ratio at 2.4835 GHz was
1.80 at typ and 1.44 at fast_cold, a growth of about 1.06 times a ns. The ratio under 1 with the
final kick comes from the seed (0.33 and 0.38 V) lying near the swing where the mode limits
itself: before the kick the common mode at fast_cold was already 18.8 % of the differential swing.

The retune on the faithful extraction (commit 4b0f8ba: a 5.4 nH tank in place of 9 nH, 0.44 pF,
24 core currents and the isolation resistors) moved the gates' common-mode resonance up with the
smaller tank. With the same gate capacitance from the sizing tables (0.85 pF at typ), the network
bench's common-mode port puts it at 2.72 GHz with the tank of commit c626fdc and at 3.43 GHz with
the retuned one, and the gates' common-mode impedance at 2.4417 GHz at 73 + j56 ohm against
10 + j14 ohm. Into 50 ohm the bench then passes everywhere: at most 0.0028 at both edges
(fast_cold, 2.400 GHz). Under a 3:1 load it did not hold. At 2.4835 GHz, fast_cold, with the load's
reflection at 270 degrees, the drains' common mode grew from 0.11 V at 10 ns to 0.44 V at 29 ns,
the same in both cells to 1e-12 V, with ``parting_pct`` 14.6 %, the lv device at 1.17 V, and a
line of -59.7 dBc at 5.17 GHz, the skirt of the growing mode beside 2f0. At 225 degrees
``parting_pct`` was 5.2 %. The other 22 load cases across the band stayed under 1.1 %
(``signoff sim signoff/jabex.toml ruggedness --corner fast_cold``, before the fix).

Fix
---

A 30 ohm ``rppd`` joins each ``pa_tank``'s centre tap to VB. The differential current never crosses
the centre tap and the gates draw no DC current, so it moves neither the wanted mode nor the bias.
It damps the gates' common mode, whose characteristic impedance is about 67 ohm a gate, and the two resistors take at most 0.05 mW at Psat (``centre_tap_mw`` of the psat bench, fast_cold). The drains
are left as they are, so their common-mode impedance at 2f0 stays small and reactive (0.76 - j16.8
ohm at typ and 0.64 - j15.3 ohm at slow_hot, with the devices at 1.5 V, from the network bench's
common-mode port). A resistor that carried the drains' second-harmonic current would lift the drain's
lowest point into the knee, and tuning wholly across the primary would leave the devices' own
capacitance to resonate with the half-primary near 2f0.

With it, the 24 cases of the ``ruggedness`` bench (fast_cold, supplies at their maximum, 3:1 load
at eight phases, 2.400, 2.4417 and 2.4835 GHz) give ``parting_pct`` of at most 0.155 %, the lv
device at most 1.104 V, the hv device at most 3.047 V and no line other than a harmonic above
-74.6 dBc. The 270 degree case at 2.4835 GHz gives 0.116 %, 1.076 V and -82.7 dBc.

The figures of the fixed circuit into 50 ohm are in the README's results, from the sign-off run
that they name.

Coupled winding halves
----------------------

``pa_xfmr`` and ``pa_tank`` model the two halves of each centre-tapped winding as uncoupled
(``kc = 0``), and a spiral's halves couple at about 0.5. The halves are written so that ``kc``
leaves the whole winding's inductance, Q and coupling to the secondary as they are and changes only
the common mode: each half then presents ``lh (1 - kc)`` to it, a third as much at 0.5, which moves
the drains' common-mode resonance up towards 2f0. The fixed circuit was run once with ``kc = 0.5``
in both, in a scratch copy (``signoff sim ... psat`` at each corner and its supplies, 2.400, 2.4417
and 2.4835 GHz):

.. list-table::
   :header-rows: 1

   * - Corner
     - Psat (dBm)
     - PAE (%)
     - H2 (dBc)
     - H3 (dBc)
     - hv peak (V)
   * - typ
     - 18.57 to 18.79
     - 30.9 to 31.9
     - -72.8 to -76.1
     - -27.0 to -29.7
     - 2.12
   * - slow_hot
     - 16.10 to 16.18
     - 23.6 to 23.9
     - -75.9 to -79.3
     - -32.7 to -34.1
     - 1.58
   * - fast_cold
     - 19.91 to 20.09
     - 31.7 to 33.4
     - -70.9 to -74.3
     - -23.4 to -27.0
     - 2.64
   * - slow_cold
     - 16.93 to 17.12
     - 28.9 to 29.3
     - -73.7 to -79.2
     - -30.0 to -31.5
     - 1.69

Every row holds with coupled halves too. Against the uncoupled halves, the second harmonic falls by
10 to 20 dB, the hv peak rises by about 0.15 V at fast_cold, and Psat at slow_hot falls by about
0.3 dB. ``parting_pct`` stays under 0.012 %. The figures with uncoupled halves are the README's.
