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

Every figure names the bench that made it and whether it comes from the model, the schematic or an estimate. Nothing is drawn yet, so no figure is from an extracted layout. Figures are from the `signoff run` of CI (`.ci/run` on a fresh clone at commit 06cd653, which took 34 minutes on 8 cores), except where a line names another run. The rows marked "bench run" come from that bench run alone on the present tree (`python3 benches/NAME.py --corner C`, the command `signoff` runs), before CI's run of this tree. Rows not met yet stand on `signoff/pending`.

| Row (specification) | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| `freq_min` | <= 2.0 GHz | 1.097 | 0.675 | 1.795 | schematic, `tuning`, bench run | met |
| `freq_max` | >= 4.0 GHz | 6.358 | 4.443 | 8.942 | schematic, `tuning`, bench run | met |
| `band_overlap` | >= 40% | 58.2 (30/31) | 45.5 (27/28) | 69.1 (30/31) | schematic, `tuning`, bench run | met |
| `fine_gain_ratio` | <= 2.0 | 1.34 (band 31) | 1.20 (band 31) | 1.59 (band 31) | schematic, `tuning`, bench run | met |
| `freq_min_wire2` | <= 2.0 GHz | 1.095 | 0.674 | 1.793 | schematic, `tuning_wire2`, bench run | met |
| `freq_max_wire2` | >= 4.0 GHz | 6.183 | 4.296 | 8.747 | schematic, `tuning_wire2`, bench run | met |
| `band_overlap_wire2` | >= 40% | 57.6 (23/24) | 42.7 (15/16) | 69.0 (27/28) | schematic, `tuning_wire2`, bench run | met |
| `fine_gain_ratio_wire2` | <= 2.0 | 1.33 | 1.19 | 1.57 | schematic, `tuning_wire2`, bench run | met |
| `band_overlap_mc` | >= 40% | 59.8 (seed 101, 23/24) | | | schematic, `tuning_mc`, bench run | met |
| `fine_gain_ratio_mc` | <= 2.0 | 1.35 (seed 505, band 31) | | | schematic, `tuning_mc`, bench run | met |
| `droop_stretch_2g` | >= 2.5% | 10.57 | 10.60 | 9.54 | schematic, `droop` | met |
| `droop_stretch_4g` | >= 2.5% | 10.03 | 9.75 | 9.15 | schematic, `droop` | met |
| `analog_power` (tt) | <= 1.2 mW | 0.477 | 0.328 | 0.715 | schematic, `power` | met |
| `cold_start` | <= 1500 ns | 1128 | 1192 | 1128 | model, `model` | met |
| `relock` | <= 400 ns | 20 | 36 | 16 | model, `model` | met |
| `freq_error` | <= 0.3% | 0.089 | 0.104 | 0.110 | model, `model` | met |
| `loop_bw_short` | <= 5 MHz | 3.39 | 3.62 | 3.47 | model, `model` | met |
| `loop_bw_long` | <= 1 MHz | 0.604 | 0.610 | 0.649 | model, `model` | met |
| `lock_tt`, `lock_all` | locked = 1 | 1 | 1 | 1 | schematic and model, `loop` | met |
| `model_agreement` | <= 20% | 6.6 | 1.0 | 6.1 | schematic against model, `loop` | met |
| `logic_bench` | 0 failures | 0 | | | model (typical table), `logic` | met |
| `reset_unknowns` | 0 | 0 | | | RTL in Icarus, `reset` | met |
| `period_jitter` | <= 1.5 ps | 0.122 | 0.169 | 0.087 | estimate, `jitter`, bench run | met |
| flow rows | | not built | | | | pending |
| `relock_stretch` | <= 200 ns (stretch) | 20 | 36 | 16 | model, `model` | printed |
| `period_jitter_stretch` | <= 0.8 ps (stretch) | 0.122 | 0.169 | 0.087 | estimate, `jitter`, bench run | printed |

The project's own rows:

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| `dac_ripple_lsb`: `v_fine` ripple with the fine arrays as load, ring at 4.0 GHz | <= 1 LSB | 0.54 | 0.61 | 0.80 | schematic, `dac` |
| `dac_tau_ns`: loaded settling time constant (bound at tt) | <= 10 ns | 8.7 | 11.4 | 6.8 | schematic, `dac` |
| `prescaler_recovery`: worst of the 16 start states at band 31, code 63 | <= 5 cycles | 5 | 5 | 5 | schematic, `prescaler` |
| `counting_misses`: window counts against the ring's own edges at N = 10 11/16 | 0 | 0 (4 windows) | 0 (5 windows) | 0 (4 windows) | schematic with RTL, `counting`, bench run |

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

Nothing analog is drawn on this kit, so the layout's stand-in is the `tuning` bench with every wire load of the ring doubled (`tuning_wire2`, `python3 benches/tuning.py --wire 2`), with the same transistor DAC and reads. Schematic, bench runs of both benches on the present tree; margins are to the specification's limits.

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

All figures are estimates from the bench runs on the present tree. The worst, 0.169 ps at ss, is under the 1.5 ps limit and the 0.8 ps stretch. The method is checked on a case with a known answer (`tests/test_jitter.py`): a small ring of kit devices whose only noise is one injected white current of 6e-23 A^2/Hz (a seeded piecewise-linear source) is predicted at 0.995 ps, against 0.897 +- 0.045 ps measured over 200 simulated periods (+10.9%); the test bounds the error at 20% over 300 cycles.

![Phase noise by source at tt](doc/phase_noise_tt.png)

### Mismatch

`benches/tuning_mc.py` (tt, schematic, bench run on the present tree) adds `delvtrand = agauss(0, 0.02, 3)` to every transistor, the DAC's and the offset divider's included: sigma 6.67 mV, 20 mV at 3 sigma. The seeds are 101, 202, 303, 404 and 505, each set through `.option seed`. All 231 devices draw their own value (pooled sigma 6.65 mV over the five seeds). Each seed reads the bands around the carries 7/8, 15/16 and 23/24 and both ends.

Over the seeds the least overlap ranges from 59.8 to 61.6%; the worst is 59.83% (seed 101, 23/24) and the largest gain ratio 1.354 (seed 505, band 31). Over the seeds `freq_min` spans 1.086 to 1.101 GHz and `freq_max` 6.311 to 6.374 GHz. The run took 380 CPU-seconds, inside the 10 minutes planned.

### Counting at N = 10 11/16

`benches/counting.py` runs the prescaler and the sampler as transistors with the ring, driven at N = 10 11/16, and `pcl_ctrl` in d_cosim, preset to N16 = 171 with the gain word 1 so the codes do not move. Each window's count is checked against the ring's own edges; `count_misses` is a row of the project's own configuration at every corner. The codes come from the corner's fit, a settled read and secant hops, within 1/32 of the target N. Schematic with RTL, bench runs on the present tree:

| Corner | Band, fine | Ring N | Windows (counts) | Misses | CPU |
|---|---|---|---|---|---|
| tt | 23, 18 | 10.681 | 4 (43 42 43 43) | 0 | 327 s |
| ss | 28, 26 | 10.694 | 5 | 0 | 309 s |
| ff | 12, 33 | 10.662 | 4 | 0 | 609 s |

A sampler clocked on the falling reference edge, applied by hand as a patch to a copy, gave 3 misses at each corner (3 of 4 windows at tt, 3 of 5 at ss, 3 of 4 at ff).

### The crossings

`make crossings` runs each block's shortest bench at the four crossings of the specification's ranges, outside CI, from `benches/crossings.toml` (`signoff sim benches/crossings.toml BENCH --corner CASE -D case=CASE`), and writes `build/crossings/results.md`. Schematic, one run of `make crossings` on the present tree:

| Case | Process, supply, temperature, passives | `dac_ripple_lsb` | `dac_tau_ns` | `prescaler_recovery` | band 31 top (GHz) | `droop_stretch_2g`, `_4g` (%) | `analog_power` (mW) |
|---|---|---|---|---|---|---|---|
| slow_cold | ss, 0.665 V, -40 C, x1.15 | 0.693 | 11.54 | 5 | 5.149 | 13.68, 12.75 | 0.354 |
| fast_hot_low | ff, 0.665 V, 125 C, x0.85 | 0.719 | 7.35 | 5 | 6.560 | 10.11, 9.54 | 0.462 |
| slow_passives_low | ss, 0.665 V, 125 C, x0.85 | 0.628 | 8.32 | 5 | 4.726 | 10.53, 9.77 | 0.317 |
| fast_passives_high | ff, 0.735 V, -40 C, x1.15 | 0.616 | 11.15 | 5 | 8.453 | 9.62, 9.16 | 0.727 |

Every row bound at every corner is met at the crossings. `dac_tau_ns` exceeds 10 ns where the passives are 15% high; that row is bound at tt only, and the model takes each corner's own time constant. The worst DNL was -0.141 LSB (fast_hot_low). At slow_cold the 2.0 GHz search lands at band 22, fine 59.5. The `tuning` and `counting` benches were not run at the crossings, which stands on `signoff/pending`.

### The loop model

`pcl/model.py` is the one behavioural model. `Fit` holds one corner's parameters: the 32 band periods with the fine curve (a ring law in the bank capacitance with a squared term, fitted to 17 to 21 ring points with the transistor DAC, worst residual 0.09 to 0.14%), the supply sensitivity, the loaded DAC pole, and the prescaler, sampler and div delays. `Loop` drives the Verilator build of `pcl_ctrl` (the C shim in `pcl/shim/`, loaded with ctypes) edge by edge from the ring's exact phase, and records every reference cycle. `model.fit_corner` makes the fit from the corner's own block runs, and both the `model` and the `loop` bench call it. The jitter term is a random walk of phase whose per-cycle variance comes from `pcl/jitter.py`, the code of the `jitter` bench, run at each corner with 12 kicks and 10 bias points (1.6% below the full run at tt), and scaled with the period.

| Fit | tt | ss | ff |
|---|---|---|---|
| band 0, code 0 to band 31, code 63 (GHz) | 1.097 to 6.364 | 0.676 to 4.454 | 1.798 to 9.075 |
| loaded DAC time constant (32 to 48 at band 16) | 7.4 ns | 10.7 ns | 5.1 ns |
| prescaler, sampler delay | 18.6, 31.5 ps | 26.6, 45.4 ps | 13.5, 22.5 ps |
| lasting supply sensitivity near 2 and 4 GHz | 2.88, 2.52 /V | 2.84, 2.47 /V | 2.55, 2.43 /V |
| `div_clk` to the counters | 150 ps, estimate | 150 ps, estimate | 150 ps, estimate |

The `div_clk` delay is an estimate until the flow reports the clock tree's insertion delay. With it, the phase rule's margin at band 31, code 63 is 146 ps at tt and 57 ps at ff.

The loop's gains differ from the plan's first sizing. The short-window gain word is 3024 / (span + 1), a loop gain of 3/16 a window on the mean slope between fine 0 and 63, because the three reference cycles of count latency and the DAC pole raised the first sizing (1/4) to 5.1 to 6.2 MHz. The long window uses a quarter of the short gain, and the reset wait is 32 ns. The `model` bench runs cold start over 16 start phases a target, and 64 phases gave 1128, 1320 and 1256 ns at tt, ss and ff.

`make model-table` writes `pcl/typical_fit.json` from the block runs at tt. The `logic` bench drives the RTL around that table and checks register access, the four stored points in every order, an empty point, an unreachable target (`cal_fail`), refused targets, reset during the band search, window counts against the true count at N = 9, 9 1/8, 10 11/16 and 15 7/16, the rail cases, the relock gains and a lasting 35 mV droop after lock at 2.0 and 4.0 GHz (98,163 checks, no failure). The `reset` bench runs `pcl_ctrl` in Icarus from an all-unknown start and counts unknown outputs after reset.

### The closed loop

A whole transistor run that settles from a phase error and holds lock would cost over 30 minutes a corner, so the `loop` bench uses the two-run form, and `locked` is 1 only when every part passes:

1. **Start codes.** The model's fit at that corner picks the N16 nearest 15 7/16 whose start and stepped codes stay inside codes 6 to 57. `ring.search` then finds the band by the logic's own rule and the fine code by interpolation, on the ring with the transistor DAC.
2. **Transistor run.** Every analog block as transistors (`pcl_analog`, kit cells for the codes) and `pcl_ctrl` in d_cosim. The deck solves its operating point with every slow node held at a settled ring snapshot, since a `uic` start leaves the MOS capacitors uncharged. Before the first window the ring must be within 0.3% of the trim's frequency at the whole code the DAC receives. With `hold_short` set, N steps down by one whole N at the first window, and every window of the response must count the ring's own edges and move fine against its error.
3. **Step on the model.** The same preset and step run on the model from 16 start phases. `step_agreement_pct` compares the time constants fitted by least squares over every window's fine code, as a share of the transistors'. Over the start phases the model's fitted time constant spreads by 10 to 11% (half range) at eight windows, which is the resolution of one transistor run, so the row compares against the mean over phases.
4. **Settling run on the model.** The same logic from a 3-cycle phase error must raise lock once, hold it for at least 128 ns with `lol` and `cal_fail` low, and count every 64-cycle span after lock within one cycle of 64 N.

| Corner | Start N16, band, fine | Pre-window error | Windows, count misses, sign misses | Time constant, transistors and model | Agreement | Settling: lock, worst span | locked |
|---|---|---|---|---|---|---|---|
| tt | 247, 27, 43.86 | +0.038% | 8, 0, 0 | 62.1, 58.1 ns | 6.6% | 332 ns, +1 cycle | 1 |
| ss | 248, 31, 32.14 | +0.006% | 8, 0, 0 | 54.4, 53.8 ns | 1.0% | 396 ns, -1 cycle | 1 |
| ff | 247, 21, 34.14 | +0.001% | 8, 0, 0 | 58.1, 54.5 ns | 6.1% | 396 ns, +1 cycle | 1 |

The transistor run presets the gain word for a loop gain of 1/4 a short window, so its time constant resolves within eight windows; the model runs the same word. The model settles about 2.5 codes (0.9%) from the transistors at band 27, tt, since its fine curve is measured at band 16, while the time constants agree.

![Settling run at tt](doc/lock_tt.png) ![Step at tt](doc/step_tt.png) ![Tuning at tt](doc/tuning_tt.png)

`benches/plots.py` writes the plots: tuning from the `tuning` bench's table at tt (schematic), the step from the `loop` bench at tt (schematic against model), and the lock transient from the loop bench's settling run at tt (model).

### CPU time

Each bench's own count (ngspice's analysis time and the process's children) in the CI run above, where eight benches shared the 8 cores at a time, so each figure is good to about 30%. The whole run comes to about 158 CPU-minutes (pytest 60 s), and `signoff run` took 31 minutes of it on 8 cores. CI runs every bench at every corner it has rows for, so `power` runs at tt alone.

| Bench | tt | ss | ff | What dominates |
|---|---|---|---|---|
| `loop` (fit, search, transistor run, model runs) | 1189 s | 1100 s | 1351 s | the transistor run: 875, 658 and 1017 s |
| `tuning` | 847 s | 1135 s | 712 s | 224 ring reads with the transistor DAC (246, 289 and 176 s for the present bench run alone) |
| `model` (block fits, then the RTL around the model) | 267 s | 352 s | 266 s | block fits, 223 to 306 s; the jitter term adds about 46 s (also to `loop`) |
| `droop` | 310 s | 307 s | 328 s | the searches for 2.0 and 4.0 GHz |
| `power` | 279 s | | | the whole deck |
| `dac` | 220 s | 229 s | 233 s | the 4.0 GHz search |
| `prescaler` | 86 s | 94 s | 66 s | 16 start states |
| `tuning_wire2` (bench run) | 185 s | 259 s | 173 s | as `tuning` |
| `tuning_mc` (bench run) | 380 s | | | five seeds, 13 bands each |
| `jitter` (bench run) | 88 s | 83 s | 80 s | 24 kicks, 20 `.noise` points |
| `counting` (bench run) | 327 s | 309 s | 609 s | the transistor run, 4 to 5 windows |
| `logic`, `reset` | 30 s, 0.3 s | | | no corner |
| pytest (`make test`) | 60 s | | | ring and logic cases |

The `tuning` bench was planned at 6 CPU-minutes a corner; since it sweeps the bands at fixed codes (see the design notes), a bench run alone takes 246, 289 and 176 s at tt, ss and ff. The transistor run at ff took 1017 s here, within the 20 CPU-minutes planned for it, but 1277 s in an earlier run on a more loaded machine, so its margin is small. The DAC's larger filter (720 fF) raised its cost, and the cause of the rise is not separated yet. CI's 34 minutes are over the 30 aimed at, since the loop benches start only when a worker is free and each needs about 20 minutes.

## Setting up and running

On a fresh machine with the tools below, from a clone:

    python3 -m pip install -r requirements.txt
    make

`make` builds everything (xschem netlists, the Verilator library for d_cosim, the model's shim) and runs the closed loop at tt, printing its figures. `make model-table` writes the logic bench's typical table from the block runs at tt. `make crossings` runs the crossings outside CI. `make test` builds everything, runs the tests (`python3 -m pytest -q tests`) and then `signoff run signoff/peptileclock.toml` whole. `.ci/run` installs what CI needs and calls `make test`.

The project needs ngspice 45 (with d_cosim and vlnggen), xschem, Verilator, Icarus Verilog, Python 3.11 with numpy, scipy, matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT/asap7`, and the sign-off command `signoff`. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands on `signoff/pending` with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and symbols, device symbols in `cells/devices/` |
| `spice/` | SPICE levels `pcl_ring`, `pcl_prescaler`, `pcl_sampler`, `pcl_analog` |
| `rtl/` | `pcl_ctrl` and its parts, the co-simulation wrapper `pcl_cosim` |
| `pcl/` | the loop model and its shim, the ring deck, measurement code, kit helpers and the loop bench's decks |
| `benches/` | bench commands (`tuning`, `tuning_mc`, `jitter`, `droop`, `power`, `dac`, `prescaler`, `model`, `loop`, `counting`, `logic`, `reset`, `crossings`) and plots |
| `tests/` | pytest tests, the Icarus reset testbench in `tests/logic/`, our own inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |

## Listed misses

| Test | What fails and why |
|---|---|
| `tests/test_measure.py::test_frequency_skip_and_cycles` | 2.05e-4 against a 1e-4 bound, since its made-up signal changes frequency exactly at a rising crossing (see the design notes). Marked as an expected failure. |
