* pa_xfmr: two 1:1 transformers with their secondaries in series to the load
* The kit has no inductor model, so every winding is an ideal L with its loss as a series R
* that gives Q = 8 at 2.4 GHz. k = 0.6 couples the whole primary to its secondary. Each primary
* is split at its centre tap into two uncoupled halves, so each half couples with k/sqrt(2).

.subckt pa_xfmr P1P P1N P2P P2N VDD_PA OUT VSS
.param lp=2.4n ls=2.4n qw=8 f0=2.4g kw=0.6
.param lh={lp/2} rh={6.2831853*f0*lh/qw} rs={6.2831853*f0*ls/qw} kh={kw/sqrt(2)}

* T1, primary halves and secondary
L1a P1P t1a {lh}
R1a t1a VDD_PA {rh}
L1b VDD_PA t1b {lh}
R1b t1b P1N {rh}
L1s VSS t1s {ls}
R1s t1s mid {rs}
K1a L1a L1s {kh}
K1b L1b L1s {kh}

* T2, secondary stacked on T1
L2a P2P t2a {lh}
R2a t2a VDD_PA {rh}
L2b VDD_PA t2b {lh}
R2b t2b P2N {rh}
L2s mid t2s {ls}
R2s t2s sec {rs}
K2a L2a L2s {kh}
K2b L2b L2s {kh}

* primary tuning
* The 1.1 pF per drain goes to VSS rather than across the primary, so the same capacitors
* also load the even-harmonic common mode at the drains (about 0.4 dB more Psat at typ).
XCp1a P1P VSS cap_cmim w=27u l=27u
XCp1b P1N VSS cap_cmim w=27u l=27u
XCp2a P2P VSS cap_cmim w=27u l=27u
XCp2b P2N VSS cap_cmim w=27u l=27u

* series output capacitor, 0.89 pF
* With lp, ls and Cp it sets about 100 ohm differential at each primary, the load that gave
* the cells their most power at typ. No shunt capacitor is needed at this load.
XCout sec OUT cap_cmim w=24.3u l=24.3u

* low-frequency loss at the port, 2 kohm, so |S22| and hence mu stay defined at 0.1 GHz
XRlf OUT VSS VSS rppd w=1u l=7.7u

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
