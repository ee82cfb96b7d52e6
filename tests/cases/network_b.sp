* Generator of network_b.txt (ngspice -b network_b.sp here), network_a.sp with its primaries exchanged
Vd1p P1P 0 dc 0 ac 0.5
Vd1n P1N 0 dc 0 ac -0.5
Vd2p P2P 0 dc 0 ac 0.5
Vd2n P2N 0 dc 0 ac -0.5
Rload OUT 0 50

* primary 1, 60 ohm and 2 nH across
R1 P1P P1N 60
L1 P1P P1N 2n

* primary 2, 100 ohm across, 1 pF per drain, and 50 ohm from P2P to the load
R2 P2P P2N 100
C2p P2P 0 1p
C2n P2N 0 1p
Rs P2P OUT 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 3 2.3g 2.5g
wrdata network_b.txt v(p1p) v(p1n) v(p2p) v(p2n) i(vd1p) i(vd1n) i(vd2p) i(vd2n) v(out)
.endc
.end
