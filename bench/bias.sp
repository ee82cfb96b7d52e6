* Jabex bias settling after enable
.include circuit/jabex_pa.spice

.param en_init=1
* Bottom of the VDD_PA control range. bench/model.py and doc/datasheet.py read it from here.
.param vdd_pa_ref=1.5 vdd_pa_low=1.05
.options klu method=gear reltol=1e-4

Vdd VDD 0 {vdd}
Vpa VDD_PA 0 {vdd_pa}
Vss VSS 0 0

* EN from a 1 kohm driver, 1 ns edge at 1 us
Ven EN_SRC 0 pulse({en_init*vdd} {vdd} 1u 1n 1n 1 2)
Ren EN_SRC EN 1k

* undriven 100 ohm differential source, 50 ohm load
Vinp INP_SRC 0 0
Vinn INN_SRC 0 0
Rinp INP_SRC RFIN_P 50
Rinn INN_SRC RFIN_N 50
Rload RFOUT VSS 50

XDUT RFIN_P RFIN_N RFOUT EN VDD VDD_PA VSS jabex_pa

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* running operating point
op
wrdata bias_op.txt v(xdut.vb) v(xdut.vbn) v(xdut.vbin)

* EN low at the start
alterparam en_init=0
reset
tran 2n 6u
wrdata bias_tran.txt v(xdut.vb) v(xdut.vbn) v(xdut.vbin)

* VB at the reference and the lowest control supply
alterparam en_init=1
alterparam vdd_pa={vdd_pa_ref}
reset
op
wrdata bias_pc_ref.txt v(VDD_PA) v(xdut.vb)
alterparam vdd_pa={vdd_pa_low}
reset
op
wrdata bias_pc_low.txt v(VDD_PA) v(xdut.vb)
.endc

.end
