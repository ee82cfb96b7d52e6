* pa_tank: centre-tapped interstage inductor at one cell's gates
* The kit has no inductor model, so each half is an ideal L with its loss as a series R
* that gives Q = 8 at 2.4 GHz, like the windings of pa_xfmr. The halves are coupled by kc,
* sized so that the whole inductor keeps lt and Q for any kc.

.subckt pa_tank GP GN VB VSS
* 5.4 nH across the gates resonates the drawn core's gate capacitance (0.72 pF per lv device,
* about 0.95 pF with the cascode's Miller effect) with the 0.44 pF series capacitors of pa_cell,
* so that the small-signal gain peaks at the band centre, 2.44 GHz, at typ
.param lt=5.4n qt=8 f0=2.4g kc=0
.param lh={lt/(2*(1+kc))} rh={6.2831853*f0*lt/(2*qt)}

La GP ta {lh}
Ra ta ct {rh}
Lb ct tb {lh}
Rb tb GN {rh}
Kab La Lb {kc}

* centre tap to VB, 30 ohm
* It damps the gates' common mode (about 67 ohm characteristic impedance per gate), and carries
* no DC and no differential current. Without it the even mode grew under a 3:1 load at 2.4835 GHz.
XRct ct VB VSS rppd w=10u l=0.9u

* spiral self-capacitance, an estimate
* A 3-turn octagon of 8 um TopMetal2 about 315 um across gives 5.4 nH (modified Wheeler
* formula) on about 23000 um2 of winding. The dielectric stack from TopMetal2 to the
* substrate is about 5 aF/um2 (the series sum of SG13G2 Process Specification, section 2.17),
* doubled for fringe, so 230 fF in all. With the centre tap quiet, a third of each half's
* 115 fF acts at its end, 40 fF. The turns add about 30 fF across each half.
XCea GP VSS cparasitic c=40f
XCeb GN VSS cparasitic c=40f
XCta GP ct cparasitic c=30f
XCtb ct GN cparasitic c=30f
.ends pa_tank
