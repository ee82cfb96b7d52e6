Third harmonic at RFOUT
=======================

A 2.4 GHz transmitter's spurious emissions above 1 GHz must stay at or under -30 dBm (ETSI
EN 300 328, transmitter unwanted emissions in the spurious domain). The project's row
``harmonics`` holds H2 and H3 at RFOUT there, at Psat, at 2.400 and 2.4835 GHz and every
corner's own supplies. We aimed at -35 dBm.

What was seen
-------------

The network before the trap ended in a 0.80 pF shunt capacitor at RFOUT, 28 ohm at 7.2 GHz
against the 50 ohm load, so it filtered little. The push-pull cells cancel H2 (about -41 dBm at
fast_cold), and H3 is what is left. Psat runs of the circuits of commit d433927
(``signoff sim signoff/jabex.toml psat --corner C --at f0=F --at vdd=.. --at vdd_pa=..``):

.. list-table::
   :header-rows: 1

   * - Corner and supplies
     - f0 (GHz)
     - Pout (dBm)
     - H3 (dBm)
   * - fast_cold, 1.32 and 1.65 V (its own)
     - 2.400 / 2.4417 / 2.4835
     - 20.31 / 20.21 / 20.06
     - -8.47 / -8.62 / -8.95
   * - typ, 1.2 and 1.5 V (its own)
     - 2.400
     - 18.96
     - -10.86
   * - typ, 1.32 and 1.65 V
     - 2.400 / 2.4835
     -
     - -9.67 / -10.19
   * - slow_hot, 1.32 and 1.65 V
     - 2.400 / 2.4835
     -
     - -13.39 / -13.98
   * - slow_cold, 1.32 and 1.65 V
     - 2.400 / 2.4835
     -
     - -10.37 / -10.88

fast_cold at 2.400 GHz is the hardest case twice over. It gives the most power, and its MIM
capacitors are 10 % under typical (``cap_bcs``), which moves any L-C notch up by about 5 %, away
from 3 x 2.400 GHz. The limit needs about 22 dB there.

Attempts
--------

Each attempt ran the psat deck on a scratch copy of the circuits of commit d433927 with the
network changed, at fast_cold and 2.400 GHz (supplies 1.32 and 1.65 V) for H3, and at slow_hot
and 2.4835 GHz (its own supplies) for Psat and PAE, the tightest point of psat_band and pae_band
(16.41 dBm and 24.60 % before).

1. The shunt capacitor becomes a series L-C to VSS with the same capacitance at f0, 0.71 pF
   and 0.665 nH resonant at 3 x 2.4417 GHz, Q 8 at 3f0. H3 -23.58 dBm at fast_cold, Pout
   20.26 dBm. slow_hot 16.24 dBm and 23.43 %. Short by 6.4 dB.
2. Attempt 1 with a second section at each drain, 1.74 pF with 0.274 nH to VSS resonant at
   3f0, Q 8. H3 -30.76 dBm, but slow_hot fell to 15.89 dBm and 21.17 %, so psat_band and
   pae_band failed. With the drain traps at Q 12, -31.31 dBm and 15.92 dBm with 21.47 %. The
   drains then lose the third-harmonic voltage that flattens their waveform, and the stage
   reaches its knee at a lower fundamental swing.
3. One trap with a larger capacitor, 1.07 pF and 0.443 nH (1.2 pF at f0), Q 16 from the
   inductor's geometry (see ``circuit/pa_xfmr.spice``), with the primary capacitors
   (1.55 pF) and the series capacitor (2.0 pF) retuned to keep each primary's load at typ. At
   a given MIM error the trap's reactance scales with its inductance, so the larger capacitor
   keeps the detuned notch deeper. H3 -28.33 dBm, Pout 20.32 dBm. slow_hot 16.15 dBm and
   22.70 %.

Attempt 3 with the primary and series capacitors retuned instead for the load at slow_hot's
wcs capacitors and 2.4835 GHz (1.49 pF and 1.86 pF) is the network now: H3 -28.67 dBm at
fast_cold and 2.400 GHz, Pout 20.16 dBm, PAE 36.2 %. slow_hot at 2.4835 GHz gives 16.20 dBm,
23.38 % and H3 -36.23 dBm. The same trap at the old capacitance (0.71 pF, Q 16, retuned at
typ) gave -25.01 dBm with 16.31 dBm and 24.01 % at slow_hot.

Linear runs of the network alone (the four drains driven by current sources, with the cells'
2 pF each, 3f0 at RFOUT against the 0.80 pF network, with every variant retuned to the same
load) ruled out the other second sections. A parallel L-C blocking 3f0 in series with the
output gains 4 to 8 dB at bcs, but above its resonance, with the wcs capacitors at 2.4835 GHz,
it cancels the secondaries' leakage and loses 4 dB there, and it costs 0.1 to 0.2 dB more of
network efficiency. A second trap at the secondaries' output (before the series capacitor) does
the same at wcs and costs 0.3 dB. Larger single traps (1.3 to 2 pF) gain under 2 dB more for 0.1
to 0.8 dB of network efficiency.

Where it stands
---------------

The row ``harmonics`` misses at fast_cold and 2.400 GHz by 1.3 dB after three recorded
attempts, and stays in ``signoff/pending`` with its best figure. Every other corner and the upper
band edge meet it (figures below). A higher inductor Q does little at fast_cold, because there
the detuning and not the loss sets the notch's depth. Meeting the row there without costing
Psat at slow_hot would need a trap capacitor that does not follow the MIM corners.

After the trap, from the sign-off run of commit 4120194 (``signoff run signoff/jabex.toml``), at
each corner's own supplies:

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (GHz)
     - Pout (dBm)
     - H2 (dBm)
     - H3 (dBm)
   * - typ
     - 2.400 / 2.4835
     - 18.83 / 18.69
     - -46.7 / -46.9
     - -36.2 / -35.7
   * - slow_hot
     - 2.400 / 2.4835
     - 16.31 / 16.19
     - -56.0 / -57.5
     - -39.8 / -36.3
   * - fast_cold
     - 2.400 / 2.4835
     - 20.15 / 19.86
     - -42.4 / -42.1
     - -28.7 / -33.0
   * - slow_cold
     - 2.400 / 2.4835
     - 17.48 / 17.41
     - -52.3 / -53.5
     - -36.9 / -33.1

The trap cost 0.15 dB of Psat at slow_hot and 2.400 GHz (16.46 to 16.31 dBm) and 0.22 dB at
2.4835 GHz (16.41 to 16.19 dBm), and PAE there fell from 24.60 to 23.32 %.
