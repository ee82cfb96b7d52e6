# Jabex

Jabex is a 2.4 GHz transmit power amplifier IP for IHP SG13G2. A resistive-load differential driver feeds two cascode push-pull power cells, and a distributed active transformer (DAT) combines them: each cell drives the primary of its own 1:1 transformer, and the two secondaries are wired in series into the single-ended 50 ohm load, so the combiner is also the balun. Each cell takes its drain supply at the centre tap of its primary, which is a virtual ground for the signal. A constant-gm bias with start-up and an enable sets every operating point.

```
              VDD (1.08 to 1.32 V)                     VDD_PA (1.35 to 1.65 V), at the centre taps
                  |                                      |
RFIN_P --+                      +--[pa_cell A]-- DPA/DNA --[ T1 primary ]   T1 sec     T2 sec
         +--[pa_driver]-- DRV --+                                       VSS--(  )--+--(  )--[Cout]-- RFOUT
RFIN_N --+                      +--[pa_cell B]-- DPB/DNB --[ T2 primary ]   \________ pa_xfmr ________/
                  |                  |
EN ------------[pa_bias]-- VBN, VBIN (driver tail and input), VB (common-source gates)
```

Everything here is transistor level on the kit's devices. The transformers are the only ideal elements, because the kit has no inductor model.

## Results

Figures come from `signoff run signoff/jabex.toml`, the run that CI repeats, on the schematics with estimated wire loads (no block is drawn yet). Each row shows its worst corner. The full table is written to `build/signoff/jabex/spec/values.csv` by every run.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typ | Psat at least 16 dBm, typical | 16.20 dBm | typ | met |
| psat | Psat at least 16 dBm | 9.62 dBm | slow_hot | pending |
| psat_mismatch | Psat at least 16 dBm, 10 samples | 16.10 dBm | typ, sample 1 | met |
| pae | PAE at least 22 % | 2.91 % | slow_hot | pending |
| pae_stretch | PAE at least 35 %, typical (stretch) | 15.15 % | typ | missed, gates nothing |
| gain | small-signal gain at least 15 dB | 5.92 dB | slow_hot | pending |
| gain_p1db | gain at 1 dB compression at least 10 dB | | model | not built |
| psat_spread | Psat spread at most 2.5 dB, -40 to 125 C | | model | not built |
| pdc | DC power at most 400 mW, typical | 316.98 mW | typ, VDD 1.32 V, VDD_PA 1.65 V | met |
| stability | mu above 1 (1.001) from 0.1 to 10 GHz | 1.041 | fast_cold, at 0.1 GHz | met |
| bias_settle | bias within 5 % 2 us after EN | 0.0006 % | slow_hot | met |
| model_agreement | model against transistors within 0.5 dB | | model | not built |
| core_symmetry | halves of the drawn cell within 2 % | | layout | not built |

The project adds two rows of its own: `bias_running` (VB in the running operating point at least 0.3 V, met, worst 0.66 V at fast_cold) and `pae_supply_cross` (PAE at slow_hot with the supplies at opposite ends of their ranges, pending, worst 2.91 %).

At typ the amplifier delivers 16.2 dBm for 254 mW, with 23.7 dB of small-signal gain. The slow corners fall well short of the output power, and `signoff/pending` gives every unmet row with its figure and reason. The output stage is the limit. Its cascode gate sits at VDD_PA, so at 1.35 V and in the slow process the thick-oxide device cannot carry the current that the load needs, and widening it costs more at 2.4 GHz than it gains (`doc/failures/cascode_knee.rst`). Note also that the common-source device peaks at 1.78 V drain-source at fast_cold (1.20 V at typ), which is above the 1.32 V that the cascode should hold it under. This is listed in `signoff/pending` but is not a row yet.

### Gain against the budget

| Corner | Budget | Measured (sparam) |
|---|---|---|
| typ | 20 dB | 23.71 dB |
| slow_hot | 17.5 dB | 5.92 dB |
| fast_cold | | 28.34 dB |
| slow_cold | | 22.45 dB |

The budget assumed a common-source device in saturation at the quiescent point. At slow_hot the constant-gm bias raises VB while the cascode weakens, so the common-source device sits in triode and its gm halves.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run` judges every row of the specification at every corner, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

On a fresh machine two commands do all of the set-up. The first runs the main job, the psat bench at the typical corner (with its mismatch samples and DC power points). The second runs the tests of the measurement code.

```
make psat
make test
```

Other targets: `make gmid` writes the gm/ID tables under `build/gmid/`, `make sparam`, `make bias`, `make noise` and `make junctions` run the other benches at typ, and `make signoff` runs the whole sign-off. CI (`.ci/run`) runs the tests, builds the tables, runs the noise and junction benches, and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN_P, RFIN_N | in | RF input, 100 ohm differential, AC-coupled on chip |
| RFOUT | out | RF output, single-ended 50 ohm, DC-blocked |
| EN | in | Enable, CMOS level on VDD. Low turns the bias off |
| VDD | supply | Driver and bias, 1.08 to 1.32 V |
| VDD_PA | supply | Drain supply and cascode gates, 1.35 to 1.65 V |
| VSS | ground | Common ground |

## Files

| Path | Contents |
|---|---|
| `circuit/` | One SPICE subcircuit per block (`pa_driver`, `pa_cell`, `pa_bias`, `pa_xfmr`) and the top level `jabex_pa` |
| `bench/` | ngspice decks (`psat`, `sparam`, `bias`, `noise`, `junctions`) and the scripts that turn their tables into figures |
| `measure/` | Measurement code: ngspice tables, fundamental power, PAE, mixed-mode S-parameters, mu, settling |
| `sizing/` | `gmid.py`, the gm/ID and on-resistance sweeps behind the device sizes |
| `signoff/` | The locked limits, the project's configuration and the pending list |
| `tests/` | pytest tests of `measure/`, with their inputs in `tests/cases/` |
| `doc/` | Design notes, the design review table and the design failure notes |

## Benches

Every bench drives the whole `jabex_pa` from a 100 ohm differential source and loads RFOUT with 50 ohm, with the supplies taken from the corner.

| Bench | Analysis | Figures |
|---|---|---|
| psat | transient with 5 dBm available from 2 ns to 16 ns, figures over the last 12 periods | `pout_dbm` (2.4 GHz fundamental), `pae_pct` (with the available input power), `pdc_mw` (both supplies), `iq_vdd_ma` and `iq_vdd_pa_ma` (before the drive starts), `drv_cm_v` and `drv_swing_v` (driver output common mode and differential fundamental), `vds_lv_max_v` and `vds_hv_max_v`, `pout_drift_db` |
| sparam | `.sp` at the operating point, 0.1 to 10 GHz, three 50 ohm ports converted to a differential input and a single-ended output | `gain_db` at 2.4 GHz, `mu_min` (the lesser of mu and mu') and `mu_min_ghz` |
| bias | operating point with EN high, then EN rising at 1 us with a 1 ns edge through 1 kohm | `settle_error_pct` (worst of VB, VBN and VBIN at 2 us after EN and at the end, against the operating point), `vb_v`, `vbn_v`, `vbin_v` |
| noise | `.noise` at the operating point | `out_noise_nv_rthz` and `out_noise_dbm_hz` at RFOUT, an estimate only |
| junctions | operating point | source and drain areas that the kit computes for the main devices |

The psat script fails the run if the output power still moves by more than 0.1 dB between the last two windows of 12 periods. The bias script fails it if the operating point is not the running state (any bias output below 0.25 V).
