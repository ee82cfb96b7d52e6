* Jabex combiner network alone, drains driven in phase, 50 ohm load

* both cells in phase, 1 V differential at each primary
Vd1p P1P 0 dc 0 ac 0.5
Vd1n P1N 0 dc 0 ac -0.5
Vd2p P2P 0 dc 0 ac 0.5
Vd2n P2N 0 dc 0 ac -0.5
Rload OUT 0 50

* supplies, VDD is unused here but every deck is fed from both
Vvdd VDD 0 {vdd}
Vvdd_pa VDD_PA 0 {vdd_pa}

XDUT P1P P1N P2P P2N VDD_PA OUT 0 pa_xfmr

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 5 2.3g 2.5g
wrdata network.txt v(p1p) v(p1n) v(p2p) v(p2n) i(vd1p) i(vd1n) i(vd2p) i(vd2n) v(out)
.endc
.end
