// Ring cycle counters in the div domain and the phase read-out in the ref domain.
module pcl_counter (
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       div_clk,
  input  logic       rst_n,
  input  logic [3:0] state,
  output logic [9:0] phase,
  output logic [6:0] illegal_count
);

  // DIV DOMAIN
  logic [1:0] div_sync;
  logic       div_rst_n;
  logic [6:0] count_a;  // rising div_clk, entering s = 4
  logic [6:0] count_b;  // copy of count_a on falling div_clk, entering s = 0

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) div_sync <= '0;
    else        div_sync <= {div_sync[0], 1'b1};

  assign div_rst_n = div_sync[1];

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) count_a <= '0;
    else            count_a <= count_a + 7'd1;

  always_ff @(negedge div_clk)
    count_b <= count_a;

  // REF DOMAIN CAPTURE
  // The first stage samples the div domain asynchronously and may go metastable. The second
  // stage delays both counters by one edge to line them up with the sampler's state, which
  // reaches this block one edge late.
  logic [6:0] a_sample, b_sample, a_held, b_held;
  logic [3:0] state_held;

  always_ff @(posedge ref_clk) begin
    a_sample   <= count_a;
    b_sample   <= count_b;
    a_held     <= a_sample;
    b_held     <= b_sample;
    state_held <= state;
  end

  // STATE DECODE
  // An illegal code decodes to the legal code with the same J3 and the same number of ones,
  // which is one of its neighbours in the count.
  logic [2:0] ones, step;
  logic       legal;

  assign ones = 3'(state_held[0]) + 3'(state_held[1]) + 3'(state_held[2]) + 3'(state_held[3]);
  assign step = state_held[3] ? 3'd0 - ones : ones;

  always_comb
    case (state_held)
      4'b0000, 4'b0001, 4'b0011, 4'b0111,
      4'b1111, 4'b1110, 4'b1100, 4'b1000: legal = 1'b1;
      default:                            legal = 1'b0;
    endcase

  // PHASE
  // Each step reads the counter that last changed at least two ring cycles earlier.
  logic [9:0] phase_next;

  always_comb
    case (step)
      3'd2, 3'd3, 3'd4, 3'd5: phase_next = {b_held, step};
      3'd0, 3'd1:             phase_next = {a_held, step};
      default:                phase_next = {a_held, step} - 10'd8;
    endcase

  // The capture and phase registers take no reset. They run on through it, so they hold live
  // values long before the sequencer opens its first window.
  always_ff @(posedge ref_clk)
    phase <= phase_next;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) illegal_count <= '0;
    else if (!legal && illegal_count != 7'h7f) illegal_count <= illegal_count + 7'd1;

endmodule
