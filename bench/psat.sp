* Jabex Psat, PAE and DC power with 5 dBm available drive
.include circuit/jabex_pa.spice

* 100 ohm differential source, 5 dBm available, drive from 2 ns
* 28 ns of drive, about four time constants of VB, which rises by 20 mV under drive
.param f0=2.4g pav_dbm=5 tdrive=2n
.param vemf={sqrt(8*100*1e-3*pwr(10,pav_dbm/10))/2}
Vsp sp 0 SIN(0 {vemf} {f0} {tdrive})
Vsn sn 0 SIN(0 {-vemf} {f0} {tdrive})
Rsp sp RFIN_P 50
Rsn sn RFIN_N 50

* supplies, EN high from the start
Vvdd VDD 0 {vdd}
Vvdd_pa VDD_PA 0 {vdd_pa}
Ven en_drv 0 {vdd}
Ren en_drv EN 1k

XDUT RFIN_P RFIN_N RFOUT EN VDD VDD_PA 0 jabex_pa
Rload RFOUT 0 50

* KLU: the drawn bias's extraction couples many of its nets, and ngspice's default solver then
* took 2.3 times as long per run. KLU gives the same figures (.noise stays on the default solver).
.options klu method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(sp) v(sn) v(RFOUT) i(Vvdd) i(Vvdd_pa) v(VDD) v(VDD_PA) v(xdut.drv_p) v(xdut.drv_n) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(xdut.dpa_c) v(xdut.dna_c) v(xdut.dpb_c) v(xdut.dnb_c) v(xdut.xcella.sp) v(xdut.xcella.sn) v(xdut.xcellb.sp) v(xdut.xcellb.sn) v(xdut.xtanka.ct) v(xdut.xtankb.ct) v(xdut.vb)
tran 2p 30n 0 2p
wrdata psat_tran.txt v(sp) v(sn) v(RFOUT) i(Vvdd) i(Vvdd_pa) v(VDD) v(VDD_PA) v(xdut.drv_p) v(xdut.drv_n) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(xdut.dpa_c) v(xdut.dna_c) v(xdut.dpb_c) v(xdut.dnb_c) v(xdut.xcella.sp) v(xdut.xcella.sn) v(xdut.xcellb.sp) v(xdut.xcellb.sn) v(xdut.xtanka.ct) v(xdut.xtankb.ct) v(xdut.vb)
.endc
.end
