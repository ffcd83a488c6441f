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

The ring core, its bank hold taps and band code inverters, the DAC, the offset divider, the clock gate and the taps' first stages run from `vring`, which `pcl_ring_supply` connects to `vtile` (adaptive) or to `vclk` (fallback).

## Results

Every figure names the run that made it and whether it comes from the model, the schematic, an estimate or the layout of the logic flow. No analog block is drawn, so no analog figure is from an extracted layout. The figures are from the CI run at 26fff05 (`.ci/run` in a fresh clone at that commit with an empty HOME, 54.8 minutes on 8 cores of a host where the benches took about twice their CPU of earlier runs, see CPU time), except where a line names another run. That run ended SIGNOFF OPEN: the spec check passed 60 of 65 items in 2856 s, and the five left stand on the pending list as out of reach: `agreement_windows`, which read 1 at ss and ff, `relock_offset_sweep`, which read 2400, 2320 and 2400 ns at tt, ss and ff, `relock_phases` and `relock_clk_out`, the relock between points stored off the supply at N16 = 128, 160, 213 and 256 at four start phases and timed at `clk_out`, which read 544 ns at ss and hold at tt and ff, and `relock_points`, the relock to a point stored 2 to 10 mV off at every N, which read 792, 856 and 420 ns at tt, ss and ff. The fault check passed 5 of 5 in 392 s, and pytest passed 1504 tests with 3 listed misses. The schematic rows read the figures of the CI runs at 4a131c4 and 65a773b, so the lines below that name those runs for a schematic figure still hold.

| Row (specification) | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| `freq_min` | <= 2.0 GHz | 1.0961 | 0.6746 | 1.7962 | schematic, `tuning` | met |
| `freq_max` | >= 4.0 GHz | 6.1284 | 4.3287 | 8.5368 | schematic, `tuning` | met |
| `band_overlap` | >= 40% | 58.35 | 43.12 | 69.90 | schematic, `tuning` | met |
| `fine_gain_ratio` | <= 2.0 | 1.3248 | 1.2092 | 1.5686 | schematic, `tuning` | met |
| `freq_min_wire2` | <= 2.0 GHz | 1.0951 | 0.6739 | 1.7947 | schematic, `tuning_wire2` | met |
| `freq_max_wire2` | >= 4.0 GHz | 6.0340 | 4.2480 | 8.4336 | schematic, `tuning_wire2` | met |
| `band_overlap_wire2` | >= 40% | 57.88 | 43.04 | 69.50 | schematic, `tuning_wire2` | met |
| `fine_gain_ratio_wire2` | <= 2.0 | 1.3267 | 1.2093 | 1.5703 | schematic, `tuning_wire2` | met |
| `band_overlap_mc` | >= 40% | 59.05 | | | schematic, `tuning_mc` | met |
| `fine_gain_ratio_mc` | <= 2.0 | 1.334 | | | schematic, `tuning_mc` | met |
| `droop_stretch_2g` | >= 2.5% | 11.053 | 11.211 | 9.931 | schematic, `droop` | met |
| `droop_stretch_4g` | >= 2.5% | 10.597 | 9.852 | 9.695 | schematic, `droop` | met |
| `analog_power` (tt) | <= 1.2 mW | 0.7632 | | | schematic, `power` | met |
| `cold_start` | <= 1500 ns | 1192 | 1476 | 1256 | model, `model` | met |
| `relock`: between points stored at the supply of the go, worst of four start phases | <= 400 ns | 32 | 32 | 32 | model, `model` | met |
| `freq_error` | <= 0.3% | 0.1283 | 0.1060 | 0.0893 | model, `model` | met |
| `loop_bw_short` | <= 5 MHz | 2.691 | 3.188 | 2.574 | model, `model` | met |
| `loop_bw_long` | <= 1 MHz | 0.651 | 0.643 | 0.634 | model, `model` | met |
| `lock_tt`, `lock_all` | locked = 1 | 1 | 1 | 1 | schematic and model, `loop` | met |
| `model_agreement` | <= 20% | 2.64 | 1.47 | 1.00 | schematic against model, `loop` | met |
| `logic_bench` | 0 failures | 0 | | | model (typical table), `logic` | met |
| `reset_unknowns` | 0 | 0 | | | RTL in Icarus, `reset` | met |
| `period_jitter` | <= 1.5 ps | 0.0993 | 0.1283 | 0.0692 | estimate, `jitter` | met |
| `route_violations` | 0 | 0 | | | layout, `flow` | met |
| `setup_slack_slow`, `hold_slack_slow` | >= 0 ns | +0.0366, +0.0550 | | | layout, `flow` | met |
| `setup_slack_fast`, `hold_slack_fast` | >= 0 ns | +0.1172, +0.0264 | | | layout, `flow` | met |
| `relock_stretch`: the same, points stored at the supply of the go | <= 200 ns (stretch) | 32 | 32 | 32 | model, `model` | printed, not bound |
| `period_jitter_stretch` | <= 0.8 ps (stretch) | 0.0993 | 0.1283 | 0.0692 | estimate, `jitter` | printed, not bound |

The flow's rows have no corner of ours, since the flow sets its own slow and fast library corners, and they stand in the tt column. The project's own rows:

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| `bank_vmax`, `bank_vmax_wire2`: worst drain-to-source or drain-to-gate voltage of a bank switch over a cycle at band 31, code 63 | <= 0.8 V | 0.6806, 0.6789 | 0.6333, 0.6312 | 0.7193, 0.7178 | schematic, `tuning`, `tuning_wire2` | met |
| `tuning_rising`, `tuning_rising_wire2`: points of the tuning table where frequency does not rise with code, or with band at code 0 or 63 | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, `tuning`, `tuning_wire2` | met |
| `dac_ripple_lsb`: `v_fine` ripple with the fine arrays as load, ring at 4.0 GHz | <= 1 LSB | 0.566 | 0.646 | 0.765 | schematic, `dac` | met |
| `dac_tau_ns`: the slower of the two 16-code steps into the code of largest output resistance near mid-scale, bound at tt | <= 10 ns | 7.46 | 9.24 (printed) | 6.00 (printed) | schematic, `dac` | met |
| `prescaler_recovery`: worst of the 16 start states at band 31, code 63 | <= 5 cycles | 5 | 5 | 5 | schematic, `prescaler` | met |
| `counting_misses`, `counting_misses_tt`: window counts against the ring's own edges at N = 10 11/16 | 0 | 0 (5 windows), 0 | 0 (4 windows) | 0 (4 windows) | schematic with RTL, `counting` | met |
| `agreement_phase`: largest difference between the model's ring phase and the transistors' at the step's sample edges, the model started from the transistor ring's own phase and Johnson state | <= 0.5 cycle | 0.368 | 0.194 | 0.267 | schematic against model, `loop` | met |
| `agreement_spread`: standard deviation of the model's step time constant over its 16 start phases, as a share of their mean | <= 6.66% | 4.15 | 4.68 | 2.71 | model, `loop` | met |
| `agreement_windows`: windows of the step whose count differs from the transistors' or whose fine code is over 1/32 code off, from the same matched start | 0 | 0 | 1 | 1 | schematic against model, `loop` | not met at ss and ff (pending list: out of reach, design review, finding 50) |
| `gate_min_pulse`: shortest pulse at `clk_out` as a share of the ring's period at band 31, code 63, with `clk_en` toggled at 24 seeded phases each way | >= 45% | 50.32 | 50.08 | 50.51 | schematic, `gate` | met |
| `gate_runts`: pulses at `clk_out` that start more than 3 ring cycles after `clk_en` falls and before it rises | 0 | 0 | 0 | 0 | schematic, `gate` | met |
| `phase_rule_margin`: two ring cycles at band 31, code 63 less `div_clk`'s insertion delay, the counters' clock-to-output and the sampler's delay | >= 0 ps | 92.4 (fast), 141.6 (slow) | | | layout, `flow` | met |
| `cts_hold_slack_slow`: slow hold slack of the placed design after the clock tree and its hold repair | >= 0 ns | +0.0611 | | | layout (placement estimate), `flow_cts` | met |
| `cold_start_tt`: the cold start at tt alone, the DAC fault's row | <= 1500 ns | 1192 | | | model, `model` | met |
| `ring_law_residual`: worst difference between the fitted ring law and six short ring runs the fit does not use | <= 0.3% | 0.0982 | 0.1765 | 0.1043 | model against schematic, `model` | met |
| `excursion_overshoot`: highest cycle mean above target after a ±35 mV excursion of 50 ns, 200 ns or 1 us, locked or 20 ns after a go, both modes | <= 0.5% | 0.1661 | 0.3349 | 0.2488 | model, `model` | met |
| `excursion_recovery`: time until every later cycle is within ±0.5% after those excursions | <= 300 ns | 0 | 0 | 0 | model, `model` | met |
| `excursion_fast_time`: time above +0.5% after ±35 mV of 5 and 20 us and a 2 us droop from 20 ns after a go end, default mode | <= 200 ns | 124 | 116 | 128 | model, `model` | met |
| `ride_fast_time`: the same cases in the ride mode | 0 ns | 0 | 0 | 0 | model, `model` | met |
| `lock_truth`: largest mean error over 1 us with `lock` high and no ride, lasting steps of 2 to 35 mV and the drifts | <= 0.3% | 0.2090 | 0.2505 | 0.2207 | model, `model` | met |
| `drift_error`: mean error over 1 us after ±35 mV over 30 us at five N, drifts ending within the supply's tolerance | <= 0.3% | 0.0864 | 0.0656 | 0.0693 | model, `model` | met |
| `relock_offset`: relock to points stored at N16 = 128, 160, 213 and 256 with `vtile` 10 mV above and below, to within ±0.5% | <= 400 ns | 328 | 324 | 324 | model, `model` | met |
| `relock_offset_small`: the same relock to points stored at N16 = 128, 160, 213 and 256, 2, 3.5, 5, 7 and 10 mV above and below | <= 400 ns | 328 | 324 | 324 | model, `model` | met |
| `relock_offset_sweep`: the same to points stored 2 to 35 mV above and below and at the offset that leaves the ring 16% slow at 4 GHz, a relock not settled within the 2.4 us watch read at the watch | <= 400 ns | 2400 | 2320 | 2400 | model, `model` | not met (pending list: out of reach from 15 mV, see the table below) |
| `relock_phases`: the relock of `relock_offset_small` from the far end of N and between every ordered pair of its stored points (N16 = 128, 160, 213 and 256), at ring start phases 0, 0.25, 0.5 and 0.75 | <= 400 ns | 388 | 544 | 376 | model, `model` | not met at ss (pending list: out of reach, see below) |
| `relock_clk_out`: the relock timed at `clk_out` (the later of the gate's last opening and the ring within ±0.5%), over the gos of `relock`, of `relock_phases` and of the same to points stored at nominal, at N16 = 128, 160, 213 and 256 | <= 400 ns | 396 | 544 | 384 | model, `model` | not met at ss (pending list: out of reach, see below) |
| `relock_points`: the relock of `relock_offset_small` timed at `clk_out`, to a point stored at every N16 from 128 to 256, 2 to 10 mV off in each direction the supply's tolerance allows at the store, at start phases 0 and 0.5 where one direction does and 0 where both do, each go watched until lock; a go that never locks reads the watch | <= 400 ns | 792 | 856 | 420 | model, `model` | not met (pending list: out of reach, see below) |
| `gate_overshoot`: cycles with `clk_en` high and the ring over 0.5% above the higher target, over every go, preset, TARGET write, cold start and carry | 0 | 0 | 0 | 0 | model, `model` | met |
| `fallback_stretch_2g`, `fallback_stretch_4g`: period change at `clk_out` in the third cycle after a 35 mV, 100 ps droop of `vtile`, ring core on `vclk` | within ±0.5% | +0.001, -0.008 | 0.000, -0.003 | -0.004, +0.143 | schematic, `droop_fallback` | met |
| `fallback_stretch_worst`: the largest change of any cycle within 20 ns of that edge, 2.0 and 4.0 GHz | within ±1% | +0.401 | +0.809 | +0.199 | schematic, `droop_fallback` | met |
| `fallback_stretch_worst_ff`: the same at ff alone, the offset fault's row | within ±1% | | | +0.199 | schematic, `droop_fallback` | met |
| `fallback_power`: analog power at 4.0 GHz from `vtile` and `vclk`, ring core on `vclk` | <= 1.2 mW | 0.7635 | | | schematic, `power_fallback` | met |

`counting_misses_tt`, `cold_start_tt` and `fallback_stretch_worst_ff` are one corner of a row that holds every corner. The sampler, DAC and offset faults aim at them, so each fault reruns one corner. `dac_tau_ns` is bound at tt only, and the bench prints it at every corner.

At band 31, code 63 the fine-array gates swing from -0.176 to 0.463 V (`gate_a`) and 0.377 to 1.004 V (`gate_b`) at tt, and reach -0.183 and 1.047 V at ff (schematic, `tuning`). They are printed, not bound. Also measured at tt: the ring core draws 633 uW of the 0.763 mW, the taps with the gate 75 uW, the DAC 30 uW and the offset divider 8.6 uW, with a mean drop of 3.1 mV from `vtile` to `vring` (schematic, `power`). The DAC draws 30.3, 23.8 and 39.4 uW at tt, ss and ff (schematic, `dac`). The model's jitter term is 0.098, 0.126 and 0.067 ps a cycle at tt, ss and ff (estimate, `model`).

### Junctions, real loads and the re-sized ring

Every transistor of ours carries its source and drain junction area and perimeter from its fins (`cells/devices/README.md`), because the kit's model cards leave the junction section empty. The coefficients are BSIM-CMG's defaults (`cjs` 5e-4 F/m^2, `cjsws` 5e-10 F/m, grading and built-in potential at their defaults), since the cards set none, so the sidewall term dominates at about 0.04 fF a fin and terminal. This is the largest single assumption behind the ring's range: with the junctions and nothing else changed, band 31, code 63 fell from 4.441 to 3.362 GHz at ss (design notes). Kit cells are simulated as the kit draws them, with their own extracted parasitics and no junction terms. `tests/test_junction.py` netlists every leaf cell and fails on any transistor without the four terms.

The ring was re-sized for range in four recorded attempts (design notes): 100-fin stages (two in series), the bank 1.82 times the first design's with 7 switch fins a unit, no fixed capacitor, and the fine array at 165 fF and 614 fins a set. Each off bank switch node is held at mid-supply by two equal resistors from a one-fin inverter of the switch's own gate signal, so the node swings inside the rails and no current flows while the switch is on. The fine DAC has 40 transistors, against 202 before (design notes): an eight-tap coarse string of 2 kOhm segments whose ends carry binary trim sections for the three low bits, a three-level switch tree for the three high bits, and an 800 fF output capacitor.

Every output that feeds the logic drives the logic's first cell behind a wire estimate (`pcl/loads.py`): `div_clk` the BUFx12f that the flow places at the centre of its registers, `ref_clk` the tree's BUFx8 root, and each state bit the BUFx2 that the flow's hold repair puts on its port, with the flow's own resistance and capacitance a micron. The divider tap's last stage is 6 fins for the prescaler's 1.6 fF clock, the output tap's 24 fins for the 20 fF spine input, and the dummy tap carries the prescaler's clock load.

### Tuning at tt

From the `tuning` bench at tt (schematic, CI run at 346e257): the ring with the transistor DAC and offset divider, codes through the kit cells, read after the slow nodes settle.

| Band | Fine 0 (GHz) | Fine 63 (GHz) |
|---|---|---|
| 0 | 1.0953 | 1.1701 |
| 15 | 1.7557 | 1.9583 |
| 16 | 1.8258 | 2.0474 |
| 31 | 4.5576 | 6.1252 |

The fine gain is taken over the segments 6-19, 19-32, 32-44 and 44-57, because a one-code slope also carries the DAC's DNL. The worst band at tt, band 30, reads 18.4, 20.9, 23.7 and 24.4 MHz a code, and the least overlap is at bands 16/17. The bench reads codes 0, 6, 19, 32, 44, 57 and 63 in two chains, each sweeping every band at a fixed code, so the fine arrays' gates start settled at each point. Each point is a 2-cycle run from its neighbour and a 1-cycle read on `xring.n1` at 60 time steps a cycle at every band. The range ends (`freq_min`, `freq_max`) are read again from settled runs at 120 steps a cycle. The chains took 118 of the bench's 154 CPU-seconds at tt. Chained reads agreed with 6-cycle reads at band 24 and at the carries 0/1, 15/16 and 30/31 within 0.03% at tt on the ring before its re-sizing (`--check`). The check has not been run on the present ring, nor since the low bands' reads took 60 steps a cycle.

The droop bench drives `vtile` from a 35 mV step with a 100 ps edge behind 0.5 Ohm and 1 pH in series, with 20 pF of decoupling at the pin, and 34.89 to 34.95 mV reaches the pin over the corners. `vclk` sits behind a network of its own with the same values and does not move. The stretch is that of the third whole output cycle after the edge's midpoint, worst over an edge placed at a rising and at a falling output edge.

### Fallback mode

In fallback the ring core runs from `vclk`, the clock generator's own quiet rail, instead of `vtile`, so a tile that must not see its clock stretch keeps a steady period through a droop. `pcl_ring_supply` joins the rails to the ring core's rail `vring` through two rvt PMOS switches of 2,600 fins each, one from `vtile` and one from `vclk`. Their gates are driven break-before-make from the `fallback` input by a kit inverter and two of the kit's smallest NAND gates, each of which pulls its switch's gate low only once the other switch's gate is above its threshold. The drivers run from `vclk`, so an off switch's gate is never below the rail that `vring` follows while `vtile` droops. `fallback` low (reset) is the adaptive mode.

| Rail | Blocks |
|---|---|
| `vring` | ring inverters, band banks' hold taps, band code inverters, DAC string, offset divider, the clock gate `pcl_clk_gate`, first stage of each tap buffer (divider, dummy and output taps) |
| `vtile` | fine code buffers, the enable's kit buffer, the last stage of each tap buffer (the output tap's drives `clk_out`), prescaler, sampler, reference buffer |
| `vclk` | the switches' drivers |

The band code inverters sit on `vring` because an on bank switch's gate drive sets its resistance, and with it the ring's frequency: on `vtile` they moved the fallback ring by -0.45% in a tile droop at ss (design notes). The clock gate and the output tap's first stage run from `vring`, and the tap's last stage, which drives the tile's spine, from `vtile`, so `clk_out`'s own delay still follows the tile through that one stage.

Each switch is sized for two things. Its drop costs the ring 0.84% of its frequency at ss, band 31, code 63 (4.3718 GHz with `vring` tied to `vtile`, 4.3351 GHz through the switch), under the 1% aimed at, and 0.89% at tt, band 27, code 42 (settled reads on the ring deck, design notes). The two drains add about 0.2 pF to `vring` (estimate from their junction terms), a pole near 1 ps behind 4.9 Ohm, so the adaptive mode keeps its whole droop stretch:

| Stretch with the switch against without (`droop`, third cycle) | tt | ss | ff |
|---|---|---|---|
| 2.0 GHz, with / without (%) | 11.053 / 11.019 | 11.211 / 11.204 | 9.931 / 9.891 |
| 4.0 GHz, with / without (%) | 10.597 / 10.612 | 9.852 / 9.889 | 9.695 / 9.660 |
| `stretch_ratio_2g`, `stretch_ratio_4g` | 1.0031, 0.9986 | 1.0006, 0.9963 | 1.0041, 1.0036 |

The stretches with the switch and the ratios are from the CI run at 346e257 (schematic). The stretches without the switch come from `python3 benches/droop.py --bare` at each corner on the tree at 25414ca, which ties `vring` to `vtile` with no switch, and are kept in `benches/droop_bare.json`. The `droop` bench prints each ratio against them.

The benches tie `vclk` to the corner's supply through its own 0.5 Ohm (the ring deck) or through the same 0.5 Ohm, 1 pH and 20 pF network as the tile's grid, which never moves (the droop benches). `fallback` is held by an ideal source behind 100 Ohm, as the codes are.

Fallback beside the adaptive mode (the table of the plan's Modes section), schematic, CI run at 346e257 (`droop_fallback`, `power_fallback` and the adaptive benches named):

| Figure | Bound | Fallback tt | ss | ff | Adaptive tt | ss | ff |
|---|---|---|---|---|---|---|---|
| period change at `clk_out` in the third cycle after a 35 mV, 100 ps droop of `vtile`, 2.0 GHz (%) | fallback within ±0.5, adaptive >= 2.5 | +0.001 | 0.000 | -0.004 | 11.053 | 11.211 | 9.931 |
| the same at 4.0 GHz (%) | as above | -0.008 | -0.003 | +0.143 | 10.597 | 9.852 | 9.695 |
| worst period change of any cycle within 20 ns of the edge, 2.0 and 4.0 GHz (%) | fallback within ±1 | +0.401 | +0.809 | +0.199 | | | |
| range, overlap, fine gain ratio | the specification's rows | the adaptive figures (same ring, same drop) | | | `tuning` (above) | | |
| analog power at 4.0 GHz, both rails (mW) | <= 1.2 | 0.7635 (`vtile` 0.068, `vclk` 0.696) | | | 0.7632 (`vtile` alone) | | |
| shortest pulse at `clk_out` while the gate opens or closes (`gate_min_pulse`, % of the period) | >= 45 | not run in fallback | | | 50.32 | 50.08 | 50.51 |
| pulses after the gate has shut (`gate_runts`) | 0 | not run in fallback | | | 0 | 0 | 0 |

The clock gate is built and judged by `gate_min_pulse` and `gate_runts`, but the `gate` bench runs the ring in the adaptive mode only. In fallback the gate and the first stage of the output tap run from `vclk` through `vring`.

In fallback the largest change within 20 ns comes in the first cycle after the edge at tt and ss (+0.40% and +0.81% at 4.0 GHz), where the output tap's last stage, on `vtile`, slows with the droop. At ff the largest, +0.20%, comes in cycle 19 of the 4.0 GHz run, whose period drifted by +0.10% over the cycles before the edge, and that drift also carries `fallback_stretch_4g` at ff (+0.143%). Over the last ten cycles of the 20 ns the ring is within 0.03% of its period before the edge at every corner. Fallback's codes come from the search in fallback at each corner and land within 0.04 code of the adaptive search's. The ring, its banks and its fine control are the same in both modes and the switches are equal, so a settled read at the same codes differs by 0.01% between the modes at tt and ss (design notes), and fallback keeps the adaptive range, overlap, fine gain and jitter. Its frequency follows `vclk` as the adaptive ring follows `vtile`: at tt, band 27, code 52 (4.0 GHz), d ln f / d `vtile` is 2.861 /V in adaptive mode and d ln f / d `vclk` 2.859 /V in fallback, 0.716 ps of period a millivolt (schematic, lasting response over a 35 mV step, `make mode-change` at db774a6).

**Change of supply.** `make mode-change` (`benches/mode_change.py`) runs the ring deck at tt at the 4.0 GHz codes of the adaptive search (band 27, code 52), switches `fallback` high with a 10 ps edge after 4 ns and low again 24 ns later, and reads `vring`'s cycle means, the ring's periods and `clk_out`. The enable of the clock gate falls 2 ns before each change and rises 6 ns after it. Schematic, a run of `make mode-change` recorded at 272d26a (135 CPU-seconds), with `vclk` and `vtile` both at the corner's supply:

| Change | Both switches off | `vring` at its lowest | `vring` within 1 mV of its level | Ring over the last 4 ns against the adaptive read at the same codes | Longest period during the change |
|---|---|---|---|---|---|
| adaptive to fallback | 823 ps | 131 mV below | 2.62 ns after the edge | 3.9888 GHz, +0.011% | +61% |
| fallback to adaptive | 823 ps | 122 mV below | 2.61 ns after the edge | 3.9886 GHz, +0.005% | +55% |

Neither change turns both switches on at once. Through the break the ring runs on `vring`'s own charge, so its period stretches by up to 61% while the gate is closed. No pulse reaches `clk_out` while the gate is shut around a change, the shortest of its 143 pulses is 50.2% of the adaptive period, and the first pulse comes 0.48 and 0.54 ns after the enable rises. The logic waits 8 reference cycles (32 ns) after a change of `fallback` before it opens the gate, which covers the 2.62 ns with room for the corners, where the change was not run. With the two rails equal, as in this run, the frequency after the change is within ±0.5% of the adaptive one at the same codes. A stored point keeps its codes across modes only while `vclk` equals `vtile`. The ring follows `vclk` in fallback as it follows `vtile` in the adaptive mode, at 2.846 and 2.845 /V (0.7135 ps of period a mV at 4.0 GHz), so 70 mV between the two rails moves it by about 20%. A run at db774a6, before the gate and the new DAC, read 2.63 ns, 825 ps and -0.026%.

**The DAC left on `vtile`.** `tests/faults/dac_on_vtile.patch` hangs the DAC string from `vtile` in the analog top level and the ring deck. No fallback row catches it. `v_fine` follows the tile only through the DAC's output pole of 5 to 8 ns, so the third cycle moves by under 0.1% and the worst change within 20 ns stays under 1%. On patched copies of the tree at a2c867e, `fallback_stretch_4g` read +0.082, +0.043 and +0.051% at tt, ss and ff against ±0.5%, and `fallback_stretch_worst` +0.850, +0.700 and +0.630% against ±1% (`droop_fallback`, schematic, 246, 220 and 313 CPU-seconds). Without the slip the CI run at 346e257 reads -0.008, -0.003 and +0.143% and +0.401, +0.809 and +0.199%. The fault has no `[[fault]]` entry and stands on the pending list. The offset divider left on `vtile` is caught instead (see Faults).

### Every wire load doubled

Nothing analog is drawn on this kit, so the layout's stand-in is the `tuning` bench with every wire load of the ring doubled (`tuning_wire2`, `python3 benches/tuning.py --wire 2`), with the same transistor DAC and reads. Schematic, CI run at 346e257. Margins are to the specification's limits.

| Row | Corner | Wire 1 | Wire 2 | Change | Margin, wire 1 | Margin, wire 2 |
|---|---|---|---|---|---|---|
| `freq_min` (GHz) | tt | 1.0961 | 1.0951 | -0.09% | 45.2% | 45.2% |
|  | ss | 0.6746 | 0.6739 | -0.10% | 66.3% | 66.3% |
|  | ff | 1.7962 | 1.7947 | -0.08% | 10.2% | 10.3% |
| `freq_max` (GHz) | tt | 6.1284 | 6.0340 | -1.5% | 53.2% | 50.8% |
|  | ss | 4.3287 | 4.2480 | -1.9% | 8.2% | 6.2% |
|  | ff | 8.5368 | 8.4336 | -1.2% | 113.4% | 110.8% |
| `band_overlap` (%) | tt | 58.35 (16/17) | 57.88 (23/24) | -0.47 points | 18.4 points | 17.9 points |
|  | ss | 43.12 (6/7) | 43.04 (15/16) | -0.08 points | 3.1 points | 3.0 points |
|  | ff | 69.90 (26/27) | 69.50 (23/24) | -0.40 points | 29.9 points | 29.5 points |
| `fine_gain_ratio` | tt | 1.3248 | 1.3267 | +0.002 | 0.68 | 0.67 |
|  | ss | 1.2092 | 1.2093 | +0.000 | 0.79 | 0.79 |
|  | ff | 1.5686 | 1.5703 | +0.002 | 0.43 | 0.43 |

The `freq_max` margin at ss moved most: the wire load is fixed, so it is the largest share of a node's capacitance at band 31, where the bank is mostly off.

### Route on the ring nodes (estimate)

Each ring node joins 642.5 fF of bank and fine series capacitors, so its route is tens of micrometres. `make tuning-route` reruns the `tuning` bench at ss with an estimate from `pcl/route.py` on every ring node: the node's capacitors as one square at 2 fF/um^2 (321 um^2), a route of half its perimeter (35.8 um) at the flow's 0.1845 fF/um for M2 (6.6 fF), and 10% of each capacitor's value from its lower plate to `vss` on the switch or gate node (64 fF a node). It is a margin figure, not a CI row (schematic with the estimate, a run of `make tuning-route` recorded at 68e978c, 417 CPU-seconds). That run predates the ring supply's switches, the clock gate and the 40-transistor DAC, and has not been repeated since.

| Row at ss | Plain (CI run at 2bf4b7d) | With route and lower plates (68e978c) |
|---|---|---|
| `freq_min` (GHz) | 0.6805 | 0.6280 |
| `freq_max` (GHz) | 4.3746 | 2.1533 |
| `band_overlap` (%) | 43.72 (0/1) | 39.88 (0/1) |
| `fine_gain_ratio` | 1.1923 | 1.1388 |

The top falls under the specification's 4.0 GHz, almost wholly through the assumed lower-plate share: at band 31, code 63 the switches are off and the MOS capacitors depleted, so nearly every lower plate loads the ring node there (design notes). A drawn ring needs capacitors with a much smaller lower-plate share, or the top won back elsewhere, before this estimate can stand as a margin.

### Random jitter (estimate)

`benches/jitter.py` estimates the random period jitter at 4.0 GHz at each corner, from `pcl/jitter.py`. The ring runs at the corner's stored 4.0 GHz codes, checked by a settled read, and the codes are searched again when that read is off target (at tt in the run below). The impulse sensitivity function of each ring node comes from 24 charge kicks of 0.5 fC one cycle apart in one transient, at 200 points a cycle. Nine kicks are rerun at half the charge, and each shift must come within 5% of the largest shift of half its full-charge value. `.noise` (KLU off) at 20 bias points of the cycle gives each device's noise current into its held ring node, with the taps' nodes held too. The flicker part is read at 100 MHz and the white part at the ring's own frequency, since the ISF's square lies mostly in its fundamental and the band banks' switches, seen through their capacitors, grow noisier with frequency. The noise that reaches the fine control (the DAC's resistors and switches, the offset divider and the gate-bias resistors) enters through the measured tuning gain, +1.315 GHz/V at `v_fine` and -1.315 GHz/V at the gate bias (tt). Phase noise is integrated from 10 kHz.

| Source, period jitter (ps rms) | tt | ss | ff |
|---|---|---|---|
| ring devices, white | 0.0986 | 0.1273 | 0.0681 |
| ring devices, flicker | 0.0045 | 0.0046 | 0.0040 |
| fine control (DAC, offset divider, gate bias) | 0.0113 | 0.0157 | 0.0113 |
| total, `period_jitter_ps` | 0.0993 | 0.1283 | 0.0692 |
| 4.0 GHz codes (band, DAC code) | 27, 53 | 31, 41 | 21, 42 |
| ring frequency at those codes (GHz) | 4.0023 | 3.9683 | 3.9628 |
| halving check, worst departure (% of the largest shift) | 1.88 | 2.06 | 1.32 |
| ring core power, stages and band banks (mW) | 0.634 | 0.383 | 1.026 |
| `fom_dbc_hz`, the white part | -166.08 | -166.09 | -167.24 |
| `fom_limit_dbc_hz`, 7.33 kT/P at the corner's temperature | -165.20 | -163.95 | -166.27 |
| one stage's S VDD/(4kT I), charging and discharging | 2.44, 2.80 | 2.24, 2.68 | 2.57, 2.83 |
| CPU | 122 s | 85 s | 90 s |

All figures are estimates from the `jitter` bench in the CI run at 346e257. The worst, 0.128 ps at ss, is under the 1.5 ps limit and the 0.8 ps stretch.

The figure of merit is FoM = L(f) - 20 log10(f0/f) + 10 log10(P/1 mW) of the ring devices' white part, with P the ring core's power from a short metered run of the bench's own. The ideal-device figure beside it, 7.33 kT/P, is the step-input ring model L(f) = (2kT/P)(1 + S VDD/(4kT I))(f0/f)^2 with the charging device's noise per unit current S VDD/(4kT I) taken as 8/3 (gamma = 2/3 at a threshold of half the supply). It is a reference, not a bound. The estimate sits 0.9 dB (tt), 2.1 dB (ss) and 1.0 dB (ff) under it. The kit's stacks average 2.62, 2.46 and 2.70 against that 8/3 (a stage's input at a rail and its output held at mid-supply), so with the kit's own ratio the model gives 7.24, 6.92 and 7.40 kT/P and the estimate still sits 0.8, 1.9 and 1.0 dB under it. No factor is missing from the `.noise` path, which the second known answer below checks from the noise deck to the period variance. We have not traced the remaining gap to one assumption of the step-input model (a constant charging current from rest, all of a transition's noise remembered up to the mid-supply crossing).

The method is checked on two cases with a known answer (`tests/test_jitter.py`, a small ring of kit devices at tt). The tests pass in the CI run at 346e257, but pytest prints no figures, so the figures below are from the test's functions run at a70c6f9. In both, the transient carries seeded piecewise-linear white currents (100 samples a cycle) and the ring's period jitter is measured over 300 cycles (standard error 4.1%).

| Case | Predicted | Simulated | Bound |
|---|---|---|---|
| 6e-23 A^2/Hz injected into one node, the density typed in | 0.996 ps | 0.990 +- 0.041 ps (+0.6%) | 20% |
| an 820 Ohm resistor's 4kT/R on every node, the density from `.noise` | 0.998 ps | 0.980 +- 0.040 ps (+1.8%) | 10% |

The resistors of the second case follow their nodes through unity-gain sources, so they load nothing in the transient while `.noise` still sees their noise at the held nodes. Its density passes through the method's own hold sources, noise reader, device split and node sum, and reads 4kT/R within 1e-6. Half and twice the variance would read -28% and +44% against its 10% bound. Over seeds 31 to 36 with 200 samples a cycle (the test's functions run outside pytest) the prediction ran 2.4 to 6.5% over the simulation. The jitter tests took about 60 CPU-seconds (`python3 -m pytest tests/test_jitter.py` at a70c6f9).

![Phase noise by source at tt](doc/phase_noise_tt.png)

Phase noise by source at tt, estimate, `jitter` in the CI run at 346e257 (`benches/plots.py`).

### Mismatch

`benches/tuning_mc.py` (tt, schematic) adds `delvtrand = agauss(0, 0.02, 3)` to every transistor, the DAC's and the offset divider's included: sigma 6.67 mV, 20 mV at 3 sigma. The seeds are 101, 202, 303, 404 and 505, each set through `.option seed`, and all 223 devices of the deck draw their own value. Each seed reads the bands 0, 7, 8, 15, 16, 23, 24 and 31 through the `tuning` bench's chains, so it gives the overlaps at the carries 7/8, 15/16 and 23/24 and the gain ratio of each band read.

Over the five seeds the least overlap ranges from 59.05 to 59.48%; the worst is 59.05% (seed 202, 15/16) and the largest gain ratio 1.334 (seed 404, band 31). `freq_min` spans 1.069 to 1.111 GHz and `freq_max` 6.003 to 6.198 GHz over the seeds, and the bench took 306 CPU-seconds. One read of seed 202 (band 0, code 63) stopped in ngspice on a time step too small at 60 steps a cycle and was read again under the ring deck's 5 ps step cap, as the chains do for any read that stops so (design notes, "Tuning reads at every band's own step"); in the CI run at 56a3cf2, before that retry, the same read stopped the bench. Mismatch is drawn at tt only, where the nominal least overlap is 58.35% at bands 16/17.

### Counting at N = 10 11/16

`benches/counting.py` runs the prescaler and the sampler as transistors with the ring, driven at N = 10 11/16, and `pcl_ctrl` in d_cosim, preset to N16 = 171 with the gain word 1 so the codes do not move. Each window's count is checked against the ring's own edges, and `counting_misses` is a row of the project's own configuration at every corner. The codes come from the corner's fit, a settled read and secant hops, within 1/32 of the target N. `div_clk`, `ref_clk` and the state bits drive the logic's first cells behind their wire estimates. Schematic with RTL, CI run at 346e257:

| Corner | Band, DAC code | Ring N | Windows (counts) | Misses | Prescaler, sampler delay | CPU |
|---|---|---|---|---|---|---|
| tt | 23, 15 | 10.685 | 5 (43 42 43 43 43) | 0 | 28.4, 70.6 ps | 197 s |
| ss | 28, 21 | 10.683 | 4 (43 42 43 43) | 0 | 40.8, 110.5 ps | 151 s |
| ff | 12, 34 | 10.677 | 4 (43 42 43 43) | 0 | 20.3, 44.4 ps | 201 s |

With `fault_sampler_edge` (a sampler clocked on the falling reference edge, `tests/faults/sampler_edge.patch`) the same bench at tt read `counting_misses_tt` as 2 misses over 5 windows, so the fault was caught (the fault check of the same CI run, 184 CPU-seconds).

### Clock gate

`pcl_clk_gate` sits on the output tap, between ring node n2 and `pcl_out_buf`. Its first stage is the 4-fin inverter that every tap starts with, so each ring node still sees the same input load. That stage's output `ck` feeds a NOR gate, whose output is NOT (`ck` OR `enb`), and clocks two master-slave flops of transmission gates through a local two-inverter buffer. The flops retime `clk_en`, and `enb` is the inverse of the second flop's output. The flops take the enable on the rising edge of `ck` and change their output while `ck` is high, when `ck` alone holds the NOR's output low. The gate therefore opens and closes only between pulses, so `clk_out` stops low after a whole pulse and restarts with a whole pulse. `clk_en` comes from the logic and is asynchronous to the ring, so a first flop that goes metastable gets a whole ring cycle to settle before the second takes its output. `pcl_out_buf` (4 then 24 fins) follows the gate and drives the spine, so the clock path from n2 to `clk_out` is four stages where it was two. The gate has 44 transistors and 108 fins. Every stage of the gate runs from `vring`, and so does the first stage of `pcl_out_buf`. Its last stage runs from `vtile`, since its load is the tile's spine.

`benches/gate.py` runs the ring deck at band 31, code 63, the fastest point at each corner, with the transistor DAC and offset divider and `clk_out` into its 20 fF spine load. `clk_en` drives the kit BUFx2 that feeds the gate, from an ideal source with 10 ps edges behind 100 Ohm. One transient of 221 ring cycles at 60 steps a cycle, started from a settled read, carries 24 toggles. Each toggle closes the enable at a seeded phase of a ring cycle, holds it low for 5 cycles, reopens it at another seeded phase and holds it high for 4 cycles. The phases fall one in each 1/24 of the cycle in a seeded order (seed 2024), and the bench prints the widest gap between the phases that the run realised against `ring_clk`'s edges. Pulses are read where `clk_out` crosses half of `vtile`, without hysteresis, so a runt that only just crosses counts. A toggle after which no pulse starts within 3 cycles counts as a pulse of zero width. The measurement is `pcl/gate.py`, tested in `tests/test_gate.py`.

| Figure (schematic, `gate` in the CI run at 346e257) | tt | ss | ff |
|---|---|---|---|
| ring at band 31, code 63 in the run (GHz) | 6.1257 | 4.3276 | 8.5320 |
| `gate_min_pulse`, shortest pulse (% of the period) | 50.32 | 50.08 | 50.51 |
| widest pulse (%) | 50.40 | 50.16 | 50.60 |
| `gate_runts` | 0 | 0 | 0 |
| pulses in the run | 102 | 102 | 102 |
| latest start of a pulse after a close (ring cycles) | 1.81 | 1.80 | 1.80 |
| widest gap between realised toggle phases, closing and opening (cycles) | 0.079, 0.094 | 0.079, 0.101 | 0.080, 0.093 |
| CPU, settled read and toggled run | 68 s (9.1, 58.7) | 65 s (7.5, 57.2) | 68 s (9.0, 59.4) |

We checked that the bench sees a gate without its retiming: with `enb` taken straight from the enable's kit buffer (a patched copy of the netlist at dd84c87, run at ff), the shortest pulse read 1.68% of the period. `gate_runts` stayed at 0 in that run, because an unretimed gate shuts at once. It catches a gate that shuts late or passes a pulse after it has shut, as the tests show.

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

`pcl/model.py` is the one behavioural model. `Fit` holds one corner's parameters: the 32 band periods with the fine curve (a ring law in the bank capacitance with a square term and an inverse term in the node period, both moving with the fine shortening, fitted to the ring reads with the transistor DAC and the supply runs' reads, 21 to 25 points by corner; the fit starts both from a typical guess and from the linear law's own solution and keeps the better), the supply sensitivity, the DAC pole, and the prescaler, sampler and div delays, with the delay of each Johnson line and the sampler's decision for each state. The DAC pole follows the code: the DAC's output resistance at every code (one DC run with a probe current) times the load that one loaded step 16 codes into the slowest code gives, with a fast and a slow share. `Loop` drives the Verilator build of `pcl_ctrl` (the C shim in `pcl/shim/`, loaded with ctypes) edge by edge from the ring's exact phase, and records every reference cycle. `pcl/model.py` holds the equations and the loop; the block runs that make a fit live beside it in `pcl/fitting.py`, whose `fit_corner` makes the fit from the corner's own block runs, and both the `model` and the `loop` bench call it. The sampler takes a Johnson state when the line change into it comes before the sampler's decision for that state, both measured in the counting fit (design notes, "Window agreement"), and the sampled state reaches the logic the fitted sampler delay after each reference edge. The jitter term is a random walk of phase whose per-cycle variance comes from `pcl/jitter.py`, the code of the `jitter` bench, run at each corner with 12 kicks and 10 bias points, and scaled with the period.

| Fit (`model` bench, CI run at 346e257) | tt | ss | ff |
|---|---|---|---|
| band 0, code 0 to band 31, code 63 (GHz) | 1.096 to 6.124 | 0.675 to 4.326 | 1.796 to 8.529 |
| DAC time constant at code 32, slow share (ns) | 5.89, none | 7.77, none | 4.37, none |
| DAC output resistance, least and most over the codes (kOhm) | 0.69 to 5.19 | 0.98 to 6.21 | 0.51 to 4.22 |
| prescaler, sampler delay, into the logic's first cells | 28.0, 80.7 ps | 40.4, 125.7 ps | 20.0, 51.9 ps |
| lasting supply sensitivity near 2 and 4 GHz | 2.98, 2.85 /V | 2.93, 2.54 /V | 2.68, 2.48 /V |
| `div_clk` to the counters (`flow/timing.json`) | 188.1 ps, slow | 188.1 ps, slow | 88.3 ps, fast |
| jitter term a cycle at 4 GHz (estimate) | 0.098 ps | 0.126 ps | 0.067 ps |
| CPU, block runs and model | 195 s, 42 s | 232 s, 42 s | 189 s, 42 s |

The law is fitted to codes 0 and 63 at bands 0, 4, 8, 16, 24, 28 and 31, to code 63 at bands 1 and 2 (one band a bank bit, the top and both ends) and to band 16 at its fine knots. `Fit` keeps the law's period of every band at code 0, band 16's fine curve, and each band's fine span as a multiple of band 16's (`fine_band_scale`), so the model follows the law exactly at codes 0 and 63. The `model` bench judges the law against six short ring runs that the fit never takes, bands 7, 15 and 23 at codes 0 and 63, where the bank's bits combine. Each starts from the fit's read at the same code and the next band (`ring_law_residual`, at most 0.3%).

| Ring law (`model` bench, CI run at 346e257, model against schematic) | tt | ss | ff |
|---|---|---|---|
| points of the fit | 22 | 25 | 21 |
| worst residual over its own points | 0.039% | 0.050% | 0.026% |
| worst held-out residual, `ring_law_residual` | +0.098% (band 23, code 63) | +0.176% (band 23, code 63) | +0.104% (band 23, code 63) |
| fine span of band 31 against band 16 | 0.9498 | 0.9396 | 0.9529 |

The held-out reads at bands 15 and 23 come out slower than the law at every corner, most at code 63, and those at band 7 lie within 0.02% of it. The fine curve's shape is band 16's in every band, while the `tuning` reads at tt in the same run put code 32 at 0.463 (band 30) to 0.519 (band 0) of the span, against 0.503 at band 16. The committed typical table (`pcl/typical_fit.json`, written by `make model-table` at de11641) has not been compared with the present `tuning` reads.

The `div_clk` delay is the flow's insertion delay plus the counters' clock-to-output (`flow/timing.json`). The model's figures were the same with it as with the earlier 150 ps estimate at every corner (bench runs of `model` on the ring before its re-sizing).

The fit takes the fine curve as measured, so a curve that falls with the code is modelled too, and the DAC step runs 25 ns and again over 160 ns when it leaves the output too far from its final level. The DAC's settled output at every code (the same DC run) gives its DNL, and the model's DAC moves to that level, not to the whole code. The cold-start sweep ends at the first start that never locks: the `model` bench then prints `cold_start_ns` at the run's length (4000 ns), a lower bound that fails the row, and leaves out the figures that need lock. The `loop` bench's fit has no jitter term. The `model` bench's fit leaves out the sweep of the sampler's decisions, so its sampler takes a state whose line changes before the reference edge, and the `loop` bench's fit runs the sweep (design notes, "The sampler's decision sweep in the model bench").

The loop's gains differ from the plan's first sizing. The short-window gain word is 2688 / (span + 1), a loop gain of 1/6 a window on the mean slope between fine 0 and 63. The three reference cycles of count latency and the DAC pole raised the first sizing (1/4) to 5.1 to 6.2 MHz, and 3/16 read 4.66 MHz at the cold start of largest loop gain, whose band stepped after its gain step (design notes). The bandwidths are taken at that start: the largest gain word times the fine curve's local slope at the locked code over every cold start, with the relock from the far end of N. The long window uses a quarter of the short gain, and the reset wait is 32 ns. The `model` bench runs cold start over 16 start phases a target (64 phases gave 1128, 1320 and 1256 ns at tt, ss and ff on the ring before its re-sizing).

The `model` bench also runs the supply cases (`pcl/supply.py`), each from a settled lock: the excursions of ±35 mV with a 100 ps edge, 50 ns, 200 ns and 1 us long, at N = 8 and 16, locked (four offsets against the long windows) and 20 ns after a `go`, in the default mode and in the ride mode (`excursion_overshoot`, `excursion_recovery`); ±35 mV for 5 and 20 us and a 2 us droop from 20 ns after a `go`, in each mode (`excursion_fast_time`, `ride_fast_time`); lasting steps of 2 to 35 mV either way at N = 8, 12 and 16, watched for 4 us, and drifts of ±35 mV over 30 us at five N (`lock_truth` over both, `drift_error` over the drifts that end within the supply's 0.665 to 0.735 V); relocks at nominal supply to points stored at N16 = 128, 160, 213 and 256 with `vtile` 2, 3.5, 5, 7, 10, 15, 20, 25, 30 and 35 mV above and below, and at the offset that leaves the ring 16% slow at 4 GHz, as far as the top of band 31 moves from -40 to 125 °C at ss (`relock_offset` at 10 mV, `relock_offset_small` up to 10 mV, `relock_offset_sweep` over all, each from a cold start at the far end of N; a point the ring cannot reach at a store supply outside the tolerance is left out and printed); the same relocks to points stored 0 to 10 mV above and below, from the far end of N and between every ordered pair of stored points, at ring start phases 0, 0.25, 0.5 and 0.75 (`relock_phases` on the ring, `relock_clk_out` at `clk_out`, which also takes the gos of `relock`, run over the same four phases); relocks at nominal supply from the far end of N to a point stored at every N16 from 128 to 256, 2 to 10 mV off in each direction the supply's tolerance allows at the store, each watched until lock (`relock_points`, at `clk_out`); and the gate's overshoot over every go, preset, `TARGET` write, cold start and carry of these runs (`gate_overshoot`). It prints the worst carry (lowest landing, time until within ±0.3%) and a 4 mV droop held 3 us and removed (peak above target, time above +0.5%), neither bound, and the locked period spread from the code dither (rms and peak to peak over 1 us after each cold start's lock, worst start) and the supply sensitivity at 4 GHz in ps a mV, the budget a tile's timing needs beside the random jitter. In the CI run at 26fff05 the spread is 0.499, 0.596 and 0.485 ps rms (1.29, 1.52 and 1.73 ps peak to peak) and the sensitivity 0.712, 0.635 and 0.621 ps a mV at tt, ss and ff (model). The supply cases took 83 to 91 CPU-seconds a corner in the CI run at 26fff05, the offset relocks 4 of them, the relocks at four start phases 23 to 26 and the relocks to a point at every N 41 to 44, and the model's part of the bench 131 to 136.

**Relock to points stored off the supply.** The points are calibrated and stored at N16 = 128, 160, 213 and 256 with `vtile` offset from the corner's supply, and each is reached by a go at the corner's supply from a cold start at the far end of N. The table gives the worst of the four gos in ns, until every later reference cycle's mean is within ±0.5% of target. The offset is `vtile` at the store less `vtile` at the go, "never" means not settled within the 2.4 us watch, and a star marks an offset where one point was not stored because the ring cannot reach its N at a store supply outside the tolerance (N16 = 256 at 0.630 V at ss, 128 at 0.812 V at ff). Model, `model` bench, CI run at 26fff05.

| Stored offset (mV) | tt | ss | ff |
|---|---|---|---|
| +2 / -2 | 228 / 232 | 228 / 176 | 228 / 228 |
| +3.5 / -3.5 | 180 / 180 | 184 / 180 | 180 / 180 |
| +5 / -5 | 180 / 180 | 180 / 180 | 184 / 180 |
| +7 / -7 | 188 / 180 | 324 / 324 | 184 / 260 |
| +10 / -10 | 328 / 320 | 260 / 324 | 184 / 324 |
| +15 / -15 | 328 / 384 | 540 / 388 | 372 / 412 |
| +20 / -20 | 412 / 1776 | 540 / 424 | 1028 / 464 |
| +25 / -25 | 2096 / 1964 | 1968 / 1968 | 1948 / 2136 |
| +30 / -30 | 2196 / 1980 | 2116 / 1904 | 2028 / 1860 |
| +35 / -35 | 2132 / 1804 | 2076 / 1916* | never / 2020 |
| 16% slow at 4 GHz (+66.8, +74.9, +76.6 at tt, ss, ff) | never | 2320 | never* |

Points stored 2 to 10 mV away at N16 = 128, 160, 213 and 256 relock within 400 ns from the far end of N at every corner; at other N, see `relock_points`. A go reads two windows that agree within two counts, steps on their sum from the middle of the present code, and corrects what the local slope leaves on the next windows (datasheet, Lock and supply excursions). The misses have two causes. A point 15 or 20 mV above nominal near the top of its band at ss (N16 = 256 to 128) needs a carry, which the step past the rail, the fine-first move and the landing step take to 540 ns, other points 15 to 20 mV away take 384 to 464 ns, and one 20 mV above at ff (N16 = 128 to 213) takes 1,028 ns. From about 20 mV the error is 1/16 of target or more, the same counts as a 35 mV excursion that starts at the go, which `excursion_overshoot` bounds within a relock for up to 1 us, so the logic rides it for the hold (1.28 us) before it acquires it (design notes, "Relock to points stored at another supply").

**Relock between stored points at four start phases, timed at `clk_out`.** The same stores at 0 to 10 mV either way, with a go from the far end of N and then one between every ordered pair of stored points (go to the first, lock, 64 cycles, go to the second), at ring start phases 0, 0.25, 0.5 and 0.75: 64 gos an offset and 704 a corner. The table gives the worst settle on the ring / the worst time until `clk_out` runs again within ±0.5% (the later of the gate's last opening and the ring's settle), in ns. Model, `model` bench, CI run at 26fff05.

| Stored offset (mV) | tt | ss | ff |
|---|---|---|---|
| 0 | 32 / 172 | 32 / 236 | 32 / 184 |
| +2 / -2 | 228 / 320, 324 / 324 | 232 / 320, 228 / 320 | 288 / 320, 240 / 256 |
| +3.5 / -3.5 | 184 / 320, 180 / 320 | 184 / 320, 180 / 320 | 184 / 320, 324 / 324 |
| +5 / -5 | 324 / 324, 324 / 324 | 324 / 396, 324 / 384 | 184 / 320, 180 / 320 |
| +7 / -7 | 324 / 324, 328 / 332 | 324 / 396, 324 / 324 | 324 / 324, 376 / 376 |
| +10 / -10 | 376 / 396, 388 / 388 | 544 / 544, 388 / 396 | 324 / 324, 376 / 384 |

Every go between these four points at tt and ff runs `clk_out` within ±0.5% within 400 ns, and 702 of the 704 at ss; at other N, see `relock_points`. The two at ss that miss go to N16 = 128 stored 10 mV above nominal near the top of band 23, where the first step reaches the fine rail and the carry follows (at worst 544 ns). `relock_phases` and `relock_clk_out` stand on the pending list at ss (design notes, "Relock at `clk_out`, from every stored point and at four start phases"). The gos of `relock` itself, over the same four start phases, settle within 32 ns and run `clk_out` again within 172, 184 and 236 ns at tt, ss and ff.

**Relock to a point at every N.** A point calibrated and stored at each N16 from 128 to 256 with `vtile` 2, 3.5, 5, 7 and 10 mV off nominal, in each direction whose store supply lies within 0.665 to 0.735 V (both at tt, above at ss, below at ff), is reached by a go at nominal from a cold start at the far end of N, at ring start phase 0 at tt, where both directions lie within the tolerance, and at 0 and 0.5 at ss and ff, 1,290 gos a corner, four points a loop; each go is watched 1 us and then until lock, and one that never locks reads the watch (`relock_points`, timed at `clk_out`). The table gives the worst time in ns and, in brackets, the gos over 400 ns of the offset's 129 at tt and 258 at ss and ff. Model, `model` bench, CI run at 26fff05.

| Stored offset (mV) | tt | ss | ff |
|---|---|---|---|
| +2 / -2 | 320 (0) / 324 (0) | 588 (5) / | / 324 (0) |
| +3.5 / -3.5 | 580 (1) / 396 (0) | 856 (8) / | / 420 (1) |
| +5 / -5 | 484 (1) / 324 (0) | 788 (10) / | / 396 (0) |
| +7 / -7 | 788 (4) / 396 (0) | 856 (20) / | / 396 (0) |
| +10 / -10 | 792 (7) / 460 (2) | 800 (36) / | / 400 (0) |

Every go locks, and none raises `cal_fail`; 15 at tt, 79 at ss and 1 at ff of the 1,290 a corner take over 400 ns. The misses are points stored near the top of their fine range, mostly above nominal at ss, where the fine curve flattens: at nominal supply they need the next band, and a carry (the step past the rail, the fine-first move, the landing window and its step, and after a go up the gate's two windows) takes 410 to 860 ns. A point locked at a rail within 3/4 of the hold threshold stays there; one beyond it carries, as at N16 = 135 at ss, 3.5 and 7 mV above (856 ns). `relock_points` stands on the pending list (design notes, "Relock to a point near the end of its fine range"). Over these gos the bench also counts 76 and 149 cycles at tt and ff with the gate open and the ring over 0.5% above the bound, on the edge where it returns `vtile` to nominal after the stores below nominal and writes the far end's `TARGET` in the same reference cycle; it prints them beside `gate_overshoot` and leaves them out of it.

`make model-table` writes `pcl/typical_fit.json` from the block runs at tt. The `logic` bench drives the RTL around that table (cases in `benches/logic_cases/`). Its rule model (`benches/logic_cases/expectations.py`) holds every record to the documented rules, not to the RTL's arithmetic: the band trial, the integrator's law within one LSB, the gain step, rides (their start, the reference codes, the two-window end, the hold outlasted in each mode, the return when the supply comes back), the acquisition (two or three windows agreeing within two counts and their step on the next edge from the middle of the code, the pair's limit of 17/512 of target, the dead zones, the aim and the scales while the gate waits, half single steps after a step, the waits for the DAC, the end on a sum in the dead zone or a third window within threshold, wide rides after the first two windows unless three agree under 1/16, the acquisition after an outlasted hold, the quick end of a cold start's carry, a step outward from a rail's own code carrying, and a relock's step of 1% or more that an eighth more would take past a rail carrying on its own edge), carries (the landing word from the band table and the measured gain, fine first on a move up, the landing window's step, never landing above the ring before it or target + 0.5%), band ends (fail only in a calibration from cold), lock earned and lost by the four-window and eight-window sums and never at a rail pushing outward, a push past a rail in lock carrying only beyond 3/4 of the hold threshold, `lock` falling on a `TARGET` write's own edge, jumps for steps of N/32 or more, `lol` and its cause bits, the time-out less ride cycles, and the gate (closed through a calibration until the move to the long window, after a go up until a window shows the ring at most 0.5% above target, alone or with up to three before it at the same codes, or three edges after a step down whose windows lie within the bound with 9/16 of its aim). Its cases cover every register, open loop on both supplies, points in each mode and go between them, points written by software, the gate, telemetry (with `HIGHEST_COUNT`), droops in fallback, the stored points in every order, unreachable and refused targets, reset during the band search, window counts against the true count, rails and rail ends, relock gains, lasting droops, the model bench's excursions, track, a flat or falling fine curve, the time-out, `TARGET` changes (in reach, through a stored point, by recalibration, and steps of 25 to 28 sixteenths each way within the cold-start bound), rides that keep the codes, the return of a fast window, carries in drifts, the ride mode, the `TARGET`-store race, relocks to bad points, the `lol` causes, and fixed-seed sequences of random commands; every loop's 1 us spans with `lock` high and no ride are held within 0.3%. The `reset` bench runs `pcl_ctrl` in Icarus from an all-unknown start and counts unknown outputs after reset, reading every address in turn through a cold start, a store, go to a stored and to an empty point, a preset, go to a point written by software in fallback, open loop back in adaptive, refused writes, a flag clear and a track command.

In the model the ring runs from `vclk` in fallback, held at the nominal supply, so excursions of `vtile` leave it alone. The ring's fit is taken as the same in both modes, since a settled read at the same codes differs by 0.01% between the modes (design notes). The fallback ring has no fit of its own.

| Bench in the CI run at 26fff05 | Checks | Failures | CPU |
|---|---|---|---|
| `logic` (model, typical table) | 500,665 | 0 | 38.2 s |
| `reset` (RTL in Icarus) | 5,994 output samples, 16 unknown before reset | 0 unknown outputs | 1.06 s |
| `counting` at tt (schematic with RTL) | 5 windows | 0 misses | 435.2 s |

In the same run the logic bench relocked across modes within 12 ns of the `go`, with `clk_out` running again 244 ns after it, and its calibrations kept the gate closed over reference edges 1 to 148 (1 to 149 in fallback), with the ring up to 47.7% above its target while closed (cases `modes` and `gate`). The co-simulation wrapper carries `fallback` and `clk_en` at the end of its output vector. In the transistor decks of the `loop` and `counting` benches the logic's `clk_en` drives the gate's kit buffer in `pcl_analog`, and its `fallback` drives the ring supply's switch drivers.

### The closed loop

A whole transistor run that settles from a phase error and holds lock would cost over 30 minutes a corner, so the `loop` bench uses the two-run form, and `locked` is 1 only when every part passes:

1. **Start codes.** The ring law fitted to the corner's ring runs, the first of the model fit's block runs, picks the N16 nearest 15 7/16 whose start and stepped codes stay inside codes 6 to 57. The fit's other block runs (the DAC step, the counting run with its sweep of the sampler's decisions, the supply runs) go on beside the search and the transistor run, on a core of their own, which takes them off the bench's critical path. The fit has no jitter term. `ring.search` then finds the band by the logic's own rule and the fine code by interpolation, on the ring with the transistor DAC. A band trial far from the target reads its short shaping run alone, and the trials near the target and the final band's codes take settled reads, each started from the nearest earlier read of the run (design notes, "Band trials of the ring search").
2. **Transistor run.** Every analog block as transistors (`pcl_analog`, kit cells for the codes) and `pcl_ctrl` in d_cosim. The deck solves its operating point with every slow node held at a settled ring snapshot, since a `uic` start leaves the MOS capacitors uncharged. Before the first window the ring must be within 0.3% of the trim's frequency at the whole code the DAC receives. With `hold_short` set, N steps down by one whole N at the first window, and each of the five windows must count the ring's own edges and move fine against its error. The reference edges that only carry the last count out of the logic's pipeline come at 2 GHz.
3. **Step on the model.** The same preset and step run on the model from 16 start phases, with every frequency of the fit scaled by the transistor ring's frequency over the first window's samples, where the codes still hold, over the fit's own at the preset's whole code (`model_scale`). Each response is the ring's own phase at the windows' sample edges in code units: the start code less the integrator's gain times the phase's departure from the target's, the sum the integrator holds without the count's quantisation. The model's phase is exact, and the transistors' comes from the rises of `ring_clk` and the prescaler's Johnson probes. `step_agreement_pct` (`model_agreement`) compares the least-squares time constant of the transistors' response over the five windows with the mean of the model's 16. `agreement_spread`, the standard deviation of the 16 as a share of their mean, must stay under a third of that row's 20% bound for the row to judge the model. The bench also prints the figure used before the phase was read (`code_agreement_pct`): the time constants of the fine codes, with four fraction bits, on the unscaled model.
4. **Window agreement.** The model runs the step once more from the transistor ring's own phase at the first window's first sample: whole cycles and the fraction from the rises of `ring_clk`, and the Johnson state from the prescaler's probes, which must step through eight legal states in eight ring cycles or the read fails. The fit is scaled as in step 3. `agreement_phase` is the largest difference between the model's ring phase and the transistors' at the windows' sample edges, at most 0.5 cycle (design review, finding 50). `agreement_windows` counts the windows whose count differs from the transistors' or whose fine code (four fraction bits) lies over 1/32 code from theirs. One slipped count moves a code by a count, and the two loops then run apart, so that row stands on the pending list as out of reach. `sampling_misreads` counts the reference edges of the five windows at which the model's sampling rule, applied to the transistor ring's own phase, reads another state than the transistors' sampler took.
5. **Settling run on the model.** The same logic from a 3-cycle phase error must raise lock once, hold it for at least 128 ns with `lol` and `cal_fail` low, and count every 64-cycle span after lock within one cycle of 64 N.

| Corner | Start N16, band, fine | Pre-window error | Windows, count misses, sign misses | Time constant, transistors and model mean | `model_agreement` | Settling: lock, worst span | locked |
|---|---|---|---|---|---|---|---|
| tt | 247, 27, 43.20 | -0.076% | 5, 0, 0 | 63.1, 61.5 ns | 2.64% | 332 ns, -1 cycle | 1 |
| ss | 247, 31, 34.48 | -0.041% | 5, 0, 0 | 77.1, 78.2 ns | 1.47% | 332 ns, -1 cycle | 1 |
| ff | 247, 21, 34.39 | -0.031% | 5, 0, 0 | 75.4, 74.7 ns | 1.00% | 332 ns, -1 cycle | 1 |

| Corner | `model_scale` | `agreement_spread` | `agreement_phase` | `agreement_windows` | Windows that miss | `sampling_misreads` (of 21) | `code_agreement_pct` | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0.99956 | 4.15% | 0.368 cycle | 0 | none | 0 | 15.70 | 418 s |
| ss | 1.00337 | 4.68% | 0.194 cycle | 1 | 5 (count 59 against 60, code) | 0 | 20.09 | 445 s |
| ff | 0.99893 | 2.71% | 0.267 cycle | 1 | 5 (count 59 against 60, code) | 0 | 6.26 | 483 s |

Schematic against model, CI run at 346e257. The transistor run presets the gain word for a loop gain of 1/4 a short window, so its time constant resolves within five windows, and the model runs the same word. The transistors' time constant lies within 0.6 standard deviations of the model's mean at every corner. The old figure on fine codes reads 15.70, 20.09 and 6.26% on the same waveforms, over the 20% limit at ss. Over start phase the unscaled model's time constant on fine codes spreads from 46.5 to 89.0 ns at tt and from 53.9 to 156.9 ns at ss, which is why that figure no longer judges the model (design review, finding 33). The model started from the ring's phase lags it by 0.07 cycle a window on average at tt and reaches -0.368, -0.194 and -0.267 cycle at the fifth window's last sample. At ss and ff that sample fell 0.041 and 0.017 cycle from the sampler's decision, so the model counted 59 where the transistors counted 60, and its code moved by one count (0.94 and 1.19 codes).

![Settling run at tt](doc/lock_tt.png) ![Step at tt](doc/step_tt.png) ![Tuning at the three corners](doc/tuning.png)

`benches/plots.py` writes the plots from the CI run at 346e257: tuning from the `tuning` bench's tables at tt, ss and ff (schematic), the step from the `loop` bench at tt (schematic against model, the ring's phase in code units), the lock transient from the loop bench's settling run at tt (model) and the phase noise from the `jitter` bench at tt (estimate). Each names its run in its title.

### The logic flow

`benches/flow.py` takes `pcl_ctrl` through ORFS's stock asap7 flow (`make flow` for a run of its own, `flow/` for its configuration, constraints template and Tcl), with `OR_SEED` 42 and `NUM_CORES` at most 2. Synthesis maps at the slow corner, and placement, the clock tree and routing repair the slow and fast corners with 10 ps of hold margin. Before the flow the bench measures, with short runs of its own at ss and ff, the ring's top (a settled read at band 31, code 63 on the ring deck) and the sampler's delay into the logic's first cells (the loop model's counting run), and fills the constraints from them: `ref_clk` at 250 MHz, `div_clk` at the ff top divided by 8 (937.9 ps), which the band search never exceeds, the state ports' input delays from the two sampler delays, and the counters' crossing bounded by two ring cycles at the top less the sampler's delay at the tighter corner (182.5 ps, ff). Both clocks have a 5% derate. The bench times the routed design with one library corner loaded at a time. The flow's `make lvs` fails as installed, and nothing here uses it.

| Figure (`flow` in the CI run at 26fff05, seed 42, layout) | Slow | Fast |
|---|---|---|
| setup slack | +0.0366 ns | +0.1172 ns |
| hold slack | +0.0550 ns | +0.0264 ns |
| two ring cycles at band 31, code 63 (measured at ss for slow, ff for fast) | 462.3 ps (4.326 GHz) | 234.5 ps (8.530 GHz) |
| `div_clk` insertion delay | 46.8 ps | 24.1 ps |
| counters' clock-to-output, to the sampling flop's input | 128.9 ps | 58.9 ps |
| sampler delay into the logic's first cell (measured) | 125.7 ps | 51.9 ps |
| sampling flop's setup, as STA applies it (the crossing's bound less its least required time) | 19.4 ps | 7.0 ps |
| phase-rule margin | 141.6 ps | 92.4 ps |

The detailed router leaves no violation. The design has 13,258 cells and 1462.9 um^2 of logic, and the flow's steps took 3,129 CPU-seconds and 2,126 s on 2 threads beside the other benches (the bench's own ring and sampler runs are not in that count). The supply rules' logic grew the design from 7,454 cells and 897.5 um^2 (design notes, "The loop with its supply"), the relock's acquisition by 140 cells, the gate's window sums with the two-window steps and dead zones from 10,184 cells and 1171.6 um^2 (the flow of the CI run at 65a773b), and the carry from a rail's own code, the early carry, the rail margin in lock and the gate's step credit from 11,864 cells and 1337.5 um^2 (the flow of the CI run at e31c8a7). The core is 34% full and every cell is padded by two sites on each side, which eases pin access on M1 and M2, and the global router is given 40% of M2's tracks, so its routes move to M3 and M4 and the detailed router starts with fewer conflicts (design notes, "Flow and its fault within 25 CPU-minutes"). Only the control state is reset: the point table, the counters' capture and phase registers, the dividers' datapath and the sequencer's datapath words have no reset, and each word of a point reads as zero until it is written or the point is stored. The register bus changes no earlier than a kit flop's clock-to-output at the fast corner (32 ps). The counters reach the ref domain as binary words, so the phase-rule margin is a row of our own. It leaves out the prescaler's own delay to the `div_clk` port, which moves `div_clk` and the counters' clock together. `div_clk` drives 16 registers, so it gets one strong buffer at their centre and no tree (see the design notes).

The `flow_cts` bench runs the same configuration and constraints through the clock tree and its hold repair and times the placed design at each corner on the placement's parasitic estimate. It is the flow fault's run, and `cts_hold_slack_slow` binds its slow hold slack. In the same CI run it read setup slack of +0.0256 and +0.1166 ns and hold slack of +0.0611 and +0.0288 ns at the slow and fast corners, with 13,228 cells in 1459.2 um^2, in 338 CPU-seconds (layout, placement estimate).

`make flow` writes `flow/timing.json` (committed, generated by `make flow`), and the model takes its `div_clk` delay from it: insertion plus clock-to-output, 175.7 ps (slow) at tt and ss and 83.1 ps (fast) at ff (181.7 and 85.7 ps on the logic of e31c8a7). The committed file and `doc/flow_routed.png` come from `make flow` in `build/flow` on the logic of cdb9bd5, the logic of this tree (2,675 CPU-seconds and 1,430 s of the flow's steps), and the CI runs at cdb9bd5 and 26fff05 routed the same layout (the same cells, slacks and delays).

![Routed pcl_ctrl](doc/flow_routed.png)

### Faults

Each fault is a patch in `tests/faults/` that the sign-off command applies to a copy, and each first says it is a deliberate test bug. The CI run at 26fff05 caught all five with a `[[fault]]` entry, in 392 s:

| Fault | Patch | Row that must fail | Seen with the patch |
|---|---|---|---|
| `fault_dac_tap_order` | the DAC's coarse string hung upside down | `cold_start_tt` (`model` at tt) | 4000 ns: the first cold start never locks and ends in `cal_fail`, and `ring_law_residual` reads 0.3048% (model, 389 CPU-seconds of block fits) |
| `fault_sampler_edge` | the sampler clocked on the falling reference edge | `counting_misses_tt` (`counting` at tt) | 2 misses over 5 windows (schematic with RTL, 373 CPU-seconds) |
| `fault_band_compare` | a band trial keeps its bit when the count is at or above target | `logic_bench` | 6,302 failures (model, 25.3 CPU-seconds) |
| `fault_flow_crossing_hold` | the constraints drop the counter crossing's hold exception, so STA gives the asynchronous crossing a hold check that its setup bound leaves no room to repair | `cts_hold_slack_slow` (`flow_cts`) | -0.0238 ns slow and -0.0178 ns fast (layout, placement estimate, 443 CPU-seconds of flow) |
| `fault_offset_on_vtile` | the offset divider hangs from `vtile` instead of `vring` | `fallback_stretch_worst_ff` (`droop_fallback` at ff) | -1.117% in cycle 72 of the 4.0 GHz run, while `fallback_stretch_4g` reads +0.177% (schematic, 209 CPU-seconds) |
| `fault_flow_hold` | the flow repairs the slow corner only | `hold_slack_fast` | not caught: +25.8 ps against +26.7 ps with both corners repaired (a flow run by hand on a patched copy, recorded at 82d1fa4), on `signoff/pending` with no `[[fault]]` entry |
| `fault_dac_on_vtile` | the DAC string hangs from `vtile` instead of `vring` | `fallback_stretch_4g` | not caught: +0.082, +0.043 and +0.051% at tt, ss and ff against ±0.5%, and `fallback_stretch_worst` +0.850, +0.700 and +0.630% against ±1% (`droop_fallback` on patched copies of the tree at a2c867e), on `signoff/pending` with no `[[fault]]` entry |

Each fault aims at a row of one corner where the slip shows at any corner, and the fault check reruns only that row's corners. The rows at every corner (`cold_start`, `counting_misses`, `fallback_stretch_worst`) still hold the design. The offset divider on `vtile` moves `v_offb` within its own 0.4 ns pole, but the fine-array gates follow it only through their 50 kOhm feeds, so the third cycle hardly moves and the ring speeds up for as long as the run lasts. The slip leaves ±1% at ss and ff but not at tt, furthest at ff (design notes), so its check reruns ff. The DAC fault moves a row of the model: its reversed coarse string rises within each group of eight codes and falls by 64 LSB from group to group, so code 63 sits below code 0 (0.079 against 0.608 V at tt, a DC run on a patched copy recorded at 59b8a34) and the first cold start ends in `cal_fail`. The flow fault reruns the flow only through the clock tree, where the crossing's hold check already shows.

### Area

Area is an estimate and is not bound. `python3 benches/area.py` counts the schematic's devices (a run recorded at fae0597, and the cells have not changed since): 383 transistors with 15,177 fins, 4.23 pF and 23.6 MOhm of passives. The ring supply's two switches take 5,200 of the fins and 23 um^2, the clock gate adds 44 transistors, and the DAC fell from 202 to 40 transistors when it lost its tree's lower levels. At 4,374 nm^2 a fin (27 nm fin pitch and 54 nm gate pitch from the kit's design rules, times 3), kit cells at their LEF size, and an assumed 2 fF/um^2 for capacitors and 0.04 um^2/kOhm for resistors (the kit has neither device), the analog part comes to about 3,130 um^2, 68% of it capacitors and 30% resistors. The bank's mid-supply hold doubled its resistance, and the ring's capacitors grew with its re-sizing. The logic adds 1462.9 um^2 of cells (layout, `flow` in the CI run at 26fff05). Wiring between blocks and guard rings are not included.

### CPU time

Each bench's own count in the CI run at 26fff05, as the bench prints it (its process and its finished children), beside the CI run at e31c8a7:

| Bench | tt | ss | ff | at e31c8a7 (tt, ss, ff) |
|---|---|---|---|---|
| `loop` | 922 s | 995 s | 1085 s | 438, 477, 515 s |
| `model` (block fits with the held-out reads and the jitter term, then the model and its supply cases) | 562 s | 649 s | 545 s | 264, 301, 259 s |
| `tuning`, `tuning_wire2` | 331, 329 s | 344, 340 s | 320, 319 s | 159 and 160, 164 and 165, 152 and 147 s |
| `tuning_mc` | 660 s | | | 303 s |
| `counting` | 435 s | 346 s | 421 s | 187, 144, 198 s |
| `dac` | 238 s | 201 s | 258 s | 119, 106, 121 s |
| `droop`, `droop_fallback` | 255, 300 s | 185, 209 s | 227, 300 s | 118 and 146, 79 and 97, 101 and 153 s |
| `gate` | 125 s | 106 s | 118 s | 65, 60, 65 s |
| `jitter` | 260 s | 187 s | 201 s | 119, 83, 86 s |
| `prescaler` | 160 s | 201 s | 129 s | 85, 107, 66 s |
| `power`, `power_fallback` | 151, 147 s | | | 69, 74 s |
| `logic`, `reset` | 38.2 s, 1.1 s | | | 23.9 s, 0.5 s |
| `flow` (the flow's steps, 2 threads), `flow_cts` | 3129 s, 456 s | | | 1638 s, 204 s |

The benches' own counts come to 270 CPU-minutes, and the faults' reruns (`model` at tt, `counting` at tt, the flow through its clock tree, `droop_fallback` at ff and the logic bench) to 24. `/usr/bin/time -v` over the whole of `.ci/run` gives 17,806 s of user time and 569 s of system time, 306.2 CPU-minutes in 54.8 minutes of wall time on 8 cores. That host ran every bench whose work did not change at 1.9 to 2.3 times its CPU of the CI run at e31c8a7 (the transistor benches 1.9 to 2.3, the flow 1.9), so this run does not show the budget of 160 CPU-minutes (design review, finding 59) to hold, nor CI's limit of 120 minutes on 2 cores, which at this host's speed would take about 153 minutes a core. At the speed of the run at e31c8a7, whose total was 149.2 CPU-minutes, 306.2 CPU-minutes divided by 1.9 to 2.3 comes to 133 to 161, an estimate. The change since adds the relocks to a point at every N, 41 to 44 CPU-seconds a corner in this run (about 20 at the earlier speed), and 1,394 cells of logic to the flow. The CI runs at 87b45f2 and 65a773b ran on a host where every bench took 2.2 to 3.1 times its CPU of the run at e31c8a7's host; the flow's time-out of 75 minutes and the clock-tree flow's 30 leave room for such a host. The rest beyond the benches and faults is the build, the package installation, pytest (441 s of wall time beside the sign-off), the faults' builds and the sign-off command's own work.

## Setting up and running

On a fresh machine with the tools below, from a clone:

    python3 -m pip install -r requirements.txt
    make

`make` builds everything (xschem netlists, the Verilator library for d_cosim, the model's shim) and runs the closed loop at tt, printing its figures. `make model-table` writes the logic bench's typical table from the block runs at tt. `make flow` runs the logic flow, writes `flow/timing.json` and draws the routed logic. `make crossings` runs the crossings outside CI, `make mode-change` the change of supply at tt, and `make tuning-route` the `tuning` bench at ss with the ring nodes' estimated route and the capacitors' lower plates. `make plots` writes the other plots from local bench runs, and `python3 benches/plots.py --bench-folder build/signoff/peptileclock/spec --run NAME` writes them from a sign-off run. `make test` builds everything, then runs the tests (`python3 -m pytest -q tests`) beside `signoff run -j J signoff/peptileclock.toml` whole, and prints the tests' output after the sign-off. J is the number of cores. `.ci/run` installs what CI needs and calls `make test`.

The project needs ngspice 45 (with d_cosim and vlnggen), xschem, Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, KLayout (for the routed-logic plot only), Python 3.11 with numpy, scipy, matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT/asap7`, and the sign-off command `signoff`. Transistors of ours are simulated with junction area and perimeter from their fins at BSIM-CMG's default junction coefficients, since the kit's model cards set none (`cells/devices/README.md`). `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands on `signoff/pending` with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and symbols, device symbols in `cells/devices/` with the junction geometry a fin, symbols of the kit cells that a leaf uses in `cells/kit/` |
| `spice/` | SPICE levels `pcl_ring`, `pcl_prescaler`, `pcl_sampler`, `pcl_analog` |
| `rtl/` | `pcl_ctrl` and its parts, the co-simulation wrapper `pcl_cosim` |
| `pcl/` | the loop model and its shim, the supply cases run on it (`supply.py`), the ring deck, measurement code, kit helpers, the logic's first cells as loads (`loads.py`), the ring-node route estimate (`route.py`), the junction-term check (`junction.py`) and the loop bench's decks |
| `benches/` | bench commands (`tuning`, `tuning_mc`, `jitter`, `droop`, `gate`, `power`, `dac`, `prescaler`, `model`, `loop`, `counting`, `logic`, `reset`, `flow`, `crossings`, `area`, `mode_change`), the generator of the sequencer's carry table (`carry_table.py`), the logic bench's record checks and cases by group (`logic_cases/`), the droop bench's stretches without the switch (`droop_bare.json`) and plots |
| `flow/` | the ORFS configuration, constraints and Tcl of the logic flow, and the `div_clk` delay it writes for the model |
| `tests/` | pytest tests, the Icarus reset testbench in `tests/logic/`, our own inputs in `tests/cases/`, the fault patches in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, design notes, the design review table and the plots |

## Listed misses

These three tests are marked as strict expected failures. pytest in the CI run at 26fff05 reported 1504 passed and 3 xfailed, so each still fails as listed.

| Test | What fails and why |
|---|---|
| `tests/test_loop.py::test_window_agreement_sees_a_cycle_of_latency_and_a_slow_dac[ss-3.375-latency]` | From this start on the development fit at ss, one extra reference cycle of latency moves the model's ring phase, but no window's last sample falls between the two phases, so every count and code agrees and the comparison reports no miss. Marked as an expected failure. |
| `tests/test_loop.py::test_window_agreement_sees_a_cycle_of_latency_and_a_slow_dac[ss-6.1875-latency-lines]` | The same blind start for the model with the line delays and sampler decisions of tt, from another start phase. Marked as an expected failure. |
| `tests/test_measure.py::test_frequency_skip_and_cycles` | 2.05e-4 against a 1e-4 bound, since its made-up signal changes frequency exactly at a rising crossing (see the design notes). Marked as an expected failure. |
