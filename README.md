# Jabex

Jabex is a 2.4 GHz transmit power amplifier IP for IHP SG13G2: at least 16 dBm into 50 ohm at every corner, from a 100 ohm differential input and a 1.35 to 1.65 V drain supply. The datasheet is [doc/datasheet.rst](doc/datasheet.rst), with its curves of [output power and PAE against drive](doc/datasheet_drive.png), [gain and stability against frequency](doc/datasheet_gain.png), [Psat and PAE against the drain supply](doc/datasheet_supply.png), [gain and harmonics over the band](doc/datasheet_band.png) and [Psat and PAE over the control range of VDD_PA](doc/datasheet_power_control.png).

## Results

| Row | Limit | Worst figure | Where | From | Status |
|---|---|---|---|---|---|
| function_typ | Psat at least 16 dBm, typical | 18.83 dBm | typ | extraction | met |
| psat | Psat at least 16 dBm | 16.31 dBm | slow_hot | extraction | met |
| psat_mismatch | Psat at least 16 dBm, 10 samples | 18.77 dBm | typ, sample 10 | extraction | met |
| pae | PAE at least 22 % | 24.73 % | slow_hot | extraction | met |
| pae_stretch | PAE at least 35 %, typical (stretch) | 33.25 % | typ | extraction | missed, gates nothing |
| gain | small-signal gain at least 15 dB | 19.66 dB | slow_hot | extraction | met |
| gain_p1db | gain at 1 dB compression at least 10 dB | 18.47 dB | slow_hot | model | met |
| psat_spread | Psat spread at most 2.5 dB, -40 to 125 C | 0.90 dB | typ | model | met |
| pdc | DC power at most 400 mW, typical | 271.99 mW | typ, VDD 1.32 V, VDD_PA 1.65 V | extraction | met |
| stability | mu above 1 (1.001) from 0.1 to 10 GHz | 1.0233 | slow_hot, at 0.1 GHz | extraction | met |
| bias_settle | bias within 5 % 2 us after EN | 0.00011 % | slow_cold | extraction | met |
| model_agreement | model against transistors within 0.5 dB | 0.126 dB | slow_cold | model | met |
| core_symmetry | halves of the drawn cells within 2 % | 0.139 % | fast_cold | extraction (Magic's, as it is) | met |

The project adds rows of its own. The harmonic rows (`h2_band` and `harmonics`) assume ideal supplies and ground at the pins, and H2 at RFOUT rises with the impedance of the VSS, VDD and VDD_PA connections (see the band section of the datasheet).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| bias_running | VB in the running operating point at least 0.3 V | 0.563 V | fast_cold | met |
| pae_supply_cross | PAE at least 22 % at slow_hot with each supply at either end of its range | 24.73 % | VDD 1.08 V, VDD_PA 1.35 V | met |
| lv_stress | peak drain-source voltage of the lv devices at most 1.2 V | 1.040 V | fast_cold | met |
| hv_stress | peak drain-source voltage of the hv devices at most 3.3 V | 2.612 V | fast_cold | met |
| parting | drains' common mode against the differential swing in each cell, and the difference between the two cells, at most 5 %, 10 samples | 3.81 % | typ, sample 1 | met |
| psat_band | Psat at least 16 dBm at 2.400, 2.4417 and 2.4835 GHz | 16.19 dBm | slow_hot, 2.4835 GHz | met |
| pae_band | PAE at least 22 % at 2.400, 2.4417 and 2.4835 GHz | 23.32 % | slow_hot, 2.4835 GHz | met |
| h2_band | second harmonic at RFOUT at most -40 dBc at 2.400, 2.4417 and 2.4835 GHz | -61.96 dBc | fast_cold, 2.4835 GHz | met |
| harmonics | H2 and H3 at RFOUT at most -30 dBm at 2.400 and 2.4835 GHz | -28.70 dBm (H3) | fast_cold, 2.400 GHz | missed after three recorded attempts, in `signoff/pending` |
| gain_band | least small-signal gain from 2.400 to 2.4835 GHz at least 15 dB | 19.23 dB | slow_hot, 2.4835 GHz | met |
| even_mode | drains' common mode 10 ns after a kick at most 0.1 of its value just after it, 2.400 and 2.4835 GHz | 0.0069 | fast_cold, 2.400 GHz | met |
| ruggedness_lv | lv peak under a 3:1 load at eight phases at most 1.2 V, fast_cold, supplies at their maximum, 2.400, 2.4417 and 2.4835 GHz | 1.122 V | 2.400 GHz, 315 degrees | met |
| ruggedness_hv | hv peak under the same loads at most 3.3 V | 3.238 V | 2.400 GHz, 90 degrees | met |
| ruggedness_spur | largest line at RFOUT that is not a harmonic, under the same loads, at most -60 dBc | -73.8 dBc | 2.400 GHz, 45 degrees | met |
| pc_bias | VB at the lowest control supply (VDD_PA 1.05 V) within 10 % of its value at 1.5 V | 7.12 % | slow_hot | met |
| pc_agreement | model against transistors within 0.5 dB at VDD_PA 1.05 and 1.2 V, typ and slow_hot | 0.084 dB | slow_hot | met |
| pc_pae | PAE at least 20 % at VDD_PA 1.2 V, typical | 28.57 % | typ | met |
| enable_stress | lv drain-source voltage at most 1.2 V with EN low, through EN rising under drive, and with VDD_PA up before VDD, supplies at their maximum | 1.173 V | slow_hot | met |
| off_current | supply current with EN low at most 1 uA, typical, supplies at their maximum | 0.600 uA | typ | met |
| off_current_hot | supply current with EN low at most 40 uA, fast process at 125 C, supplies at their maximum | 31.3 uA | fast_cold at 125 C | met |

Every row of the specification is met on the drawn core as Magic extracts it, across the 2.400 to 2.4835 GHz band where a row names it. Of the project's rows, `harmonics` is missed at one point: the third harmonic at fast_cold and 2.400 GHz is -28.70 dBm against -30 dBm, and every other corner and the upper band edge meet it (-33.0 dBm or lower). The three attempts and the reason are in `doc/failures/third_harmonic.rst`, and the row stands in `signoff/pending` with that figure. The stretch row pae_stretch (33.25 % against 35 %) is printed and gates nothing. The figures come from `signoff run signoff/jabex.toml` at commit e6292fc, which ended SIGNOFF OPEN: every failure in it is listed in `signoff/pending`, the harmonics row and, of the four planted-fault entries, `swapped_secondary` (see the planted faults below). `signoff run signoff/pa_core.toml` at the same commit ended SIGNOFF PASS (DRC, LVS, extraction and LEF of the three drawn cells, the rows core_symmetry and bias_block_settle, and both planted faults). That run of the top level took 22.5 minutes on 8 cores (1111 s for the rows, 242 s for the faults). With the bias's extraction on ngspice's default solver it had taken 50 minutes (`doc/failures/bias_extraction_runtime.rst`). `.ci/run` on a clean clone of commit 0882743 (empty HOME, no `../shared` beside it, so signoff's lock check was not applicable there) passed in 25 minutes 22 seconds on 8 cores (23 minutes 55 seconds for commit 6d85ad6, whose layout scripts draw the same GDS): 198 tests, `signoff/jabex.toml` at SIGNOFF OPEN with the harmonics row and the one fault entry listed, `signoff/pa_core.toml` at SIGNOFF PASS (DRC, LVS, extraction and LEF of the three drawn cells, its two rows and both layout faults), and a `values.csv` identical to the run behind the figures. The top level's run took about 22 minutes of it, and the KLayout LVS and the unbounded benches ran beside it. The clean-clone run before the drawn bias, of commit d47840a, took 27 minutes 20 seconds. `signoff/pending` also lists what is not built yet: the four-cell ring, the specification's later work, and the configuration of the crossings of passives against transistors (`signoff/crossings.toml`, which is to include the locked `signoff/crossings.limits.toml`).

The earlier sign-off of this IP rested on a merge of the extracted fingers into ten-finger instances (`ng=10`), which lost about a third of the common-source gate capacitance (see the drawn core below and `doc/failures/finger_merge.rst`). Its figures were 18.79 dBm and 19.24 dB of gain at typ, and 16.30 dBm, 25.22 % and 17.66 dB at slow_hot. On the drawn core as extracted, with the tuning of that time, the gain at typ was 13.83 dB and Psat at slow_hot 12.96 dBm, so function_typ, psat, pae and gain all missed. The interstage and the bias were then retuned on the faithful extraction, and the combiner gained isolation resistors between the cells (see the design below).

The transistor rows simulate the whole amplifier, with the drawn `pa_cell`, `pa_driver` and `pa_bias` from their extraction (Magic's, with its identical fingers merged by `m`, see the drawn core below) and `pa_tank` and `pa_xfmr`, the inductors and transformers with their capacitors and resistors, from their schematics. signoff marks those rows "on the schematic" because those two blocks have no layout. The model rows come from the `model` bench (see the model below), whose block runs simulate the same netlists. Each row shows its worst corner, and every run writes the full table to `build/signoff/jabex/spec/values.csv`. The two stress limits are the operating voltages of the thin and thick gate oxides (SG13G2 Process Specification, section 1). The merged netlist draws mismatch once per `m` group. The kit scales an instance's threshold and mobility draws (`delvto`, `factuo`) by 1/sqrt(m w l), so one draw for a group has the spread of the group's fingers drawn one by one. The width and length draws (`dw`, `dl`, 4 nm and 2 nm) are absolute and not scaled, so the fingers of a group share one, as the fingers of any single instance of that width do. Since the merge puts the fingers drawn the other way round into the same group as the rest, a group holds up to twice as many fingers and the cells draw fewer independent width and length errors, and the parting figure at typ went from 2.16 % to 3.81 % (the limit is 5 %). The 10 mismatch samples were also run once at slow_hot and at fast_cold, outside CI (`signoff sim ... psat --samples 10` at each corner and its supplies, commit 69da47a): 16.41 to 16.49 dBm with `parting_pct` at most 3.38 % at slow_hot, and 20.25 to 20.33 dBm with at most 2.84 % at fast_cold.

### Schematic against extraction

The schematics of `pa_cell` and `pa_driver` write each lv device as the layout draws it, single 5 um fingers counted by `m`, so that they keep the outer fringe capacitance that the kit's lv model divides by the finger count. At typ, with the same circuits around them:

| Netlist of pa_cell and pa_driver | Gain at 2.4 GHz | Psat | PAE | DC power at Psat |
|---|---|---|---|---|
| schematic (lv devices as drawn, hv devices in their drawn 100 um units, estimated wiring) | 20.74 dB | 18.87 dBm | 30.30 % | 244.0 mW |
| extraction (Magic's, merged by `m`, what every row uses) | 21.63 dB | 18.84 dBm | 33.29 % | 220.2 mW |

The schematic now comes within 0.9 dB of the extraction's gain and 0.04 dB of its Psat. With one 120-finger instance per lv device it read 19.13 dB and 18.44 dBm (commit 69da47a, the network before the harmonic trap), about 0.2 pF lighter on each gate. What remains is mostly efficiency. Both netlists idle at the same 58.1 mA on VDD_PA and reach the same drain swing (1.47 V per side), but the schematic swings the cells' gates 0.52 V against 0.48 V, and the saturated stage turns the extra drive into 24 mW more drain current rather than into power. Three scratch runs of the schematic looked for the cause and did not find it. With the hv model's pre-layout adders off (`pre_layout=0` on the cascode) it gave 20.56 dB, 18.96 dBm and 30.36 %, so the hv devices' pre-layout fringe is not it. With the cascode as 300 single fingers it gave 20.10 dB, 18.39 dBm and 28.70 %, because the hv model divides its pre-layout fringe by the finger count too, so the hv devices stay in their drawn 100 um units. With the drawn junction areas written on both devices (shared diffusions, 0.95 um2 per lv finger, 1.9 um2 per hv finger) it gave 20.87 dB, 18.89 dBm and 30.51 %. The schematic's wiring capacitance is an estimate, where the extraction has Magic's, and that is the part not yet compared. A designer should still tune on the extraction. The figures come from `signoff sim signoff/jabex.toml sparam psat --corner typ --at vdd=1.2 --at vdd_pa=1.5`, with and without `--schematic`, at commit eecb0a6, the three variants from the same command on scratch copies.

### Budget against measured

| Quantity | Budget, typ | Measured, typ | Budget, slow_hot | Measured, slow_hot |
|---|---|---|---|---|
| Output power at 5 dBm drive | 18 dBm | 18.83 dBm | 16.5 dBm | 16.31 dBm |
| Network efficiency, primaries to load | 64 % | 62.1 % | 64 % | 62.2 % |
| Load at each primary, differential | 50 to 55 ohm | 69.5 ohm | 50 to 55 ohm | 64.0 ohm |
| Drain swing, peak per side | 1.15 V | 1.47 V | 0.95 V | 1.05 V |
| Gate swing, peak per side | 0.55 V | 0.47 V | 0.55 V | 0.41 V |
| Knee, drain voltage at the current peak | | 0.18 V | 0.35 V | 0.36 V |
| Quiescent current per common-source device | 5 to 8 mA | 14.5 mA | 5 to 8 mA | 17.3 mA |
| Strap resistance per side, drain and source | 0.3 ohm | 0.21 ohm | 0.4 ohm | 0.28 ohm |
| Drain DC power (VDD_PA), with the node loss | 210 mW | 201 mW | 166 mW | 145 mW |
| Driver and bias DC power (VDD) | 19 mW | 19.0 mW | 17 mW | 14.8 mW |
| Total DC power | 229 mW | 220 mW | 183 mW | 160 mW |
| PAE at Psat | 25.5 % | 33.3 % | 22.7 % | 24.7 % |
| Small-signal gain | 20 dB | 21.6 dB | 17 dB | 19.7 dB |
| Least mu, 0.1 to 10 GHz | 1.05 | 1.026 | 1.05 | 1.023 |
| Bias error 2 us after EN | under 1 % | 0.00005 % | under 1 % | 0.00006 % |

Everything but the network comes from the psat, sparam and bias runs of the results above (the quiescent current is `iq_vdd_pa_ma` over the four devices). The network figures come from the network bench at typ and slow_hot (`signoff sim signoff/jabex.toml network --corner typ,slow_hot`), and the strap figures from `make layout`. The load was raised from the budget's 52 ohm after two recorded attempts (see the combiner below). The gates swing less than the budget's 0.55 V, because the drawn core's gates are heavier than the plan assumed (see the interstage), so the stage runs in a deeper class AB than budgeted: 14.5 mA per device at typ. At slow_hot the stage is then close to its knee, 0.01 V over the budget, and Psat is 0.19 dB under the budget's 16.5 dBm, most of it the harmonic trap's cost (see the combiner). The sizing tables give 3.7 ohm of hv and 1.6 ohm of lv there, and the straps add 0.28 ohm, against the budget's 4.5 ohm for the whole stack. The least mu sits at 0.1 GHz, the bottom of the sweep, at every corner. Before the harmonic trap it sat at 10 GHz and was 1.013 at slow_hot.

## Design

Jabex is a 2.4 GHz transmit power amplifier IP for IHP SG13G2. A resistive-load differential driver feeds two cascode push-pull power cells through an interstage inductor at each cell's gates, and a distributed active transformer (DAT) combines the cells: each cell drives the primary of its own 1:1 transformer, and the two secondaries are wired in series into the single-ended 50 ohm load, so the combiner is also the balun. Each cell takes its drain supply at the centre tap of its primary, which is a virtual ground for the signal. A constant-gm bias with start-up and an enable sets every operating point.

```
              VDD (1.08 to 1.32 V)                          VDD_PA (1.35 to 1.65 V), at the centre taps
                  |                                           |
RFIN_P --+                      +--[pa_cell A]-- DPA/DNA --[ T1 primary ]   T1 sec     T2 sec
         +--[pa_driver]-- DRV --+     |                                 VSS--(  )--+--(  )--[Cout]-- RFOUT
RFIN_N --+                      +--[pa_cell B]-- DPB/DNB --[ T2 primary ]   \________ pa_xfmr ________/
                  |                   |  gates
                  |            [pa_tank A, B]  centre tap at VB
EN ------------[pa_bias]-- VBN, VBIN (driver tail and input), VB (common-source gates)
```

Everything here is transistor level on the kit's devices. The transformers and the interstage inductors are the only ideal elements, because the kit has no inductor model. The power cell, the driver and the bias are drawn (`layout/pa_cell.py`, `layout/pa_driver.py`, `layout/pa_bias.py`), and every bench simulates their extraction. Only the inductors and transformers, with the capacitors and resistors around them (`pa_tank`, `pa_xfmr`), and the routes between the blocks stay schematic.

### Power cells

Each cell is a cascode push-pull pair in class AB. The common-source devices are `sg13_lv_nmos`, 0.6 mm per side (120 fingers of 5 um), and the common-gate devices are `sg13_hv_nmos`, 3 mm per side, whose shared gate sits at VDD_PA behind 5 kohm of `rhigh` and 101 pF of `cap_cmim`. Each common-source device idles at about 14.5 mA at typ (58 mA on VDD_PA for all four), about a sixth of its peak. The first drawn core idled at 9 mA. On the drawn core's extraction the gates swing less (see the interstage), and at slow_hot the stage is then partly current-limited, so the deeper class AB buys back Psat there. In scratch runs at slow_hot, going from 14 to 24 core currents in the bias raised Psat by about 0.6 dB, and PAE at Psat by about 0.9 point.

The hv device is sized from its large-signal triode resistance, because at the current peak it has about 1.2 V of gate drive and only 0.2 to 0.3 V across it. `make gmid` gives Ron*W = 11110 ohm um there at slow_hot, 3.7 ohm for 3 mm, and the lv device adds 1.6 ohm. The psat bench measures the knee (the drain voltage at the gate peak, where the current peaks) at 0.18 V at typ and 0.36 V at slow_hot. Wider hv devices cost charge at the node between the devices: it rises to VDD_PA less a threshold whenever the lv device turns off and is emptied again every cycle, 2.4 pC per side at slow_hot for 3 mm (7.8 mW, also from `make gmid`).

The kit's hv model adds its 35 ohm gate resistance once per instance. The cascode is therefore written as the 30 units of 100 um that the layout draws (`m=30`). As one 300-finger instance the cascode could not turn on within a cycle (11.6 dBm at typ with an ideal gate drive), and the first circuit, drawn as one instance too, had the same trap (`doc/failures/hv_gate_resistance.rst`).

With EN low both devices of a stack are off, and the node between them floats up on leakage to about 1.17 V. The rising bias then kicked it to 1.203 V at fast_cold with the supplies at their maximum, over the lv device's 1.2 V. A 0.3 x 10 um hv pmos from each such node to VSS, its well on the node and its gate at VB through 50 kohm of `rhigh` from the cell's gate, sinks 40 to 155 nA while VB is low, in any supply order, and lets go once the bias runs. The peak is now 1.173 V at worst (slow_hot), and the current with EN low 0.60 uA at typ. `doc/enable.rst` has the figures, and the rows `enable_stress`, `off_current` and `off_current_hot` hold them.

### Interstage

The cells' gates are resonated by `pa_tank`, a centre-tapped 5.4 nH differential inductor with Q = 8 at each cell, fed with VB at its centre tap through 30 ohm of `rppd`. With the cell's 0.44 pF coupling capacitors it forms a high-pass L-section, so the driver sees a nearly real load instead of the gates' capacitance. It is tuned on the drawn core's extraction so that the small-signal gain peaks at the band centre, 2.44 GHz, at typ. The kit has no inductor model, so `pa_tank` is an ideal inductor with its loss as a series resistance and an estimate of a real spiral's self-capacitance (40 fF from each end to VSS and 30 fF across each half, for a 3-turn TopMetal2 octagon about 315 um across; the basis is given beside it in `circuit/pa_tank.spice`).

The interstage is a departure from a purely resistive path between the driver and the cells, and the first circuit is the reason for it. There the driver worked straight into about 4 pF per side of gate capacitance. It needed a 60 mA tail and 74 mW, and still swung only 0.35 V peak per side at slow_hot, where a class-AB gate needs 0.55 to 0.6 V. With the gates resonated, the driver keeps its 230-unit tail (about 14 mA) and 16 mW at typ. On the drawn core each 600 um common-source device presents about 0.72 pF, 0.29 pF of it to its drain, which is about 0.95 pF with the cascode's Miller effect. The tank's parallel resistance at Q = 8 is then lower than the first tuning assumed, and the gates swing 0.47 V at typ and 0.41 V at slow_hot. The driver is drawn and was not enlarged. The cells' quiescent current was raised instead (see the power cells), because the stage is partly current-limited at slow_hot.

### Combiner

Each transformer has 1.6 nH windings with k = 0.6 and Q = 8, fixed at every corner. A 1.49 pF `cap_cmim` from each drain to VSS, with the cell's own 2 pF, tunes the primary, and a 1.86 pF series capacitor with the harmonic trap at RFOUT, which looks like 1.2 pF at f0, sets the load: 69.5 ohm differential at each primary at typ and 64.0 ohm at slow_hot with the wcs capacitors (`signoff sim signoff/jabex.toml network --corner typ,slow_hot`). The plan's 50 to 55 ohm left the partly current-limited stage short of PAE at slow_hot in two recorded attempts (`doc/failures/pae_slow_hot_1.rst`, `pae_slow_hot_2.rst`), so the load is about 64 ohm.

Two 50 ohm `rppd` resistors join each drain to its twin in the other cell (P1P to P2P, P1N to P2N). They isolate the cells as the resistor of a Wilkinson combiner does. Balanced cells put no current through them, at the fundamental or any even harmonic, so they cost nothing in the wanted mode, but they damp any difference between the two cells, which the series secondaries do not load. On the drawn core's extraction, without them, the mismatch samples at typ parted: the drains' common mode grew to about 1.2 V at 2.4 GHz in antiphase between the cells, and the cells' differential swings fell, so eight of the ten samples lost 1.4 to 2.8 dB of Psat and two did not settle within the 30 ns run. With them the samples settle within 0.1 dB of the nominal Psat, and the psat bench prints the power they take (`isolation_mw`). The common mode that both cells share is not damped by them, and the next section covers it.

The network bench measures 62.1 % from the primaries to the load at typ. The limit for a 1:1 transformer pair with the secondary's reactance tuned out is x/(1+sqrt(1+x))^2 with x = k^2 Q^2 = 23.0, or 66.1 %. Before the harmonic trap the network reached 64.2 %. Of the 1.9 points between that and the limit, the 4 kohm `rppd` at RFOUT, which keeps mu defined at 0.1 GHz, took about 0.8 (1.2 % of the output power), the capacitors' series resistance about 0.3 (the same windings tuned for their optimum of 52 ohm reached 65.8 % without the loss resistor), and loading them lighter than that optimum the rest. The trap takes another 2.1 points: its own loss at f0 and the higher Q of the output L-section with the larger shunt capacitance.

The trap is a 1.07 pF `cap_cmim` in series with a 0.443 nH inductor from RFOUT to VSS, resonant at 3 x 2.4417 GHz. Its inductor is written like the windings, an ideal L with its loss as a series R, taken as one octagonal turn of TopMetal2 with a Q of 16 at 7.33 GHz (the basis is beside it in `circuit/pa_xfmr.spice`). At 3f0 the network drives RFOUT from the secondaries' leakage inductance, about 9 + j72 ohm, and the trap's few ohms against it set the depth. The MIM corners move the notch by about 5 % either way, and at a given error the trap's reactance scales with its inductance, so a larger capacitor and a smaller inductor than the 0.71 pF that would keep the old shunt capacitance keep the notch deeper where it is detuned. The primary and series capacitors were retuned for the load at slow_hot and 2.4835 GHz, the tightest point for Psat. H3 at RFOUT is now -36.2 dBm at typ and 2.400 GHz, and -28.7 dBm at fast_cold and 2.400 GHz, where the bcs capacitors detune the notch most and the stage gives the most power. That one point misses the project's -30 dBm row after three recorded attempts (`doc/failures/third_harmonic.rst`). A second trap at each drain met it, but took a further 0.3 dB of Psat at slow_hot (15.89 dBm at 2.4835 GHz) and failed psat_band, because the drains lose the third-harmonic voltage that flattens their waveform. The trap costs 0.15 to 0.22 dB of Psat at slow_hot.

### The band and the even mode

Every power, efficiency and harmonic row is also held at 2.400, 2.4417 and 2.4835 GHz, the gain over the whole band, and the small-signal gain peaks inside the band at every corner (2.41 GHz at slow_hot to 2.46 GHz at fast_cold). Across the band Psat moves by at most 0.29 dB at any corner, and the worst figures sit at slow_hot at the upper edge: 16.19 dBm and 23.3 % PAE. The second harmonic at RFOUT is -61 dBc or lower everywhere (-42 dBm at most), and the third is at most -33 dBm except at fast_cold and 2.400 GHz (see the combiner).

In common mode, both drains of a cell moving together, the series secondaries carry no current, so the load does not damp it. Each drain then sees half of its primary with about 3 pF to VSS (the tuning capacitor and the cascode's drain), a resonance near 3.1 GHz, and the gates see half of `pa_tank`. The switching devices pump such a mode at f0 from their 2f0 modulation, and where the pumping beats the damping the two halves of each cell part. On the first drawn core (9 nH tank) this happened at the upper band edge into 50 ohm, and on the retuned core under a 3:1 load at 2.4835 GHz and fast_cold, where the drains' common mode grew to 0.44 V within 30 ns. A 30 ohm `rppd` between each tank's centre tap and VB now damps the gates' common mode. No differential or DC current crosses it, so it moves neither gain nor bias, and the two take at most 0.05 mW at Psat (`centre_tap_mw`, fast_cold), and the drains keep their small, reactive common-mode impedance at 2f0 (1.05 - j20.0 ohm at slow_hot), which shapes the drain waveform. `doc/failures/even_mode.rst` has the record.

Because a slowly growing even mode can sit under any amplitude limit for tens of ns, the `even_mode` bench kicks the drains' common mode under drive and measures what is left of it 10 ns later: at most 0.0036 of the kick at both band edges and every corner, where the circuits of the first drawn core read 0.69 at 2.4835 GHz. The `ruggedness` bench loads RFOUT with a 3:1 mismatch (reflection 0.5) at eight phases and the three band frequencies at fast_cold with both supplies at their maximum. The lv device then peaks at 1.104 V, the hv device at 3.047 V, the output lies between 16.5 and 21.5 dBm, and no line other than a harmonic rises above -74.6 dBc. The load is built in the bench from ideal R, L and C.

The two halves of each centre-tapped winding are modelled as uncoupled. `pa_xfmr` and `pa_tank` take their coupling as a parameter `kc`, written so that it changes only the common mode, and a run with `kc = 0.5` (a spiral's halves couple about that much) in a scratch copy held every row: 16.10 dBm and 23.6 % at slow_hot, H2 at most -70.9 dBc and the hv peak at most 2.64 V over the corners and the band.

### Bias

A constant-gm core with an `rppd` resistor and a start-up sets the reference current. VB comes from a 1/60 replica of one side of a cell, an lv finger pair under an hv unit with its gate at VDD_PA, fed with 24 core currents and with the lv gate tied to the top of the stack. The quiescent point that it sets is then one that the cascode can carry, and it fits under VDD at slow_cold. VBN sets the driver tail as Vgs/R from a string of `rppd` of the driver load's width, so the load's DC drop holds over the corners, and VBIN is one diode-connected finger of the input pair. EN low pulls every output to VSS.

### Power control

A radio sets its output power per packet, and for a saturated stage the usual control is the drain supply from the SoC's DC-DC converter. VDD_PA feeds the cascode gates and the VB replica in `pa_bias` as well as the drains, so the replica follows the stack as the supply falls, until its lv device is pushed towards triode and VB must rise to carry the replica's current. The control range runs from 1.05 V, the lowest supply at which VB stays within 10 % of its value at 1.5 V at every corner, to 1.65 V. VB is 10 % off at 1.01 V at slow_hot, 0.92 V at typ, 0.93 V at slow_cold and 0.84 V at fast_cold (bias runs in 10 mV steps, `signoff sim signoff/jabex.toml bias --corner C --at vdd_pa=...` at commits eecb0a6 and c8bd210). Over the range Psat at typ runs from 14.0 to 19.5 dBm, and lower power comes from the drive. The floor is set once, as `vdd_pa_low` in `bench/bias.sp`, which the bias bench, the model and the datasheet read. The rows `pc_bias`, `pc_agreement` and `pc_pae` hold VB at the floor, the model against the transistors at 1.05 and 1.2 V at typ and slow_hot, and the PAE at 1.2 V (28.6 % at typ). The datasheet gives the curve of Psat and PAE against VDD_PA at typ and slow_hot, and the supply or drive for 0, 5, 10 and 15 dBm.

### Drawn core

`layout/pa_cell.py`, `layout/pa_driver.py` and `layout/pa_bias.py` draw the three transistor blocks from the kit's PCells with gdstk, one file a cell. `layout/shared.py` holds the kit's layers, the PCell calls, the strap arithmetic and the writing of `circuit/pa_straps.spice`, and `make layout` runs `layout/draw.py`, which draws them all. When the script became one file a cell, `layout/xor_gds.py` compared the GDS of `pa_cell` and `pa_driver` before and after: the XOR of every layer was empty and the labels the same. Since then only the pin shapes of the driver's VDD and VSS have moved, from Metal1 to Metal5 at the top of the same bus stacks, so that a router reaches them from above (the XOR shows those two pin shapes and labels and nothing else). Each cell is symmetric about its vertical axis. In `pa_cell` the common-source units of the two halves are interleaved column by column (15 units of 8 fingers per side), each under two cascode units, and the drains leave on TopMetal2 at the top edge towards the transformer. The driver pair is a cross-coupled quad. The cells measure 407 x 320 um and 200 x 156 um, and most of `pa_cell` is the cascode gate's bypass.

| Cell | Picture |
|---|---|
| pa_cell | ![pa_cell](doc/pa_cell_layout.png) |
| pa_driver | ![pa_driver](doc/pa_driver_layout.png) |
| pa_bias | ![pa_bias](doc/pa_bias_layout.png) |

The pictures are made by `make layout-png` from the GDS that `make layout` writes.

`pa_bias` measures 162.0 x 115.1 um. The four large PMOS mirrors (XMpp, XMpbn and XMpbin of 80 fingers, XMpvb of 96) share one n-well at the upper left, as eight rows of 40 or 48 fingers in the order pbn, pbin, pp, pvb, pvb, pp, pbin, pbn, so that all four have one centroid. VB's drain straps face those of P rather than another bias output, which keeps VB to VBIN at 0.02 fF (13.5 fF in the first row order). Under them the core's PMOS mirror (XMp1, XMp2, XMpg) is one interdigitated row, A B C C B A between two dummies, and below that the constant-gm pair is a common-centroid row of 4/2 um units (XMn2 half, XMn1, XMn2 half, a dummy at each end), with the start-up, enable and output devices on either side and the VB replica (XMvbh, XMvbl) at the right end, next to the string. The 8.4 pF VB capacitor fills the upper right. The reference string is five rows of eleven `rppd` units in series along the bottom, with a dummy unit at each end, and the core resistor beside it. Every dummy has its terminals on one supply, which LVS leaves out.

The bias's extraction holds 105 fF on VB, 75 fF on VBN and 73 fF on VBIN inside the block, against the 20 fF that the schematic estimated for each. The routes to the other blocks are in no extraction, so `jabex_pa` keeps an estimate for each: 70 fF on VB for about 400 um to each tank's centre tap and 20 fF each on VBN and VBIN for about 200 um to the driver, on 2 um of Metal3 at 86 aF/um (the Metal3 area and perimeter capacitance of the kit's Magic extraction rules). The block's own row, `bias_block_settle` in `signoff/pa_core.toml`, simulates Magic's extraction of the bias alone (`bench/bias_block.sp`), with its outputs loaded as in the amplifier: both tanks' centre taps and the four common-source stacks on VB, the driver's 230-unit tail on VBN, its input pair, terminations and capacitors on VBIN, and the routes' estimates. The 50 kohm hold-down gates on VB are left out (about 15 fF behind 50 kohm each).

`make lef` writes the LEF abstract of each drawn cell to `build/lef/` with `layout/lef.py`, for the floor plan of a chip that places them. Each is a CLASS BLOCK macro as large as the cell's GDS bounding box. The LEF keeps the GDS coordinates, and its ORIGIN moves the lower-left corner to the placement point, because the power cell and the driver are drawn about their vertical axis (the bias has its origin at that corner, ORIGIN 0 0). A pin is made of the pin shapes (datatype 2) in the top cell that carry its label. Every other piece of metal, from Metal1 to TopMetal2, lies under an OBS, with the pins left uncovered on their own layer. Gaps in the metal narrower than a wire of that layer with its spacing on both sides are filled into the OBS, which then takes about a third fewer rectangles. The port directions are listed in `layout/lef.py`, and signoff's lef check compares both abstracts with their layouts.

| Cell | Pin | Direction | Use | Layer |
|---|---|---|---|---|
| pa_cell | INP, INN | input | analog | TopMetal1 |
| pa_cell | GP, GN | inout | analog | Metal5 |
| pa_cell | DP, DN | output | analog | TopMetal2 |
| pa_cell | VDD_PA | inout | power | Metal2 |
| pa_cell | VSS | inout | ground | TopMetal1 |
| pa_driver | INP, INN | input | analog | TopMetal1 |
| pa_driver | OUTP, OUTN | output | analog | Metal5 |
| pa_driver | VBN | input | analog | Metal2 |
| pa_driver | VBIN | input | analog | TopMetal2 |
| pa_driver | VDD | inout | power | Metal5 |
| pa_driver | VSS | inout | ground | Metal5 |
| pa_bias | EN | input | signal | Metal3 |
| pa_bias | VB | output | analog | TopMetal1 |
| pa_bias | VBN, VBIN | output | analog | Metal4 |
| pa_bias | VDD, VDD_PA | inout | power | Metal3 |
| pa_bias | VSS | inout | ground | Metal1 |

The extraction that signoff simulates is capacitance only, so the script also computes the resistance of every drain, source and supply strap and its via stack from the kit's sheet and via resistances (SG13G2 Process Specification, sections 2.13 and 2.14) and writes it as the kit's `Rparasitic` wire resistors into `circuit/pa_straps.spice`, a generated file that `jabex_pa` places between the drawn cells and the transformer and ground. Magic's resistance extraction stays off, so the straps are counted once.

| Path | Resistance at 27 C (ohm) |
|---|---|
| pa_cell drain, DP | 0.153 |
| pa_cell drain, DN | 0.149 |
| pa_cell source, VSS | 0.055 |
| pa_cell drain and source, per side | 0.208 (0.28 at 125 C) |
| pa_driver VSS | 0.182 |
| pa_driver VDD | 0.132 |

Magic writes every finger of the drawn cells as a device of its own, 842 transistors in `pa_cell`, 326 in `pa_driver` and 398 in `pa_bias`, and a psat run on that netlist did not finish in 15 minutes. `make extract` therefore merges the fingers that are the same in every respect (model, terminals, width, length and each junction area and perimeter) into instances of `m` single fingers, 10 in `pa_cell`, 7 in `pa_driver` and 38 in `pa_bias`, and keeps every resistor and capacitor. The kit's transistor is one symmetric PSP device, so a finger drawn the other way round is written with its drain and source exchanged together with their junction areas and perimeters before the fingers are grouped, and a dummy with every terminal on one net, which carries nothing, is left out. `m` multiplies the whole device in the kit's model, so the merged netlist is Magic's netlist with its copies counted. With the drawn bias the amplifier has 65 transistor instances in all, and a psat run at typ takes 61 s (before the orientation was normalised there were 111, and the run took 153 s with ngspice's default solver and 87 s with KLU, which every transient bench now uses; it gives the same figures). `make extract` shows it: it simulates the whole amplifier at typ once on Magic's own netlist and once on the merged one (the operating point, and the S-parameters from 1 to 4 GHz, `bench/equivalence.sp`), and fails if a supply current differs by more than 0.1 % or any mixed-mode S-parameter by more than 0.05 dB. With the drawn bias merged too and the orientation normalised (`make extract` at commit ec26591) they agreed within 2.3e-5 % and 2.1e-6 dB, and an `ng` merge of the same layout fails the check by 6.1 dB. `signoff/jabex.toml` names the merged netlist as the cells' extraction, and signoff checks that it matches the schematic and holds Magic's capacitance. The drawn core's own configuration, `signoff/pa_core.toml`, checks DRC and LVS, and runs the symmetry bench on Magic's extraction as it is. `make lvs-klayout` also extracts the three cells with the kit's KLayout LVS script and compares them with their schematics in netgen, after leaving out the layout's shorted dummies and merging the schematic's series resistor strings as KLayout's extraction merges them.

The first drawn core was signed off on a merge into ten-finger instances (`ng=10`), which is not the drawn circuit. The kit's lv model divides its outer fringe capacitance by `ng`, so that merge lost about a third of the common-source gate capacitance, and its figures (19.24 dB of gain and 18.79 dBm at typ, 16.30 dBm and 25.2 % at slow_hot) were 5.4 dB and 3.3 dB better than the drawn core gave with the same tuning. `doc/failures/finger_merge.rst` has the record. Every figure in this README and the datasheet now comes from the `m` merge.

The merged netlist gives Magic's single fingers their own gate resistance. The kit's hv model adds it once per instance, so Magic's netlist of 300 single cascode fingers a side carries a tenth of the gate resistance of the 30 drawn 10-finger units that the schematic simulates. That is how the layout extracts, and it is what the benches simulate.

### Model

The behavioural model (`model/`, run by the command bench `bench/model.py`) splits the amplifier at the transformer primaries, because the driver and the interstage shape the gate waveform, and a cell block driven by a pure sine would miss their harmonics. The driver and both cells are one nonlinear block. At each corner it is simulated with a staircase of ten drive levels from -15 to 8 dBm available (20 dB under to 3 dB over the Psat drive), each held for 7 periods and measured over its last 2, and it works into the network itself, so the drains see the network's impedance at the fundamental and every harmonic. The model takes from it the fundamental of each drain voltage against the source (AM-AM and AM-PM at the primaries) and the DC power of both supplies. The network is a linear multi-port from its own ac run, one drain driven at a time with the load in place, and carries the drain voltages to the load (`model/network.py`). `model/amplifier.py` cascades the two, fits each curve against drive with a shape-preserving cubic, and finds the 1 dB compression point where the gain first falls 1 dB under its value at -15 dBm. The noise floor is the `.noise` estimate at RFOUT.

The same command runs the whole-circuit psat deck at the corner and prints `psat_offset_db`, the model's Psat less the transistors', and its magnitude `psat_error_db`, which the agreement row bounds (signoff does not accept a figure that meets a lone maximum only by being negative). At typ it repeats the block at -40 and 125 C for the spread row. The same script with `--control`, the bench `control`, repeats the block at VDD_PA 1.05, 1.2, 1.35, 1.5 and 1.65 V at typ and slow_hot, each at the corner's own temperature, and runs the psat deck at 1.05 and 1.2 V for `pc_agreement`. It is a bench of its own so that the planted faults on the model's rows, which rerun the `model` bench at every corner, do not repeat the supply sweep. The staircase reads 0.08 to 0.12 dB under the 30 ns psat deck, because each level has 7 periods to settle. It runs its simulations three at a time.

| Figure (model) | typ | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| Gain at -15 dBm drive | 21.47 dB | 19.47 dB | 22.78 dB | 19.78 dB |
| Input power at 1 dB compression | -4.74 dBm | -6.51 dBm | -4.43 dBm | -3.27 dBm |
| Output power at 1 dB compression | 15.73 dBm | 11.96 dBm | 17.35 dBm | 15.51 dBm |
| Psat, model / transistors | 18.73 / 18.83 dBm | 16.21 / 16.31 dBm | 20.07 / 20.15 dBm | 17.35 / 17.48 dBm |
| AM-PM at 5 dBm against -15 dBm | -1.3 deg | 12.3 deg | -22.4 deg | 19.8 deg |
| Network efficiency at 5 dBm drive | 62.1 % | 62.2 % | 61.6 % | 62.1 % |
| Output noise, small signal | -145.1 dBm/Hz | -145.6 dBm/Hz | -145.0 dBm/Hz | -148.5 dBm/Hz |

At typ the model's Psat is 19.00, 18.73 and 18.10 dBm at -40, 27 and 125 C, a spread of 0.90 dB, and 13.95, 16.31, 17.73, 18.73 and 19.47 dBm at VDD_PA of 1.05, 1.2, 1.35, 1.5 and 1.65 V. At slow_hot and 125 C it is 11.14, 14.42, 16.21, 17.29 and 17.99 dBm at the same supplies. The psat deck gives 14.02 dBm at 1.05 V and 16.39 dBm at 1.2 V at typ, 0.07 and 0.08 dB over the model, and 11.20 and 14.50 dBm at slow_hot, 0.06 and 0.08 dB over it. The datasheet plots these curves. All of these come from the run of the results above.

### Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| swapped_secondary | T2's secondary connected the other way round, so its dots are reversed (`tests/faults/swapped_secondary.patch`) | not caught by gain_p1db, and listed in `signoff/pending`: the model's gain falls to -310 to -319 dB at three corners, but at slow_cold its sweep shows no 1 dB fall and the model gives no value |
| swapped_secondary_gain | the same patch | gain at every corner, -251 to -242 dB |
| cout_decade | the series output capacitor drawn at a tenth of its area, 11.1 um square for 35.13 um (`tests/faults/cout_decade.patch`) | gain_p1db at every corner, 2.27 to 2.72 dB: about 0.2 pF in series with the load |
| startup_open | the start-up injector's gate on VGN, the gate of the sense device beside it, rather than SUP, in the drawn bias and its schematic alike, so that the extraction carries it (`tests/faults/startup_open.patch`, rebuilt by `make merged`) | bias_settle at every corner, 98.4 to 100.2 %: the core stays in its zero-current state |
| startup_open_block | the same patch, in `signoff/pa_core.toml` (rebuilt by `make layout`) | bias_block_settle at every corner, 98.4 to 100.2 % |
| drain_via | the via stack of one drain strap of `pa_cell` left out (`tests/faults/drain_via.patch`) | LVS of pa_cell in `signoff/pa_core.toml` |

Under swapped_secondary the two cells are exactly alike in the simulation, so their outputs cancel to rounding error, and what the model reads is that error. Earlier sign-offs caught it on gain_p1db because the error happened to fall by 1 dB somewhere in each corner's sweep. Since the band work it does not at one corner (typ then, fast_cold since the harmonic trap, slow_cold once the transient benches moved to KLU, although the sparse-solver run of feaaa1c caught it at every corner), so the entry stays as a listed miss, the same patch is caught on the small-signal gain, where any rounding residue lies far under 15 dB, and `cout_decade` is the circuit fault that moves a figure of the model.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Magic, netgen, KLayout (with its Python module in `$PYTHON_EXE`) and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run` judges every row of the specification at every corner, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`.

On a fresh machine two commands do all of the set-up. The first builds the layout and the merged extraction (with its equivalence run against Magic's own netlist) and runs the main job, the psat bench at the typical corner (with its mismatch samples and DC power points), on the drawn core's extraction. The second runs the tests of the measurement code.

```
make layout extract psat
make test
```

Every target runs in a virtual environment under `build/venv`, which the first target makes with the first `python3` on PATH (`make setup` makes it alone) and fills from `requirements.txt`. The benches' scripts then run in it too, because the Makefile puts it first on PATH. A distribution's `python3` that refuses system-wide installs (externally managed, as Debian's is) therefore works as it is, provided its `venv` module is installed (`apt-get install python3-venv` on Debian). Both commands were run on clean clones with each of this machine's two Pythons first on PATH: `/usr/bin/python3` (Debian's 3.13, externally managed) and a pyenv build of 3.11. `SYSTEM_PYTHON=/path/to/python3` picks another. The layout script runs in `$PYTHON_EXE`, the Python that carries KLayout's module, and installs gdstk there. `make test` installs it there as well, because the LEF tests run the LEF writer there. The kit's PCell library writes its via-stack code to a fixed file name in the temporary folder as it is imported (`via_stack_code_pre.py`), and two layouts started together once failed on it, so `layout/shared.py` imports the library with a temporary folder of the run's own. Two layouts can then run at once, as they do in CI when a planted fault rebuilds the layout beside another configuration's run.

Other targets: `make gmid` writes the gm/ID, triode, charge and drain capacitance tables under `build/gmid/`, `make sparam`, `make bias`, `make noise`, `make network`, `make model`, `make even_mode` and `make junctions` run the other benches at typ, `make ruggedness` runs the 3:1 load at fast_cold (each of these writes its run under `build/bench/`, so that it can run beside a sign-off), `make datasheet` redraws the datasheet's curves and table from the last `signoff run` of `signoff/jabex.toml` (it needs matplotlib, which it installs from `doc/requirements.txt`), `make lef` writes the LEF abstracts of the drawn cells, `make lvs-klayout` runs KLayout's extraction against the schematics, `make layout-png` redraws the pictures, and `make signoff` runs the whole sign-off of both configurations. CI (`.ci/run`) runs the tests, builds the tables, the layout, its LEF abstracts and the extraction with its equivalence run, then starts `signoff run` on every configuration in `signoff/`, all at once, runs the KLayout LVS and the noise, junction and network benches beside them, and then `make datasheet` on the top level's run, and prints `signoff/pending`. `make layout` redraws the cells only when a layout script has changed, so nothing rewrites the GDS while a sign-off reads it.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN_P, RFIN_N | in | RF input, 100 ohm differential, AC-coupled on chip |
| RFOUT | out | RF output, single-ended 50 ohm, DC-blocked |
| EN | in | Enable, CMOS level on VDD. Low turns the bias off |
| VDD | supply | Driver and bias, 1.08 to 1.32 V |
| VDD_PA | supply | Drain supply and cascode gates, 1.35 to 1.65 V |
| VSS | ground | Common ground, and the return of RFOUT |

## Files

| Path | Contents |
|---|---|
| `circuit/` | One SPICE subcircuit per block (`pa_driver`, `pa_cell`, `pa_tank`, `pa_bias`, `pa_xfmr`), the generated straps `pa_straps` and the top level `jabex_pa` |
| `layout/` | The layout scripts (one file a drawn cell, a shared module, a GDS comparison), the LEF writer, their pictures, the finger merge of the extraction (by `m`) and the KLayout LVS flow |
| `bench/` | ngspice decks (`psat`, `sparam`, `bias`, `noise`, `network`, `junctions`, `even_mode`, `ruggedness`, `enable`, `off_current`), the symmetry and model command benches, and the scripts that turn their tables into figures |
| `model/` | The behavioural model: the nonlinear block's sweep, fits and compression (`amplifier.py`), the network as a linear multi-port (`network.py`), and the supply or drive for a wanted output power (`control.py`) |
| `measure/` | Measurement code: ngspice batch runs and tables, fundamental and harmonic power, PAE, values at a waveform's peaks, device peaks of the stacks, the parting of the halves and cells, power in a resistor, the decay of a common-mode kick, the largest line that is not a harmonic, mixed-mode S-parameters, mu, settling, turn-on time from the fundamental period by period (`enable.py`), a deck's parameters and a bias shift (`supply.py`), network efficiency, differential and common-mode impedance, half differences, and the comparison of two netlists' runs |
| `sizing/` | `gmid.py`, the gm/ID, on-resistance and charge sweeps behind the device sizes |
| `signoff/` | The locked limits, the project's two configurations and the pending list |
| `tests/` | pytest tests of `measure/`, `model/`, the finger merge, the LEF writer and the equivalence comparison, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The datasheet with its generator (`datasheet.py`), curves and generated tables, design notes (steady state, crossings), the design review table, the design failure notes and the layout pictures |

## Benches

Every bench but `network` and `symmetry` drives the whole `jabex_pa` from a 100 ohm differential source and loads RFOUT with 50 ohm (`ruggedness` with a 3:1 load), with the supplies taken from the corner. The transient benches run at 2.4 GHz unless a row sets the parameter `f0`, and their scripts read it back from signoff's environment (`SIGNOFF_F0`) and fail the run if the drive does not read 5 dBm at that frequency.

| Bench | Analysis | Figures |
|---|---|---|
| psat | transient with 5 dBm available from 2 ns to 30 ns, figures over the last 12 periods | `pout_dbm` (2.4 GHz fundamental), `pae_pct` (with the available input power), `pdc_mw` (both supplies) and `pdc_vdd_mw` (driver and bias), `iq_vdd_ma` and `iq_vdd_pa_ma` (before the drive starts), `drv_cm_v`, `drv_swing_v` and `drv_min_v` (driver output common mode, differential fundamental and minimum), `gate_swing_v` and `drain_swing_v` (smallest fundamental per side), `knee_v` (drain voltage at the gate's peak, where the current peaks), `vds_lv_max_v` and `vds_hv_max_v`, `pout_drift_db`, `parting_pct` (drains' common mode against the differential swing in each cell, and the difference between the cells), `isolation_mw` (power in the isolation resistors between the cells), `centre_tap_mw` (power in the two tanks' centre-tap resistors), `h2_dbm`, `h2_dbc`, `h3_dbm` and `h3_dbc` (harmonics at RFOUT) and `harmonics_dbm` (the larger of the two) |
| sparam | `.sp` at the operating point, 0.1 to 10 GHz, and 2.3 to 2.6 GHz in 2.5 MHz steps, three 50 ohm ports converted to a differential input and a single-ended output | `gain_db` at 2.4 GHz and `gain_high_db` at 2.4835 GHz, `gain_band_min_db` (least over the band), `gain_peak_ghz`, all from the fine sweep, `mu_min` (the lesser of mu and mu') and `mu_min_ghz` from the wide one |
| bias | operating point with EN high, then EN rising at 1 us with a 1 ns edge through 1 kohm | `settle_error_pct` (worst of VB, VBN and VBIN at 2 us after EN and at the end, against the operating point), `vb_v`, `vbn_v`, `vbin_v`; VB at VDD_PA 1.5 V and at the bottom of the control range, `vdd_pa_low_v`, `vb_pc_ref_v`, `vb_pc_low_v` and `vb_pc_dev_pct` (the magnitude of the change) |
| network | AC of `pa_xfmr` alone, the four drains driven differentially, then in common mode, and the gates of both `pa_tank` in common mode with `pa_bias` on VB | `eff_pct` (primaries to the load), `eff_limit_pct`, the impedance at each primary and its parallel resistance and tuning capacitance; the drains' common-mode impedance at 2.4417 GHz and twice that (`zcm_*`) and its resonance (`fcm_ghz_*`), with the cascode's drain capacitance at 1.5 and 3 V from `make gmid` added; the gates' common-mode impedance (`zgcm_*`) with the lv gate capacitance at VB and the coupling capacitor into the driver's load, and its largest value over 1 to 6 GHz |
| even_mode | transient at 5 dBm, a 20 mA, 0.2 ns current kick into all four drains at 12 ns, to 23.5 ns | `cm_decay` (the drains' common-mode fundamental 10 ns after the kick against just after it, the steady value taken away as a phasor), `cm_seed_mv`, `cm_gate_decay`, `cm_steady_pct` (common mode against the differential swing before the kick) |
| ruggedness | transient at 5 dBm into R, L and C of reflection 0.5 at the angle `phase`, 32 ns | `pout_dbm` (into the load's resistor), `vds_lv_max_v`, `vds_hv_max_v`, `parting_pct`, `spur_dbc` and `spur_ghz` (largest line over the last 24 periods that is not a harmonic) |
| symmetry | command on the extraction of `pa_cell` and `pa_driver` | `asymmetry_pct`: the largest difference between the halves in drain current under a differential drive and in the capacitance of the drain and gate (input) nets |
| equivalence | operating point and `.sp` from 1 to 4 GHz, run by `make extract` on Magic's netlist and on the merged one | `idd_ma`, `idd_pa_ma`; `bench/equivalence.py` compares the two runs' supply currents and mixed-mode S-parameters |
| noise | `.noise` at the operating point | `out_noise_nv_rthz` and `out_noise_dbm_hz` at RFOUT, an estimate only |
| junctions | operating point, on the schematic | source and drain areas that the kit computes for the main devices |
| enable | from the EN-low operating point: 5 dBm with EN low, EN rising at 10 ns, to 260 ns; then VDD and EN rising together from 0 V with VDD_PA up, over 1 us and over 10 ns, without drive | `vds_lv_low_v`, `vds_lv_on_v`, `vds_lv_order_v` and `vds_lv_max_v` (highest lv drain of the four stacks), `ton_ns` (EN edge to the output's fundamental within 0.2 dB of its final value, period by period), `on_pout_dbm`, `off_pout_dbm` and `off_gain_db` (isolation with EN low), `order_vb_v` |
| off_current | operating point with EN low, no drive | `off_vdd_ua`, `off_vdd_pa_ua`, `off_current_ua` (their sum), `off_vmid_max_v` |
| model | command: the driver and cells under a drive staircase into the network, the network's ac run, `.noise`, and the psat deck | `gain_p1db_db`, `p1db_in_dbm`, `p1db_out_dbm`, `gain_low_drive_db`, `psat_model_dbm`, `pae_model_pct`, `network_eff_pct` and `network_eff_limit_pct`, `am_pm_psat_deg`, `noise_out_dbm_hz`, `psat_circuit_dbm`, `psat_offset_db` and `psat_error_db`; at typ also `psat_spread_db` and Psat at each temperature and drain supply, . It writes its curves as `model_*.csv` in its run folder |
| control | command: `bench/model.py --control`, the model's block runs at VDD_PA 1.05, 1.2, 1.35, 1.5 and 1.65 V at the corner's own temperature, and the psat deck at 1.05 and 1.2 V | `psat_model_vdd_pa_*_dbm` and `pae_model_vdd_pa_*_pct` at each supply, `psat_circuit_vdd_pa_*_dbm`, `pae_circuit_vdd_pa_*_pct` and `pc_offset_vdd_pa_*_db` at the two lowest, and `pc_error_db`, the larger offset. It writes its curves as `model_*.csv` |

The psat script fails the run if the output power still moves by more than 0.1 dB between the last two windows of 12 periods. The ruggedness script fails it if the load it reads back from the waveforms differs from the reflection that the phase asks for by more than 0.01. The bias script fails it if the operating point is not the running state (any bias output below 0.25 V).
