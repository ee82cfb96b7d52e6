* Jabex combiner network and interstage tanks alone, differential and common-mode drive

* both cells in phase, 1 V differential at each primary
Vd1p P1P 0 dc 0 ac 0.5
Vd1n P1N 0 dc 0 ac -0.5
Vd2p P2P 0 dc 0 ac 0.5
Vd2n P2N 0 dc 0 ac -0.5
Rload OUT 0 50

* supplies, VDD feeds the bias
Vvdd VDD 0 {vdd}
Vvdd_pa VDD_PA 0 {vdd_pa}

XDUT P1P P1N P2P P2N VDD_PA OUT 0 pa_xfmr

* gates of both cells, 1 V in phase
* Each source drives its gate through 1 uF, so that the operating point keeps the gates at VB,
* and the gate's own voltage is read. A much larger block costs digits in the source current.
* Both tanks share VB as in jabex_pa, and pa_bias gives VB its own decoupling and output
* resistance.
Vgpa gpa_drive 0 dc 0 ac 1
Vgna gna_drive 0 dc 0 ac 1
Vgpb gpb_drive 0 dc 0 ac 1
Vgnb gnb_drive 0 dc 0 ac 1
Cgpa gpa_drive GPA 1u
Cgna gna_drive GNA 1u
Cgpb gpb_drive GPB 1u
Cgnb gnb_drive GNB 1u

XDUTA GPA GNA VB 0 pa_tank
XDUTB GPB GNB VB 0 pa_tank
XDUTBIAS VDD VBN VBIN VB VDD VDD_PA 0 pa_bias

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* differential
ac lin 5 2.3g 2.5g
wrdata network.txt v(p1p) v(p1n) v(p2p) v(p2n) i(vd1p) i(vd1n) i(vd2p) i(vd2n) v(out)

* common mode, all four drains at 0.5 V
* The sweep runs from 0.4 f0 to 2.45 f0 in steps of f0 / 2000, so that f0 = 2.4417 GHz and
* 2 f0 fall on points of it.
alter vd1n acmag=0.5
alter vd2n acmag=0.5
ac lin 4101 0.97668g 5.982165g
wrdata network_cm.txt v(p1p) v(p1n) v(p2p) v(p2n) i(vd1p) i(vd1n) i(vd2p) i(vd2n) v(out)
wrdata network_gates.txt v(gpa) v(gna) v(gpb) v(gnb) i(vgpa) i(vgna) i(vgpb) i(vgnb)

* quiescent VB
op
wrdata network_op.txt v(vb)
.endc
.end
