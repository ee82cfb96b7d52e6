* Generator of network_a.txt (ngspice -b network_a.sp here), drains feeding R, L and C
Vd1p P1P 0 dc 0 ac 0.5
Vd1n P1N 0 dc 0 ac -0.5
Vd2p P2P 0 dc 0 ac 0.5
Vd2n P2N 0 dc 0 ac -0.5
Rload OUT 0 50

* primary 1, 100 ohm across, 1 pF per drain, and 50 ohm from P1P to the load
R1 P1P P1N 100
C1p P1P 0 1p
C1n P1N 0 1p
Rs P1P OUT 50

* primary 2, 60 ohm and 2 nH across
R2 P2P P2N 60
L2 P2P P2N 2n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 3 2.3g 2.5g
wrdata network_a.txt v(p1p) v(p1n) v(p2p) v(p2n) i(vd1p) i(vd1n) i(vd2p) i(vd2n) v(out)
.endc
.end
