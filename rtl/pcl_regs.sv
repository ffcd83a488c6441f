// Register block, stored point table and telemetry of the loop controller.
module pcl_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  output logic        enable,
  output logic        mode,           // supply of a calibration, a preset and open loop: 1 for fallback
  output logic        hold_short,
  output logic        ride,           // an uncommanded excursion is never integrated
  output logic        start,
  output logic        go,
  output logic        preset,
  output logic        open_loop,
  output logic        track,
  output logic        lol_clear,
  output logic [8:0]  target,
  output logic        target_write,   // an accepted TARGET write that changed it
  output logic        target_accept,  // the same write on its own edge, which drops lock
  output logic [9:0]  gain_override,
  output logic [4:0]  preset_band,
  output logic [13:0] preset_fine,
  output logic        point_valid,
  output logic        point_mode,
  output logic [4:0]  point_band,
  output logic [13:0] point_fine,
  output logic [9:0]  point_gain,
  output logic        match_valid,
  output logic [4:0]  match_band,
  output logic [13:0] match_fine,
  output logic [9:0]  match_gain,

  input  logic [4:0]  band,
  input  logic [13:0] fine,
  input  logic [9:0]  gain,
  input  logic        lock,
  input  logic        lol,
  input  logic [1:0]  lol_cause,      // hold outlasted, band end: set with lol
  input  logic        target_pending, // a change of target not yet taken by the sequencer
  input  logic        cal_fail,
  input  logic        busy,
  input  logic        holding,
  input  logic        fallback,
  input  logic        clk_en,
  input  logic [3:0]  seq_state,
  input  logic [6:0]  illegal_count,
  input  logic        loop_window,    // a long window of the loop or of open loop closed
  input  logic [9:0]  window_count,
  input  logic        hold_started
);

  localparam logic [4:0] CTRL = 5'd0, COMMAND = 5'd1, TARGET = 5'd2, GAIN = 5'd3, BAND = 5'd4, FINE = 5'd5,
                         POINT_N = 5'd6, POINT_BAND = 5'd7, POINT_FINE = 5'd8, STATUS = 5'd9, FLAGS = 5'd10,
                         CODES = 5'd11, ILLEGAL = 5'd12, LAST_COUNT = 5'd13, LOWEST_COUNT = 5'd14, HOLDS = 5'd15,
                         HIGHEST_COUNT = 5'd16;

  logic [5:0]  command;
  logic [1:0]  point;
  logic        store;
  logic        bad_target, store_refused;
  logic [9:0]  last_count, lowest_count, highest_count;
  logic [7:0]  holds;

  logic [3:0]  table_valid;
  logic [3:0]  known_n, known_band, known_fine;   // words written since reset
  logic        table_mode  [4];
  logic [8:0]  table_n16   [4];
  logic [4:0]  table_band  [4];
  logic [13:0] table_fine  [4];
  logic [9:0]  table_gain  [4];

  logic write_ctrl, write_command, write_target, write_point_n, write_point_band, write_point_fine;
  logic n16_ok, target_ok, point_n_ok, read_lowest, read_highest, read_holds, take;

  assign write_ctrl       = reg_we && reg_addr == CTRL;
  assign write_command    = reg_we && reg_addr == COMMAND;
  assign write_target     = reg_we && reg_addr == TARGET;
  assign write_point_n    = reg_we && reg_addr == POINT_N && point_n_ok;
  assign write_point_band = reg_we && reg_addr == POINT_BAND;
  assign write_point_fine = reg_we && reg_addr == POINT_FINE;
  assign n16_ok           = reg_wdata[8:0] >= 9'd128 && reg_wdata[8:0] <= 9'd256;
  assign target_ok        = reg_wdata[15:9] == 7'd0 && n16_ok;
  assign point_n_ok       = !reg_wdata[15] || n16_ok;
  assign read_lowest      = !reg_we && reg_addr == LOWEST_COUNT;
  assign read_highest     = !reg_we && reg_addr == HIGHEST_COUNT;
  assign target_accept    = write_target && target_ok && reg_wdata[8:0] != target;
  assign read_holds       = !reg_we && reg_addr == HOLDS;

  // WRITES
  // Commands leave one edge after their write, so they see the point it carried.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b0;
      mode          <= 1'b0;
      hold_short    <= 1'b0;
      ride          <= 1'b0;
      command       <= '0;
      point         <= '0;
      start         <= 1'b0;
      go            <= 1'b0;
      store         <= 1'b0;
      preset        <= 1'b0;
      open_loop     <= 1'b0;
      track         <= 1'b0;
      lol_clear     <= 1'b0;
      target_write  <= 1'b0;
      target        <= 9'd192;
      bad_target    <= 1'b0;
      store_refused <= 1'b0;
      gain_override <= '0;
      preset_band   <= '0;
      preset_fine   <= 14'd32 << 8;
      table_valid   <= '0;
      known_n       <= '0;
      known_band    <= '0;
      known_fine    <= '0;
    end else begin
      start     <= write_command && enable && reg_wdata[0];
      go        <= write_command && enable && reg_wdata[1];
      store     <= write_command && reg_wdata[2];
      preset    <= write_command && enable && reg_wdata[3];
      open_loop <= write_command && enable && reg_wdata[4];
      track     <= write_command && enable && reg_wdata[5];
      lol_clear <= reg_we && reg_addr == FLAGS && reg_wdata[0];

      target_write <= target_accept;

      if (write_ctrl) {ride, hold_short, mode, enable} <= reg_wdata[3:0];
      if (write_command) {command, point} <= {reg_wdata[5:0], reg_wdata[9:8]};
      if (write_target && target_ok) target <= reg_wdata[8:0];
      if (reg_we && reg_addr == GAIN) gain_override <= reg_wdata[9:0];
      if (reg_we && reg_addr == BAND) preset_band <= reg_wdata[4:0];
      if (reg_we && reg_addr == FINE) preset_fine <= reg_wdata[13:0];

      // Sticky flags, each cleared by writing one
      if (reg_we && reg_addr == FLAGS) {store_refused, bad_target} <= {store_refused, bad_target} & ~reg_wdata[2:1];
      if (write_target && !target_ok || reg_we && reg_addr == POINT_N && !point_n_ok) bad_target <= 1'b1;
      if (store && !take) store_refused <= 1'b1;

      // Point words, from software or from a store in lock
      if (write_point_n) begin
        table_valid[point] <= reg_wdata[15];
        known_n[point]     <= 1'b1;
      end
      if (write_point_band) known_band[point] <= 1'b1;
      if (write_point_fine) known_fine[point] <= 1'b1;
      if (take) begin
        table_valid[point] <= 1'b1;
        known_n[point]     <= 1'b1;
        known_band[point]  <= 1'b1;
        known_fine[point]  <= 1'b1;
      end

      if (go && table_valid[point]) target <= table_n16[point];
    end

  // POINT TABLE
  // The stored fields have no reset, so every read of them is masked by its word's known bit.
  // One data path serves a store and a write of each word.
  logic [9:0]  word_n;
  logic [14:0] word_band;
  logic [13:0] word_fine;

  // Lock falls on the edge of a TARGET write, so a store after it is refused until lock is earned
  // again at the new target; a store on that same edge saves the old target with its codes.
  assign take      = store && lock && !target_pending && !target_write;
  assign word_n    = take ? {fallback, target} : {reg_wdata[14], reg_wdata[8:0]};
  assign word_band = take ? {band, gain} : reg_wdata[14:0];
  assign word_fine = take ? fine : reg_wdata[13:0];

  always_ff @(posedge clk)
    for (int i = 0; i < 4; i++)
      if (point == 2'(i)) begin
        if (take || write_point_n) {table_mode[i], table_n16[i]} <= word_n;
        if (take || write_point_band) {table_band[i], table_gain[i]} <= word_band;
        if (take || write_point_fine) table_fine[i] <= word_fine;
      end

  assign point_valid = table_valid[point];
  assign point_mode  = known_n[point] && table_mode[point];
  assign point_band  = known_band[point] ? table_band[point] : '0;
  assign point_fine  = known_fine[point] ? table_fine[point] : '0;
  assign point_gain  = known_band[point] ? table_gain[point] : '0;

  // POINT OF THE TARGET
  // The lowest valid point stored at the present target and supply, for a relock after a TARGET
  // write. A valid point whose codes were never written does not match.
  always_comb begin
    match_valid = 1'b0;
    match_band  = '0;
    match_fine  = '0;
    match_gain  = '0;
    for (int i = 3; i >= 0; i--)
      if (table_valid[i] && known_band[i] && known_fine[i] && table_n16[i] == target && table_mode[i] == fallback) begin
        match_valid = 1'b1;
        match_band  = table_band[i];
        match_fine  = table_fine[i];
        match_gain  = table_gain[i];
      end
  end

  // TELEMETRY
  // A read of LOWEST_COUNT or HOLDS is an edge with the bus on its address and no write, and
  // restarts it; a window closing at that edge is the first of the new span.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_count   <= '0;
      lowest_count <= 10'h3ff;
      highest_count <= '0;
      holds        <= '0;
    end else begin
      if (loop_window) last_count <= window_count;
      if (loop_window && (read_lowest || window_count < lowest_count)) lowest_count <= window_count;
      else if (read_lowest) lowest_count <= 10'h3ff;
      if (loop_window && (read_highest || window_count > highest_count)) highest_count <= window_count;
      else if (read_highest) highest_count <= '0;
      if (read_holds) holds <= 8'(hold_started);
      else if (hold_started && holds != 8'hff) holds <= holds + 8'd1;
    end

  // READS
  always_comb
    case (reg_addr)
      CTRL:         reg_rdata = {12'd0, ride, hold_short, mode, enable};
      COMMAND:      reg_rdata = {6'd0, point, 2'd0, command};
      TARGET:       reg_rdata = {7'd0, target};
      GAIN:         reg_rdata = {6'd0, gain_override};
      BAND:         reg_rdata = {11'd0, preset_band};
      FINE:         reg_rdata = {2'd0, preset_fine};
      POINT_N:      reg_rdata = {point_valid, point_mode, 5'd0, known_n[point] ? table_n16[point] : 9'd0};
      POINT_BAND:   reg_rdata = {1'b0, point_band, point_gain};
      POINT_FINE:   reg_rdata = {2'd0, point_fine};
      STATUS:       reg_rdata = {1'b0, band, seq_state, holding, clk_en, fallback, busy, cal_fail, lock};
      FLAGS:        reg_rdata = {11'd0, lol_cause, store_refused, bad_target, lol};
      CODES:        reg_rdata = {2'd0, fine};
      ILLEGAL:      reg_rdata = {9'd0, illegal_count};
      LAST_COUNT:   reg_rdata = {6'd0, last_count};
      LOWEST_COUNT: reg_rdata = {6'd0, lowest_count};
      HOLDS:        reg_rdata = {8'd0, holds};
      HIGHEST_COUNT: reg_rdata = {6'd0, highest_count};
      default:      reg_rdata = '0;
    endcase

endmodule
