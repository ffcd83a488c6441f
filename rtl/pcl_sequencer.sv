// Calibration sequencer, window counter and fine integrator of the frequency loop.
module pcl_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [9:0]  phase,
  input  logic        enable,
  input  logic        mode,           // supply of a calibration, a preset and open loop
  input  logic        hold_short,
  input  logic        ride,           // ride mode: an uncommanded excursion is never integrated
  input  logic        start,
  input  logic        go,
  input  logic        preset,
  input  logic        open_loop,
  input  logic        track,          // end a supply-excursion hold and follow the supply
  input  logic        lol_clear,
  input  logic [8:0]  target,         // N16
  input  logic        target_write,   // the write that changed target, with target_seen the old one
  input  logic        target_accept,  // that write on its own edge
  input  logic [9:0]  gain_override,
  input  logic [4:0]  preset_band,
  input  logic [13:0] preset_fine,
  input  logic        point_valid,
  input  logic        point_mode,
  input  logic [4:0]  point_band,
  input  logic [13:0] point_fine,
  input  logic [9:0]  point_gain,
  input  logic        match_valid,    // a stored point of the present target
  input  logic [4:0]  match_band,
  input  logic [13:0] match_fine,
  input  logic [9:0]  match_gain,
  output logic [4:0]  band,
  output logic [13:0] fine,           // code in [13:8], fraction in [7:0]
  output logic [9:0]  gain,           // short-window gain in use
  output logic        lock,
  output logic        lol,
  output logic [1:0]  lol_cause,      // hold outlasted, band end
  output logic        target_pending, // a new target not yet taken
  output logic        cal_fail,
  output logic        fallback,       // ring core on vclk
  output logic        clk_en,         // clk_out gate
  output logic        busy,
  output logic        holding,
  output logic        hold_started,
  output logic [3:0]  seq_state,
  output logic        window_done,
  output logic [9:0]  window_count,
  output logic        window_long,
  output logic        loop_window,    // a long window outside calibration closes, with its count
  output logic [9:0]  count
);

  typedef enum logic [3:0] {
    IDLE        = 4'd0,
    RESET       = 4'd1,
    BAND_SEARCH = 4'd2,
    GAIN_LOW    = 4'd3,
    GAIN_HIGH   = 4'd4,
    GAIN_CALC   = 4'd5,
    FINE_SHORT  = 4'd6,
    FINE_LONG   = 4'd7,
    LOCKED      = 4'd8,
    FAIL        = 4'd9,
    RELOCK      = 4'd10,
    SWITCH      = 4'd11,
    OPEN        = 4'd12
  } seq_t;

  // TIMING
  // A window opened at an edge starts PIPE edges earlier in ring time (sampler, decode and
  // phase registers), so every settle wait is lengthened by that much.
  localparam int PIPE         = 3;
  localparam int RESET_CYCLES = 8;   // with the band settle, 3.7 loaded DAC time constants at ss
  localparam int BAND_SETTLE  = 2;   // bank switch and ring
  localparam int FINE_SETTLE  = 8;   // full-scale DAC step, 3 loaded time constants at ss
  localparam int LOOP_SETTLE  = 8;   // DAC step of half scale before the long loop runs
  localparam int START_SETTLE = 2;   // the short loop absorbs the rest of the DAC step

  // SUPPLY CHANGE
  // The ring core's rail changes one edge after the gate closes, and the gate stays closed for
  // SUPPLY_SETTLE edges after the change while vring settles. A calibration's reset wait covers
  // the same time when its supply changes.
  localparam int SUPPLY_SETTLE = 8;  // vring and the DAC, 32 ns; at most 62 for the wait counter
  localparam int SWITCH_WAIT   = RESET_CYCLES > SUPPLY_SETTLE ? RESET_CYCLES : SUPPLY_SETTLE + 1;

  localparam logic [13:0] FINE_MID  = 14'd32 << 8;
  localparam logic [13:0] FINE_TOP  = 14'd63 << 8;
  localparam logic [9:0]  GAIN_INIT = 10'd73;   // gain word for 36 counts over the fine span
  localparam int          GAIN_DIVIDEND = 2688; // gain word times (span + 1): a loop gain of 1/6 a short window

  // Thresholds in sixteenths of a cycle
  localparam int GEAR_ERROR  = 16;   // 1 cycle on a short window
  localparam int GROUP_ERROR = 16;   // 1 cycle over a group of four short windows, or two
  localparam int LOCK_ERROR  = 16;   // 1 cycle over 64 reference cycles

  // SUPPLY EXCURSIONS
  // A 35 mV excursion moves the ring by about 9%. A long window off by more than 1/64 of its
  // target (2 cycles at N = 8, 4 at N = 16, above a window's quantisation and the code dither)
  // is held rather than integrated, so the correction does not outlast the excursion. Twenty
  // long windows (1.28 us) outlast a 1 us excursion at any alignment with the windows.
  localparam int HOLD_WINDOWS = 20;

  // CALIBRATION BOUNDS
  // A 2.0 GHz target spans about 8 counts over the fine range at ff, so a span under 4 is a
  // curve that does not rise. A calibration that has not locked in 768 reference cycles
  // (3.1 us, twice the cold-start limit) ends in fail, which also catches a fine curve that
  // turns back inside the range while its ends still span enough.
  localparam int SPAN_MIN    = 4;
  localparam int CAL_TIMEOUT = 768;

  // TARGET REACH
  // A new target is within the present band's reach when the code it needs, from the gain
  // word's mean slope (63 * gain / 2688 codes a count), stays inside the fine range. A local
  // slope off the mean can leave the code a few codes short, and the rail rule then steps the
  // band. The integrator's multiplier makes the estimate in a cycle with no window closing.

  seq_t        state;
  logic [5:0]  wait_left;
  logic [2:0]  trial_bit;
  logic [9:0]  count_low;
  logic [9:0]  gain_measured;
  logic        armed;               // excursion hold enabled: locked, or after a relock
  logic [4:0]  hold_left;
  logic        away;                // a lasting excursion was integrated
  logic        away_slow;           // and it slowed the ring
  logic [4:0]  kept_band;
  logic [13:0] kept_fine, fine_prev;
  logic        calibrating;
  logic [10:0] cal_cycles;
  logic        supply_to;           // supply after a change
  seq_t        switch_to;           // state after a change
  logic signed [15:0] history [3];  // last three long-window errors
  logic [1:0]  history_count;

  // WINDOW
  logic        window_run;
  logic        window_is_long;
  logic [3:0]  window_left;
  logic [9:0]  window_start;
  logic        window_end;
  logic signed [15:0] error;

  assign count      = phase - window_start;
  assign window_end = window_run && window_left == 4'd0;
  assign error      = $signed({2'b00, count, 4'b0000})
                    - $signed(window_is_long ? {3'b000, target, 4'b0000} : {5'b00000, target, 2'b00});

  // INTEGRATOR
  // Gain words are fine LSBs of 1/1024 code for each sixteenth of a cycle. The long window
  // uses a quarter of the short gain on four times the count, hence the shifts of 2 and 4.
  // At an eighth, a one-cycle long-window error moved the fine word by about 0.2 code at the
  // top bands, and lock waited several windows for the code to dither to its mean.
  logic signed [11:0] error_clamped, multiplicand;
  logic signed [22:0] product, correction;
  logic signed [23:0] fine_sum;
  logic        rail_high, rail_low;
  logic [13:0] fine_update;

  assign gain          = gain_override != 10'd0 ? gain_override : gain_measured;
  assign error_clamped = error > 16'sd2047 ? 12'sd2047 : error < -16'sd2047 ? -12'sd2047 : error[11:0];
  assign product       = $signed({1'b0, gain}) * multiplicand;
  assign correction    = window_is_long ? (product + 23'sd8) >>> 4 : (product + 23'sd2) >>> 2;
  assign fine_sum      = $signed({10'd0, fine}) - 24'(correction);
  assign rail_high     = fine_sum > 24'sd16383;
  assign rail_low      = fine_sum < 24'sd0;
  assign fine_update   = rail_high ? 14'h3fff : rail_low ? 14'h0000 : fine_sum[13:0];

  logic at_top, at_bottom, push_up, push_down;
  assign at_top    = fine[13:8] == 6'd63;
  assign at_bottom = fine[13:8] == 6'd0;
  assign push_up   = at_top && rail_high;
  assign push_down = at_bottom && rail_low;

  // LOCK AND GEAR TESTS
  logic signed [17:0] span_error;
  logic        error_small, span_small;

  assign span_error  = 18'(error) + 18'(history[0]) + 18'(history[1]) + 18'(history[2]);
  assign span_small  = history_count == 2'd3 && span_error >= -18'(LOCK_ERROR) && span_error <= 18'(LOCK_ERROR);
  assign error_small = error >= -16'(GEAR_ERROR) && error <= 16'(GEAR_ERROR);

  // EXCURSION TESTS
  logic signed [15:0] hold_threshold;
  logic        hold_large, toward_kept;

  assign hold_threshold = $signed({9'd0, target[8:2]});
  assign hold_large     = error > hold_threshold || error < -hold_threshold;
  assign toward_kept    = away_slow ? error > 0 : error < 0;  // the other way to the excursion's

  // GEAR SHIFT
  // Short windows are taken in groups of four. The loop moves to the long window after two
  // groups in a row with every window within a cycle and each group and the pair within a
  // cycle. The two group sums open the 64-cycle lock span. The last group covers 16 reference
  // cycles, as a long window does, so the long loop starts from that group's mean code less
  // one long-window step on its error.
  logic [1:0]  group_windows;
  logic [16:0] group_fine, group_fine_sum;
  logic signed [17:0] group_error, previous_error, group_error_sum;
  logic        group_small, previous_good, group_good;
  logic [13:0] fine_mean;

  assign group_fine_sum   = group_fine + 17'(fine);
  assign group_error_sum  = group_error + 18'(error);
  assign group_good       = group_small && error_small && group_error_sum >= -18'(GROUP_ERROR)
                         && group_error_sum <= 18'(GROUP_ERROR);
  logic signed [17:0] pair_error;
  logic        pair_small;

  assign pair_error       = group_error_sum + previous_error;
  assign pair_small       = pair_error >= -18'(GROUP_ERROR) && pair_error <= 18'(GROUP_ERROR);
  assign fine_mean        = 14'((group_fine_sum + 17'd2) >> 2);

  logic signed [16:0] seed_product;
  logic signed [15:0] seed_sum;
  logic [13:0] fine_seed;

  // A group that passes the test is within 16 sixteenths, so six bits of its error serve.
  assign seed_product = $signed({1'b0, gain}) * $signed(group_error_sum[5:0]);
  assign seed_sum     = $signed({2'b00, fine_mean}) - 16'((seed_product + 17'sd8) >>> 4);
  assign fine_seed    = seed_sum < 16'sd0 ? 14'h0000 : seed_sum > 16'sd16383 ? 14'h3fff : seed_sum[13:0];

  // TARGET CHANGE
  // A new target leaves the held group and span errors stale, so they are dropped and lock
  // must be earned again against the new target. A relock's own change of target is no write.
  logic [8:0] target_seen;

  logic        reach_now, in_reach;
  logic [8:0]  target_from;
  logic signed [9:0]  target_step;
  logic signed [13:0] target_counts;
  logic signed [11:0] reach_error;
  logic signed [25:0] reach_sum;

  // One sixteenth of a long window's count a sixteenth of N, clamped as a window error is; the
  // product times 63 * 256 / (2688 * 16) = 3 / 8 is the fine word's change. A write during a
  // change of supply waits for its end, when the codes are the point's.
  assign reach_now     = target_pending && !window_end && state != SWITCH;
  assign target_step   = $signed({1'b0, target}) - $signed({1'b0, target_from});
  assign target_counts = {target_step, 4'b0000};
  assign reach_error   = target_counts > 14'sd2047 ? 12'sd2047 : target_counts < -14'sd2047 ? -12'sd2047
                       : target_counts[11:0];
  assign multiplicand  = reach_now ? reach_error : error_clamped;
  assign reach_sum     = $signed({12'd0, fine}) + ((26'(product) * 26'sd3) >>> 3);
  assign in_reach      = reach_sum >= 0 && reach_sum <= 26'sd16383;

  // BAND TRIAL
  // A trial keeps its bit when the count is at or below target.
  logic [4:0] band_kept;
  assign band_kept = error <= 16'sd0 ? band : band & ~(5'd1 << trial_bit);

  // GAIN STEP
  // The span count is raised by one before the division, so a count one cycle short of the
  // truth can never make the loop gain exceed its design value. The start code is rounded to
  // a whole code, since a straight line between the counts at fine 0 and 63 misses a curved
  // fine characteristic by several codes, and the narrower division saves six cycles.
  logic signed [10:0] span_count;
  logic [10:0] span_clamped;
  logic signed [10:0] target_offset;
  logic        divider_start, gain_done, fine_done;
  logic [11:0] gain_quotient;
  logic [15:0] fine_dividend, fine_quotient;
  logic [10:0] gain_divisor;

  assign span_count    = $signed({1'b0, count}) - $signed({1'b0, count_low});
  assign span_clamped  = span_count < 11'sd3 ? 11'd3 : span_count > 11'sd1000 ? 11'd1000 : span_count;
  assign target_offset = $signed({2'b00, target}) - $signed({1'b0, count_low});

  logic [10:0] span_held;
  logic signed [10:0] offset_held;

  assign divider_start = state == GAIN_HIGH && window_end;
  assign gain_divisor  = span_clamped + 11'd1;
  assign fine_dividend = 16'(target_offset[9:0]) * 16'd63 + 16'(span_clamped >> 1);

  pcl_divider #(.WIDTH(12), .DIVISOR_WIDTH(11)) gain_divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divider_start),
    .dividend (12'(GAIN_DIVIDEND)),
    .divisor  (gain_divisor),
    .quotient (gain_quotient),
    .done     (gain_done)
  );

  pcl_divider #(.WIDTH(16), .DIVISOR_WIDTH(11)) fine_divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divider_start),
    .dividend (fine_dividend),
    .divisor  (span_clamped),
    .quotient (fine_quotient),
    .done     (fine_done)
  );

  // NEXT STATE
  seq_t        state_next, switch_to_next;
  logic [4:0]  band_next, kept_band_next, hold_left_next;
  logic [13:0] fine_next, kept_fine_next, fine_prev_next;
  logic [9:0]  gain_measured_next, count_low_next, window_count_next;
  logic [5:0]  wait_left_next;
  logic [2:0]  trial_bit_next;
  logic [10:0] cal_cycles_next, span_held_next;
  logic signed [10:0] offset_held_next;
  logic signed [15:0] history_next [3];
  logic [1:0]  history_count_next, group_windows_next;
  logic [3:0]  window_left_next;
  logic [16:0] group_fine_next;
  logic signed [17:0] group_error_next, previous_error_next;
  logic [8:0]  target_seen_next, target_from_next;
  logic        lock_next, lol_next, cal_fail_next, armed_next, away_next, away_slow_next, calibrating_next;
  logic        window_run_next, window_is_long_next, window_done_next, window_long_next, hold_started_next;
  logic        fallback_next, clk_en_next, supply_to_next, group_small_next, previous_good_next;
  logic        target_pending_next, window_opened;

  // SEQUENCE
  task automatic open_window(input logic long_window);
    window_run_next     = 1'b1;
    window_is_long_next = long_window;
    window_left_next    = long_window ? 4'd15 : 4'd3;
    window_opened       = 1'b1;
  endtask

  task automatic clear_groups();
    group_windows_next = '0;
    group_fine_next    = '0;
    group_error_next   = '0;
    group_small_next   = 1'b1;
    previous_good_next = 1'b0;
  endtask

  task automatic pause(input int cycles);
    window_run_next = 1'b0;
    wait_left_next  = 6'(cycles + PIPE - 1);
  endtask

  task automatic disarm();
    armed_next     = 1'b0;
    hold_left_next = '0;
    away_next      = 1'b0;
  endtask

  // The band search runs the ring above its target, so the gate closes here and opens after the
  // gain step.
  task automatic restart(input logic to_mode);
    state_next       = RESET;
    band_next        = '0;
    fine_next        = FINE_MID;
    lock_next        = 1'b0;
    cal_fail_next    = 1'b0;
    window_run_next  = 1'b0;
    wait_left_next   = to_mode != fallback ? 6'(SWITCH_WAIT - 1) : 6'(RESET_CYCLES - 1);
    calibrating_next = 1'b1;
    cal_cycles_next  = '0;
    clk_en_next      = 1'b0;
    supply_to_next   = to_mode;
  endtask

  // Gate first, then the rail and the codes in SWITCH
  task automatic change_supply(input logic to_mode, input seq_t then);
    state_next     = SWITCH;
    switch_to_next = then;
    supply_to_next = to_mode;
    clk_en_next    = 1'b0;
    band_next      = band;
    fine_next      = fine;
  endtask

  task automatic relock_to(input logic [4:0] to_band, input logic [13:0] to_fine, input logic [9:0] to_gain);
    state_next         = RELOCK;
    band_next          = to_band;
    fine_next          = to_fine;
    gain_measured_next = to_gain;
    lock_next          = 1'b0;
    cal_fail_next      = 1'b0;
    armed_next         = 1'b1;
    hold_left_next     = '0;
    away_next          = 1'b0;
    kept_band_next     = to_band;
    kept_fine_next     = to_fine;
    fine_prev_next     = to_fine;
    calibrating_next   = 1'b0;
    pause(LOOP_SETTLE);
  endtask

  // NEXT STATE LOGIC
  // Plain always @* because Verilator takes the tasks' writes under always_comb for a second
  // driver. Neither simulator looks inside a task for the block's inputs, so the tasks read
  // only their arguments and signals that the block reads itself, and a window's start phase
  // is loaded by a flag.
  always @* begin
    state_next           = state;
    band_next            = band;
    fine_next            = fine;
    gain_measured_next   = gain_measured;
    lock_next            = lock;
    lol_next             = lol;
    cal_fail_next        = cal_fail;
    wait_left_next       = wait_left;
    armed_next           = armed;
    hold_left_next       = hold_left;
    away_next            = away;
    away_slow_next       = away_slow;
    calibrating_next     = calibrating;
    history_count_next   = history_count;
    window_run_next      = window_run;
    window_done_next     = window_done;
    hold_started_next    = hold_started;
    fallback_next        = fallback;
    clk_en_next          = clk_en;
    supply_to_next       = supply_to;
    switch_to_next       = switch_to;
    group_windows_next   = group_windows;
    group_small_next     = group_small;
    previous_good_next   = previous_good;
    target_pending_next  = target_pending;
    trial_bit_next       = trial_bit;
    count_low_next       = count_low;
    kept_band_next       = kept_band;
    kept_fine_next       = kept_fine;
    fine_prev_next       = fine_prev;
    cal_cycles_next      = cal_cycles;
    for (int i = 0; i < 3; i++) history_next[i] = history[i];
    window_is_long_next  = window_is_long;
    window_left_next     = window_left;
    window_opened        = 1'b0;
    window_count_next    = window_count;
    window_long_next     = window_long;
    span_held_next       = span_held;
    offset_held_next     = offset_held;
    group_fine_next      = group_fine;
    group_error_next     = group_error;
    previous_error_next  = previous_error;
    target_seen_next     = target_seen;
    target_from_next     = target_from;

    window_done_next   = 1'b0;
    hold_started_next  = 1'b0;
    target_seen_next   = target;
    if (lol_clear) lol_next = 1'b0;
    if (window_run) window_left_next = window_left - 4'd1;
    if (wait_left != 0) wait_left_next = wait_left - 6'd1;
    if (calibrating && cal_cycles != 11'(CAL_TIMEOUT)) cal_cycles_next = cal_cycles + 11'd1;

    // Commands
    if (!enable) begin
      target_pending_next = 1'b0;
      state_next       = IDLE;
      window_run_next  = 1'b0;
      lock_next        = 1'b0;
      calibrating_next = 1'b0;
      disarm();
    end else if (start || (go && !point_valid)) begin
      target_pending_next = 1'b0;
      restart(mode);
      lol_next = 1'b0;
      disarm();
    end else if (go) begin
      target_pending_next = 1'b0;
      relock_to(point_band, point_fine, point_gain);
      lol_next = 1'b0;
      if (point_mode != fallback) change_supply(point_mode, RELOCK);
    end else if (preset) begin
      target_pending_next = 1'b0;
      state_next       = FINE_SHORT;
      band_next        = preset_band;
      fine_next        = preset_fine;
      lock_next        = 1'b0;
      lol_next         = 1'b0;
      cal_fail_next    = 1'b0;
      calibrating_next = 1'b0;
      disarm();
      clear_groups();
      pause(0);
      clk_en_next      = 1'b1;
      if (mode != fallback) change_supply(mode, FINE_SHORT);
    end else if (open_loop) begin
      target_pending_next = 1'b0;
      state_next       = OPEN;
      lock_next        = 1'b0;
      calibrating_next = 1'b0;
      disarm();
      pause(FINE_SETTLE);
      clk_en_next      = 1'b1;
      if (mode != fallback) change_supply(mode, OPEN);
    end else if (calibrating && cal_cycles == 11'(CAL_TIMEOUT)) begin
      state_next       = FAIL;
      cal_fail_next    = 1'b1;
      lock_next        = 1'b0;
      window_run_next  = 1'b0;
      calibrating_next = 1'b0;
      disarm();
    end else begin

      // Window record for the testbench
      if (window_end) begin
        window_done_next  = 1'b1;
        window_count_next = count;
        window_long_next  = window_is_long;
      end

      case (state)
        IDLE: window_run_next = 1'b0;

        // A failed calibration may have left the ring above its target
        FAIL: begin
          window_run_next = 1'b0;
          clk_en_next     = 1'b0;
        end

        RESET: begin
          if (fallback != supply_to) fallback_next = supply_to;
          if (wait_left == 0) begin
            state_next     = BAND_SEARCH;
            band_next      = 5'b10000;
            trial_bit_next = 3'd4;
            pause(BAND_SETTLE);
          end
        end

        // Rail and codes one edge after the gate closed, then the settling wait
        SWITCH:
          if (fallback != supply_to) begin
            fallback_next  = supply_to;
            band_next      = switch_to == RELOCK ? kept_band : preset_band;
            fine_next      = switch_to == RELOCK ? kept_fine : preset_fine;
            wait_left_next = 6'(SUPPLY_SETTLE - 1);
          end else if (wait_left == 0) begin
            state_next = switch_to;
            if (switch_to != RELOCK) clk_en_next = 1'b1;
            pause(0);
          end

        // Codes from the registers, back-to-back windows, never integrated
        OPEN: begin
          band_next = preset_band;
          fine_next = preset_fine;
          if (window_end || wait_left == 0 && !window_run) open_window(!hold_short);
        end

        // Trial bits on 4-cycle windows, the last two on 16-cycle windows
        BAND_SEARCH:
          if (window_end) begin
            if (trial_bit == 3'd0) begin
              state_next = GAIN_LOW;
              band_next  = band_kept;
              fine_next  = '0;
              pause(FINE_SETTLE);
            end else begin
              trial_bit_next = trial_bit - 3'd1;
              band_next      = band_kept | (5'd1 << (trial_bit - 3'd1));
              pause(BAND_SETTLE);
            end
          end else if (wait_left == 0 && !window_run) begin
            open_window(trial_bit < 3'd2);
          end

        GAIN_LOW:
          if (window_end) begin
            state_next     = GAIN_HIGH;
            count_low_next = count;
            fine_next      = FINE_TOP;
            pause(FINE_SETTLE);
          end else if (wait_left == 0 && !window_run) begin
            open_window(1'b1);
          end

        GAIN_HIGH:
          if (window_end && span_count < 11'(SPAN_MIN)) begin
            state_next       = FAIL;
            cal_fail_next    = 1'b1;
            window_run_next  = 1'b0;
            calibrating_next = 1'b0;
          end else if (window_end) begin
            state_next      = GAIN_CALC;
            window_run_next = 1'b0;
            fine_next       = FINE_MID;  // DAC heads for mid-scale during the division
            span_held_next   = span_clamped;
            offset_held_next = target_offset;
          end else if (wait_left == 0 && !window_run) begin
            open_window(1'b1);
          end

        // Gain word 2688 / (span + 1) sets a loop gain of 1/6 a short window on the span's
        // mean slope. The sampler pipeline and the DAC pole peak the loop, a locked code sees
        // up to 1.2 times the mean slope, and a band step after the gain step keeps the word
        // of the band below, 1.25 times too large: at 3/16 that start measured 4.7 MHz against
        // the 5 MHz bound. The start code interpolates the target between the counts at fine
        // 0 and fine 63.
        GAIN_CALC:
          if (fine_done) begin
            gain_measured_next = gain_quotient[9:0];
            state_next         = FINE_SHORT;
            clk_en_next        = 1'b1;
            clear_groups();
            fine_next          = offset_held <= 11'sd0 ? 14'd0
                           : offset_held >= $signed(span_held) ? FINE_TOP : {fine_quotient[5:0], 8'd0};
            pause(START_SETTLE);
          end

        FINE_SHORT:
          if (window_end) begin
            if (push_up || push_down) begin
              if ((push_up && band == 5'd31) || (push_down && band == 5'd0)) begin
                state_next       = FAIL;
                cal_fail_next    = 1'b1;
                window_run_next  = 1'b0;
                calibrating_next = 1'b0;
                fine_next        = fine_update;
              end else begin
                band_next = push_up ? band + 5'd1 : band - 5'd1;
                fine_next = FINE_MID;
                clear_groups();
                pause(LOOP_SETTLE);
              end
            end else begin
              fine_next = fine_update;
              open_window(1'b0);
              if (group_windows != 2'd3) begin
                group_windows_next = group_windows + 2'd1;
                group_fine_next    = group_fine_sum;
                group_error_next   = group_error_sum;
                group_small_next   = group_small && error_small;
              end else begin
                clear_groups();
                if (group_good) begin
                  previous_good_next  = 1'b1;
                  previous_error_next = group_error_sum;
                  if (previous_good && pair_small && !hold_short) begin
                    state_next         = FINE_LONG;
                    fine_next          = fine_seed;
                    history_next[0]    = 16'(group_error_sum);
                    history_next[1]    = 16'(previous_error);
                    history_count_next = 2'd2;
                    open_window(1'b1);
                  end
                end
              end
            end
          end else if (wait_left == 0 && !window_run) begin
            open_window(1'b0);
          end

        FINE_LONG, LOCKED, RELOCK:
          if (state == RELOCK) begin
            if (wait_left == 0) begin
              state_next         = FINE_LONG;
              clk_en_next        = 1'b1;
              history_count_next = '0;
              open_window(1'b1);
            end
          end else if (window_end && armed && hold_large && away && toward_kept) begin
            // The supply is back after a lasting excursion: return to the codes from before it
            // at once, and hold the window that the return may straddle.
            band_next          = kept_band;
            fine_next          = kept_fine;
            fine_prev_next     = kept_fine;
            away_next          = 1'b0;
            hold_left_next     = 5'(HOLD_WINDOWS);
            history_count_next = '0;
            if (band != kept_band) pause(BAND_SETTLE);
            else open_window(1'b1);
          end else if (window_end && armed && hold_large && !away && hold_left == 0) begin
            // An excursion starts. The window before may have carried part of it, so its step is undone.
            kept_band_next    = band;
            kept_fine_next    = fine_prev;
            fine_next         = fine_prev;
            hold_left_next    = 5'(HOLD_WINDOWS);
            hold_started_next = 1'b1;
            open_window(1'b1);
          end else if (window_end && armed && hold_large && hold_left > 5'd1) begin
            hold_left_next = hold_left - 5'd1;
            open_window(1'b1);
          end else if (window_end && armed && !hold_large && hold_left != 0) begin
            // The window that ends an excursion is not integrated either.
            hold_left_next = '0;
            open_window(1'b1);
          end else if (window_end) begin
            if (armed && hold_large && hold_left == 5'd1) begin
              // The error outlasted the hold: integrate it, and flag loss of lock.
              hold_left_next     = '0;
              away_next          = 1'b1;
              away_slow_next     = error < 0;
              lol_next           = 1'b1;
              lock_next          = 1'b0;
              state_next         = FINE_LONG;
              history_count_next = '0;
            end
            // In lock a code at its rail holds there while the window is within the hold
            // threshold, so a target at a band's edge cannot step the band just after lock.
            if ((push_up || push_down) && !(state == LOCKED && !hold_large)) begin
              if ((push_up && band == 5'd31) || (push_down && band == 5'd0)) begin
                // No band left: flag loss of lock and hold the rail
                lol_next           = 1'b1;
                lock_next          = 1'b0;
                state_next         = FINE_LONG;
                fine_next          = fine_update;
                fine_prev_next     = fine;
                history_count_next = '0;
                open_window(1'b1);
              end else begin
                band_next          = push_up ? band + 5'd1 : band - 5'd1;
                fine_next          = FINE_MID;
                fine_prev_next     = FINE_MID;
                history_count_next = '0;
                pause(LOOP_SETTLE);
              end
            end else begin
              fine_next       = fine_update;
              fine_prev_next  = fine;
              open_window(1'b1);
              history_next[0] = error;
              history_next[1] = history[0];
              history_next[2] = history[1];
              if (history_count != 2'd3) history_count_next = history_count + 2'd1;
              if (state == FINE_LONG && span_small) begin
                state_next       = LOCKED;
                lock_next        = 1'b1;
                calibrating_next = 1'b0;
                if (!armed) begin
                  armed_next     = 1'b1;
                  kept_band_next = band;
                  kept_fine_next = fine;
                end
              end
            end
          end else if (wait_left == 0 && !window_run) begin
            open_window(1'b1);
          end

        default: state_next = IDLE;
      endcase

      // A new target that the present band reaches keeps the codes, with the hold off until lock
      // is earned again, so a small step of N is a plain step. Beyond that reach the loop relocks
      // through a stored point of the new target, or calibrates again. During the band search
      // and the gain step the codes say nothing of the new target, so calibration starts over.
      if (reach_now) begin
        target_pending_next = 1'b0;
        history_count_next  = '0;
        clear_groups();
        disarm();
        case (state)
          RESET, BAND_SEARCH, GAIN_LOW, GAIN_HIGH, GAIN_CALC: restart(supply_to);
          FINE_SHORT, FINE_LONG, LOCKED, RELOCK:
            if (in_reach) begin
              if (state == LOCKED) state_next = FINE_LONG;
              lock_next = 1'b0;
            end else if (match_valid) begin
              relock_to(match_band, match_fine, match_gain);
            end else begin
              restart(supply_to);
            end
          default: ;
        endcase
      end

      if (target_write) begin
        target_pending_next = 1'b1;
        if (!target_pending) target_from_next = target_seen;
      end

      // A deliberate supply move is followed on the short window, which the gear shift leaves
      // again once the loop has settled.
      if (track) begin
        disarm();
        history_count_next = '0;
        if (state == FINE_LONG || state == LOCKED) begin
          state_next = FINE_SHORT;
          lock_next  = 1'b0;
          clear_groups();
        end
      end
    end
  end

  // CONTROL STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      band           <= '0;
      fine           <= FINE_MID;
      gain_measured  <= GAIN_INIT;
      lock           <= 1'b0;
      lol            <= 1'b0;
      cal_fail       <= 1'b0;
      wait_left      <= '0;
      armed          <= 1'b0;
      hold_left      <= '0;
      away           <= 1'b0;
      away_slow      <= 1'b0;
      calibrating    <= 1'b0;
      history_count  <= '0;
      window_run     <= 1'b0;
      window_done    <= 1'b0;
      hold_started   <= 1'b0;
      fallback       <= 1'b0;
      clk_en         <= 1'b1;
      supply_to      <= 1'b0;
      switch_to      <= RELOCK;
      group_windows  <= '0;
      group_small    <= 1'b1;
      previous_good  <= 1'b0;
      target_pending <= 1'b0;
    end else begin
      state          <= state_next;
      band           <= band_next;
      fine           <= fine_next;
      gain_measured  <= gain_measured_next;
      lock           <= lock_next;
      lol            <= lol_next;
      cal_fail       <= cal_fail_next;
      wait_left      <= wait_left_next;
      armed          <= armed_next;
      hold_left      <= hold_left_next;
      away           <= away_next;
      away_slow      <= away_slow_next;
      calibrating    <= calibrating_next;
      history_count  <= history_count_next;
      window_run     <= window_run_next;
      window_done    <= window_done_next;
      hold_started   <= hold_started_next;
      fallback       <= fallback_next;
      clk_en         <= clk_en_next;
      supply_to      <= supply_to_next;
      switch_to      <= switch_to_next;
      group_windows  <= group_windows_next;
      group_small    <= group_small_next;
      previous_good  <= previous_good_next;
      target_pending <= target_pending_next;
    end

  // DATAPATH
  // Every one of these is written before it is read: trial and gain-step words in the state
  // that uses them, the window's words when it opens, the groups on entry to the short loop,
  // the history and the kept codes under history_count and armed, the time-out under
  // calibrating, the old target under target_pending. None needs a reset.
  always_ff @(posedge clk) begin
    trial_bit      <= trial_bit_next;
    count_low      <= count_low_next;
    kept_band      <= kept_band_next;
    kept_fine      <= kept_fine_next;
    fine_prev      <= fine_prev_next;
    cal_cycles     <= cal_cycles_next;
    for (int i = 0; i < 3; i++) history[i] <= history_next[i];
    window_is_long <= window_is_long_next;
    window_left    <= window_left_next;
    if (window_opened) window_start <= phase;
    window_count   <= window_count_next;
    window_long    <= window_long_next;
    span_held      <= span_held_next;
    offset_held    <= offset_held_next;
    group_fine     <= group_fine_next;
    group_error    <= group_error_next;
    previous_error <= previous_error_next;
    target_seen    <= target_seen_next;
    target_from    <= target_from_next;
  end

  assign seq_state = state;
  assign lol_cause = 2'b00;
  assign busy      = !(state == IDLE || state == LOCKED || state == FAIL || state == OPEN);
  assign holding   = hold_left != 0;

  // Telemetry takes the loop's and open loop's long windows, not the calibration's
  assign loop_window = window_end && window_is_long && !(state == BAND_SEARCH || state == GAIN_LOW || state == GAIN_HIGH);

endmodule
