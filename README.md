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

Every figure names the bench that made it and whether it comes from the model, the schematic or an estimate. Nothing is drawn yet, so no figure is from an extracted layout. Figures are from the `signoff run` of CI (`.ci/run` on a fresh clone at commit 06cd653, which took 34 minutes on 8 cores), except where a line names another run. Rows not met yet stand on `signoff/pending`.

| Row (specification) | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| `freq_min` | <= 2.0 GHz | 1.097 | 0.675 | 1.795 | schematic, `tuning` | met |
| `freq_max` | >= 4.0 GHz | 6.358 | 4.443 | 8.942 | schematic, `tuning` | met |
| `band_overlap` | >= 40% | 58.3 (29/30) | 45.5 (27/28) | 69.1 (30/31) | schematic, `tuning` | met |
| `fine_gain_ratio` | <= 2.0 | 1.34 (band 31) | 1.19 (band 31) | 1.60 (band 31) | schematic, `tuning` | met |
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
| `period_jitter` | <= 1.5 ps | not built | | | | pending |
| `*_mc`, `*_wire2` | as above | not built | | | | pending |
| flow rows | | not built | | | | pending |
| `relock_stretch` | <= 200 ns (stretch) | 20 | 36 | 16 | model, `model` | printed |

The project's own rows:

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| `dac_ripple_lsb`: `v_fine` ripple with the fine arrays as load, ring at 4.0 GHz | <= 1 LSB | 0.54 | 0.61 | 0.80 | schematic, `dac` |
| `dac_tau_ns`: loaded settling time constant (bound at tt) | <= 10 ns | 8.7 | 11.4 | 6.8 | schematic, `dac` |
| `prescaler_recovery`: worst of the 16 start states at band 31, code 63 | <= 5 cycles | 5 | 5 | 5 | schematic, `prescaler` |

Also measured: the DAC draws 15.3 uW at tt (12.1 uW ss, 19.9 uW ff) with a worst DNL of -0.107 LSB (ss), and the offset divider 8.75 uW at tt. Of the 0.477 mW at tt, the ring core takes 0.356 mW and the output taps 0.089 mW. The model prints its jitter term as zero, because the jitter estimate is not built yet.

### Tuning at tt

From the `tuning` bench at tt (schematic): the ring with the transistor DAC and offset divider, codes through the kit cells, read after the slow nodes settle.

| Band | Fine 0 (GHz) | Fine 63 (GHz) |
|---|---|---|
| 0 | 1.0969 | 1.1773 |
| 15 | 1.7464 | 1.9584 |
| 16 | 1.8181 | 2.0494 |
| 31 | 4.5891 | 6.3544 |

The fine gain is taken over the segments 6-19, 19-32, 32-44 and 44-57, because a one-code slope also carries the DAC's DNL. The worst band at tt reads 23.7, 28.5, 31.2 and 31.6 MHz a code. The range ends are read at 120 time steps a ring cycle, and every other point at 60, where the trapezoidal rule reads about 0.07% low; overlap and gain ratio compare points read alike. Chained reads agree with fully settled ones within 0.011% at tt (`--check`).

The droop bench drives `vtile` from a 35 mV step with a 100 ps edge behind 0.5 Ohm and 1 pH in series, with 20 pF of decoupling at the pin, and 34.9 to 35.0 mV reaches the pin. The stretch is that of the third whole output cycle after the edge's midpoint, worst over an edge placed at a rising and at a falling output edge.

### The loop model

`pcl/model.py` is the one behavioural model. `Fit` holds one corner's parameters: the 32 band periods with the fine curve (a ring law in the bank capacitance with a squared term, fitted to 17 to 21 ring points with the transistor DAC, worst residual 0.09 to 0.14%), the supply sensitivity, the loaded DAC pole, and the prescaler, sampler and div delays. `Loop` drives the Verilator build of `pcl_ctrl` (the C shim in `pcl/shim/`, loaded with ctypes) edge by edge from the ring's exact phase, and records every reference cycle. `model.fit_corner` makes the fit from the corner's own block runs, and both the `model` and the `loop` bench call it. The jitter term is a random walk of phase whose variance is zero until the jitter estimate exists.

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
| `tuning` | 847 s | 1135 s | 712 s | 224 ring reads with the transistor DAC, most of it in bands 16 to 31 |
| `model` (block fits, then the RTL around the model) | 267 s | 352 s | 266 s | block fits, 223 to 306 s |
| `droop` | 310 s | 307 s | 328 s | the searches for 2.0 and 4.0 GHz |
| `power` | 279 s | | | the whole deck |
| `dac` | 220 s | 229 s | 233 s | the 4.0 GHz search |
| `prescaler` | 86 s | 94 s | 66 s | 16 start states |
| `logic`, `reset` | 30 s, 0.3 s | | | no corner |
| pytest (`make test`) | 60 s | | | ring and logic cases |

The `tuning` bench was planned at 6 CPU-minutes a corner. Its bands 0 to 15 take 2-cycle reads on the ring node straight from their neighbour (3.4 times cheaper than before, within 0.05% at tt and 0.11% at ff of the slower reads), but bands 16 to 31 keep a 2-cycle run and a 4-cycle read, since at ff their reads depend on how a point is reached by up to 0.3% and the band-31 gain ratio moved by 0.01 to 0.05 with quicker reads. The transistor run at ff took 1017 s here, within the 20 CPU-minutes planned for it, but 1277 s in an earlier run on a more loaded machine, so its margin is small. The DAC's larger filter (720 fF) raised its cost, and the cause of the rise is not separated yet. CI's 34 minutes are over the 30 aimed at, since the loop benches start only when a worker is free and each needs about 20 minutes.

## Setting up and running

On a fresh machine with the tools below, from a clone:

    python3 -m pip install -r requirements.txt
    make

`make` builds everything (xschem netlists, the Verilator library for d_cosim, the model's shim) and runs the closed loop at tt, printing its figures. `make model-table` writes the logic bench's typical table from the block runs at tt. `make test` builds everything, runs the tests (`python3 -m pytest -q tests`) and then `signoff run signoff/peptileclock.toml` whole. `.ci/run` installs what CI needs and calls `make test`.

The project needs ngspice 45 (with d_cosim and vlnggen), xschem, Verilator, Icarus Verilog, Python 3.11 with numpy, scipy, matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT/asap7`, and the sign-off command `signoff`. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands on `signoff/pending` with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and symbols, device symbols in `cells/devices/` |
| `spice/` | SPICE levels `pcl_ring`, `pcl_prescaler`, `pcl_sampler`, `pcl_analog` |
| `rtl/` | `pcl_ctrl` and its parts, the co-simulation wrapper `pcl_cosim` |
| `pcl/` | the loop model and its shim, the ring deck, measurement code, kit helpers and the loop bench's decks |
| `benches/` | bench commands (`tuning`, `droop`, `power`, `dac`, `prescaler`, `model`, `loop`, `logic`, `reset`) and plots |
| `tests/` | pytest tests, the Icarus reset testbench in `tests/logic/`, our own inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |

## Listed misses

| Test | What fails and why |
|---|---|
| `tests/test_measure.py::test_frequency_skip_and_cycles` | 2.05e-4 against a 1e-4 bound, since its made-up signal changes frequency exactly at a rising crossing (see the design notes). Marked as an expected failure. |
