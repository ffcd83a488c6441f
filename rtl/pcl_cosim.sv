// Co-simulation wrapper with a register master that starts the loop from a preset file.
module pcl_cosim (
  input  logic [6:0]  din,
  output logic [31:0] dout
);

  logic       ref_clk, div_clk, rst_n;
  logic [3:0] state;

  assign {ref_clk, div_clk, rst_n, state} = din;

  // PRESET FILE
  // Words: mode (0 cold start, 1 preset start, 2 preset start with hold_short), N16, band,
  // fine with 8 fractional bits, gain word (0 for the measured one), and optionally the
  // reference cycle after reset at which TARGET is rewritten and its new N16.
  localparam int WORDS = 7;
  localparam logic [31:0] EMPTY = 32'hffff_ffff;

  logic [31:0] words [WORDS];

  // The d_cosim shim frees the Verilator context after setup, and $fopen, $fatal and $finish
  // all use it ($fatal hangs on its freed mutex). The file is read with $readmemh alone, which
  // leaves every word empty when the file is missing, and a bad file ends the run through exit.
  import "DPI-C" function void exit(input int status);

  initial begin
    for (int i = 0; i < WORDS; i++) words[i] = EMPTY;
    $readmemh("pcl_preset.hex", words);
    if (words[4] > 32'hffff) begin
      $display("pcl_cosim: pcl_preset.hex is missing or holds fewer than 5 words");
      exit(1);
    end
    if (words[0] > 2) begin
      $display("pcl_cosim: preset mode %0d is not 0, 1 or 2", words[0]);
      exit(1);
    end
  end

  logic        step_valid;
  logic [1:0]  mode;
  logic [15:0] n16, fine_word, gain_word, step_cycle, step_n16;
  logic [4:0]  band_word;

  assign mode       = words[0][1:0];
  assign n16        = words[1][15:0];
  assign band_word  = words[2][4:0];
  assign fine_word  = words[3][15:0];
  assign gain_word  = words[4][15:0];
  assign step_valid = words[5] != EMPTY && words[6] != EMPTY && words[5] != 0;
  assign step_cycle = words[5][15:0];
  assign step_n16   = words[6][15:0];

  // CONTROLLER
  logic [4:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_we;
  logic [4:0]  band;
  logic [5:0]  fine;
  logic        lock, lol, cal_fail, fallback, clk_en;

  pcl_ctrl ctrl (
    .ref_clk   (ref_clk),
    .div_clk   (div_clk),
    .rst_n     (rst_n),
    .state     (state),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata),
    .band      (band),
    .fine      (fine),
    .lock      (lock),
    .lol       (lol),
    .cal_fail  (cal_fail),
    .fallback  (fallback),
    .clk_en    (clk_en)
  );

  // REGISTER MASTER
  // The master leaves reset with the controller and presents its first write on the next edge,
  // so the preset reaches the sequencer at the same edge as with the earlier five-write map.
  localparam logic [4:0] CTRL = 5'd0, COMMAND = 5'd1, TARGET = 5'd2, GAIN = 5'd3, BAND = 5'd4, FINE = 5'd5,
                         STATUS = 5'd9;

  logic [1:0]  master_sync;
  logic        master_rst_n;
  logic [2:0]  step;
  logic [15:0] cycle;
  logic        handover;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) master_sync <= '0;
    else        master_sync <= {master_sync[0], 1'b1};

  assign master_rst_n = master_sync[1];

  always_ff @(posedge ref_clk or negedge master_rst_n)
    if (!master_rst_n) begin
      step      <= '0;
      cycle     <= '0;
      reg_addr  <= STATUS;
      reg_wdata <= '0;
      reg_we    <= 1'b0;
      handover  <= 1'b0;
    end else begin
      reg_we <= 1'b0;
      if (cycle != 16'hffff) cycle <= cycle + 16'd1;
      case (step)
        3'd0: begin reg_addr <= TARGET;  reg_wdata <= n16;                         reg_we <= 1'b1; end
        3'd1: begin reg_addr <= GAIN;    reg_wdata <= gain_word;                   reg_we <= 1'b1; end
        3'd2: begin reg_addr <= BAND;    reg_wdata <= {11'd0, band_word};          reg_we <= 1'b1; end
        3'd3: begin reg_addr <= FINE;    reg_wdata <= {2'd0, fine_word[13:0]};     reg_we <= 1'b1; end
        3'd4: begin reg_addr <= CTRL;    reg_wdata <= mode == 2'd2 ? 16'h0005 : 16'h0001; reg_we <= 1'b1; end
        3'd5: begin reg_addr <= COMMAND; reg_wdata <= mode == 2'd0 ? 16'h0001 : 16'h0008; reg_we <= 1'b1; end
        3'd6: begin
          reg_addr <= STATUS;
          if (reg_addr == STATUS && reg_rdata[9:6] != 4'd0) handover <= 1'b1;
          if (step_valid && cycle == step_cycle) begin
            reg_addr  <= TARGET;
            reg_wdata <= step_n16;
            reg_we    <= 1'b1;
          end
        end
        default: ;
      endcase
      if (step != 3'd6) step <= step + 3'd1;
    end

  // OUTPUTS
  // Until the controller takes the preset, the preset codes are shown, because the bench
  // starts the DAC and the ring at those codes. The window fields let the bench check each
  // count against the ring's own edges. The toggle flips on the edge that closes a window,
  // together with the count and the corrected fine word, so a run need not last one more
  // reference cycle to show its last window. The supply and gate bits come last, and the decks
  // leave them unconnected until the ring's supply switch and the gate are built.
  logic       window_toggle;
  logic [5:0] shown_fine;
  logic [4:0] shown_band;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)                          window_toggle <= 1'b0;
    else if (ctrl.sequencer.window_end)  window_toggle <= ~window_toggle;

  assign shown_band = handover || mode == 2'd0 ? band : band_word;
  assign shown_fine = handover || mode == 2'd0 ? fine : fine_word[13:8];

  assign dout = {shown_band, shown_fine, lock, lol, cal_fail, ctrl.sequencer.window_long, window_toggle,
                 ctrl.sequencer.window_count, ctrl.sequencer.fine[7:4], fallback, clk_en};

endmodule
