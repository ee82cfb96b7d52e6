* Jabex enable: the node between the devices of each stack with EN low, at turn-on and with VDD_PA first
.include circuit/jabex_pa.spice

* 100 ohm differential source, 5 dBm available from t = 0
.param f0=2.4g pav_dbm=5 drive=1
.param vemf={sqrt(8*100*1e-3*pwr(10,pav_dbm/10))/2}
Vsp sp 0 SIN(0 {drive*vemf} {f0} 0)
Vsn sn 0 SIN(0 {-drive*vemf} {f0} 0)
Rsp sp RFIN_P 50
Rsn sn RFIN_N 50

* Each run starts from its own operating point, with EN low. VDD steps up from vdd_start at
* tsupply, and EN from 0 at ten, so EN follows VDD exactly when both times and ramps agree.
.param vdd_start=1 tsupply=1 tramp=1n
.param ten=10n tedge=1n
Vvdd VDD 0 PWL(0 {vdd_start*vdd} {tsupply} {vdd_start*vdd} {tsupply+tramp} {vdd})
Vvdd_pa VDD_PA 0 {vdd_pa}
Ven en_drv 0 PWL(0 0 {ten} 0 {ten+tedge} {vdd})
Ren en_drv EN 1k

XDUT RFIN_P RFIN_N RFOUT EN VDD VDD_PA 0 jabex_pa
Rload RFOUT 0 50

.options klu method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* EN low under drive for 10 ns, then the EN edge under drive
* Turn-on takes 73 to 126 ns at the corners, and the post script needs the last 100 ns within
* 0.2 dB. At fast_cold the output 250 ns after the edge read 0.034 dB above that of a 600 ns record.
save v(sp) v(sn) v(RFOUT) v(EN) v(xdut.vb) v(xdut.xcella.sp) v(xdut.xcella.sn) v(xdut.xcellb.sp) v(xdut.xcellb.sn)
tran 2p 260n 0 4p
wrdata enable_on.txt v(sp) v(sn) v(RFOUT) v(EN) v(xdut.vb) v(xdut.xcella.sp) v(xdut.xcella.sn) v(xdut.xcellb.sp) v(xdut.xcellb.sn)

* VDD_PA up from the start, VDD and EN with it from 0 V over 1 us, no drive
alterparam drive=0
alterparam vdd_start=0
alterparam tsupply=100n
alterparam tramp=1u
alterparam ten=100n
alterparam tedge=1u
reset
save v(VDD) v(EN) v(xdut.vb) v(xdut.xcella.sp) v(xdut.xcella.sn) v(xdut.xcellb.sp) v(xdut.xcellb.sn)
tran 1n 3u 0 2n
wrdata enable_order.txt v(VDD) v(EN) v(xdut.vb) v(xdut.xcella.sp) v(xdut.xcella.sn) v(xdut.xcellb.sp) v(xdut.xcellb.sn)

* the same over 10 ns
alterparam tramp=10n
alterparam tedge=10n
reset
save v(VDD) v(EN) v(xdut.vb) v(xdut.xcella.sp) v(xdut.xcella.sn) v(xdut.xcellb.sp) v(xdut.xcellb.sn)
tran 0.1n 600n 0 0.2n
wrdata enable_order_fast.txt v(VDD) v(EN) v(xdut.vb) v(xdut.xcella.sp) v(xdut.xcella.sn) v(xdut.xcellb.sp) v(xdut.xcellb.sn)
.endc

.end
