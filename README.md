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

Every figure names the run that made it and whether it comes from the model, the schematic or an estimate. Nothing is drawn yet, so no figure is from an extracted layout. Rows not met yet stand on `signoff/pending`.

| Row (specification) | Limit | Figure | Source | Status |
|---|---|---|---|---|
| `lock_tt`: closed loop on transistors reaches and holds lock, tt | locked = 1 | 1 | schematic (transistor run) and model (settling run), `loop` bench in the two-run form (below) | met |
| `lock_all`: the same at every corner | locked = 1 | 1 at tt, ss and ff | schematic (transistor run) and model (settling run), `loop` bench | met |
| `freq_min`, `freq_max`: 2.0-4.0 GHz at every corner | <= 2.0, >= 4.0 GHz | 1.80 GHz (ff, band 0, fine 0), 4.47 GHz (ss, band 31, top fine) | schematic, `benches/ring_tune.py` with an ideal `v_fine` | pending: no `tuning` bench yet |
| `band_overlap` | >= 40% | 44.8% (ss), 57.8% (tt), 68.8% (ff) | schematic, `benches/ring_tune.py`, all 32 bands | pending: no `tuning` bench yet |
| `fine_gain_ratio` | <= 2.0 | 1.71 (ff, band 31), 1.43 (tt, band 31) | schematic, `benches/ring_tune.py` | pending: no `tuning` bench yet |
| `band_overlap_mc`, `fine_gain_ratio_mc` | >= 40%, <= 2.0 | not run | | pending |
| `*_wire2` (every wire load doubled) | as above | 4.32 GHz at ss band 31 top fine, band 30/31 overlap 46.6% | schematic, `benches/ring_tune.py --wire 2`, ss only | pending |
| `droop_stretch_2g`, `droop_stretch_4g` | >= 2.5% | not run | | pending |
| `period_jitter` | <= 1.5 ps rms | not run | | pending |
| `cold_start`, `relock`, `freq_error`, `loop_bw_short`, `loop_bw_long` | 1500 ns, 400 ns, 0.3%, 5 MHz, 1 MHz | not run on a fitted model | | pending |
| `analog_power` at tt, 4.0 GHz | <= 1.2 mW | 0.47 mW (ring 0.355 mW, buffers 0.116 mW) at 4.025 GHz; DAC 7.7 uW | schematic, `benches/ring_tune.py --split` and `benches/dac.py`, not the whole analog | pending: no `power` bench yet |
| `model_agreement` | <= 20% | not run | | pending |
| `logic_bench`, `reset_unknowns`, flow rows | | see below | | pending |

The logic testbench (`tests/test_logic.py`, Verilator) checks over 20,000 window counts against the true count at N = 9, 9 1/8 and 15 7/16 and runs 426 cold starts around a behavioural ring. It runs in CI as a test, and is not yet the sign-off `logic` bench.

### Oscillator gain at tt

From `tests/test_ring.py` (schematic, tt): `pcl_ring` with the band code through the kit inverters, `v_fine` at the DAC's tap for the fine code (k/64 of `vtile`), and a 2 fF stand-in for the prescaler's clock input.

| Band | Fine 0 (GHz) | Fine 63 (GHz) |
|---|---|---|
| 0 | 1.0995 | 1.1791 |
| 15 | 1.7518 | 1.9621 |
| 16 | 1.8240 | 2.0532 |
| 31 | 4.6174 | 6.3665 |

Frequency rises with band and with fine code at every point. The loop's gains are set from the slope at the locked code, which the `loop` bench measures at each corner with the same deck (14.9 MHz a code at band 27, fine 42.7, for 3.86 GHz at tt).

### The closed loop

A whole transistor run that settles from a 3-cycle phase error and holds lock needs about 570 ns of simulated time (lock near 440 ns in the settling run, then 128 ns held). We measured ngspice's cost on this kit as follows (tt, one thread, on the 8-core CI machine while other runs shared it).

| Deck | Transistors | Time points a ns | CPU a time step | CPU a device and step |
|---|---|---|---|---|
| ring bench (`pcl_ring`, 5 kit inverters, ideal `v_fine`), 20 ns | 55 | 200 | 1.5 ms | 28 us |
| whole closed loop (`pcl_analog`, kit cells, `pcl_ctrl` in d_cosim), 120 ns, CI's tt run | 391 | 800 | 10.9 ms | 28 us |

At that cost a whole transistor run is estimated at about 83 minutes a corner. That is over 30 minutes, so the `loop` bench uses the two-run form, and `locked` is 1 only when both runs pass:

1. **Transistor run.** Every analog block as transistors and `pcl_ctrl` in d_cosim, started in lock at the trimmed codes at N = 15 7/16, for ten reference cycles after the loop opens its first window (120 ns in all). Each window count must equal the ring's own edge count over the same reference edges, and each window must move the fine integrator against its error.
2. **Settling run.** The same `pcl_ctrl` around a behavioural ring, DAC pole, Johnson counter and sampler fitted to the transistor runs of the same corner (fine curve at the trimmed band, band step, prescaler and sampler delays), started with the fine code offset by the integrator's response to a 3-cycle phase error. Lock must rise once, hold for at least 128 ns with `lol` and `cal_fail` low, and every 64-cycle span after lock must count within one cycle of 64 N.

The bench first trims the band by the logic's own rule and the fine code by interpolation between neighbouring codes, on the ring bench deck at that corner (transistors, with `v_fine` at the DAC's tap). The whole deck is not used for the trim, since its fine-array bias nodes and DAC output take about 40 ns to recover from start-up.

| Corner | Trim: band, fine, MHz a code | Transistor run: windows, count misses, wrong corrections | Transistor run CPU | Settling run: lock at, worst 64-cycle span | locked |
|---|---|---|---|---|---|
| tt | 27, 42.71, 14.9 | 3, 0, 0 (fine 42.7 to 45.1) | 1046 s, 95,926 points | 437 ns, -1 cycle | 1 |
| ss | 30, 62.34, 11.3 | 3, 0, 0 (band 30 to 31 at the fine rail) | 1064 s, 75,313 points | 373 ns, -1 cycle | 1 |
| ff | 21, 33.26, 14.1 | 3, 0, 0 (fine 33.3 to 34.6) | 1397 s, 112,795 points | 373 ns, -1 cycle | 1 |

All three rows are from the `signoff run` of CI (`.ci/run` on a fresh clone, which took 24 minutes on 8 cores, the three corners of the `loop` bench running side by side). The whole `loop` bench, trim and both runs, took 1073 s of CPU at tt, 1088 s at ss and 1419 s at ff. In every transistor run the first windows counted about 1% below the trim's prediction (61 against 61.75 at tt), so the loop raised fine, and at ss it stepped from band 30 to 31 at the fine rail. We have not yet separated the cause (the fine-array bias nodes still recovering from the `uic` start, the prescaler's real load, or the 0.5 Ohm supply resistance).

![Settling run at tt](doc/lock_tt.png) ![Tuning at tt](doc/tuning_tt.png)

The plots are written by `benches/plots.py` (tuning from the ring bench deck at tt, schematic; the lock transient from the settling run at tt, model).

## Setting up and running

On a fresh machine with the tools below, from a clone:

    python3 -m pip install -r requirements.txt
    make

`make` builds everything (xschem netlists, the Verilator library for d_cosim) and runs the closed loop at tt, printing its figures. `make test` builds everything, runs the tests (`python3 -m pytest -q tests`) and then `signoff run signoff/peptileclock.toml` whole. `.ci/run` installs what CI needs and calls `make test`.

The project needs ngspice 45 (with d_cosim and vlnggen), xschem, Verilator, Icarus Verilog, Python 3.11 with numpy, scipy, matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT/asap7`, and the sign-off command `signoff`. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure stands on `signoff/pending` with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and symbols, device symbols in `cells/devices/` |
| `spice/` | SPICE levels `pcl_ring`, `pcl_prescaler`, `pcl_sampler`, `pcl_analog` |
| `rtl/` | `pcl_ctrl` and its parts, the co-simulation wrapper `pcl_cosim` |
| `pcl/` | measurement code, kit helpers and the loop bench's decks |
| `benches/` | bench commands (`loop`, `prescaler`, `dac`, `ring_tune`) |
| `tests/` | pytest tests, the logic testbench in `tests/logic/`, our own inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |

## Listed misses

| Test | What fails and why |
|---|---|
| `tests/test_measure.py::test_frequency_skip_and_cycles` | 2.05e-4 against a 1e-4 bound, since its made-up signal changes frequency exactly at a rising crossing (see the design notes). Marked as an expected failure. |
