# peptileclock

peptileclock is an adaptive clock for one tile of a many-core processor, designed on the ASAP7 predictive FinFET kit. A three-stage inverter ring runs from the tile's own 0.7 V supply `vtile`, so its period stretches within a cycle when that supply droops. A slow frequency-locked loop sets the ring's mean frequency to N x 250 MHz (N = 8 to 16 in steps of 1/16, 2.0 to 4.0 GHz). The loop calibrates a 5-bit band code and a 6-bit fine code, detects lock, flags an unreachable target and relocks to four stored points. Each ring node carries a switched-capacitor band bank and a fine array of two identical MOS-capacitor sets biased at offsets 0.55 V apart, whose C-V curves sum to a near-linear fine gain.

```
 ref_in --> pcl_ref_buf --+--------------------------> pcl_sampler (4 sense-amp flops) --> state[3:0] --+
                          +--> ref_clk ---------------------------------------------------------------+
                                                                                                       v
   +---- band[4:0] (kit INVx1) , fine[5:0] (kit BUFx2) <------------------------------------- pcl_ctrl (RTL)
   v                                                                                                   ^
 pcl_ring: 3 x (pcl_ring_inv + pcl_band_bank + pcl_fine_array) --> pcl_div_buf --> pcl_prescaler /8 --> div_clk
   ^              ^ v_fine                  ^ v_offa, v_offb        (self-correcting Johnson, TSPC)
   |          pcl_dac6 (64 R string)     pcl_offset_div
   +--> pcl_out_buf --> clk_out (20 fF spine input)
```

## Results

Every figure names the bench that made it and whether it comes from the model, the schematic or an estimate. Nothing is drawn yet, so no figure is from an extracted layout. Figures are from the `signoff run` of CI (`.ci/run` on a fresh clone at commit ee71de1, SIGNOFF PASS in 32 minutes on 8 cores), except where a line names another run. The `loop` rows marked "bench run" come from `python3 benches/loop.py --corner C` on the present tree, since the loop bench's model fit now runs beside its transistor run. Rows not met yet stand on `signoff/pending`.

| Row (specification) | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| `freq_min` | <= 2.0 GHz | 1.097 | 0.675 | 1.795 | schematic, `tuning` | met |
| `freq_max` | >= 4.0 GHz | 6.358 | 4.443 | 8.942 | schematic, `tuning` | met |
| `band_overlap` | >= 40% | 58.2 (30/31) | 45.5 (27/28) | 69.1 (30/31) | schematic, `tuning` | met |
| `fine_gain_ratio` | <= 2.0 | 1.34 (band 31) | 1.20 (band 31) | 1.59 (band 31) | schematic, `tuning` | met |
| `freq_min_wire2` | <= 2.0 GHz | 1.095 | 0.674 | 1.793 | schematic, `tuning_wire2` | met |
| `freq_max_wire2` | >= 4.0 GHz | 6.183 | 4.296 | 8.747 | schematic, `tuning_wire2` | met |
| `band_overlap_wire2` | >= 40% | 57.6 (23/24) | 42.7 (15/16) | 69.0 (27/28) | schematic, `tuning_wire2` | met |
| `fine_gain_ratio_wire2` | <= 2.0 | 1.33 | 1.19 | 1.57 | schematic, `tuning_wire2` | met |
| `band_overlap_mc` | >= 40% | 59.8 (seed 101, 23/24) | | | schematic, `tuning_mc` | met |
| `fine_gain_ratio_mc` | <= 2.0 | 1.35 (seed 505, band 31) | | | schematic, `tuning_mc` | met |
| `droop_stretch_2g` | >= 2.5% | 10.57 | 10.60 | 9.54 | schematic, `droop` | met |
| `droop_stretch_4g` | >= 2.5% | 10.03 | 9.75 | 9.12 | schematic, `droop` | met |
| `analog_power` (tt) | <= 1.2 mW | 0.477 | 0.328 | 0.715 | schematic, `power` | met |
| `cold_start` | <= 1500 ns | 1128 | 1192 | 1256 | model, `model` | met |
| `relock` | <= 400 ns | 20 | 36 | 12 | model, `model` | met |
| `freq_error` | <= 0.3% | 0.098 | 0.103 | 0.110 | model, `model` | met |
| `loop_bw_short` | <= 5 MHz | 3.43 | 3.64 | 3.34 | model, `model` | met |
| `loop_bw_long` | <= 1 MHz | 0.601 | 0.610 | 0.655 | model, `model` | met |
| `lock_tt`, `lock_all` | locked = 1 | 1 | 1 | 1 | schematic and model, `loop`, bench run | met |
| `model_agreement` | <= 20% | 7.4 | 1.8 | 4.1 | schematic against model, `loop`, bench run | met |
| `logic_bench` | 0 failures | 0 | | | model (typical table), `logic` | met |
| `reset_unknowns` | 0 | 0 | | | RTL in Icarus, `reset` | met |
| `period_jitter` | <= 1.5 ps | 0.122 | 0.169 | 0.087 | estimate, `jitter` | met |
| `route_violations` | 0 | 0 | | | OpenROAD flow, `flow` | met |
| `setup_slack_slow`, `hold_slack_slow` | >= 0 ns | +0.020, +0.054 | | | OpenROAD flow, `flow` | met |
| `setup_slack_fast`, `hold_slack_fast` | >= 0 ns | +0.107, +0.024 | | | OpenROAD flow, `flow` | met |
| `relock_stretch` | <= 200 ns (stretch) | 20 | 36 | 12 | model, `model` | printed |
| `period_jitter_stretch` | <= 0.8 ps (stretch) | 0.122 | 0.169 | 0.087 | estimate, `jitter` | printed |

The project's own rows:

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| `dac_ripple_lsb`: `v_fine` ripple with the fine arrays as load, ring at 4.0 GHz | <= 1 LSB | 0.54 | 0.61 | 0.80 | schematic, `dac` |
| `dac_tau_ns`: loaded settling time constant (bound at tt) | <= 10 ns | 8.7 | 11.4 | 6.8 | schematic, `dac` |
| `prescaler_recovery`: worst of the 16 start states at band 31, code 63 | <= 5 cycles | 5 | 5 | 5 | schematic, `prescaler` |
| `counting_misses`: window counts against the ring's own edges at N = 10 11/16 | 0 | 0 (4 windows) | 0 (5 windows) | 0 (4 windows) | schematic with RTL, `counting` |
| `tuning_rising`, `tuning_rising_wire2`: points of the tuning table where frequency does not rise with code, or with band at code 0 or 63 | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, `tuning`, `tuning_wire2` |
| `phase_rule_margin`: two ring cycles at band 31, code 63 less `div_clk`'s insertion delay, the counters' clock-to-output and the sampler's delay | >= 0 ps | 110.1 (fast; 213.2 slow) | | | OpenROAD flow, `flow` |

Also measured: the DAC draws 15.3 uW at tt (12.1 uW ss, 19.9 uW ff) with a worst DNL of -0.107 LSB (ss), and the offset divider 8.75 uW at tt. Of the 0.477 mW at tt, the ring core takes 0.356 mW and the output taps 0.089 mW. The model's jitter term is 0.120 ps a cycle at tt (estimate, from the reduced jitter run in `make model-table`).

### Tuning at tt

From the `tuning` bench at tt (schematic): the ring with the transistor DAC and offset divider, codes through the kit cells, read after the slow nodes settle.

| Band | Fine 0 (GHz) | Fine 63 (GHz) |
|---|---|---|
| 0 | 1.0969 | 1.1773 |
| 15 | 1.7464 | 1.9584 |
| 16 | 1.8181 | 2.0494 |
| 31 | 4.5891 | 6.3544 |

The fine gain is taken over the segments 6-19, 19-32, 32-44 and 44-57, because a one-code slope also carries the DAC's DNL. The worst band at tt reads 23.7, 28.5, 31.2 and 31.6 MHz a code. The bench reads codes 0, 6, 19, 32, 44, 57 and 63 in two chains, each sweeping every band at a fixed code, so the fine arrays' gates start settled at each point; each point is a 2-cycle run from its neighbour and a 1-cycle read on `xring.n1` at 120 time steps a cycle. Its reads agree with 6-cycle reads at band 24 and at the carries 0/1, 15/16 and 30/31 within 0.03% at tt (`--check`, not run at ss or ff).

The droop bench drives `vtile` from a 35 mV step with a 100 ps edge behind 0.5 Ohm and 1 pH in series, with 20 pF of decoupling at the pin, and 34.9 to 35.0 mV reaches the pin. The stretch is that of the third whole output cycle after the edge's midpoint, worst over an edge placed at a rising and at a falling output edge.

### Every wire load doubled

Nothing analog is drawn on this kit, so the layout's stand-in is the `tuning` bench with every wire load of the ring doubled (`tuning_wire2`, `python3 benches/tuning.py --wire 2`), with the same transistor DAC and reads. Schematic, CI run at ee71de1; margins are to the specification's limits.

| Row | Corner | Wire 1 | Wire 2 | Change | Margin, wire 1 | Margin, wire 2 |
|---|---|---|---|---|---|---|
| `freq_min` (GHz) | tt | 1.0969 | 1.0952 | -0.15% | 45.2% | 45.2% |
| | ss | 0.6751 | 0.6739 | -0.18% | 66.2% | 66.3% |
| | ff | 1.7950 | 1.7926 | -0.13% | 10.3% | 10.4% |
| `freq_max` (GHz) | tt | 6.3579 | 6.1827 | -2.8% | 58.9% | 54.6% |
| | ss | 4.4434 | 4.2958 | -3.3% | 11.1% | 7.4% |
| | ff | 8.9421 | 8.7473 | -2.2% | 123.6% | 118.7% |
| `band_overlap` (%) | tt | 58.24 (30/31) | 57.62 (23/24) | -0.62 points | 18.2 points | 17.6 points |
| | ss | 45.49 (27/28) | 42.74 (15/16) | -2.75 points | 5.5 points | 2.7 points |
| | ff | 69.10 (30/31) | 68.95 (27/28) | -0.15 points | 29.1 points | 29.0 points |
| `fine_gain_ratio` | tt | 1.3370 | 1.3274 | -0.010 | 0.66 | 0.67 |
| | ss | 1.1960 | 1.1875 | -0.009 | 0.80 | 0.81 |
| | ff | 1.5879 | 1.5741 | -0.014 | 0.41 | 0.43 |

The `freq_max` margin at ss moved most: the wire load is fixed, so it is the largest share of a node's capacitance at band 31, where the bank is mostly off. The ss overlap moved to the 15/16 carry (see the design notes).

### Random jitter (estimate)

`benches/jitter.py` estimates the random period jitter at 4.0 GHz at each corner, from `pcl/jitter.py`. The ring runs at the corner's stored 4.0 GHz codes (checked by a settled read). The impulse sensitivity function of each ring node comes from 24 charge kicks of 0.5 fC one cycle apart in one transient, at 200 points a cycle; halving the charge once moves it by 3.1% (tt), 4.1% (ss) and 2.8% (ff). `.noise` (KLU off) at 20 bias points of the cycle gives each device's noise, split into white and flicker at 100 MHz, with the taps' nodes held. The noise that reaches the fine control (the DAC's resistors and switches, the offset divider and the gate-bias resistors) enters through the measured tuning gain, +1.20 GHz/V at `v_fine` and -1.20 GHz/V at the gate bias (tt). Phase noise is integrated from 10 kHz.

| Source, period jitter (ps rms) | tt | ss | ff |
|---|---|---|---|
| ring devices, white | 0.1212 | 0.1674 | 0.0853 |
| ring devices, flicker | 0.0058 | 0.0061 | 0.0051 |
| fine control (DAC, offset divider, gate bias) | 0.0131 | 0.0209 | 0.0134 |
| total, `period_jitter_ps` | 0.1220 | 0.1688 | 0.0865 |
| 4.0 GHz codes (band, fine) | 27, 53 | 31, 39 | 21, 44 |

All figures are estimates from the CI run at ee71de1. The worst, 0.169 ps at ss, is under the 1.5 ps limit and the 0.8 ps stretch. The method is checked on a case with a known answer (`tests/test_jitter.py`): a small ring of kit devices whose only noise is one injected white current of 6e-23 A^2/Hz (a seeded piecewise-linear source) is predicted at 0.995 ps, against 0.897 +- 0.045 ps measured over 200 simulated periods (+10.9%); the test bounds the error at 20% over 300 cycles.

![Phase noise by source at tt](doc/phase_noise_tt.png)

### Mismatch

`benches/tuning_mc.py` (tt, schematic, CI run at ee71de1) adds `delvtrand = agauss(0, 0.02, 3)` to every transistor, the DAC's and the offset divider's included: sigma 6.67 mV, 20 mV at 3 sigma. The seeds are 101, 202, 303, 404 and 505, each set through `.option seed`. All 231 devices draw their own value (pooled sigma 6.65 mV over the five seeds). Each seed reads the bands around the carries 7/8, 15/16 and 23/24 and both ends.

Over the seeds the least overlap ranges from 59.8 to 61.6%; the worst is 59.83% (seed 101, 23/24) and the largest gain ratio 1.354 (seed 505, band 31). Over the seeds `freq_min` spans 1.086 to 1.101 GHz and `freq_max` 6.311 to 6.374 GHz. The run took 381 CPU-seconds, inside the 10 minutes planned.

### Counting at N = 10 11/16

`benches/counting.py` runs the prescaler and the sampler as transistors with the ring, driven at N = 10 11/16, and `pcl_ctrl` in d_cosim, preset to N16 = 171 with the gain word 1 so the codes do not move. Each window's count is checked against the ring's own edges; `count_misses` is a row of the project's own configuration at every corner. The codes come from the corner's fit, a settled read and secant hops, within 1/32 of the target N. Schematic with RTL, CI run at ee71de1:

| Corner | Band, fine | Ring N | Windows (counts) | Misses | CPU |
|---|---|---|---|---|---|
| tt | 23, 18 | 10.681 | 4 (43 42 43 43) | 0 | 269 s |
| ss | 28, 26 | 10.694 | 5 (43 42 43 43 43) | 0 | 249 s |
| ff | 12, 33 | 10.662 | 4 (42 43 43 42) | 0 | 365 s |

The fault `fault_sampler_edge` (a sampler clocked on the falling reference edge, `tests/faults/sampler_edge.patch`) gave 3 misses at each corner when applied by hand to a copy (3 of 4 windows at tt, 3 of 5 at ss, 3 of 4 at ff), and signoff's fault check reruns the row with it.

### The crossings

`make crossings` runs each block's shortest bench at the four crossings of the specification's ranges, outside CI, from `benches/crossings.toml` (`signoff sim benches/crossings.toml BENCH --corner CASE -D case=CASE`), and writes `build/crossings/results.md`. Schematic; the `dac`, `prescaler`, `droop` and `power` columns come from one run of `make crossings` at e388dd9's tree, and the `tuning` and `counting` columns from `python3 benches/crossings.py --bench tuning counting` on the present tree.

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

`pcl/model.py` is the one behavioural model. `Fit` holds one corner's parameters: the 32 band periods with the fine curve (a ring law in the bank capacitance with a squared term, fitted to 17 to 21 ring points with the transistor DAC, worst residual 0.09 to 0.14%), the supply sensitivity, the loaded DAC pole, and the prescaler, sampler and div delays. `Loop` drives the Verilator build of `pcl_ctrl` (the C shim in `pcl/shim/`, loaded with ctypes) edge by edge from the ring's exact phase, and records every reference cycle. `model.fit_corner` makes the fit from the corner's own block runs, and both the `model` and the `loop` bench call it. The jitter term is a random walk of phase whose per-cycle variance comes from `pcl/jitter.py`, the code of the `jitter` bench, run at each corner with 12 kicks and 10 bias points (1.6% below the full run at tt), and scaled with the period.

| Fit | tt | ss | ff |
|---|---|---|---|
| band 0, code 0 to band 31, code 63 (GHz) | 1.097 to 6.364 | 0.676 to 4.454 | 1.798 to 9.075 |
| loaded DAC time constant (32 to 48 at band 16) | 7.4 ns | 10.7 ns | 5.1 ns |
| prescaler, sampler delay | 18.6, 31.5 ps | 26.6, 45.4 ps | 13.5, 22.5 ps |
| lasting supply sensitivity near 2 and 4 GHz | 2.88, 2.52 /V | 2.84, 2.47 /V | 2.55, 2.43 /V |
| `div_clk` to the counters (flow) | 191.5 ps, slow | 191.5 ps, slow | 91.1 ps, fast |

The `div_clk` delay is the flow's insertion delay plus the counters' clock-to-output (`flow/timing.json`); the model's figures were the same with it as with the earlier 150 ps estimate at every corner (bench runs of `model`).

The fit takes the fine curve as measured, so a curve that falls with the code is modelled too, and the DAC step is rerun over 160 ns when 40 ns cover less than 1 - 1/e^2 of it. When a cold start never locks, the `model` bench prints `cold_start_ns` at the run's length (4000 ns), a lower bound that fails the row, and leaves out the figures that need lock.

The loop's gains differ from the plan's first sizing. The short-window gain word is 3024 / (span + 1), a loop gain of 3/16 a window on the mean slope between fine 0 and 63, because the three reference cycles of count latency and the DAC pole raised the first sizing (1/4) to 5.1 to 6.2 MHz. The long window uses a quarter of the short gain, and the reset wait is 32 ns. The `model` bench runs cold start over 16 start phases a target, and 64 phases gave 1128, 1320 and 1256 ns at tt, ss and ff.

`make model-table` writes `pcl/typical_fit.json` from the block runs at tt. The `logic` bench drives the RTL around that table and checks register access, the four stored points in every order, an empty point, an unreachable target (`cal_fail`), refused targets, reset during the band search, window counts against the true count at N = 9, 9 1/8, 10 11/16 and 15 7/16, the rail cases, the relock gains and a lasting 35 mV droop after lock at 2.0 and 4.0 GHz (98,163 checks, no failure). The `reset` bench runs `pcl_ctrl` in Icarus from an all-unknown start and counts unknown outputs after reset.

### The closed loop

A whole transistor run that settles from a phase error and holds lock would cost over 30 minutes a corner, so the `loop` bench uses the two-run form, and `locked` is 1 only when every part passes:

1. **Start codes.** The ring law fitted to the corner's ring runs, the first of the model fit's block runs, picks the N16 nearest 15 7/16 whose start and stepped codes stay inside codes 6 to 57. The fit's other block runs (the DAC step, the counting run, the supply and jitter runs) go on beside the search and the transistor run, on a core of their own, which takes them off the bench's critical path. `ring.search` then finds the band by the logic's own rule and the fine code by interpolation, on the ring with the transistor DAC. Its first trial (band 16, fine 32) starts from rest, and every later trial from the nearest earlier read of the run (closest band, then code) with a 2-cycle hop before the usual 6-cycle read; against trials that all start from rest this cut the search's CPU by half or more (tt: 117 to 52 s at 2.0 GHz, 94 to 41 s at 4.0 GHz), with the same bands and fine codes within 0.04 code (bench runs of `droop` and `dac` at tt and ss).
2. **Transistor run.** Every analog block as transistors (`pcl_analog`, kit cells for the codes) and `pcl_ctrl` in d_cosim. The deck solves its operating point with every slow node held at a settled ring snapshot, since a `uic` start leaves the MOS capacitors uncharged. Before the first window the ring must be within 0.3% of the trim's frequency at the whole code the DAC receives. With `hold_short` set, N steps down by one whole N at the first window, and every window of the response must count the ring's own edges and move fine against its error.
3. **Step on the model.** The same preset and step run on the model from 16 start phases. `step_agreement_pct` compares the time constants fitted by least squares over every window's fine code, as a share of the transistors'. Over the start phases the model's fitted time constant spreads by 9 to 11% (half range) at eight windows, which is the resolution of one transistor run, so the row compares against the mean over phases.
4. **Settling run on the model.** The same logic from a 3-cycle phase error must raise lock once, hold it for at least 128 ns with `lol` and `cal_fail` low, and count every 64-cycle span after lock within one cycle of 64 N.

| Corner | Start N16, band, fine | Pre-window error | Windows, count misses, sign misses | Time constant, transistors and model | Agreement | Settling: lock, worst span | locked |
|---|---|---|---|---|---|---|---|
| tt | 247, 27, 43.95 | +0.056% | 8, 0, 0 | 53.9, 57.9 ns | 7.4% | 332 ns, -1 cycle | 1 |
| ss | 248, 31, 32.15 | +0.010% | 8, 0, 0 | 54.3, 53.3 ns | 1.8% | 396 ns, -1 cycle | 1 |
| ff | 247, 21, 34.22 | +0.032% | 8, 0, 0 | 53.2, 55.4 ns | 4.1% | 396 ns, +1 cycle | 1 |

The transistor run presets the gain word for a loop gain of 1/4 a short window, so its time constant resolves within eight windows; the model runs the same word. The model settles about 2.2 codes (0.8%) from the transistors at band 27, tt, since its fine curve is measured at band 16, while the time constants agree.

![Settling run at tt](doc/lock_tt.png) ![Step at tt](doc/step_tt.png) ![Tuning at the three corners](doc/tuning.png)

`benches/plots.py` writes the plots from the CI run at e388dd9: tuning from the `tuning` bench's tables at tt, ss and ff (schematic), the step from the `loop` bench at tt (schematic against model), the lock transient from the loop bench's settling run at tt (model) and the phase noise from the `jitter` bench at tt (estimate). Each names its run in its title.

### The logic flow

`benches/flow.py` takes `pcl_ctrl` through ORFS's stock asap7 flow (`make flow` for a run of its own, `flow/` for its configuration, constraints and Tcl), with `OR_SEED` 42 and `NUM_CORES` from `nproc`. Synthesis maps at the slow corner, and placement, the clock tree and routing repair the slow and fast corners with 10 ps of hold margin. `ref_clk` is timed at 250 MHz and `div_clk` at 894.7 ps, the ring's top at ff (band 31, code 63, 8.942 GHz) divided by 8, which the band search never exceeds. Both have a 5% derate. The bench times the routed design with one library corner loaded at a time. The flow's `make lvs` fails as installed, and nothing here uses it.

| Figure (CI run at ee71de1, seed 42) | Slow | Fast |
|---|---|---|
| setup slack | +0.0198 ns | +0.1066 ns |
| hold slack | +0.0536 ns | +0.0237 ns |
| `div_clk` insertion delay | 62.5 ps | 32.2 ps |
| counters' clock-to-output, to the sampling flop's input | 129.1 ps | 58.9 ps |
| two ring cycles at band 31, code 63 (ss for slow, ff for fast) | 450.1 ps | 223.7 ps |
| sampler delay (the model's fit at ss and ff) | 45.4 ps | 22.5 ps |
| phase-rule margin | 213.2 ps | 110.1 ps |

The detailed router leaves no violation. The design has 5,884 cells (554 flops, 564 tie cells, 217 hold buffers) and 677 um^2 of logic on a 43.5 x 43.5 um die at 40% utilisation. The counters reach the ref domain as binary words, so the constraints bound their data path by two ring cycles at the fastest band less the sampler's delay (178 ps), and the phase-rule margin is a row of our own. The flow writes `flow/timing.json` (committed, generated by `make flow`), and the model takes its `div_clk` delay from it: insertion plus clock-to-output, 191.5 ps (slow) at tt and ss and 91.1 ps (fast) at ff. `div_clk` drives 16 registers, so it gets one strong buffer at their centre and no tree (see the design notes).

![Routed pcl_ctrl](doc/flow_routed.png)

### Faults

Each fault is a patch in `tests/faults/` that the sign-off command applies to a copy, and each first says it is a deliberate test bug.

| Fault | Patch | Row that must fail | Seen with the patch |
|---|---|---|---|
| `fault_dac_tap_order` | the DAC's resistor string hung upside down | `band_overlap` (`tuning`) | the band's span from code 0 to 63 all but vanishes: overlap -1251%, -1564% and -1450% at tt, ss and ff, `freq_max` 3.373 GHz at ss, 160 points that do not rise at each corner |
| `fault_sampler_edge` | the sampler clocked on the falling reference edge | `counting_misses` | 3 misses at tt, ss and ff |
| `fault_band_compare` | a band trial keeps its bit when the count is at or above target | `logic_bench` | 5798 failures |
| `fault_flow_hold` | the flow repairs the slow corner only | `hold_slack_fast` | +8.5 ps, not caught (by hand on a copy); on `signoff/pending` with no entry |

The figures are from CI's run at ee71de1, which caught all three entries (`faults`, 3 of 3 items passed, 389 s). The DAC fault used to fail `cold_start` through the `model` bench (4000 ns, a start that never locks, at every corner; CI at babf906), which cost twice the CPU of the `tuning` bench; the `model` bench still fits and reports a fine curve that falls.

### Area

Area is an estimate and is not bound. `python3 benches/area.py` counts the schematic's devices: 391 transistors with 7,342 fins, 3.36 pF and 12.0 MOhm of passives. At 4,374 nm^2 a fin (27 nm fin pitch and 54 nm gate pitch from the kit's design rules, times 3), kit cells at their LEF size, and an assumed 2 fF/um^2 for capacitors and 0.04 um^2/kOhm for resistors (the kit has neither device), the analog part comes to about 2,190 um^2, 77% of it capacitors and 22% resistors. The logic adds 677 um^2 of cells from the flow. Wiring between blocks and guard rings are not included.

### CPU time

Each bench's own count (ngspice's analysis time and the process's children) in the CI run at ee71de1, where signoff ran nine benches at a time on the 8 cores beside the tests, so each figure is good to about 30%. CI runs every bench at every corner it has rows for, so `power` runs at tt alone.

| Bench | tt | ss | ff | What dominates |
|---|---|---|---|---|
| `loop` (fit, search, transistor run, model runs) | 897 s | 809 s | 1060 s | the transistor run: 743, 550 and 895 s |
| `model` (block fits, then the RTL around the model) | 243 s | 301 s | 242 s | block fits with the jitter term |
| `tuning` | 186 s | 253 s | 147 s | 224 ring reads with the transistor DAC, two workers |
| `tuning_wire2` | 185 s | 253 s | 146 s | as `tuning` |
| `tuning_mc` | 381 s | | | five seeds, 13 bands each |
| `counting` | 269 s | 249 s | 365 s | the transistor run, 4 to 5 windows |
| `droop` | 106 s | 115 s | 123 s | the searches for 2.0 and 4.0 GHz |
| `dac` | 92 s | 94 s | 100 s | the 4.0 GHz search |
| `power` | 117 s | | | the whole deck |
| `prescaler` | 59 s | 70 s | 53 s | 16 start states |
| `jitter` | 85 s | 82 s | 83 s | 24 kicks, 20 `.noise` points |
| `logic`, `reset` | 27 s, 0.6 s | | | no corner |
| `flow` (8 threads) | 1113 s | | | detailed routing, about 60% |
| faults | | | | `fault_dac_tap_order` reruns `tuning`: 184, 253 and 152 s; `fault_sampler_edge` reruns `counting`: 274, 252 and 376 s; `fault_band_compare` reruns `logic` (21 s) |
| pytest (`make test`, beside the sign-off) | 211 s | | | ring, jitter and logic cases |

The rows took 138 CPU-minutes, the faults 25 and the tests 3.5: about 167 CPU-minutes, under the 200 that a 2-core machine can finish within its 120-minute limit. The next CI run, at fa7e5b1 (the `loop` fit beside its transistor run), counted about 198 CPU-minutes and took 36 minutes, but every bench counted 15 to 30% more than here, those whose code had not changed too (`model` 1034 against 786 CPU-seconds), so that run's machine was slower and the total stands close to the 200. On 8 cores CI took 32 minutes: 25 for the rows (1516 s) and 6.5 for the faults (389 s). signoff starts the benches in the order of the specification's rows, so the three `loop` runs, the longest, start about five minutes in, and the last of them ended the rows 11 minutes after every other bench had finished. The `loop` bench now runs its model fit's block runs, after the ring runs that choose the start codes, on a thread of its own beside the search and the transistor run; in bench runs of the present tree, three corners at once beside the tests, it took 793, 683 and 926 s of wall time at tt, ss and ff (908, 830 and 1062 CPU-seconds), against 1050, 961 and 1208 s in the CI run, where it shared the cores with more benches.

Against the CI run at 2485768 (44 minutes, about 204 CPU-minutes): the ring search starts every trial after its first from an earlier read (the `droop` bench fell from 725 to 344 CPU-seconds over the corners, `dac` from 510 to 286), the DAC fault reruns `tuning` instead of `model` (588 against 1331 CPU-seconds), and signoff gets nine cores on an 8-core machine, so that each fault runs its three corners at once.

## Setting up and running

On a fresh machine with the tools below, from a clone:

    python3 -m pip install -r requirements.txt
    make

`make` builds everything (xschem netlists, the Verilator library for d_cosim, the model's shim) and runs the closed loop at tt, printing its figures. `make model-table` writes the logic bench's typical table from the block runs at tt. `make flow` runs the logic flow, writes `flow/timing.json` and draws the routed logic. `make crossings` runs the crossings outside CI. `make plots` writes the other plots from local bench runs, and `python3 benches/plots.py --bench-folder build/signoff/peptileclock/spec --run NAME` writes them from a sign-off run. `make test` builds everything, then runs the tests (`python3 -m pytest -q tests`) beside `signoff run -j J signoff/peptileclock.toml` whole, and prints the tests' output after the sign-off. J is the number of cores, but at least 9 on a machine of 8: signoff gives each of the three faults an equal share of its cores, and each fault reruns its row at three corners. `.ci/run` installs what CI needs and calls `make test`.

The project needs ngspice 45 (with d_cosim and vlnggen), xschem, Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, KLayout (for the routed-logic plot only), Python 3.11 with numpy, scipy, matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT/asap7`, and the sign-off command `signoff`. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands on `signoff/pending` with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and symbols, device symbols in `cells/devices/` |
| `spice/` | SPICE levels `pcl_ring`, `pcl_prescaler`, `pcl_sampler`, `pcl_analog` |
| `rtl/` | `pcl_ctrl` and its parts, the co-simulation wrapper `pcl_cosim` |
| `pcl/` | the loop model and its shim, the ring deck, measurement code, kit helpers and the loop bench's decks |
| `benches/` | bench commands (`tuning`, `tuning_mc`, `jitter`, `droop`, `power`, `dac`, `prescaler`, `model`, `loop`, `counting`, `logic`, `reset`, `flow`, `crossings`, `area`) and plots |
| `flow/` | the ORFS configuration, constraints and Tcl of the logic flow, and the `div_clk` delay it writes for the model |
| `tests/` | pytest tests, the Icarus reset testbench in `tests/logic/`, our own inputs in `tests/cases/`, the fault patches in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, design notes, the design review table and the plots |

## Listed misses

| Test | What fails and why |
|---|---|
| `tests/test_measure.py::test_frequency_skip_and_cycles` | 2.05e-4 against a 1e-4 bound, since its made-up signal changes frequency exactly at a rising crossing (see the design notes). Marked as an expected failure. |
