* pa_bias: constant-gm bias for the Jabex driver and power cells

.subckt pa_bias EN VBN VBIN VB VDD VDD_PA VSS

* enable inverter
XMenp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMenn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* constant-gm core
XMp1 VGN VGP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 $ 0.5 uA/um at 10 uA, Vsg stays near 0.55 V at slow_cold
XMp2 VGP VGP VDD VDD sg13_lv_pmos w=20u l=1u ng=4
XMn1 VGN VGN VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ long L against DIBL, the core runs near weak inversion
XMn2c VGP G D2 VSS sg13_lv_nmos w=8u l=1u ng=2 $ cascode from the reference stack holds XMn2 drain near VGN
XMn2 D2 VGN SRC VSS sg13_lv_nmos w=32u l=2u ng=8 $ K = 4
XRcore SRC VSS VSS rppd w=1u l=30u $ about 8 kohm for 10 uA at typ

* core disable
XMgpoff VGP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMgnoff VGN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* start-up
* XMsup sources about 0.5 uA while enabled. Once the core runs, XMsense holds SUP
* near VSS so that XMinj, which pulls VGP down, carries only leakage.
XMsup SUP ENB VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ weak pull-up, long L
XMsense SUP VGN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ sinks about 20x the pull-up at running VGN
XMinj VGP SUP VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XMsoff SUP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* VB replica of the whole stack, 1/60 of one side of a cell
* 24 core currents (240 uA at typ) ask for about 14 mA per common-source device. The deeper
* class AB makes up for the gate swing that the drawn core's full gate capacitance costs.
* The lv gate is tied to the top of the stack, so the replica fits under VDD at
* slow_cold, and the quiescent point is one that the cascode can carry.
XMpvb VB VGP VDD VDD sg13_lv_pmos w=480u l=1u ng=96 $ 24 times XMp2
XMvbh VB VDD_PA VBM VSS sg13_hv_nmos w=50u l=0.45u ng=5 $ 5 x 10 um, as one unit of the cascode
XMvbl VBM VB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 2 x 5 um, as the common-source finger
XCvb VB VSS cap_cmim w=75u l=75u $ 8.4 pF, even-harmonic return of the gate inductors
XMvboff VB ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* reference stack
* T is held at Vgs(XMa) by XMf, because XMc and XMf run at the same current density.
* XMa is sized so that its falling Vth and the rising core current cancel over temperature.
XMpg G VGP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 $ one core current
XMc G G Q VSS sg13_lv_nmos w=4u l=1u ng=1 $ 2.5 uA/um, same density as XMf
XMa Q Q VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1 $ 5 uA/um at the tail length
XMgoff G ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* follower on the reference string
* XMf width is a compromise: wider lowers G for the PMOS above it, narrower leaks less at 125 C with EN low.
XMf P G T VSS sg13_lv_nmos w=54u l=1u ng=10 $ 135 uA at 2.5 uA/um
XMpp P P VDD VDD sg13_lv_pmos w=400u l=1u ng=80 $ weak inversion, leaves T room at 1.08 V
XMppoff P EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reference string
* Units as in the driver load, so I_unit * R_unit = Vgs(XMa) / 53. Change the count to trim the tail current.
XRref1 T RS1 VSS rppd w=10u l=2u
XRref2 RS1 RS2 VSS rppd w=10u l=2u
XRref3 RS2 RS3 VSS rppd w=10u l=2u
XRref4 RS3 RS4 VSS rppd w=10u l=2u
XRref5 RS4 RS5 VSS rppd w=10u l=2u
XRref6 RS5 RS6 VSS rppd w=10u l=2u
XRref7 RS6 RS7 VSS rppd w=10u l=2u
XRref8 RS7 RS8 VSS rppd w=10u l=2u
XRref9 RS8 RS9 VSS rppd w=10u l=2u
XRref10 RS9 RS10 VSS rppd w=10u l=2u
XRref11 RS10 RS11 VSS rppd w=10u l=2u
XRref12 RS11 RS12 VSS rppd w=10u l=2u
XRref13 RS12 RS13 VSS rppd w=10u l=2u
XRref14 RS13 RS14 VSS rppd w=10u l=2u
XRref15 RS14 RS15 VSS rppd w=10u l=2u
XRref16 RS15 RS16 VSS rppd w=10u l=2u
XRref17 RS16 RS17 VSS rppd w=10u l=2u
XRref18 RS17 RS18 VSS rppd w=10u l=2u
XRref19 RS18 RS19 VSS rppd w=10u l=2u
XRref20 RS19 RS20 VSS rppd w=10u l=2u
XRref21 RS20 RS21 VSS rppd w=10u l=2u
XRref22 RS21 RS22 VSS rppd w=10u l=2u
XRref23 RS22 RS23 VSS rppd w=10u l=2u
XRref24 RS23 RS24 VSS rppd w=10u l=2u
XRref25 RS24 RS25 VSS rppd w=10u l=2u
XRref26 RS25 RS26 VSS rppd w=10u l=2u
XRref27 RS26 RS27 VSS rppd w=10u l=2u
XRref28 RS27 RS28 VSS rppd w=10u l=2u
XRref29 RS28 RS29 VSS rppd w=10u l=2u
XRref30 RS29 RS30 VSS rppd w=10u l=2u
XRref31 RS30 RS31 VSS rppd w=10u l=2u
XRref32 RS31 RS32 VSS rppd w=10u l=2u
XRref33 RS32 RS33 VSS rppd w=10u l=2u
XRref34 RS33 RS34 VSS rppd w=10u l=2u
XRref35 RS34 RS35 VSS rppd w=10u l=2u
XRref36 RS35 RS36 VSS rppd w=10u l=2u
XRref37 RS36 RS37 VSS rppd w=10u l=2u
XRref38 RS37 RS38 VSS rppd w=10u l=2u
XRref39 RS38 RS39 VSS rppd w=10u l=2u
XRref40 RS39 RS40 VSS rppd w=10u l=2u
XRref41 RS40 RS41 VSS rppd w=10u l=2u
XRref42 RS41 RS42 VSS rppd w=10u l=2u
XRref43 RS42 RS43 VSS rppd w=10u l=2u
XRref44 RS43 RS44 VSS rppd w=10u l=2u
XRref45 RS44 RS45 VSS rppd w=10u l=2u
XRref46 RS45 RS46 VSS rppd w=10u l=2u
XRref47 RS46 RS47 VSS rppd w=10u l=2u
XRref48 RS47 RS48 VSS rppd w=10u l=2u
XRref49 RS48 RS49 VSS rppd w=10u l=2u
XRref50 RS49 RS50 VSS rppd w=10u l=2u
XRref51 RS50 RS51 VSS rppd w=10u l=2u
XRref52 RS51 RS52 VSS rppd w=10u l=2u
XRref53 RS52 VSS VSS rppd w=10u l=2u

* VBN unit
XMpbn VBN P VDD VDD sg13_lv_pmos w=400u l=1u ng=80 $ 1:1 with XMpp
XMbn VBN VBN VSS VSS sg13_lv_nmos w=5u l=0.26u ng=1 $ one unit of the driver tail
XMbnoff VBN ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* VBIN replica
XMpbin VBIN P VDD VDD sg13_lv_pmos w=400u l=1u ng=80 $ one I_unit, 27 uA/um in the replica
XMbin VBIN VBIN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 $ one finger of the input pair
XMbinoff VBIN ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends pa_bias
