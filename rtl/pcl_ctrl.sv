// Frequency-locked loop controller for the tile clock ring.
module pcl_ctrl (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic [3:0]  state,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [4:0]  band,
  output logic [5:0]  fine,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic        fallback,
  output logic        clk_en
);

  // REF DOMAIN RESET
  logic [1:0] ref_sync;
  logic       ref_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_sync <= '0;
    else        ref_sync <= {ref_sync[0], 1'b1};

  assign ref_rst_n = ref_sync[1];

  // PHASE
  logic [9:0] phase;
  logic [6:0] illegal_count;

  pcl_counter counter (
    .ref_clk       (ref_clk),
    .ref_rst_n     (ref_rst_n),
    .div_clk       (div_clk),
    .rst_n         (rst_n),
    .state         (state),
    .phase         (phase),
    .illegal_count (illegal_count)
  );

  // REGISTERS
  logic        enable, mode, hold_short, ride, start, go, preset, open_loop, track, lol_clear;
  logic        match_valid;
  logic [4:0]  match_band;
  logic [13:0] match_fine;
  logic [9:0]  match_gain;
  logic [8:0]  target;
  logic        target_write, target_accept, target_pending;
  logic [1:0]  lol_cause;
  logic [9:0]  gain_override, gain;
  logic [4:0]  preset_band, point_band;
  logic [13:0] preset_fine, point_fine, fine_word;
  logic        point_valid, point_mode;
  logic [9:0]  point_gain;
  logic        busy, holding, hold_started;
  logic [3:0]  seq_state;
  logic        loop_window;
  logic [9:0]  window_count;

  pcl_regs regs (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (reg_rdata),
    .enable        (enable),
    .mode          (mode),
    .hold_short    (hold_short),
    .ride          (ride),
    .start         (start),
    .go            (go),
    .preset        (preset),
    .open_loop     (open_loop),
    .track         (track),
    .lol_clear     (lol_clear),
    .target        (target),
    .target_write  (target_write),
    .target_accept (target_accept),
    .gain_override (gain_override),
    .preset_band   (preset_band),
    .preset_fine   (preset_fine),
    .point_valid   (point_valid),
    .point_mode    (point_mode),
    .point_band    (point_band),
    .point_fine    (point_fine),
    .point_gain    (point_gain),
    .match_valid   (match_valid),
    .match_band    (match_band),
    .match_fine    (match_fine),
    .match_gain    (match_gain),
    .band          (band),
    .fine          (fine_word),
    .gain          (gain),
    .lock          (lock),
    .lol           (lol),
    .lol_cause     (lol_cause),
    .target_pending (target_pending),
    .cal_fail      (cal_fail),
    .busy          (busy),
    .holding       (holding),
    .fallback      (fallback),
    .clk_en        (clk_en),
    .seq_state     (seq_state),
    .illegal_count (illegal_count),
    .loop_window   (loop_window),
    .window_count  (window_count),
    .hold_started  (hold_started)
  );

  // SEQUENCER
  pcl_sequencer sequencer (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .phase         (phase),
    .enable        (enable),
    .mode          (mode),
    .hold_short    (hold_short),
    .ride          (ride),
    .start         (start),
    .go            (go),
    .preset        (preset),
    .open_loop     (open_loop),
    .track         (track),
    .lol_clear     (lol_clear),
    .target        (target),
    .target_write  (target_write),
    .target_accept (target_accept),
    .gain_override (gain_override),
    .preset_band   (preset_band),
    .preset_fine   (preset_fine),
    .point_valid   (point_valid),
    .point_mode    (point_mode),
    .point_band    (point_band),
    .point_fine    (point_fine),
    .point_gain    (point_gain),
    .match_valid   (match_valid),
    .match_band    (match_band),
    .match_fine    (match_fine),
    .match_gain    (match_gain),
    .band          (band),
    .fine          (fine_word),
    .gain          (gain),
    .lock          (lock),
    .lol           (lol),
    .lol_cause     (lol_cause),
    .target_pending (target_pending),
    .cal_fail      (cal_fail),
    .fallback      (fallback),
    .clk_en        (clk_en),
    .busy          (busy),
    .holding       (holding),
    .hold_started  (hold_started),
    .seq_state     (seq_state),
    .window_done   (),  // window record, read by the testbench
    .window_count  (),
    .window_long   (),
    .loop_window   (loop_window),
    .count         (window_count)
  );

  assign fine = fine_word[13:8];

endmodule
