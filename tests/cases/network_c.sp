* Generator of network_c.txt, network_c_gates.txt and network_c_op.txt (ngspice -b network_c.sp here)
Vd1p P1P 0 dc 0 ac 0.5
Vd1n P1N 0 dc 0 ac 0.5
Vd2p P2P 0 dc 0 ac 0.5
Vd2n P2N 0 dc 0 ac 0.5
Rload OUT 0 50

* drains, each R and C to ground across L with 1 ohm in series, all four different
R1p P1P 0 200
L1p P1P l1p 0.8n
Rl1p l1p 0 1
C1p P1P 0 2p
R1n P1N 0 250
L1n P1N l1n 0.9n
Rl1n l1n 0 1
C1n P1N 0 1.8p
R2p P2P 0 300
L2p P2P l2p 0.8n
Rl2p l2p 0 1
C2p P2P 0 2.5p
R2n P2N 0 150
L2n P2N l2n 1n
Rl2n l2n 0 1
C2n P2N 0 2p

* gates, each 2.7 nH in series with 2.1 pF to ground, and 0.2 pF across
Vgpa GPA 0 dc 0 ac 1
Vgna GNA 0 dc 0 ac 1
Vgpb GPB 0 dc 0 ac 1
Vgnb GNB 0 dc 0 ac 1
Lgpa GPA sgpa 2.7n
Csgpa sgpa 0 2.1p
Cgpa GPA 0 0.2p
Lgna GNA sgna 2.7n
Csgna sgna 0 2.1p
Cgna GNA 0 0.2p
Lgpb GPB sgpb 2.7n
Csgpb sgpb 0 2.1p
Cgpb GPB 0 0.2p
Lgnb GNB sgnb 2.7n
Csgnb sgnb 0 2.1p
Cgnb GNB 0 0.2p

* VB for the operating-point table
Vvb VB 0 0.55

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* 0.4 f0 to 2.45 f0 in steps of f0 / 20, f0 = 2.4417 GHz
ac lin 42 0.97668g 5.982165g
wrdata network_c.txt v(p1p) v(p1n) v(p2p) v(p2n) i(vd1p) i(vd1n) i(vd2p) i(vd2n) v(out)
wrdata network_c_gates.txt v(gpa) v(gna) v(gpb) v(gnb) i(vgpa) i(vgna) i(vgpb) i(vgnb)
op
wrdata network_c_op.txt v(vb)
.endc
.end
