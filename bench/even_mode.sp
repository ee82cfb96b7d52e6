* Jabex even mode: decay of a common-mode kick at the drains under 5 dBm drive
.include circuit/jabex_pa.spice

* 100 ohm differential source, 5 dBm available, drive from 2 ns
.param f0=2.4417g pav_dbm=5 tdrive=2n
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

* common-mode kick at 12 ns: 20 mA for 0.15 ns into each of the four drains through 1 kohm
* The source idles at VDD_PA, so no DC current flows, and 1 kohm barely loads the drains.
* The kick leaves 30 to 150 mV of common-mode fundamental, far above the steady residue's
* drift (about 0.4 mV in 10 ns as the bias settles), which a smaller kick reads as decay.
.param tkick=12n vkick=20
Vkick kick 0 PWL(0 {vdd_pa} {tkick} {vdd_pa} {tkick+50p} {vdd_pa+vkick} {tkick+150p} {vdd_pa+vkick} {tkick+200p} {vdd_pa})
Rk1 kick xdut.dpa 1k
Rk2 kick xdut.dna 1k
Rk3 kick xdut.dpb 1k
Rk4 kick xdut.dnb 1k

.options klu method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(sp) v(sn) v(xdut.dpa_c) v(xdut.dna_c) v(xdut.dpb_c) v(xdut.dnb_c) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
tran 2p 23.5n 0 2p
wrdata even_mode_tran.txt v(sp) v(sn) v(xdut.dpa_c) v(xdut.dna_c) v(xdut.dpb_c) v(xdut.dnb_c) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
.endc
.end
