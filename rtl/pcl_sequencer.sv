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
    OPEN        = 4'd12,
    CARRY       = 4'd13,
    MOVE        = 4'd14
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
  localparam int RELOCK_SETTLE = 4;  // a relock's DAC step, 2 time constants at ss mid-code: under 0.1% in its first window
  localparam int STEP_SETTLE  = 8;   // an acquisition step of 1/24 or more, as FINE_SETTLE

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
  // A 35 mV excursion moves the ring by about 9%. In lock a long window off by more than 1/64
  // of its target (2 cycles at N = 8, 4 at N = 16, above a window's quantisation and the code
  // dither) starts a ride: it is not integrated and the codes go back to the reference codes.
  // A ride ends on two windows in a row within the threshold, so windows either side of it
  // cannot stall the loop. Twenty long windows (1.28 us) outlast a 1 us excursion at any
  // alignment with the windows.
  localparam int HOLD_WINDOWS = 20;

  // An acquisition (a relock, a carry or a TARGET jump) runs on long windows and steps by 15/16
  // of the error on the gain word's mean slope, from the middle of the present code, since the
  // windows measured that code. A window's count moves by up to a count either way with the
  // sampler's per-state decisions, so windows agree within two counts. Two that agree, with a
  // mean of at most 17/512 of target (3.3%, a point stored 10 mV off), step on their sum, and
  // three on theirs; a 35 mV droop (9 to 10% of the ring) of 50 ns reads 3.5% over any two
  // windows it falls in. A sum inside the
  // dead zone (0.29% a window either way) takes no step, and three inside it end the
  // acquisition, as does a third window within 1/64 of target when they disagree. A local slope
  // of 0.8 to 1.25 times the mean leaves up to a fifth of the error, so after a step one window
  // beyond a count steps by half its own error. While the gate waits after a go up, the steps
  // aim T/512 low, step down by 16/16 and up by 14/16, and the top of three windows' dead zone
  // is the gate's bound, so the ring lands where the gate can open; a pair just above target
  // keeps its dead zone, since the gate opens on windows in a row. A step of at most a count (3-window
  // scale) down opens the next window at once, since its DAC tail reads high; one up waits the
  // pipeline, and a larger one START_SETTLE, or STEP_SETTLE from 1/24. A window off by 1/16 or
  // more is taken for an excursion and ridden, at once from 3/32, and an error at a go that
  // outlasts the hold is acquired. A step outward from the code at a fine rail carries, since no
  // code of the band reaches further. A carry of a calibration from cold keeps three windows
  // within a count, steps only beyond 1/64 and ends on a window within it, so the cold start
  // keeps its time. The short loop is left to a calibration from cold, since at N = 8 one count
  // of a short window moves its code by half a percent of the ring's frequency. The window after
  // a carry's band switch takes its step at once, since the landing is known to be low.

  // LOCK TRUTH
  // In lock, lock falls when the last four long windows together are off by more than the
  // hold threshold, 0.39% of their span, or a block of eight (128 cycles) by more than 0.24%,
  // so a slow drift's lag of 0.1 to 0.2% keeps it and a ramp of 35 mV in 10 us (0.4%) does not.
  // A block's counts add up to the ring's phase over it within one count, 0.1% at N = 8. Lock
  // is not earned at a fine rail with the error pushing outward, since a carry would follow it.

  // CARRY
  // A carry moves the fine code so the ring lands low in the next band. The band step is a
  // table from the ring's fits at tt, ss and ff (the largest step up, the smallest step down,
  // with 10% margin), in 1/1024 of the frequency, and the fine span comes from the gain word:
  // a step s at N16 is 6 * s * N16 * gain fine-word LSBs, since gain = 2688 / (span + 1). The
  // measured gain serves, never an override. A landing code that no band of the fits allows (a
  // gain word that is not the band's, from a point written by software) is replaced by the code
  // that lands low at every corner. The acquisition that follows corrects the landing, or the
  // short loop under hold_short. The tables are generated by benches/carry_table.py from the
  // model bench's fits at tt, ss and ff of the CI run at 20d61c8.
  localparam logic [5:0] CARRY_UP_HIGHEST   = 6'd47;   // highest code of equal frequency up, ff
  localparam logic [5:0] CARRY_UP_SAFE      = 6'd26;   // lowest such code, ss
  localparam logic [5:0] CARRY_DOWN_HIGHEST = 6'd34;   // highest code of equal frequency down, ss
  localparam logic [5:0] CARRY_DOWN_SAFE    = 6'd15;   // lowest such code, ff

  function automatic logic [7:0] step_up(input logic [4:0] from_band);
    case (from_band)
      5'd0: return 8'd33;    5'd1: return 8'd34;    5'd2: return 8'd35;    5'd3: return 8'd36;
      5'd4: return 8'd37;    5'd5: return 8'd38;    5'd6: return 8'd40;    5'd7: return 8'd39;
      5'd8: return 8'd43;    5'd9: return 8'd44;    5'd10: return 8'd46;   5'd11: return 8'd48;
      5'd12: return 8'd50;   5'd13: return 8'd52;   5'd14: return 8'd54;   5'd15: return 8'd54;
      5'd16: return 8'd60;   5'd17: return 8'd63;   5'd18: return 8'd67;   5'd19: return 8'd71;
      5'd20: return 8'd75;   5'd21: return 8'd79;   5'd22: return 8'd85;   5'd23: return 8'd88;
      5'd24: return 8'd98;   5'd25: return 8'd105;  5'd26: return 8'd115;  5'd27: return 8'd125;
      5'd28: return 8'd134;  5'd29: return 8'd140;  5'd30: return 8'd142;
      default: return 8'd142;
    endcase
  endfunction

  function automatic logic [7:0] step_down(input logic [4:0] from_band);
    case (from_band)
      5'd1: return 8'd22;    5'd2: return 8'd22;    5'd3: return 8'd23;    5'd4: return 8'd23;
      5'd5: return 8'd24;    5'd6: return 8'd24;    5'd7: return 8'd25;    5'd8: return 8'd25;
      5'd9: return 8'd27;    5'd10: return 8'd27;   5'd11: return 8'd29;   5'd12: return 8'd29;
      5'd13: return 8'd30;   5'd14: return 8'd31;   5'd15: return 8'd33;   5'd16: return 8'd31;
      5'd17: return 8'd35;   5'd18: return 8'd36;   5'd19: return 8'd38;   5'd20: return 8'd39;
      5'd21: return 8'd41;   5'd22: return 8'd42;   5'd23: return 8'd44;   5'd24: return 8'd45;
      5'd25: return 8'd49;   5'd26: return 8'd50;   5'd27: return 8'd53;   5'd28: return 8'd55;
      5'd29: return 8'd59;   5'd30: return 8'd61;   5'd31: return 8'd64;
      default: return 8'd22;
    endcase
  endfunction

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
  logic        armed;               // rides enabled: after lock, or a long window within threshold
  logic        acquiring;           // a relock or a carry, until lock
  logic        riding;
  logic        ride_wide;           // a ride from an acquisition, on its 1/16 threshold
  logic [4:0]  hold_count;          // long windows since the ride started
  logic        within_once;         // the ride's last window was within threshold
  logic        outlasted;           // ride mode: the hold ran out and the codes stay
  logic        away;                // default mode: an excursion that outlasted the hold is followed
  logic        away_slow;           // and it slowed the ring
  logic        boost;               // an acquisition: long windows take big steps
  logic        acq_stepped;         // the acquisition has taken a step
  logic        acq_quick;           // a carry of a calibration from cold, which ends within threshold
  logic        acq_carried;         // the acquisition follows a carry
  logic [10:0] step_size;           // magnitude of its last step's total
  logic [4:0]  ref_band, move_band;
  logic [13:0] ref_fine;
  logic        carry_up;
  logic        gate_wait;           // a relock that may run the ring fast holds the gate closed
  logic signed [9:0] gate_prev [3]; // and the long windows before at the same codes
  logic [1:0]  gate_count;
  logic [1:0]  gate_soon;           // edges until the gate opens after a step down
  logic [1:0]  cause;               // of lol: hold outlasted, band end
  seq_t        move_to;             // state after a move up in band
  logic        calibrating;
  logic [10:0] cal_cycles;
  logic        supply_to;           // supply after a change
  seq_t        switch_to;           // state after a change
  logic signed [9:0]  history [3];  // last three long-window errors, clamped to 32 counts
  logic signed [17:0] block_sum;    // errors of the present block of eight in lock
  logic [2:0]  block_windows;
  logic [1:0]  history_count;

  // WINDOW
  logic        window_run;
  logic        window_is_long;
  logic [3:0]  window_left;
  logic [9:0]  window_start;
  logic        window_end;
  logic signed [15:0] error;

  // EXCURSION, ACQUISITION AND CARRY WORDS
  logic signed [15:0] hold_threshold, wide_threshold;
  logic        hold_large, wide_large, toward_reference, at_reference, ride_within;
  logic signed [10:0] apart_first, apart_second, apart_third;
  logic signed [11:0] agreed;
  logic signed [15:0] agreed_scaled;
  logic signed [14:0] landing_scaled;
  logic signed [11:0] step_long_value, step_short_value, step_operand, carry_operand, carry_span;
  logic        confirmed, boost_now, stepping, step_long, beyond, settled_sum, single, acq_end;
  logic signed [10:0] pair_sum, pair_plain, agree_limit, pair_low, aim, aimed, aimed_size;
  logic signed [11:0] three_sum, three_plain, settle_low, settle_high;
  logic        paired, pair_step;
  logic signed [10:0] pair_limit;
  logic [10:0] error_size;
  logic        carry_second;        // the carry's second edge
  logic [9:0]  carry_n16;
  logic [13:0] carry_fine, carry_landing;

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
  logic signed [22:0] product, rounded, correction;
  logic [1:0]  correction_shift;
  logic signed [23:0] fine_sum, step_far;
  logic        rail_high, rail_low;
  logic [13:0] fine_update;

  assign gain          = gain_override != 10'd0 ? gain_override : gain_measured;
  assign error_clamped = error > 16'sd2047 ? 12'sd2047 : error < -16'sd2047 ? -12'sd2047 : error[11:0];
  assign product       = $signed({1'b0, state != CARRY ? gain : carry_second ? carry_n16 : gain_measured})
                       * multiplicand;
  // One rounding adder serves every shift: 2 for a short window and a landing step, 3 for an
  // acquisition step, 4 for a long window
  assign correction_shift = stepping ? (step_long ? 2'd3 : 2'd2) : window_is_long ? 2'd0 : 2'd2;
  assign rounded          = product + (correction_shift == 2'd0 ? 23'sd8 : correction_shift == 2'd3 ? 23'sd4 : 23'sd2);
  assign correction       = correction_shift == 2'd0 ? rounded >>> 4 : correction_shift == 2'd3 ? rounded >>> 3
                          : rounded >>> 2;
  assign fine_sum      = $signed({10'd0, stepping && step_long ? {fine[13:8], 8'h80} : fine}) - 24'(correction);
  assign step_far      = fine_sum - 24'(correction >>> 3);   // a step an eighth longer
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
  logic        error_small, span_small, span_lost, stalled_up, stalled_down, locked_up, locked_down, rail_up, rail_down;
  logic signed [17:0] block_error, block_limit, rail_margin;
  logic        block_lost;

  assign span_error  = 18'(error) + 18'(history[0]) + 18'(history[1]) + 18'(history[2]);
  assign span_small  = history_count == 2'd3 && span_error >= -18'(LOCK_ERROR) && span_error <= 18'(LOCK_ERROR)
                     && !(at_top && span_error < 0) && !(at_bottom && span_error > 0);
  // A long loop that would lock at a fine rail with the error pushing outward, on the span and on
  // the window just closed, carries instead. In lock the integrator's push carries only once the
  // last four windows push outward by 3/4 of the hold threshold (0.29%), since a code dithering
  // at its rail reads windows either side of target and a carry costs a few percent for a few
  // windows.
  assign rail_margin  = 18'((hold_threshold * 16'sd3) >>> 2);
  assign stalled_up   = state == FINE_LONG && history_count == 2'd3 && at_top && error < 0
                     && span_error < 0 && span_error >= -18'(LOCK_ERROR);
  assign stalled_down = state == FINE_LONG && history_count == 2'd3 && at_bottom && error > 0
                     && span_error > 0 && span_error <= 18'(LOCK_ERROR);
  assign locked_up    = history_count == 2'd3 && span_error < -rail_margin;
  assign locked_down  = history_count == 2'd3 && span_error > rail_margin;
  assign rail_up      = state == LOCKED ? push_up && locked_up : push_up || stalled_up;
  assign rail_down    = state == LOCKED ? push_down && locked_down : push_down || stalled_down;
  assign block_error = 18'(block_sum) + 18'(error);
  assign block_limit = 18'(({9'd0, target} * 18'd5) >> 4);
  assign block_lost  = block_windows == 3'd7 && (block_error > block_limit || block_error < -block_limit);
  assign span_lost   = history_count == 2'd3 && (span_error < -18'(hold_threshold) || span_error > 18'(hold_threshold));
  assign error_small = error >= -16'(GEAR_ERROR) && error <= 16'(GEAR_ERROR);

  // GATE AFTER A RELOCK UP
  // A window's count is off the ring's cycles by under a count and a quarter (the sampler's
  // per-state decisions at ss, 0.19 cycle), and so is the sum of windows in a row, so k windows
  // show the ring at most 0.5% above target when their error is within 0.08 k N16 sixteenths
  // less 20. Windows count in a row at the same codes: the long law's steps and a step down of
  // at most a count, whose DAC tail reads high, keep the run.
  logic signed [12:0] gate_sum [4];
  logic signed [12:0] gate_bound [4];
  logic        gate_shown, gate_shown_step;
  logic signed [12:0] gate_credit [4];

  always_comb begin
    gate_sum[0] = 13'(error_clamped);
    for (int k = 1; k < 4; k++) gate_sum[k] = gate_sum[k - 1] + 13'(gate_prev[k - 1]);
    for (int k = 0; k < 4; k++) gate_bound[k] = 13'((17'(target) * 17'(41 * (k + 1))) >> 9) - 13'sd20;
    gate_shown = 1'b0;
    for (int k = 0; k < 4; k++)
      if (k <= int'(gate_count) && gate_sum[k] <= gate_bound[k]) gate_shown = 1'b1;
  end

  // A step down of the acquisition lowers the ring by at least 9/16 of its aim, so windows just
  // above the bound may open the gate at that step
  always_comb begin
    gate_shown_step = 1'b0;
    for (int k = 0; k < 4; k++) begin
      gate_credit[k] = agreed > 0 ? 13'((15'(agreed) * 15'(3 * (k + 1))) >>> 4) : 13'sd0;
      if (k <= int'(gate_count) && gate_sum[k] <= gate_bound[k] + gate_credit[k]) gate_shown_step = 1'b1;
    end
  end

  // ACQUISITION STEP

  // Each window's error is clamped to 32 counts, twice W at N = 16; a larger error is stepped
  // in parts
  function automatic logic signed [9:0] acquired(input logic signed [15:0] value);
    return value > 16'sd511 ? 10'sd511 : value < -16'sd511 ? -10'sd511 : value[9:0];
  endfunction

  logic signed [9:0]  acq_error, acq_first, acq_second;
  logic signed [10:0] wide_sum;
  logic        wide_agreed, huge, ride_now;

  assign acq_error      = acquired(error);
  assign acq_first      = history[0];
  assign acq_second     = history[1];
  assign apart_first    = 11'(acq_error) - 11'(acq_first);
  assign apart_second   = 11'(acq_error) - 11'(acq_second);
  assign apart_third    = 11'(acq_first) - 11'(acq_second);
  assign agree_limit    = acq_quick ? 11'sd16 : 11'sd32;
  assign confirmed      = history_count >= 2'd2 && apart_first >= -agree_limit && apart_first <= agree_limit
                       && apart_second >= -agree_limit && apart_second <= agree_limit
                       && apart_third >= -agree_limit && apart_third <= agree_limit;
  // Dead zones: 0.29% a window either way, or for three while the gate waits up to its bound above target
  assign pair_low       = ({2'd0, target} * 11'd3) >> 5 < 11'd16 ? 11'sd16 : $signed(11'(({2'd0, target} * 11'd3) >> 5));
  assign settle_low     = acq_quick || target < 9'd114 ? 12'sd16 : $signed(12'(({3'd0, target} * 12'd9) >> 6));
  assign settle_high    = gate_wait && !acq_quick ? 12'(gate_bound[2]) : settle_low;
  assign aim            = gate_wait ? $signed({7'd0, target[8:5]}) : 11'sd0;
  assign aimed          = 11'(acq_error) + aim;
  assign aimed_size     = aimed[10] ? -aimed : aimed;
  assign pair_plain     = 11'(acq_error) + 11'(acq_first);
  assign pair_sum       = pair_plain + {aim[9:0], 1'b0};
  assign pair_limit     = $signed({2'b00, target}) + $signed({6'd0, target[8:4]});
  assign paired         = !acq_quick && history_count >= 2'd1 && apart_first >= -11'sd32 && apart_first <= 11'sd32
                       && pair_plain >= -pair_limit && pair_plain <= pair_limit;
  assign pair_step      = paired && !confirmed && (pair_plain > pair_low || pair_plain < -pair_low);
  assign beyond         = !error_small;
  assign error_size     = acq_error[9] ? 11'(-acq_error) : 11'(acq_error);
  assign single         = acq_stepped && !acq_quick && !wide_large
                       && beyond
                       && {aimed_size, 2'b00} <= 13'(step_size) + 13'd64;  // under a quarter of the last step
  assign three_plain    = 12'(acq_error) + 12'(acq_first) + 12'(acq_second);
  assign three_sum      = three_plain + 12'(aim) * 12'sd3;
  assign agreed         = confirmed ? three_sum
                       : pair_step ? (12'(pair_sum) * 12'sd3) >>> 1
                       : single ? (12'(aimed) * 12'sd3) >>> 1
                       : three_sum;
  assign settled_sum    = three_plain >= -settle_low && three_plain <= settle_high;

  // WIDE WINDOWS IN AN ACQUISITION
  // A window off by W or more after the acquisition's first two is an excursion and is ridden,
  // unless it agrees with the two before within a count and their mean is under W, which a
  // lasting error near W gives. Half as much again is taken for an excursion at once.
  assign wide_sum       = 11'({wide_threshold[8:0], 1'b0}) + 11'(wide_threshold[8:0]);
  assign wide_agreed    = confirmed && agreed > -12'(wide_sum) && agreed < 12'(wide_sum);
  assign huge           = error_size >= 11'(wide_sum >> 1);
  assign ride_now       = acquiring && !away && (huge || wide_large && history_count >= 2'd2 && !wide_agreed);
  assign acq_end        = acq_quick ? !hold_large : history_count >= 2'd2 && (confirmed ? settled_sum : !hold_large);
  assign agreed_scaled  = (16'(agreed) * (gate_wait && agreed > 0 ? 16'sd16 : gate_wait ? 16'sd14 : 16'sd15)) >>> 4;
  assign landing_scaled = (15'(error_clamped) * 15'sd5) >>> 2;
  assign step_long_value  = agreed_scaled[11:0];  // at most 1,557 in size
  assign step_short_value = landing_scaled > 15'sd2047 ? 12'sd2047 : landing_scaled < -15'sd2047 ? -12'sd2047
                          : landing_scaled[11:0];
  assign boost_now = window_end && window_is_long && boost
                  && (state == FINE_SHORT || state == FINE_LONG && !ride_now
                      && (confirmed && (acq_quick ? hold_large : !settled_sum) && (!wide_large || wide_agreed || away)
                          || single || pair_step));

  // EXCURSION TESTS

  assign hold_threshold   = $signed({9'd0, target[8:2]});
  assign wide_threshold   = $signed({7'd0, target});
  assign hold_large       = error > hold_threshold || error < -hold_threshold;
  assign wide_large       = error >= wide_threshold || error <= -wide_threshold;
  assign toward_reference = away_slow ? error > 0 : error < 0;  // the other way to the excursion's
  assign at_reference     = band == ref_band && fine == ref_fine;
  assign ride_within      = ride_wide ? !wide_large : !hold_large;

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
  logic signed [25:0] reach_sum, jump_sum;
  logic [13:0] jump_fine;
  logic        big_step;

  // One sixteenth of a long window's count a sixteenth of N, clamped as a window error is; the
  // product times 63 * 256 / (2688 * 16) = 3 / 8 is the fine word's change. A write during a
  // change of supply waits for its end, when the codes are the point's.
  assign reach_now     = target_pending && !window_end && !stepping && state != SWITCH && state != CARRY;
  assign target_step   = $signed({1'b0, target}) - $signed({1'b0, target_from});
  assign target_counts = {target_step, 4'b0000};
  assign reach_error   = target_counts > 14'sd2047 ? 12'sd2047 : target_counts < -14'sd2047 ? -12'sd2047
                       : target_counts[11:0];
  assign multiplicand  = reach_now ? reach_error : state == CARRY ? carry_operand
                       : stepping ? step_operand : error_clamped;
  assign reach_sum     = $signed({12'd0, fine}) + ((26'(product) * 26'sd3) >>> 3);
  assign in_reach      = reach_sum >= 0 && reach_sum <= 26'sd16383;
  assign jump_sum      = $signed({12'd0, fine}) + ((26'(product) * 26'sd9) >>> 5);
  assign jump_fine     = jump_sum < 0 ? 14'd0 : jump_sum > 26'sd16383 ? 14'h3fff : jump_sum[13:0];
  assign big_step      = (target_step < 0 ? -target_step : target_step) >= $signed({6'd0, target[8:5]});

  // CARRY LANDING
  // The integrator's multiplier forms 6 * s * N16 * gain / 1024 in two edges: the gain times the
  // step (s in 1/1024), kept over 64, then times 3 N16 / 8. Each scale loses under 2.5% of the
  // landing word, which the table's margin covers.
  assign carry_operand = carry_second ? carry_span : $signed({4'd0, carry_up ? step_up(band) : step_down(band)});
  assign carry_n16     = 10'(({1'b0, target} * 10'd3) >> 3);
  assign carry_fine    = carry_up ? (product > 23'sd16383 ? 14'd0 : 14'(23'sd16383 - product))
                       : (product > 23'sd16383 ? 14'h3fff : 14'(product));
  assign carry_landing = carry_up ? (carry_fine[13:8] > CARRY_UP_HIGHEST ? {CARRY_UP_SAFE, 8'd0} : carry_fine)
                       : (carry_fine[13:8] > CARRY_DOWN_HIGHEST ? {CARRY_DOWN_SAFE, 8'd0} : carry_fine);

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
  seq_t        state_next, switch_to_next, move_to_next;
  logic [4:0]  band_next, ref_band_next, move_band_next, hold_count_next;
  logic [13:0] fine_next, ref_fine_next;
  logic [9:0]  gain_measured_next, count_low_next, window_count_next;
  logic [5:0]  wait_left_next;
  logic [2:0]  trial_bit_next;
  logic [10:0] cal_cycles_next, span_held_next;
  logic signed [10:0] offset_held_next;
  logic signed [9:0]  history_next [3];
  logic [1:0]  history_count_next, group_windows_next, cause_next;
  logic signed [17:0] block_sum_next;
  logic [2:0]  block_windows_next;
  logic [3:0]  window_left_next;
  logic [16:0] group_fine_next;
  logic signed [17:0] group_error_next, previous_error_next;
  logic [8:0]  target_seen_next, target_from_next;
  logic        lock_next, lol_next, cal_fail_next, armed_next, away_next, away_slow_next, calibrating_next;
  logic        acq_stepped_next, acq_quick_next, acq_carried_next;
  logic [10:0] step_size_next;
  logic        acquiring_next, riding_next, ride_wide_next, within_once_next, outlasted_next, boost_next;
  logic        carry_up_next, gate_wait_next, stepping_next, step_long_next;
  logic signed [9:0] gate_prev_next [3];
  logic [1:0]  gate_count_next, gate_soon_next;
  logic signed [11:0] step_operand_next;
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
    armed_next       = 1'b0;
    acquiring_next   = 1'b0;
    riding_next      = 1'b0;
    within_once_next = 1'b0;
    outlasted_next   = 1'b0;
    away_next        = 1'b0;
    boost_next       = 1'b0;
    acq_stepped_next = 1'b0;
  endtask

  task automatic lose_lock(input logic [1:0] why);
    lol_next   = 1'b1;
    cause_next = cause_next | why;
    lock_next  = 1'b0;
  endtask

  // The band search runs the ring above its target, and the short loop's dither at N = 8 half
  // a percent above it, so the gate closes here and opens at the gear shift.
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
    gate_wait_next   = 1'b0;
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

  // A move up in band with the gate open lowers fine first: the DAC moves at the old band and
  // the band follows FINE_SETTLE edges later, so the ring approaches the new codes from below.
  task automatic move_up(input logic [4:0] to_band, input logic [13:0] to_fine, input seq_t then);
    state_next     = MOVE;
    fine_next      = to_fine;
    move_band_next = to_band;
    move_to_next   = then;
    pause(then == RELOCK ? RELOCK_SETTLE : FINE_SETTLE);
  endtask

  // A point's gain 0 means the gain in use, as GAIN 0 does.
  task automatic relock_to(input logic [4:0] to_band, input logic [13:0] to_fine, input logic [9:0] to_gain);
    if (to_gain != 10'd0) gain_measured_next = to_gain;
    lock_next        = 1'b0;
    cal_fail_next    = 1'b0;
    disarm();
    acquiring_next   = 1'b1;
    acq_stepped_next = 1'b0;
    acq_quick_next   = 1'b0;
    acq_carried_next = 1'b0;
    ref_band_next    = to_band;
    ref_fine_next    = to_fine;
    calibrating_next = 1'b1;
    cal_cycles_next  = '0;
    gate_count_next  = '0;
    gate_wait_next   = to_band > band || to_band == band && to_fine > fine;
    if (to_band > band || to_band == band && to_fine > fine) clk_en_next = 1'b0;
    if (to_band > band) begin
      move_up(to_band, to_fine, RELOCK);
    end else begin
      state_next = RELOCK;
      band_next  = to_band;
      fine_next  = to_fine;
      pause(RELOCK_SETTLE);
    end
  endtask

  // Codes back to the reference ones, and the ride goes on over the return
  task automatic return_to_reference();
    if (ref_band > band) begin
      move_up(ref_band, ref_fine, FINE_LONG);
    end else begin
      band_next = ref_band;
      fine_next = ref_fine;
      if (ref_band != band) pause(BAND_SETTLE);
      else open_window(1'b1);
    end
  endtask

  task automatic start_ride(input logic wide);
    riding_next       = 1'b1;
    ride_wide_next    = wide;
    acq_stepped_next  = 1'b0;
    hold_count_next   = 5'd1;
    within_once_next  = 1'b0;
    hold_started_next = 1'b1;
    history_count_next = '0;
    block_windows_next = '0;
    block_sum_next     = '0;
    if (lock) state_next = LOCKED;
    else state_next = FINE_LONG;
    return_to_reference();
  endtask

  // A rail with the error pushing outward moves the band. Past the band ends a calibration from
  // cold fails, and every other loop raises lol and holds the rail.
  task automatic rail(input logic cold, input logic up);
    if ((up && band == 5'd31) || (!up && band == 5'd0)) begin
      if (cold) begin
        state_next       = FAIL;
        cal_fail_next    = 1'b1;
        window_run_next  = 1'b0;
        calibrating_next = 1'b0;
        fine_next        = fine_update;
      end else begin
        lose_lock(2'b10);
        if (state == LOCKED) state_next = FINE_LONG;
        fine_next          = fine_update;
        history_count_next = '0;
        open_window(state != FINE_SHORT);
      end
    end else begin
      state_next         = CARRY;
      carry_up_next      = up;
      acq_carried_next   = 1'b1;
      lock_next          = 1'b0;
      if (!cold && !hold_short) begin
        armed_next     = 1'b0;
        acquiring_next = 1'b1;
        acq_quick_next = calibrating && !acquiring;
      end
      acq_stepped_next   = 1'b0;
      history_count_next = '0;
      window_run_next    = 1'b0;
      wait_left_next     = '0;
      clear_groups();
    end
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
    cause_next           = cause;
    cal_fail_next        = cal_fail;
    wait_left_next       = wait_left;
    armed_next           = armed;
    acquiring_next       = acquiring;
    riding_next          = riding;
    ride_wide_next       = ride_wide;
    hold_count_next      = hold_count;
    within_once_next     = within_once;
    outlasted_next       = outlasted;
    away_next            = away;
    away_slow_next       = away_slow;
    boost_next           = boost;
    acq_stepped_next     = acq_stepped;
    acq_quick_next       = acq_quick;
    acq_carried_next     = acq_carried;
    step_size_next       = step_size;
    ref_band_next        = ref_band;
    ref_fine_next        = ref_fine;
    move_band_next       = move_band;
    move_to_next         = move_to;
    carry_up_next        = carry_up;
    gate_wait_next       = gate_wait;
    gate_count_next      = gate_count;
    for (int i = 0; i < 3; i++) gate_prev_next[i] = gate_prev[i];
    stepping_next        = 1'b0;
    gate_soon_next       = 2'd0;
    step_long_next       = step_long;
    step_operand_next    = step_operand;
    calibrating_next     = calibrating;
    history_count_next   = history_count;
    block_sum_next       = block_sum;
    block_windows_next   = block_windows;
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
    if (lol_clear) begin
      lol_next   = 1'b0;
      cause_next = '0;
    end
    if (window_run) window_left_next = window_left - 4'd1;
    if (wait_left != 0) wait_left_next = wait_left - 6'd1;
    if (calibrating && !riding && cal_cycles != 11'(CAL_TIMEOUT)) cal_cycles_next = cal_cycles + 11'd1;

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
      lol_next   = 1'b0;
      cause_next = '0;
      disarm();
    end else if (go) begin
      target_pending_next = 1'b0;
      lol_next   = 1'b0;
      cause_next = '0;
      relock_to(point_band, point_fine, point_gain);
      if (point_mode != fallback) begin
        change_supply(point_mode, RELOCK);
        gate_wait_next = 1'b1;
      end
    end else if (preset) begin
      target_pending_next = 1'b0;
      state_next       = FINE_SHORT;
      band_next        = preset_band;
      fine_next        = preset_fine;
      lock_next        = 1'b0;
      lol_next         = 1'b0;
      cause_next       = '0;
      cal_fail_next    = 1'b0;
      calibrating_next = 1'b0;
      disarm();
      clear_groups();
      pause(0);
      clk_en_next      = 1'b1;
      gate_wait_next   = 1'b0;
      if (mode != fallback) change_supply(mode, FINE_SHORT);
    end else if (open_loop) begin
      target_pending_next = 1'b0;
      state_next       = OPEN;
      lock_next        = 1'b0;
      calibrating_next = 1'b0;
      disarm();
      pause(FINE_SETTLE);
      clk_en_next      = 1'b1;
      gate_wait_next   = 1'b0;
      if (mode != fallback) change_supply(mode, OPEN);
    end else if (calibrating && cal_cycles == 11'(CAL_TIMEOUT)) begin
      state_next       = FAIL;
      cal_fail_next    = 1'b1;
      lock_next        = 1'b0;
      window_run_next  = 1'b0;
      calibrating_next = 1'b0;
      disarm();
    end else begin

      // A recorded acquisition or landing step; the rail clamps it, and a later window carries. A
      // relock's step of 1% or more (T/2 on three windows) that an eighth more would take past a
      // rail carries at once, since the fine curve flattens toward its rails and the next band
      // reaches the target from the middle of its range.
      if (stepping && step_long && acquiring && !acq_carried && !away && step_size >= 11'(target[8:1])
          && (step_far > 24'sd16383 || step_far < 24'sd0)) begin
        rail(1'b0, step_far > 24'sd16383);
      end else if (stepping) begin
        fine_next = fine_update;
      end

      // The gate opens two edges after the step down that showed the ring within its bound, once
      // the DAC has moved most of the way, unless the fine rail clamped the step
      if (gate_soon != 2'd0) gate_soon_next = stepping && rail_low ? 2'd0 : gate_soon - 2'd1;
      if (gate_soon == 2'd1 && gate_wait && (state == FINE_LONG || state == LOCKED)) begin
        gate_wait_next = 1'b0;
        clk_en_next    = 1'b1;
      end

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
            band_next      = switch_to == RELOCK ? ref_band : preset_band;
            fine_next      = switch_to == RELOCK ? ref_fine : preset_fine;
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
            clk_en_next        = hold_short;
            clear_groups();
            fine_next          = offset_held <= 11'sd0 ? 14'd0
                           : offset_held >= $signed(span_held) ? FINE_TOP : {fine_quotient[5:0], 8'd0};
            pause(START_SETTLE);
          end

        // One edge to form the landing code; a move down switches the band at once, since the
        // ring then starts below its landing and the DAC rises to it.
        // The landing word's first product on the first edge, the carry on the second
        CARRY: if (carry_second) begin
          if (!away) begin
            ref_band_next = carry_up ? band + 5'd1 : band - 5'd1;
            ref_fine_next = carry_landing;
          end
          boost_next = !hold_short;
          if (carry_up) begin
            move_up(band + 5'd1, carry_landing, FINE_SHORT);
          end else begin
            state_next = FINE_SHORT;
            band_next  = band - 5'd1;
            fine_next  = carry_landing;
            pause(LOOP_SETTLE);
          end
        end

        MOVE:
          if (wait_left == 0) begin
            state_next = move_to;
            band_next  = move_band;
            pause(move_to == RELOCK ? LOOP_SETTLE - FINE_SETTLE : BAND_SETTLE);
          end

        RELOCK:
          if (wait_left == 0) begin
            state_next         = FINE_LONG;
            clk_en_next        = !gate_wait;
            boost_next         = 1'b1;
            history_count_next = '0;
            open_window(1'b1);
          end

        // The window after a carry's band switch is long, and its step, taken on the next edge,
        // goes back to the short loop in a calibration from cold, to the acquisition otherwise
        FINE_SHORT:
          if (window_end && boost && away && hold_large && toward_reference) begin
            // The supply came back while a carry followed the excursion
            boost_next = acquiring;
            away_next  = 1'b0;
            start_ride(1'b0);
          end else if (window_end && boost && (push_up || push_down)) begin
            boost_next = 1'b0;
            rail(calibrating && !acquiring, push_up);
          end else if (window_end && boost) begin
            boost_next         = acquiring;
            stepping_next      = 1'b1;
            step_long_next     = 1'b0;
            step_operand_next  = step_short_value;
            acq_stepped_next   = acquiring;
            step_size_next     = 11'h7ff;
            history_count_next = '0;
            if (acquiring) state_next = FINE_LONG;
            clear_groups();
            // A landing off by 1/32 or more waits for the DAC as a large acquisition step does
            pause(acquiring && !acq_quick && (error_clamped >= 12'($signed({3'd0, target[8:1]}))
                                              || error_clamped <= -12'($signed({3'd0, target[8:1]}))) ? STEP_SETTLE : START_SETTLE);
          end else if (window_end) begin
            if (push_up || push_down) begin
              rail(calibrating && !acquiring, push_up);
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
                    clk_en_next        = 1'b1;
                    fine_next          = fine_seed;
                    history_next[0]    = 10'(group_error_sum);
                    history_next[1]    = 10'(previous_error);
                    history_count_next = 2'd2;
                    open_window(1'b1);
                  end
                end
              end
            end
          end else if (wait_left == 0 && !window_run) begin
            open_window(boost);
          end

        FINE_LONG, LOCKED:
          if (window_end && riding) begin
            hold_count_next = hold_count == 5'd31 ? hold_count : hold_count + 5'd1;
            if (ride_within && within_once) begin
              // Two windows in a row within threshold end the ride. A wide ride goes back to
              // the acquisition, and any other integrates this window.
              riding_next      = 1'b0;
              within_once_next = 1'b0;
              if (outlasted) state_next = FINE_LONG;
              outlasted_next   = 1'b0;
              if (ride_wide) begin
                history_count_next = '0;
                open_window(1'b1);
              end else if (push_up || push_down) begin
                rail(1'b0, push_up);
              end else begin
                fine_next          = fine_update;
                ref_band_next      = band;
                ref_fine_next      = fine_update;
                history_next[0]    = acq_error;
                history_count_next = 2'd1;
                open_window(1'b1);
              end
            end else if (ride_within) begin
              within_once_next = 1'b1;
              open_window(1'b1);
            end else if (hold_count >= 5'(HOLD_WINDOWS) && !outlasted) begin
              // The excursion outlasted the hold: the first window beyond from the 20th, since a
              // lone window within on the 20th would otherwise let the ride run on
              within_once_next = 1'b0;
              lose_lock(2'b01);
              state_next = FINE_LONG;
              if (ride) begin
                outlasted_next = 1'b1;
                open_window(1'b1);
              end else begin
                riding_next    = 1'b0;
                away_next      = 1'b1;
                away_slow_next = error < 0;
                if (ride_wide) begin
                  // The error at a go outlasted the hold, so it is no excursion, and it is acquired
                  history_count_next = '0;
                  open_window(1'b1);
                end else if (push_up || push_down) begin
                  acquiring_next = 1'b0;
                  boost_next     = 1'b0;
                  rail(1'b0, push_up);
                end else begin
                  acquiring_next     = 1'b0;
                  boost_next         = 1'b0;
                  fine_next          = fine_update;
                  history_count_next = '0;
                  open_window(1'b1);
                end
              end
            end else begin
              // A window showing the ring fast returns it to the reference codes
              within_once_next = 1'b0;
              if (error > 0 && !at_reference) return_to_reference();
              else open_window(1'b1);
            end
          end else if (window_end && away && (acquiring ? wide_large : hold_large) && toward_reference) begin
            // The supply is back after an excursion that was followed
            away_next = 1'b0;
            start_ride(1'b0);
          end else if (window_end && (!away && armed && hold_large || ride_now)) begin
            start_ride(!armed);
          end else if (window_end && boost && beyond && (!wide_large || away) && (push_up || push_down)) begin
            // An acquisition at a fine rail with the error pushing outward carries
            rail(1'b0, push_up);
          end else if (window_end && boost_now && !away && !wide_large && (at_top && agreed < 0 || at_bottom && agreed > 0)) begin
            // A step outward from the rail's own code: only the next band reaches the target
            rail(1'b0, agreed < 0);
          end else if (window_end && boost_now) begin
            // Acquisition step on the next edge, then a wait for the DAC before the next window
            stepping_next      = 1'b1;
            step_long_next     = 1'b1;
            step_operand_next  = step_long_value;
            acq_stepped_next   = 1'b1;
            step_size_next     = agreed[11] ? 11'(-agreed) : 11'(agreed);
            history_count_next = '0;
            if (agreed > 12'sd0 && agreed <= 12'sd48) open_window(1'b1);
            else if (agreed >= -12'sd48 && agreed <= 12'sd48) pause(0);
            else pause(step_size_next >= 11'({target, 1'b0}) ? STEP_SETTLE : START_SETTLE);
          end else if (window_end && boost && !acq_end) begin
            history_next[0] = acq_error;
            history_next[1] = history[0];
            history_next[2] = history[1];
            if (history_count != 2'd3) history_count_next = history_count + 2'd1;
            open_window(1'b1);
          end else if (window_end) begin
            boost_next = 1'b0;
            if (rail_up || rail_down) begin
              rail(1'b0, rail_up);
            end else begin
              fine_next       = fine_update;
              open_window(1'b1);
              history_next[0] = acq_error;
              history_next[1] = history[0];
              history_next[2] = history[1];
              if (history_count != 2'd3) history_count_next = history_count + 2'd1;
              if (acquiring && !hold_large) begin
                armed_next     = 1'b1;
                acquiring_next = 1'b0;
                if (!away) begin
                  ref_band_next = band;
                  ref_fine_next = fine_update;
                end
              end
              if (state == LOCKED && !away) begin
                ref_band_next = band;
                ref_fine_next = fine;
              end
              block_windows_next = block_windows + 3'd1;
              block_sum_next     = block_windows == 3'd7 ? '0 : block_error;
              if (state == FINE_LONG && span_small) begin
                state_next         = LOCKED;
                lock_next          = 1'b1;
                block_windows_next = '0;
                block_sum_next     = '0;
                calibrating_next = 1'b0;
                acquiring_next   = 1'b0;
                armed_next       = 1'b1;
                if (!away) begin
                  ref_band_next = band;
                  ref_fine_next = fine;
                end
              end else if (state == LOCKED && (span_lost || block_lost)) begin
                state_next = FINE_LONG;
                lock_next  = 1'b0;
              end
            end
          end else if (wait_left == 0 && !window_run) begin
            open_window(1'b1);
          end

        default: state_next = IDLE;
      endcase

      // After a relock up the gate opens on a long window that shows the ring at most 0.5% above
      // target, or at lock: the error of one to four windows in a row at the same codes within
      // gate_bound, with no step taken on it but a step up of at most a count and, in an
      // acquisition, the window within a count; or on a step down whose windows lie within the
      // bound with 9/16 of its aim, through gate_soon.
      if (gate_wait && window_end && window_is_long && (state == FINE_LONG || state == LOCKED)) begin
        if ((!stepping_next || agreed < 0 && agreed >= -12'sd48) && !(boost && beyond) && gate_shown || lock_next) begin
          gate_wait_next = 1'b0;
          clk_en_next    = 1'b1;
        end else if (stepping_next && agreed > 0 && !(boost && beyond) && gate_shown_step) begin
          gate_soon_next = 2'd3;
        end
        gate_prev_next[0] = acq_error;
        gate_prev_next[1] = gate_prev[0];
        gate_prev_next[2] = gate_prev[1];
        gate_count_next   = !window_opened || stepping_next && agreed <= 0 || band_next != band
                            || !(fine_next == fine || fine_next == fine_update)
                            || !(state_next == FINE_LONG || state_next == LOCKED) ? 2'd0
                          : gate_count == 2'd3 ? 2'd3 : gate_count + 2'd1;
      end

      // A new target that the present band reaches keeps the codes, with the hold off until lock
      // is earned again, so a small step of N is a plain step. Beyond that reach the loop relocks
      // through a stored point of the new target, or calibrates again. During the band search
      // and the gain step the codes say nothing of the new target, so calibration starts over.
      // A carry or a move finishes first.
      if (reach_now && state != MOVE) begin
        target_pending_next = 1'b0;
        history_count_next  = '0;
        clear_groups();
        disarm();
        case (state)
          RESET, BAND_SEARCH, GAIN_LOW, GAIN_HIGH, GAIN_CALC: restart(supply_to);
          FINE_SHORT, FINE_LONG, LOCKED, RELOCK:
            if (in_reach && big_step && (state == FINE_LONG || state == LOCKED)) begin
              // A step of N/32 or more jumps three quarters of the estimated code change,
              // so the ring stops short of the new target either way, and acquires the rest
              state_next         = FINE_LONG;
              lock_next          = 1'b0;
              fine_next          = jump_fine;
              acquiring_next     = 1'b1;
              acq_quick_next     = 1'b0;
              acq_carried_next   = 1'b0;
              boost_next         = 1'b1;
              calibrating_next   = 1'b1;
              cal_cycles_next    = '0;
              pause(FINE_SETTLE);
            end else if (in_reach) begin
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

    // Lock falls on the edge of an accepted TARGET write, and no ride starts on a window measured
    // against the new target before the change is taken
    if (target_accept) begin
      lock_next  = 1'b0;
      armed_next = 1'b0;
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
      cause          <= '0;
      cal_fail       <= 1'b0;
      wait_left      <= '0;
      armed          <= 1'b0;
      acquiring      <= 1'b0;
      riding         <= 1'b0;
      within_once    <= 1'b0;
      outlasted      <= 1'b0;
      away           <= 1'b0;
      away_slow      <= 1'b0;
      boost          <= 1'b0;
      acq_stepped    <= 1'b0;
      calibrating    <= 1'b0;
      history_count  <= '0;
      block_windows  <= '0;
      block_sum      <= '0;
      window_run     <= 1'b0;
      window_done    <= 1'b0;
      hold_started   <= 1'b0;
      fallback       <= 1'b0;
      clk_en         <= 1'b1;
      supply_to      <= 1'b0;
      switch_to      <= RELOCK;
      move_to        <= RELOCK;
      gate_wait      <= 1'b0;
      stepping       <= 1'b0;
      carry_second   <= 1'b0;
      gate_soon      <= 2'd0;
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
      cause          <= cause_next;
      cal_fail       <= cal_fail_next;
      wait_left      <= wait_left_next;
      armed          <= armed_next;
      acquiring      <= acquiring_next;
      riding         <= riding_next;
      within_once    <= within_once_next;
      outlasted      <= outlasted_next;
      away           <= away_next;
      away_slow      <= away_slow_next;
      boost          <= boost_next;
      acq_stepped    <= acq_stepped_next;
      calibrating    <= calibrating_next;
      history_count  <= history_count_next;
      block_windows  <= block_windows_next;
      block_sum      <= block_sum_next;
      window_run     <= window_run_next;
      window_done    <= window_done_next;
      hold_started   <= hold_started_next;
      fallback       <= fallback_next;
      clk_en         <= clk_en_next;
      supply_to      <= supply_to_next;
      switch_to      <= switch_to_next;
      move_to        <= move_to_next;
      gate_wait      <= gate_wait_next;
      stepping       <= stepping_next;
      carry_second   <= state == CARRY && state_next == CARRY;
      gate_soon      <= gate_soon_next;
      group_windows  <= group_windows_next;
      group_small    <= group_small_next;
      previous_good  <= previous_good_next;
      target_pending <= target_pending_next;
    end

  // DATAPATH
  // Every one of these is written before it is read: trial and gain-step words in the state
  // that uses them, the window's words when it opens, the groups on entry to the short loop,
  // the history under history_count, the reference codes on lock or a relock, the ride's words
  // when it starts, the move's words with MOVE, a step's words with stepping, the carry's
  // span on its first edge, the time-out under calibrating, the old target under
  // target_pending, the acquisition's kind where acquiring is set and its last step with
  // acq_stepped. None needs a reset.
  always_ff @(posedge clk) begin
    trial_bit      <= trial_bit_next;
    count_low      <= count_low_next;
    ref_band       <= ref_band_next;
    ref_fine       <= ref_fine_next;
    move_band      <= move_band_next;
    carry_up       <= carry_up_next;
    gate_count     <= gate_count_next;
    for (int i = 0; i < 3; i++) gate_prev[i] <= gate_prev_next[i];
    step_long      <= step_long_next;
    step_operand   <= step_operand_next;
    step_size      <= step_size_next;
    acq_quick      <= acq_quick_next;
    acq_carried    <= acq_carried_next;
    carry_span     <= (product >>> 6) > 23'sd2047 ? 12'sd2047 : 12'(product >>> 6);
    ride_wide      <= ride_wide_next;
    hold_count     <= hold_count_next;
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
  assign busy      = !(state == IDLE || state == LOCKED || state == FAIL || state == OPEN) || target_pending;
  assign holding   = riding;
  assign lol_cause = cause;

  // Telemetry takes the loop's and open loop's long windows, not the calibration's
  assign loop_window = window_end && window_is_long && !(state == BAND_SEARCH || state == GAIN_LOW || state == GAIN_HIGH);

endmodule
