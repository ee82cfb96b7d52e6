gm/ID sweep of {device} at the {corner} corner
.lib {models}/cornerMOSlv.lib {process}
.lib {models}/cornerMOShv.lib {process}
.options method=gear reltol=1e-4
.temp {temp}

vd d 0 {vds}
vg g 0 {vgs_start} ac 1
xm1 d g 0 0 {device} w={width}u l={length}u ng={fingers}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vd) i(vg) @n.xm1.{inner}[gm] @n.xm1.{inner}[gds]

* saturation
dc vg {vgs_start} {vgs_stop} {vgs_step}
let id = -i(vd)
let gm = @n.xm1.{inner}[gm]
let gds = @n.xm1.{inner}[gds]
wrdata saturation.dat id gm gds

* triode
alter vd dc={vds_triode}
dc vg {triode_start} {triode_stop} {vgs_step}
let id = -i(vd)
wrdata triode.dat id

* gate capacitance
* The PSP cgg, cgsol and cgdol operating-point values leave out the gate-bulk
* overlap, which is not negligible on the hv device, so we take Cgg from the
* gate current of a low-frequency ac analysis at every bias point instead.
alter vd dc={vds}
destroy all
unset wr_vecnames
set appendwrite
foreach vgs {vgs_list}
  alter vg dc=$vgs
  ac lin 1 {ac_freq} {ac_freq}
  let vgs_set = $vgs
  let cgg = -imag(i(vg))/(2*pi*{ac_freq})
  wrdata gate.dat vgs_set cgg
  destroy all
end

* large-signal triode
foreach vgs {large_gates}
  alter vg dc=$vgs
  dc vd {large_vds_start} {large_vds_stop} {large_vds_step}
  let vgs_set = 0*i(vd) + $vgs
  let id = -i(vd)
  wrdata triode_large.dat vgs_set id
  destroy all
end
.endc

.end
