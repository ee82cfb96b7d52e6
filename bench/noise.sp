* Jabex output noise density at 2.4 GHz, a small-signal estimate
.include circuit/jabex_pa.spice

* 100 ohm differential source, undriven, and 50 ohm load
Vsp sp 0 dc 0 ac 1
Vsn sn 0 dc 0 ac -1
Rsp sp RFIN_P 50
Rsn sn RFIN_N 50
Rload RFOUT 0 50

* supplies, EN high
Vvdd VDD 0 {vdd}
Vvdd_pa VDD_PA 0 {vdd_pa}
Ven en_drv 0 {vdd}
Ren en_drv EN 1k

XDUT RFIN_P RFIN_N RFOUT EN VDD VDD_PA 0 jabex_pa

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(RFOUT) Vsp lin 3 2.3g 2.5g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
