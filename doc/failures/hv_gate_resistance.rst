Cascode gate resistance counted once per instance
=================================================

With the second-cut sizes (0.6 mm lv under 3 mm hv per side) and the cascode written as one
``sg13_hv_nmos`` instance of ``w=3000u ng=300``, an ideal 0.8 V gate drive gave only 11.6 dBm
at typ. The drain current lagged the gate by about 100 ps. Drawn as one instance, the hv device
reached 48 mA 150 ps after a gate step, where its DC curve gives 155 mA.

Cause. The kit's hv model adds a gate resistance of ``rgo`` = 35 ohm to every instance, however
many fingers it has (the lv model adds none outside ``rfmode``). One 300-finger instance therefore
puts 35 ohm in front of about 6 pF of gate capacitance, a time constant near 200 ps, and the
cascode cannot turn on within a 417 ps cycle. A drawn device is an array of PCells, each with its
own gate contacts, so the real resistance is far lower. The first cut had the same trap (one
instance of ``w=1200u ng=120``), which is most of what ``cascode_knee.rst`` records.

Fix. The cascode is written as 30 units of ``w=100u ng=10`` with ``m=30``, the unit that the
layout draws. ``m`` divides the resistance as parallel instances do: the step response split into
10 instances, 50 instances and ``m=30`` all reached 152 to 155 mA within 150 ps. With the same
drive, 3 mm of hv then gave 18.9 dBm at typ. The charge sweep in ``make gmid`` draws the hv device
as single fingers for the same reason, because at 1 MHz the per-instance resistance turns the
middle-node capacitance negative.
