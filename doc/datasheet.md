# peptileclock datasheet

peptileclock is a per-tile adaptive clock on the ASAP7 predictive FinFET kit. A three-stage inverter ring runs from the tile's own supply `vtile` (0.7 V ±5%), so its period stretches within a cycle when that supply droops. A slow frequency-locked loop holds the ring's mean frequency at N x 250 MHz, with N from 8 to 16 in steps of 1/16 (2.0 to 4.0 GHz). The loop calibrates a 5-bit band code and a 6-bit fine code, detects lock and loss of lock, flags a target it cannot reach, and relocks to four stored points.

Each ring node carries a 5-bit binary-weighted switched-capacitor band bank and a fine array of two identical MOS-capacitor sets biased 0.55 V apart, whose C-V curves sum to a near-linear fine gain. A 6-bit resistor-string DAC drives the fine control and a resistor divider sets the two offsets. Its three low bits move the whole string by binary trim sections at its ends, and a three-level switch tree picks one of its eight coarse taps. A TSPC divide-by-8 Johnson prescaler feeds four sense-amplifier flops that sample its state on each reference edge, so a count resolves one ring cycle and carries phase from window to window.

In the fallback mode the ring core runs from the clock generator's own quiet rail `vclk` instead of `vtile`, so a tile that must not see its clock stretch keeps its period through a droop, timed with a guard band for its own supply. A switch of 2,600 PMOS fins from each rail to the ring core's rail `vring` selects the mode, and the ring, its banks and its fine control are the same in both.

The design is pre-layout. Nothing analog is drawn on this kit, so every analog figure is from the schematic with estimated wire loads (0.15 fF on every local net), junction area and perimeter on every transistor of ours at BSIM-CMG's default junction coefficients (the kit's cards set none), and the logic's first cells as the load on every output into the logic. A rerun with every wire load doubled stands in for layout. Each figure below is labelled model, schematic or estimate and names the run that made it.

## Ports

| Port | Direction | Block | Description |
|---|---|---|---|
| `vtile`, `vss` | supply | `pcl_analog` | tile supply, 0.7 V ±5% |
| `vclk` | supply | `pcl_analog` | the clock generator's quiet rail, 0.7 V ±5%, the ring core's rail in fallback |
| `fallback` | in | `pcl_analog` | low: ring core on `vtile` (adaptive, reset); high: ring core on `vclk` |
| `ref_in` | in | `pcl_analog` | 250 MHz reference from the tile's clock distribution |
| `clk_out` | out | `pcl_analog` | the tile clock, drives a 20 fF spine input |
| `band[4:0]`, `fine[5:0]` | in | `pcl_analog` | codes from `pcl_ctrl`, through kit cells (INVx1, BUFx2) |
| `clk_en` | in | `pcl_analog` | opens the gate on `clk_out` when high, through a kit BUFx2; asynchronous to the ring |
| `ref_clk`, `div_clk`, `state[3:0]` | out | `pcl_analog` | buffered reference, ring divided by 8, sampled prescaler state |
| `rst_n` | in | `pcl_ctrl` | asynchronous reset, released through a two-flop synchroniser in each domain |
| `reg_addr[3:0]`, `reg_wdata[15:0]`, `reg_we`, `reg_rdata[15:0]` | in, out | `pcl_ctrl` | register bus, `ref_clk` domain, synchronous write |
| `lock`, `lol`, `cal_fail` | out | `pcl_ctrl` | status |
| `fallback` | out | `pcl_ctrl` | ring core on `vclk` when high, on `vtile` when low |
| `clk_en` | out | `pcl_ctrl` | enable of the glitch-free gate on `clk_out` |

The ring's supply switch is not built yet, so `pcl_analog` has no `vclk` or `fallback` port.

## Registers

Every register is 16 bits wide in the `ref_clk` domain. A write takes effect on the reference edge at which `reg_we` is high, and a read is a reference edge with the address on `reg_addr` and `reg_we` low. N is written in 5.4 fixed point (N16 = 16 N, 128 to 256). Every address that can be written reads back what was written, less the unused bits, which read as 0. Writes to the read-only addresses are ignored.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0 | `CTRL` | read, write | [0] enable, [1] fallback (the supply of a calibration, a preset and open loop), [2] hold_short |
| 1 | `COMMAND` | read, write | [0] start, [1] go, [2] store, [3] preset, [4] open loop, [5] track, [9:8] point |
| 2 | `TARGET` | read, write | [8:0] N16 |
| 3 | `GAIN` | read, write | [9:0] override of the measured gain word, 0 for the measured one |
| 4 | `BAND` | read, write | [4:0] band of a preset and of open loop |
| 5 | `FINE` | read, write | [13:0] fine word of a preset and of open loop, code in [13:8] and fraction in [7:0] |
| 6 | `POINT_N` | read, write | [15] valid, [14] mode (1 for fallback), [8:0] N16 of the selected point |
| 7 | `POINT_BAND` | read, write | [14:10] band, [9:0] gain word of the selected point |
| 8 | `POINT_FINE` | read, write | [13:0] fine word of the selected point |
| 9 | `STATUS` | read | [0] lock, [1] cal_fail, [2] busy, [3] fallback, [4] clk_en, [5] holding, [9:6] state, [14:10] band |
| 10 | `FLAGS` | read, write one to clear | [0] loss of lock, [1] bad target, [2] store refused |
| 11 | `CODES` | read | [13:0] fine word in use |
| 12 | `ILLEGAL` | read | [6:0] illegal prescaler states seen, saturating |
| 13 | `LAST_COUNT` | read | [9:0] count of the last long window |
| 14 | `LOWEST_COUNT` | read, restarts on each read | [9:0] smallest long-window count since the last read, 1023 when none |
| 15 | `HOLDS` | read, restarts on each read | [7:0] excursion holds started since the last read, saturating at 255 |

A `COMMAND` bit acts once, one edge after the write, and the word reads back as written. Start, go, preset, open loop and track act only while `CTRL` enable is set. The point field names the point of a store or go, and it also selects the point that addresses 6 to 8 show, so a point is selected by writing `COMMAND` with no command bit set.

Refused values and flags:

- A `TARGET` write outside 128 to 256 keeps the old target and sets bad target.
- A `POINT_N` write with valid set and N16 outside 128 to 256 is refused whole and sets bad target. With valid clear any N16 is kept.
- A store while `lock` is low stores nothing and sets store refused.
- Loss of lock is set when an error outlasts the excursion hold or the fine code pins at band 0 or 31 in lock. It is cleared by writing one, and also by a start, go or preset.
- Every flag stays set until a one is written to its bit. Writing zero leaves it.

Each word of a point (`POINT_N`, `POINT_BAND`, `POINT_FINE`) reads as 0 until it is written or the point is stored after reset. A point loaded by software should have its band, gain and fine word written before its valid bit is set, since an unwritten word counts as 0.

State codes in `STATUS`: 0 idle, 1 reset, 2 band search, 3 to 5 gain step, 6 fine short, 7 fine long, 8 locked, 9 fail, 10 relock, 11 supply change, 12 open loop.

## Operation

After reset the controller is idle with band 0 and fine code 32, the ring on `vtile` and the gate open. Writing `TARGET`, then `CTRL` with enable, then `COMMAND` with start runs a calibration on the supply that `CTRL` selects:

| State | Window (reference cycles) | Action |
|---|---|---|
| reset | | band 0, fine 32, wait for the DAC |
| band search | 4, then 16 for the last two bits | five trials, MSB first, fine at 32; a trial keeps its bit when the count is at or below target |
| gain | 16 | count at fine 0 and 63, which sets the integrator gain for this band; a span under 4 counts (a fine control that does not raise the frequency) ends in fail |
| fine, short | 4 | fine moves by the gain times the error; at a fine rail with the error pushing outward the band steps by one |
| fine, long | 16 | a quarter of the short gain |
| locked | 16 | `lock` rises when the phase error over the last 64 reference cycles is within ±1 cycle; supply excursions are held as below; a code at its rail holds there while the window's error is within the hold threshold |
| fail | | `cal_fail` at band 0 or 31 with fine pinned at its rail and the error pushing outward, on a gain span under its minimum, or when a calibration has not locked 768 reference cycles (3.1 us) after its start |
| relock | 16 | loads N, band, fine and gain of a stored point, then the long loop; an empty point runs the full calibration |
| supply change | | gate closed, then the ring's rail and the codes, then the settling wait (see Modes) |
| open loop | 16, or 4 with hold_short | band and fine from `BAND` and `FINE`, windows counted and never integrated |

A store in lock saves the present N, supply, band, fine word and gain in the point named by `COMMAND`. A go relocks to that point on the point's own supply. With hold_short set, the loop stays on the short window, which the transistor benches use to measure a step. The integrator carries 8 fractional bits below the 6-bit code, so the code dithers between neighbours when locked.

### Modes

| Mode | Ring core | Entered by | Loop |
|---|---|---|---|
| adaptive (after reset) | `vtile` | start, preset or open loop with `CTRL` fallback clear, or go to an adaptive point | the FLL, riding supply excursions as below |
| fallback | `vclk` | start, preset or open loop with `CTRL` fallback set, or go to a fallback point | the same FLL |
| open loop | either | open loop | codes from `BAND` and `FINE`, `lock` never rises |

In fallback the ring core runs from the clock generator's quiet rail `vclk`, so a droop of `vtile` does not stretch the period, and the tile must be timed with a droop guard band. A write of `CTRL` fallback alone does not move the supply, which changes only through a start, go, preset or open loop whose mode differs from the present one (`STATUS` fallback). A `TARGET` write never changes the supply. Its relock uses only points of the present supply, and its recalibration runs on the present supply.

A change of supply runs in this order, one reference edge apart: the gate on `clk_out` closes, the ring's rail changes and the new codes are loaded, and the gate stays closed for the settling time of `vring` (8 reference cycles, 32 ns) before it opens again. A go across modes then runs the relock, and the relock bound of 400 ns from the command includes the gate's closed time (logic bench, `modes` and `loaded_point`). A calibration that changes the supply takes the rail change into its reset wait.

Open loop holds band and fine at the register values, and a write of `BAND` or `FINE` moves the codes on the next edge. The windows run back to back, `LAST_COUNT` and `LOWEST_COUNT` follow them, and the ring's frequency is `LAST_COUNT` / 16 x 250 MHz. Any other command leaves open loop.

### Clock gate

The gate closes whenever the ring may run above its target. `clk_out` stops low with whole pulses, because the gate is retimed by the ring.

| Cause | `clk_out` stops from | Stopped for at most |
|---|---|---|
| calibration (start, go to an empty point, or a `TARGET` write beyond the present band's reach) | the edge after the command, or the second edge after the write (the third when a window closes on the second) | 148 reference cycles (592 ns), through the band search and the gain step; 149 (596 ns) when the supply changes |
| go to a point of the other mode | the edge after the command | 12 reference cycles (48 ns): the settling time plus 4 |
| preset or open loop on the other supply | the edge after the command | 9 reference cycles (36 ns): the settling time plus 1 |
| failed calibration | the edge after `cal_fail` rises | until the next start, go, preset or open loop |

The gate opens at the end of the gain step, when the short loop starts from the interpolated code, and at the end of a relock's wait. A go in the same mode therefore opens a closed gate once its wait ends and leaves an open gate open, and a preset in the same mode opens it at once. Clearing enable stops the sequencer and leaves the gate as it is. The figures are from the logic bench on the typical table (model), and the gate's own circuit is not built yet.

### Telemetry

For the tile's power manager the controller keeps the count of the last long window (`LAST_COUNT`), the smallest long-window count since the last read (`LOWEST_COUNT`, the depth of the worst droop) and the number of excursion holds since the last read (`HOLDS`). Only the loop's and open loop's long windows count, never the band search's or the gain step's. A read of `LOWEST_COUNT` or `HOLDS` restarts it, and a window or hold at the edge of that read is the first of the new span. The bus should not rest on either address, since every edge there is a read.

### Lock and supply excursions

`lock` means that the ring's mean frequency is on target: it rises when the phase error over the last 64 reference cycles is within ±1 cycle, and it is held through a supply excursion shorter than the hold. While locked, and from a relock to a stored point onwards, a long window whose count is off by more than 1/64 of its target (2 cycles at N = 8, 4 at N = 16) is an excursion. Its window is not integrated, the step of the window before it is undone, and the codes from before the excursion are kept for up to 20 long windows (1.28 us). The first window back within the threshold ends the hold and is not integrated either. An error that outlasts the hold drops `lock`, raises `lol` and is integrated, so a lasting change of supply is tracked. When the supply then comes back, the first window off by more than the threshold in the other direction returns the codes to those from before the excursion at once. `lol` stays set until a one is written to `FLAGS` bit 0, or the next start, go or preset.

A deliberate supply move by the tile's power manager looks like a lasting excursion. Writing `COMMAND` with track ends any hold, drops `lock` and lets the loop follow the supply on the short window; `lock` rises again once the loop has settled. Track can be written before the move or during it.

| Supply excursion of ±35 mV, 100 ps edge, N = 8 and 16, locked or 20 ns after go | Bound | Source |
|---|---|---|
| highest cycle mean above target after an excursion of 50 ns, 200 ns or 1 us ends | <= 0.5% | model, `model` (`excursion_overshoot`) |
| from the end of such an excursion until the ring stays within ±0.5% of target | <= 300 ns | model, `model` (`excursion_recovery`) |
| `lol` after such an excursion | low | model, `model` and `logic` |
| time above +0.5% of target after an excursion of 5 us ends | <= 200 ns | model, `model` (`excursion_fast_time`) |

### Changing N

A `TARGET` write while the loop runs is handled by its reach. When the present band's fine range reaches the new target (estimated from the gain word's slope), the codes are kept and the loop moves to the long window with the excursion hold off until lock is earned again, so a small step of N is a plain step of the loop. Beyond that reach the loop relocks through a stored point of the new N when one is valid, and otherwise calibrates again. A write during the band search or the gain step restarts the calibration. Each case locks within the cold-start bound (logic bench, `target_change`). A new calibration's band search runs the ring up to about 47% above its target, so the gate stops `clk_out` until the gain step ends.

### Clock gate

`clk_en` gates `clk_out`. The gate retimes the enable with two flops clocked by the output tap of the ring itself, and the retimed enable changes only while the tap holds the gate's output low. `clk_out` therefore stops low after a whole pulse and restarts with a whole pulse, at any phase of `clk_en` against the ring and at every band.

| Figure at band 31, code 63, `clk_en` toggled at 24 phases of the ring's cycle each way | Bound | tt | ss | ff | Source |
|---|---|---|---|---|---|
| shortest pulse at `clk_out`, at half of `vtile` (% of the period) | >= 45 | 50.19 | 49.90 | 50.32 | schematic, `gate` |
| pulses after the gate has shut | 0 | 0 | 0 | 0 | schematic, `gate` |
| latest start of a pulse after `clk_en` falls at the kit buffer's input (ring cycles) | <= 3 | 1.82 | 1.81 | 1.83 | schematic, `gate` |

The first pulse after `clk_en` rises comes within 3 ring cycles, which the same bench checks at every toggle. The figures are from `signoff sim` of the `gate` bench at commit dd84c87. In the closed-loop decks `pcl_ctrl` drives `clk_en`; the ring decks hold the gate open.

### Fallback mode

`fallback` selects the ring core's rail. The switches change over break-before-make: both are off for 823 ps, during which the ring runs on `vring`'s own charge and its period stretches by up to 61%, and `vring` is within 1 mV of its new level 2.62 ns after the change of `fallback` (schematic, `make mode-change` at tt). The logic keeps the clock gate closed from before the change until 8 reference cycles (32 ns) after it; in that run, with the gate closed 2 ns before each change and reopened 6 ns after, no pulse reached `clk_out` while it was shut and the shortest pulse was 50.2% of the period. After the change the ring runs within 0.011% of the adaptive ring at the same codes, so a stored point keeps its codes across modes. Its frequency follows `vclk` with the sensitivity with which the adaptive ring follows `vtile`, 2.85 /V at 4.0 GHz (0.71 ps of period a millivolt, tt).

| Rail | Blocks |
|---|---|
| `vring` | ring inverters, band banks and their hold taps, band code inverters, DAC, offset divider, the clock gate, every stage of each tap but the last |
| `vtile` | fine code buffers, the clock enable's buffer, the last stage of each tap (the spine driver and the prescaler's clock), prescaler, sampler, reference buffer |
| `vclk` | the switches' drivers |

### Counting

The window count is the phase difference P(k) - P(k-M), where P is the prescaler state sampled on the reference edge plus 8 times the div-domain counter that last changed at least two ring cycles before the sample. The counters cross into the `ref_clk` domain as binary words, which is safe by that rule alone; its margin is given under Timing.

## Performance

Specification rows at each corner. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, -40 °C), with passives at their nominal, +15% and -15% values. Figures are from the CI run at commit 2bf4b7d (`signoff run`, SIGNOFF PASS in 54 minutes on 8 cores; spec 40 of 40 items in 2671 s, faults 3 of 3 in 555 s, pytest 603 passed and 1 listed miss).

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lowest frequency (GHz) | <= 2.0 | 1.105 | 0.681 | 1.810 | schematic, `tuning` |
| highest frequency (GHz) | >= 4.0 | 6.189 | 4.375 | 8.615 | schematic, `tuning` |
| least band overlap (%) | >= 40 | 58.7 | 43.7 | 70.0 | schematic, `tuning` |
| fine gain ratio, worst band | <= 2.0 | 1.32 | 1.19 | 1.57 | schematic, `tuning` |
| lowest frequency, wire loads doubled (GHz) | <= 2.0 | 1.104 | 0.680 | 1.809 | schematic, `tuning_wire2` |
| highest frequency, wire loads doubled (GHz) | >= 4.0 | 6.094 | 4.293 | 8.511 | schematic, `tuning_wire2` |
| least band overlap, wire loads doubled (%) | >= 40 | 58.1 | 43.6 | 69.8 | schematic, `tuning_wire2` |
| fine gain ratio, wire loads doubled | <= 2.0 | 1.32 | 1.20 | 1.57 | schematic, `tuning_wire2` |
| least band overlap over 5 mismatch seeds (%) | >= 40 | 59.3 | | | schematic, `tuning_mc` |
| fine gain ratio over 5 mismatch seeds | <= 2.0 | 1.32 | | | schematic, `tuning_mc` |
| period stretch, 35 mV droop, 2.0 GHz (%) | >= 2.5 | 11.02 | 11.20 | 9.89 | schematic, `droop` |
| period stretch, 35 mV droop, 4.0 GHz (%) | >= 2.5 | 10.61 | 9.89 | 9.66 | schematic, `droop` |
| random period jitter at 4.0 GHz (ps rms) | <= 1.5 (0.8 stretch) | 0.098 | 0.128 | 0.068 | estimate, `jitter` |
| cold start to lock (ns) | <= 1500 | 1256 | 1128 | 1192 | model, `model` |
| relock between stored points (ns) | <= 400 (200 stretch) | 20 | 32 | 16 | model, `model` |
| mean frequency error over 1 us after lock (%) | <= 0.3 | 0.185 | 0.093 | 0.073 | model, `model` |
| loop bandwidth, 4-cycle window (MHz) | <= 5 | 3.21 | 3.58 | 3.48 | model, `model` |
| loop bandwidth, 16-cycle window (MHz) | <= 1 | 0.596 | 0.654 | 0.644 | model, `model` |
| analog power at 4.0 GHz (mW) | <= 1.2 at tt | 0.762 | | | schematic, `power` (bound and run at tt) |
| lock on transistors (two-run form) | locked | 1 | 1 | 1 | schematic and model, `loop` |
| model against transistors, step response (%) | <= 20 | 10.9 | 14.2 | 12.4 | schematic against model, `loop` |
| logic bench failures | 0 | 0 | | | RTL around the typical model table, `logic` |
| unknown outputs after reset | 0 | 0 | | | RTL in Icarus, `reset` |
| detailed router violations | 0 | 0 | | | OpenROAD flow, `flow`, seed 42 |
| setup slack, slow and fast library corners (ns) | >= 0 | +0.029, +0.113 | | | OpenROAD flow, `flow`, seed 42 |
| hold slack, slow and fast library corners (ns) | >= 0 | +0.047, +0.026 | | | OpenROAD flow, `flow`, seed 42 |

The project's own rows:

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| worst bank-switch voltage at band 31, code 63, wire loads as drawn and doubled (V) | <= 0.8 | 0.684, 0.682 | 0.637, 0.635 | 0.723, 0.721 | schematic, `tuning`, `tuning_wire2` |
| `v_fine` ripple at 4.0 GHz, fine arrays as load (LSB) | <= 1 | 0.60 | 0.66 | 0.83 | schematic, `dac` (bench runs on this tree) |
| DAC time constant, slowest step near mid-scale (ns) | <= 10 at tt | 7.2 | 8.9 | 5.8 | schematic, `dac` (bench runs on this tree) |
| shortest pulse at `clk_out` while the gate opens and closes, band 31, code 63 (% of the period) | >= 45 | 50.19 | 49.90 | 50.32 | schematic, `gate` at dd84c87 |
| pulses at `clk_out` after the gate has shut | 0 | 0 | 0 | 0 | schematic, `gate` at dd84c87 |
| prescaler recovery from the worst start state (ring cycles) | <= 5 | 5 | 5 | 5 | schematic, `prescaler` |
| window count misses at N = 10 11/16 | 0 | 0 (4 windows), 0 | 0 (4 windows) | 0 (4 windows) | schematic with RTL, `counting` |
| tuning points where frequency does not rise, wire loads as drawn and doubled | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, `tuning`, `tuning_wire2` |
| phase-rule margin of the counter crossing (ps) | >= 0 | 90.8 (fast), 137.8 (slow) | | | OpenROAD flow, `flow`, seed 42 |
| period change at `clk_out` in the third cycle after a 35 mV, 100 ps droop of `vtile`, fallback, 2.0 and 4.0 GHz (%) | within ±0.5 | +0.001, -0.007 | 0.000, -0.010 | -0.005, -0.021 | schematic, `droop_fallback` (this tree at 25414ca) |
| largest period change within 20 ns of that droop, fallback (%) | within ±1 | -0.091 | +0.156 | -0.123 | schematic, `droop_fallback` (this tree at 25414ca) |
| analog power at 4.0 GHz, fallback, `vtile` and `vclk` (mW) | <= 1.2 at tt | 0.754 | | | schematic, `power_fallback` (this tree at 25414ca) |

The fine-array gates swing from -0.178 to 0.465 V (`gate_a`) and 0.375 to 1.006 V (`gate_b`) at tt, band 31, code 63, and reach -0.184 and 1.049 V at ff (schematic, `tuning`). The peaks are measured at band 31, code 63 only, where `v_fine` sits near 0.69 V; at low codes, with `v_fine` near 0 V, a set b gate that peaks near 1.0 V would see about 1.0 V to its channel, 1.4 times the nominal supply, for part of each cycle. These are printed and not bound.

### Margins

| Row | Worst corner | Worst figure | Margin to the limit |
|---|---|---|---|
| highest frequency | ss | 4.375 GHz (4.293 with wire loads doubled) | 9.4% (7.3%) |
| lowest frequency | ff | 1.810 GHz | 9.5% |
| band overlap | ss | 43.7% (43.6% with wire loads doubled) | 3.7 points (3.6) |
| fine gain ratio | ff | 1.57 | 0.43 |
| bank switch voltage | ff | 0.723 V | 77 mV |
| period stretch | ff, 4.0 GHz | 9.66% | 3.9 times the limit |
| random period jitter | ss | 0.128 ps | 11.8 times under the limit |
| analog power | tt | 0.762 mW | 37% under the limit |
| cold start | tt | 1256 ns | 16% under the limit |
| relock | ss | 32 ns | 92% under the limit, also under the 200 ns stretch |
| mean frequency error | tt | 0.185% | 38% under the limit |
| short-window bandwidth | ss | 3.58 MHz | 28% under the limit |
| long-window bandwidth | ss | 0.654 MHz | 35% under the limit |
| DAC ripple | ff | 0.83 LSB | 0.17 LSB |
| DAC time constant, bound at tt | tt | 7.2 ns | 2.8 ns |
| hold slack, fast library corner | fast | +0.023 ns | 23 ps |
| phase-rule margin | fast | 90.8 ps | 39% of two ring cycles |

The tightest margins are the band overlap at ss, at the lowest bands where the bank is all on, and the highest frequency at ss. The estimated route on the ring nodes with a 10% lower-plate share on every capacitor (`make tuning-route`, ss) takes the top to 2.15 GHz and the overlap to 39.9%, so a drawn ring must keep its capacitors' lower plates well under that share.

### Power

At tt, 4.0 GHz (band 27, fine 50), the analog part draws 0.762 mW (schematic, `power`, CI run at 2bf4b7d): the ring core 644 uW (its bank holds included), the output and divider taps 66 uW, the DAC 30.6 uW, the offset divider 8.7 uW, the prescaler 10.4 uW, the sampler 1.5 uW and the reference buffer 1.3 uW. The logic's power, and that of the logic's cells that load our outputs, is not estimated. With the ring supply's switch in series (this tree at 25414ca, `power` at tt) the analog part draws 0.754 mW, and 0.754 mW in fallback, of which 0.680 mW comes from `vclk` and 0.074 mW from `vtile`. The switch drops 3.0 mV on average and dissipates about 3 uW.

### Jitter by source

Estimate, `jitter` bench, CI run at 2bf4b7d, period jitter at 4.0 GHz in ps rms:

| Source | tt | ss | ff |
|---|---|---|---|
| ring devices, white | 0.0968 | 0.1265 | 0.0666 |
| ring devices, flicker | 0.0046 | 0.0046 | 0.0040 |
| fine control (DAC, offset divider, gate bias) | 0.0122 | 0.0154 | 0.0110 |
| total | 0.0977 | 0.1275 | 0.0676 |

![Phase noise by source at tt](phase_noise_tt.png)

### Timing budget in lock

A tile timed from `clk_out` in lock sees three terms beside the mean frequency error. The random jitter is the ring's own noise. The code dither comes from the DAC taking the whole code of the fine word: where the word sits near a code boundary the code toggles between neighbours and the period moves by a fraction of a code's step, cycle by cycle. The supply term is the adaptive ring's intended response to `vtile`.

| Term at tt | Figure | Source |
|---|---|---|
| random period jitter at 4.0 GHz | 0.099 ps rms | estimate, the `model` bench's jitter term (73727e9) |
| locked period spread from the code dither, worst cold start over N16 128 to 256 | 0.497 ps rms, 1.213 ps peak to peak (N16 = 148) | model, `model` bench at tt (73727e9) |
| period change with `vtile` at 4.0 GHz | 0.658 ps a mV, the period lengthening as the supply falls | model, `model` bench at tt (73727e9), from the fitted supply sensitivity |

The spread is five times the random jitter. Shaping the fine fraction at the reference rate would not bring it under the jitter, because the DAC's pole passes most of a toggle at that rate (design notes).

### Tuning

![Tuning at the three corners](tuning.png)

The fine gain at tt rises from about 1.2 MHz a code in band 0 to about 25 MHz a code in band 31 (schematic, `tuning`). The loop measures each band's gain before it closes.

### Lock

![Settling run at tt](lock_tt.png) ![Step at tt](step_tt.png)

The lock transient is the model's settling run from a 3-cycle phase error (model). The step compares the transistor run with the model from 16 start phases (schematic against model).

## Timing

The logic runs on two clocks, `ref_clk` (250 MHz) and `div_clk` (the ring divided by 8, at most 1.076 GHz at band 31, code 63, ff). The flow bench measures the ring's top and the sampler's delay at ss and ff with short runs of its own, and times `div_clk` at that top speed at both library corners, with a 5% derate on every delay.

| Figure (OpenROAD flow, seed 42, `make flow` on this tree) | Slow | Fast |
|---|---|---|
| setup slack | +0.0300 ns | +0.1136 ns |
| hold slack | +0.0403 ns | +0.0231 ns |
| two ring cycles at band 31, code 63 (schematic, measured at ss and ff) | 457.6 ps | 232.4 ps |
| `div_clk` insertion delay | 43.2 ps | 22.8 ps |
| counters' clock-to-output, to the sampling flop | 131.6 ps | 60.3 ps |
| sampler delay into the logic's first cell (schematic, measured at ss and ff) | 125.6 ps | 51.5 ps |
| sampling flop's setup, as STA applies it | 19.3 ps | 7.0 ps |
| phase-rule margin | 137.8 ps | 90.8 ps |

The phase rule pairs the slow library corner with the ss ring and the fast corner with the ff ring. The margin leaves out the prescaler's own delay to the `div_clk` port, which moves `div_clk` and the counters' clock together. The register bus has 1 ns for its input and output delays within the 4 ns reference cycle, and its inputs must not change earlier than 32 ps after the reference edge at `ref_clk` (a kit flop's clock-to-output at the fast corner). The prescaler's worst start state reaches the count within 5 ring cycles at every corner (schematic, `prescaler`, CI run at 2bf4b7d).

## Area

Area is an estimate and is not bound. From `python3 benches/area.py` (schematic device counts):

| Part | Devices | Area (um^2) | Basis |
|---|---|---|---|
| ring: 3 inverters, band banks and fine arrays, divider and output taps, clock gate | 119 transistors, 5,769 fins, 1.93 pF, 23.6 MOhm | 1,932 | estimate |
| ring supply: two switches and their three kit-cell drivers | 12 transistors, 5,226 fins | 23 | estimate |
| DAC | 40 transistors, 3,712 fins, 800 fF, 17.8 kOhm | 417 | estimate |
| offset divider | 1.5 pF, 56 kOhm | 752 | estimate |
| prescaler, sampler, reference buffer, code cells | 212 transistors | 3 | estimate |
| analog total | 383 transistors, 15,177 fins, 4.23 pF, 23.6 MOhm | 3,126 | estimate |
| logic (`pcl_ctrl`) | 7,431 cells | 893 | OpenROAD flow, cell area (`make flow` on this tree) |

Fins are counted at 4,374 nm^2 each (27 nm fin pitch and 54 nm gate pitch from the kit's design rules, times 3 for diffusion breaks and contacts), kit cells at their LEF size, capacitors at an assumed 2 fF/um^2 and resistors at an assumed 0.04 um^2/kOhm, since the kit has no resistor or capacitor device. Capacitors take 68% of the analog estimate and resistors 30%, so the estimate moves almost in proportion to those two assumptions. Wiring between blocks and guard rings are not included.

## Not met, and not done

Every binding row of the specification was met at every corner in the CI run named above, before the ring supply's switch; with the switch, `model_agreement` misses at tt (below). These items stay open, or are worth knowing:

- Junction capacitance uses BSIM-CMG's default coefficients, since the kit's cards set none. It is the largest assumption behind the range: it alone took band 31, code 63 at ss from 4.44 to 3.36 GHz before the ring was re-sized.
- The estimated route on the ring nodes with a 10% lower-plate share takes the top at ss to 2.15 GHz (estimate, `make tuning-route`), under the 4.0 GHz limit. It is a margin figure, not a row.
- The fine-array gates peak near 1.05 V and dip to -0.18 V at band 31, code 63 (ff); they are printed, not bound.
- The crossings of the specification's ranges (`make crossings`) have not been rerun on the re-sized ring; their last run, on the earlier ring, met every bound row.
- After a cold ring start the offset divider is back within 0.5 mV in 19.2 ns (tt), 37.9 ns (ss) and 1.4 ns (ff) on the earlier ring, against the plan's 20 ns (schematic, `python3 benches/offset.py`, outside CI, not rerun on the re-sized ring).
- The fault that removes the flow's fast-corner hold repair is not caught: hold at the fast corner stayed at +8.5 ps without that repair on the earlier logic.
- The clock gate adds 44 transistors to every ring deck, and the `gate` bench about 6 CPU-minutes over the three corners.
- A DAC wired to `vtile` instead of `vring` is not caught by the fallback rows: the DAC's output pole keeps its effect under 0.1% within three cycles and under 1% within 20 ns.
- Nothing is drawn: every analog figure is from the schematic with estimated wire loads, checked again with every wire load doubled.
