# Design notes

Each entry is a failure met while building the first closed loop: what failed, its cause and the fix. Figures are from schematic runs at the corner named.

## Oscillator

- **Corner spread wider than planned.** The plan assumed the ring moves from 0.75x (ss) to 1.35x (ff) of typical. Band 0 measured 0.615x and 1.637x, band 31 at the top fine code 0.699x and 1.405x. The ring is dominated by ideal capacitors, which move by 15% in the same direction as the transistors. We redesigned the typical range as 1.10 to 6.39 GHz (node capacitance ratio 5.8).
- **Offsets 0.3 V apart gave a fine gain ratio of 1.6 to 2.2 at band 0.** Each MOS-capacitor gate swings about 0.6 V peak to peak through its series capacitor, which spreads its C-V transition over about 0.6 V, and `v_offb` cannot rise above `vtile`. The offsets are now 0.14 V and 0.69 V, and the ratio is 1.15 to 1.71 over the corners.
- **Band overlap at ss was 31.6 to 38.7%** with the fine span sized for 2.2 band steps. The bank capacitors grow by 15% at ss, the MOS capacitors do not. The fine array was made 20% larger (372 fins, 100 fF series capacitor), and ss now overlaps by at least 44.8%.
- **The 15/16 carry step was 12% larger than its neighbours.** The 0.15 fF wire load and the switch's drain capacitance on each switch node are not binary weighted. The small units were enlarged slightly.
- **Fixed node capacitance was short of the 0.35 mW ring budget**, so the top band ran too fast. A fixed 4.1 fF capacitor from each stage node to `vss` was added in `pcl_band_bank`.
- **An initial condition on n1 distorted the tuning runs.** It charged the fine and bank coupling capacitors 0.35 V off, and they relaxed over 6 to 11 ns, so band 31 read 6.20 GHz instead of 6.61 GHz. The ring bench starts from its balanced operating point with a 200 uA, 20 ps kick into n1.

## Counting and DAC

- **Prescaler runs stopped with "timestep too small"** at a maximum step of 1/50 of the clock period. The TSPC flops' sub-fF dynamic nodes are stiff on this kit. The prescaler bench limits the step to 1 ps.
- **Operating point was NaN at -40 C.** Nodes inside off stacks (dn, upbc, mid2) have almost no conductance there. Benches set `rshunt=1e10`, which discharges 0.5 fF over about 5 us.
- **`.ic` on a flop's q and qb was silently ignored**, since those nodes carry the parent's net names. The prescaler bench uses the parent's names and fails on "non-existent" in the log.
- **DAC DNL was -0.56 LSB at ss, 125 C** with slvt pass devices, at the 31 to 32 step, from off-switch leakage. The switches are lvt now (-0.12 LSB), and the slowest settling time constant at tt rose from 3.5 to 4.3 ns.
- **The sample flop could stay at mid-rail for 1.5 ns** when d changed during evaluation, because the falling side of the sense amplifier lost its path to ground. A 1-fin always-on NMOS between the two internal nodes keeps both sides discharging.

## Logic and co-simulation

- **The co-simulation library crashed at start** with a double free in `VL_FOPEN`. ngspice's Verilator shim frees its context after set-up, and `$fopen` and `$fatal` use it. The wrapper reads its preset with `$readmemh` only, marks missing words, and ends a bad run through a DPI `exit(1)`. A garbled (non-hex) preset file still makes ngspice hang in Verilator's own error path, so the bench that writes the file is the guard.
- **vlnggen wrote no `pcl_cosim.so`.** ngspice takes `--` options as its own, and vlnggen names its output only after a `.v` argument. The build calls `ngspice -- vlnggen` and renames the `.so`.
- **Cold start missed 1.5 us at N16 = 151 and at 1.35x ring scale.** The gear shift at an error within one cycle on a single 4-cycle window allowed about 2.6% frequency error, which the slow long-window loop took over 500 ns to remove. The loop now shifts after two groups of four short windows, each group and the pair within one cycle, starts the long loop from the last group's mean code, and seeds the 64-cycle lock span from the group sums. The worst cold start in the logic testbench went from 366 to 304 reference cycles.
- **Two gain-step divisions in series slowed cold start**, so the two dividers run in parallel.
- **The logic testbench could not see a wrong counter choice.** With no delay on `div_clk`, B equals A at s = 0 and 1. The testbench now delays `div_clk` by 1.5 ring cycles, as the buffer and prescaler do.
- **A cold start could not bring fine to its rail at N = 8**, so a lasting droop after lock never exercised the rail rule. The search keeps a bit at fine 32, and a band step there is 3% of a 14% fine span, so fine ends between 32 and 47. The rail cases of the logic testbench start from a preset one band below (or two above) the searched band.
- **A relock check failed at -0.694%** at N = 9 for some start phases. The testbench counted whole ring cycles over 16 reference cycles, a 0.69% step, coarser than the 0.5% bound. Mean-frequency checks now use the model's exact phase, and window counts still use whole cycles.
- **Tool traps met.** Yosys took a variable declared inside `always_ff` for a flop with a missing asynchronous load. Icarus rejected `'{default: ...}` on arrays, and its `$isunknown` misreads long concatenations.

## Closed loop

- **The whole deck's operating point failed** at most bands and corners. With the ring at mid-rail the prescaler and sampler also sit at mid-rail, and Newton's method and the transient fallback both give up. The loop decks start with `uic`, with every slow node (offset divider, DAC output, fine-array gates, band-bank switch nodes) at its running value, the ring at mid-rail and a 200 uA kick.
- **Whole-deck runs stopped with "timestep too small"** within the first nanosecond, in the prescaler, both at `reltol=3e-3` and at the default tolerances with a 5 ps maximum step. Setting `trtol=1` cures it at the cost of about twice the time points (about 800 a nanosecond in the closed loop). At that cost a whole transistor run that settles from a 3-cycle phase error and holds lock (about 570 ns) is estimated at about 83 minutes a corner, so the loop bench uses the two-run form.
- **The first trim read 3.82 GHz where the ring settles near 4.0 GHz** (band 28, fine 32, tt). From the whole deck's `uic` start, `v_fine` drops from 0.35 V to about 0.2 V within 0.1 ns and recovers with a time constant near 11 ns, as the ring's start-up couples through the large MOS capacitors into the DAC's output. A 3 to 10 ns window therefore read the frequency 4% low. The trim now uses the ring bench deck (`pcl_ring`, kit inverters for the band code, `v_fine` at the DAC's tap), whose operating point sets every slow node, and the whole deck is used only for the closed loop, whose first window opens after 56 ns. The recovery time also means the DAC's settling with its real load is slower than its bench with no load shows, which the `model` bench must fit.
- **The first fine interpolation used a straight line through codes 0 and 63**, which missed the target by 8 codes on the curved fine characteristic. The trim now takes secant steps until two neighbouring codes straddle the target.
- **The whole deck's first windows ran about 1% slower than the trim predicted** at every corner (61 counts against 61.75 at tt), so the transistor run is started near lock rather than in it. The loop corrected in the right direction, and at ss it stepped from band 30 to 31 at the fine rail. The first sign check took that band step for a wrong fine move. It now judges a window with a band step by the band's direction. The cause of the offset is not separated yet.
- **The behavioural settling run hung**, because the codes read 0 until the logic's first event, which gave the fitted oscillator a negative frequency. Its control is held above 0.5 GHz.
- **wrdata repeated time points**, so the waveform reader refused the file. ngspice writes 8 digits by default, which is coarser than its time steps. Our decks set `numdgt=12`.
- **A measurement test failed by 2e-4** against its 1e-4 bound. Its made-up signal changed frequency exactly at a rising crossing, and linear interpolation across the slope break moved that crossing by about 1 ps. The case stays in as a listed miss, with a companion case that changes frequency at a peak.
