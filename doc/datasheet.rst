Jabex 2.4 GHz power amplifier for IHP SG13G2
=============================================

Jabex is a transmit power amplifier IP for 2.4 GHz on IHP SG13G2. It delivers at least 16 dBm
saturated into a single-ended 50 ohm load from a 1.35 to 1.65 V drain supply, with a 100 ohm
differential input, and holds its figures from -40 to 125 C.

A resistive-load differential driver on ``sg13_lv_nmos`` feeds two cascode push-pull power
cells through a resonant interstage at each cell's gates. The cells are class AB, with
``sg13_lv_nmos`` common-source devices under ``sg13_hv_nmos`` cascodes, and a distributed
active transformer combines them. Each cell drives the primary of its own 1:1 transformer, the
two secondaries are in series into the load, and the drain supply enters at the centre taps.
Resistors between the twin drains of the two cells keep the cells balanced. A constant-gm bias
with start-up sets every operating point, and EN turns it off.

Features:

- 18.8 dBm saturated output and 33 % PAE at the typical corner, at least 16 dBm and 22 % at
  every corner
- at least 16.2 dBm, 23.3 % PAE and 19.2 dB small-signal gain at every corner from 2.400 to
  2.4835 GHz, and H2 under -61 dBc with ideal supplies and ground
- a third-harmonic trap at RFOUT: H2 and H3 at or under -33 dBm with ideal supplies and ground,
  at every corner and band edge, except H3 at fast_cold and 2.400 GHz (-28.7 dBm)
- 21.6 dB small-signal gain at the typical corner, mu above 1 from 0.1 to 10 GHz at every corner
- output power set by VDD_PA from 1.05 to 1.65 V (14.0 to 19.5 dBm at typ), and by the drive
  under that
- differential input, single-ended output, with the combiner as the balun
- AC-coupled input and DC-blocked output
- enable with bias settling in well under 2 us, RF output settled 73 to 126 ns after EN, 0.6 uA
  with EN low at typ

Electrical characteristics
--------------------------

The table gives the least, typical and greatest value of each characteristic over the four
corners below, and over the supply points, mismatch samples, band points and load phases where a
row has them. Rows under drive that name no frequency are at 2.400 GHz. For a row over the band,
Typ is the typical corner at the band centre (2.4417 GHz), and rows with several other points at
the typical corner leave Typ empty. Rows marked "extracted core" are transistor-level simulations
of the whole amplifier, in which the drawn ``pa_cell``, ``pa_driver`` and ``pa_bias`` come from
their layout extraction with the strap resistance of the layout, and the interstage inductors and
the transformers from their schematics. The drawn cells' netlist is Magic's extraction
with its identical fingers merged by ``m``, which ``make extract`` shows equal to Magic's own
netlist. Rows marked "model" come from the behavioural model described below.

The generated tables and the curves of this datasheet are made by ``doc/datasheet.py``
(``make datasheet``) from a plain ``signoff run`` of ``signoff/jabex.toml`` (at commit e6292fc for these figures), not from a release
run. Every row of the specification passes in it. The project's own row ``harmonics`` is missed at
one point and listed in ``signoff/pending`` (see the band below), and so is one planted-fault
entry (``swapped_secondary``). The 35 % PAE stretch goal is missed. The first line of each generated table and the footer of each plot name the run that
made them.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 36

   * - Corner
     - Process
     - VDD
     - VDD_PA
     - Temp.
     - Passives
   * - typ
     - tt
     - 1.2 V
     - 1.5 V
     - 27 C
     - typical
   * - slow_hot
     - ss
     - 1.08 V
     - 1.35 V
     - 125 C
     - wcs (resistors, capacitors)
   * - fast_cold
     - ff
     - 1.32 V
     - 1.65 V
     - -40 C
     - bcs
   * - slow_cold
     - ss
     - 1.08 V
     - 1.35 V
     - -40 C
     - wcs

.. include:: datasheet_table.rst

Output noise is a small-signal ``.noise`` estimate, because ngspice has no periodic noise
analysis. The PAE counts the available input power and the DC power of VDD_PA, VDD and the
bias.

Band
----

Jabex is meant for the 2.4 GHz ISM band, 2.400 to 2.4835 GHz. At every corner the psat deck runs
at both band edges and at the centre (2.4417 GHz) with the same 5 dBm available drive and 50 ohm
load as at 2.400 GHz, and its post script also reads the second and third harmonic at RFOUT. The
sparam bench sweeps the gain from 2.3 to 2.6 GHz in 2.5 MHz steps. Psat and PAE fall slightly
towards the upper edge, most at fast_cold.

H2 is low, as expected of push-pull cells, whose even harmonics are in common mode at the drains.
H3 is filtered by a trap at RFOUT, a 1.07 pF MIM capacitor with a 0.443 nH inductor to VSS,
series-resonant at 3 x 2.4417 GHz, which is also the shunt arm of the output match at f0. The
inductor is taken to be a one-turn TopMetal2 loop with a Q of 16 at 7.3 GHz, outside the drawn
core like the transformers. H2 and H3 stay at or under -30 dBm, the spurious limit of a 2.4 GHz
transmitter above 1 GHz (ETSI EN 300 328), at every corner and band edge but one: at fast_cold
and 2.400 GHz H3 is -28.7 dBm, because the fast corner's MIM capacitors, 10 % under typical,
move the notch about 5 % above 3 x 2.400 GHz. These figures hold with ideal supplies and with VSS
at the load's ground. RFOUT returns through VSS, which the cells and the driver share, so an
impedance in the VSS, VDD or VDD_PA connection raises H2 at RFOUT, and an integration must be
simulated with its own package and ground. A radio that must meet the limit at fast_cold and
2.400 GHz with margin needs about 2 dB of filtering at 7.2 GHz on the board.

The even-mode bench kicks the drains of both cells in common mode under 5 dBm drive and compares
the common-mode fundamental at the drains 10 ns after the kick with the one just after it. A small
ratio means that the mode which the two cells share dies out instead of building up. It is run at
both band edges.

.. include:: datasheet_band.rst

.. figure:: datasheet_band.png

   Small-signal gain from 2.3 to 2.6 GHz with the band shaded, from the sparam bench, and H2
   (solid) and H3 (dashed) at Psat at the band edges and centre, from the psat deck, at the four
   corners on the extracted core. Made by ``doc/datasheet.py`` from the signoff run that the
   footer of the plot names.

The ruggedness bench drives the amplifier at 5 dBm into a 3:1 load, a reflection of 0.5 at eight
phases from 0 to 315 degrees, at each of the three frequencies. It runs at fast_cold with both
supplies at their maximum (VDD 1.32 V, VDD_PA 1.65 V), where the drains swing furthest. The
bench builds the load from an ideal R, L and C that give the reflection at the fundamental, so
the harmonics see another load. Pout is the power delivered into that load. The largest line that
is not a harmonic lies two bins (about 0.2 GHz) below the carrier in all 24 cases, so we read it
as the skirt of the carrier in the 24-period record rather than as an oscillation.

.. include:: datasheet_ruggedness.rst

Model
-----

The behavioural model (``model/``, run as the ``model`` bench of ``signoff/jabex.toml``) splits
the amplifier at the transformer primaries. The driver and both cells form one nonlinear block,
simulated at the corner with a staircase of ten drive levels from -15 to 8 dBm available, each
held for 7 periods and measured over its last 2, into the network itself, so that the block
sees the network's input impedance at the fundamental and at every harmonic. From this run the
model takes the fundamental of each drain voltage (AM-AM and AM-PM at the primaries) and the DC
power of the supplies. The network is a linear multi-port from its own ac run, one drain driven
at a time with the load in place, which carries the drain voltages to the load and gives the
network's efficiency. The noise floor comes from ``.noise`` at the output, and under drive the
amplifier's share is scaled with the large-signal gain (an upper estimate). Between drive levels
every curve is a shape-preserving cubic.

At each corner the same command runs the whole-circuit psat deck and prints the difference of
the two Psat figures. At the typical corner it repeats the block runs at -40 and 125 C (typical
process, VDD_PA 1.5 V) for the spread row. A second command of the same script (``control``)
repeats them over the drain supply at typ and slow_hot for the supply curves below.

.. include:: datasheet_model.rst

Curves
------

.. figure:: datasheet_drive.png

   Output power and PAE against available input power at the four corners, from the model's
   drive sweep. The dotted line is the 5 dBm drive at which Psat is specified. Made by
   ``doc/datasheet.py`` from the signoff run that the footer of the plot names.

.. figure:: datasheet_gain.png

   Small-signal gain (differential input to single-ended output) from 1 to 4 GHz, and the lesser
   of mu and mu' from 0.1 to 10 GHz, at the four corners, from the sparam bench on the extracted
   core. Made by ``doc/datasheet.py`` from the signoff run that the footer of the plot names.

.. figure:: datasheet_supply.png

   Psat and PAE at 5 dBm drive against VDD_PA at the typical process and 27 C. The lines are
   the model, the crosses the whole-circuit psat runs of the same signoff run at 1.5 V and at
   1.65 V (the pdc row's point with VDD at 1.2 V). Made by ``doc/datasheet.py`` from the
   signoff run that the footer of the plot names.

Power control
-------------

A radio sets its output power per packet. Jabex's saturated stage follows its drain supply, so
the usual control is VDD_PA from the SoC's DC-DC converter, and the range below the specified
1.35 V is the control range. It runs from 1.05 to 1.65 V at every corner. Output power under the
lowest supply comes from the drive.

The cascode gates and the VB replica in ``pa_bias`` both take VDD_PA, so the replica follows the
cells' stacks as the supply falls. Near 1 V the replica's lv device is pushed towards triode, and
VB must rise to carry the replica's current. The cells' common-source devices follow VB, so their
current rises as well, and the lv gates swing from a higher point. The bottom of the range is the
lowest supply at which VB stays within 10 % of its value at 1.5 V at every corner. That is
1.01 V at slow_hot, and the range stops at 1.05 V. It is set once, as ``vdd_pa_low`` in
``bench/bias.sp``, which the bias bench, the model and this datasheet read.

.. list-table:: The control range at each corner, own VDD and temperature, 5 dBm available drive at 2.400 GHz
   :header-rows: 1

   * - Corner
     - VB at 1.5 V
     - VB at 1.05 V
     - VDD_PA at which VB is 10 % off
     - Psat at 1.05 V
     - PAE at 1.05 V
     - VB plus gate swing at 1.05 V
   * - typ
     - 0.596 V
     - 0.621 V (+4.2 %)
     - 0.92 V
     - 14.02 dBm
     - 21.4 %
     - 1.12 V
   * - slow_hot
     - 0.633 V
     - 0.678 V (+7.1 %)
     - 1.01 V
     - 11.20 dBm
     - 11.6 %
     - 1.10 V
   * - fast_cold
     - 0.564 V
     - 0.581 V (+2.9 %)
     - 0.84 V
     - 15.52 dBm
     - 27.3 %
     - 1.14 V
   * - slow_cold
     - 0.643 V
     - 0.666 V (+3.6 %)
     - 0.93 V
     - 11.71 dBm
     - 14.5 %
     - 1.14 V

VB at 1.5 and 1.05 V comes from the bias bench of the sign-off run that the generated tables
name (the ``pc_bias`` row). The supply at which VB is 10 % off comes from the same bench run in
10 mV steps of VDD_PA (``signoff sim signoff/jabex.toml bias --corner CORNER --at vdd_pa=...``, at
commits eecb0a6 for slow_hot and c8bd210 for the others), and the figures at 1.05 V from the psat
deck at that supply (``signoff sim signoff/jabex.toml psat --corner CORNER --at f0=2.4e9 --at
vdd=VDD --at vdd_pa=1.05``, at commit c8bd210). The last column, VB plus the fundamental of the
gate swing, estimates the lv gate's peak under drive, under the thin oxide's 1.2 V. Note that
the output at the bottom of the range depends on the corner far more than at 1.5 V (4.3 dB from
slow_hot to fast_cold), because the hv device's gate drive there is small and follows its
threshold.

The ``control`` bench repeats the model's block runs at 1.05, 1.2, 1.35, 1.5 and 1.65 V at typ
and slow_hot, each at the corner's own temperature, and runs the whole-circuit psat deck at 1.05
and 1.2 V. The ``pc_agreement`` row holds the model within 0.5 dB of those points at both
corners, and ``pc_pae`` holds the PAE at 1.2 V and typ at 20 % or more.

.. figure:: datasheet_power_control.png

   Psat and PAE at 5 dBm drive against VDD_PA at typ (27 C) and slow_hot (125 C). The lines are
   the model, the crosses the whole-circuit psat runs of the same signoff run, the shaded band the
   specified supply range, and the dotted line the bottom of the control range. Made by
   ``doc/datasheet.py`` from the signoff run that the footer of the plot names.

For a wanted output power at typ, the table gives the VDD_PA at 5 dBm drive, or, for levels
under the Psat of the lowest supply, the available drive at that supply. Both are read from the
model's curves. The drive staircase starts at -15 dBm, so a level that needs less drive is
extrapolated with the gain at -15 dBm, as the table says.

.. include:: datasheet_power_control.rst

Enable
------

EN is a CMOS input on VDD. With EN low the bias pulls VB, VBN and VBIN to VSS, so the driver and
both devices of each cascode stack are off. The node between the devices of a stack (the lv
device's drain) would then float up on leakage to about 1.17 V at the top of both supplies, and
the rising bias would kick it past the lv device's 1.2 V at turn-on. Each such node has a
0.3 x 10 um hv pmos to VSS whose gate follows VB through 50 kohm. It sinks 40 to 155 nA while VB is
low and lets go once the bias runs. It draws its current from the node itself, so it needs
neither VDD nor EN and holds in any order of the supplies.

The enable bench drives 5 dBm with EN low, raises EN at 10 ns and runs to 260 ns. It also brings
VDD and EN up together from 0 V with VDD_PA already up, over 1 us and over 10 ns. Turn-on is the
time from the EN edge until the output's fundamental, period by period, stays within 0.2 dB of
its final value. The gain with EN low is the isolation from the input to RFOUT at 2.400 GHz, and
the lv drain columns give the node's highest value with EN low and over all three records.

.. include:: datasheet_enable.rst

The rows bound the current with EN low at typ and at fast process and 125 C. At the other
corners, with the supplies at their maximum, it is 2.005 uA at slow_hot, 0.593 uA at fast_cold
and 0.171 uA at slow_cold (``signoff sim signoff/jabex.toml off_current --corner CORNER --at
vdd=1.32 --at vdd_pa=1.65`` at commit c8bd210). The four sinks take about 0.44 uA of the 0.60 uA
at typ.

Layout
------

The drawn core is one power cell, the driver and the bias. The cell and the driver are symmetric
about their vertical axes, the two common-source halves of the cell are interleaved, and the
drains leave on TopMetal2 at the top edge towards the transformer. In the bias the constant-gm
pair and the large PMOS mirrors are in common centroid, and the reference string is a row of
``rppd`` units with a dummy at each end. ``make lef`` writes a LEF abstract of each cell (CLASS
BLOCK, pins on their own metal, obstructions over the rest).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Picture
   * - pa_cell
     - 407 x 320 um
     - .. image:: pa_cell_layout.png
          :width: 320px
   * - pa_driver
     - 200 x 156 um
     - .. image:: pa_driver_layout.png
          :width: 200px
   * - pa_bias
     - 162 x 115 um
     - .. image:: pa_bias_layout.png
          :width: 160px

The pictures are drawn by ``layout/pa_png.py`` from the GDS that ``make layout`` writes,
and ``make datasheet`` redraws them with the curves. The hold-down of each stack (an hv pmos and
its gate resistor) sits beside the coupling capacitor, on the left for one half and mirrored on
the right for the other.

Limitations
-----------

The transformers and the interstage inductors are ideal inductors with series loss, coupled with k
= 0.6 and Q = 8, because the kit has no inductor model. They and the top-level wiring are
schematics with estimated wire loads, and only the cell, the driver and the bias are drawn. The
interstage inductors carry an estimate of a spiral's self-capacitance, and their Q is held at 8 at
every temperature. PAE at the typical corner is about 33 %, under the 35 % stretch goal. The third
harmonic is -28.7 dBm at fast_cold and 2.400 GHz, over the -30 dBm spurious limit, and the
harmonic trap's inductor is an estimate of a one-turn TopMetal2 loop that is not drawn. The
control range of VDD_PA is covered by the model at typ and slow_hot and by the transistors at 1.05
and 1.2 V at typ and at 1.05 V at each corner. The enable runs have the supplies at their maximum,
and the supply-order runs have no drive. Only the band rows, the band figure and the ruggedness
tables cover 2.400 to 2.4835 GHz, and the model, the drive and supply curves, the DC power and the
mismatch samples are at 2.400 GHz alone. The harmonics are known at Psat drive only, and a
mismatched load only at fast_cold with the supplies at their maximum. Every run has ideal supplies
and ground at the pins.
