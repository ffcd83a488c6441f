// Register block and stored point table of the loop controller.
module pcl_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  output logic        enable,
  output logic        hold_short,
  output logic        start,
  output logic        go,
  output logic        preset,
  output logic        track,
  output logic [8:0]  target,
  output logic        target_write,   // an accepted TARGET write that changed it
  output logic [9:0]  gain_override,
  output logic [4:0]  preset_band,
  output logic [13:0] preset_fine,
  output logic        point_valid,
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
  input  logic        cal_fail,
  input  logic        busy,
  input  logic [3:0]  seq_state,
  input  logic [6:0]  illegal_count
);

  localparam logic [2:0] CTRL = 3'd0, TARGET = 3'd1, GAIN = 3'd2, STATUS = 3'd3,
                         CODES = 3'd4, POINT_N = 3'd5, POINT_FINE = 3'd6, POINT_BAND = 3'd7;

  logic [1:0]  point;
  logic        bad_target;
  logic        store;
  logic [8:0]  point_n16;

  logic        table_valid [4];
  logic [8:0]  table_n16   [4];
  logic [4:0]  table_band  [4];
  logic [13:0] table_fine  [4];
  logic [9:0]  table_gain  [4];

  logic        target_ok;
  assign target_ok = reg_wdata[15:0] >= 16'd128 && reg_wdata[15:0] <= 16'd256;

  // WRITES
  // Commands leave one edge after their CTRL write, so they see the point field it carried.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b0;
      hold_short    <= 1'b0;
      point         <= '0;
      start         <= 1'b0;
      store         <= 1'b0;
      go            <= 1'b0;
      preset        <= 1'b0;
      track         <= 1'b0;
      target_write  <= 1'b0;
      target        <= 9'd192;
      bad_target    <= 1'b0;
      gain_override <= '0;
      preset_band   <= '0;
      preset_fine   <= 14'd32 << 8;
      for (int i = 0; i < 4; i++) table_valid[i] <= 1'b0;
    end else begin
      start  <= 1'b0;
      store  <= 1'b0;
      go     <= 1'b0;
      preset <= 1'b0;
      track        <= 1'b0;
      target_write <= 1'b0;

      if (reg_we)
        case (reg_addr)
          CTRL: begin
            enable     <= reg_wdata[0];
            start      <= reg_wdata[1] & reg_wdata[0];
            store      <= reg_wdata[2];
            go         <= reg_wdata[3] & reg_wdata[0];
            point      <= reg_wdata[5:4];
            hold_short <= reg_wdata[6];
            preset     <= reg_wdata[7] & reg_wdata[0];
            track      <= reg_wdata[8] & reg_wdata[0];
          end
          TARGET: begin
            bad_target <= !target_ok;
            if (target_ok) target <= reg_wdata[8:0];
            target_write <= target_ok && reg_wdata[8:0] != target;
          end
          GAIN:    gain_override <= reg_wdata[9:0];
          CODES: begin
            preset_band <= reg_wdata[4:0];
            preset_fine <= {reg_wdata[13:8], 8'd0};
          end
          POINT_N: preset_fine[7:0] <= reg_wdata[7:0];  // fraction of the preset fine code
          default: ;
        endcase

      if (store) table_valid[point] <= 1'b1;

      if (go && table_valid[point]) target <= table_n16[point];
    end

  // POINT TABLE
  // The stored fields have no reset, so every read of them is masked by the point's valid bit.
  always_ff @(posedge clk)
    if (store) begin
      table_n16[point]  <= target;
      table_band[point] <= band;
      table_fine[point] <= fine;
      table_gain[point] <= gain;
    end

  assign point_valid = table_valid[point];
  assign point_n16   = point_valid ? table_n16[point] : '0;
  assign point_band  = point_valid ? table_band[point] : '0;
  assign point_fine  = point_valid ? table_fine[point] : '0;
  assign point_gain  = point_valid ? table_gain[point] : '0;

  // POINT OF THE TARGET
  // The lowest valid point stored at the present target, for a relock after a TARGET write.
  always_comb begin
    match_valid = 1'b0;
    match_band  = '0;
    match_fine  = '0;
    match_gain  = '0;
    for (int i = 3; i >= 0; i--)
      if (table_valid[i] && table_n16[i] == target) begin
        match_valid = 1'b1;
        match_band  = table_band[i];
        match_fine  = table_fine[i];
        match_gain  = table_gain[i];
      end
  end

  // READS
  always_comb
    case (reg_addr)
      CTRL:       reg_rdata = {9'd0, hold_short, point, 3'd0, enable};
      TARGET:     reg_rdata = {7'd0, target};
      GAIN:       reg_rdata = {6'd0, gain_override};
      STATUS:     reg_rdata = {illegal_count, seq_state, busy, bad_target, cal_fail, lol, lock};
      CODES:      reg_rdata = {2'd0, fine[13:8], 3'd0, band};
      POINT_N:    reg_rdata = {point_valid, 6'd0, point_n16};
      POINT_FINE: reg_rdata = {2'd0, point_fine};
      POINT_BAND: reg_rdata = {1'b0, point_band, point_gain};
      default:    reg_rdata = '0;
    endcase

endmodule
