* pa_xfmr: two 1:1 transformers with their secondaries in series to the load
* The kit has no inductor model, so every winding is an ideal L with its loss as a series R
* that gives Q = 8 at 2.4 GHz. k = 0.6 couples the whole primary to its secondary. Each primary
* is split at its centre tap into two halves coupled by kc. The halves are sized so that the
* whole primary keeps its inductance, Q and k for any kc, and each couples to the secondary with
* k sqrt((1 + kc)/2). kc moves only the common mode: each half then presents lh (1 - kc) to
* the drains' common mode.

.subckt pa_xfmr P1P P1N P2P P2N VDD_PA OUT VSS
* 1.6 nH is 24 ohm at 2.4 GHz. Tuned, the primary would present about 2.25 times that (52 ohm)
* at the network's efficiency limit. We load it a little lighter, about 64 ohm, for PAE at slow_hot.
.param lp=1.6n ls=1.6n qw=8 f0=2.4g kw=0.6 kc=0
.param lh={lp/(2*(1+kc))} rh={6.2831853*f0*lp/(2*qw)} rs={6.2831853*f0*ls/qw} kh={kw*sqrt((1+kc)/2)}

* T1, primary halves and secondary
L1a P1P t1a {lh}
R1a t1a VDD_PA {rh}
L1b VDD_PA t1b {lh}
R1b t1b P1N {rh}
L1s VSS t1s {ls}
R1s t1s mid {rs}
K1a L1a L1s {kh}
K1b L1b L1s {kh}
K1c L1a L1b {kc}

* T2, secondary stacked on T1
L2a P2P t2a {lh}
R2a t2a VDD_PA {rh}
L2b VDD_PA t2b {lh}
R2b t2b P2N {rh}
L2s mid t2s {ls}
R2s t2s sec {rs}
K2a L2a L2s {kh}
K2b L2b L2s {kh}
K2c L2a L2b {kc}

* primary tuning, 1.49 pF per drain
* The capacitors go from each drain to VSS rather than across the primary, so they also set the
* common-mode (second harmonic) impedance at the drains. The cell's own drain adds about 2 pF,
* and together they make the primary real at 2.4 GHz.
XCp1a P1P VSS cap_cmim w=31.5u l=31.5u
XCp1b P1N VSS cap_cmim w=31.5u l=31.5u
XCp2a P2P VSS cap_cmim w=31.5u l=31.5u
XCp2b P2N VSS cap_cmim w=31.5u l=31.5u

* isolation between the two cells, 50 ohm from each drain to its twin in the other cell
* Balanced cells put no current through them, at the fundamental or any even harmonic. They
* damp only what differs between the cells, which the series secondaries do not load: with
* device mismatch the drains' common mode grew in antiphase between the cells, and the two
* differential swings drifted apart, so the halves parted at 2.4 GHz.
XRisop P1P P2P VSS rppd w=10u l=1.65u
XRison P1N P2N VSS rppd w=10u l=1.65u

* series output capacitor, 1.86 pF
XCout sec OUT cap_cmim w=35.13u l=35.13u

* third-harmonic trap at RFOUT, 1.07 pF and 0.443 nH to VSS, series-resonant at 3 x 2.4417 GHz
* At f0 it looks like 1.2 pF (9/8 of its capacitor), the shunt arm of the output L-section:
* with Cout it turns the 50 ohm load into about 38 ohm in series for the two secondaries, about
* 64 ohm at each primary. Against the 0.80 pF capacitor it replaced, the larger capacitor lowers
* the trap's reactance where the MIM corners detune it (5 % either way), which at bcs and 2.400 GHz
* is worth about 2 dB, and the primary and series capacitors were retuned to keep each primary's
* load at slow_hot and 2.4835 GHz, the tightest point for Psat.
* The inductor is one octagonal turn of TopMetal2, 20 um wide and about 230 um across, outside the
* drawn core like the windings. Its Q of 16 at 7.33 GHz: 692 um of track is 35 squares at
* 11 mohm, 0.38 ohm at DC; the 1.07 um skin depth in the 3 um film makes that 0.71 ohm, current
* crowding at the edges 0.85 ohm (Q 24), and we take 1.27 ohm for the substrate and the MIM's
* own loss, which were not computed.
.param ct3=1.0656p lt3={1/(pwr(6.2831853*3*2.4417g,2)*ct3)} qt3=16
XCt3 OUT t3 cap_cmim w=26.6u l=26.6u
Lt3 t3 t3r {lt3}
Rt3 t3r VSS {6.2831853*3*2.4417g*lt3/qt3}

* low-frequency loss at the port, 4 kohm, so |S22| and hence mu stay defined at 0.1 GHz
* It takes 1.2 % of the output power.
XRlf OUT VSS VSS rppd w=1u l=15.4u

* centre tap decoupling, 4 x 8.4 pF
XCct1 VDD_PA VSS cap_cmim w=75u l=75u
XCct2 VDD_PA VSS cap_cmim w=75u l=75u
XCct3 VDD_PA VSS cap_cmim w=75u l=75u
XCct4 VDD_PA VSS cap_cmim w=75u l=75u

* wire loads
XWp1 P1P VSS cparasitic c=60f
XWn1 P1N VSS cparasitic c=60f
XWp2 P2P VSS cparasitic c=60f
XWn2 P2N VSS cparasitic c=60f
XWo OUT VSS cparasitic c=80f
.ends pa_xfmr
