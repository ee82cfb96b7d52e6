Drain capacitance of the cascode stack at the {corner} corner
.lib {models}/cornerMOSlv.lib {process}
.lib {models}/cornerMOShv.lib {process}
.options method=gear reltol=1e-4
.temp {temp}

vdrain d 0 {vdrain_start} ac 1
vcg cg 0 {vdd_pa}
* The lv gate is held at 0 V. A drain swings above VDD_PA while its own gate is low, so the lv
* device is off over that part of the cycle, as in the middle-node sweep.
vcs cs 0 0
xhv d cg mid 0 sg13_hv_nmos w={hv_width}u l={hv_length}u ng={hv_fingers} m={hv_units}
xlv mid cs 0 0 sg13_lv_nmos w={lv_finger}u l={lv_length}u ng=1 m={lv_fingers}

.control
set num_threads=1
set wr_singlescale
set appendwrite
foreach vdrain {vdrain_list}
  alter vdrain dc=$vdrain
  ac lin 1 {ac_freq} {ac_freq}
  let vdrain_set = $vdrain
  let cdrain = -imag(i(vdrain))/(2*pi*{ac_freq})
  wrdata capacitance.dat vdrain_set cdrain
  destroy all
end
.endc

.end
