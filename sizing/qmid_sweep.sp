Middle-node charge of the cascode stack at the {corner} corner
.lib {models}/cornerMOSlv.lib {process}
.lib {models}/cornerMOShv.lib {process}
.options method=gear reltol=1e-4
.temp {temp}

vmid mid 0 0 ac 1
vcs cs 0 0
vcg cg 0 {vdd_pa}
{stacks}

.control
set num_threads=1
set wr_singlescale
save {saves}

* hv current against the middle node
dc vmid 0 {vdd_pa} {dc_step}
{current_lets}
wrdata current.dat {current_vectors}

* middle-node capacitance
destroy all
set appendwrite
foreach vmid {vmid_list}
  alter vmid dc=$vmid
  ac lin 1 {ac_freq} {ac_freq}
  let vmid_set = $vmid
{capacitance_lets}
  wrdata capacitance.dat vmid_set {capacitance_vectors}
  destroy all
end
.endc

.end
