Halves and cells parting under mismatch
=======================================

The first sign-off run on the drawn core's faithful extraction, with the retuned interstage (5.4 nH,
0.44 pF) and 24 core currents for VB, met every row at the four nominal corners, 18.99 dBm at typ,
but the mismatch row did not hold. Of the 10 fixed-seed samples at typ, 8 gave 16.19 to 17.63 dBm
at 19.3 to 26.1 % PAE, and 2 did not settle: their output still moved by 0.71 and 0.83 dB between
the last two windows of the 30 ns run, so the psat script refused them.

What the waveforms showed. In sample 1 the drains' common-mode fundamental was 0.05 to 0.08 V at
10 ns, grew to 1.08 and 1.25 V at 20 ns and stayed near 1.2 V, while each cell's differential
fundamental fell from 2.82 to about 2.1 V. The common mode at 2.4 GHz was in antiphase between the
two cells (the difference of the cells' common modes was 1.77 V against 0.80 V in one cell), and
the gates' common mode followed at 0.3 V. In scratch runs at typical process with both supplies at
their minimum, where the same parting showed, damping the drains' common mode alone (a resistor
from the midpoint of split tuning capacitors) left the cells' differential swings drifting apart
(2.42 against 2.85 V), and damping or shorting the gates' common mode at the tank's centre tap
changed nothing.

Cause. Both modes are differences between the two cells: in one the cells' common modes are
opposed, in the other their differential swings are. The series secondaries carry no current for
either, so the load does not damp them, and each sees only the Q of the windings. A perfectly
symmetric simulation never starts them, which is why the nominal corners showed nothing. Device
mismatch seeds them, and the switching devices pump them at the drive frequency. The retune raised
the pumping with the gain: the first drawn core's circuit on the same extraction (9 nH tank,
0.30 pF, 14 core currents), at 15.53 dBm and 13.8 dB of gain at typ, did not part in scratch runs
of three mismatch seeds (``parting_pct`` 0.61 to 0.70 %).

Fix. Two 50 ohm ``rppd`` resistors in ``pa_xfmr`` join each drain to its twin in the other cell
(P1P to P2P, P1N to P2N). Balanced cells put no current through them, at the fundamental or any even
harmonic, so the wanted mode and the drains' even-harmonic impedance are untouched, but both
difference modes see them. With them, the 10 samples at typ give 18.91 to 19.05 dBm against 18.99
nominal, the drains' common mode stays at a few millivolts, and the resistors take about 0.01 mW.
Without them, none of gain, mu or the network bench changes, because none of those runs puts a
difference between the cells.

The psat bench now prints ``parting_pct``, the larger of each cell's drains' common-mode
fundamental against its differential one and the difference between the cells' differential
swings against their mean, and ``isolation_mw``, the power in the two resistors. The project's row
``parting`` holds ``parting_pct`` at 5 % or less in every mismatch sample at typ.

The common mode that both cells share in phase is not damped by these resistors. It is the mode
seen growing at the upper band edge, and it is left to the band work.
