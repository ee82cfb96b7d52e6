* Generator of wrdata_op.txt, wrdata_tran.txt and wrdata_ac.txt (ngspice -b wrdata_cases.sp here)
vdd vdd 0 dc 1.2
rload vdd bias 300
rbias bias 0 300
vrf rfout 0 dc 0 sin(0 0.5 2.4g)
rrf rfout 0 50
vin in 0 dc 0 ac 1
rlp in out 1k
clp out 0 1n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata wrdata_op.txt v(vdd) v(bias) i(vdd)
tran 50p 0.5n
wrdata wrdata_tran.txt v(rfout) v(vdd) i(vdd)
ac dec 2 1k 1meg
wrdata wrdata_ac.txt v(out) i(vin)
.endc
.end
