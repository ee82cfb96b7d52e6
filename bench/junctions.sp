* Jabex junction areas as the kit computes them in the simulated netlist
.include circuit/jabex_pa.spice

Vvdd VDD 0 {vdd}
Vvdd_pa VDD_PA 0 {vdd_pa}
Ven en_drv 0 {vdd}
Ren en_drv EN 1k
Rp RFIN_P 0 50
Rn RFIN_N 0 50
Rl RFOUT 0 50
XDUT RFIN_P RFIN_N RFOUT EN VDD VDD_PA 0 jabex_pa

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let cs_as = @n.xdut.xcella.xmcsp.nsg13_lv_nmos[as]*1e12
let cs_ad = @n.xdut.xcella.xmcsp.nsg13_lv_nmos[ad]*1e12
let cg_as = @n.xdut.xcella.xmcgp.nsg13_hv_nmos[as]*1e12
let cg_ad = @n.xdut.xcella.xmcgp.nsg13_hv_nmos[ad]*1e12
let pair_as = @n.xdut.xdrv.xmp.nsg13_lv_nmos[as]*1e12
let pair_ad = @n.xdut.xdrv.xmp.nsg13_lv_nmos[ad]*1e12
let tail_as = @n.xdut.xdrv.xmt.nsg13_lv_nmos[as]*1e12
let tail_ad = @n.xdut.xdrv.xmt.nsg13_lv_nmos[ad]*1e12
echo "cs_as_um2 = $&cs_as"
echo "cs_ad_um2 = $&cs_ad"
echo "cg_as_um2 = $&cg_as"
echo "cg_ad_um2 = $&cg_ad"
echo "pair_as_um2 = $&pair_as"
echo "pair_ad_um2 = $&pair_ad"
echo "tail_as_um2 = $&tail_as"
echo "tail_ad_um2 = $&tail_ad"
.endc
.end
