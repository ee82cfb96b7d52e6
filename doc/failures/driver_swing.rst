Driver swing too small for the power cells
==========================================

The first driver had a 34 mA tail and two 59 ohm units per side (30 ohm). Its output
saturated at 0.42 V peak per side whatever the drive, and the gates of the power cells saw
less than 0.4 V.

Cause. The load of the driver is the gate capacitance of four power devices through their
coupling capacitors, about 4 pF per side once the cells grew to 1.2 mm. At 2.4 GHz that
capacitance, not the resistor, sets the load impedance, and a switched tail into it gives
a fundamental of only 0.64 I_tail |Z|. The swing cannot be raised by a larger resistor
either, because the DC drop across it comes out of the headroom of a 1.08 V supply.

Fix. Three units per side (19.6 ohm, pole near 1.9 GHz) and a 60 mA tail (560 units of the
bias device), with a 600 um pair. The output now swings 0.40 V peak per side at typ, at a
common mode of 0.60 V. The driver takes 74 mW, which is the second largest term in the PAE.
