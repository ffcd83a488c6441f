# peptileclock

peptileclock is an adaptive clock for one tile of a many-core processor, designed on the ASAP7 predictive FinFET kit. A three-stage inverter ring runs from the tile's own 0.7 V supply `vtile`, so its period stretches within a cycle when that supply droops. A slow frequency-locked loop sets the ring's mean frequency to N x 250 MHz (N = 8 to 16 in steps of 1/16, 2.0 to 4.0 GHz). The loop calibrates a 5-bit band code and a 6-bit fine code, detects lock, flags an unreachable target and relocks to four stored points. Each ring node carries a switched-capacitor band bank and a fine array of two identical MOS-capacitor sets biased at offsets 0.55 V apart, whose C-V curves sum to a near-linear fine gain. In the fallback mode the ring core runs from the clock generator's own quiet rail `vclk` instead, so the tile's clock keeps its period through a droop.

```
 ref_in --> pcl_ref_buf --+--------------------------> pcl_sampler (4 sense-amp flops) --> state[3:0] --+
                          +--> ref_clk ---------------------------------------------------------------+
                                                                                                       v
   +---- band[4:0] (kit INVx1) , fine[5:0] (kit BUFx2) <------------------------------------- pcl_ctrl (RTL)
   v                                                                                                   ^
 pcl_ring: 3 x (pcl_ring_inv + pcl_band_bank + pcl_fine_array) --> pcl_div_buf --> pcl_prescaler /8 --> div_clk
   ^              ^ v_fine                  ^ v_offa, v_offb        (self-correcting Johnson, TSPC)
   |          pcl_dac6 (6-bit R string)  pcl_offset_div
   +--> pcl_clk_gate (clk_en, kit BUFx2) --> pcl_out_buf --> clk_out (20 fF spine input)
```

The ring core, its bank hold taps and band code inverters, the DAC, the offset divider and the taps' first stages run from `vring`, which `pcl_ring_supply` connects to `vtile` (adaptive) or to `vclk` (fallback).

## Results

Every figure names the bench that made it and whether it comes from the model, the schematic or an estimate. Nothing is drawn yet, so no figure is from an extracted layout. Figures are from the `signoff run` of CI (`.ci/run` on a fresh clone at commit 272d26a, 28.7 minutes on 8 cores; spec 47 of 51 items, faults 3 of 4, pytest 1073 passed and 3 listed misses; see CPU time for its failures), except where a line names another run.

| Row (specification) | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| `freq_min` | <= 2.0 GHz | 1.096 | 0.675 | 1.796 | schematic, `tuning` | met |
| `freq_max` | >= 4.0 GHz | 6.128 | 4.329 | 8.537 | schematic, `tuning` | met |
| `band_overlap` | >= 40% | 58.32 | 43.09 | 69.90 | schematic, `tuning` | met |
| `fine_gain_ratio` | <= 2.0 | 1.328 | 1.225 | 1.567 | schematic, `tuning` | met |
| `freq_min_wire2` | <= 2.0 GHz | 1.095 | 0.674 | 1.795 | schematic, `tuning_wire2` | met |
| `freq_max_wire2` | >= 4.0 GHz | 6.034 | 4.248 | 8.434 | schematic, `tuning_wire2` | met |
| `band_overlap_wire2` | >= 40% | 57.83 | 43.03 | 69.50 | schematic, `tuning_wire2` | met |
| `fine_gain_ratio_wire2` | <= 2.0 | 1.316 | 1.203 | 1.571 | schematic, `tuning_wire2` | met |
| `band_overlap_mc` | >= 40% | 59.07 (`signoff sim` on this tree) | | | schematic, `tuning_mc` | met |
| `fine_gain_ratio_mc` | <= 2.0 | 1.332 (`signoff sim` on this tree) | | | schematic, `tuning_mc` | met |
| `droop_stretch_2g` | >= 2.5% | 11.05 | 11.21 | 9.918 | schematic, `droop` | met |
| `droop_stretch_4g` | >= 2.5% | 10.60 | 9.844 | 9.633 | schematic, `droop` | met |
| `analog_power` (tt) | <= 1.2 mW | 0.763 | | | schematic, `power` | met |
| `cold_start` | <= 1500 ns | 1256 | 1320 | 1320 | model, `model` | met |
| `relock` | <= 400 ns | 20 | 24 | 12 | model, `model` | met |
| `freq_error` | <= 0.3% | 0.125 | 0.187 | 0.084 | model, `model` | met |
| `loop_bw_short` | <= 5 MHz | 2.673 | 3.159 | 2.575 | model, `model` | met |
| `loop_bw_long` | <= 1 MHz | 0.522 | 0.59 | 0.532 | model, `model` | met |
| `lock_tt`, `lock_all` | locked = 1 | 1 | 1 | 1 | schematic and model, `loop` | met |
| `model_agreement` | <= 20% | 15.70 | 22.10 | 6.220 | schematic against model, `loop` | not met at ss (pending list) |
| `logic_bench` | 0 failures | 0 | | | model (typical table), `logic` | met |
| `reset_unknowns` | 0 | 0 | | | RTL in Icarus, `reset` | met |
| `period_jitter` | <= 1.5 ps | 0.099 | 0.128 | 0.069 | estimate, `jitter` | met |
| `route_violations` | 0 | 0 | | | OpenROAD flow, `make flow` on this tree | met |
| `setup_slack_slow`, `hold_slack_slow` | >= 0 ns | +0.029, +0.047 | | | OpenROAD flow, `make flow` on this tree | met |
| `setup_slack_fast`, `hold_slack_fast` | >= 0 ns | +0.113, +0.026 | | | OpenROAD flow, `make flow` on this tree | met |
| `relock_stretch` | <= 200 ns (stretch) | 20 | 24 | 12 | model, `model` | printed |
| `period_jitter_stretch` | <= 0.8 ps (stretch) | 0.099 | 0.128 | 0.069 | estimate, `jitter` | printed |

The project's own rows:

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| `bank_vmax`, `bank_vmax_wire2`: worst drain-to-source or drain-to-gate voltage of a bank switch over a cycle at band 31, code 63 | <= 0.8 V | 0.684, 0.682 | 0.637, 0.635 | 0.723, 0.721 | schematic, `tuning`, `tuning_wire2` |
| `dac_ripple_lsb`: `v_fine` ripple with the fine arrays as load, ring at 4.0 GHz | <= 1 LSB | 0.60 | 0.66 | 0.83 | schematic, `dac` (bench runs on this tree) |
| `dac_tau_ns`: the slower of the two 16-code steps into the code of largest output resistance near mid-scale (bound at tt) | <= 10 ns | 7.2 | 8.9 | 5.8 | schematic, `dac` (bench runs on this tree) |
| `prescaler_recovery`: worst of the 16 start states at band 31, code 63 | <= 5 cycles | 5 | 5 | 5 | schematic, `prescaler` |
| `counting_misses`, `counting_misses_tt`: window counts against the ring's own edges at N = 10 11/16 | 0 | 0 (4 windows), 0 | 0 (4 windows) | 0 (4 windows) | schematic with RTL, `counting` |
| `tuning_rising`, `tuning_rising_wire2`, `tuning_rising_tt`: points of the tuning table where frequency does not rise with code, or with band at code 0 or 63 | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, `tuning`, `tuning_wire2` |
| `agreement_windows`: windows of the step whose count differs from the transistors' or whose fine code is over 1/32 code off, the model started from the transistor ring's own phase and scaled to its pre-window frequency | 0 | 2 (not met) | 4 (not met) | 3 (not met) | schematic against model, `loop` on this tree at bd190d7 |
| `gate_min_pulse`: shortest pulse at `clk_out` as a share of the ring's period at band 31, code 63, with `clk_en` toggled at 24 seeded phases each way | >= 45% | 50.19 | 49.90 | 50.32 | schematic, `gate` at dd84c87 (`signoff sim`) |
| `gate_runts`: pulses at `clk_out` that start more than 3 ring cycles after `clk_en` falls and before it rises | 0 | 0 | 0 | 0 | schematic, `gate` at dd84c87 (`signoff sim`) |
| `phase_rule_margin`: two ring cycles at band 31, code 63 less `div_clk`'s insertion delay, the counters' clock-to-output and the sampler's delay | >= 0 ps | 90.8 (fast; 137.8 slow) | | | OpenROAD flow, `make flow` on this tree |
| `fallback_stretch_2g`, `fallback_stretch_4g`: period change at `clk_out` in the third cycle after a 35 mV, 100 ps droop of `vtile`, ring core on `vclk` | within ±0.5% | +0.001, -0.007 | 0.000, -0.010 | -0.005, -0.021 | schematic, `droop_fallback` on this tree at 25414ca |
| `fallback_stretch_worst`: the largest change of any cycle within 20 ns of that edge, 2.0 and 4.0 GHz | within ±1% | -0.091 | +0.156 | -0.123 | schematic, `droop_fallback` on this tree at 25414ca |
| `fallback_power`: analog power at 4.0 GHz from `vtile` and `vclk`, ring core on `vclk` | <= 1.2 mW | 0.754 | | | schematic, `power_fallback` on this tree at 25414ca |

`counting_misses_tt` and `tuning_rising_tt` are the typical-corner rows of the same figures; the sampler and DAC faults aim at them, so each fault reruns one corner.

At band 31, code 63 the fine-array gates swing from -0.178 to 0.465 V (`gate_a`) and 0.375 to 1.006 V (`gate_b`) at tt, and reach -0.184 and 1.049 V at ff (schematic, `tuning`); they are printed, not bound. Also measured: the DAC draws 30.3 uW at tt (23.8 uW ss, 39.4 uW ff; `dac` bench runs on this tree), and the offset divider 8.75 uW at tt. The model's jitter term is 0.096 ps a cycle at tt (estimate, from the reduced jitter run in `make model-table`).

### Junctions, real loads and the re-sized ring

Every transistor of ours carries its source and drain junction area and perimeter from its fins (`cells/devices/README.md`), because the kit's model cards leave the junction section empty. The coefficients are BSIM-CMG's defaults (`cjs` 5e-4 F/m^2, `cjsws` 5e-10 F/m, grading and built-in potential at their defaults), since the cards set none, so the sidewall term dominates at about 0.04 fF a fin and terminal. This is the largest single assumption behind the ring's range: with the junctions and nothing else changed, band 31, code 63 fell from 4.441 to 3.362 GHz at ss. Kit cells are simulated as the kit draws them, with their own extracted parasitics and no junction terms. `tests/test_junction.py` netlists every leaf cell and fails on any transistor without the four terms.

The ring was re-sized for range in four recorded attempts (design notes): 100-fin stages (two in series), the bank 1.82 times the first design's with 7 switch fins a unit, no fixed capacitor, and the fine array at 165 fF and 614 fins a set. Each off bank switch node is held at mid-supply by two equal resistors from a one-fin inverter of the switch's own gate signal, so the node swings inside the rails and no current flows while the switch is on. The fine DAC has 40 transistors, against 202 before (design notes): an eight-tap coarse string of 2 kOhm segments whose ends carry binary trim sections for the three low bits, a three-level switch tree for the three high bits, and an 800 fF output capacitor.

Every output that feeds the logic drives the logic's first cell behind a wire estimate (`pcl/loads.py`): `div_clk` the BUFx12f that the flow places at the centre of its registers, `ref_clk` the tree's BUFx8 root, and each state bit the BUFx2 that the flow's hold repair puts on its port, with the flow's own resistance and capacitance a micron. The divider tap's last stage is 6 fins for the prescaler's 1.6 fF clock, the output tap's 24 fins for the 20 fF spine input, and the dummy tap carries the prescaler's clock load.

### Tuning at tt

From the `tuning` bench at tt (schematic): the ring with the transistor DAC and offset divider, codes through the kit cells, read after the slow nodes settle.

| Band | Fine 0 (GHz) | Fine 63 (GHz) |
|---|---|---|
| 0 | 1.1052 | 1.1814 |
| 15 | 1.7711 | 1.9776 |
| 16 | 1.8419 | 2.0676 |
| 31 | 4.5904 | 6.1844 |

The fine gain is taken over the segments 6-19, 19-32, 32-44 and 44-57, because a one-code slope also carries the DAC's DNL. The worst band at tt reads 18.7, 21.3, 24.2 and 24.8 MHz a code (band 30). The bench reads codes 0, 6, 19, 32, 44, 57 and 63 in two chains, each sweeping every band at a fixed code, so the fine arrays' gates start settled at each point; each point is a 2-cycle run from its neighbour and a 1-cycle read on `xring.n1` at 60 time steps a cycle. Its reads agreed with 6-cycle reads at band 24 and at the carries 0/1, 15/16 and 30/31 within 0.03% at tt on the ring before its re-sizing (`--check`); the check has not been run on the present ring.

The droop bench drives `vtile` from a 35 mV step with a 100 ps edge behind 0.5 Ohm and 1 pH in series, with 20 pF of decoupling at the pin, and 34.9 to 35.0 mV reaches the pin. `vclk` sits behind a network of its own with the same values and does not move. The stretch is that of the third whole output cycle after the edge's midpoint, worst over an edge placed at a rising and at a falling output edge.

### Fallback mode

In fallback the ring core runs from `vclk`, the clock generator's own quiet rail, instead of `vtile`, so a tile that must not see its clock stretch keeps a steady period through a droop. `pcl_ring_supply` joins the rails to the ring core's rail `vring` through two rvt PMOS switches of 2,600 fins each, one from `vtile` and one from `vclk`. Their gates are driven break-before-make from the `fallback` input by a kit inverter and two of the kit's smallest NAND gates, each of which pulls its switch's gate low only once the other switch's gate is above its threshold. The drivers run from `vclk`, so an off switch's gate is never below the rail that `vring` follows while `vtile` droops. `fallback` low (reset) is the adaptive mode.

| Rail | Blocks |
|---|---|
| `vring` | ring inverters, band banks' hold taps, band code inverters, DAC string, offset divider, first stage of each tap buffer |
| `vtile` | fine code buffers, the last stage of the divider and dummy taps, the output tap `pcl_out_buf`, prescaler, sampler, reference buffer |
| `vclk` | the switches' drivers |

The band code inverters sit on `vring` because an on bank switch's gate drive sets its resistance, and with it the ring's frequency: on `vtile` they moved the fallback ring by -0.45% in a tile droop at ss (design notes). The output tap stays on `vtile` in this tree, so `clk_out`'s own delay still follows the tile. Its first stage moves to `vring` with the clock gate, which is built into that tap.

Each switch is sized for two things. Its drop costs the ring 0.84% of its frequency at ss, band 31, code 63 (4.3718 GHz with `vring` tied to `vtile`, 4.3351 GHz through the switch), under the 1% aimed at, and 0.89% at tt, band 27, code 42 (settled reads on the ring deck). The two drains add about 0.2 pF to `vring` (estimate from their junction terms), a pole near 1 ps behind 4.9 Ohm, so the adaptive mode keeps its whole droop stretch:

| Stretch with the switch against without (`droop`, third cycle) | tt | ss | ff |
|---|---|---|---|
| 2.0 GHz, with / without (%) | 11.057 / 11.019 | 11.210 / 11.204 | 9.906 / 9.891 |
| 4.0 GHz, with / without (%) | 10.646 / 10.612 | 9.862 / 9.889 | 9.672 / 9.660 |
| `stretch_ratio_2g`, `stretch_ratio_4g` | 1.0035, 1.0032 | 1.0005, 0.9972 | 1.0015, 1.0012 |

The stretches without the switch come from `python3 benches/droop.py --bare` at each corner, which ties `vring` to `vtile` with no switch, and are kept in `benches/droop_bare.json`. The `droop` bench prints each ratio against them. Schematic, bench runs on this tree at 25414ca.

The benches tie `vclk` to the corner's supply through its own 0.5 Ohm (the ring deck) or through the same 0.5 Ohm, 1 pH and 20 pF network as the tile's grid, which never moves (the droop benches). `fallback` is held by an ideal source behind 100 Ohm, as the codes are.

Fallback beside the adaptive mode (the table of the plan's Modes section). Schematic, bench runs on this tree at 25414ca, with `python3 benches/droop.py --fallback`, `python3 benches/power.py --fallback` and the adaptive benches named:

| Figure | Bound | Fallback tt | ss | ff | Adaptive tt | ss | ff |
|---|---|---|---|---|---|---|---|
| period change at `clk_out` in the third cycle after a 35 mV, 100 ps droop of `vtile`, 2.0 GHz (%) | fallback within ±0.5, adaptive >= 2.5 | +0.001 | 0.000 | -0.005 | 11.057 | 11.210 | 9.906 |
| the same at 4.0 GHz (%) | as above | -0.007 | -0.010 | -0.021 | 10.646 | 9.862 | 9.672 |
| worst period change of any cycle within 20 ns of the edge, 2.0 and 4.0 GHz (%) | fallback within ±1 | -0.091 | +0.156 | -0.123 | | | |
| range, overlap, fine gain ratio | the specification's rows | the adaptive figures (same ring, same drop) | | | `tuning` (below) | | |
| analog power at 4.0 GHz, both rails (mW) | <= 1.2 | 0.754 (`vtile` 0.074, `vclk` 0.680) | | | 0.754 (`vtile` alone) | | |
| shortest pulse at `clk_out` while the gate opens or closes | >= 45% of the period | not built (the clock gate) | | | | | |

In fallback the largest change within 20 ns is in the first cycle after the edge (-0.09% at tt, +0.16% at ss, -0.12% at ff), where the output tap, still on `vtile`, changes its delay. Over the last ten cycles of the 20 ns the ring itself is within 0.05% of its period before the edge. Fallback's codes come from the search in fallback at each corner and land within 0.04 code of the adaptive search's. The ring, its banks and its fine control are the same in both modes and the switches are equal, so a settled read at the same codes differs by 0.01% between the modes (tt and ss), and fallback keeps the adaptive range, overlap, fine gain and jitter. Its frequency follows `vclk` as the adaptive ring follows `vtile`: at tt, band 27, code 52 (4.0 GHz), d ln f / d `vtile` is 2.861 /V in adaptive mode and d ln f / d `vclk` 2.859 /V in fallback, 0.716 ps of period a millivolt (schematic, lasting response over a 35 mV step, `make mode-change` at db774a6).

Adaptive rows with the switch in series (schematic, bench runs on this tree at 25414ca unless named; the other rows are left to CI). `model_agreement` is not met at tt: the ring runs 0.9% slower at the same codes, the loop bench's start moves from fine 40.77 to 43.05, and the single transistor step fits 51.58 ns where the model's 16 start phases spread from 48.6 to 74.7 ns (design notes). It stands on the pending list.

| Bench | Corner | Figures | CPU |
|---|---|---|---|
| `tuning` | ss | `freq_min` 0.6744 GHz, `freq_max` 4.3379 GHz, `band_overlap` 43.71% (0/1), `fine_gain_ratio` 1.213 (band 30), no non-rising point, `bank_vmax` 0.633 V | 434 s |
| `tuning` | tt | 1.0958 GHz, 6.1400 GHz, 58.64% (20/21), 1.332 (band 30), no non-rising point, 0.681 V | 348 s |
| `droop` | tt | `droop_stretch_2g` 11.057%, `droop_stretch_4g` 10.646% | 187 s |
| `droop` | ss | 11.210%, 9.862% | 178 s |
| `droop` | ff | 9.906%, 9.672% | 183 s |
| `power` | tt | `analog_power` 0.754 mW (ring core 633 uW, taps 66 uW, DAC 30 uW), 3.0 mV mean drop from `vtile` to `vring` | 124 s |
| `jitter` | tt (972efeb) | `period_jitter` 0.1000 ps (estimate), ring core 0.633 mW on `vring` | 175 s |
| `loop` | tt (a2c867e) | `locked` 1, `step_agreement_pct` 28.62 (not met; 11.93 on the tree before the switch, run the same way), `agreement_windows` 4, every window counted right with the right sign | 789 s; 1,072 s with the sign-off command's netlist |

**Change of supply.** `make mode-change` (`benches/mode_change.py`) runs the ring deck at tt at the 4.0 GHz codes of the adaptive search (band 27, code 52), switches `fallback` high with a 10 ps edge after 4 ns and low again 24 ns later, and reads `vring`'s cycle means, the ring's periods and `clk_out`. The enable of the clock gate falls 2 ns before each change and rises 6 ns after it. Schematic, on this tree (135 CPU-seconds):

| Change | Both switches off | `vring` at its lowest | `vring` within 1 mV of its level | Ring over the last 4 ns against the adaptive read at the same codes | Longest period during the change |
|---|---|---|---|---|---|
| adaptive to fallback | 823 ps | 131 mV below | 2.62 ns after the edge | 3.9888 GHz, +0.011% | +61% |
| fallback to adaptive | 823 ps | 122 mV below | 2.61 ns after the edge | 3.9886 GHz, +0.005% | +55% |

Neither change turns both switches on at once. Through the break the ring runs on `vring`'s own charge, so its period stretches by up to 61% while the gate is closed. No pulse reaches `clk_out` while the gate is shut around a change, the shortest of its 143 pulses is 50.2% of the adaptive period, and the first pulse comes 0.48 and 0.54 ns after the enable rises. The logic waits 8 reference cycles (32 ns) after a change of `fallback` before it opens the gate, which covers the 2.62 ns with room for the corners, where the change was not run. The frequency after the change is within ±0.5% of the adaptive one at the same codes, so a stored point keeps its codes across modes. The ring's frequency follows `vclk` in fallback as it follows `vtile` in the adaptive mode: 2.846 and 2.845 /V, 0.7135 ps of period a mV at 4.0 GHz. A run at db774a6, before the gate and the new DAC, read 2.63 ns, 825 ps and -0.026%.

**The DAC left on `vtile`.** `tests/faults/dac_on_vtile.patch` hangs the DAC string from `vtile` in the analog top level and the ring deck. No fallback row catches it: `v_fine` follows the tile only through the DAC's output pole of 5 to 8 ns, so the third cycle moves by under 0.1% and the worst change within 20 ns stays under 1%: `fallback_stretch_4g` reads +0.082, +0.043 and +0.051% at tt, ss and ff against ±0.5%, and `fallback_stretch_worst` +0.850, +0.700 and +0.630% against ±1% (`droop_fallback` on patched copies, 246, 220 and 313 CPU-seconds). Without the slip the same rows read -0.007, -0.010 and -0.021% and -0.091, +0.156 and -0.123%. The fault has no `[[fault]]` entry and stands on the pending list.

### Every wire load doubled

Nothing analog is drawn on this kit, so the layout's stand-in is the `tuning` bench with every wire load of the ring doubled (`tuning_wire2`, `python3 benches/tuning.py --wire 2`), with the same transistor DAC and reads. Schematic, CI run at 2bf4b7d; margins are to the specification's limits.

| Row | Corner | Wire 1 | Wire 2 | Change | Margin, wire 1 | Margin, wire 2 |
|---|---|---|---|---|---|---|
| `freq_min` (GHz) | tt | 1.1052 | 1.1041 | -0.10% | 44.7% | 44.8% |
|  | ss | 0.6805 | 0.6798 | -0.10% | 66.0% | 66.0% |
|  | ff | 1.8103 | 1.8088 | -0.08% | 9.5% | 9.6% |
| `freq_max` (GHz) | tt | 6.1888 | 6.0936 | -1.5% | 54.7% | 52.3% |
|  | ss | 4.3746 | 4.2931 | -1.9% | 9.4% | 7.3% |
|  | ff | 8.6150 | 8.5111 | -1.2% | 115.4% | 112.8% |
| `band_overlap` (%) | tt | 58.68 (20/21) | 58.11 (23/24) | -0.57 points | 18.7 points | 18.1 points |
|  | ss | 43.72 (0/1) | 43.63 (15/16) | -0.09 points | 3.7 points | 3.6 points |
|  | ff | 70.03 (26/27) | 69.75 (23/24) | -0.28 points | 30.0 points | 29.8 points |
| `fine_gain_ratio` | tt | 1.3215 | 1.3161 | -0.005 | 0.68 | 0.68 |
|  | ss | 1.1923 | 1.2042 | +0.012 | 0.81 | 0.80 |
|  | ff | 1.5670 | 1.5666 | -0.000 | 0.43 | 0.43 |

The `freq_max` margin at ss moved most: the wire load is fixed, so it is the largest share of a node's capacitance at band 31, where the bank is mostly off.

### Route on the ring nodes (estimate)

Each ring node joins 642.5 fF of bank and fine series capacitors, so its route is tens of micrometres. `make tuning-route` reruns the `tuning` bench at ss with an estimate from `pcl/route.py` on every ring node: the node's capacitors as one square at 2 fF/um^2 (321 um^2), a route of half its perimeter (35.8 um) at the flow's 0.1845 fF/um for M2 (6.6 fF), and 10% of each capacitor's value from its lower plate to `vss` on the switch or gate node (64 fF a node). It is a margin figure, not a CI row (schematic with the estimate, a run of `make tuning-route` on this tree, 417 CPU-seconds).

| Row at ss | Plain (CI run) | With route and lower plates |
|---|---|---|
| `freq_min` (GHz) | 0.6805 | 0.6280 |
| `freq_max` (GHz) | 4.3746 | 2.1533 |
| `band_overlap` (%) | 43.72 (0/1) | 39.88 (0/1) |
| `fine_gain_ratio` | 1.1923 | 1.1388 |

The top falls under the specification's 4.0 GHz, almost wholly through the assumed lower-plate share: at band 31, code 63 the switches are off and the MOS capacitors depleted, so nearly every lower plate loads the ring node there (design notes). A drawn ring needs capacitors with a much smaller lower-plate share, or the top won back elsewhere, before this estimate can stand as a margin.

### Random jitter (estimate)

`benches/jitter.py` estimates the random period jitter at 4.0 GHz at each corner, from `pcl/jitter.py`. The ring runs at the corner's stored 4.0 GHz codes (checked by a settled read). The impulse sensitivity function of each ring node comes from 24 charge kicks of 0.5 fC one cycle apart in one transient, at 200 points a cycle; halving the charge once moves it by 2.7% (tt), 2.2% (ss) and 1.1% (ff). `.noise` (KLU off) at 20 bias points of the cycle gives each device's noise current into its held ring node, with the taps' nodes held too. The flicker part is read at 100 MHz and the white part at the ring's own frequency, since the ISF's square lies 98% in its fundamental and the band banks' switches, seen through their capacitors, grow noisier with frequency (5% of a node's noise at 4 GHz at tt, against 0.5% at 100 MHz). The noise that reaches the fine control (the DAC's resistors and switches, the offset divider and the gate-bias resistors) enters through the measured tuning gain, +1.42 GHz/V at `v_fine` and -1.42 GHz/V at the gate bias (tt). Phase noise is integrated from 10 kHz.

| Source, period jitter (ps rms) | tt | ss | ff |
|---|---|---|---|
| ring devices, white | 0.0991 | 0.1266 | 0.0679 |
| ring devices, flicker | 0.0046 | 0.0046 | 0.0040 |
| fine control (DAC, offset divider, gate bias) | 0.0122 | 0.0154 | 0.0110 |
| total, `period_jitter_ps` | 0.1000 | 0.1277 | 0.0689 |
| 4.0 GHz codes (band, fine) | 27, 50 | 31, 41 | 21, 42 |
| ring core power, stages and band banks (mW) | 0.644 | 0.390 | 1.044 |
| `fom_dbc_hz`, the white part | -166.0 | -166.0 | -167.2 |
| `fom_limit_dbc_hz`, 7.33 kT/P at the corner's temperature | -165.2 | -163.9 | -166.3 |
| one stage's S VDD/(4kT I), charging and discharging | 2.44, 2.80 | 2.24, 2.68 | 2.57, 2.83 |
| CPU | 119 s | 117 s | 116 s |

All figures are estimates from bench runs of `jitter` on this tree, one run a corner, two at a time. The worst, 0.128 ps at ss, is under the 1.5 ps limit and the 0.8 ps stretch. The row table above still holds the CI run at 2bf4b7d, which read the white part at 100 MHz and gave 0.0977, 0.1275 and 0.0676 ps. Reading it at the ring's frequency raised the white variance by 4.8% at tt, 0.2% at ss (band 31, where every bank switch is off) and 4.1% at ff.

The figure of merit is FoM = L(f) - 20 log10(f0/f) + 10 log10(P/1 mW) of the ring devices' white part, with P the ring core's power from a short metered run of the bench's own. The ideal-device figure beside it, 7.33 kT/P, is the step-input ring model L(f) = (2kT/P)(1 + S VDD/(4kT I))(f0/f)^2 with the charging device's noise per unit current S VDD/(4kT I) taken as 8/3 (gamma = 2/3 at a threshold of half the supply). It is a reference, not a bound. The estimate sits 0.8 dB (tt), 2.1 dB (ss) and 0.9 dB (ff) under it. The kit's stacks average 2.62, 2.46 and 2.70 against that 8/3 (a stage's input at a rail and its output held at mid-supply), so with the kit's own ratio the model gives 7.24, 6.92 and 7.40 kT/P and the estimate still sits 0.7, 1.8 and 0.9 dB under it. No factor is missing from the `.noise` path, which the second known answer below checks from the noise deck to the period variance. We have not traced the remaining gap to one assumption of the step-input model (a constant charging current from rest, all of a transition's noise remembered up to the mid-supply crossing).

The method is checked on two cases with a known answer (`tests/test_jitter.py`, a small ring of kit devices at tt). In both, the transient carries seeded piecewise-linear white currents (100 samples a cycle) and the ring's period jitter is measured over 300 cycles (standard error 4.1%).

| Case | Predicted | Simulated | Bound |
|---|---|---|---|
| 6e-23 A^2/Hz injected into one node, the density typed in | 0.996 ps | 0.990 +- 0.041 ps (+0.6%) | 20% |
| an 820 Ohm resistor's 4kT/R on every node, the density from `.noise` | 0.998 ps | 0.980 +- 0.040 ps (+1.8%) | 10% |

The resistors of the second case follow their nodes through unity-gain sources, so they load nothing in the transient while `.noise` still sees their noise at the held nodes. Its density passes through the method's own hold sources, noise reader, device split and node sum, and reads 4kT/R within 1e-6. Half and twice the variance would read -28% and +44% against its 10% bound. Over seeds 31 to 36 with 200 samples a cycle (the test's functions run outside pytest) the prediction ran 2.4 to 6.5% over the simulation. The jitter tests take about 60 CPU-seconds (`python3 -m pytest tests/test_jitter.py` on this tree).

![Phase noise by source at tt](doc/phase_noise_tt.png)

### Mismatch

`benches/tuning_mc.py` (tt, schematic, CI run at 2bf4b7d) adds `delvtrand = agauss(0, 0.02, 3)` to every transistor, the DAC's and the offset divider's included: sigma 6.67 mV, 20 mV at 3 sigma. The seeds are 101, 202, 303, 404 and 505, each set through `.option seed`. All 323 devices draw their own value (6.30 to 6.88 mV over the five seeds). Each seed reads the bands around the carries 7/8, 15/16 and 23/24 and both ends.

Over the seeds the least overlap ranges from 59.3 to 60.1%; the worst is 59.34% (seed 202, 15/16) and the largest gain ratio 1.319 (seed 202, band 31). Over the seeds `freq_min` spans 1.094 to 1.111 GHz and `freq_max` 6.130 to 6.213 GHz. The run took 569 CPU-seconds. The bench reads no band below 7, so the least overlap of the nominal ring at ss (bands 0/1) has no mismatch run; at tt the nominal least overlap is 58.7% at 20/21.

### Counting at N = 10 11/16

`benches/counting.py` runs the prescaler and the sampler as transistors with the ring, driven at N = 10 11/16, and `pcl_ctrl` in d_cosim, preset to N16 = 171 with the gain word 1 so the codes do not move. Each window's count is checked against the ring's own edges; `count_misses` is a row of the project's own configuration at every corner. The codes come from the corner's fit, a settled read and secant hops, within 1/32 of the target N. `div_clk`, `ref_clk` and the state bits drive the logic's first cells behind their wire estimates. Schematic with RTL, CI run at 2bf4b7d:

| Corner | Band, fine | Ring N | Windows (counts) | Misses | CPU |
|---|---|---|---|---|---|
| tt | 23, 11 | 10.669 | 4 (43 42 43 43) | 0 | 519 s |
| ss | 28, 18 | 10.678 | 4 (43 42 43 43) | 0 | 381 s |
| ff | 12, 30 | 10.671 | 4 (43 42 43 43) | 0 | 689 s |

The fault `fault_sampler_edge` (a sampler clocked on the falling reference edge, `tests/faults/sampler_edge.patch`) gave 3 misses at each corner when applied by hand to a copy of the ring before its re-sizing (3 of 4 windows at tt, 3 of 5 at ss, 3 of 4 at ff). signoff's fault check now reruns `counting_misses_tt`, the same figure at tt, with it.

### Clock gate

`pcl_clk_gate` sits on the output tap, between ring node n2 and `pcl_out_buf`. Its first stage is the 4-fin inverter that every tap starts with, so each ring node still sees the same input load. That stage's output `ck` feeds a NOR gate, whose output is NOT (`ck` OR `enb`), and clocks two master-slave flops of transmission gates through a local two-inverter buffer. The flops retime `clk_en`, and `enb` is the inverse of the second flop's output. The flops take the enable on the rising edge of `ck` and change their output while `ck` is high, when `ck` alone holds the NOR's output low. The gate therefore opens and closes only between pulses, so `clk_out` stops low after a whole pulse and restarts with a whole pulse. `clk_en` comes from the logic and is asynchronous to the ring, so a first flop that goes metastable gets a whole ring cycle to settle before the second takes its output. `pcl_out_buf` (4 then 24 fins) follows the gate and drives the spine, so the clock path from n2 to `clk_out` is four stages where it was two. The gate has 44 transistors and 108 fins. On this tree every stage of the gate and the buffer runs from `vtile`.

`benches/gate.py` runs the ring deck at band 31, code 63, the fastest point at each corner, with the transistor DAC and offset divider and `clk_out` into its 20 fF spine load. `clk_en` drives the kit BUFx2 that feeds the gate, from an ideal source with 10 ps edges behind 100 Ohm. One transient of 221 ring cycles at 60 steps a cycle, started from a settled read, carries 24 toggles. Each toggle closes the enable at a seeded phase of a ring cycle, holds it low for 5 cycles, reopens it at another seeded phase and holds it high for 4 cycles. The phases fall one in each 1/24 of the cycle in a seeded order (seed 2024), and the bench prints the widest gap between the phases that the run realised against `ring_clk`'s edges. Pulses are read where `clk_out` crosses half of `vtile`, without hysteresis, so a runt that only just crosses counts. A toggle after which no pulse starts within 3 cycles counts as a pulse of zero width. The measurement is `pcl/gate.py`, tested in `tests/test_gate.py`.

| Figure (schematic, `signoff sim ... gate` at dd84c87) | tt | ss | ff |
|---|---|---|---|
| ring at band 31, code 63 in the run (GHz) | 6.1835 | 4.3719 | 8.6059 |
| `gate_min_pulse`, shortest pulse (% of the period) | 50.19 | 49.90 | 50.32 |
| widest pulse (%) | 50.24 | 49.96 | 50.45 |
| `gate_runts` | 0 | 0 | 0 |
| pulses in the run | 101 | 101 | 102 |
| latest start of a pulse after a close (ring cycles) | 1.82 | 1.81 | 1.83 |
| widest gap between realised toggle phases, closing and opening (cycles) | 0.067, 0.079 | 0.073, 0.087 | 0.067, 0.073 |
| CPU, settled read and toggled run | 113 s (16, 97) | 111 s (14, 97) | 132 s (19, 113) |

A rerun at 889c7d4, whose ring deck guesses the latches for an operating point from rest, gave the same figures in 120, 130 and 120 CPU-seconds (tt, ss, ff).

With the gate in place, `signoff sim` at 17330a9 read at tt: `analog_power` 0.7722 mW (the taps with the gate 75.7 uW of it), `droop_stretch_2g` and `_4g` 11.016 and 10.603% at `clk_out`, and `period_jitter` 0.0991 ps (estimate), against 0.762 mW, 11.02 and 10.61% and 0.098 ps in the table above. These took 161, 257 and 160 CPU-seconds on a machine shared with other jobs. `counting` at tt, whose closed-loop deck then held `clk_en` high at `pcl_analog`'s port, read 0 misses over 4 windows in 220 CPU-seconds (at 17330a9). ss and ff were not rerun for these benches, and `loop`, `model`, `dac`, `prescaler`, `tuning_wire2` and `tuning_mc` were not rerun at all.

We checked that the bench sees a gate without its retiming: with `enb` taken straight from the enable's kit buffer (a patched copy of the netlist at dd84c87, run at ff), the shortest pulse read 1.68% of the period. `gate_runts` stayed at 0 in that run, because an unretimed gate shuts at once. It catches a gate that shuts late or passes a pulse after it has shut, as the tests show.

`tuning` with the gate in place, schematic, `signoff sim` at dd84c87 (ff and `tuning_wire2` were not rerun):

| Row | tt | ss |
|---|---|---|
| `freq_min` (GHz) | 1.1052 | 0.6805 |
| `freq_max` (GHz) | 6.1873 | 4.3738 |
| `band_overlap` (%) | 58.66 | 43.72 |
| `fine_gain_ratio` | 1.3247 | 1.2155 |
| `bank_vmax` (V) | 0.6837 | 0.6365 |
| CPU | 299 s | 405 s |

The top moved by -0.02% at tt and ss against the CI run at 2bf4b7d, since n2 still sees the same first stage. The 44 transistors slow every ring deck. The same settled reads at tt (bands 16 and 31, three runs each) took 4 to 42% longer than on the tree before the gate, on a machine shared with other jobs, so the spread is wide. We expect the ring-deck benches to grow by about 15% and CI by about 20 CPU-minutes with the `gate` bench, which takes it past the 200 CPU-minutes that a 2-core machine finishes in its 120 minutes; CI has not been run on this tree.

### The crossings

`make crossings` runs each block's shortest bench at the four crossings of the specification's ranges, outside CI, from `benches/crossings.toml` (`signoff sim benches/crossings.toml BENCH --corner CASE -D case=CASE`), and writes `build/crossings/results.md`. Schematic; the `dac`, `prescaler`, `droop` and `power` columns come from one run of `make crossings` at e388dd9's tree, and the `tuning` and `counting` columns from `python3 benches/crossings.py --bench tuning counting` at ee71de1's tree. Both trees predate the junction terms, the real loads and the re-sized ring and DAC, and the crossings have not been rerun since, so the tables below describe the earlier ring. The `gate` bench is listed in `benches/crossings.toml` but has not been run at the crossings.

| Case | Process, supply, temperature, passives | `dac_ripple_lsb` | `dac_tau_ns` | `prescaler_recovery` | band 31 top (GHz) | `droop_stretch_2g`, `_4g` (%) | `analog_power` (mW) |
|---|---|---|---|---|---|---|---|
| slow_cold | ss, 0.665 V, -40 C, x1.15 | 0.693 | 11.54 | 5 | 5.149 | 13.68, 12.75 | 0.354 |
| fast_hot_low | ff, 0.665 V, 125 C, x0.85 | 0.719 | 7.35 | 5 | 6.560 | 10.11, 9.54 | 0.462 |
| slow_passives_low | ss, 0.665 V, 125 C, x0.85 | 0.628 | 8.32 | 5 | 4.726 | 10.53, 9.77 | 0.317 |
| fast_passives_high | ff, 0.735 V, -40 C, x1.15 | 0.616 | 11.15 | 5 | 8.453 | 9.62, 9.16 | 0.727 |

| Case | `freq_min` (GHz) | `freq_max` (GHz) | `band_overlap` (%) | `fine_gain_ratio` | `counting_misses` (windows) | CPU, tuning and counting |
|---|---|---|---|---|---|---|
| slow_cold | 0.752 | 5.152 | 46.5 | 1.20 | 0 (5) | 273 s, 429 s |
| fast_hot_low | 1.343 | 6.564 | 67.2 | 1.35 | 0 (4) | 162 s, 349 s |
| slow_passives_low | 0.869 | 4.729 | 55.3 | 1.24 | 0 (4) | 218 s, 302 s |
| fast_passives_high | 1.408 | 8.457 | 63.0 | 1.52 | 0 (5) | 178 s, 520 s |

Every row bound at every corner is met at the crossings. `dac_tau_ns` exceeds 10 ns where the passives are 15% high; that row is bound at tt only, and the model takes each corner's own time constant. The worst DNL was -0.141 LSB (fast_hot_low). At slow_cold the 2.0 GHz search lands at band 22, fine 59.5, and the tuning bench's first run at band 0 needed twice its usual length (see the design notes).

### The loop model

`pcl/model.py` is the one behavioural model. `Fit` holds one corner's parameters: the 32 band periods with the fine curve (a ring law in the bank capacitance with a square term and an inverse term in the node period, both moving with the fine shortening, fitted to 21 ring reads with the transistor DAC and the supply runs' reads; the fit starts both from a typical guess and from the linear law's own solution and keeps the better), the supply sensitivity, the DAC pole, and the prescaler, sampler and div delays, with the delay of each Johnson line and the sampler's decision for each state. The DAC pole follows the code: the DAC's output resistance at every code (one DC run with a probe current) times the load that one loaded step 16 codes into the slowest code gives, with a fast and a slow share. `Loop` drives the Verilator build of `pcl_ctrl` (the C shim in `pcl/shim/`, loaded with ctypes) edge by edge from the ring's exact phase, and records every reference cycle. `pcl/model.py` holds the equations and the loop; the block runs that make a fit live beside it in `pcl/fitting.py`, whose `fit_corner` makes the fit from the corner's own block runs, and both the `model` and the `loop` bench call it. The sampler takes a Johnson state when the line change into it comes before the sampler's decision for that state, both measured in the counting fit (design notes, "Window agreement"), and the sampled state reaches the logic the fitted sampler delay after each reference edge. The jitter term is a random walk of phase whose per-cycle variance comes from `pcl/jitter.py`, the code of the `jitter` bench, run at each corner with 12 kicks and 10 bias points, and scaled with the period.

| Fit (CI run at 2bf4b7d) | tt | ss | ff |
|---|---|---|---|
| band 0, code 0 to band 31, code 63 (GHz) | 1.104 to 6.170 | 0.681 to 4.370 | 1.817 to 8.826 |
| DAC time constant at code 32, slow share (ns) | 7.98 | 10.58 | 5.85 |
| DAC output resistance, codes 0 to 63 (kOhm) | 1.27 to 6.33 | 1.79 to 7.94 | 0.96 to 4.93 |
| prescaler, sampler delay, into the logic's first cells | 27.6, 80.4 ps | 40.4, 125.6 ps | 19.5, 51.5 ps |
| lasting supply sensitivity near 2 and 4 GHz | 2.93, 2.63 /V | 2.90, 2.52 /V | 2.60, 2.54 /V |
| `div_clk` to the counters (flow; 184.3 and 88.1 ps since `make flow` on this tree) | 191.5 ps, slow | 191.5 ps, slow | 91.1 ps, fast |

The table's ring figures come from the earlier law, which read band 31, code 63 at ff 2.4% above the `tuning` bench and was judged only on its own points. The present law is fitted to codes 0 and 63 at bands 0, 4, 8, 16, 24, 28 and 31, to code 63 at bands 1 and 2 (one band a bank bit, the top and both ends) and to band 16 at its fine knots. `Fit` keeps the law's period of every band at code 0, band 16's fine curve, and each band's fine span as a multiple of band 16's (`fine_band_scale`), so the model follows the law exactly at codes 0 and 63. The `model` bench judges the law against six short ring runs that the fit never takes, bands 7, 15 and 23 at codes 0 and 63, where the bank's bits combine. Each starts from the fit's read at the same code and the next band (`ring_law_residual`, at most 0.3%).

| Ring law (`model` bench, this tree, schematic) | tt | ss | ff |
|---|---|---|---|
| worst residual over its own points | 0.046% | 0.040% | 0.019% |
| worst held-out residual | +0.173% (band 23, code 63) | +0.199% (band 23, code 63) | +0.151% (band 15, code 63) |
| fine span of band 31 against band 16 | 0.9485 | 0.9383 | 0.9517 |

Every held-out read comes out slower than the law, most at code 63. The committed typical table (`make model-table` on this tree) is within 0.21% of the `tuning` bench's reads (run at tt on this tree, schematic) at codes 0 and 63 of every band and within 0.29% at every code, the worst at code 57 of band 31. The table it replaced missed those reads by up to 3.2% (code 63 of bands 23 and 27). The fine curve's shape is band 16's in every band, while the `tuning` reads at tt put code 32 at 0.527 to 0.540 of the span, depending on the band, which accounts for most of the worst miss at the middle codes.

The `div_clk` delay is the flow's insertion delay plus the counters' clock-to-output (`flow/timing.json`); the model's figures were the same with it as with the earlier 150 ps estimate at every corner (bench runs of `model` on the ring before its re-sizing).

The fit takes the fine curve as measured, so a curve that falls with the code is modelled too, and the DAC step is rerun over 160 ns when 40 ns cover less than 1 - 1/e^2 of it. The DAC's settled output at every code (the same DC run) gives its DNL, and the model's DAC moves to that level, not to the whole code. The cold-start sweep ends at the first start that never locks: the `model` bench then prints `cold_start_ns` at the run's length (4000 ns), a lower bound that fails the row, and leaves out the figures that need lock. The `loop` bench's fit has no jitter term.

The loop's gains differ from the plan's first sizing. The short-window gain word is 2688 / (span + 1), a loop gain of 1/6 a window on the mean slope between fine 0 and 63. The three reference cycles of count latency and the DAC pole raised the first sizing (1/4) to 5.1 to 6.2 MHz, and 3/16 read 4.66 MHz at the cold start of largest loop gain, whose band stepped after its gain step (design notes). The bandwidths are taken at that start: the largest gain word times the fine curve's local slope at the locked code over every cold start, with the relock from the far end of N. The long window uses a quarter of the short gain, and the reset wait is 32 ns. The `model` bench runs cold start over 16 start phases a target (64 phases gave 1128, 1320 and 1256 ns at tt, ss and ff on the ring before its re-sizing).

The `model` bench also runs the supply excursions: ±35 mV with a 100 ps edge, 50 ns, 200 ns and 1 us long, at N = 8 and 16, locked (four offsets against the long windows) and 20 ns after a `go`. It prints the highest cycle mean above target after each ends (`excursion_overshoot`, at most 0.5%), the time until every later cycle is within ±0.5% (`excursion_recovery`, at most 300 ns) and, for 5 us excursions, the time above +0.5% (`excursion_fast_time`, at most 200 ns). An excursion that raises `lol` or never recovers is a miss. It prints the locked period spread from the code dither (rms and peak to peak over 1 us after each cold start's lock, worst start) and the supply sensitivity at 4 GHz in ps a mV, the budget a tile's timing needs beside the random jitter.

`make model-table` writes `pcl/typical_fit.json` from the block runs at tt. The `logic` bench drives the RTL around that table. Its record checks hold every window to the documented rules, not to the RTL's arithmetic: the band trial keeps its bit when the count is at or below target; the fine code moves against a window's error by gain x error / 1024 codes on a short window and / 4096 on a long one, within one LSB; a code at a rail steps the band, or holds in lock while the error is within the hold threshold; a hold keeps the codes from before the excursion for up to 20 windows, the window that ends it is not integrated, and one that outlasts it raises `lol`; `lock` and `lol` change only for those causes or a command; `cal_fail` rises only at a rail of band 0 or 31, on a gain span under 4 counts, or at the calibration's time-out; `clk_en` is low in every record of the reset wait, the band search, the gain step and a change of supply, the supply changes only while `clk_en` was already low, and the gate stays closed for 8 reference cycles after it. Its cases cover every register (reset values, read-back, unused bits, read-only addresses, refused targets and point words, each flag set and cleared by writing one, a store out of lock refused), open loop on both supplies at three codes with each window against the ring's true count and `LAST_COUNT` against the last, a point stored in each mode and go between them four times with the gate's order and the 400 ns relock bound from the command, points written by software in either mode and relocked to, the gate through three calibrations, telemetry against the model's own window counts and three excursions, a droop of `vtile` in fallback that leaves the ring alone, the four stored points in every order, an empty point, unreachable targets, refused targets, reset during the band search, window counts against the true count at N = 9, 9 1/8, 10 11/16 and 15 7/16, the rail cases, the relock gains, lasting droops, every supply excursion of the model bench with both offsets and within a relock, the track command, a fine curve that is flat or falls, a calibration that times out, TARGET writes within reach, beyond reach to a stored point, beyond reach without one, during the band search and during the gain step, and fixed-seed sequences of random commands that also change the mode, enter open loop, write points and clear flags. The `reset` bench runs `pcl_ctrl` in Icarus from an all-unknown start and counts unknown outputs after reset, reading every address in turn through a cold start, a store, go to a stored and to an empty point, a preset, go to a point written by software in fallback, open loop back in adaptive, refused writes, a flag clear and a track command.

In the model the ring runs from `vclk` in fallback, held at the nominal supply, so excursions of `vtile` leave it alone. The ring's fit is taken as the same in both modes, since the fallback circuit is designed to keep the ring within ±0.5% of the adaptive frequency at the same codes; the fallback ring's own fit comes with its circuit.

| Run on this tree (model, typical table) | Checks | Failures | CPU |
|---|---|---|---|
| `logic`, `signoff sim signoff/peptileclock.toml logic --corner tt` | 272,924 | 0 | 29.6 s (25.5 s run alone) |
| `reset`, `signoff sim signoff/peptileclock.toml reset --corner tt` | 5,994 output samples, 16 unknown before reset | 0 unknown outputs | 0.4 s |
| `counting`, `signoff sim signoff/peptileclock.toml counting --corner tt` (schematic with RTL) | 4 windows | 0 misses | 221.9 s |

A go across modes met the 400 ns relock bound within 12 ns of the command, the gate closed for 12 reference cycles, and a calibration kept the gate closed for 148 reference cycles (149 when it changed the supply), with the ring up to 48.8% above its target while closed (logic bench, `modes` and `gate`). The co-simulation wrapper carries `fallback` and `clk_en` at the end of its output vector. In the transistor decks `clk_en` drives the gate's kit buffer in `pcl_analog`, and `fallback` stays unconnected until the supply switch is built; the `counting` run above shows the wider vector working.

### The closed loop

A whole transistor run that settles from a phase error and holds lock would cost over 30 minutes a corner, so the `loop` bench uses the two-run form, and `locked` is 1 only when every part passes:

1. **Start codes.** The ring law fitted to the corner's ring runs, the first of the model fit's block runs, picks the N16 nearest 15 7/16 whose start and stepped codes stay inside codes 6 to 57. The fit's other block runs (the DAC step, the counting run, the supply and jitter runs) go on beside the search and the transistor run, on a core of their own, which takes them off the bench's critical path. `ring.search` then finds the band by the logic's own rule and the fine code by interpolation, on the ring with the transistor DAC. Its first trial (band 16, fine 32) starts from rest, and every later trial from the nearest earlier read of the run (closest band, then code) with a 2-cycle hop before the usual 6-cycle read; against trials that all start from rest this cut the search's CPU by half or more (tt: 117 to 52 s at 2.0 GHz, 94 to 41 s at 4.0 GHz), with the same bands and fine codes within 0.04 code (bench runs of `droop` and `dac` at tt and ss).
2. **Transistor run.** Every analog block as transistors (`pcl_analog`, kit cells for the codes) and `pcl_ctrl` in d_cosim. The deck solves its operating point with every slow node held at a settled ring snapshot, since a `uic` start leaves the MOS capacitors uncharged. Before the first window the ring must be within 0.3% of the trim's frequency at the whole code the DAC receives. With `hold_short` set, N steps down by one whole N at the first window, and every window of the response must count the ring's own edges and move fine against its error.
3. **Step on the model.** The same preset and step run on the model from 16 start phases. `step_agreement_pct` compares the time constants fitted by least squares over every window's fine code, as a share of the transistors'. Over the start phases the model's fitted time constant spreads by 9 to 11% (half range) at eight windows, which is the resolution of one transistor run, so the row compares against the mean over phases.
4. **Window agreement.** The model runs the step once more from the transistor ring's own phase at the first window's first sample: whole cycles and the fraction from the rises of `ring_clk`, and the Johnson state from the prescaler's probes, which must step through eight legal states in eight ring cycles or the read fails. Every frequency of the fit is scaled by the ring's measured frequency before that sample over the fit's own at the preset's whole code (`model_scale`), since the ring fit alone is 2.2% slow there at tt (0.05% fast at ss). Every window must then count exactly what the transistors counted, and its fine code (four fraction bits) must lie within 1/32 code of theirs. The model runs the same RTL from the same preset words, so with equal counts the codes agree to the bit, and a ring-fit residual reaches a code only through a count, which moves it by 16 gain / 1024 codes (0.92 to 1.05). `agreement_windows` counts the windows that miss, and the bench prints each window's counts and codes with the model's phase against the ring's at the window's last sample and the distance of the nearest state change from the sampler's decision. `sampling_misreads` counts the reference edges of the eight windows at which the model's sampling rule, applied to the transistor ring's own phase, reads another state than the transistors' sampler took.
5. **Settling run on the model.** The same logic from a 3-cycle phase error must raise lock once, hold it for at least 128 ns with `lol` and `cal_fail` low, and count every 64-cycle span after lock within one cycle of 64 N.

| Corner | Start N16, band, fine | Pre-window error | Windows, count misses, sign misses | Time constant, transistors and model | Agreement | Settling: lock, worst span | locked |
|---|---|---|---|---|---|---|---|
| tt | 247, 27, 40.77 | +0.031% | 8, 0, 0 | 63.2, 70.1 ns | 10.9% | 396 ns, +1 cycle | 1 |
| ss | 247, 31, 32.28 | +0.023% | 8, 0, 0 | 47.3, 54.0 ns | 14.2% | 332 ns, -1 cycle | 1 |
| ff | 247, 20, 46.44 | +0.073% | 8, 0, 0 | 56.0, 63.0 ns | 12.4% | 396 ns, -1 cycle | 1 |

The transistor run presets the gain word for a loop gain of 1/4 a short window, so its time constant resolves within eight windows; the model runs the same word. Schematic against model, CI run at 2bf4b7d. The model's time constant runs 11 to 14% longer than the transistors' at every corner (12.4% at ff), inside the 20% limit; finding 33 of the design review says why this row alone cannot show a DAC pole or a latency that is off. `step_agreement_pct` is still the mean over 16 start phases of the unscaled model. The phase-matched model's time constant is a single draw, and a one-count slip late in the step moves it by far more than the spread: on CI's waveforms at 68e978c its two slips at tt read 73.5 against 63.2 ns (16.3%).

Window agreement, schematic against model, `loop` bench runs on this tree at bd190d7 (`signoff sim`), with the model's sampler taking each Johnson state by its own line delay and decision from the counting fit. The last column applies the earlier rule (one prescaler delay, a sampler deciding at the edge) to the same waveforms and fits. The runs took 804, 865 and 1031 CPU-seconds at tt, ss and ff, of which the counting fit with its sampler sweep took 84, 89 and 117 s:

| Corner | `model_scale` | `agreement_windows` | Windows that miss | Worst model phase | `sampling_misreads` (of 33) | `step_agreement_pct` | Earlier rule: windows, misreads |
|---|---|---|---|---|---|---|---|
| tt | 1.02296 | 2 | 6 (count, code), 7 (count) | +0.377 cycles | 0 | 13.48 | 2, 2 |
| ss | 0.99953 | 4 | 3 (count, code), 4 (count), 5 (count, code), 6 (count) | -0.173 cycles | 1 | 17.65 | 3, 6 |
| ff | 0.99963 | 3 | 2 (count, code), 3 (count), 8 (count, code) | -0.540 cycles | 1 | 0.20 | 5, 2 |

The sampling rule now reads the transistors' own samples: applied to the transistor ring's phase at each of the 33 reference edges of the eight windows it disagrees with the sampler at most once a run, about 2 ps from the decision, where the earlier rule disagreed 2 to 6 times. The strict count still misses, because the model's phase drifts from the ring's during the step by more than the nearest state change lies from a decision: the scaled model runs 0.1 to 0.35% off the ring while fine moves (at tt 0.2% fast at codes 25 to 28, where the fit's fine gain at band 27 is about 6% short). A scale taken later before the first window, or even over the first window, leaves the misses. `agreement_windows` therefore stands on the pending list. The transistors' own counts move at this level too: the tight and the default tolerances counted windows 6 and 7 at tt as 59, 58 and 58, 59. On the model alone (`tests/test_loop.py`, development fits, 16 start phases at each corner, with one prescaler delay and with the line delays and decisions of tt) the comparison misses windows for one extra reference cycle of latency from 47 of 48 starts and for twice the DAC load from all 48, and none for an unaltered pair.

![Settling run at tt](doc/lock_tt.png) ![Step at tt](doc/step_tt.png) ![Tuning at the three corners](doc/tuning.png)

`benches/plots.py` writes the plots from the CI run at 2bf4b7d: tuning from the `tuning` bench's tables at tt, ss and ff (schematic), the step from the `loop` bench at tt (schematic against model), the lock transient from the loop bench's settling run at tt (model) and the phase noise from the `jitter` bench at tt (estimate). Each names its run in its title.

### The logic flow

`benches/flow.py` takes `pcl_ctrl` through ORFS's stock asap7 flow (`make flow` for a run of its own, `flow/` for its configuration, constraints template and Tcl), with `OR_SEED` 42 and `NUM_CORES` from `nproc`. Synthesis maps at the slow corner, and placement, the clock tree and routing repair the slow and fast corners with 10 ps of hold margin. Before the flow the bench measures, with short runs of its own at ss and ff, the ring's top (a settled read at band 31, code 63 on the ring deck) and the sampler's delay into the logic's first cells (the loop model's counting run), and fills the constraints from them: `ref_clk` at 250 MHz, `div_clk` at the ff top divided by 8 (929.4 ps), which the band search never exceeds, the state ports' input delays from the two sampler delays, and the counters' crossing bounded by two ring cycles at the top less the sampler's delay at the tighter corner (180.8 ps, ff). Both clocks have a 5% derate. The bench times the routed design with one library corner loaded at a time. The flow's `make lvs` fails as installed, and nothing here uses it.

| Figure (`make flow` on this tree, seed 42) | Slow | Fast |
|---|---|---|
| setup slack | +0.0300 ns | +0.1136 ns |
| hold slack | +0.0403 ns | +0.0231 ns |
| two ring cycles at band 31, code 63 (measured at ss for slow, ff for fast) | 457.6 ps (4.371 GHz) | 232.4 ps (8.606 GHz) |
| `div_clk` insertion delay | 43.2 ps | 22.8 ps |
| counters' clock-to-output, to the sampling flop's input | 131.6 ps | 60.3 ps |
| sampler delay into the logic's first cell (measured) | 125.6 ps | 51.5 ps |
| sampling flop's setup, as STA applies it (the crossing's bound less its least required time) | 19.3 ps | 7.0 ps |
| phase-rule margin | 137.8 ps | 90.8 ps |

The detailed router leaves no violation. The design has 7,431 cells and 892.6 um^2 of logic, and the flow took 1335 CPU-seconds and 595 s on 3 cores, 1073 CPU-seconds of them in detailed routing (`make flow` with `NUM_CORES=3` on this tree, with other jobs loading the machine; 1593 CPU-seconds for the whole command with the bench's own ring and sampler runs). Only the control state is reset: the point table, the counters' capture and phase registers, the dividers' datapath and the sequencer's datapath words have no reset (199 of 686 flops reset), and each word of a point reads as zero until it is written or the point is stored. The global router is given 40% of M2's tracks, where the cells' pins are reached, so its routes move to M3 and M4 and the detailed router starts with fewer conflicts. Rerun back to back from their own global routes, the detailed route of the tree before these two changes (7,783 cells, 918.6 um^2, 1307 CPU-seconds of flow on a quieter machine) took 1254 CPU-seconds and this tree's 962, 23% less (design notes). The modes, the clock gate, the register map and the telemetry had taken the logic from 7,147 cells, 845 um^2 and 1197 CPU-seconds of flow, and Yosys's generic count from 6,888 to 7,642 cells. The register bus changes no earlier than a kit flop's clock-to-output at the fast corner (32 ps). Before the excursion hold, the calibration bounds and the TARGET rule the logic had 5,336 cells and 647 um^2, and the flow took 685 CPU-seconds (969 s and 5,852 cells before the reset change; design notes). The counters reach the ref domain as binary words, so the phase-rule margin is a row of our own; it leaves out the prescaler's own delay to the `div_clk` port, which moves `div_clk` and the counters' clock together. The flow writes `flow/timing.json` (committed, generated by `make flow`), and the model takes its `div_clk` delay from it: insertion plus clock-to-output, 174.8 ps (slow) at tt and ss and 83.0 ps (fast) at ff. `div_clk` drives 16 registers, so it gets one strong buffer at their centre and no tree (see the design notes).

![Routed pcl_ctrl](doc/flow_routed.png)

### Faults

Each fault is a patch in `tests/faults/` that the sign-off command applies to a copy, and each first says it is a deliberate test bug.

| Fault | Patch | Row that must fail | Seen with the patch |
|---|---|---|---|
| `fault_dac_tap_order` | the DAC's coarse string hung upside down | `cold_start_tt` (`model` at tt) | 4000 ns: the first cold start never locks and ends in `cal_fail`, and `ring_law_residual` reads 0.3005% (a `model` run at tt on a patched copy of this tree, 527 CPU-seconds of block fits) |
| `fault_sampler_edge` | the sampler clocked on the falling reference edge | `counting_misses_tt` (`counting` at tt) | 3 misses at tt (a `counting` run at tt on a patched copy) |
| `fault_band_compare` | a band trial keeps its bit when the count is at or above target | `logic_bench` | 6,118 failures (the logic bench on a patched copy of this tree) |
| `fault_flow_crossing_hold` | the constraints drop the counter crossing's hold exception, so STA gives the asynchronous crossing a hold check that its setup bound leaves no room to repair | `hold_slack_slow` | -0.0585 ns slow and -0.0354 ns fast (`benches/flow.py` on a patched copy of this tree, 3 cores, 1149 CPU-seconds of flow) |
| `fault_flow_hold` | the flow repairs the slow corner only | `hold_slack_fast` | not caught: +25.8 ps against +26.7 ps with both corners repaired (by hand on a copy); on `signoff/pending` with no entry |
| `fault_dac_on_vtile` | the DAC string hangs from `vtile` instead of `vring` | `fallback_stretch_4g` | not caught: `fallback_stretch_4g` reads +0.082, +0.043 and +0.051% at tt, ss and ff against ±0.5%, and `fallback_stretch_worst` +0.850, +0.700 and +0.630% against ±1% (`droop_fallback` on patched copies, 246, 220 and 313 CPU-seconds); on `signoff/pending` with no entry |

Each fault aims at a row of one corner where the slip shows at any corner, and the fault check reruns only that row's corners; the rows at every corner (`cold_start`, `counting_misses`) still hold the design. The DAC fault moves a row of the model: its reversed coarse string rises within each group of eight codes and falls by 64 LSB from group to group, so code 63 sits below code 0 (0.079 against 0.608 V at tt, DC run on a patched copy) and the first cold start ends in `cal_fail`.

### Area

Area is an estimate and is not bound. `python3 benches/area.py` counts the schematic's devices: 383 transistors with 15,177 fins, 4.23 pF and 23.6 MOhm of passives. The ring supply's two switches take 5,200 of the fins and 23 um^2, the clock gate adds 44 transistors, and the DAC fell from 202 to 40 transistors when it lost its tree's lower levels. At 4,374 nm^2 a fin (27 nm fin pitch and 54 nm gate pitch from the kit's design rules, times 3), kit cells at their LEF size, and an assumed 2 fF/um^2 for capacitors and 0.04 um^2/kOhm for resistors (the kit has neither device), the analog part comes to about 3,130 um^2, 68% of it capacitors and 30% resistors. The bank's mid-supply hold doubled its resistance, and the ring's capacitors grew with its re-sizing. The logic adds 892.6 um^2 of cells from the flow (`make flow` on this tree). Wiring between blocks and guard rings are not included.

### CPU time

Each bench's own count in the CI run at 272d26a (`.ci/run` on a fresh clone, 28.7 minutes on 8 cores): spec 47 of 51 items in 1285 s, faults 3 of 4 in 405 s, pytest 1073 passed and 3 listed misses. That run ended SIGNOFF FAIL: `tuning_mc` stopped on a kit cell listed twice, `model_agreement` read 22.1% at ss, and the DAC fault stopped the `model` bench instead of failing its row (design notes, "Merging the fallback circuit, the gate and the new DAC"); the three are repaired or listed on this tree. CI on those repairs (c8c815a, `.ci/run` on a fresh clone, about 40 minutes on 8 cores beside one other bench run) ended SIGNOFF OPEN: spec 49 of 51 items in 1776 s with `model_agreement` at ss and `agreement_windows` on the pending list, faults 4 of 4 in 535 s, pytest 1073 passed and 3 listed misses.

| Bench | tt | ss | ff |
|---|---|---|---|
| `loop` | 707 s | 780 s | 823 s |
| `model` (block fits with the held-out reads, then the model) | 439 s | 528 s | 454 s |
| `tuning`, `tuning_wire2` | 250, 246 s | 312, 312 s | 209, 208 s |
| `tuning_mc` | 568 s (a `signoff sim` run on this tree) | | |
| `counting` | 218 s | 170 s | 256 s |
| `dac` | 150 s | 145 s | 149 s |
| `droop`, `droop_fallback` | 152, 171 s | 130, 132 s | 152, 185 s |
| `gate` | 83 s | 68 s | 75 s |
| `jitter` | 138 s | 91 s | 94 s |
| `prescaler` | 99 s | 117 s | 71 s |
| `power`, `power_fallback` | 96, 117 s | | |
| `logic`, `reset` | 36 s, 0.5 s | | |
| `flow` (8 threads) | 1524 s | | |

The rows took about 174 CPU-minutes. The faults rerun `model` at tt, `counting` at tt, the flow and the logic bench, about 37 CPU-minutes, most of it the flow, and the tests about 6, so CI comes to about 217 CPU-minutes, over the 200 that leave a 2-core machine room in its 120 minutes. The 40-transistor DAC halved the `dac` and `tuning` decks (1,488 against 748 CPU-seconds over the corners, bench runs at e0fa86f and after), and the sequencer's control-only reset with the flow's M2 adjustment cut the flow's detailed route by 23%, but the fallback benches (`droop_fallback`, `power_fallback`), the `gate` bench, the switch and gate in every ring deck, the sampler sweep of the counting fit and the model bench's held-out reads took more than that back. The largest costs left are the flow and its fault (about 50 CPU-minutes together) and the `loop` bench (38).

## Setting up and running

On a fresh machine with the tools below, from a clone:

    python3 -m pip install -r requirements.txt
    make

`make` builds everything (xschem netlists, the Verilator library for d_cosim, the model's shim) and runs the closed loop at tt, printing its figures. `make model-table` writes the logic bench's typical table from the block runs at tt. `make flow` runs the logic flow, writes `flow/timing.json` and draws the routed logic. `make crossings` runs the crossings outside CI, `make mode-change` the change of supply at tt, and `make tuning-route` the `tuning` bench at ss with the ring nodes' estimated route and the capacitors' lower plates. `make plots` writes the other plots from local bench runs, and `python3 benches/plots.py --bench-folder build/signoff/peptileclock/spec --run NAME` writes them from a sign-off run. `make test` builds everything, then runs the tests (`python3 -m pytest -q tests`) beside `signoff run -j J signoff/peptileclock.toml` whole, and prints the tests' output after the sign-off. J is the number of cores, but at least 9 on a machine of 8: signoff gives each of the three faults an equal share of its cores, and each fault reruns its row at three corners. `.ci/run` installs what CI needs and calls `make test`.

The project needs ngspice 45 (with d_cosim and vlnggen), xschem, Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, KLayout (for the routed-logic plot only), Python 3.11 with numpy, scipy, matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT/asap7`, and the sign-off command `signoff`. Transistors of ours are simulated with junction area and perimeter from their fins at BSIM-CMG's default junction coefficients, since the kit's model cards set none (`cells/devices/README.md`). `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands on `signoff/pending` with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and symbols, device symbols in `cells/devices/` with the junction geometry a fin, symbols of the kit cells that a leaf uses in `cells/kit/` |
| `spice/` | SPICE levels `pcl_ring`, `pcl_prescaler`, `pcl_sampler`, `pcl_analog` |
| `rtl/` | `pcl_ctrl` and its parts, the co-simulation wrapper `pcl_cosim` |
| `pcl/` | the loop model and its shim, the ring deck, measurement code, kit helpers, the logic's first cells as loads (`loads.py`), the ring-node route estimate (`route.py`), the junction-term check (`junction.py`) and the loop bench's decks |
| `benches/` | bench commands (`tuning`, `tuning_mc`, `jitter`, `droop`, `gate`, `power`, `dac`, `prescaler`, `model`, `loop`, `counting`, `logic`, `reset`, `flow`, `crossings`, `area`, `mode_change`), the droop bench's stretches without the switch (`droop_bare.json`) and plots |
| `flow/` | the ORFS configuration, constraints and Tcl of the logic flow, and the `div_clk` delay it writes for the model |
| `tests/` | pytest tests, the Icarus reset testbench in `tests/logic/`, our own inputs in `tests/cases/`, the fault patches in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, design notes, the design review table and the plots |

## Listed misses

| Test | What fails and why |
|---|---|
| `tests/test_loop.py::test_window_agreement_sees_a_cycle_of_latency_and_a_slow_dac[ss-3.375-latency]` | From this start on the development fit at ss, one extra reference cycle of latency moves the model's ring phase, but no window's last sample falls between the two phases, so every count and code agrees and the comparison reports no miss. Marked as an expected failure. |
| `tests/test_loop.py::test_window_agreement_sees_a_cycle_of_latency_and_a_slow_dac[ss-6.1875-latency-lines]` | The same blind start for the model with the line delays and sampler decisions of tt, from another start phase. Marked as an expected failure. |
| `tests/test_measure.py::test_frequency_skip_and_cycles` | 2.05e-4 against a 1e-4 bound, since its made-up signal changes frequency exactly at a rising crossing (see the design notes). Marked as an expected failure. |
