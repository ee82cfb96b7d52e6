Design review
=============

The plan was reviewed before the circuits existed, and again after the first circuit and for
the second cut. Each table keeps the failing cases that held, how severe each is, what was done
about it, and the test or run that covers it. Where it stands is taken from the release run
(``signoff run --release`` on ``signoff/jabex.toml`` and ``signoff/pa_core.toml`` at commit
4b0f8ba) that the README's results name, on the drawn core's extraction merged by ``m``, unless a
row says otherwise.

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
     - The stack is sized from large-signal triode data (``make gmid``): 0.6 mm lv under
       3 mm hv per side, about 5.3 ohm at slow_hot. The cascode is split into the 30 units
       that the layout draws, because the kit's hv gate resistance counts once per instance
       (``doc/failures/hv_gate_resistance.rst``).
     - psat and pae at slow_hot and slow_cold. Met: 16.46 dBm and 25.45 % at slow_hot,
       17.67 dBm and 32.68 % at slow_cold.
   * - 2
     - The gain budget used the wrong output formula and only the gate-area capacitance, so
       slow_hot gain was about 14 dB.
     - serious
     - The gates are resonated by ``pa_tank``, so the driver sees a real load. The README
       compares budget and measured gain at typ and slow_hot.
     - gain at every corner. Met, least 19.55 dB at slow_hot (19.74 dB at slow_cold).
   * - 3
     - At 0.1 GHz the output sees only Cout and two nearly shorted windings, so mu cannot
       exceed 1.001 at fast_cold.
     - serious
     - An ``rppd`` from RFOUT to VSS in ``pa_xfmr``, now 4 kohm (it was 2 kohm), which still
       bounds mu well above 1 at 0.1 GHz and takes 1.2 % of the output power.
     - stability at every corner. Met, least 1.0133 at slow_hot, at 10 GHz.
   * - 4
     - A driver tail taken from the constant-gm current rises at 125 C and leaves the pair no
       headroom at 1.08 V.
     - serious
     - The tail is Vgs/R from a string of ``rppd`` of the driver load's width. The psat bench
       prints the driver output common mode, swing and minimum.
     - psat at slow_hot and slow_cold. Met. The driver's outputs stay 0.15 V or more above
       ground at every corner (``drv_min_v``, least at slow_cold).
   * - 5
     - A 1:1 network with k = 0.6 and Q = 8 reaches 66 % only near 92 ohm, and PAE at
       slow_hot came out at 21.4 %.
     - serious
     - 1.6 nH windings put the network's optimum at 52 ohm. The load is about 64 ohm, after
       two recorded attempts at 52 ohm missed PAE at slow_hot. The network bench prints the
       efficiency against the limit x/(1+sqrt(1+x))^2.
     - pae at slow_hot. Met (25.45 %). ``make network``: 64.2 % against a limit of 66.1 %.
       The model prints the network's efficiency in the running amplifier at 5 dBm drive
       beside the same limit: 64.2 % at typ, 64.7 % at slow_hot.
   * - 6
     - A model that drives the cells with a sinusoid misses the driver's third harmonic.
     - minor
     - The model is split at the primaries. The driver and both cells are one block, swept into
       the network itself so that they see its impedance at every harmonic, and the network is
       a linear multi-port from its own ac run, one drain driven at a time.
     - model_agreement at every corner. Met, 0.080 to 0.118 dB (the model reads low at every
       corner, by 0.118 dB at most, at slow_cold).
   * - 7
     - slow_cold limits power too, because the hv threshold is highest there.
     - minor
     - slow_cold is simulated as a power corner, and the stage stays knee-limited there
       (``knee_v`` 0.21 V).
     - psat at slow_cold: 17.67 dBm, met. psat_spread: met, 0.96 dB (19.19 dBm at -40 C,
       18.89 dBm at 27 C, 18.23 dBm at 125 C, typical process, VDD_PA 1.5 V).
   * - 8
     - The CI estimate left out the pdc points, the model's own runs and the faults.
     - minor
     - The power benches simulate the extraction with its identical fingers merged by ``m``
       (``make extract``), because Magic's 840 single fingers made one psat run take longer
       than 15 minutes.
     - The CI log: the whole of ``.ci/run`` on a clean clone of commit 173664b took 16 minutes
       32 seconds on 8 cores, with the model, both circuit faults, the mismatch samples and the
       equivalence run of ``make extract``. The release run of ``signoff/jabex.toml`` alone took
       8.5 minutes. The plan's 8 to 10 minutes was exceeded, mostly by the model at typ, which
       runs five conditions and runs again under ``swapped_secondary``.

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
       device's gate tied to VSS in a scratch copy of the first circuit, ``signoff sim ...
       bias`` gave 100.09 % at slow_cold and 100.03 % at typ.
     - bias_settle and bias_running at every corner. Met (0.00013 % and 0.563 V at worst).
       The planted fault startup_open (the start-up injector's gate on VGN rather than SUP)
       is caught by bias_settle at all four corners, 98.3 to 100.2 %.
   * - 2
     - Capacitance-only extraction hides strap and via resistance, which would take PAE at
       slow_hot under 22 %.
     - serious
     - The layout script computes every drain, source and supply strap of the drawn cells from
       the kit's sheet and via values and writes them as ``Rparasitic`` into
       ``circuit/pa_straps.spice``, which ``jabex_pa`` places between the drawn cells and the
       transformer and ground: 0.208 ohm per side at 27 C. Magic's resistance extraction stays
       off.
     - pae at slow_hot on the extraction with the straps. Met (25.45 %).
   * - 3
     - A tail of (VDD - Vgs)/R grows with VDD, so PAE fails at high VDD with low VDD_PA.
     - serious
     - The tail reference is Vgs/R and does not follow VDD.
     - ``pae_supply_cross``, PAE at slow_hot at all four supply combinations. Met, 25.45 %
       to 29.27 %.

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
     - pae at slow_hot and slow_cold. Met, 25.45 % and 32.68 %.
   * - 2
     - A resistive pull-up on 1.08 V cannot give a class-AB gate swing, so Psat at slow_hot is
       about 15.2 dBm.
     - serious
     - ``pa_tank``, a centre-tapped inductor (Q 8) at each cell's gates, with the cell's
       coupling capacitors as the series element: 5.4 nH and 0.44 pF since the retune on the
       faithful extraction (it was 9 nH and 0.30 pF). The psat bench prints ``drv_min_v`` and
       ``gate_swing_v``.
     - psat and pae at slow_hot and slow_cold. Met. The gates swing 0.42 V at slow_hot, and
       the deeper class AB of the retune makes up the rest.
   * - 3
     - Sized from saturation data, 2.5 mm of hv is 3.0 ohm in triode at the current peak and the
       knee reaches 0.45 V at slow_hot.
     - serious
     - ``make gmid`` writes large-signal triode tables (``ron_large_CORNER.csv``): hv
       Ron*W = 11110 ohm um at VGS 1.2 V and VDS 0.25 V at slow_hot, 3.7 ohm for the 3 mm per
       side that ``pa_cell`` uses. The psat bench prints ``knee_v``, the drain voltage at the
       gate's peak, where the common-source device carries its peak current.
     - psat at slow_hot. Met. ``knee_v`` is 0.38 V at slow_hot.
   * - 4
     - Leaving out one via of a drain strap's array keeps the net connected, so LVS still
       matches and the planted fault is not caught.
     - minor
     - The fault ``drain_via`` leaves out the whole via stack of one drain strap.
     - The ``drain_via`` fault in ``signoff/pa_core.toml``. Caught by LVS of pa_cell.
   * - 5
     - The psat transient drove for 14 ns, far shorter than the bias feeds' and the cascode
       gate's time constants, so a slow shift under drive would not show.
     - minor
     - The standard run now drives for 28 ns. A run with 598 ns of drive moved Psat by at most
       0.018 dB and PAE by at most 0.039 point (``doc/steady_state.rst``).
     - The recorded long run, at typ and slow_hot.
   * - 6
     - The common-source device reached 1.78 V drain-source at fast_cold, above the lv device's
       operating voltage.
     - serious
     - Rows ``lv_stress`` (1.2 V) and ``hv_stress`` (3.3 V) on the psat bench's peak
       drain-source voltages, from the operating voltages of the two oxides (SG13G2 Process
       Specification, section 1). In class AB the middle node peaks at 1.01 V, at fast_cold.
     - lv_stress and hv_stress at every corner. Met.

Third cut: the drawn core as extracted
--------------------------------------

The review of the drawn design's results found that the signed-off extraction was not the drawn
circuit (case 0). The fix changed the interstage, the bias current and the combiner, and before the
change went in, one independent review with only the specification, the plan, the circuits and the
kit's files worked it through by hand (cases 1 to 6). Figures are from the release run of
commit 4b0f8ba that the README's results name, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and where it stands
   * - 0
     - The power benches simulated Magic's fingers merged into ``ng=10`` instances. The kit's
       lv model divides its outer fringe capacitance by ``ng``, so each 600 um device lost
       216 fF of gate capacitance. On Magic's own netlist the gain at typ was 13.83 dB, not
       19.24 dB, and Psat at slow_hot 12.96 dBm, not 16.30 dBm.
     - serious
     - Fingers are merged by ``m`` (identical single fingers multiplied), and the interstage is
       retuned on that netlist: 5.4 nH, 0.44 pF, the spiral's self-capacitance, and 24 core
       currents for VB (``doc/failures/finger_merge.rst``).
     - ``make extract``, in CI: the whole amplifier at typ on Magic's netlist and on the merged
       one, operating point and S-parameters from 1 to 4 GHz. They agree within 7.8e-7 % and
       6.6e-8 dB (limits 0.1 % and 0.05 dB), and an ``ng`` merge of the same layout fails by
       6.1 dB. Every row is met on the merged netlist.
   * - 1
     - No row could see the isolation resistors, because every nominal run is symmetric
       between the cells. Only the mismatch samples at typ put a difference between them, and
       mismatch is not run at slow_hot.
     - serious
     - The psat bench prints ``parting_pct`` (drains' common mode against the differential
       swing in each cell, and the difference between the cells), and the project's row
       ``parting`` holds it at 5 % or less in every mismatch sample at typ. The 10 samples
       were run once at slow_hot and fast_cold too.
     - ``parting``: met, at most 3.08 % at typ. Outside CI (``signoff sim ... psat
       --corner slow_hot`` and ``fast_cold``, each at its corner's supplies, after the band
       work): 16.41 to 16.49 dBm with ``parting_pct`` at most 3.38 % at slow_hot, 20.25 to
       20.33 dBm and 2.84 % at fast_cold. Without the resistors the typ samples gave 16.19 to 17.63 dBm and
       two did not settle (``doc/failures/cell_parting.rst``).
   * - 2
     - The common mode that both cells share in phase is not damped by the isolation resistors
       (2.81 GHz, Q 9.4 per drain), and the higher quiescent current and the gain peak moved
       to 2.44 GHz both favour its growth at the upper band edge.
     - serious
     - None in this change. It is the even mode of the band work, with its seeded decay bench
       and rows at both band edges. At 2.4 GHz the drains' common mode stays at a few
       millivolts in every run here, mismatch samples included.
     - Since the band work: the even_mode, h2_band and ruggedness rows, all met (see the
       table below).
   * - 3
     - pa_tank keeps Q = 8 at 125 C, but a spiral's metal loss rises with temperature. If half
       of its loss is metal, Q falls to 6.7 at 125 C, and to 5.8 if all of it is.
     - serious
     - None. The plan holds the tank's Q at 8 at every corner, as the specification holds the
       transformers'. The sensitivity was run once instead: at slow_hot, Q = 6.7 gives
       16.24 dBm and 24.5 %, and Q = 5.8 gives 16.02 dBm and 23.6 %, both inside the rows.
     - Scratch runs of the psat deck at slow_hot with the tank's series resistance raised,
       outside signoff.
   * - 4
     - The 30 ohm resistor at pa_tank's centre tap from the third cut's plan was left out, so
       the gates' common mode is damped only by the tank's own loss.
     - minor
     - None in this change. Damping or shorting the gates' common mode at the centre tap did
       not stop the parting in scratch runs, and with the isolation resistors the gates'
       common mode stays at about 1 mV in the samples looked at. The band work added the
       30 ohm resistor, once its ruggedness bench showed the even mode growing under a 3:1
       load at 2.4835 GHz (``doc/failures/even_mode.rst``).
     - ruggedness_lv, ruggedness_hv and ruggedness_spur at fast_cold, met.
   * - 5
     - The isolation resistors are not rated for a failed cell: with one cell's drains at AC
       ground, each carries 18 to 22 mA rms, 1.8 to 2.2 mA/um against 1.2 mA/um.
     - minor
     - None. A failed cell fails every row anyway, and the specification asks for no
       operation with one. In normal use they carry under 1.2 mA peak and take about 0.03 mW
       (``isolation_mw``).
     - ``isolation_mw`` of the psat bench.
   * - 6
     - The coupling capacitor was described as 0.48 pF. A 17 x 17 um ``cap_cmim`` is 0.44 pF at
       typical and 0.48 pF only with wcs passives.
     - minor
     - The text now says 0.44 pF, and the drawn size is kept.
     - A scratch sparam sweep at typ with 5 MHz steps: the gain peaks at 2.44 GHz.

Checked and held by the review: the isolation resistors leave the wanted mode, mu, gain, the
network's efficiency and the drains' even harmonics unchanged; both difference modes see a Q of
about 1.5 with them; DC power at the top of both supplies is about 214 mW; the VB replica with 24
core currents keeps about 0.2 V of headroom on each device at slow_cold; bias settling keeps more
than ten times its margin; the tank's estimate (5.42 nH, 5.37 aF/um2 through the stack, 40 fF per
end) holds, and wcs passives move the gain peak about 39 MHz down.

Third cut: the even mode, the band and the ring
-----------------------------------------------

The plan for the band work, the four-cell ring and the drawn bias had one independent review, with
only the specification, the plan and the landed circuits, by hand arithmetic. Case 0 is the one
from the review of results above. Figures are from the sign-off run that the README's results name,
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and where it stands
   * - 0
     - The power benches simulated an ``ng=10`` merge that lost 216 fF of each common-source
       device's gate capacitance.
     - serious
     - Merge by ``m`` and retune (case 0 of the table above).
     - The equivalence run of ``make extract``, in CI. Met.
   * - 1
     - A resistor from the midpoint of split tuning capacitors would carry the drains'
       second-harmonic current, move their common-mode impedance at 2f0 from about 0.3 - j11.7
       to 12 - j17 ohm, and cost 1.5 to 1.8 dB of Psat at slow_hot.
     - serious
     - The drains get no damping resistor. The even mode is damped at the gates instead, by
       30 ohm in series with each ``pa_tank`` centre tap, which no differential or DC current
       crosses (``doc/failures/even_mode.rst``).
     - The network bench's common-mode port at every corner: the drains' common-mode impedance
       at 2f0 is 0.64 - j15.3 ohm at slow_hot and 0.76 - j16.8 ohm at typ with the devices at
       1.5 V (``make network`` and ``signoff sim ... network`` at the four corners). psat_band
       at slow_hot: 16.46 dBm at 2.400 GHz and 16.41 dBm at 2.4835 GHz, met, with ``knee_v``
       0.38 and 0.46 V.
   * - 2
     - Tuning wholly across the primary leaves the drains' common mode with the devices' own
       capacitance, resonating with the half-primary near 2f0, and the hv device passes 3.3 V
       under a 3:1 load.
     - serious
     - The tuning capacitors stay from each drain to VSS. ``make gmid`` tabulates the cascode's
       drain capacitance from 1.5 to 3 V (``cdrain_CORNER.csv``), and the network bench adds
       it to the common-mode port.
     - The drains' common-mode resonance is 3.01 to 3.19 GHz with the devices at 1.5 V and
       3.09 to 3.30 GHz at 3 V over the corners, clear of 2f0 (4.80 to 4.97 GHz).
       ruggedness_hv at fast_cold, 24 load cases: at most 3.047 V, met.
   * - 3
     - A slowly growing even mode passes an amplitude row for tens of ns and hardly moves Pout.
     - serious
     - The ``even_mode`` bench kicks the drains' common mode under drive and measures what is
       left 10 ns later. The row ``even_mode`` asks for at most 0.1 at both band edges.
     - The bench fails the circuits of commit c626fdc at 2.4835 GHz (0.687 at typ, 0.702 at
       fast_cold, in a scratch copy). even_mode: met, at most 0.0036 (fast_cold, 2.400 GHz).
   * - 4
     - The ring's Psat row at its 19.0 dBm budget leaves no room for the ring's own loss.
     - serious
     - The ring's row is 18.5 dBm at both band edges.
     - Not built yet: the ring is listed in ``signoff/pending``.
   * - 5
     - The band, even-mode and ruggedness runs and the ring add 80 to 170 CPU-minutes to CI.
     - serious
     - Each new run uses the shortest window that its figure allows: the even-mode runs stop
       10.8 ns after the kick (23.5 ns), the band runs are the psat deck, and the ruggedness
       runs take 32 ns for a 24-period spectrum.
     - The clean-clone CI time in the README: 6 minutes 33 seconds on 8 cores for the whole of
       ``.ci/run`` at commit 1000861, with the band, even-mode and ruggedness rows and four
       fault entries.
   * - 6
     - Capacitors alone cannot step 50 ohm up for the ring's four secondaries.
     - minor
     - Cout alone, about 0.6 pF, in series ``cap_cmim`` within the MIM's rated voltage.
     - Not built yet (the ring).
   * - 7
     - The uncoupled winding halves are what put the common-mode resonances near f0, and a
       spiral's halves couple at about 0.5.
     - minor
     - ``pa_xfmr`` and ``pa_tank`` take the halves' coupling as a parameter ``kc`` that keeps
       the whole winding's inductance, Q and k. It is 0 in the sign-off.
     - One run outside CI with ``kc = 0.5`` in both (``doc/failures/even_mode.rst``): Psat at
       least 16.10 dBm, PAE at least 23.6 %, H2 at most -70.9 dBc and the hv peak at most
       2.64 V over the corners and the band, every row held.
   * - 8
     - The drawn bias loses its wire loads, but its routes to the other blocks are in no
       extraction.
     - minor
     - The routes keep estimated wire loads in ``jabex_pa``: 70 fF on VB (about 400 um to each
       tank's centre tap) and 20 fF each on VBN and VBIN (about 200 um to the driver), on 2 um
       of Metal3 at 86 aF/um. The bias's own row, ``bias_block_settle`` in
       ``signoff/pa_core.toml``, simulates Magic's extraction of the bias alone with its outputs
       loaded as in the amplifier (``bench/bias_block.sp``: both tanks and the four
       common-source stacks on VB, the driver's tail on VBN, its input pair, terminations and
       capacitors on VBIN, and the same route estimates).
     - ``signoff run signoff/pa_core.toml`` at commit e6292fc, SIGNOFF PASS:
       bias_block_settle met at every corner, under 0.00001 %, and the planted
       ``startup_open_block`` fault fails it (98.4 to 100.2 %). In ``signoff run
       signoff/jabex.toml`` at the same commit every bench simulates the bias's extraction with
       the route estimates, and bias_settle is met, at most 0.00011 % (slow_cold).
   * - 9
     - The ring's DC power, about 560 mW at the top of both supplies, is over 400 mW.
     - minor
     - That row is the two-cell IP's. The ring gets its own, 600 mW.
     - Not built yet (the ring).

The reviewer's check of the 30 ohm centre-tap resistor held: it carries no DC and no differential
current, and its time constant with the gates is under 0.1 ns, so bias settling is unchanged
(bias_settle met, at most 0.00013 %).


Fourth cut: harmonics, power control, enable and the schematic as drawn
------------------------------------------------------------------------

The plan for the harmonic trap, power control by the drain supply, the enable hold-down and the
schematic as drawn had one independent review, with only the specification, the plan and the
landed circuits, by hand arithmetic. Figures are from the sign-off run that the README's results
name, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and where it stands
   * - 1
     - A harmonic row in dBc passes an H3 of -19 dBm at 20.4 dBm out, where the spurious limit
       is -30 dBm. One Q 8 trap gains about 19 dB against the network's 9 + j72 ohm at 3f0, and
       about 17 dB with the MIM's bcs capacitors, where fast_cold needs 22 dB.
     - serious
     - The row ``harmonics`` is in dBm, at most -30 dBm for H2 and H3 at 2.400 and 2.4835 GHz at
       every corner. The trap is centred on 3 x 2.4417 GHz with its Q stated at 3f0 from its
       geometry. Three attempts at the second section are recorded in
       ``doc/failures/third_harmonic.rst``.
     - The row ``harmonics`` in the psat runs at both band edges and every corner: met at seven
       of eight points (-33.0 dBm or lower), missed at fast_cold and 2.400 GHz with H3 at
       -28.70 dBm, where the bcs capacitors detune the notch most. Three attempts are recorded
       (one Q 8 trap, -23.6 dBm; with drain traps, -30.8 dBm but Psat 15.89 dBm at slow_hot;
       the larger trap, -28.7 dBm), and the row stands in ``signoff/pending`` with that figure.
       The before and after figures are in the note.
   * - 2
     - Below about 1 V of drain supply the stage is current-limited and the bias drops out.
     - serious
     - The control range runs from 1.05 V, where VB is within 10 % of its 1.5 V value at every
       corner, to 1.65 V. Lower power comes from the drive.
     - ``pc_bias`` at every corner: at most 7.12 % (slow_hot). VB is 10 % off at 1.01 V at
       slow_hot and 0.84 to 0.93 V at the others (bias runs in 10 mV steps, named in the
       datasheet). ``pc_agreement`` at 1.05 and 1.2 V at typ and slow_hot: at most 0.084 dB. ``pc_pae`` at 1.2 V:
       28.57 %. All met.
   * - 3
     - A switch from the node between the devices to VSS turns the hv device on, and pulling the
       cascode gate towards VDD slows turn-on past 1 us.
     - serious
     - A 0.3 x 10 um ``sg13_hv_pmos`` from each node between the devices to VSS, its well on
       the node and its gate at VB through 50 kohm, sinks 40 to 155 nA while VB is low and
       lets go once the bias runs. It is drawn in ``pa_cell``.
     - ``enable_stress`` at every corner with the supplies at their maximum: at most 1.173 V
       (slow_hot), met; without the hold-down the EN edge took the node to 1.203 V at
       fast_cold (``doc/enable.rst``). ``off_current`` 0.601 uA at typ and ``off_current_hot``
       31.3 uA at fast process and 125 C, met. Turn-on to 0.2 dB is 73 to 126 ns.
       ``signoff/pa_core.toml`` signs off with the hold-down drawn (symmetry 0.139 %), and the
       equivalence run of ``make extract`` holds.
   * - 4
     - A hold-down driven from EN in the VDD domain is never asserted when VDD_PA rises before
       VDD with EN tied to VDD.
     - medium
     - The sink takes its current from the node itself, so it needs neither VDD nor EN and is on
       whenever VB is low.
     - The enable bench's two supply-order records (VDD and EN rising together from 0 V over 1 us
       and over 10 ns, VDD_PA up), part of ``enable_stress`` at every corner. Without the
       hold-down they peaked at 1.12 to 1.18 V, so in these runs the EN edge under drive, not the
       supply order, was the case over 1.2 V.
   * - 5
     - The trap's loss set from a Q at 2.4 GHz, like the windings', would make the notch look
       about 10 dB deeper than a Q stated at 3f0.
     - minor
     - The trap's resistance is its inductor's reactance at 3 x 2.4417 GHz over a Q of 16, with
       the basis beside it in ``circuit/pa_xfmr.spice`` (one TopMetal2 turn, skin depth and
       edge crowding give Q 24, and we take 16).
     - The harmonic row in every psat run (row 1).
   * - 6
     - The hv model divides its pre-layout fringe by the finger count, so writing the hv devices
       as single fingers would add about 0.32 pF on each drain and source.
     - minor
     - The hv devices stay in their drawn 100 um units. The lv devices are written as single
       fingers counted by ``m``.
     - The README's table of schematic against extraction: 20.74 dB, 18.87 dBm and 30.30 %
       against 21.63 dB, 18.84 dBm and 33.29 % at typ (commit eecb0a6). A scratch run with the
       cascode as 300 single fingers gave 20.10 dB and 18.39 dBm, as the finding expects.
   * - 7
     - The node between the devices settles on nanoamps over milliseconds, so an EN-low
       transient must start from the EN-low operating point.
     - minor
     - Each EN-low record of the enable and off-current benches starts from its own operating
       point with EN low.
     - ``bench/enable.sp`` and ``bench/off_current.sp``, in ``enable_stress``, ``off_current``
       and ``off_current_hot``.

The reviewer's checks of the trap's equivalent capacitance at f0 (9/8 of its own) and of the
notch width held. The trap's cost was larger than the 0.1 dB the review expected, because the
larger capacitor of the third attempt raised the Q of the output L-section: 0.15 to 0.22 dB of
Psat at slow_hot in the sign-off run. The plan's estimate that the sink would take the node 0.15
to 0.2 V lower did not hold within the 1 uA budget: it moved 70 mV at fast_cold and 15 mV at
slow_hot, enough for the row.
