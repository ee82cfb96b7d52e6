* Jabex mixed-mode S-parameters, 0.1 to 10 GHz, and 2.3 to 2.6 GHz in 2.5 MHz steps
.include circuit/jabex_pa.spice

* three 50 ohm ports, RFIN_P and RFIN_N form the 100 ohm differential port
Vp1 RFIN_P 0 dc 0 ac 1 portnum 1 z0 50
Vp2 RFIN_N 0 dc 0 ac 1 portnum 2 z0 50
Vp3 RFOUT 0 dc 0 ac 1 portnum 3 z0 50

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
sp dec 40 0.1g 10g
wrdata sparam.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
sp lin 121 2.3g 2.6g
wrdata sparam_band.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
