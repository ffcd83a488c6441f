Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases by hand arithmetic and small scripts, with no circuit simulation, and the plan was fixed for every finding below. A second reading of the plan added four cases, listed after the first ten. Findings 15 to 25 come from the review of the first loop on transistors and from a third reading of the plan, findings 26 to 42 from the review of the first signed-off loop, and findings 49 to 62 from the review of the design with junctions, fallback, gate and modes. The last two columns name the test or run that covers each case and its status. Where a part is still open, it stands on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 24 18 11

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - Counter A stepped entering s = 4 and B entering s = 0, so the two phase formulas differed by 4 cycles. At N = 15 7/16 the read switched counter every few long windows, each such window was off by 4 cycles and ``lock`` never set.
     - blocks lock
     - B is A copied on the falling edge of ``div_clk``. P = 8B + s for s = 2 to 5, 8A + s for s = 0 and 1, 8A + s - 8 for s = 6 and 7.
     - ``logic`` bench: every window count against the true count at N = 9, 9 1/8, 10 11/16 and 15 7/16; the ``loop`` bench's transistor run checks every window count against the ring's own edges
     - closed: ``logic`` 0 failures and ``loop`` 0 count misses at every corner (CI run at ee71de1)
   * - 2
     - Non-inverting code buffers made band 0 the fastest, so the MSB-first search kept every bit and ended at band 31 (1.49 GHz) for N = 12.
     - blocks lock
     - Both codes raise the frequency. A bank switch is on when its bit is 0, through a kit inverter, and reset starts at band 0.
     - ``tuning`` at every corner: the bench fails unless frequency rises with band and with fine code over every band
     - closed: ``tuning`` met at every corner (CI run at ee71de1)
   * - 3
     - A 4-cycle trial resolves 62.5 MHz, more than a band step near 2 GHz, so the search can drop a needed bit and ``cal_fail`` sets for a reachable target (N = 8 7/16 failed 65% of cold starts).
     - blocks cold start
     - The last two trials use 16-cycle windows. At a fine rail with the error pushing outward the band steps by one. ``cal_fail`` only at band 0 or 31.
     - ``model``: cold start over all 129 targets from 16 start phases at each corner; ``logic``: cold starts on the typical table
     - closed: ``cold_start`` 1128 to 1256 ns (CI run at ee71de1)
   * - 4
     - The 4-flop Johnson counter has a second closed cycle of 8 states, entered at power-up and never left, giving three ``div_clk`` pulses per 8 cycles and no lock.
     - blocks lock after some power-ups
     - One gate of feedback, D0 = ~J3 (J1 + ~J2), returns every illegal state to the count within five cycles.
     - ``prescaler`` bench: all 16 start states at band 31, code 63 at every corner (``prescaler_recovery``)
     - closed: ``prescaler_recovery`` 5 cycles at every corner (CI run at ee71de1)
   * - 5
     - Agreement on a +1/16 step in lock is about two fine codes on 64 ns windows with a time constant of 160 to 330 ns, so a sub-LSB fit error decides the row.
     - blocks ``model_agreement``
     - Agreement is taken on the short window (``hold_short``), from preset codes in lock, with a +1/2 step of N.
     - ``loop``: ``step_agreement_pct`` at each corner, on the step of one whole N that finding 21 chose
     - closed by finding 21: ``model_agreement`` 1.8 to 7.4% (``loop`` bench runs of the present tree)
   * - 6
     - A 2-cycle lock test on one long window is 1.56% at N = 8, so a slow loop could set ``lock`` and then average 0.53% over the next microsecond.
     - blocks ``freq_error``
     - ``lock`` when P(k) - P(k-64) - 64N is within 1 cycle (0.2% at N = 8).
     - ``logic`` (lock rule); ``model``: ``freq_error_pct`` over all 129 targets
     - closed: ``freq_error`` 0.098 to 0.110% (CI run at ee71de1)
   * - 7
     - Gains sized by K_DCO K / 2 pi ignore sampling, the DAC pole and latency, so a 5 MHz design measures 6.7 to 9.6 MHz, and the slowest loop takes 1.6 us to start at ff.
     - blocks ``loop_bw_short``, ``cold_start``
     - A ``gain`` step measures each band's gain, gains are sized on the sampled loop for about 2.5 and 0.5 MHz, and the figures are measured -3 dB points.
     - ``model``: ``bw_short_mhz``, ``bw_long_mhz`` at each corner (the first sizing measured 5.1 to 6.2 MHz, and the short gain is now 3/16 a window)
     - closed: ``loop_bw_short`` 3.34 to 3.64 MHz, ``loop_bw_long`` 0.60 to 0.66 MHz (CI run at ee71de1)
   * - 8
     - The band search runs bands above 4 GHz (up to about 7.5 GHz at ff), so ``div_clk`` reaches about 940 MHz while the flow timed it at 2 ns.
     - breaks the counter's timing
     - The divide-by-8 prescaler stays and the div domain is timed at the fastest band of the fast corner, about 1 ns.
     - ``prescaler`` at band 31, code 63 of every corner; ``flow``: the slack rows with ``div_clk`` timed at 894.7 ps, the ring's top at ff divided by 8
     - closed: ``prescaler_recovery`` 5 cycles at every corner (CI run at ee71de1); setup and hold slack met at both library corners (``flow``, seed 42, CI run at ee71de1)
   * - 9
     - A transistor closed loop that settles and holds lock needs about 1.25 us, which at the plan's cost figures is 78 to 137 minutes a corner.
     - blocks ``lock_tt``, ``lock_all`` in CI
     - The two-run form at every corner unless a whole transistor run is measured under 30 minutes. Each figure names its run.
     - ``loop``: the two-run form, since the whole transistor run is estimated from measured costs at about 83 minutes a corner
     - closed: ``lock_tt`` and ``lock_all`` 1 (CI run at ee71de1 and ``loop`` bench runs of the present tree)
   * - 10
     - A tuning ramp slow against the DAC's 10 ns pole needs about 100 ns a band, three times the CPU budget, and a faster ramp ends 0.28 V short at ss.
     - costs CI time
     - Frequency is taken against the ``v_fine`` node voltage, so a short ramp serves.
     - ``tuning`` at every corner reads every band at codes 0 and 63 on the transistor DAC, with CPU recorded in the README
     - closed: ``tuning`` 147 to 253 CPU-seconds a corner (CI run at ee71de1)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 24 18 11

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 11
     - After lock a lasting supply step (0.70 to 0.665 V) slows the ring by about 2.5%. With the search one band step above fine 32 at N = 8, fine rails at 63 and the clock stays 2% low, while the long-window error stays below the loss-of-lock threshold.
     - blocks ``freq_error`` under a lasting droop
     - In ``fine_long`` and ``locked`` a railed fine code with the error pushing outward steps the band and moves fine back by a band step's worth of codes. At band 0 or 31 loss of lock is set.
     - ``logic``: a lasting slow-down and speed-up after lock with fine near its rail must step the band once and return within 0.3%; at band 0 and 31 loss of lock must be set
     - closed: ``logic`` 0 failures (CI run at ee71de1)
   * - 12
     - A stored point held N, band and fine but not the gain, so a relock from 2 GHz to 4 GHz ran the long window with a gain four times too high (at least 2 MHz against the 1 MHz limit).
     - blocks ``loop_bw_long`` after relock
     - Each point stores its measured gain and relock restores it. The long-window bandwidth is also to be measured after a relock from the opposite end of the range.
     - ``logic``: two points with different gains, each relock restoring its own; ``model``: the bandwidths after a relock from the other end of the range
     - closed: ``logic`` 0 failures and ``loop_bw_long`` met (CI run at ee71de1)
   * - 13
     - The sampler's outputs change just after reference edge k, so logic that reads A, B and the state together on edge k pairs s(k-1) with A(k) and B(k). At N = 15 7/16 the slip is inside the read margin and hides the fault. At N = 11 counts jump by 8.
     - blocks lock at some N
     - The state read on edge k is paired with A and B captured on edge k-1. The transistor loop is also to be run at N = 10 11/16, where both this slip and a falling-edge sampler give wrong counts.
     - ``logic``, whose states appear just after the reference edge as the transistors give them; ``counting``: ``count_misses`` at N = 10 11/16 on transistors, every corner (0 misses; a sampler clocked on the falling reference edge, applied by hand as a patch to a copy, gave 3 misses at each corner). The run at N = 15 7/16 with that patch, where the slip should hide, was not made.
     - closed: ``counting_misses`` 0 at every corner (CI run at ee71de1); ``fault_sampler_edge`` reruns it and gave 3 misses at every corner (CI run at ee71de1)
   * - 14
     - At ff, N = 8, the plan measured the gain between fine 16 and 48, about 3.4 cycles in a 64 ns window. Whole-cycle counts read 2 to 5 by start phase, so the integrator gain could be 1.7 times too high and the short bandwidth 6.4 MHz.
     - blocks ``loop_bw_short``
     - The gain is measured between fine 0 and 63 after the DAC settles, which halves the relative error. The bandwidth rows are to be taken at the highest gain that any start phase can give.
     - the gain step in ``pcl_sequencer`` (fine 0 and 63, with the span raised by one count so a short count never raises the gain); ``model`` bandwidth rows at the highest gain any start phase gives
     - closed: ``loop_bw_short`` met at every corner (CI run at ee71de1)

Second review: the first loop on transistors
--------------------------------------------

The first loop was read at its landing, with waveforms from a copy of its transistor run at tt and ring runs with and without the transistor DAC.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 24 18 11

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 15
     - Tuning and the trim read about 0.6% high, because the ring bench drove ``v_fine`` from an ideal source and read 2 to 6 ns after the kick (band 27, code 42, tt: 3.849 GHz there, 3.826 GHz settled on the transistor DAC).
     - understates margins, biases the trim
     - Every ring figure that feeds a row, the trim or the model's fit comes from ``pcl/ring.py``: the transistor DAC and offset divider, codes through the kit cells, read after the slow nodes settle or started from a settled snapshot.
     - ``tuning``, ``droop``, ``power``, ``model`` (block fits) and the ``loop`` trim at every corner
     - closed (CI run at ee71de1)
   * - 16
     - ``v_fine`` carried 38 to 50 mV peak to peak at three times the ring frequency, about 4 LSB, since the DAC's 100 fF output capacitor was small against the fine arrays' coupling, and the DAC bench had no fine arrays as load.
     - moves the tuning curve, jitter risk
     - Output capacitor 720 fF, string 64 x 500 Ohm, 24-fin tree and an rvt root, so the loaded settling stays under 10 ns at tt and the DAC under 20 uW.
     - ``dac`` bench with the ring running at the 4 GHz codes: ``dac_ripple_lsb`` (at most 1 LSB, every corner) and ``dac_tau_ns`` (at most 10 ns, tt)
     - closed: ``dac_ripple_lsb`` 0.54 to 0.80 LSB, ``dac_tau_ns`` 8.7 ns at tt (CI run at ee71de1)
   * - 17
     - Slow nodes after the start: ``v_offa`` moved 12 mV and relaxed over more than 50 ns, ``v_fine`` and the gate bias over 11 to 15 ns, so the transistor run started near lock ran 1.5% slow and drifted.
     - blocks ``model_agreement``, weakens the count check
     - The drift came mostly from the ``uic`` start, which left every MOS capacitor uncharged. The loop deck now solves its operating point with every slow node held at a settled ring snapshot and checks the ring against the trim before the first window. The offset divider is stiffer (8.75 uW, 1 pF on ``v_offa``): it moves under 2 mV after a cold ring start, but is back within 0.5 mV only after 19.2 ns at tt and 37.9 ns at ss (``benches/offset.py``), which stands on the pending list after three attempts.
     - ``loop``: the pre-window frequency check and ``step_agreement_pct`` at each corner
     - open in part: ``model_agreement`` met (CI run at ee71de1); ``offset_settling`` stands on the pending list
   * - 18
     - The logic testbench's ring was hand-made (fine span 14% of f in every band, a 10 ns DAC pole, 5.8 to 22 ring cycles a reference cycle), so its cold starts said little about this ring.
     - ``cold_start``, bandwidths unproven
     - One fitted model, ``pcl/model.py``, drives the Verilator build of ``pcl_ctrl`` through a C shim. The C++ testbench and its ring are gone.
     - ``model`` rows at each corner; ``logic`` on the committed typical table
     - closed: ``model`` rows met at every corner (CI run at ee71de1)
   * - 19
     - The counters cross into the ref domain as binary words, safe only by the phase rule's two-cycle margin, which clock-tree insertion delay and clock-to-output eat into at the fastest band searched.
     - silent wrong counts after layout
     - The flow is to report the margin at its slow and fast corners, and the model is to take its div delay.
     - ``flow``: ``phase_rule_margin`` from the routed design's ``div_clk`` insertion delay and the counters' clock-to-output at the slow and fast corners; the model reads the flow's delay from ``flow/timing.json``
     - closed: ``phase_rule_margin`` 110.1 ps at the fast corner and 213.2 ps at the slow one (``flow``, seed 42, CI run at ee71de1)
   * - 20
     - A transistor nanosecond of the whole deck costs about 8.7 s of CPU, so separate transistor runs for the counts, the step and N = 10 11/16 would take CI past 30 minutes.
     - costs CI time
     - One transistor run a corner carries the count and sign windows and the step.
     - CPU time of every bench at every corner recorded in the README; the counting check at N = 10 11/16 is its own short run (``counting``, 249 to 365 CPU-seconds a corner in the CI run at ee71de1), since it needs no step
     - open in part: the CI run at ee71de1 took 32 minutes on 8 cores and about 167 CPU-minutes; the ``loop`` bench's fit now runs beside its transistor run (README, CPU time)

Third reading
-------------

The plan for the model, the corners and the remaining benches was read against the project as it stood, with our own timing runs, hunting faults between the parts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 24 18 11

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 21
     - A +1/2 step of N rails fine at ss (trimmed at 62.3) and steps the band, and at tt moves only 8.4 codes, where a single 1/e crossing resolves 19 ns of a 60 ns time constant.
     - blocks ``model_agreement``
     - A step of one whole N toward the middle of the fine range, and a time constant fitted by least squares over every window's fine code.
     - ``loop``: ``step_agreement_pct`` at each corner
     - closed: ``model_agreement`` met at every corner (CI run at ee71de1)
   * - 22
     - Ten transistor reference cycles already cost 792 to 1397 s at ff, so a step run 100 ns later would take one corner past 30 minutes.
     - CI fails
     - The step is taken at the first window, about 10 ns after a settled start.
     - ``loop`` CPU recorded in the README
     - closed: ``loop`` 809 to 1060 CPU-seconds a corner (CI run at ee71de1)
   * - 23
     - ``go`` to an empty point runs a full calibration, so a relock figure that includes it fails 400 ns by definition.
     - ``relock`` fails
     - ``relock_ns`` is taken over the twelve ordered pairs of stored points. The empty point counts as a cold start.
     - ``model``: ``relock_ns``; ``logic``: the empty-point case
     - closed: ``relock`` 12 to 36 ns (CI run at ee71de1)
   * - 24
     - The logic truncates the fine word to the DAC's code, so a 0.3% check against the target fails whenever the trim's fraction passes about 0.8.
     - ``lock_tt``, ``lock_all`` flip with the trim
     - The ring is judged against the trim's own frequency at the whole code the DAC receives.
     - ``loop`` pre-window check
     - closed: pre-window error +0.010 to +0.056% (``loop`` bench runs of the present tree)
   * - 25
     - The ring with the transistor DAC cost over 10 CPU-minutes for 6 ns against 1.4 s on an ideal source, and a one-code gain slope carries the DAC's DNL.
     - CI fails, gain ratio noisy
     - The cost came from ngspice's default sparse solver failing to converge at the static kit buffers; decks with the transistor DAC use KLU. The gain is taken over segments of several codes.
     - ``tuning`` CPU recorded in the README
     - closed: ``tuning`` 147 to 253 CPU-seconds a corner (CI run at ee71de1)

Fourth review: the signed-off loop
----------------------------------

The loop that first ended with SIGNOFF PASS was read whole: cells, SPICE levels, ring deck, model, jitter method, benches, RTL and datasheet. Cases were run through our own model on the committed typical table and on CI's fits at ss and ff, and settled ring reads on our ring deck. Findings 29 to 41 called for the supply-excursion hold, a model checked on reads it was not fitted to, and the modes; the last column gives where each stands, and what is not built has its row or part on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 24 18 11

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 26
     - No transistor had junction capacitance: the symbols passed only ``l`` and ``nfin`` and the kit's cards leave the junction section empty. With the junctions band 31, code 63 fell from 4.441 to 3.362 GHz at ss, under ``freq_max``.
     - blocks ``freq_max``; moves every figure
     - The symbols write ``asej``, ``adej``, ``psej`` and ``pdej`` from the fins, a stack's shared diffusion counted once. The ring was re-sized in four recorded attempts (design notes): 100-fin stages, the bank 1.82 times larger with 7-fin switches a unit, no fixed capacitor, the fine array at 165 fF and 614 fins.
     - ``tests/test_junction.py`` on every generated netlist; ``tuning``, ``tuning_wire2``, ``tuning_mc`` at their corners
     - closed: ``tuning`` met at every corner, ``freq_max`` 4.375 GHz at ss (9.4% margin) and ``freq_min`` 1.810 GHz at ff (9.5%); every generated netlist carries the terms (CI run at 2bf4b7d)
   * - 27
     - ``div_clk``, the sampled state and ``ref_clk`` drove only bridges and 0.15 fF, and the divider tap was sized for 15 fF while it drives about 2 fF.
     - biases the model's delays and the phase margin
     - ``pcl/loads.py`` puts the logic's first cells behind wire estimates on every output into the logic (BUFx12f on ``div_clk``, the tree's BUFx8 root on ``ref_clk``, the hold buffer BUFx2 on each state bit) in the ``loop``, ``counting``, ``prescaler`` and ``power`` decks and the model's delay run. The divider tap's last stage is 6 fins, the output tap's 24, and the dummy carries the prescaler clock's 1.6 fF.
     - ``counting``, ``loop``, ``prescaler``; ``tests/test_loads.py``
     - closed: ``counting`` 0 misses and ``loop`` locked at every corner with the loads; the sampler's delay into the logic is 80.4, 125.6 and 51.5 ps at tt, ss and ff (model fits, CI run at 2bf4b7d)
   * - 28
     - An off bank switch's node was held at ``vtile`` and kicked by the ring, so the switch saw about 1.04 V.
     - reliability
     - Each switch node is held at mid-supply by two equal resistors from a one-fin inverter of the switch's gate signal, so no current flows while the switch is on. The fine-array gates are printed, not bound.
     - ``tuning``: ``bank_vmax`` and ``bank_vmax_wire2`` (at most 0.8 V) and the fine gates' extremes at band 31, code 63
     - closed for the bank: ``bank_vmax`` 0.684, 0.637 and 0.723 V at tt, ss and ff (CI run at 2bf4b7d); open in part: the fine-array gates reach 1.05 V and -0.18 V at ff, printed and not bound
   * - 29
     - The loop integrates a droop's count error while locked, so after the droop the ring runs 1.1 to 11% above target for 400 to 1000 ns.
     - breaks the tile's timing after droops
     - While locked and after a relock, a long window off by more than 1/64 of its target is held, the window before it undone, for up to 20 long windows; the first window back ends the hold unintegrated; an error that outlasts the hold is integrated and raises ``lol``; when the supply returns after a lasting excursion the codes from before it come back at once. A track command ends the hold for a deliberate supply move.
     - own model rows ``excursion_overshoot``, ``excursion_recovery``, ``excursion_fast_time``; ``logic``: ``excursions``, ``track``
     - closed on the model: ``excursion_overshoot`` 0.18, 0.19 and 0.29%, ``excursion_recovery`` 0 ns and ``excursion_fast_time`` 88, 112 and 92 ns at tt, ss and ff, ``lol`` low after every excursion up to 1 us (``model`` bench on the fits of CI's run at 68e978c); the CI run's own figures are in the README
   * - 30
     - A fine span that is not positive is clamped to the largest gain word, and the loop hunts with ``lock``, ``lol`` and ``cal_fail`` low.
     - silent failure
     - A span under a minimum sets ``cal_fail``; calibration gets a time-out.
     - ``logic``: ``span_fail``, ``timeout``; ``tests/test_model.py``; the DAC fault against ``cold_start_tt``
     - closed: a span under 4 counts ends the gain step in ``cal_fail``, and a calibration not locked 768 reference cycles after its start ends in ``fail``; the DAC tap-order fault's curve rises from code 0 to 1 and falls after, so its ends span enough and the time-out ends it; the fault now fails ``cold_start_tt`` (4000 ns, a run of the ``model`` bench at tt on a patched copy)
   * - 31
     - A TARGET write while busy or locked falls back to ``fine_long``, so a large step of N takes up to 8.6 us.
     - DVFS steps unbounded
     - A write within the band's reach keeps the codes; beyond it the loop relocks through a stored point of that N or restarts, bounded by the cold-start limit.
     - ``logic`` case
     - closed: a write within the present band's reach keeps the codes with the hold off until lock, beyond it the loop relocks through a stored point of that N or calibrates again, and a write during the band search or gain step restarts; every case locks within 375 reference cycles of the write (``logic``: ``target_change``)
   * - 32
     - ``lock`` stays high far from target through a droop, while the datasheet defines lock by the one-cycle rule.
     - status misleads software
     - Lock-holding is defined with the hold of finding 29 and benched on its fall.
     - ``logic`` cases
     - closed: ``lock`` is held through an excursion shorter than the hold and falls at the 21st long window of one that outlasts it, with ``lol``; the record checks fail any fall or rise of ``lol`` that the rules do not give (``logic``: ``excursions``, record checks; datasheet, Lock and supply excursions)
   * - 33
     - The agreement row moves only 8 to 12% for a DAC pole twice as slow or for two or three extra reference cycles, and the transistor figure is one draw from a 13% spread over start phase.
     - ``model_agreement`` too weak
     - Start the model from the transistor run's own ring phase and Johnson state and compare window by window.
     - ``loop``: ``agreement_windows``; ``tests/test_loop.py`` for a cycle of latency and a doubled DAC load on the model alone
     - closed by findings 49 and 50: the step is now judged on the ring's phase at the sample edges (``model_agreement`` 2.64, 1.47 and 1.00%, ``agreement_phase`` 0.368, 0.194 and 0.267 cycle in the CI run at 346e257), and ``agreement_windows`` (0, 1 and 1 windows) stays on the pending list as out of reach
   * - 34
     - The ring law is judged on its own fit points; band 15, never read, missed the tuning bench by 0.65%.
     - model error hidden
     - More bands in the fit, and reads that the fit does not use.
     - ``model``: ``ring_law_residual``
     - closed: the law carries an inverse term in the node period and reads codes 0 and 63 at one band a bank bit and at the top; the ``model`` bench reads bands 7, 15 and 23 at codes 0 and 63 apart from the fit, worst 0.173, 0.199 and 0.151% at tt, ss and ff (``model`` bench runs of this tree, schematic)
   * - 35
     - The bandwidth is taken at the start with the largest gain word, not the largest loop gain.
     - ``loop_bw_*`` understated
     - The start with the largest gain word times local slope, with the DAC's measured DNL in the fine curve.
     - ``model``
     - closed: the ``model`` bench takes the cold start of largest gain word times local slope at its locked code over every cold start, with the DAC's measured levels (DNL) in the fine curve, and prints which start it was; ``loop_bw_short`` 3.75, 4.12 and 2.78 MHz and ``loop_bw_long`` 0.653, 0.682 and 0.549 MHz at tt, ss and ff (CI run at 2c25ab6)
   * - 36
     - The jitter method's known answer checks only half of it: the noise density is typed in, so the ``.noise`` path is never checked.
     - jitter figure unproven
     - A resistor's 4kT/R through the same ``.noise`` path against a seeded transient.
     - ``tests/test_jitter.py``
     - closed: an 820 Ohm resistor's 4kT/R on every node of a small ring, its density read through the method's own ``.noise`` path, predicts 0.998 ps against 0.980 +- 0.040 ps simulated with seeded currents (bound 10%); half and twice the variance read -28% and +44% (``tests/test_jitter.py``)
   * - 37
     - In lock the code toggles between neighbours, which moves the period 0.27 to 0.43 ps rms, more than the random jitter; supply noise is absent.
     - tile timing budget incomplete
     - The datasheet gives the locked period spread and the supply sensitivity beside the random jitter.
     - ``model``
     - closed: the ``model`` bench prints the locked period spread (rms and peak to peak, worst cold start) and the supply sensitivity in ps a mV at every corner, and the datasheet gives them beside the random jitter; first-order shaping of the fine fraction, replayed on the model, lowers the worst spread at tt from 0.38 to 0.28 ps rms but not under the 0.096 ps of random jitter, so it is not built (design notes)
   * - 38
     - The phase-rule margin rests on typed numbers and leaves out the sampling flop's setup time and the prescaler-to-port path.
     - margin overstated
     - Take the ring's top from the tuning run and the sampler delay from the fit, and subtract the library setup.
     - ``flow``
     - closed: the ``flow`` bench measures the ring's top at ss and ff and the sampler's delay with short runs of its own, writes the constraints from them and subtracts the sampling flop's setup as STA applies it; margin 124.0 ps slow and 84.6 ps fast (``make flow`` on this tree before the excursion logic's last change); the prescaler's own delay to the ``div_clk`` port is left out, since it delays the counters and ``div_clk`` alike
   * - 39
     - Every flop is the kit's asynchronous-reset flop (564 tie cells) and a zero minimum input delay on the register bus buys 217 hold buffers.
     - CI time, area
     - Reset only the control state; a real minimum delay on the bus.
     - ``flow``
     - closed: only the control state resets. The point table, the counters' capture and phase registers, the dividers' datapath and the sequencer's datapath words have no reset, and the bus has a 32 ps minimum input delay, so 199 of 686 flops reset, with 201 tie cells and 146 hold buffers, 7,431 cells and 892.6 um^2 against 410 reset flops, 412 tie cells, 7,783 cells and 918.6 um^2 with the sequencer's datapath reset. With the global routes also kept off most of M2, the detailed route took 962 CPU-seconds against 1254 for the tree before, run back to back on 3 cores; the whole flow took 1335 CPU-seconds and 595 s on a loaded machine (``make flow`` on this tree, every flow row met)
   * - 40
     - About half the logic bench's checks copy the RTL's arithmetic bit for bit, so they cannot disagree with it.
     - checks that cannot fail
     - Behavioural expectations for the fine step, the rail rule and loss of lock.
     - ``logic``
     - closed: the record checks hold every window to the documented law (the fine code moves against the error by gain x error / 1024 codes a short window and / 4096 a long one, within one LSB), the rail rule, the hold and loss of lock by their stated conditions; the tests alter single records and show each check fails (``tests/test_logic.py``)
   * - 41
     - The register map is awkward for a driver (an address that reads one thing and writes another, no way to load a point, a store taken while unlocked).
     - usability
     - A map where every address reads what it writes and points can be loaded and read.
     - ``logic``, ``reset``
     - closed: a 4-bit address with commands in their own register, every point word written and read by software, a store out of lock refused and flagged, flags cleared by writing one and telemetry (datasheet, Registers); the logic bench checks every register and the reset test reads all sixteen addresses (0 failures and 0 unknown outputs on this tree)
   * - 42
     - The DAC's output resistance depends on the code, so the slowest step near mid-scale settles more slowly than the row and the model assumed.
     - model and row optimistic
     - The row takes the slower of the two 16-code steps into the code of largest resistance near mid-scale, and the model's pole is the resistance at the code it moves to times the fitted load. The DAC was re-sized for it: a 250 Ohm string, transmission gates on the paths of taps 16 to 47 and an 800 fF output capacitor.
     - ``dac``: ``dac_tau_ns``; ``tests/test_model.py``
     - closed: ``dac_tau_ns`` 8.1 ns at tt, the two steps into code 37 within 0.2 ns of each other (CI run at 2bf4b7d); the model's pole follows the code

Fifth reading: the revised plan
-------------------------------

The plan revised after the fourth review was read with that review, and cases were worked on our model (typical table, RTL in Verilator), on a small model of the proposed hold, with DC runs of kit devices and with settled ring reads at lowered supplies. Findings 44, 47 and 48 belong to the fallback mode and the jitter method.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 24 18 11

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 43
     - A TARGET write that restarts calibration runs the tile's clock up to 47% above target (N16 = 128 to 129 visits band 24 at 2.96 GHz), and would turn the bandwidth and agreement steps into band searches.
     - breaks the tile's timing; breaks two rows
     - A write within the band's reach keeps the codes and moves to the long window with the hold off; beyond it, a relock through a stored point or a restart, with ``clk_out`` gated once the gate exists.
     - ``logic``: ``target_change``; ``model`` bandwidths
     - closed: the reach rule is built and the bandwidth steps stay plain steps; a restart after a write beyond reach closes the clock gate from its reset wait to the end of the gain step (``logic``: ``gate`` and the record checks on ``clk_en``)
   * - 44
     - A current-source header on ``vtile`` gives neither the range nor the immunity at ss.
     - fallback fails its bounds
     - Fallback runs the ring core from ``vclk`` through a switch.
     - ``droop_fallback``: ``fallback_stretch_2g``, ``fallback_stretch_4g``, ``fallback_stretch_worst``
     - closed on the schematic: within ±0.03% in the third cycle and ±0.16% within 20 ns at every corner (bench runs at 25414ca); the clock gate is built (``gate``: shortest pulse 49.9 to 50.3% of the period, no runt)
   * - 45
     - The first hold was one-sided and armed only in lock: a +35 mV step is held as a droop when the supply returns, and a droop 20 ns after a relock ends 4 to 6% above target.
     - overshoot after relocks; false ``lol``
     - The hold takes both signs, is armed from a relock on, keeps the codes from the hold's start and returns to them when a lasting excursion ends.
     - own model rows on +-35 mV excursions locked and within a relock
     - closed on the model (the figures under 29)
   * - 46
     - At most 100 ns above +0.5% after a lasting droop is below what one long window, the count pipeline and the DAC allow, and a 16-window hold is shorter than a 1 us droop at some alignments.
     - bound unreachable
     - 200 ns, and a hold of 20 long windows.
     - ``excursion_fast_time``
     - closed on the model: 88 to 112 ns over the corners (the figures under 29)
   * - 47
     - Fallback's CPU was underestimated at about 73 CPU-minutes.
     - CI past its limit on 2 cores
     - The ring keeps its tuning, model and jitter figures in fallback; fallback adds its droop runs, the gate, one mode change and its fault.
     - CI's CPU, README
     - closed: ``droop_fallback`` took 96 to 157 CPU-seconds a corner, ``power_fallback`` 72 and ``gate`` 65 to 68 in the CI run at 346e257, which came to 134.2 CPU-minutes in all (finding 59)
   * - 48
     - The jitter estimate sits below the physical limit of a three-stage ring (7.33 kT/P (f0/df)^2).
     - jitter figure optimistic
     - Find the missing factor with a device-noise known answer; print the figure of merit beside the limit.
     - ``tests/test_jitter.py``; ``jitter``
     - closed: the white part is now read at the ring's frequency (4.8% more variance at tt), a device-noise known answer checks the ``.noise`` path from the noise deck to the period variance (finding 36), so no factor is missing there, and the ``jitter`` bench prints the figure of merit beside the limit: -166.0, -166.0 and -167.2 dBc/Hz against -165.2, -163.9 and -166.3 (``jitter`` bench runs on this tree); with the kit's own noise per unit current (2.46 to 2.70 against the limit's 8/3) the estimate sits 0.7 to 1.8 dB under the step-input ring model, a gap not traced to one of that model's assumptions


Sixth review: the design with junctions, fallback, gate and modes
-----------------------------------------------------------------

The design after the junction, excursion, fallback and modes work was read at its landing (CI at 6343d02, SIGNOFF OPEN with spec 49 of 51). Three readings covered the analog netlists, the loop model and its agreement, and the logic and its modes, with cases worked on the netlists, on CI's waveforms and fits, and on our model with the RTL in Verilator. Findings 51 to 56 and 61 belong to the loop's behaviour with its supply and the calibration's speed, and 57 and 58 to the circuits' ratings. 51 to 56 are closed by the supply rules that the seventh reading revised (below); 57, 58 and 61 are open and stand as parts not yet built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 24 18 11

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 49
     - ``model_agreement`` cannot resolve its bound: a time constant fitted to eight integrator codes, each a whole count apart, with a free final value, spreads ±12 to 23% over start phase on the model alone, and the model's 16 phases ran on the unscaled fit while the transistor ring sat up to 0.3% off. The row read 22.1% at ss.
     - a met row lost; the comparison cannot judge
     - Each response is the ring's own phase at every sample edge in code units; the model's figure is the mean over 16 start phases of the fit scaled to the transistor ring's frequency over the first window; the bench prints the old code figure, the matched-start figure and the spread over start phase.
     - ``loop``: ``model_agreement``, ``agreement_spread`` (at most 6.66%); ``tests/test_loop.py``: an unaltered model from other start phases reads within the spread, and one reference cycle more of latency and a DAC pole twice as slow each read more than two standard deviations away, on the development fits at tt, ss and ff and the typical table
     - closed: ``model_agreement`` 2.64, 1.47 and 1.00% at tt, ss and ff, with a standard deviation over start phase of 4.15, 4.68 and 2.71% (``agreement_spread``), in the CI run at 346e257; the old code figure and the matched-start figure are printed beside it; the model-only tests pass
   * - 50
     - ``agreement_windows`` (every count equal) cannot be met by a fitted model: a ring-law residual of 0.1 to 0.3% moves the model's phase by a few tenths of a cycle over the step, a count is one cycle, and one slipped count moves a code by a count.
     - a row no design meets
     - Keep it listed with its best figure; judge the model by the largest phase difference from the matched start, at most 0.5 cycle.
     - ``loop``: ``agreement_phase``; ``agreement_windows`` on the pending list
     - closed for the phase: ``agreement_phase`` 0.368, 0.194 and 0.267 cycle at tt, ss and ff over five windows (CI run at 346e257); ``agreement_windows`` stays on the pending list as out of reach with its best figures
   * - 51
     - Supply steps of 5.5 to 7.75 mV make large and small windows alternate, so nothing is integrated and the clock sits 2.1% off with ``lock`` high.
     - silent frequency error
     - A ride ends only on two long windows in a row within the threshold.
     - own model row ``lock_truth``
     - closed: a ride ends on two windows in a row within the threshold, and in lock ``lock`` falls when 64 cycles are off by more than 1/64 of a window's count or a block of 128 by more than 0.24%; ``lock_truth`` 0.209, 0.251 and 0.195% at tt, ss and ff over 54 lasting steps of 2 to 35 mV and the drifts (model, CI run at 4a131c4); the logic bench's lock-truth check over every loop passes
   * - 52
     - A slow drift inside the tolerance pins fine at a rail and leaves the clock 0.3 to 2.1% off with ``lock`` high.
     - silent frequency error
     - In lock a rail with the error pushing outward carries the band, landing low.
     - own model row ``drift_error``
     - closed: in lock a rail with the error pushing outward carries the band to a landing code that puts the ring below target, from a table of band steps and the measured gain, fine first on a move up; ``drift_error`` 0.083, 0.106 and 0.069% at tt, ss and ff over the drifts that end within the supply's tolerance (model, CI run at 4a131c4); 35 mV below the ss corner the ring cannot reach 4.0 GHz at N = 16 and ``lol`` rises for band end (printed)
   * - 53
     - An excursion that outlasts the hold is integrated, so the ring runs 5 to 12% fast when the supply returns.
     - tile timing after a long droop
     - Reference codes to which a fast window returns at once; a ride mode that never integrates an uncommanded excursion.
     - own model rows ``excursion_fast_time``, ``ride_fast_time``
     - closed: reference codes, to which a window showing the ring fast returns at once, and a ride mode (``CTRL`` bit 3) that never integrates an uncommanded excursion; ``excursion_fast_time`` 104, 112 and 140 ns and ``ride_fast_time`` 0 ns at tt, ss and ff over ±35 mV of 5 and 20 us and a 2 us droop after a go (model, CI run at 4a131c4)
   * - 54
     - A relock to a point stored at another supply is held as an excursion for 1.85 us with the gate open.
     - relock bound broken
     - A relock's first windows are acquisition; the hold is armed only after a window within threshold.
     - own model rows ``relock_offset``, ``relock_offset_small``, ``relock_offset_sweep``
     - partly: lasting errors beyond a count are stepped, and points 2 to 10 mV away at N16 = 128, 160, 213 and 256 relock within 400 ns from the far end of N, not at every N (``relock_points`` pending); 15 mV near a band's top needs a carry, and 20 mV or more is ridden first (``relock_offset_sweep`` pending); see also 68
   * - 55
     - A same-mode go and the rail rule switch the band up before the DAC slews (+5.4% and +8.5% with ``clk_en`` high).
     - tile timing
     - Every move up in band lowers fine first, or the gate closes over it.
     - own model row ``gate_overshoot``
     - closed: every move up in band with the gate open lowers fine first and switches the band 8 edges later, a go to higher codes holds the gate closed until two windows read at or below target with no acquisition step on them, and a calibration opens it at the move to the long window; ``gate_overshoot`` 0 at every corner over every go, preset, TARGET write, cold start and carry of the model bench (model, CI run at 4a131c4)
   * - 56
     - ``lock`` lags a TARGET write by 2 to 3 edges, so a store can save the new N with the old codes; a relock has no time-out; a point's gain 0 means zero gain.
     - stored points poisoned; a hang
     - Drop ``lock`` on the write's edge or refuse the store; the time-out covers relocks; gain 0 refused or read as the measured gain.
     - ``logic`` cases
     - closed: ``lock`` falls on the TARGET write's own edge, a store while a change is pending is refused and flagged, the time-out covers relocks less their rides, and a point's gain 0 keeps the gain in use (logic bench, ``store_race`` and ``bad_points``, CI run at 4a131c4)
   * - 57
     - The fine array's MOS-capacitor gates see 0.86 to 0.98 V on every cycle.
     - reliability
     - A row of our own on the worst gate voltage, at most 0.8 V, and a bias or swing that meets it.
     - ``tuning``: ``fine_gate_vmax``
     - open: the ``tuning`` bench prints the gates' extremes, not bound yet
   * - 58
     - The band search's window opens 8 ns after a trial bit while a freshly-off bank switch's hold network settles with a 10 to 13 ns time constant.
     - band trial may read a wrong frequency
     - Measure the first window's error from the real node voltage, and lengthen the settle or lower the hold resistance if it exceeds a third of a band step.
     - a ring hop in ``tuning`` or its own test
     - open
   * - 59
     - CI takes 213 CPU-minutes, about 107 minutes of CPU on a 2-core machine against CI's 120-minute limit.
     - a submission that cannot land
     - At most 160 CPU-minutes, with the flow and its fault at most 25 and the loop's transistor part no longer than the agreement needs.
     - CI's user and system time, README
     - closed: the CI run at 346e257 took 134.2 CPU-minutes of user and system time in 21.5 minutes on 8 cores; the flow and its fault took about 1,200 CPU-seconds (the flow at most two threads with three sites of cell padding, the fault rerunning the flow only through its clock tree), and the ``loop`` bench's transistor run five windows (README, CPU time)
   * - 60
     - The fallback fault chosen (DAC on ``vtile``) cannot be caught, since the DAC's pole filters the droop.
     - fault coverage
     - Plant the offset divider on ``vtile`` instead and aim it at a fallback row at one corner.
     - ``[[fault]]`` ``fault_offset_on_vtile`` against ``fallback_stretch_worst_ff``
     - closed: on a patched copy ``fallback_stretch_worst`` reads -1.117% at ff against its ±1% row (the fault check of the CI run at 346e257); the DAC left on ``vtile`` stays listed as not caught
   * - 61
     - A droop during the last band trial stretches a cold start to 1,768 ns at tt.
     - start-up under load
     - A faster calibration that locks within 1.5 us through a 35 mV, 200 ns droop anywhere in it.
     - own model row ``cold_start_droop``
     - open
   * - 62
     - The documents disagree with the tree: the datasheet calls the supply switch and the gate unbuilt and shows ``model_agreement`` met from an older run, the README puts every stage of the gate on ``vtile``, a stored point is said to keep its codes across modes, and ``fallback_stretch_worst`` at ss is given as +0.156% where CI read 0.796%.
     - users misled
     - Take every figure from one CI run and correct the statements.
     - reading
     - closed: the README and the datasheet take every figure that CI makes from the CI run at 346e257 and name any other run; the statements are corrected

Seventh reading: the revised supply rules
-----------------------------------------

One reading took the specification, findings 49 to 62 and the supply rules as first revised after them, and worked cases on our model (CI's fits, the RTL in Verilator) set up to match what each rule would do. The plan's Logic section carries the fixes, and the sequencer builds them. The CI run at 4a131c4 judged the result: every row below that is bound was met at every corner, and the run took 151.7 CPU-minutes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 24 18 11

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 63
     - Kept codes can belong to another supply: a 35 mV, 2 us droop 20 ns after a go is integrated by acquisition, and the ring runs 9.5 to 11.7% fast when it ends; at ss, N = 16, the acquisition rails at band 31 and ends in fail.
     - overshoot with no time limit; a droop stops the clock
     - Reference codes, to which a fast window returns at once; the hold armed only after a long window within threshold; a band rail during acquisition raises ``lol``, never fail.
     - ``excursion_fast_time`` with the droop-after-go case
     - closed: an acquisition takes a window off by 1/16 of target or more for an excursion and rides it, the default mode follows it after the hold and returns to the point's codes when the supply comes back, and a band rail outside a calibration from cold raises ``lol`` with cause band end; the droop after a go reads 104, 108 and 140 ns above +0.5% in the default mode and 0 ns in the ride mode at tt, ss and ff (model, CI run at 4a131c4); logic bench ``lol_cause``
   * - 64
     - Steps smaller than the threshold are followed, then carried past their end: droops of 3 to 5 mV for 3 us leave +0.74 to +1.62% for 196 to 508 ns with the gate open; one long-window count is 0.78% at N = 8, so no threshold sits at 0.5%.
     - the gate rule as first written cannot be met
     - Bound the logic's own moves, not the loop's bandwidth-limited lag; print the small-step figure.
     - ``model`` prints it
     - closed: printed, a 4 mV droop held 3 us then removed peaks at 1.21, 1.32 and 1.23% above target and stays above +0.5% for 444, 396 and 392 ns at tt, ss and ff (model, CI run at 4a131c4)
   * - 65
     - A 35 mV ramp over 10 us lags by 0.33 to 0.47% with ``lock`` high, and each carry's dip adds up to 0.42% to that microsecond.
     - two rules contradict
     - Drift cases over 30 us or more.
     - ``drift_error``, ``lock_truth``
     - closed: the drifts run over 30 us; a carry drops ``lock`` until it is earned again, and a block of 128 cycles off by more than 0.24% drops it too, so the logic bench's 10 us ramp (``carry_drift``) keeps every 1 us span with ``lock`` high within 0.3%
   * - 66
     - A carry within 0.5% cannot be reached from what the logic knows: fine 32 after a carry moves the ring by up to 5.5%, and measuring the neighbours costs 200 to 430 ns of a cold start.
     - carry rule cannot be met
     - A carry lands low, never above target + 0.5%, and is back within ±0.3% in 300 ns.
     - ``model`` prints the worst carry
     - partly: every carry lands low (lowest -3.84, -6.17 and -2.74% at tt, ss and ff) and none runs the ring over target + 0.5% (``gate_overshoot`` counts the carries), but the longest took 364 ns at tt to stay within ±0.3%, and at ss and ff some stayed outside it for the whole 600 ns watch, where the drift's own lag and the code dither at N = 8 keep the ring near that edge (model, CI run at 4a131c4, printed)
   * - 67
     - After ``lol`` the power manager has no safe action: riding every lasting step for good leaves the ring up to ±10% off, ``lol`` does not say why, and no telemetry shows how fast the ring went.
     - policy unusable
     - The default mode follows an excursion after the hold, with reference codes for the return; a ride mode for a tile timed without a supply guard band; ``lol``'s cause and the highest count in the telemetry.
     - ``logic`` cases; ``model`` rows in both modes
     - closed: ``CTRL`` bit 3 (ride), ``FLAGS`` bits 3 and 4 (hold outlasted, band end), ``HIGHEST_COUNT`` at address 16; logic bench ``ride_mode``, ``lol_cause`` and ``highest_count``; ``excursion_overshoot``, ``excursion_recovery`` and ``ride_fast_time`` in both modes (CI run at 4a131c4)
   * - 68
     - Relock timed on the ring alone; at ``clk_out``, from every stored point and four start phases, it took up to 1.08 us.
     - relock bound broken
     - Time it at ``clk_out``.
     - ``relock_phases``, ``relock_clk_out``
     - partly: ss 544 ns (carries, pending)
   * - 69
     - A relock to a point stored mV off near its fine rail never locked, raising ``cal_fail``; carries took 0.5 to 2.3 us.
     - clock stops
     - Carry from the rail's own code.
     - ``relock_points``
     - partly: none fails; 15, 79, 1 over 400 ns
   * - 70
     - Documents gave four-point relock figures as every point's, and advised storing again beyond 5 mV.
     - driver misled
     - Narrow them; store again whenever supply moves.
     - ``relock_points`` (CI run at 26fff05)
     - closed
