* Jabex supply current with EN low
.include circuit/jabex_pa.spice

.options klu method=gear reltol=1e-4

Vvdd VDD 0 {vdd}
Vvdd_pa VDD_PA 0 {vdd_pa}

* EN held low through a 1 kohm driver
Ven EN_SRC 0 0
Ren EN_SRC EN 1k

* undriven 100 ohm differential source, 50 ohm load
Rinp RFIN_P 0 50
Rinn RFIN_N 0 50
Rload RFOUT 0 50

XDUT RFIN_P RFIN_N RFOUT EN VDD VDD_PA 0 jabex_pa

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata off_current_op.txt i(Vvdd) i(Vvdd_pa) v(xdut.vb) v(xdut.xcella.sp) v(xdut.xcella.sn) v(xdut.xcellb.sp) v(xdut.xcellb.sn)
.endc

.end
