* Jabex under a 3:1 load: device peaks, output power and spurious lines at 5 dBm drive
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

* load of reflection 0.5 at the angle phase (degrees) at f0, R in series with L and C
* Z = 50 (1 + G) / (1 - G). The inductor or the capacitor that the reactance does not need is
* made negligible (1 pH or 1 nF), and the other one absorbs its small reactance.
.param phase=0 gamma=0.5 z0=50 pi=3.141592653589793
.param w0={2*pi*f0} cosp={cos(phase*pi/180)} sinp={sin(phase*pi/180)}
.param dload={1 - 2*gamma*cosp + gamma*gamma}
.param rl={z0*(1 - gamma*gamma)/dload} xl={z0*2*gamma*sinp/dload}
.param cbig=1n lsmall=1p
.param ll={xl >= 0 ? (xl + 1/(w0*cbig))/w0 : lsmall}
.param cl={xl >= 0 ? cbig : 1/(w0*(w0*lsmall - xl))}
Rload RFOUT load_r {rl}
Lload load_r load_l {ll}
Cload load_l 0 {cl}

.options klu method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(sp) v(sn) v(RFOUT) v(load_r) v(xdut.dpa_c) v(xdut.dna_c) v(xdut.dpb_c) v(xdut.dnb_c) v(xdut.xcella.sp) v(xdut.xcella.sn) v(xdut.xcellb.sp) v(xdut.xcellb.sn)
tran 2p 32n 0 2p
wrdata ruggedness_tran.txt v(sp) v(sn) v(RFOUT) v(load_r) v(xdut.dpa_c) v(xdut.dna_c) v(xdut.dpb_c) v(xdut.dnb_c) v(xdut.xcella.sp) v(xdut.xcella.sn) v(xdut.xcellb.sp) v(xdut.xcellb.sn)
.endc
.end
