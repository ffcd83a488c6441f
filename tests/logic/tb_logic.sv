// Bench top that brings the controller's window record out for the checker.
module tb_logic (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic [3:0]  state,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [4:0]  band,
  output logic [5:0]  fine,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic        window_done,
  output logic [9:0]  window_count,
  output logic        window_long,
  output logic [3:0]  seq_state,
  output logic [9:0]  seq_gain
);

  pcl_ctrl dut (.*);

  assign window_done  = dut.sequencer.window_done;
  assign window_count = dut.sequencer.window_count;
  assign window_long  = dut.sequencer.window_long;
  assign seq_state    = dut.sequencer.seq_state;
  assign seq_gain     = dut.sequencer.gain;

endmodule
