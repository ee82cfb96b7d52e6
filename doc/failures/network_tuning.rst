Combiner tuned for the wrong load
=================================

The first network was designed on paper for 48 ohm at each primary with the cells' drain
capacitance estimated. In an AC run with the real cells it presented 35 + j11 ohm, and the
power cells saw a mostly reactive, low load.

Cause. The drain capacitance of the cascode, with its Miller and junction parts, was larger
than the estimate, and the best load of the cells in saturation is not the small-signal
optimum. The cells gave their most power at about 100 ohm differential, not 48 ohm.

Fix. The inductances and capacitors were tuned in transient runs of the whole circuit at
typ for the most output power: 2.4 nH windings, 1.1 pF from each drain to VSS, 0.89 pF in
series at the output and no shunt capacitor. The primary capacitors go to VSS rather than
across the primary, so they also load the even-harmonic common mode at the drains.
