// Testbench that prints the co-simulation wrapper's preset and step edge by edge.
`timescale 1ps / 1ps

module tb_cosim_master;

  logic        ref_clk = 1'b0, div_clk = 1'b0, rst_n = 1'b0;
  logic [3:0]  state = '0;
  logic [31:0] dout;
  int          edges = 0;

  pcl_cosim dut (.din({ref_clk, div_clk, rst_n, state}), .dout(dout));

  always #2000 ref_clk = ~ref_clk;
  always #888 div_clk = ~div_clk;

  always @(posedge ref_clk) begin
    edges <= edges + 1;
    #100 $display("edge %0d state %0d target %0d", edges, dut.ctrl.sequencer.state, dut.ctrl.sequencer.target);
  end

  initial begin
    #5000 rst_n = 1'b1;
    #80000 $finish;
  end

endmodule
