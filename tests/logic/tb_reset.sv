// Reset testbench that counts controller outputs left unknown after reset.
`timescale 1ps / 1ps

module tb_reset;

  localparam int REF_HALF     = 2000;
  localparam int RING_HALF    = 222;   // N near 9
  localparam int DIV_DELAY    = 666;   // div_buf, prescaler and clock tree, 1.5 ring cycles
  localparam int SAMPLE_DELAY = 30;
  localparam int RESET_CYCLES = 10;
  localparam int IDLE_CYCLES  = 16;
  localparam int RUN_CYCLES   = 400;
  localparam int OUTPUTS      = 16;    // band, fine, lock, lol, cal_fail, fallback, clk_en
  localparam int ADDRESSES    = 17;
  localparam int READ_BITS    = 16 * ADDRESSES;

  localparam logic [4:0] CTRL = 5'd0, COMMAND = 5'd1, TARGET = 5'd2, GAIN = 5'd3, BAND = 5'd4, FINE = 5'd5,
                         POINT_N = 5'd6, POINT_BAND = 5'd7, POINT_FINE = 5'd8, FLAGS = 5'd10;
  localparam logic [15:0] ENABLE = 16'h1, FALLBACK = 16'h2;
  localparam logic [15:0] START = 16'h1, GO = 16'h2, STORE = 16'h4, PRESET = 16'h8, OPEN = 16'h10, TRACK = 16'h20;
  localparam logic [15:0] VALID = 16'h8000, POINT_FALLBACK = 16'h4000;

  logic        ref_clk, ring_clk, rst_n, reg_we, driving, checking;
  logic [3:0]  johnson, sampled, state;
  logic [4:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic [4:0]  band;
  logic [5:0]  fine;
  logic        lock, lol, cal_fail, fallback, clk_en;
  wire         div_clk;

  pcl_ctrl dut (.*);

  // CLOCKS
  // Both clocks start unknown and begin to run before reset is asserted.
  initial begin
    ref_clk  = 1'bx;
    ring_clk = 1'bx;
    #1000;
    ref_clk  = 1'b0;
    ring_clk = 1'b0;
    fork
      forever #REF_HALF ref_clk = ~ref_clk;
      forever #RING_HALF ring_clk = ~ring_clk;
    join
  end

  // PRESCALER AND SAMPLER
  // The Johnson counter powers up in an illegal state and corrects itself, as the TSPC
  // prescaler does. A counter left at X would hold X forever in a 4-state simulator.
  initial johnson = 4'b0101;

  always @(posedge ring_clk)
    johnson <= {johnson[2:0], ~johnson[3] & (johnson[1] | ~johnson[2])};

  assign #DIV_DELAY div_clk = johnson[3];

  always @(posedge ref_clk) sampled <= #SAMPLE_DELAY johnson;

  assign state = driving ? sampled : 4'bx;

  // OUTPUT CHECK
  logic [OUTPUTS-1:0]  port_seen;
  logic [READ_BITS-1:0] read_seen;
  int samples, unknown_samples;

  function automatic bit unknown(input logic value);
    return value === 1'bx || value === 1'bz;
  endfunction

  // Each bit is tested on its own, since Icarus's $isunknown misreads long concatenations.
  logic [OUTPUTS-1:0] port_bits;
  assign port_bits = {band, fine, lock, lol, cal_fail, fallback, clk_en};

  task automatic check_outputs();
    samples++;
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown(port_bits[i])) begin
        port_seen[i] = 1'b1;
        unknown_samples++;
      end
    for (int i = 0; i < 16; i++)
      if (unknown(reg_rdata[i])) begin
        read_seen[16 * int'(reg_addr) + i] = 1'b1;
        unknown_samples++;
      end
  endtask

  always #500 if (checking) check_outputs();

  // REGISTER BUS
  // Between writes the bus reads every address in turn, so each register's bits are checked.
  logic [4:0] next_read;

  task automatic write(input logic [4:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_cycles(input int cycles);
    repeat (cycles) begin
      @(negedge ref_clk);
      reg_addr  = next_read;
      next_read = next_read == 5'(ADDRESSES - 1) ? '0 : next_read + 5'd1;
    end
  endtask

  // SEQUENCE
  int unknown_outputs, before_reset;

  initial begin
    rst_n     = 1'bx;
    reg_addr  = 'x;
    reg_wdata = 'x;
    reg_we    = 1'bx;
    driving   = 1'b0;
    checking  = 1'b0;
    port_seen = '0;
    read_seen = '0;
    samples   = 0;
    unknown_samples = 0;
    next_read = '0;

    // Reset with every input unknown
    #2500;
    before_reset = 0;
    for (int i = 0; i < OUTPUTS; i++) before_reset += int'(unknown(port_bits[i]));
    $display("unknown_before_reset = %0d", before_reset);
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge ref_clk);

    // Release between reference edges, with the bus idle and the sampler running
    #1300;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    driving   = 1'b1;
    rst_n     = 1'b1;
    checking  = 1'b1;
    read_cycles(IDLE_CYCLES);

    // Cold start, store, relock and preset
    write(TARGET, 16'd144);
    write(CTRL, ENABLE);
    write(COMMAND, START);
    read_cycles(RUN_CYCLES);
    $display("after cold start: sequencer state %0d, band %0d, fine %0d, lock %b", dut.sequencer.seq_state, band, fine, lock);
    write(COMMAND, STORE | 16'h100);
    write(COMMAND, GO | 16'h100);
    read_cycles(40);
    write(COMMAND, GO | 16'h200);
    read_cycles(40);
    write(BAND, 16'd17);
    write(FINE, {2'd0, 6'd40, 8'h80});
    write(COMMAND, PRESET);
    read_cycles(40);

    // A point written by software in the other mode, go to it, then open loop back in adaptive
    write(COMMAND, 16'h300);
    write(POINT_BAND, {1'b0, 5'd17, 10'd100});
    write(POINT_FINE, {2'd0, 6'd40, 8'd0});
    write(POINT_N, VALID | POINT_FALLBACK | 16'd144);
    write(COMMAND, GO | 16'h300);
    read_cycles(60);
    $display("after go across modes: sequencer state %0d, fallback %b, clk_en %b", dut.sequencer.seq_state, fallback, clk_en);
    write(COMMAND, OPEN);
    read_cycles(60);
    $display("after open loop: sequencer state %0d, fallback %b, clk_en %b", dut.sequencer.seq_state, fallback, clk_en);

    // Flags, refused values and track
    write(TARGET, 16'd300);
    write(COMMAND, STORE);
    write(FLAGS, 16'h7);
    write(GAIN, 16'd50);
    write(CTRL, ENABLE | FALLBACK);
    write(COMMAND, START);
    read_cycles(20);
    write(COMMAND, TRACK);
    read_cycles(20);
    write(CTRL, 16'd0);
    read_cycles(8);
    checking = 1'b0;

    // REPORT
    unknown_outputs = 0;
    for (int i = 0; i < OUTPUTS; i++)
      if (port_seen[i]) begin
        unknown_outputs++;
        $display("unknown output bit %0d of {band, fine, lock, lol, cal_fail, fallback, clk_en}", i);
      end
    for (int i = 0; i < READ_BITS; i++)
      if (read_seen[i]) begin
        unknown_outputs++;
        $display("unknown read bit reg_rdata[%0d] at address %0d", i % 16, i / 16);
      end
    $display("samples = %0d", samples);
    $display("unknown_samples = %0d", unknown_samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset test complete");
    $finish;
  end

endmodule
