# Design notes

Each entry is a failure met while building the first closed loop: what failed, its cause and the fix. Figures are from schematic runs at the corner named.

## Oscillator

- **Corner spread wider than planned.** The plan assumed the ring moves from 0.75x (ss) to 1.35x (ff) of typical. Band 0 measured 0.615x and 1.637x, band 31 at the top fine code 0.699x and 1.405x. The ring is dominated by ideal capacitors, which move by 15% in the same direction as the transistors. We redesigned the typical range as 1.10 to 6.39 GHz (node capacitance ratio 5.8).
- **Offsets 0.3 V apart gave a fine gain ratio of 1.6 to 2.2 at band 0.** Each MOS-capacitor gate swings about 0.6 V peak to peak through its series capacitor, which spreads its C-V transition over about 0.6 V, and `v_offb` cannot rise above `vtile`. The offsets are now 0.14 V and 0.69 V, and the ratio is 1.15 to 1.71 over the corners.
- **Band overlap at ss was 31.6 to 38.7%** with the fine span sized for 2.2 band steps. The bank capacitors grow by 15% at ss, the MOS capacitors do not. The fine array was made 20% larger (372 fins, 100 fF series capacitor), and ss now overlaps by at least 44.8%.
- **The 15/16 carry step was 12% larger than its neighbours.** The 0.15 fF wire load and the switch's drain capacitance on each switch node are not binary weighted. The small units were enlarged slightly.
- **Fixed node capacitance was short of the 0.35 mW ring budget**, so the top band ran too fast. A fixed 4.1 fF capacitor from each stage node to `vss` was added in `pcl_band_bank`.
- **The estimated route and lower plates cut the top of the range at ss from 4.375 to 2.153 GHz** (schematic with the estimate of `pcl/route.py`, `make tuning-route` against `python3 benches/tuning.py --corner ss` on the re-sized ring; `fmin` fell from 0.681 to 0.628 GHz and the least overlap from 43.7 to 39.9%). At band 31, code 63 the bank switches are off and the MOS capacitors are depleted, so every bank and fine series capacitor passes nearly its whole lower-plate share (10%, 64 fF a node) to the ring node, whose own capacitance is smallest there. On the ring before its re-sizing, settled reads at band 31, code 63 split the loss: the route alone (27 um, 5.1 fF a node) took 3.35 GHz to 2.99 GHz, the route with the bank's plates to 2.31 GHz, with the fine array's plates to 2.25 GHz, and every plate at a 5% share to 2.25 GHz. Turning the plates over puts the same share on the ring node at every code, so that is no fix. The figure is a margin estimate, not a row: it says the drawn ring must keep the capacitors' lower plates well under 10% or win the top back elsewhere.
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

## Fine control

- **The ring with the transistor DAC cost 57 times the ideal deck's CPU** (band 27, code 42, tt: 57 s against 1.0 s for 6 ns, 19 Newton iterations a time point against 3.7). The cause is ngspice's default SPARSE solver on this build. At the static kit buffers that carry the fine code, the solution at their sub-fF parasitic nodes never meets the Newton tolerance, so the step is cut down to 1e-16 s. Six static `BUFx2` cells beside the ring, with no DAC at all, did not finish 0.5 ns in 120 s. The switch tree's nodes do not float. Decks with the transistor DAC set `.option klu rshunt=1e10` (4.2 s for the same 6 ns, frequency within 0.02%). `rshunt` is needed because KLU otherwise finds the operating point singular at the fine arrays' internal drain nodes. KLU stays out of `.noise` decks.
- **`v_fine` rippled 3.5 LSB peak to peak at tt** with the fine arrays as load. The ripple is the ring's third harmonic, injected at about 5.8 fC a cycle at tt and 7.7 fC at ff, and falls as 1/(C + 44 fF). The output capacitor is now 720 fF. To keep the loaded settling time constant under 10 ns the output resistance had to fall from 28 to 44 kOhm at mid codes to about 10 kOhm, so the string is 64 x 500 Ohm and the tree 24 fins.
- **A wide lvt tree gave -0.30 LSB DNL at ss**, through leakage in the root, whose off half always sits 32 LSB away. The root transmission gates are rvt with 32 fins, and the worst DNL is -0.107 LSB.
- **A 400 Ohm string drew 24.8 uW at ff**, over the DAC's 20 uW. 500 Ohm with 720 fF gives the same time constant within budget.
- **`v_offa` dipped 3.7 mV at tt and 7.2 mV at ss after a cold ring start**, and was still 3.2 mV off after 20 ns. The divider is now 0.8k, 44k and 11.2k (8.75 uW at tt, 11.35 uW at ff) with 1 pF on `v_offa` and 0.5 pF on `v_offb`. The dip is 1.0 mV at tt and 1.9 mV at ss. It is back within 0.5 mV after 21 ns at tt and 40 ns at ss, because its tail follows the fine-array gates relaxing through their 50 kOhm feed (about 6 ns). Halving the feed raised the ring by 0.85% and sped up neither node, so the feed stays and the 20 ns settling stands on the pending list.
- **`v_offa` still took 38 ns at ss to come back within 0.5 mV after a cold ring start** (`benches/offset.py` at the 4.0 GHz codes: 19.2 ns tt, 37.9 ns ss, 1.4 ns ff; dips 0.91, 1.81 and 0.10 mV). Holding `v_fine` changed nothing: the ring's start draws a fixed charge from `v_offa` through the gate feeds (2.4 fC at tt, 5.2 fC at ss) over 10 to 20 ns, so the tail is 14 to 17 ns rather than the node's own 9 ns. Within the 10 uW budget the resistances can fall by only 12.5%. More capacitance on `v_offa` lowers the dip but lengthens the tail: 2 and 4 pF left ss outside 0.5 mV for about 45 ns, and only 8 pF holds it inside (0.39 mV at ss, the ring moved by 2 kHz at tt, band 27, code 42), at 2.6 times the analog area estimate and a `v_offa` that follows `vtile` eight times more slowly. We keep 1 pF, and the 20 ns settling stays on the pending list.
- **The old tuning reads were high.** An ideal-source read at 2 to 6 ns against a settled read with the transistor DAC (band 27, code 42) was +0.73% at tt, +0.65% at ss and +0.71% at ff with the first DAC and divider, and +0.44%, +0.47% and +0.33% with the new ones. Every ring figure now comes from the transistor DAC.
- **The loaded DAC settled with tau 16.8 ns at tt, over the 10 ns limit,** once every device carried its junction capacitance (`dac` bench at tt and ff). The output resistance depends on the code (1.3 kOhm at code 0, 12.7 kOhm at 32, 8.4 kOhm at 48 and 2.2 kOhm at 63 at tt). It peaks at code 32, the first code of the tree's PMOS half, whose switches pass 0.35 V with 0.35 V of gate drive. Into code 32 at band 16, a step from 48 settles with 11.9 ns and a step from 16 with 16.8 ns, because the rising step starts with those switches near threshold (ff: 8.6 and 12.9 ns; ss: 16.2 and 20.6 ns from the same steps run without the bench, whose 4 GHz search fails at ss on the present ring). The old bench stepped from the 4 GHz code into a code of lower resistance (8.7 ns at tt before junctions, CI run at ee71de1). The bench now takes both steps into the code of largest resistance between 16 and 47, and the model's pole follows the code. The DAC itself is unchanged, so `dac_tau_ns` stays missed until the tree or the string is resized.
- **With the re-sized ring's larger fine arrays the slowest step read 20.0 ns at tt** (`dac` bench at tt on the schematic, 237 CPU-s: 16 to 32 in 19.98 ns, 48 to 32 in 13.67 ns, R(32) 12.69 kOhm, ripple 0.82 LSB, 15.3 uW, DNL -0.003 LSB). The load is now about 1.2 pF. Half of R(32) is the string itself (8 kOhm at mid-scale), and the rising step is slower still because its current pulls tap 32 down under the PMOS switches. We tried two sizes:
  - The string alone at 64 x 250 Ohm (DC deck at tt, schematic): R(32) fell to 8.75 kOhm at 30.6 uW with DNL within 0.001 LSB. At 1.2 pF that is about 10.5 ns for the falling step (estimate), so no loaded step was run.
  - The 250 Ohm string, and every single switch on the paths of taps 16 to 47 paired with an lvt 24-fin device of the other type (62 devices, 202 in the DAC). The tree at code 32 falls from 4.7 to 2.2 kOhm, and R is 4.6 to 6.3 kOhm over codes 16 to 47, largest at code 37. The steps into 37 settle with 7.61 ns from 53 and 7.46 ns from 21 (`dac` bench at tt, schematic, 307 CPU-s), so both directions now match. This is the present DAC, with the `dac` bench's figures below (schematic; code 37 at tt and ff, 39 at ss, where the row does not apply).

  | Corner | tau from above (ns) | tau from below (ns) | R at the step's code (kOhm) | Ripple (LSB) | Power (uW) | DNL (LSB) | CPU (s) |
  |---|---|---|---|---|---|---|---|
  | tt | 7.61 | 7.46 | 6.33 | 0.82 | 30.6 | -0.0014 to +0.0004 | 307 |
  | ff | 5.53 | 5.62 | 4.93 | 0.99 | 39.7 | -0.0002 to +0.0003 | 348 |
  | ss | 10.11 | 9.86 | 7.94 (code 39) | 0.78 | 24.1 | -0.058 to +0.017 | 255 |

  The string now draws more than the block's 20 uW estimate. We accept it because the whole analog side, about 0.73 mW at tt before, rises by only 15 uW against the specification's 1.2 mW. The ripple at ff is within 1% of its limit. The output capacitor and the root are unchanged, and the old DAC was not run at ff on the present ring, so the ripple's move against it is not known. The ring's tuning barely moved (`tuning` bench at tt, schematic, 369 CPU-s): 1.0836 to 6.4538 GHz against 6.4544 before, least overlap 59.47%, no non-rising point, and the worst gain ratio 1.5446 against 1.5403 at band 29.

## Ring deck and tuning

- **The ring's operating point was NaN at codes 0 and 1** (tt, band 27) with the transistor DAC. The ring deck holds `v_fine`, the offsets and the gates at their DC levels while the operating point is solved.
- **A 44 ns settle still read 0.15% high** (tt, band 27, code 0, first DAC and divider), since `v_offa` recovered over more than 150 ns. Every read now starts from a running waveform with each slow node at its DC level plus its swing, which agrees with a 160 ns run within 0.015%.
- **Runs stopped with "timestep too small" at a falling `ring_clk` edge** with maximum steps of 7 ps (ff, band 0), 12 ps (tt, band 17) and 15 ps (tt, band 0). Decoupling, `gmin`, `rshunt` and the supply resistance did not cure it, and `reltol=1e-4` did at its own cost. The ring deck limits the step to 5 ps. The cause is not separated.
- **Each operating point took 0.8 s of gmin stepping.** A read now passes the previous run's solution, with the DAC's nodes from a DC run at the new code, as its starting guess.
- **Chained reads drifted up to 0.1%** on the first DAC (band 24 gain ratio 1.25 against 1.19 settled). Each read is preceded by a 2-cycle run from its neighbour.
- **Trap at 60 steps a cycle reads 0.07% low** (0.018% at 120). The range ends are read at 120 steps a cycle, and overlap and gain ratio compare reads made at the same steps.
- **A read came up one cycle short** (tt, band 20) because its start sample sat close to the threshold. Reads start further below it.

## Droop and power

- **The whole deck's `uic` start left the ring 3 to 4% slow.** With `uic` the first time point does not keep the `.ic` values on the MOS capacitors and the DAC output (tt, band 27, code 42: `v_fine` 0.356 V at t = 0 against 0.442 V set, the ring at 3.64 to 3.71 GHz against 3.820 GHz). This was also the 1% offset and drift of the first loop's transistor runs. Whole decks now solve a normal operating point with the settled ring state, the prescaler at 0000 with its clock low and the sampler latches held, and run within 0.06% of the ring deck.
- **The first droop supply rang**, overshooting the pin droop by 1.6 mV (0.5 Ohm, 10 pH and 10 pF, damping ratio 0.25). The source is now 0.5 Ohm and 1 pH in series with 20 pF of decoupling at `vtile` (damping ratio about 1.1).
- **A droop run started at the running averages with a kick read 0.5% fast before the edge**, drifting 0.08% a nanosecond. It starts from the settled ring state, and the drift is under 0.012%.
- **KLU stops the whole deck** with "timestep too small" at `vtile` at 0.81 ns (tt, band 28, code 32), so the power bench stays on SPARSE.
- **The 4.0 GHz stretch fell from about 10.5% to 10.0% at tt** when the DAC and offset divider were resized. The cause is not separated.

## Loop model and logic

- **A ring law linear in the bank capacitance missed band 27 by 0.6 to 0.9%.** A squared bank term and fit points at bands 24 and 28 bring the worst residual to 0.09 to 0.14%.
- **Short fit runs stopped with "timestep too small"** at band 0 or 1 with a code move of 10 or more codes. The fit moves the code only at band 16, in steps of at most 11 codes, and then changes band at a fixed code.
- **One small step of N gave short-window bandwidths that varied by 25% with start phase**, since whole-cycle counts make each response depend on phase. The bandwidth runs start from the operating point of the highest-gain cold start and average 32 start phases, and the impulse response is cut at four times its 90% rise and tapered, because the dither after settling rippled the magnitude across the -3 dB level.
- **Steps sized toward a rail stepped the band during a bandwidth run.** A step spans at most half the codes left to the rail.
- **The short-window bandwidth measured 5.06 to 6.17 MHz.** The gain word 4032 / (span + 1) set a loop gain of 1/4 a window on the span's mean slope, which ignored the three reference cycles of count latency and the DAC pole, and locked codes see up to 1.2 times the mean slope. The dividend is now 3024 (3/16 a window), and the bandwidth is 3.3 to 3.7 MHz.
- **The lower gain pushed cold start to 1472 to 1536 ns** over 16 start phases, because the long loop waited on the whole-code dither at an eighth of the short gain. The long window now uses a quarter of the short gain, the long loop starts from the last group's mean code less one long step on its error, the reset wait is 32 ns and the fine settle before each gain window 32 ns (3 time constants at ss), and the start code is a whole code from a 16-bit division. The worst cold start over 64 start phases is 1320 ns.
- **`lock` rose with the ring 7 cycles off 64 N** after TARGET moved from N16 = 136 to 138 in `fine_long`. A TARGET write kept the held long-window errors and group sums, taken against the old target. A new target now clears them, and `fine_long` or `locked` returns to `fine_long` with `lock` low.

## Closed loop

- **The whole deck's first windows counted 1% slow, then drifted.** With `uic`, ngspice starts every OSDI device with zero charge, so at the first step each fine-array `gate_a` jumped from 0.138 V to about 0.49 V, each `gate_b` from 0.689 V to about 1.05 V, and `v_fine` fell by about 0.1 V (tt, band 27, code 44). The gates then pulled `v_offa` about 13 mV off for more than 50 ns. The loop deck solves its operating point with the start values held as `.ic`.
- **That start cost about 11 Newton iterations a time point on SPARSE** (about 20 s a simulated ns at tt). With `.option klu` it costs about 3.4 (5 s a ns), and the ring frequency agrees within 0.002%.
- **Running averages alone left the ring 0.6 to 0.9% fast for about 10 ns**, because the gates follow the ring within each cycle and their average is not their value at the start's ring phase. The ring nodes and gates are taken from a snapshot of a settled ring run (`ring.settled`), and the pre-window error is 0.001 to 0.04%.
- **Code changes reached the DAC 1 ns late**, which is d_cosim's default output delay. The loop deck sets `delay=10p`.
- **The first window opened at 56 ns**, since the register master needs ten reference edges before the preset. The first ten reference edges come at 2 GHz and every edge from the preset on is 4 ns apart, so the first window samples from 8.75 ns.
- **The count check showed two false misses at ss** (59 and 58 against 58 and 59), since a prescaler state change 9 ps after a reference edge was still sampled. The check shifts the ring edges by the measured prescaler delay and lets a state change from 5 ps before a reference edge to the sampler's output delay fall on either side of the window boundary.
- **At ss the band rule cannot reach N = 15 7/16 inside the fine range**: it picks band 30, whose top code reaches only 3.851 GHz. The bench takes the N16 nearest 247 whose start and stepped codes both sit inside codes 6 to 57 with 3 codes to spare on the corner's fitted model (248 at ss).
- **Five windows could not resolve the agreement row.** Over 16 start phases the model's fitted time constant spread by 14 to 20%, and a 15% change in the model's fine gain read anywhere from 10% to 115%. Eight windows bring the spread to 10 to 11%.
- **The transistor run at ff cost 1277 s for eight windows** on a loaded machine, over the 20 CPU-minutes planned, and 1017 s in CI's run. Ten windows cost 1085 s with the first DAC filter and 1330 s with the 720 fF one. The cause of the rise is not separated.
- **The `tuning` bench took 1100 to 1900 CPU-seconds a corner**, against 360 planned. Bands 0 to 15 now take a 2-cycle read counted on `xring.n1` straight from the neighbouring point, with the stop time predicted from the band before, which is 3.4 times cheaper and within 0.05% (tt) to 0.11% (ff) of the chained reads. `ring_clk` scatters 0.14% from cycle to cycle at 60 steps a cycle because its edge finishes inside one step, while the ring node scatters 0.02%. Bands 16 to 31 keep the 2-cycle run and the 4-cycle read, because at ff their reads depend on how the point is reached by up to 0.3% (band 31, code 32: 7.3595 GHz chained, 7.3461 GHz on a quick `ring_clk` read, 7.3817 GHz on a quick `n1` read), and quick reads moved the band-31 gain ratio from 1.597 to 1.586 or 1.645. The cause of that path memory is not found. The bench is still over its budget (685 to 1085 s a corner on a loaded machine).
- **The 5 ps step limit has a cause.** `ring_clk` carries only 2.15 fF behind a 16-fin stage, so its edge finishes inside one step, and its 1.5 fC swing is below ngspice's default `chgtol` of 10 fC, so truncation control never shortens the step there and Newton fails at the edge. Removing the divider buffer cures the failing deck, and `.option chgtol=1e-17` lets it pass at 15.2 ps. We have tried that option on one deck only, so the ring deck keeps the 5 ps limit.
- **The loop bench stopped at ff in its start-code search** with "Transient op failed, timestep too small" in a kick run at band 21, code 31, on a singular matrix at a fine-code buffer's internal node. The same deck passes on the netlist this tree builds and fails on the sign-off command's, whose only differences are the order of the subcircuits and a seed option, so KLU's pivoting decides it. The same deck converges on the default solver, so `pcl/ngspice.py` reruns a deck once without `klu` when its operating point fails, and keeps the first log.

## Wire loads, jitter, mismatch and counting

- **The path memory of the band-16-to-31 reads has a cause.** A fine-code hop leaves each fine array's `gate_b` 7 to 13 mV off its settled level, and it relaxes through the 50 kOhm feed over tens of nanoseconds, so a read taken soon after a code hop ran up to 0.27% slow at ff. The `tuning` bench now sweeps the bands at fixed codes, so the gates start settled, and reads one cycle on `xring.n1`.
- **Band hops fell into gmin stepping** when the previous point's solution was a poor guess for the bank's switch nodes. `ring.hop(bank_guess=True)` seeds those nodes from the new band code.
- **`.option chgtol=1e-17` on the ring deck was rejected**: 2.2 times the time points, and reads moved by -0.024 to +0.053%.
- **With every wire load doubled, the margin of `freq_max` at ss moved most**, from 11.1% to 7.4% (4.443 to 4.296 GHz). The fixed wire load is a larger share of a ring node's capacitance at band 31, where the bank is mostly off. The overlap at ss fell from 45.5% to 42.7% at the 15/16 carry, which we take to come from the wire and drain loads on the bank's switch nodes not scaling with the binary weights; we have not checked it node by node.
- **The `.noise` runs at the cycle's bias points fell into gmin stepping** (80 s a corner). Holding the taps' nodes, seeding each point from the transient and writing one deck a point brought it to 6.6 s.
- **Charge kicks two cycles apart** let the ring's amplitude disturbance of one kick reach the next. Kicks are now one cycle apart.
- **A 1 fC kick departed 5% from linear** on halving; 0.5 fC kicks agree with 0.25 fC within 2.8 to 4.1%.
- **The count check's window was widened by the measured sampler delay**, so a sampler clocked on the falling reference edge (about 2 ns late) moved the window with it and hid part of the fault. The widening is capped at 100 ps (`loop.LATE_LIMIT_S`).
- **The `counting` run costs 609 CPU-seconds at ff**, over the 3 minutes aimed at. 84% of the transistor time is matrix load. `trtol=1` had no effect on the whole deck; `chgtol=1e-17` cost 1.6 times as much; `chgtol=1e-15` with a 2 ps step limit was 21% cheaper at tt, but has not been tried at the other corners and is not applied.
- **The tuning bench stopped at the slow-cold crossing** (ss, 0.665 V, -40 C): its first run at band 0, code 0 lasts 4 ns, and the ring at 0.75 GHz gave only 2 rising edges in it. A run with fewer than 3 edges is now doubled, up to three times.
- **The DAC's loaded time constant exceeds 10 ns where the passives are 15% high** (11.5 ns at slow-cold, 11.2 ns at fast, high passives), since the time constant scales with R C (8.7 ns x 1.15 squared). The row is bound at tt only; the model takes each corner's own figure.
- **The sampler's delay nearly doubled once the logic loaded it.** The state bits, `ref_clk` and `div_clk` used to see only the co-simulation bridges and 0.15 fF. With the logic's first cells and wire estimates on them (`pcl/loads.py`: the kit's asynchronous-reset flop behind 21.75 um on each state bit, the `ref_clk` tree's root buffer and the `div_clk` buffer each behind 43.5 um of clock wire), the model's counting run reads a sampler delay of 80.8 ps at tt, 126.1 ps at ss and 51.8 ps at ff (43.8, 63.5 and 30.7 ps before), and a prescaler delay of 27.6, 40.4 and 19.5 ps (23.4, 33.7 and 16.8 ps). At tt the state load alone adds 28 ps and the `ref_clk` load 10 ps. The count check's cap on the sampler's delay (`loop.LATE_LIMIT_S`) is now 200 ps, which still refuses a sampler on the wrong edge (about 2 ns). The state bits now load the BUFx2 that the flow's hold repair places on each state port, the real first cell, which reads 80.4, 125.6 and 51.5 ps (CI run at 2bf4b7d), and the flow's state input delays, crossing bound and phase rule take those figures.
- **The divider tap drove its 1.75 fF clock from a last stage sized for 15 fF**, and the dummy tap on n3 carried 15 fF. The divider tap's last stage is now 6 fins, the output tap's 24 fins for the 20 fF spine, and the dummy carries the prescaler's clock load (1.6 fF). Every tap keeps its 4-fin first stage, so the ring nodes' load is unchanged: at ff, both trees read with a 10 ps step limit, band 0, code 0 moved by +0.008% and band 31, code 63 by -0.008%. Both of those reads ran at 10 ps before the change as well as after it, so the 16-fin stage no longer sets the limit there, while the band-31 kick stopped at 15 ps. The band-0 read moved by -0.06% at 10 ps, so the ring deck keeps 5 ps.

## Jitter method check

- **The known answers never checked the `.noise` path, and their bounds were looser than written.** The one case typed its density in, and `pytest.approx(x, rel=0.2)` keeps pytest's default absolute tolerance of 1e-12, so on a figure in seconds (0.9e-12) it passed anything within 1 ps. Eight comparisons in the jitter tests were that loose. They now set `abs=0`, and a second known answer puts 820 Ohm resistors' 4kT/R through the method's hold sources, noise reader, device split and node sum, against a transient with that density on every node: +1.8% against a 10% bound, where half and twice the variance read -28% and +44%. The same default reaches other test files on figures below 1e-9 (area, route, measure, flow, loop and model cases), which we have not changed.
- **The estimate sat under the ideal-device ring figure of 7.33 kT/P** (a figure of merit of -166.2 against -165.2 dBc/Hz at tt, 0.644 mW of ring core). We looked for a lost factor and found none. ngspice writes each device's noise at the output in V/sqrt(Hz) like `onoise_spectrum` (their squares sum to its square), the sense source turns a held node's current into 1 V/A, the seeded white current and `.noise` are both one-sided, and the resistor case confirms the 1/2 of the variance integral and the sum over the three nodes. The white part was read at 100 MHz, where the band banks' switch noise, seen through their capacitors, is 0.5% of a node's against 5% at 4 GHz. It is now read at the ring's frequency, which raised the white variance by 4.8% at tt, 0.2% at ss and 4.1% at ff. The estimate still sits 0.8 to 2.1 dB under the figure. The figure comes from a step-input model, not a bound, and the kit's stacks match its noise per unit current within 8%, so the gap lies in the model's transition, which we have not traced further.

## Logic flow

- **The register bus had 2000 ps in and 2000 ps out** of the 4 ns reference cycle, which left nothing for the combinational register read (setup -160 ps at ff). Each now has 1000 ps.
- **A 100 ps bound on the counter crossing missed by 51 ps at the slow corner**, since the kit's only flop with an asynchronous reset (DFFASRHQNx1) takes about 100 ps from clock to output there. The bound is now two ring cycles at the fastest band less the sampler's delay (178 ps).
- **The phase-rule margin read -13.3 ps at the slow corner** when two cycles of the ff ring's top (223.7 ps) were set against the slow library's delays (62.5 ps insertion, 129.1 ps clock to output, 45.4 ps sampler). The slow library corner is now paired with the ss ring's top (4.443 GHz, 450.1 ps for two cycles), which gives +213 ps; the fast corner keeps the ff ring and gives +110 ps. At the slow-cold crossing the ss ring reaches 5.149 GHz, which would leave about 151 ps at the slow corner.
- **The stock two-level tree gave `div_clk` 111 ps of insertion delay** at the slow corner. `div_clk` drives 16 registers, so the flow places one BUFx12f at their centre instead, and only `ref_clk` gets a tree. Without any buffer the slow clock edge added 23 ps to the clock-to-output and missed the crossing bound by 6 ps.
- **`get_name [get_libs *]` stops this OpenROAD's timer** (STA-2204). The timing script loops over the libraries.
- **Two tries to cut the detailed router's CPU failed**: one shared tie cell (`SKIP_REPAIR_TIE_FANOUT=1`) raised it from 634 to 794 CPU-seconds, and 30% utilisation gave 690. One site of cell padding cut it by about a sixth and is kept.
- **Without its fast-corner hold repair the flow still meets hold at the fast corner** (+8.5 ps against +23.7 ps with both corners repaired), so that fault is not caught and stands on the pending list. On the logic with the reset change below it reads +25.8 ps against +26.7 ps (a copy of the tree with the patch, `benches/flow.py` on 4 cores).
- **The flow took 969 CPU-seconds and 411 s on 4 cores** (`make flow` before the reset change, seed 42) for 5,852 cells and 675 um^2. All 554 flops were the kit's one asynchronous-reset flop (DFFASRHQNx1), each with a tie cell on the asynchronous input it does not use (563 tie cells), and the register bus had no minimum input delay, so hold repair added 221 buffers. The point table, the counters' capture and phase registers, `count_b` and the dividers' datapath now have no reset, and a point's stored fields are masked by its valid bit on read. The bus changes no earlier than a kit flop's clock-to-output at the fast corner (32 ps). The same run now gives 5,336 cells and 647 um^2, 283 reset flops of 555, 293 tie cells and 145 hold buffers, in 685 CPU-seconds and 278 s. Global placement fell from 254 to 30 CPU-seconds and detailed routing from 588 to 534. Most of the hold buffers left sit on the bus and the state bits, because the `ref_clk` tree's insertion at the fast corner (75 to 95 ps) is longer than either input's minimum delay. The sequencer's datapath (about 140 flops) still resets.
- **Dropping the crossing's hold exception fails both hold rows** (`tests/faults/flow_crossing_hold.patch`): -62.0 ps at the slow corner and -34.1 ps at the fast one, both at the `a_sample` flops. STA then checks the asynchronous crossing for hold, and the 180 ps setup bound leaves hold repair no room. The few buffers it could add took the fast phase-rule margin from 92.6 to 86.9 ps (a copy of the tree with the patch, `benches/flow.py` on 4 cores, 931 CPU-seconds). Leaving `div_clk` without its buffer is not caught on this logic: setup slack at the slow corner falls from +27.1 to +7.0 ps, and the fast margin from 92.6 to 92.5 ps.
- **The sequencer's datapath still reset** (design review, finding 39), because all 43 of its registers shared one process with an asynchronous reset, so each took the kit's DFFASRHQNx1 and a tie cell. The next state is now computed in one block, the control state (state, codes, gain word, flags, wait and hold counters, the group counters) keeps its reset, and the words that are always written before they are read sit in a process with no reset: the trial bit, the gain step's counts, the window's start, length and record, the group sums and the previous group's error, the error history (read only once `history_count` reaches 3), the kept codes (read only while `armed`), the time-out count (read only while `calibrating`) and the old target (read only while a write is pending). The block is `always @*`, because Verilator takes the tasks' writes under `always_comb` for a second driver. Neither Icarus nor Verilator looks inside a task for a block's inputs, so the window's start phase is loaded under a flag instead of inside `open_window`. The logic bench (0 failures, 40.5 CPU-seconds), the reset test (0 unknown outputs) and pytest pass, and the band-search fault still gives 6,118 failures. Reset flops fell from 410 to 199 of 686 and tie cells from 412 to 201, and the flow places 7,431 cells in 892.6 um^2 against 7,783 and 918.6.
- **The detailed router spent its first two passes at the pins.** Global routing used 32% of M2, the layer on which every cell's pins are reached, and the router's first pass left 1,377 violations, 510 of them end-of-line keep-outs on M2. The flow now gives the global router 40% of M2's tracks (an adjustment of 0.6, against the kit's 0.25 on every layer), so its routes move to M3 and M4 (M2 43%, M4 14% of the reduced capacity). On the same placed design of the earlier logic, rerun from the global route, the router's passes left 1,306, 142, 93 and 0 violations against 1,377, 178, 143, 4 and 0, and took 887 CPU-seconds against 1,163 run 10 minutes apart (3 cores). Wire length is unchanged (41,016 against 40,945 um of global route).
- **CPU-seconds on a shared machine move by 10 to 20% with the other jobs' load.** The same detailed route of the same design took 1,052, 1,163 and 1,204 CPU-seconds at different hours. Attempts are therefore compared on runs made back to back. The detailed route of the earlier tree (sequencer datapath reset, default global route) and of this tree, rerun one after the other from their own global routes on 3 cores, took 1,254 and 962 CPU-seconds (7.6 and 5.9 minutes), 23% less.
- **The flow on this tree** (`make flow` with `NUM_CORES=3`, with a load of 6 to 9 on the 8 cores from other jobs) took 1,335 CPU-seconds and 595 s, 1,073 of them in detailed routing, against 1,307 CPU-seconds and 886 s for the earlier tree on a quieter machine, with every row met: no route violation, setup +0.0300 and +0.1136 ns, hold +0.0403 and +0.0231 ns, phase-rule margin 137.8 and 90.8 ps at the slow and fast corners. Both changes are kept. The crossing-hold fault still fails both hold rows on this tree (-58.5 ps slow, -35.4 ps fast, 1,149 CPU-seconds of flow on a patched copy). Steps other than detailed routing take about 260 CPU-seconds (placement 78, global route 50, synthesis 26, clock tree 23), and the bench reads the final database, its parasitics and the GDS, so no step was skipped.

## Faults

- **A reversed DAC string made every bench that sees it stop with an error** (the `model` bench on the loaded DAC step, `tuning` on a fine gain that is not positive, `dac` on the same step), which is no catch. With the taps reversed the fine curve rises from code 0 to 10 and then falls to code 63 (band 16, tt: 55.5 ps of period shortening at code 10, 1.7 ps at code 63), and the loaded step 32 to 48 settles as 8.8 ns plus a 59 ns tail carrying 41% of it, since the DAC's split tree (NMOS below half supply, PMOS above) depends on the tap order. The model now fits a fine curve that falls, reruns an unsettled DAC step over 160 ns and accepts two poles where one misses by over 5%, and the `model` bench prints a cold start that never locks at the run's length (4000 ns) and leaves out what needs lock.
- **`pcl_ctrl`'s gain step clamps a fine span of 3 counts or less, negative ones included, to the largest gain word (756)** instead of flagging it. With the fine gain reversed the loop hunts in `fine_short` with `lock`, `lol` and `cal_fail` low (0 of 1921 unlocked cold starts at tt raised `cal_fail`), and lock rose on 143 of 2064 starts at tt. We have not changed the logic for this; a span that is not positive could set `cal_fail`.
- **signoff's fault items are rows, not corners**, so each fault reruns its row at every corner: the DAC fault costs about 1230 CPU-seconds (the `model` bench three times) and the sampler fault about 850.
- **CI took 44 minutes on 8 cores and about 204 CPU-minutes** (at 2485768): the `loop` runs (15 to 19 CPU-minutes each) started six minutes in, since signoff starts the benches in the order of the specification's rows, whatever their order in our configuration; the faults ran only after the rows, and signoff gives each fault 8 // 3 = 2 cores, so the DAC fault's three `model` runs (1331 CPU-seconds) and the sampler fault's three `counting` runs took two rounds each (14 and 11 minutes). `make test` now gives signoff nine cores on an 8-core machine so that each fault runs its three corners at once, and the tests run beside the sign-off. CI at ee71de1 then took 32 minutes and about 167 CPU-minutes: the faults 6.5 minutes, the rows 25, of which the last 11 held only the three `loop` runs.
- **The `loop` bench's model fit stood in front of its transistor run** (about 205 to 260 CPU-seconds a corner). The ring runs that the start codes need now come first, and the fit's other block runs (DAC step, counting run, supply and jitter runs) go on a thread of their own beside the search and the transistor run, in a folder of their own, so that the search never starts from one of the fit's reads. Choosing the start N from the development fit instead was tried and failed at ss: it chose N16 = 247, whose target (3.859 GHz) the band rule puts in band 30, whose top is 3.85 GHz. Checked on the step records of the CI run at ee71de1, six windows instead of eight would save about 190 CPU-seconds at ff but spread the model's time constant over the start phases by 16.5% and read an agreement of 25% at ff, so the run keeps eight windows. `trtol=2` left the counting run's time points unchanged (44,269 at tt). Starting the `counting` bench's second read from its first moved the chosen code at ff (2.66394 against 2.66470 GHz at code 33) to one that needs five windows (458 against 365 CPU-seconds), so that read still starts from rest.
- **The tuning bench stopped with an error on a fine curve that does not rise**, so the reversed DAC could not be caught by the tuning rows. A curve that does not rise is now a figure of its own (`non_rising_points`, our rows `tuning_rising` and `tuning_rising_wire2`, at most 0), the range ends always print, and a band's gain ratio or a pair's overlap is left out where it has no value. With the taps reversed the ss bench gives `fmax_ghz` 3.373, `overlap_min_pct` -1564 and 160 points that do not rise (247 CPU-seconds, a copy with the patch applied by hand), so the DAC fault now fails `band_overlap` through the `tuning` bench, at about half the CPU of the `model` bench.

## Junctions and the re-sized ring

- **No transistor carried junction capacitance.** The kit's cards leave the junction section empty and the device symbols passed only `l` and `nfin`, so BSIM-CMG's junction terms were exactly zero. The symbols now write `asej`, `adej`, `psej` and `pdej` from the fins (`cells/devices/README.md`). With the junctions alone, band 31, code 63 fell from 4.441 to 3.362 GHz at ss (3.353 GHz once a stack's shared diffusion counts once) and from 6.354 to 4.849 GHz at tt, so `freq_max` failed at ss. Band 0, code 0 at ff fell from 1.795 to 1.758 GHz.
- **An off bank switch saw about 1.04 V** because its node was held at `vtile` and kicked by the ring through its capacitor. Each switch node is now held from a mid-supply tap, two equal resistors from a one-fin inverter of the switch's own gate signal to `vss`. The node then rests at half the supply when the switch is off, and no current flows when it is on. With the node at mid-supply its junction sees less reverse bias, and band 31, code 63 at ss fell to 3.327 GHz.
- **We re-sized the ring for range in four recorded attempts**, every figure a settled read on the ring deck with the transistor DAC:

| Attempt | Stage fins | Bank (x first design) | Switch fins a unit | Fine array | ss, band 31, code 63 | ff, band 0, code 0 | ss overlap, bands 0/1 |
|---|---|---|---|---|---|---|---|
| junctions, hold tap | 56 | 1.0, 4.1 fF fixed | 8 | 100 fF, 372 fins | 3.327 GHz | 1.759 GHz | |
| 1 | 80 | 1.3, no fixed | 4 | 100 fF, 372 fins | 5.065 GHz | 2.075 GHz | |
| 2 | 80 | 1.65, no fixed | 4 | 130 fF, 484 fins | 4.581 GHz | 1.669 GHz | 36.4% (`tuning`) |
| 3 | 96 | 1.82, no fixed | 4 | 165 fF, 614 fins | 4.571 GHz | 1.777 GHz | 44.4% |
| 4 | 100 | 1.82, no fixed | 7 | 165 fF, 614 fins | 4.375 GHz | 1.810 GHz | 43.7% (`tuning`) |

  Attempt 1 met the top with room but left the bottom at ff above 2.0 GHz. Attempt 2 brought the bottom down with more bank capacitance, but the fine span no longer covered a band step at the low bands at ss. Attempt 3 scales the fine array with the bank and buys back the top with a larger stage, but its four-fin switches bent the model's band law: the ring law missed its own fit points by 1.07% at tt (0.5% allowed). The single-bit bands still stepped in exact binary ratios, while the top bands ran up to 26% slower than a linear sum of the bank's weights, more than the law's square term follows. More switch fins move the top band away from that bend: 6 fins a unit left 0.35, 0.52 and 0.23% at tt, ss and ff, 7 fins 0.27, 0.40 and 0.17%. Attempt 4 takes 7 fins and a 100-fin stage to win back the top (96 fins gave 4.27 GHz at ss and 104 fins 4.47 GHz with the bottom at ff at 1.88 GHz). Single changes from the junction design at ss, band 31, code 63 (3.327 GHz) show where the capacitance sits: 80-fin stages 4.151 GHz, switches at half their fins 3.740 GHz, no fixed capacitor 3.679 GHz, 70 fF fine series capacitors 3.361 GHz. With 96-fin stages and the bank at 1.65 times (4.572 GHz at that point), removing the fine arrays raises the ring to 8.12 GHz and removing the banks to 5.10 GHz, so the fine array's capacitance at code 63 (set b is still half on) costs as much as the stages' own load.

## Loop on the re-sized ring

- **The mean error after lock read 0.34% at tt** (`make model-table`, worst at N16 = 190), over the 0.3% limit. The band search put the target at the very top of band 23, lock rose with the code at 63, and the next window's push past the rail stepped the band to 24 while `lock` stayed high, so the 1 us after lock held the new band's settling. A first fix stepped the band instead of raising lock when the code sat at its rail, but the extra relock took the slowest cold start at ss to 1684 ns, over the 1500 ns limit. In lock a code at its rail now holds there while the window's error stays within the loss-of-lock bound (8 cycles a long window), and only a larger error steps the band. The ring then runs at most the lock rule's error from target, and over every target and four start phases the worst mean error after lock is 0.09% on the typical table, with the cold starts unchanged (1128 ns at most). The logic bench's rail check expects the hold.
- **The ring fit stopped in a local minimum at ff** (2.1% off, with the loop bench's two extra points), while the same law fits those points within 0.28%. The fit now also starts from the linear law's own least-squares solution and keeps the better of the two.
- **CI's CPU rose from about 167 to about 270 CPU-minutes** (CI run at 2bf4b7d against ee71de1), past the 200 that a 2-core machine can finish in 120 minutes, and its wall time on 8 cores from 32 to about an hour. The `loop` runs rose most (897 to 1729 CPU-seconds at tt). In a 10 ns slice of the loop deck, the logic's first cells as loads took 18% of the time (their kit netlists carry about 1,300 extracted resistors and capacitors), the bank's hold inverters 6%, and junction terms none (without them the deck took more time points). The DAC's transmission gates add 62 devices to every deck with the DAC. The state bits first loaded the logic's flop, whose extracted netlist has about 1,100 elements, which more than doubled the `counting` run; the hold buffer that the flow places on each state port is the real first cell and costs a seventh as much. The faults now rerun one corner each. Nothing else has been cut yet.
- **The ring deck's reads after a band change took 2.6 times as long** once the bank had hold taps: the donor read's operating point carried the old band's hold-tap levels, and each operating point fell into gmin stepping. `ring.band_guesses` now sets each changed bit's hold tap, and a read costs 0.55 s against 2.34 s (tt, band 16, code 32).

## Supply excursions, calibration bounds and CI's CPU

- **The loop kept a droop's correction after the droop ended** (design review, finding 29). We hold instead of integrating: while locked, and from a relock on, a long window off by more than 1/64 of its target is not integrated and the step of the window before it is undone, for up to 20 long windows. The first window back within the threshold ends the hold and is not integrated either, since it may straddle the supply's return. The threshold sits above a window's quantisation and the code dither (2 cycles at N = 8), and 20 windows (1.28 us) outlast a 1 us excursion at any alignment. On CI's fits of the run at 68e978c the model then gives 0.18 to 0.29% overshoot and no recovery time after every ±35 mV excursion of 50 ns to 1 us, with `lol` low.
- **A lasting excursion that the loop had tracked left the ring about 10% fast when the supply returned**, for as long as the long loop took to come back. The codes from before the excursion are kept, and the first window beyond the threshold in the other direction returns to them at once: 88 to 120 ns above +0.5% after a 5 us excursion over the three fits (the bound is 200 ns).
- **A relock with a 5 us droop ended in `fail`** at ss, N = 16: the first time-out counted every state up to lock, so a relock that a lasting droop kept from locking was taken for a calibration that cannot succeed. The time-out now runs only from a start (or a restart by a TARGET write) until lock.
- **A `go` to a point of another N looked like a TARGET write** to the sequencer one edge later, since the register block loads the point's N into the target, and the hold was turned off after a relock. The register block now flags a written TARGET itself (`target_write`).
- **The reversed DAC passed the gain step's span check.** Its string puts code 0 at the bottom and code 1 near the top, so the ends of the fine range still span 11 counts while the curve falls between them, and the loop hunted. The calibration's time-out (768 reference cycles, twice the cold-start limit) ends it in `cal_fail` within the model's cold-start run, so the DAC fault now fails `cold_start_tt` for the cost of the block fits (321 CPU-seconds at tt, bench run on a patched copy).
- **The short-window bandwidth read 4.66 MHz at tt** once the bench took the cold start of largest loop gain (gain word times the local slope at the locked code) instead of the largest gain word. That start (N16 = 191) had its gain step in band 23 and then stepped to band 24 by the rail rule, keeping a word 1.25 times too large for its band. The gain dividend is now 2688 (1/6 a short window) instead of 3024 (3/16): 3.92, 4.15 and 2.75 MHz at tt, ss and ff on CI's fits of the run at 68e978c, with the cold start at 1256, 1192 and 1192 ns.
- **The closed-loop and counting decks spent about two thirds of their time on truncation control.** They ran at `trtol=1` and `chgtol=1e-16`, which an earlier prescaler needed to avoid "timestep too small". At the default tolerances the loop's transistor run takes 30,500 to 35,200 time points instead of 79,000 to 136,000 (331, 304 and 382 CPU-seconds at tt, ss and ff, each run alone), the ring moves by under 0.06% and the prescaler and sampler delays by under 1 ps on the same stimulus (20 ns of the counting deck at every corner). `chgtol=1e-15` stopped at 3.8 ns at ff, so a run that stops with "timestep too small" is run again at the tight set. The window counts of the two tolerances differ by one cycle at a few windows, as two runs whose phases drift apart by a few picoseconds should.
- **The `loop` bench's fit ran the jitter term's block runs** (kicks, gains and `.noise`, about a third of its CPU) though the step and the settling run do not depend on a 0.1 ps walk. The loop bench's fit has no jitter term now; the `model` bench keeps it.
- **Tests compared figures in seconds, farads and square metres at pytest's default absolute tolerance of 1e-12**, so a femtofarad or picosecond figure passed at any value within a picounit. Every such comparison now sets `abs=0` with its relative bound (tests of area, route, junction terms, droop, flow delays, loop margins, measurements, the model's DAC loads and period spread).
- **Shaping the fine fraction would not bring the locked period spread under the random jitter.** In lock the DAC takes the whole code of the fine word, so where the word sits near a code boundary the code toggles between neighbours and the period spreads (0.497 ps rms and 1.213 ps peak to peak at N16 = 148, the `model` bench's worst at tt on 73727e9), against 0.099 ps of random jitter at 4 GHz. We replayed the locked fine words of cold starts at six N (`python3 benches/shaping.py`, typical table, model) through the fitted DAC and ring, once with the whole code and once with the fraction carried into the code by a first-order accumulator at the reference rate. The whole code gives 0.33 to 0.38 ps rms where it toggles, and shaping lowers the worst start's spread to 0.11 to 0.28 ps rms, still above the random jitter, and raises it from 0 to 0.05 to 0.18 ps where the word sits on a whole code (N16 = 171 and 192), because the DAC's pole (about 8 ns, two reference periods) passes most of a toggle at half the reference rate. A spread under the jitter would need a pole several times slower, which the 10 ns bound on the DAC's step and the loop's bandwidth forbid, or a finer DAC. We keep the whole code, and the datasheet gives the spread as part of a tile's timing budget.

## Window agreement

- **The step agreement could not see a model error** (design review, fourth review, finding 33). Over eight windows a least-squares time constant moved 8.3% for a DAC pole twice as slow and 2.3% for one extra reference cycle of latency, and the transistor figure was one draw from a spread of about 13% over start phase. The `loop` bench now starts the model from the transistor ring's own phase and Johnson state at the first window's first sample, scales it to the ring's measured frequency before that sample, and compares every window: the counts must be equal and the fine codes within 1/32 code (`agreement_windows`). The model needs no change for this. Until that sample the logic shows codes that no count has moved, so the model's phase there is its start phase plus a fixed advance, which a first run from phase 0 finds.
- **On the model alone the comparison sees both errors, though not from every start.** With the fits of the `model` bench in CI's run at 68e978c and the bench's 16 start phases, one extra reference cycle of latency misses windows from 13 of 16 starts at tt and from all 16 at ss and ff, with the first miss as late as window 8, and twice the DAC load misses 2 to 6 windows from every start. These errors move the model's ring phase at the samples by only 0.28 to 1.74 cycles (latency) and 0.51 to 1.40 cycles (DAC), so they show only where an edge crosses a sample. On the development fits, which the tests use, latency misses from 47 of 48 starts and the DAC from all 48.
- **An extra reference cycle in `div_delay_s` is no latency.** With 4 ns added on a copy of the fit (its check allows 2 ns), every count over 16 start phases at the three corners stayed the same, while 1, 3 and 6 ns put counts up to nine off (tt, one start phase). The test of latency therefore delays by one reference cycle the codes the ring receives.
- **The strict comparison is not met, and a better ring fit alone would not meet it.** The bench on this tree missed 2 windows at tt and 3 at ss, and the comparison run afterwards on CI's waveforms at 68e978c misses 2, 5 and 3 at tt, ss and ff (schematic against model). At ss on this tree the first miss came with the model's phase 0.003 cycles off the ring's, at a sample that a ring edge passed within 0.010 cycles (2.6 ps). The model has one prescaler delay (40.4 ps at ss) and a sampler that decides exactly at the reference edge, while the transistor prescaler's lines switch 30 to 31 ps (rising), 40 to 41 ps (falling) and 76 to 78 ps (`div_clk`) after a ring edge, 21 to 49 ps at tt and 15 to 32 ps at ff. Applied to the transistors' own ring phase on CI's waveforms, the model's sampling rule misreads one sample of nine at ss, where it puts a state change 24 ps after the reference edge that the sampler took, and one at ff (3 ps), none at tt. The transistors' counts move at this level too: the tight and the default truncation tolerances counted windows 6 and 7 at tt as 59, 58 and as 58, 59. The row stays on the pending list. To meet it, the model would need the prescaler's line delays and the sampler's decision point, or the comparison would have to let a count fall either way at a sample that an edge passes within the model's decision spread, as the count check does.
- **At tt the model's phase drifts on the ring fit.** The fit is 2.2% slow at band 27, code 40 on this tree's run (2.3% on CI's), while the ring law's worst residual over its 17 points is 0.27%, none of them in band 27. After the scale the model's phase runs ahead by about 0.12 cycles a window (0.2% in frequency) once fine has moved 13 codes, and crosses a sample at window 6 (this tree) or 7 (CI).
- **`step_agreement_pct` stays the mean over 16 start phases of the unscaled model.** The phase-matched model's time constant is a single draw that a one-count slip late in the step moves far: on CI's waveforms its two slips at tt read 73.5 against 63.2 ns (16.3%, against 10.9% for the mean). On this tree the row read 9.81% at tt and 16.72% at ss.
- **Six windows would not serve.** On CI's waveforms at 68e978c with the `model` bench's fits, the transistors' time constant over six windows reads 84.7, 53.8 and 61.4 ns at tt, ss and ff against 63.2, 47.3 and 56.0 ns over eight, the model's spread over start phases grows from 16.1, 10.2 and 8.9% to 24.3, 20.8 and 20.2% (half range), and the agreement at ff would read 30.8%. The latency's first miss also comes at window 7 or 8 from 4 of 16 starts at tt and 3 at ff. The saving would have been 32 of the transistor run's 149.75 ns (about a fifth), so the run keeps eight windows.
- **CPU.** The bench on this tree took 714.8 CPU-seconds at tt and 743.6 at ss (`signoff sim`, held to two cores), of which the transistor run took 355.2 and 324.1 s over 30,529 and 30,536 time points at the default tolerances. The phase-matched model runs add milliseconds.
- **The `loop` bench stopped at its start** at 162b71c with `UnboundLocalError`: the fit's thread was held in a local variable named `fitting`, like the module, so the module's name was local to `main` before the first call into it. The thread has its own name now.
- **The model now takes each Johnson state by its own line and the sampler's own decision.** The counting fit measures the delay from a rise of `ring_clk` to the line change that enters each state, and then finds the sampler's decision for each state by bisection. Each sweep run places one reference edge ahead of a change into every state, three ring cycles apart, at the middle of that state's bracket, and each run halves every bracket, from -8 to 56 ps down to 1.2 ps in six or seven runs of about 9 ns. The lines differ more than the single prescaler delay allowed (figures below, `loop` bench runs on this tree, schematic): `div_clk` switches about twice as late as the other lines, and the sampler still takes a falling line 4 to 11 ps later than a rising one, and a falling `div_clk` 17 to 41 ps after `ref_clk`. The model counts state k as taken when `phase(t - d_k + t_k) >= k` at the reference edge t (d_k the line delay, t_k the decision), and it integrates the ring over the coming period before it samples, because a decision may fall after the edge.

  | Corner | Line delays into states 0 to 7 (ps) | Decisions after `ref_clk` (ps) | Median over every line, the earlier single delay (ps) |
  |---|---|---|---|
  | tt | 48.6, 21.3, 22.1, 21.3, 47.3, 28.0, 28.8, 28.1 | 28.0, 13.7, 13.6, 14.4, 9.3, 20.2, 21.1, 20.4 | 28.0 |
  | ss | 76.0, 30.1, 31.1, 29.9, 77.2, 40.4, 41.0, 40.3 | 41.3, 20.8, 20.6, 20.5, 11.3, 30.8, 31.3, 30.3 | 40.4 |
  | ff | 31.5, 15.5, 16.1, 15.5, 29.6, 20.2, 20.3, 19.8 | 17.9, 7.9, 7.7, 8.4, 6.6, 13.1, 12.8, 13.0 | 20.0 |

  The counting runs now use the closed-loop deck's options (KLU, default step and tolerances), so the delays are those the closed loop's transistors show, and they fall back to a 1 ps step if they stop with "timestep too small". The first run moved the prescaler's median delay from 27.6 to 28.0 ps and the sampler's from 80.4 to 80.7 ps at tt, and took 6 CPU-seconds instead of 58. In the closed-loop deck the line delays read within 0.6 ps of the counting run's at every corner, and each state's changes spread over 0.3 to 1.5 ps.
- **The sampler's first decision after the start came about 3 ps late** (state 5 at tt: 23.6 ps on the first reference edge of a run, 20.4 ps later in the run and in a 57-edge sweep). Each sweep run now starts with one reference edge between line changes.
- **The sampling rule now reads the transistors' own samples.** Applied to the transistor ring's phase at every reference edge from the first window's first sample to the last window's last (33 a run), the old rule read 2, 6 and 2 samples otherwise at tt, ss and ff, and the new one 0, 1 and 1 (`sampling_misreads`); the two left are 1.9 ps (ss) and 2.1 ps (ff) from the decision, about the sweep's resolution and the spread of the line delays. An earlier bench run at ss and ff, whose sweep began from a wider bracket, gave decisions within 0.5 ps of these and misread the same samples.
- **The strict comparison is still not met, because the model's phase drifts during the step.** `agreement_windows` read 2, 4 and 3 at tt, ss and ff (`loop` bench on this tree at bd190d7, schematic against model; the old rule on the same waveforms gives 2, 3 and 5). The misses now come where the model's phase has moved further from the ring's than the nearest state change lies from a decision: at tt +0.237 cycles at window 6 with a change 0.055 cycles away, at ss -0.053 cycles at window 3 (whose last sample the rule also misreads, by 1.9 ps), at ff -0.071 cycles at window 2 (whose last sample the rule also misreads, by 2.1 ps) and -0.54 by window 8. Reference cycle by reference cycle, the scaled model runs 0.02 to 0.05% slower than the ring before the step, at every corner, and 0.1 to 0.35% off it while fine moves: at tt 0.2% fast at codes 25 to 28 (the fit's fine gain at band 27 is about 6% short of the ring's), at ss alternately 0.25% fast and slow while the DAC moves, at ff up to 0.35% slow at codes 33 to 34. Scaling on a later part of the pre-window run (from 5 or 6.5 ns) left the misses unchanged, and even a scale taken over the first window (8.8 to 36 ns, which the row does not allow) left 2, 2 and 3. Meeting the row needs the model's frequency along the step within about 0.01% (0.05 cycles over eight windows), which is a matter of the ring law at the operating band and the DAC's step response, not of the counting.
- **CPU.** The counting fit now takes 84, 89 and 117 CPU-seconds at tt, ss and ff (the first run and six or seven sweep runs), against 58 s for the single tight run at tt. The bench took 804, 865 and 1031 CPU-seconds at tt, ss and ff (`signoff sim` at bd190d7 beside other jobs on the machine), of which the transistor run took 346, 361 and 518 s.
- **The band-search fault stopped the logic bench instead of failing it** (CI run at 2c25ab6, SIGNOFF FAIL on `fault_band_compare`): with the planted bug a supply-excursion case never locked, and the model's locked loop raised an error that ended the bench, so no row went from pass to fail. The case now counts a loop that never locks as a failed check (6,790 failures with the patch on a copy, none without).
- **The logic grew from 5,336 to 7,147 cells and the flow from 685 to 1197 CPU-seconds** (`make flow` on this tree) with the excursion hold, the stored-point match and the calibration time-out. A separate multiplier for the TARGET reach took about 1,000 generic cells, so the reach now uses the integrator's multiplier in a cycle with no window closing, and the tracked excursion's direction is one flag instead of two 19-bit comparisons (8,142 to 6,897 generic cells in Yosys).

## Modes, registers and telemetry

- **The first register block for the new map synthesised to 2,054 generic cells**, 929 more than the block it replaced, because every table entry had its own choice between a store's live values and a software write. One data path for each point word, shared by the four entries, took it to 1,429. A relock match that masked every entry's codes with the words' known bits cost about 100 more; the known bits now sit in the match condition, so an entry whose codes were never written does not match.
- **A TARGET write during a change of supply restarted the calibration through a second copy of the restart logic**, about 200 generic cells. The write now waits in its pending flag until the change ends, and is then judged by the point's codes like any other write.
- **Telemetry first took the sequencer's window record**, ten flops that synthesis had removed while only the testbench read them. It now takes the count on the edge that closes the window.
- **The reversed-DAC unit test locked at 1,704 ns with a 2.6% error** once the model's helpers wrote `CTRL` before each start command, which moved the calibration one reference cycle against the ring's start phase. The reversed string's curve turns back inside the fine range, and from that phase the lock rule saw 64 cycles within one cycle while the loop passed through. The model now writes `CTRL` with enable in its last power-up cycle, as a driver would, so the helpers keep the earlier timing and the test ends in `cal_fail` again. The lock rule itself is unchanged. A passing lock on a curve that turns back is still possible from some phase, and the DAC fault's row (`cold_start_tt`, at most 1500 ns) also fails at 1,704 ns.
- **Growth.** Yosys (`synth` after `read_slang`) counts 6,888 generic cells before this change and 7,642 after (+11%), 625 flops before and 686 after. The table's fields, the telemetry words and the held command word have no reset except where a read would show an unknown: each point word has a known bit, and the telemetry words are reset. The flow (`make flow` with `NUM_CORES=3` on this tree) placed 7,783 cells in 918.6 um^2 against 7,147 and 845, in 1307 CPU-seconds against 1197, with every row met: no route violation, setup +0.0285 and +0.1129 ns, hold +0.0469 and +0.0258 ns, phase-rule margin 134.4 and 89.3 ps at the slow and fast corners.

## Clock gate

- **A plain gate on the enable cut pulses to 1.7% of the period.** With `enb` taken straight from the enable's kit buffer (a patched copy at dd84c87, `gate` bench at ff), toggles near a clock edge left pulses of 1.68% at `clk_out`. The enable is retimed by two master-slave flops clocked by the tap's own output, whose outputs move only while that output holds the gate low. We chose static transmission-gate flops over the prescaler's TSPC flop, because a TSPC flop whose input moves at the clock edge can leave its output node at mid-rail for a whole phase and pass that on, while a latch with feedback regenerates. The two flops give a metastable first flop a whole ring cycle.
- **The toggle phases bunched at 40 steps a cycle.** At 40 time steps a ring cycle the run's ring was 0.14% slower than the settled read's at 60 (8.594 against 8.606 GHz at ff), so over 221 cycles the planned phases slid by 0.3 cycles and the widest gap between the realised phases grew from 0.07 to 0.17 of a cycle. The bench runs at the settled read's 60 steps a cycle, where the realised gaps stay under 0.09.
- **The first toggle plan left no room after its last opening.** It ended 4 cycles after the last open, which the measurement needs for the 3-cycle opening check and one pulse, and the measurement refused the record as too short. The run now ends one cycle later.
- **An operating point from rest took gmin stepping with the gate in the ring.** The ring at rest sits near mid-rail, and the operating point had to find the states of four latches as well: a kick run at tt, band 16, code 32 took 14.7 s against 4.8 s on the tree before the gate. The ring deck now guesses each latch at the level it holds with the enable high (`.nodeset`) unless its start holds the gate's nodes, and the same run took 6.0 s. At band 31 the kick still needs gmin stepping (8.3 against 5.6 s), because the tap's output and the flops' clock buffer sit at mid-rail with the ring.

## Fewer DAC devices

- **The DAC held 202 of the analog part's 483 transistors**, and it sits in every deck with the ring (`loop`, `tuning`, `tuning_wire2`, `tuning_mc`, `droop`, `jitter`, `power`, `dac`, the `model` bench's fits, `counting`), so it paid for much of CI's ngspice time. Its six-level tree passed a mid-scale tap through five single switches with about 0.35 V of drive, which is why the 62 partner devices were there. Two ways to fewer devices:
  - The plain tree without the partners and with 96-fin single switches on the paths of taps 16 to 47 (140 devices). This was an earlier attempt, and its rows were never confirmed. We did not run it here, because a mid-scale path still has five weak switches in series and 140 devices save only a third.
  - A coarse string with trimmed ends (40 devices, the present DAC). The three low bits no longer pass through the tree. Bit j puts a section of 2^j units (250 Ohm each) at the bottom of the string when it is 1 and its twin at the top when it is 0, so the string always holds 64 units and coarse tap k sits at (8k + d2..d0)/64 of `vtile`. Each section is a resistor with a switch in series, beside a bypass switch of the same type and size, so one switch's drop is in the section in either state and cancels from every step. The tree on d3 to d5 has three levels (tap switches, pair switches, root transmission gates), NMOS for coarse taps 0 to 3 and PMOS for 4 to 7, so a mid-scale path passes two single switches and the root. The output capacitor stays at 800 fF.
- **The trim switches carry the string's current** (43 uA at tt), so their on-resistance sits at both ends of the string. At rvt 256 fins it is 23 Ohm (NMOS) and 31 Ohm (PMOS) at tt, so code 0 reads 3.0 mV and the span is 1.0% short of 63/64 of `vtile` (0.682 against 0.689 V, DC run at tt). The least overlap at ss fell from 43.72 to 43.12% with it.
- **Outer tap switches of 16 fins left a step in the output resistance** at code 48 (4.65 kOhm against 3.88 at code 47, DC run at tt). At 24 fins code 48 reads 4.25 kOhm.
- **The DC sweep refused the new DAC's table.** In the sweep with the probe current the solver returned the code source's node as 41.99999999996 after gmin stepping, and the exact comparison of the two sweeps' codes failed. The codes are now compared within 1 uV.

The new DAC against the old, from bench runs with `signoff sim` at each corner (schematic; old at e0fa86f, new on this tree, one bench at a time). The old DAC's slowest step was into code 37 (39 at ss), the new one's is into code 32.

| Figure | tt, old | tt, new | ss, old | ss, new | ff, old | ff, new |
|---|---|---|---|---|---|---|
| `dac_tau_ns`, slower step (ns) | 8.12 | 7.21 | 10.86 | 8.90 | 5.96 | 5.78 |
| the other step (ns) | 7.96 | 6.11 | 10.57 | 8.01 | 5.81 | 4.52 |
| output resistance at the step's code (kOhm) | 6.33 | 5.19 | 7.94 | 6.21 | 4.93 | 4.22 |
| `dac_ripple_lsb` | 0.594 | 0.598 | 0.665 | 0.663 | 0.838 | 0.830 |
| power (uW) | 30.64 | 30.32 | 24.08 | 23.76 | 39.73 | 39.40 |
| DNL (LSB) | -0.0014 to +0.0004 | -0.0093 to +0.0046 | -0.058 to +0.017 | -0.077 to +0.020 | -0.0002 to +0.0003 | -0.0057 to +0.0028 |
| `dac` CPU (s) | 209.9 | 81.3 | 201.5 | 86.5 | 246.8 | 107.8 |
| `freq_min` (GHz) | 1.1052 | 1.1055 | 0.6805 | 0.6807 | 1.8103 | 1.8110 |
| `freq_max` (GHz) | 6.1888 | 6.1807 | 4.3746 | 4.3679 | 8.6150 | 8.6048 |
| `band_overlap` (%) | 58.68 | 58.38 | 43.72 | 43.12 | 70.03 | 69.87 |
| `fine_gain_ratio` | 1.3215 | 1.3336 | 1.1923 | 1.2028 | 1.5670 | 1.5701 |
| `tuning_rising`, `bank_vmax` (V) | 0, 0.6836 | 0, 0.6836 | 0, 0.6366 | 0, 0.6365 | 0, 0.7226 | 0, 0.7226 |
| `tuning` CPU (s) | 275.2 | 145.3 | 371.4 | 197.1 | 183.2 | 130.1 |

Every bound row holds at every corner, and the loaded step at ss now settles within 10 ns too. The two benches together fell from 1,488 to 748 CPU-seconds over the three corners. A second pair of `dac` runs at tt, back to back on a machine shared with other jobs, took 270.8 and 99.4 CPU-seconds, the same ratio, with the same figures. The DNL at ss is worst at code 32, where the root's off half sits 32 LSB away, as before. Monotonicity is unchanged.

The `model` bench at tt on both trees (schematic fits and model, one run each) meets every row with either DAC: cold start 1384 ns on both, relock 20 and 16 ns, mean error after lock 0.185 and 0.106%, bandwidths 3.75 and 3.34 MHz (short window) and 0.653 and 0.597 MHz (long), time above +0.5% after a lasting excursion 88 and 100 ns, old DAC first. Its block fits took 402 and 176 CPU-seconds, though the first of them ran beside other jobs on a loaded machine. With the planted fault on a copy of this tree the first cold start ends in `cal_fail` and `cold_start_tt` reads 4000 ns (172 CPU-seconds of block fits), so the fault is still caught. The fault hangs the coarse string upside down: code 63 then sits at 0.079 V and code 0 at 0.608 V (DC run at tt).

More bench runs at tt on both trees (schematic; old DAC first), each run once while other jobs shared the machine:

| Bench | Figures | CPU (s) |
|---|---|---|
| `loop` | locked 1 and 1, `step_agreement_pct` 11.93 and 13.65, `agreement_windows` 2 and 0, transistor run 336.7 and 274.3 CPU-s | 720.7, 467.1 |
| `tuning_wire2` | `freq_min` 1.1041 and 1.1045 GHz, `freq_max` 6.0936 and 6.0858 GHz, overlap 58.11 and 57.89%, gain ratio 1.3161 and 1.3213, no non-rising point, `bank_vmax` 0.682 V on both | 268.7, 137.4 |

`agreement_windows` read 0 at tt with the new DAC, a single draw on a row that turns on where one ring edge falls against a sample, so it stays on the pending list until every corner meets it.

With the new DAC the `droop` bench at tt reads a stretch of 11.04% at 2.0 GHz and 10.64% at 4.0 GHz (83 CPU-seconds), and the `power` bench at tt 0.762 mW for the analog part, of which the DAC draws 30.25 uW (68 CPU-seconds). Both were run on this tree only, so their CPU has no pair of its own. CI's run at 2c25ab6 took 163 and 99 CPU-seconds for them with the old DAC.

## Fallback supply

- **Switches of 2,000 fins cost the ring 1.09% at ss** (band 31, code 63: 4.3718 GHz with `vring` tied to `vtile`, 4.3243 GHz through the switch, settled reads on the ring deck). A kit rvt PMOS at ss, 125 °C passes 38.9 uA a 100 fins for 5 mV from source to drain with its gate at 0 V (12.9 kOhm a fin), and lvt only 16% more. Each switch now has 2,600 rvt fins (4.9 Ohm at ss): 4.3351 GHz, 0.84% lost, and 0.89% at tt, band 27, code 42 (3.8780 to 3.8434 GHz). Fallback reads the same codes within 0.01% of adaptive (3.8437 GHz at tt, 4.3356 GHz at ss).
- **With the band code inverters on `vtile`, the fallback ring ran 0.45% fast in a tile droop** (`droop_fallback` at ss, 2.0 GHz, band 24: -0.460, -0.457 and -0.445% in cycles 1 to 3, and -0.476% within 20 ns, against the ±0.5% row; tt gave -0.21% at 2.0 GHz and -0.33% at 4.0 GHz). An on bank switch's gate is driven to its inverter's rail, so its resistance, and with it the capacitance the ring node sees through the bank, followed `vtile`. A settled read at ss, band 24, code 39 in fallback with `vtile` held 35 mV low moved the period by -0.454%, and by -0.003% with the five inverters on a rail that does not droop. At ss, 4.0 GHz (band 31, every switch off) the stretch was -0.010% either way. The band inverters now run from `vring`, and the fine code buffers, which drive only the DAC's switch gates, stay on `vtile`.
- **The DAC left on `vtile` is not caught by any fallback row.** The slip moves `v_fine` by 35 mV times code/64, but through the DAC's output pole (its output resistance times the 800 fF filter and the fine arrays, 5 to 8 ns), so within three cycles at 4.0 GHz the period moves by 0.09%, 0.05% and 0.07% at tt, ss and ff, and by 20 ns after the edge by 0.84%, 0.70% and 0.64% (`droop_fallback` on patched copies against the same bench without the slip; the ss run predates the band inverters' move, which does not change band 31, where 4.0 GHz sits at ss). `fallback_stretch_worst` reads +0.850, +0.700 and +0.630% with the slip, against its ±1% row. The design is not changed to make the slip visible, so the fault stands on the pending list with no `[[fault]]` entry.
- **The offset divider left on `vtile` escapes the third-cycle rows.** `tests/faults/offset_on_vtile.patch` hangs `pcl_offset_div` from `vtile` in the analog top level and the ring deck. `v_offb` follows the tile within its own 0.4 ns pole (0.8 kOhm and 0.5 pF), but the fine-array gates follow `v_offb` only through their 50 kOhm feeds and 165 fF coupling capacitors, so the third cycle at 4.0 GHz moves by 0.036% or less and `fallback_stretch_4g` stays inside its ±0.5% row at every corner. The ring then speeds up for as long as the run lasts, as the negative tuning gain at the gate bias predicts, and `fallback_stretch_worst` leaves its ±1% row at ss and ff in the last cycle of the 20 ns span. The fault fails our row `fallback_stretch_worst_ff`, which reruns `droop_fallback` at ff, where the slip reads -1.213% (0.213% past the row) under `signoff sim` as under the bench script. At ss it is only 0.058% past, so ss was not chosen.

  | `droop_fallback`, without and with the slip | tt | ss | ff |
  |---|---|---|---|
  | `fallback_stretch_4g` | -0.007, -0.022% | -0.009, -0.009% | +0.222, +0.186% |
  | `fallback_stretch_worst` | +0.401, -0.916% | +0.796, -1.058% | +0.222, -1.213% |
  | 4.0 GHz, mean change of the last ten cycles within 20 ns | -0.029, -0.895% | -0.042, -1.016% | -0.059, -0.913% |
  | CPU-seconds | 188.3, 218.3 | 195.4, 191.8 | 197.4, 197.3 |

  These are schematic figures from `signoff sim` at tt and ss and from the bench script at ff, on this tree and on a patched copy; `signoff sim` on the patched copy at ff read the same -1.213% (204 CPU-seconds). Without the slip the worst change is the first cycle's at tt and ss. At ff the 4.0 GHz run drifts by -0.11% over the eight cycles before the edge with or without the slip, and its third-cycle figure carries that drift.
- **Ring decks with the switch read 10 to 30% more CPU** (`droop` 187, 178 and 183 s against 163, 136 and 161 s with `vring` tied to `vtile`; `tuning` at ss 434 s against CI's 340 s), with the same time points and Newton iterations (a settled read at tt, band 27, code 42: 560 points, 2,019 iterations against 1,994). The first drivers were two NAND2x2 cells and two BUFx2 sense buffers, whose extracted netlists with the inverter put about 1,050 devices, resistors and capacitors into every deck while they sit static. The buffers added about 20 ps to a gate edge of about 1 ns, so they bought no dead time, and the drivers are now one INVx1 and two NAND2xp5 cells (about 260 elements). Side-by-side runs of the same decks on this machine spread by ±20%, so neither the increase nor the saving is established; CI's own count will tell.
- **The step agreement at tt read 28.62%, over its 20% limit,** on the `loop` bench with the switch in series (a2c867e, with this tree's netlist and with the sign-off command's), against 11.93% on the tree before the switch run the same way. The ring runs 0.9% slower at the same codes, so the start at N16 = 247 moves from fine 40.77 to 43.05. The transistors' eight window codes (38.81 down to 26.31) then fit a time constant of 51.58 ns against 62.13 ns before, while the model started from their own phase follows them within one code (63.3 ns) and the unscaled model spreads from 48.6 to 74.7 ns over its 16 start phases. The transistor figure is one draw from a spread of that size (design review, finding 33), and the draw moved out of the limit. `agreement_windows` read 4 at tt (2 before). Nothing is changed for it here; ss and ff were not run, and the row stands on the pending list.

## Ring law against held-out reads

- **The ring law missed the bands it never read** (design review, finding 34). Its worst residual over its own 17 to 19 points was 0.27 to 0.41%, while the committed typical table missed the `tuning` bench's reads at tt by 1.8 to 1.9% at band 15 and 3.2% at code 63 of bands 23 and 27 (every band at codes 0, 6, 19, 32, 44, 57 and 63, `tuning` bench at tt, ss and ff on this tree, schematic). More points alone would not have fixed it. Fitted to every band at code 0 alone, the law with the square term still missed by 0.69%, and at code 63 by 2.3%. The stage delay bends most at the top bands, where the period is a quarter of band 0's, and a square in the bank grows with the bank rather than with the inverse of the period. The fine span was also taken as linear in the band number from band 16, while the reads give 58.4 ps at band 0, 60.0 ps at band 24 and 56.2 ps at band 31 (tt). With an inverse term in the node period (the period less the fine shortening and the bank) the law fits every band at each code alone within 0.03 to 0.09%, and the bank's weights from those fits agree within 0.3% between codes 0 and 63. The square and inverse terms now move with the fine shortening, so the span bends with the band.
- **Which reads the fit takes was chosen on the `tuning` reads.** With 16 unknowns the fit reads codes 0 and 63 at bands 0, 4, 8, 16, 24, 28 and 31, code 63 at bands 1 and 2, and band 16 at its knots (21 reads against 17). Fitted to those points of the `tuning` reads, the law is within 0.156, 0.162 and 0.126% of every band at codes 0 and 63 at tt, ss and ff. Sets that read the low bits only at code 32 missed band 23, code 63 by 0.30 to 0.38%. Adding bands 3, 11, 12, 19, 20 or 27 at both codes, or a cube, an offset in the inverse term or a bank-times-fine term, helped one corner at the cost of another, so the law stays at 16 unknowns.
- **The held-out reads and the wider fit raise the `model` bench's ring runs by 43 to 65% in time points.** A short run at the low bands is the dearest (20 to 27 s at ss), since the 5 ps step limit gives it about 300 steps a cycle. A first set that also read band 30 and code 0 at bands 1 and 2 (25 reads) held the worst at 0.170, 0.261 and 0.155%. Dropping those four reads changed nothing on the `tuning` reads, moved the held-out worst to 0.173, 0.199 and 0.151% at tt, ss and ff, and saved about 60 s at ss. The bench's CPU-seconds below come from `signoff sim` on a machine shared with other jobs (load 8 to 10 on 8 cores), so they scatter by about a quarter between runs (the 21-read run at tt took more than the 25-read one). The time points of the ring runs do not depend on the load.

  | `model` bench | tt | ss | ff |
  |---|---|---|---|
  | CPU-seconds before (the tree this work started from) | 470.6 | 501.7 | 601.9 |
  | CPU-seconds with 25 fit reads | 577.0 | 727.4 | 720.7 |
  | CPU-seconds with 21 fit reads (this tree) | 729.5 | 689.3 | 717.6 |
  | time points of the ring fit and held-out runs, before and now | 19,779 and 32,717 | 33,420 and 53,685 | 14,876 and 21,320 |
  | time points of every block run, before and now | 53,302 and 66,218 | 68,791 and 89,046 | 49,009 and 55,358 |

  At the ring deck's cost a time point before (6.2 and 5.5 ms at tt and ss), the bench grows by about 80, 110 and 40 CPU-seconds at tt, ss and ff, and the DAC fault's rerun at tt by about 80 more, about 5 CPU-minutes of CI in all.
- **The held-out residual is one-sided.** The `model` bench's six held-out reads (bands 7, 15 and 23 at codes 0 and 63) all run slower than the law, worst at code 63 of band 23 (tt, ss) or band 15 (ff). The short runs themselves agree with the `tuning` bench's chained reads within 0.06%, so the miss is the law's. The fits on the `tuning` reads put the law's largest misses at bands 20 to 23 and 12 to 15, the bands where bit 2 combines with a higher bit, which no fit read covers.
- **The model's other figures moved with the law.** Against the tree this work started from (`model` bench at tt, ss and ff on this machine), `bw_short` went from 3.75, 4.12 and 2.78 MHz to 2.53, 3.08 and 2.67 MHz, because the start of largest loop gain moved (tt: N16 = 191 in band 24 before, N16 = 228 in band 26 now), and the slowest cold start at tt from 1384 to 1192 ns. Every row of the bench is met at the three corners.
- **The time-out case of the logic bench locked on the new typical table.** An override gain of 1023 at N16 = 200 is meant never to lock, but it locked from 6 of 8 start phases on both the old and the new table, and the case's own phase locked on the new one. At N16 = 240 (20 times the calibrated gain word) it runs to the time-out from 32 of 32 phases on the new table, so the case runs there.

## Merging the fallback circuit, the gate and the new DAC

- **`tuning_mc` stopped on a kit cell defined twice** (CI run at 272d26a). The ring supply's netlist brings the kit's INVx1 and NAND2xp5, and the bench's cell list named them again, so the netlist it counts held each twice and the strict device count refused it. The bench now lists only the kit cell that no leaf brings (BUFx2).
- **The planted DAC fault stopped the `model` bench instead of failing `cold_start_tt`** (same run). The ring law fitted with its inverse term refused a fine span that is not positive, and the reversed string's curve falls in every band. The fit now takes a span of one sign in every band, so the loop runs on the falling curve and the calibration ends in `cal_fail`; a span that is zero or changes sign between bands is still refused. The reversed curve then missed its own fit points by 0.54%, over the 0.5% at which the fit refuses a law, so the `model` bench leaves the law to its held-out reads instead (the `loop` bench keeps the refusal). On a patched copy `cold_start_tt` reads 4000 ns and `ring_law_residual` 0.3005% (`model` at tt, 527 CPU-seconds of block fits).
- **`model_agreement` read 22.1% at ss** (same run; 15.7% at tt, 6.22% at ff), where it read 14.2% before the ring supply, the 40-transistor DAC and the new ring law. The transistors' time constant (49.75 ns) lies inside the model's spread over its 16 start phases (60.75 ns mean, 22.6% half range), the weakness of a single transistor draw that the design review's finding 33 names. The row stands on the pending list.
- **`agreement_windows` read 6, 6 and 4 at tt, ss and ff** in the same run, against 2, 4 and 3 with the per-state sampling rule and the earlier ring law and DAC (bench runs at bd190d7). This is the third recorded attempt; the misses still come where the model's phase has drifted from the ring's during the step.


## Step agreement on the ring's phase

- **`model_agreement` could not judge the model** (design review, findings 33 and 49). Its time constants were fitted to eight integrator codes, each a whole count (about a code) apart, with a free final value. On the model alone that figure spread by ±12 to 23% over start phase, and the model's 16 phases ran on the unscaled fit while the transistor ring sat up to 0.3% off its law. The transistor figure was one draw from that spread, and at ss it fell out of the 20% limit (22.1% in CI at 272d26a).
- **We now take each response as the ring's own phase at the sample edges,** in code units: the start code less the integrator's gain times the phase's departure from the target's (`loop.phase_codes`). This is the sum the integrator holds, without the count's quantisation. The model's phase is exact, and the transistors' comes from the rises of `ring_clk` and the Johnson probes, which the bench already read. The model runs from its 16 start phases with every frequency scaled to the transistor ring's before the first window, and `step_agreement_pct` compares the transistors' time constant with the mean of the 16.
- **On the `loop` waveforms of this tree** (bench runs at tt, ss and ff on 6343d02, schematic against model) the phase comparison over eight windows reads +0.47, +4.63 and -2.44%, with a standard deviation over start phase of 1.29, 1.34 and 1.79%. The design review's reading of CI's waveforms gave 0.5, 4.6 and 2.9%; the ff run here is not CI's, and its scale differs slightly. The unscaled model reads +1.48, +6.56 and -0.35%, so the scale matters most at ss, where the ring sits 0.29% off its law.
- **Six windows judge better than eight.** Over the first six windows of the same runs the comparison reads +0.65, +0.98 and -3.37%, with a spread of 2.57, 2.72 and 2.38%. On the scaled corner fits one reference cycle more of latency moves the model's mean by -20.4, -13.0 and -9.6% and a DAC pole twice as slow by -11.8, -14.6 and -8.7%, 3.7 to 7.9 standard deviations, against 2.4 to 8.8 over eight windows (the latency at ff read only -4.3%). The later windows add little, since the response's tail is mostly the settled code, so the bench runs six windows on transistors and sends the three edges that only carry the last count out of the logic's pipeline at 2 GHz: the transistor run is 107 ns instead of 150 ns (327.8 against 430.9 CPU-seconds at tt). Over four windows the spread grew to 7.0 to 7.6%, over a third of the limit.
- **The spread is sensitive to the start's offset.** With the fits unscaled, so that the model's ring starts 0.1 to 0.3% off the transistors', the spread over eight windows was 2.9, 4.8 and 3.1%. The scale removes that, which is why the model's figure is taken on the scaled fit.
- **The phase itself is a row.** With the model started from the transistor ring's own phase and Johnson state, its phase drifts from the ring's by 0.404, 0.138 and 0.381 cycle over six windows (0.412, 0.223 and 0.430 over eight), against `agreement_phase`'s 0.5 cycle. At tt the model lags by about 0.07 cycle a window while fine falls from 43 to 35. The corner fit read at band 27 runs 0.02 to 0.16% slow against the bench's own settled reads there (codes 0, 32, 42 to 44 and 63), which explains about a third of that lag. `agreement_windows` stays unmet (4 at tt over six windows): a slipped count moves a code by a count, and from there the two loops run apart (finding 50).
- **Five windows, and the scale over the first window.** In CI's run at 8eea767 `agreement_phase` read 0.614 cycle at tt over six windows (0.142 at ss, 0.336 at ff). The transistor ring was still speeding up by about 0.05% when the scale was read, from 2 ns to the first sample, and the model's phase then lagged by 0.1 to 0.16 cycle a window while fine fell from 43 to 27. A DAC step at band 27 on transistors gave the same time constant as the fit's at band 16 (5.89 ns at tt), and the ring's frequency followed `v_fine` within 2% of the step, so neither the DAC's load nor a slow pole behind it explains the lag; the law's fine curve at band 27 runs 0.02 to 0.16% slow against the bench's own settled reads there. The codes hold until the first window closes, so the scale is now read over the first window's samples, and the bench runs five windows: on that run's waveforms the phase difference reads 0.368, 0.194 and 0.267 cycle and the spread over start phase 4.15, 4.68 and 2.71%. Over five windows one reference cycle more of latency moves the model's mean by -28, -18 and -14% and a DAC pole twice as slow by -16, -20 and -12% on the scaled fits of the loop bench runs at 6343d02, four to seven standard deviations.

## The model bench's CPU

- **The `model` bench took 439, 528 and 454 CPU-seconds at tt, ss and ff in CI** (at 272d26a), and the DAC fault's rerun at tt 527, while the `loop` bench makes the same fit without the jitter term at every corner. We timed each part of a bench run at tt on the tree before this change (486 CPU-seconds on a machine shared with other jobs, schematic fits, model loop):

  | Part at tt | CPU-seconds | Newton iterations |
  |---|---|---|
  | ring reads: the settled anchor and 20 short runs | 157.2 | 107,520 |
  | held-out reads, six short runs | 40.7 | 24,418 |
  | supply: a read at 4 GHz and two droop runs | 18.5 | 12,193 |
  | counting run and six sampler sweep runs | 85.8 | 64,756 |
  | DAC DC run, settled read and 40 ns loaded step | 52.5 | 38,639 |
  | jitter term: settled read, kicks, gains and `.noise` | 70.5 | 40,451 |
  | 2064 cold starts over 129 targets and 16 phases | 42.1 | |
  | bandwidths | 9.2 | |
  | supply excursions | 5.8 | |
  | relocks and the rest | 3.6 | |

- **Short ring reads ran longer than their reads.** A hop to a faster band ran for the donor's period, because the development fit's frequency ratio set only its step, so the read at band 31, code 63 ran 3.4 times as long as its cycles took (tt). Each read also counted six cycles after a dropped one, with a 15% margin and a tail cycle. A read now counts four cycles, its run is sized from the donor's frequency times that ratio at the same step as before, and it stops one cycle after its last with no further margin. The ratio was within -6% and +12% of the runs' at every corner. A run that still ends early runs again 1.5 times longer, which the DAC fault's read at band 31, code 63 did once.
- **Four cycles read as well as six.** On the same runs cut short, four cycles read within 0.011%, 0.008% and 0.026% of six at tt, ss and ff (0.004%, 0.002% and 0.009% rms). At ff the period alternates by 0.15% from one cycle to the next, which an even count cancels, and three cycles moved a read by up to 0.035%.
- **The DAC step ran 40 ns**, about seven of its time constants at tt. Cut to 25 ns on the same runs, it reads the time constant 0.30%, 0.55% and 0.15% longer at tt, ss and ff, still with one pole. At 18 ns the fit took a second pole at tt and ss. Its settled read now starts from the nearest fit read at band 16, as the DAC bench's does, instead of a kick from rest.
- **The sweep and droop runs ran past their reads.** A sweep run stopped three ring cycles (833 ps) after its last reference edge, while the sample is read 300 ps after `ref_clk` rises, 37 ps after its source at tt. It now stops 500 ps after the source. The droop runs took 1.5 times the hop margin for a ring 8 to 10% slower and now take 1.15 times.
- **The loop model drew each jitter normal in a call of its own** and moved its DAC with two calls a substep. It now draws blocks of 4096 standard normals and moves the DAC over a reference cycle in one call. Every record is the same bit for bit (a digest over 30 cold starts, the relocks, the bandwidths and 16 excursions on the tt fit), and the cold starts take 37% less CPU.
- **The jitter term's settled read failed at ff.** `benches/model.py --corner ff` with this tree's own netlist stopped with "Transient op failed, timestep too small" in the kick from rest at band 21, code 44, on KLU and on the default solver, while the same deck passed on the sign-off command's netlist. The read now starts from a short read walked to its codes along band 16 on a copy of the fit's reads, so no kick from rest runs there and neither the fit nor the held-out reads see the walk.

  | `model` bench (schematic fits, model loop) | tt | ss | ff |
  |---|---|---|---|
  | CPU-seconds before | 510.8 | 703.8 | 442.3 |
  | CPU-seconds after | 377.8 | 410.8 | 373.4 |
  | Newton iterations of the block runs, before and after | 283,541 and 213,593 | 359,173 and 253,975 | 295,569 and 242,960 |
  | the same for the `loop` bench's fit (no held-out reads, no jitter term) | 214,332 and 160,433 | 279,225 and 195,832 | 236,365 and 190,576 |

  Every run is `signoff sim` on this machine with other jobs on it, except ss before, a bench run with a timer on each part on a more loaded machine. At tt the two trees ran side by side once (510.8 and 395.4 CPU-seconds), and the after column is a second run of this tree. CPU-seconds scatter by a quarter with the load, the iterations do not. The counting runs are now the largest part, 43% of the iterations at ff, where seven sweep runs were needed. On a patched copy of this tree the DAC fault reads `cold_start_tt` 4000 ns with `cal_fail` and `ring_law_residual` 0.3048%, in 364 CPU-seconds (`benches/model.py --corner tt`).

  | Figure | tt before | tt after | ss before | ss after | ff before | ff after |
  |---|---|---|---|---|---|---|
  | `ring_law_residual_pct` | 0.0987 | 0.0982 | 0.1808 | 0.1765 | 0.1807 | 0.1043 |
  | `cold_start_ns` | 1256 | 1192 | 1320 | 1320 | 1320 | 1256 |
  | `relock_ns` | 20 | 20 | 24 | 20 | 12 | 12 |
  | `freq_error_pct` | 0.1253 | 0.1350 | 0.1874 | 0.1857 | 0.0837 | 0.1013 |
  | `bw_short_mhz` | 2.673 | 2.694 | 3.159 | 3.143 | 2.575 | 2.578 |
  | `bw_long_mhz` | 0.522 | 0.526 | 0.590 | 0.587 | 0.532 | 0.531 |
  | `excursion_overshoot_pct` | 0.1675 | 0.1661 | 0.3368 | 0.3348 | 0.3005 | 0.2488 |
  | `excursion_recovery_ns` | 0 | 0 | 0 | 0 | 0 | 0 |
  | `excursion_fast_time_ns` | 100 | 100 | 100 | 100 | 88 | 92 |
  | `period_spread_rms_ps` | 0.5306 | 0.4987 | 0.6071 | 0.5965 | 0.5502 | 0.5331 |
  | `supply_ps_per_mv` | 0.7108 | 0.7115 | 0.6353 | 0.6348 | 0.6217 | 0.6207 |
  | `jitter_ps` (estimate) | 0.0977 | 0.0976 | 0.1258 | 0.1259 | 0.0677 | 0.0674 |

- **The worst-case figures move as much with a change of 0.01% in the fit.** The fit's parameters moved by up to 0.14% in the band periods, 0.13% in the fine shortening and the supply points and 0.34% in the DAC load at tt. The fits before the change scaled by 1 + 1e-4 and 1 - 1e-4 (`Fit.scaled`, `benches/model.py --fit`) read `cold_start_ns` 1256 and 1192, `freq_error_pct` 0.1300 and 0.1135, `bw_short_mhz` 2.606 and 2.583 and `excursion_overshoot_pct` 0.1775 and 0.1575 at tt, and 1256 and 1192, 0.0938 and 0.0824, 2.577 and 2.599 and 0.3147 and 0.3028 at ff. The overshoot of the short excursions at N16 = 256 is the locked code dither's highest cycle above target, so it follows where the two dithered codes fall against the target. At ff the locked case read -0.014% before and +0.249% after, and the case within a relock 0.300% and 0.241%. Every row is met at the three corners.
- **The held-out residual rests on reads of 0.01%.** Refitted with 0.01% rms of seeded noise on each fit read (20 draws on the runs before this change), the law's worst held-out residual spreads from 0.064 to 0.183% at tt and from 0.087 to 0.343% at ff. At ff the reads themselves scatter about that much, since pairs of cycles spread by 0.03% rms, and a four-cycle read adds about 0.009% rms to a six-cycle one. The residual at ff moved from 0.181 to 0.104% with this change. The law's conditioning is not changed here.

## Band trials of the ring search

- **The ring search spent most of its time on band trials.** `ring.search` finds codes for the `droop`, `droop_fallback`, `dac`, `power` and `loop` benches by the logic's rule: five trials at fine 32, then codes 0 and 63 of the chosen band and secant steps. Each trial was a settled read (a shaping run of two or three cycles, then a centred hop of eight), and at tt the searches for 2.0 and 4.0 GHz took 123 of the `droop` bench's 151 seconds of ngspice time (`signoff sim ... droop --corner tt` on this tree).
- **A trial now reads the shaping run alone** where that read lies more than 1.5% from the target, and a settled read started from it decides the rest. Only the final band's codes and such near trials take settled reads, each started from the nearest read or trial. Against the settled reads of the same run the shaping run reads 0.02 to 0.13% slow after a step of one or two bands and up to 0.51% after eight (band 16 to 24, tt). A first cut that let every short read decide moved the 4.0 GHz search of `droop` at tt from band 27, fine 52.79 to band 28, fine 31.32 (the trial at band 28 read 3.9956 GHz against a settled 4.0111 GHz), and `dac_ripple_lsb` at those codes read 0.855 against 0.566 LSB. With the margin the searches at tt land where they did before (band 16, fine 48.24 and band 27, fine 52.79 in `droop`, stretches 11.053 and 10.597%), and the `droop` bench at tt took 138 CPU-seconds against 200 (`signoff sim` on a machine shared with other jobs, so the figures scatter by about a fifth).

## Tuning reads at every band's own step

- **The `tuning` benches spent most of their time on the low bands.** Each read is one ring cycle at 60 steps a cycle, but the ring deck caps the step at 5 ps, so a read at band 0 took about 180 steps a cycle at tt and 270 at ss. The chained reads now take 60 steps a cycle at every band, as the high bands already did; the range ends are still read again at 120 steps a cycle. At ss (`signoff sim ... tuning --corner ss` on this tree against the CI run at 8eea767) `band_overlap` read 43.12% at bands 6/7 against 43.09% at bands 0/1, `fine_gain_ratio` 1.209 against 1.225 (the low bands' segment slopes moved by up to 1.3%, and the worst band moved to band 30), `freq_min` and `freq_max` the same to the last digit, and the bench took 176 against 358 CPU-seconds. `tuning_wire2` and `tuning_mc` read through the same chains.
- **Without the cap one mismatch read stopped the `tuning_mc` bench** (CI run at 56a3cf2): seed 202's read at band 0, code 63 ended in ngspice with "Timestep too small", so the two mismatch rows had no value. A read that stops so now runs again under the 5 ps cap; in the CI run at 346e257 that one read took the retry and the bench read 59.05% and 1.334 over its five seeds in 306 CPU-seconds. A read that fails for any other reason still stops the bench.

## Flow and its fault within 25 CPU-minutes

- **The flow and its fault took about 2,600 CPU-seconds together** (design review, finding 59). CI measured 1,471 CPU-seconds for the `flow` bench and about 1,150 for the fault, which reran the whole flow, and on this machine the bench took 1,294 CPU-seconds on two cores, 997 of them in detailed routing. The router's first two passes each walk the whole die (300 to 400 CPU-seconds each), so we tried layouts that leave it less to do. Every attempt below starts from the same synthesis, and all but the top-layer and utilisation attempts from the same floorplan (seed 42, two cores under `taskset`, CPU as user plus system time, layout figures):

  | Attempt | Violations after the first pass | Detailed route (CPU-s) | Placement through fill cells (CPU-s) |
  |---|---|---|---|
  | One site of padding, the tree before | 1,304 | 997, and 1,025 rerun from its global route | 1,138 |
  | One site, placement density 0.50 | 1,477 | 913 | 1,082 |
  | Two sites | 1,209 | 848, and 805 and 859 on two more routes of the same placement | 992 |
  | Two sites, top routing layer M5 | 1,287 | 903 | 1,051 |
  | Three sites | 1,166 | 766, and 836 on a second run that routed alike | 891 |
  | Three sites, no routability mode in global placement | 1,166 | the same placement and route | |
  | Three sites, M2 adjustment 0.8 | 1,102 | 780 | |
  | Three sites, vias in pins on M1 only | 1,102 | 1,150, with a last pass of 295 on 3 violations | |
  | Three sites, 36% utilisation | 1,207 | 4 violations still left after six passes, where we stopped it | |
  | Four sites | | the clock-tree step's detailed placement fails (DPL-0036) | |

- **Three sites of padding are kept.** The padded cells fill the core at 0.76, so the placer spreads them evenly whatever `PLACE_DENSITY` asks for. The top layer and the M2 adjustment gave nothing beyond the spread between runs, vias in pins on M1 alone left a few violations that took a costly last pass, and a larger core gave the router more to walk in every pass. `MAX_ROUTING_LAYER` takes effect only from the floorplan on, since the floorplan step stores the routing layers in the database.
- **Two routes of one global route can differ.** The same placement with two sites gave 1,209 and 1,247 violations after the first pass, and two identical routes with three sites took 766 and 836 CPU-seconds an hour apart, so differences under about 10% between attempts are not resolved.
- **The fault now reruns the flow only through the clock tree.** `benches/flow.py --stage cts` runs the same configuration and constraints, from its own ring and sampler runs, through the clock tree and its hold repair, and times the placed design at each corner alone on the placement's parasitic estimate. Our row `cts_hold_slack_slow` binds its slow hold slack at 0, and `fault_flow_crossing_hold` fails that row; the full flow keeps every row of its own. Without the patch the placed design reads +61.1 ps of hold at the slow corner and +31.5 ps at the fast one. With the patch it reads -9.2 and -9.5 ps, at the `a_sample` flops: `ref_clk` reaches them 124.3 ps late at the slow corner against a data arrival of 130.2 ps and 15.2 ps of hold, and the hold repair adds no buffer there (7,443 cells either way). On the routed layout of the earlier tree the same fault read -58.5 ps, so the placed design shows the miss with less to spare.
- **Result** (`signoff sim` of `flow` and `flow_cts` at tt on this tree, held to two cores; layout figures). Every row of the flow is met: no route violation, setup +0.0156 and +0.1085 ns, hold +0.0371 and +0.0245 ns, phase-rule margin 128.0 and 86.9 ps at the slow and fast corners, 7,454 cells in 897.5 um^2. Detailed routing took 787 CPU-seconds and the bench 1,097.5, against 1,294 before. The spread placement costs timing: 30.6 mm of detailed route against 27.7, setup slack at the slow corner +15.6 against +32.4 ps, the counters' latest output at the sampling flops 146.3 against 131.2 ps at the slow corner, and the fast margin 86.9 against 93.2 ps. The `flow_cts` bench took 194.8 CPU-seconds and 203.1 on a patched copy, so the flow and its fault now take about 1,300 CPU-seconds together, against 1,500 allowed. CI also runs `flow_cts` once without the patch for its row, which brings the three runs to about 1,495 CPU-seconds.
- **The ring and sampler runs cost 48 CPU-seconds in each bench** (a settled read at band 31, code 63 and the counting run at ss and ff; the ring's 4 ns start from rest takes 7 to 8 s a corner and the counting run 10 to 13 s). They are shared read code and stay as they are.
- **`flow/timing.json` and `doc/flow_routed.png` came from the earlier layout at first.** The new layout's `div_clk` delay is 188.1 ps at the slow corner and 88.3 ps at the fast one, against 174.8 and 83.0 ps in the file the model reads. `make flow` would write the new figures, but the model's benches have not been run on them, so both files are left as they were.
- **`make flow` then rewrote both files on this tree** (seed 42, eight threads): the same rows and `div_clk` delays (188.1 and 88.3 ps), in 1,702 CPU-seconds against 1,097.5 for the same bench held to two cores. The detailed router's threads cost that much more CPU, so the bench now takes at most two threads of the cores that nproc counts. The committed typical table of the logic bench was not regenerated and keeps the earlier 174.8 ps.

## The sampler's decision sweep in the model bench

- **The `model` bench no longer runs the sampler's decision sweep** (six or seven counting runs, about 85 CPU-seconds a corner, and again in the DAC fault's rerun). The sweep places reference edges across the prescaler's line changes to find when the sampler decides for each state, which the `loop` bench needs to follow one transistor run edge by edge. The `model` bench's figures are worst cases over start phases, and without the decisions (the sampler then takes a state whose line changes before the reference edge) the same fit at tt (CI run at 8eea767) gave `freq_error` 0.1283 against 0.1350%, `bw_short` 2.691 against 2.694 MHz, `bw_long` 0.527 against 0.526 MHz, and the same cold start (1192 ns), relock (20 ns) and excursion figures (`benches/model.py --fit` on the fit with and without its decisions). The line delays into each state are still measured.

## The loop with its supply

Each note below is from `benches/model.py --fit` on the model bench's fits at tt, ss and ff of the CI run at 20d61c8 (model), run on the tree of the moment, unless it names the logic bench.

- **Acquisition on the short loop ran the ring above +0.5% at N = 8.** The first build of the relock acquired on the short loop, as the plan's first reading put it. One count of a 4-cycle window at N = 8 is 3.1% of the ring's frequency, and the short loop's step for it moved the fine code by 2.8 codes at band 16, which put the ring 0.52% above target for a few cycles after a relock to an exact point (ride mode, 50 ns excursion 20 ns after a go at N16 = 128, typical table). The short loop is now left to a calibration from cold, with the gate closed until it hands over, and every acquisition runs on the long window.
- **A single boosted window integrated part of an excursion.** The next build took a step of two thirds of the error on any long window between 1/64 and 1/16 during an acquisition. A 35 mV, 50 ns droop that covered part of such a window read as 2.5% slow and was stepped, and the ring then ran 2.4% above target after the droop ended (typical table). The step now waits for three windows in a row within a count of each other, which no excursion of 64 ns or less can give, and takes their mean.
- **Two thirds, then seven eighths, of the mean left relocks slow.** The step is taken on the gain word's mean slope, and the local slope at the codes of a stored point ran from 0.87 (ss, band 26, codes 51 to 60) to 1.2 (ff, band 21) times that mean. At 7/8 a relock to a point stored 10 mV away landed 0.65% short at ss and the long loop took it to 456 ns; at the full mean one at ff landed 0.56% over and took 400 ns with the gate opened over it. At 15/16 the worst of the sixteen relocks takes 336 ns, and the gate now waits until the acquisition's steps are over before it counts a window at or below target.
- **An early carry rule carried the band in lock on dither.** A rule that carried instead of locking at a fine rail with the four-window error pushing outward also ran in lock, where a code dithering at 63 reads windows either side of target. At ss it carried at N16 = 160 with the ring 0.05% off, and relocks there took 1,216 ns. The rule now runs only before lock; in lock only the integrator's own push carries.
- **A carry right after lock spoiled the error after lock.** Without that rule a calibration at ss, N16 = 135, locked at fine 63 with the ring 0.19% slow, then pushed and carried; the carry's dip took the mean error over the microsecond after lock to -0.63% against the 0.3% row. Lock is not earned at a rail with the error pushing outward, and the loop carries first (1,280 ns to lock there).
- **Steps of N larger than a few percent missed the cold-start bound.** A plain step of the long loop settles with a time constant of about 384 ns, so 200 to 175, 240 to 212 and 256 to 230 locked in 411 to 523 reference cycles (logic bench, `target_steps`, typical table), and even 16 sixteenths (256 to 240) took 417 on the CI fits. A step of N/32 or more now jumps three quarters of the estimated code change and acquires the rest: 21 steps of 4 to 28 sixteenths from three start phases each locked within 353 cycles on the tt, ss and ff fits, and the logic bench's steps within 322. The model bench's long-window bandwidth runs step by less than N/32, so they still measure the plain loop (0.634 to 0.656 MHz against 0.527 to 0.590 MHz with the larger steps, CI run at 4a131c4).
- **The new logic missed setup by 1.5 ns.** With the acquisition's step (a three-window sum times 15/16 into the multiplier) and the carry's landing (a table times N16 into the multiplier) behind the window's own count, the flow's repair stalled at -1.497 ns of slack at the slow corner, with 1,150 um^2 of cells after synthesis against 898 before (the tree at 428ed8f). Both steps now take their operands from registers on the edge after their window, which costs one reference cycle a step, and the carry forms its landing word on the integrator's own multiplier in two edges (the gain times the step, then times 3 N16 / 8). The flow then met setup with +12 ps at the slow corner (the tree at 724e193).
- **The larger logic doubled the flow's CPU.** The sequencer grew from 5,800 to 9,500 generic gates (Yosys `synth` with ABC on simple gates), and the routed design from 7,454 to 10,493 cells; the flow took 2,062 CPU-seconds, 1,642 of them in detailed routing, against 952. The acquisition's agreement and sum on ten bits of each window, the landing step on the clamped error and one rounding adder for every integrator shift took 900 generic gates off (8,846). Two sites of cell padding routed the same logic in 1,375 CPU-seconds against 1,642 with three; a core of 48% failed detailed placement. Layout figures from `signoff sim` of `flow` on the trees at 07073d3 (the first repair, 2,101 CPU-seconds) and 724e193 (both paddings and the 48% core).
- **The CI run at 75932e6 took 160.5 CPU-minutes**, just over the budget of 160, and its flow 1,725 CPU-seconds, 1,398 of them in detailed routing. Four floorplans were routed from the same tree one beside another (`benches/flow.py`, two threads each, with other jobs on the machine), against 1,741 CPU-seconds for the unchanged configuration in the same batch: a 34% core 1,427, a 30% core 1,433, the global router's M2 at 0.7 and M3 at 0.4 on the 40% core 1,533, and both together 1,393. The 34% core alone is kept. It meets every flow row with the same margins (setup +0.0285 ns slow, hold +0.0286 ns fast, phase-rule margin 90.9 ps fast), and its router starts from 1,534 violations against 1,682. The CI run at 4a131c4 then took 1,470 CPU-seconds of flow and 151.7 CPU-minutes in all.
- **The boosted products overflowed.** `product * 5` and `product * 15` were formed in the multiplier's 23 bits, so a carry's landing window with the ring 12% slow and a gain word of 578 read as a push the other way and the band bounced between two neighbours (logic bench, `command_stress`). The products are now formed from registered operands that are scaled before the multiplier.
- **A drift of 35 mV below the ss corner leaves the ring's range.** The ss corner already runs at 0.665 V, the bottom of the supply's tolerance, and 35 mV below it the top band reaches 3.94 GHz, so the drift at N = 16 ends at band 31, fine 63, with `lol` raised for band end. The `drift_error` row binds the drifts that end within 0.665 to 0.735 V (both signs at tt, up at ss, down at ff) and prints the others.

## Relock to points stored at another supply

Each note below is from `benches/model.py --fit` on fits that `benches/model.py --corner tt|ss|ff --table` wrote from the block runs on the tree at 0e34dcf (model), run on the tree of the moment, unless it names the logic bench. The case is the `model` bench's relock to points stored at N16 = 128, 160, 213 and 256 with `vtile` off nominal, at offsets of 2 to 35 mV either way and at the offset that leaves the ring 16% slow at 4 GHz.

- **Errors under 1/64 were left to the long loop, and errors near 1/64 stalled.** The acquisition stepped only on three windows off by more than 1/64 of target, and the first window within it ended the acquisition. A point stored 3.5 to 7 mV away (1 to 2% off) was then left to the long loop, whose 0.6 MHz took 400 to 700 ns to bring it within 0.5%, and at 7 mV windows either side of 1/64 (125 and 126 against 128) neither stepped nor ended it, so the ring stayed 2% slow for 2.1 us. The acquisition now steps on any three agreeing windows whose sum is beyond a count and ends on three that sum within one (or a third window within 1/64 when they disagree). Offsets of 2 to 10 mV relock within 268, 356 and 364 ns at tt, ss and ff.
- **Windows either side of zero never agreed.** The agreement took ten bits of each error zero-extended, so an error of 0 and one of -16 read 1,008 apart. Under the old rule every agreeing window lay beyond 1/64 on one side, and nothing showed it. The bits are sign-extended now.
- **A large step left a fifth of its error.** The step is 15/16 of the error on the gain word's mean slope, and the local slope runs from 0.77 to 1.25 of that mean, so a 5% error at ff landed 0.56% high and waited three more windows. After a step, one window beyond a count now steps on its own, and the first window after a three-window step steps by half at one count. A first version took a full step on any window of one count after a step, and a window reading one count with the ring 0.08% off moved it 0.6% the other way, back and forth, for 1.2 us (ff, +2 mV). A step over two counts waits 8 reference cycles for the DAC, and a smaller one 2.
- **The new end of an acquisition slowed the cold start past its bound.** A carry in a calibration's long loop also runs an acquisition, and three windows to end it took the cold start at ss, N16 = 135 to 1,560 ns. A carry of a calibration from cold keeps the old end (its first window within 1/64) and steps only beyond 1/64, and the cold start reads 1,476 ns again.
- **Wide windows stalled at 1/16.** At tt, +20 mV, N16 = 160 the ring sat 5.9% slow, and windows of -144 and -160 sixteenths alternated against a threshold of 160: each wide one started a ride and two within ended it, so the point never settled. A wide window now starts a ride only after the acquisition's first two, and not when it agrees with the two before and their mean is under 1/16; from 3/32 it rides at once. A ride from an acquisition that outlasts the hold is acquired by the same steps instead of being followed by the long loop, so points 25 to 35 mV away settle in 1.7 to 2.3 us where some never did.
- **A carry straight from a step landed 18% above target (attempt).** A step whose three quarters passed the top of the fine range carried at once, with half its excess added to the landing. It brought a point 15 mV away at ff from 700 to 388 ns, but in the logic bench's `command_stress` a gain word that was not the band's (a preset) predicted a carry the ring did not need, and it landed 17.85% above target with the gate open. A carry still waits for a window at the rail, which shows the ring below target there.
- **The wide sum overflowed.** With wide windows in the sum, 15 times a sum of up to 3,069 sixteenths overflowed the 16-bit product and reversed a step (logic bench, `command_stress`). The product has 17 bits.
- **Points 20 mV or more away are not relocked within 400 ns.** After a go their windows are off by 1/16 of target or more, the same counts as a 35 mV excursion that starts 20 ns after the go, which `excursion_overshoot` binds within a relock for up to 1 us. Acquiring such an error within 400 ns would put the ring 9 to 10% fast when that excursion ends, so the ride is kept. Telling the two apart needs a measure from before the go (the present lock against the codes stored at its own N, say), which the logic does not keep. A point 15 mV away near the top of its band (ss and ff, N16 = 256 to 128) needs a carry, whose window at the rail, fine-first move and landing take it to 572 and 576 ns. `relock_offset_sweep` stands on the pending list with these figures after the three attempts above (any error beyond a count, the carry straight from a step, the wide agreement and the acquisition after the hold).
- **The flow timed out in CI on a slow host.** The first `.ci/run` of this logic (a clean clone at 87b45f2) stopped the flow after its 30-minute time-out in detailed routing and the clock-tree flow after its 10, and the flow fault then had no row to fail. Every bench of that run took 2.2 to 3.1 times its CPU of the CI run at 4a131c4 with the same circuits, and the flow of the logic before the change took 3,391 CPU-seconds on that host against 2,899 for the new logic, so the host set the time. The time-outs are 75 and 30 minutes, and the next run (65a773b) ended SIGNOFF OPEN in 73 minutes.

## Relock at `clk_out`, from every stored point and at four start phases

Each note below is from the `model` bench's relocks on the tree of the moment, with the committed typical table at tt and, at ss and ff, the tables that `benches/model.py --corner ss|ff --table` wrote from the block runs at 618159f (model). The case is `supply.offset_phases`: points stored with `vtile` 0, 2, 3.5, 5, 7 and 10 mV above and below nominal, reached by a go from a cold start at the far end of N and between every ordered pair of them, at ring start phases 0, 0.25, 0.5 and 0.75 cycle, 704 gos a corner, timed at `clk_out` (the later of the gate's last opening and every later reference cycle within ±0.5%). The logic bench and the rest of the `model` bench were run on each version kept.

- **The gate stayed shut long after the ring had settled.** It opened on two long windows in a row at or below target with no acquisition step on them, or at lock. After a go up every step of the acquisition (three windows, the step, an 8-cycle wait) came before those two windows, and a ring 0.23% fast at N16 = 256 reads 256 and 257 in turn, so the gate waited for lock. On the logic of 618159f these gos ran `clk_out` within ±0.5% after 892, 1,084 and 1,000 ns at tt, ss and ff, and in the logic bench's `modes` case a go across modes did not open the gate within the 100 reference cycles the bench watches. The gate now opens on a window that shows the ring at most 0.5% above target: the error of one to four windows in a row at the same codes within 0.08 k N16 - 20 sixteenths, since the counts of windows in a row add up to the ring's cycles within a count and a quarter (the sampler's per-state decisions span 0.19 cycle at ss). A step down of at most a count keeps the run, since its DAC tail reads high, and the gate may open on a window that takes a step up of at most a count.
- **Three windows seldom agreed within a count at N = 8 to 10.** With the ring 1.56% slow the windows read 126, 127, 125, 127 and 126 against 128 (tt, +5 mV, phase 0.5), so no step came and the long loop took 756 ns. A window's count moves by up to a count either way with the sampler's decisions, so windows now agree within two counts, and two that agree with a mean of at most 1/32 step on their sum. A 35 mV droop of 50 ns reads 3.5% over any two windows it falls in, so it still cannot pass for a lasting error; 5/128 gave the same times and would have let it.
- **A pair step of a count at N16 = 256 never locked.** Pair sums beyond one count stepped between codes 52 and 54 of band 27, 0.33% either side of target, for the whole watch (tt, +2 mV, phase 0.5). Sums of two or three windows within 0.29% a window either way now take no step, and three of them end the acquisition.
- **The ring landed just above target, where the gate could not open, or just below the bound, where the dead zone kept it.** The step moved the fine word with its fraction, though the windows measured the truncated code, so it landed up to a code off; at N16 = 213 a ring 0.1 to 0.3% fast needs three or four windows to show it under the gate's bound. The step now starts from the middle of the present code, and while the gate waits it aims 1/512 low, takes 16/16 of the error down and 14/16 up, and the dead zone's top is the gate's bound. Starting from the code's bottom put many landings 0.55 to 0.6% low, outside ±0.5% but inside the dead zone.
- **A single window's step overshot.** One window beyond a count stepped its whole error, and a window reading -2 with the ring 0.37% slow (ss, +10 mV, N16 = 213) moved it 0.6% the other way. A single window after a step now takes half its error; a pair of one count each taking half left rings at band 31 stuck within one code.
- **The first window waited for a full-scale DAC step.** A relock loaded its codes and waited 8 reference cycles. It waits 4 now, two time constants of the DAC at ss mid-code, which leaves under 0.1% in the first window, and `relock` reads 32 ns from 48.
- **Attempts.** The first version (two-window steps, agreement within two counts, the gate on window sums) gave a worst relock at `clk_out` of 552 to 680 ns at tt as it grew. The second (steps from the code's bottom, the aim, the dead zones) gave 472, 548 and 420 ns at tt, ss and ff, with 8, 41 and 7 of the 704 gos over 400 ns. The third (steps from the code's middle, 16/16 down and 14/16 up, half single steps, the 4-cycle relock wait, small steps down keeping the gate's run) gives 396, 600 and 384 ns, with no go over 400 ns at tt and ff and three at ss.
- **A hold could run on for good.** A ride outlasted the hold only on its 20th window exactly, so a lone window within threshold there let it run on. In the first CI run of this logic (bdd0316) a point stored 20 mV below nominal, reached by a go down to N16 = 160 at tt, rode with the ring 6.15% fast and the gate open past the 2.4 us watch, since its windows read +10 and now and then +9 counts against a wide threshold of 10, and one of them fell on the 20th; `gate_overshoot` counted a cycle at the next `TARGET` write, whose bound is 160's. The 4-cycle relock wait moved the windows onto that case; the rule was the same before. The hold now outlasts on the first window beyond from the 20th, and that go settles in 1.78 us (1.73 us on the logic before).
- **Three gos at ss still miss.** Two go to N16 = 128 stored 10 mV above nominal near the top of band 23: the pair step puts the fine code at its rail, a window there shows the ring still 2.3% slow, and the carry's fine-first move, landing window and landing step take them to 532 and 600 ns. The third goes from 160 to 213 stored 10 mV below: a pair reading one count each lands 0.62% low, and the three windows that show it take 476 ns. `relock_phases` and `relock_clk_out` stand on the pending list at ss with 600 ns after the three attempts above.

## Relock to a point near the end of its fine range

Each note below is from the `model` bench's `supply.point_relocks` on the tree of the moment, with the committed typical table at tt and, at ss and ff, the tables that `benches/model.py --corner ss|ff --table` wrote from the block runs at 8c0b64e (model): a point calibrated and stored at every N16 from 128 to 256 with `vtile` 2, 3.5, 5, 7 and 10 mV off nominal in each direction whose store supply lies within 0.665 to 0.735 V (both at tt, above at ss, below at ff), reached by a go from a cold start at the far end of N at nominal supply, at ring start phases 0 and 0.5 (the bench now runs phase 0 alone at tt, where both directions are within the tolerance), each go watched 1 us and then until lock, timed at `clk_out` (`relock_points`). The logic bench and the rest of the `model` bench were run on each version kept.

- **A relock that never locked stopped `clk_out`.** The band search keeps the highest band whose code 32 is at or below target, and at ss the top of a band can lie below the next band's code 32, so a point can be stored at fine 63.20 (N16 = 161, ss, 2 mV above nominal). At nominal supply the ring at code 63 is 0.55% slow. An acquisition carried from a rail only on a window beyond a count, and one count is 0.62% at N16 = 161, so its steps went on against the rail, no sum settled in the dead zone, and after 768 reference cycles (3.08 us) `cal_fail` rose and closed the gate. On the logic of 8c0b64e 46, 129 and 7 of the 2,580, 1,290 and 1,290 gos at tt, ss and ff missed 400 ns, and 8 and 14 of them at tt and ss never locked. An acquisition step outward from the code at a fine rail now carries, outside an excursion that was followed.
- **A ring locked at a rail carried much later.** A relock that reached code 63 within the dead zone, 0.06% slow, earned lock, and the integrator's fraction crept to the rail and pushed: the carry's fine-first move and landing took the ring 13% slow 1.9 us after the go (ss, 7 mV above, N16 = 219). In lock a push past a rail now carries only once the lock span with its window pushes outward beyond 3/4 of the hold threshold (0.29% of the span). At the hold threshold itself a ring 0.19% slow at N16 = 135 stays, but a +35 mV drift over 20 us at N16 = 128 in the logic bench held lock over a span 0.33% off and carried from 0.59% above target, so 3/4 stays.
- **Lock earned at a rail let a cold start lock off target.** Letting lock stand at a rail with the error pushing outward, the first form of the rail fix, locked the cold start at N16 = 135 at ss at the top of band 24, where its target lies beyond the rail, and `freq_error` read 0.53% there. Lock is again not earned at a rail pushing outward; only the carry out of lock waits for the rail margin.
- **A carry from the rail's own code during an excursion ran the ring fast.** The first form carried on any step outward at a rail, also while the loop followed an outlasted 2 us droop within a relock, and when the droop ended the ring stayed above +0.5% for 280 ns at ss (N16 = 256, `excursion_fast_time`, bound 200). It now carries only outside an excursion that was followed and on windows under 1/16 of target, and that case reads 96 ns (the row 116 ns at ss).
- **The carry came a step late.** The first pair step from code 54 to 58 leaves the ring still 0.6 to 2% slow, since the fine curve flattens toward its top at ss, and the carry followed two windows later. A relock's step of 1% or more (T/2 on three windows) that an eighth more would take past a rail now carries on its own edge. A quarter more, or any step that ends at code 63, carried points that code 63 reaches (`relock_offset_small` read 520 ns at ss, N16 = 160, 2 mV above).
- **The window after a carry's landing read the DAC's tail.** The landing step from code 20.6 to 34.7 waited 2 reference cycles, so the next window opened with the ring still 4% and 0.7% slow in its first cycles and read a count slow; with the window after it, that pair stepped the ring from 0.17% below target to 0.58% above with the gate open (ss, 7 mV above, N16 = 198). A landing off by 1/32 or more now waits 8 cycles, as a large acquisition step does.
- **The gate waited two windows after a small step down.** A ring 0.44% fast on two windows of +1 count each (ff, 10 mV below, N16 = 202) stepped to -0.04%, but the gate needed two more windows to show it. A step down whose windows lie within the gate's bound with 9/16 of the step's aim on each now opens the gate three edges after the step, unless the fine rail clamps the step. A pair of windows more than a count slow that agree could also open it, but within a relock a 2 us droop then let the gate open on the drooped windows and the ring ran 280 ns above +0.5% when the droop ended (ss, N16 = 256), so that rule was dropped.
- **A pair at 3.15% waited for a third window.** Two windows at a point stored 10 mV off (tt, N16 = 203 and 207) read 13 counts together, just over the pair's limit of N16 sixteenths (1/32 of target), so the step came a window later. The pair's limit is 17/512 of target now (3.3%), still under the 3.5% that a 35 mV droop of 50 ns reads over two windows.
- **A pair just above target stepped it below.** Over the four start phases of `relock_phases`, the go from N16 = 128 to 160 at ff landed 0.06% above target at phase 0, its windows read +1 and 0, and with the pair's dead zone topped at the gate's bound (5 sixteenths) and the aim the pair stepped the ring to 0.59% below target, back within ±0.5% after 304 ns, past `relock_stretch`'s 200 ns. With the gate's step credit the pair no longer needs that top: it keeps its dead zone of 0.29% a window, three windows keep the gate's bound as theirs, and `relock` reads 32 ns at every corner over the four phases.
- **Attempts.** The first (a carry from the rail's own code, the gate's step credit and the pair's limit) left 52, 132 and 7 gos over 400 ns at tt, ss and ff (876, 908 and 420 ns), with none that never locks. The second moved the band search's trial code to 16, 18, 20, 22 and 24, so that stored codes sit in the middle of the fine range: at 20, over the same gos with tt at start phase 0 alone (3,870), only 2 missed 400 ns, but drifts then reach the lower rail at other N, the logic bench's carry in a 10 us drift at N16 = 160 started with the ring 0.60% above target, four of its rides at N16 = 128 left no window off target to test the law on, and the transistor benches' search would move with it, so the search stays at code 32. The third (the early carry, the landing's wait, the rail margin in lock) leaves 31, 80 and 7 gos over 400 ns at tt, ss and ff (876, 856 and 420 ns at worst); with the pair's own dead zone and phase 0 alone at tt, the CI run at 26fff05 reads 15, 79 and 1 of the 1,290 gos a corner over 400 ns (792, 856 and 420 ns). `relock_points` stands on the pending list.
- **The new gos' gate count is not in `gate_overshoot`.** Over the gos of `relocks to points at every N` the bench counts 157 and 149 cycles at tt and ff. They fall on the edge where the bench returns `vtile` to nominal after the stores at 10 mV below and writes the far end's `TARGET` in the same reference cycle, so a locked ring steps 3% up with the gate open; the logic at 8c0b64e reads the same 157 at tt. The count is printed beside the row and left out of it.
