* pa_tank: centre-tapped interstage inductor at one cell's gates
* The kit has no inductor model, so each half is an ideal L with its loss as a series R
* that gives Q = 8 at 2.4 GHz, like the windings of pa_xfmr. The halves are uncoupled.

.subckt pa_tank GP GN VB
* 9 nH across the gates resonates the 0.5 pF of gate capacitance and, with the 0.33 pF
* series capacitors of pa_cell, lifts the driver's 85 ohm per side to about 270 ohm
.param lt=9n qt=8 f0=2.4g
.param lh={lt/2} rh={6.2831853*f0*lh/qt}

La GP ta {lh}
Ra ta VB {rh}
Lb VB tb {lh}
Rb tb GN {rh}
.ends pa_tank
