Driver tail starved at 1.08 V
=============================

The first resized driver had a 120 um pair, a tail of 110 units of the VBN device and 85 ohm
loads, with VBIN from the old replica (0.9 V). It took the expected current in a bench with an
ideal tail and VBIN, but in the whole circuit the gates swung only 0.45 V at slow_hot and Psat
there was 14.0 dBm.

Cause. The pair needs about 0.67 V of VGS at 5 mA per side at 120 um, so with VBIN at 0.73 V the
tail node sat at 0.06 V, the tail was deep in triode and carried 10 mA instead of 14 mA. Raising
VBIN does not help: under full drive the conducting device's source rises with its gate, and with
a resistive pull-up on 1.08 V its drain cannot go below that source, so the output swing clips.

Fix. A 240 um pair (lower VGS at the same current), 230 tail units, and VBIN from the replica
diode alone (0.60 V at typ, about one VGS of the pair's quiescent point). The tail idles partly
in triode but saturates under drive, when the conducting side's source rises. The gates now swing
0.55 V at slow_hot and 0.59 V at typ. Under drive at typ the VDD supply takes 17.3 mW, of which
the bias takes 0.7 mW, so the driver takes 16.6 mW.
