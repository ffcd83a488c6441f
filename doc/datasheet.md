# peptileclock datasheet

peptileclock is a per-tile adaptive clock on the ASAP7 predictive FinFET kit. A three-stage inverter ring runs from the tile's own supply `vtile` (0.7 V ±5%), so its period stretches within a cycle when that supply droops. A slow frequency-locked loop holds the ring's mean frequency at N x 250 MHz, with N from 8 to 16 in steps of 1/16 (2.0 to 4.0 GHz). The loop calibrates a 5-bit band code and a 6-bit fine code, detects lock and loss of lock, flags a target it cannot reach, and relocks to four stored points.

Each ring node carries a 5-bit binary-weighted switched-capacitor band bank and a fine array of two identical MOS-capacitor sets biased 0.55 V apart, whose C-V curves sum to a near-linear fine gain. A 64-resistor string DAC drives the fine control and a resistor divider sets the two offsets. A TSPC divide-by-8 Johnson prescaler feeds four sense-amplifier flops that sample its state on each reference edge, so a count resolves one ring cycle and carries phase from window to window.

The design is pre-layout. Nothing analog is drawn on this kit, so every analog figure is from the schematic with estimated wire loads (0.15 fF on every local net), and a rerun with every wire load doubled stands in for layout. Each figure below is labelled model, schematic or estimate and names the run that made it.

## Ports

| Port | Direction | Block | Description |
|---|---|---|---|
| `vtile`, `vss` | supply | `pcl_analog` | tile supply, 0.7 V ±5% |
| `ref_in` | in | `pcl_analog` | 250 MHz reference from the tile's clock distribution |
| `clk_out` | out | `pcl_analog` | the tile clock, drives a 20 fF spine input |
| `band[4:0]`, `fine[5:0]` | in | `pcl_analog` | codes from `pcl_ctrl`, through kit cells (INVx1, BUFx2) |
| `ref_clk`, `div_clk`, `state[3:0]` | out | `pcl_analog` | buffered reference, ring divided by 8, sampled prescaler state |
| `rst_n` | in | `pcl_ctrl` | asynchronous reset, released through a two-flop synchroniser in each domain |
| `reg_addr[2:0]`, `reg_wdata[15:0]`, `reg_we`, `reg_rdata[15:0]` | in, out | `pcl_ctrl` | register bus, `ref_clk` domain, synchronous write |
| `lock`, `lol`, `cal_fail` | out | `pcl_ctrl` | status |

## Registers

Every register is 16 bits wide in the `ref_clk` domain. N is written in 5.4 fixed point (N16 = 16 N, 128 to 256).

| Address | Name | Access | Fields |
|---|---|---|---|
| 0 | `CTRL` | read, write | [0] enable, [1] start, [2] store, [3] go, [5:4] point, [6] hold_short, [7] preset; start, store, go and preset are commands and read as 0 |
| 1 | `TARGET` | read, write | [8:0] N16; a value outside 128 to 256 is refused, keeps the old target and sets bad target |
| 2 | `GAIN` | read, write | [9:0] override of the measured gain word, 0 for the measured one |
| 3 | `STATUS` | read | [0] lock, [1] loss of lock (sticky), [2] cal_fail, [3] bad target, [4] busy, [8:5] state, [15:9] count of illegal prescaler states |
| 4 | `CODES` | read, write | read: [4:0] band, [13:8] fine code; write: preset band and fine code |
| 5 | `POINT_N` | read, write | read: [15] valid, [8:0] N16 of the selected point; write: [7:0] fraction of the preset fine code |
| 6 | `POINT_FINE` | read | [13:0] fine word of the selected point (code and 8 fractional bits) |
| 7 | `POINT_BAND` | read | [14:10] band, [9:0] gain word of the selected point |

## Operation

After reset the controller is idle with band 0 and fine code 32. Writing `TARGET` and then `CTRL` with enable and start runs a calibration:

| State | Window (reference cycles) | Action |
|---|---|---|
| reset | | band 0, fine 32, wait for the DAC |
| band search | 4, then 16 for the last two bits | five trials, MSB first, fine at 32; a trial keeps its bit when the count is at or below target |
| gain | 16 | count at fine 0 and 63, which sets the integrator gain for this band |
| fine, short | 4 | fine moves by the gain times the error; at a fine rail with the error pushing outward the band steps by one |
| fine, long | 16 | a quarter of the short gain |
| locked | 16 | `lock` while the phase error over the last 64 reference cycles is within ±1 cycle; `lol` after 4 long windows with an error over 8 cycles, flagged only |
| fail | | `cal_fail` at band 0 or 31 with fine pinned at its rail and the error pushing outward |
| relock | 16 | loads N, band, fine and gain of a stored point, then the long loop; an empty point runs the full calibration |

Writing `CTRL` with store saves the present N, band, fine word and gain in the selected point. Writing it with enable, go and a point relocks to that point. With hold_short set, the loop stays on the short window, which the transistor benches use to measure a step. The integrator carries 8 fractional bits below the 6-bit code, so the code dithers between neighbours when locked.

The window count is the phase difference P(k) - P(k-M), where P is the prescaler state sampled on the reference edge plus 8 times the div-domain counter that last changed at least two ring cycles before the sample. The counters cross into the `ref_clk` domain as binary words, which is safe by that rule alone; its margin is given under Timing.

## Performance

Specification rows at each corner. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, -40 °C), with passives at their nominal, +15% and -15% values. Figures are from the CI run at commit ee71de1 (`signoff run`, SIGNOFF PASS, 32 minutes on 8 cores). The `loop` rows marked bench run come from `python3 benches/loop.py --corner C` of the present tree, since the loop bench's model fit now runs beside its transistor run.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| lowest frequency (GHz) | <= 2.0 | 1.097 | 0.675 | 1.795 | schematic, `tuning` |
| highest frequency (GHz) | >= 4.0 | 6.358 | 4.443 | 8.942 | schematic, `tuning` |
| least band overlap (%) | >= 40 | 58.2 | 45.5 | 69.1 | schematic, `tuning` |
| fine gain ratio, worst band | <= 2.0 | 1.34 | 1.20 | 1.59 | schematic, `tuning` |
| lowest frequency, wire loads doubled (GHz) | <= 2.0 | 1.095 | 0.674 | 1.793 | schematic, `tuning_wire2` |
| highest frequency, wire loads doubled (GHz) | >= 4.0 | 6.183 | 4.296 | 8.747 | schematic, `tuning_wire2` |
| least band overlap, wire loads doubled (%) | >= 40 | 57.6 | 42.7 | 69.0 | schematic, `tuning_wire2` |
| fine gain ratio, wire loads doubled | <= 2.0 | 1.33 | 1.19 | 1.57 | schematic, `tuning_wire2` |
| least band overlap over 5 mismatch seeds (%) | >= 40 | 59.8 | | | schematic, `tuning_mc` |
| fine gain ratio over 5 mismatch seeds | <= 2.0 | 1.35 | | | schematic, `tuning_mc` |
| period stretch, 35 mV droop, 2.0 GHz (%) | >= 2.5 | 10.57 | 10.60 | 9.54 | schematic, `droop` |
| period stretch, 35 mV droop, 4.0 GHz (%) | >= 2.5 | 10.03 | 9.75 | 9.12 | schematic, `droop` |
| random period jitter at 4.0 GHz (ps rms) | <= 1.5 (0.8 stretch) | 0.122 | 0.169 | 0.087 | estimate, `jitter` |
| cold start to lock (ns) | <= 1500 | 1128 | 1192 | 1256 | model, `model` |
| relock between stored points (ns) | <= 400 (200 stretch) | 20 | 36 | 12 | model, `model` |
| mean frequency error over 1 us after lock (%) | <= 0.3 | 0.098 | 0.103 | 0.110 | model, `model` |
| loop bandwidth, 4-cycle window (MHz) | <= 5 | 3.43 | 3.64 | 3.34 | model, `model` |
| loop bandwidth, 16-cycle window (MHz) | <= 1 | 0.601 | 0.610 | 0.655 | model, `model` |
| analog power at 4.0 GHz (mW) | <= 1.2 at tt | 0.477 | | | schematic, `power` (bound and run at tt) |
| lock on transistors (two-run form) | locked | 1 | 1 | 1 | schematic and model, `loop`, bench run |
| model against transistors, step response (%) | <= 20 | 7.4 | 1.8 | 4.1 | schematic against model, `loop`, bench run |
| logic bench failures | 0 | 0 | | | RTL around the typical model table, `logic` |
| unknown outputs after reset | 0 | 0 | | | RTL in Icarus, `reset` |
| detailed router violations | 0 | 0 | | | OpenROAD flow, `flow`, seed 42 |
| setup slack, slow and fast library corners (ns) | >= 0 | +0.020, +0.107 | | | OpenROAD flow, `flow`, seed 42 |
| hold slack, slow and fast library corners (ns) | >= 0 | +0.054, +0.024 | | | OpenROAD flow, `flow`, seed 42 |

The project's own rows:

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| `v_fine` ripple at 4.0 GHz, fine arrays as load (LSB) | <= 1 | 0.54 | 0.61 | 0.80 | schematic, `dac` |
| loaded DAC time constant (ns) | <= 10 at tt | 8.7 | 11.4 | 6.8 | schematic, `dac` |
| prescaler recovery from the worst start state (ring cycles) | <= 5 | 5 | 5 | 5 | schematic, `prescaler` |
| window count misses at N = 10 11/16 | 0 | 0 | 0 | 0 | schematic with RTL, `counting` |
| tuning points where frequency does not rise, wire loads as drawn and doubled | 0 | 0, 0 | 0, 0 | 0, 0 | schematic, `tuning`, `tuning_wire2` |
| phase-rule margin of the counter crossing (ps) | >= 0 | 110.1 (fast), 213.2 (slow) | | | OpenROAD flow, `flow`, seed 42 |

### Margins

| Row | Worst corner | Worst figure | Margin to the limit |
|---|---|---|---|
| highest frequency | ss | 4.443 GHz (4.296 with wire loads doubled) | 11.1% (7.4%) |
| lowest frequency | ff | 1.795 GHz | 10.3% |
| band overlap | ss | 45.5% (42.7% with wire loads doubled) | 5.5 points (2.7) |
| fine gain ratio | ff | 1.59 | 0.41 |
| period stretch | ff, 4.0 GHz | 9.12% | 3.6 times the limit |
| random period jitter | ss | 0.169 ps | 8.9 times under the limit |
| analog power | tt | 0.477 mW | 60% under the limit |
| cold start | ff | 1256 ns | 16% under the limit |
| relock | ss | 36 ns | 91% under the limit, also under the 200 ns stretch |
| mean frequency error | ff | 0.110% | 63% under the limit |
| short-window bandwidth | ss | 3.64 MHz | 27% under the limit |
| long-window bandwidth | ff | 0.655 MHz | 35% under the limit |
| hold slack, fast library corner | fast | +0.024 ns | 24 ps |
| phase-rule margin | fast | 110.1 ps | about half of two ring cycles |

The tightest margins are the band overlap at ss with doubled wire loads and the highest frequency at ss. Both move with the fixed wire load on the ring nodes, so a drawn ring with more wiring than twice the estimate would need the band bank's unit capacitor or the ring's drive revisited.

### Power

At tt, 4.0 GHz (band 27, fine 53), the analog part draws 0.477 mW (schematic, `power`, CI run at ee71de1): the ring core 356 uW, the output and divider taps 89 uW, the DAC 15.3 uW, the offset divider 8.7 uW, the prescaler 6.2 uW, the sampler 0.9 uW and the reference buffer 0.4 uW. The logic's power is not estimated.

### Jitter by source

Estimate, `jitter` bench, CI run at ee71de1, period jitter at 4.0 GHz in ps rms:

| Source | tt | ss | ff |
|---|---|---|---|
| ring devices, white | 0.1212 | 0.1674 | 0.0853 |
| ring devices, flicker | 0.0058 | 0.0061 | 0.0051 |
| fine control (DAC, offset divider, gate bias) | 0.0131 | 0.0209 | 0.0134 |
| total | 0.1220 | 0.1688 | 0.0865 |

![Phase noise by source at tt](phase_noise_tt.png)

### Tuning

![Tuning at the three corners](tuning.png)

The fine gain at tt rises from about 1.3 MHz a code in band 0 to about 28 MHz a code in band 31. The loop measures each band's gain before it closes.

### Lock

![Settling run at tt](lock_tt.png) ![Step at tt](step_tt.png)

The lock transient is the model's settling run from a 3-cycle phase error (model). The step compares the transistor run with the model from 16 start phases (schematic against model).

## Timing

The logic runs on two clocks, `ref_clk` (250 MHz) and `div_clk` (the ring divided by 8, at most 1.118 GHz at band 31, code 63, ff). The flow times `div_clk` at that top speed at both library corners, with a 5% derate on every delay.

| Figure (OpenROAD flow, seed 42, CI run at ee71de1) | Slow | Fast |
|---|---|---|
| setup slack | +0.0198 ns | +0.1066 ns |
| hold slack | +0.0536 ns | +0.0237 ns |
| `div_clk` insertion delay | 62.5 ps | 32.2 ps |
| counters' clock-to-output, to the sampling flop | 129.1 ps | 58.9 ps |
| sampler delay (model fit, ss and ff) | 45.4 ps | 22.5 ps |
| two ring cycles at band 31, code 63 (ss, ff) | 450.1 ps | 223.7 ps |
| phase-rule margin | 213.2 ps | 110.1 ps |

The phase rule pairs the slow library corner with the ss ring and the fast corner with the ff ring. At the slow-cold crossing (ss, 0.665 V, -40 °C) the ring's top is 5.149 GHz (schematic, `make crossings`), which would leave about 151 ps at the slow corner. The register bus has 1 ns for its input and output delays within the 4 ns reference cycle. The prescaler's worst start state reaches the count within 5 ring cycles at every corner.

## Area

Area is an estimate and is not bound. From `python3 benches/area.py` (schematic device counts):

| Part | Devices | Area (um^2) | Basis |
|---|---|---|---|
| ring: 3 inverters, band banks and fine arrays, dividers' and output taps | 45 transistors, 3,768 fins, 1.14 pF, 11.9 MOhm | 1,065 | estimate |
| DAC | 140 transistors, 3,120 fins, 720 fF, 32 kOhm | 375 | estimate |
| offset divider | 1.5 pF, 56 kOhm | 752 | estimate |
| prescaler, sampler, reference buffer, code cells | 206 transistors | 2 | estimate |
| analog total | 391 transistors, 7,342 fins, 3.36 pF, 12.0 MOhm | 2,195 | estimate |
| logic (`pcl_ctrl`) | 5,884 cells | 677 | OpenROAD flow, cell area |

Fins are counted at 4,374 nm^2 each (27 nm fin pitch and 54 nm gate pitch from the kit's design rules, times 3 for diffusion breaks and contacts), kit cells at their LEF size, capacitors at an assumed 2 fF/um^2 and resistors at an assumed 0.04 um^2/kOhm, since the kit has no resistor or capacitor device. Capacitors take 77% of the analog estimate and resistors 22%, so the estimate moves almost in proportion to those two assumptions. Wiring between blocks and guard rings are not included.

## Not met, and not done

Every binding row of the specification is met at every corner in the runs named above. These items stay open, or are worth knowing:

- After a cold ring start the offset divider is back within 0.5 mV in 19.2 ns (tt), 37.9 ns (ss) and 1.4 ns (ff), against the plan's 20 ns (schematic, `python3 benches/offset.py`, bench runs outside CI). The ring's start draws a fixed charge from `v_offa` through the gate feeds; only 8 pF on `v_offa` (now 1 pF) holds it within 0.5 mV, at 2.6 times the analog area, so we keep 1 pF.
- At the four crossings of the specification's ranges (`make crossings`, outside CI) every bound row was met, but the DAC's loaded time constant exceeds 10 ns where the passives are 15% high (11.5 ns and 11.2 ns); that row is bound at tt only.
- The fault that removes the flow's fast-corner hold repair is not caught: hold at the fast corner stays at +8.5 ps without that repair.
- The gain step clamps a fine span that is not positive to its largest gain instead of setting `cal_fail`, so a reversed fine control hunts without a flag.
- Nothing is drawn: every analog figure is from the schematic with estimated wire loads, checked again with every wire load doubled.
