* pa_cell: cascode push-pull power cell, class AB
.subckt pa_cell INP INN GP GN DP DN VDD_PA VSS

* series element of the interstage L-section, 0.44 pF per side
XCcp INP GP cap_cmim w=17u l=17u
XCcn INN GN cap_cmim w=17u l=17u

* common-source devices, 120 single fingers of 5 um, as Magic extracts the 15 drawn 8-finger PCells
* The kit's lv model divides its outer fringe capacitance by ng, so fingers are counted by m.
* Ron*W 951 ohm um at VGS 1.1 V, VDS 0.05 V, slow_hot: 1.6 ohm, a third of the stack.
* Wider costs gate capacitance, which the interstage and driver pay for at 2.4 GHz.
XMcsp sp GP VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=120
XMcsn sn GN VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=120

* common-gate devices, 30 units of 10 x 10 um per side
* Ron*W 11110 ohm um at VGS 1.2 V, VDS 0.25 V, slow_hot: 3.7 ohm at the current peak.
* Q_mid is 2.4 pC per side at slow_hot (7.8 mW), 2.9 pC at typ.
* The kit adds its gate resistance (rgo) once per instance, so a single 300-finger
* instance puts 35 ohm in front of 6 pF and the cascode cannot turn on within a cycle.
* The units follow the drawn PCells, and m divides that resistance as the layout does.
XMcgp DP gc sp VSS sg13_hv_nmos w=100u l=0.45u ng=10 m=30
XMcgn DN gc sn VSS sg13_hv_nmos w=100u l=0.45u ng=10 m=30

* hold-down of sp and sn while VB is low
* With EN low both devices of a stack are off, and sp and sn float up on leakage to about
* 1.17 V. The rising bias then kicks them through the lv gate-drain capacitance by 20 to 50 mV
* before the lv device conducts, past its 1.2 V at fast_cold. Each pmos sinks 40 to 155 nA,
* which the cascode carries in subthreshold 15 to 140 mV lower at the four corners. Its gate
* follows VB, so it is on with EN low or VDD absent and lets go once VB is up. Each well is its
* own, tied to the source.
* 0.3 x 10 um is the kit's narrowest and longest hv pmos: the four sinks take 0.44 uA at typ with
* the supplies at their maximum, of the 1 uA allowed with EN low. 0.6 um took 0.89 uA there and
* lowered the node by only 10 mV more.
XMhp VSS hgp sp sp sg13_hv_pmos w=0.3u l=10u ng=1
XMhn VSS hgn sn sn sg13_hv_pmos w=0.3u l=10u ng=1

* gates of the hold-down to VB through GP and GN
* Tied straight to the gate, the pmos would hang its gate capacitance, with Miller, between
* the lv gate and drain. Behind 50 kohm its gate follows sp at f0, and GP and GN each see
* about 50 kohm, against the tank's 650 ohm across both gates.
XRhp GP hgp VSS rhigh w=0.5u l=17u
XRhn GN hgn VSS rhigh w=0.5u l=17u

* cascode gate to VDD_PA, 12 x 8.4 pF bypass, about eight times the hv gate capacitance
* of both sides; it carries only the even harmonics because both sides share the node
XRc VDD_PA gc VSS rhigh w=1u l=3.3u
XCg1 gc VSS cap_cmim w=75u l=75u
XCg2 gc VSS cap_cmim w=75u l=75u
XCg3 gc VSS cap_cmim w=75u l=75u
XCg4 gc VSS cap_cmim w=75u l=75u
XCg5 gc VSS cap_cmim w=75u l=75u
XCg6 gc VSS cap_cmim w=75u l=75u
XCg7 gc VSS cap_cmim w=75u l=75u
XCg8 gc VSS cap_cmim w=75u l=75u
XCg9 gc VSS cap_cmim w=75u l=75u
XCg10 gc VSS cap_cmim w=75u l=75u
XCg11 gc VSS cap_cmim w=75u l=75u
XCg12 gc VSS cap_cmim w=75u l=75u
.ends pa_cell
