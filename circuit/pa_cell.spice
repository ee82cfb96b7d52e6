* pa_cell: cascode push-pull power cell
.subckt pa_cell INP INN DP DN VB VDD_PA VSS

* input coupling, 14.7 pF per side against about 1.7 pF of gate
XCcp1 INP gp cap_cmim w=70u l=70u
XCcp2 INP gp cap_cmim w=70u l=70u
XCcn1 INN gn cap_cmim w=70u l=70u
XCcn2 INN gn cap_cmim w=70u l=70u

* gate bias from VB, 5 kohm each so the RF sees an open
XRbp VB gp VSS rhigh w=1u l=3.3u
XRbn VB gn VSS rhigh w=1u l=3.3u

* common-source devices, 240 x 5 um
* 0.62 ohm in triode at VGS 1.1 V (ron_typ 743 ohm um), small beside the cascode.
XMcsp sp gp VSS VSS sg13_lv_nmos w=1200u l=0.13u ng=240
XMcsn sn gn VSS VSS sg13_lv_nmos w=1200u l=0.13u ng=240

* common-gate devices, 120 x 10 um, one shared gate node so its bypass carries common mode only
* The hv device sets the knee: 3.3 ohm at VGS = VDD_PA - 0.2 V at typ (ron_typ 3993 ohm um),
* 7.1 ohm at slow_hot (ron_slow_hot 8529 ohm um), where the slow corners lose their power.
* Wider devices lower the knee but add source capacitance that the lv device must swing every
* cycle: 1500 um gave 0.35 dB less Psat at typ, 2400 um 0.5 to 1.4 dB less with an ideal drive.
XMcgp DP gc sp VSS sg13_hv_nmos w=1200u l=0.45u ng=120
XMcgn DN gc sn VSS sg13_hv_nmos w=1200u l=0.45u ng=120

* cascode gate to VDD_PA, 6 x 8.4 pF bypass, ten times the gate capacitance of both sides
XRc VDD_PA gc VSS rhigh w=1u l=3.3u
XCg1 gc VSS cap_cmim w=75u l=75u
XCg2 gc VSS cap_cmim w=75u l=75u
XCg3 gc VSS cap_cmim w=75u l=75u
XCg4 gc VSS cap_cmim w=75u l=75u
XCg5 gc VSS cap_cmim w=75u l=75u
XCg6 gc VSS cap_cmim w=75u l=75u

* wire loads
XWgp gp VSS cparasitic c=30f
XWgn gn VSS cparasitic c=30f
XWsp sp VSS cparasitic c=40f
XWsn sn VSS cparasitic c=40f
XWdp DP VSS cparasitic c=80f
XWdn DN VSS cparasitic c=80f
XWgc gc VSS cparasitic c=50f
.ends pa_cell
