* Jabex bias block settling after enable, with its outputs loaded as in the amplifier
.include circuit/pa_tank.spice

.param en_init=1
* abstol 10 pA: with every common-source device off at -40 C the default 1 pA stopped the
* slow_cold run on a time step too small 50 ns into the EN-low part
.options method=gear reltol=1e-4 abstol=1e-11

Vdd VDD 0 {vdd}
Vpa VDD_PA 0 {vdd_pa}
Vss VSS 0 0

* EN from a 1 kohm driver, 1 ns edge at 1 us
Ven EN_SRC 0 pulse({en_init*vdd} {vdd} 1u 1n 1n 1 2)
Ren EN_SRC EN 1k

XDUT EN vbn vbin vb VDD VDD_PA VSS pa_bias

* VB: the two interstage tanks and the power cells' stacks behind them
* Each gate is one side of pa_cell: 120 common-source fingers under the cascode, whose gate
* sits at VDD_PA, and the 0.44 pF coupling capacitor to the driver output (VDD at DC).
Xtanka gpa gna vb VSS pa_tank
Xtankb gpb gnb vb VSS pa_tank
XMcspa spa gpa VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=120
XMcsna sna gna VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=120
XMcspb spb gpb VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=120
XMcsnb snb gnb VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=120
XMcgpa VDD_PA VDD_PA spa VSS sg13_hv_nmos w=100u l=0.45u ng=10 m=30
XMcgna VDD_PA VDD_PA sna VSS sg13_hv_nmos w=100u l=0.45u ng=10 m=30
XMcgpb VDD_PA VDD_PA spb VSS sg13_hv_nmos w=100u l=0.45u ng=10 m=30
XMcgnb VDD_PA VDD_PA snb VSS sg13_hv_nmos w=100u l=0.45u ng=10 m=30
XCcpa VDD gpa cap_cmim w=17u l=17u
XCcna VDD gna cap_cmim w=17u l=17u
XCcpb VDD gpb cap_cmim w=17u l=17u
XCcnb VDD gnb cap_cmim w=17u l=17u

* VBN and VBIN: the driver's tail, its input pair and the input terminations
* The inputs see the 100 ohm differential source, 50 ohm a side, undriven.
XMtail tail vbn VSS VSS sg13_lv_nmos w=5u l=0.26u ng=1 m=230
XMpair VDD gp tail VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=48
XMnair VDD gn tail VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=48
XRtp gp vbin VSS rppd w=10u l=1.65u
XRtn gn vbin VSS rppd w=10u l=1.65u
XCip inp gp cap_cmim w=60u l=60u
XCin inn gn cap_cmim w=60u l=60u
XCbin vbin VSS cap_cmim w=75u l=75u
Rinp inp VSS 50
Rinn inn VSS 50

* routes to the tanks and the driver, as estimated in jabex_pa
XWvb vb VSS cparasitic c=70f
XWvbn vbn VSS cparasitic c=20f
XWvbin vbin VSS cparasitic c=20f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* running operating point
op
wrdata bias_op.txt v(vb) v(vbn) v(vbin)

* EN low at the start
alterparam en_init=0
reset
tran 2n 6u
wrdata bias_tran.txt v(vb) v(vbn) v(vbin)
.endc

.end
