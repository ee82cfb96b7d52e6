Cascode stack too slow at 2.4 GHz
=================================

The first cell followed the plan: 600 um lv under 2.4 mm and then 3.6 mm of hv per side,
sized for a triode on-resistance under 3.5 ohm at 50 mV. With the plan's network and
driver it gave 9.2 to 10.6 dBm at typ.

Cause. The triode table describes the stack at a few tens of millivolts. At the current
peak the hv device sits at 0.3 to 0.6 V with 0.8 V of overdrive and is velocity-saturated,
so 1.2 mm carries only about 80 mA even at DC. A wider hv device does not help at 2.4 GHz:
its source node (the lv drain) rises to VDD_PA less a threshold whenever the lv device is
off, and the lv device must discharge several picofarads from there every cycle before the
cascode conducts. With an ideal drive and a tuned load, 1.8 mm and 2.4 mm of hv gave 0.5 to 1.4
dB less than 1.2 mm, and 600 um gave less again.

Fix. 1.2 mm of hv and 1.2 mm of lv per side, VB raised so that the cells run close to class
A (the lv device then keeps the source node low), and a network retuned in large-signal
runs for about 100 ohm differential at each primary. Psat at typ went to 16.2 dBm. PAE is
15 % at typ, and the slow corners stay short (9.6 dBm at slow_hot), because the hv device
with its gate at 1.35 V runs out of current there. These rows are pending.

Later finding. Most of the delay that this note blames on the source-node capacitance came from
the kit's hv gate resistance, which the model counts once per instance (``hv_gate_resistance.rst``).
With the cascode split into the units that the layout draws, 3 mm of hv is fast enough at 2.4 GHz.
