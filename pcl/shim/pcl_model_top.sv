// Controller top for the loop model, with the sequencer's window record brought out.
module pcl_model_top (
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
  output logic        clk_en,
  output logic [13:0] fine_word,
  output logic        window_done,
  output logic [9:0]  window_count,
  output logic        window_long,
  output logic [3:0]  seq_state,
  output logic [9:0]  seq_gain,
  output logic        holding
);

  pcl_ctrl ctrl (.*);

  assign fine_word    = ctrl.sequencer.fine;
  assign window_done  = ctrl.sequencer.window_done;
  assign window_count = ctrl.sequencer.window_count;
  assign window_long  = ctrl.sequencer.window_long;
  assign seq_state    = ctrl.sequencer.seq_state;
  assign seq_gain     = ctrl.sequencer.gain;
  assign holding      = ctrl.sequencer.holding;

endmodule
