// Restoring divider, one quotient bit per cycle.
module pcl_divider #(
  parameter int WIDTH = 24,
  parameter int DIVISOR_WIDTH = 11
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     start,
  input  logic [WIDTH-1:0]         dividend,
  input  logic [DIVISOR_WIDTH-1:0] divisor,
  output logic [WIDTH-1:0]         quotient,
  output logic                     done
);

  logic [DIVISOR_WIDTH-1:0]     remainder;
  logic [DIVISOR_WIDTH+1:0]     trial;
  logic [DIVISOR_WIDTH-1:0]     divisor_held;
  logic [$clog2(WIDTH+1)-1:0]   bits_left;
  logic                         running;

  assign trial = {1'b0, remainder, quotient[WIDTH-1]} - {2'b0, divisor_held};

  // CONTROL
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bits_left <= '0;
      running   <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        bits_left <= ($clog2(WIDTH+1))'(WIDTH);
        running   <= 1'b1;
      end else if (running) begin
        bits_left <= bits_left - 1'b1;
        if (bits_left == 1) begin
          running <= 1'b0;
          done    <= 1'b1;
        end
      end
    end

  // DATAPATH
  // A start loads every datapath register, and the quotient is read only after done, so
  // none of them needs a reset.
  always_ff @(posedge clk)
    if (start) begin
      remainder    <= '0;
      divisor_held <= divisor;
      quotient     <= dividend;
    end else if (running) begin
      if (trial[DIVISOR_WIDTH+1]) begin
        remainder <= {remainder[DIVISOR_WIDTH-2:0], quotient[WIDTH-1]};
        quotient  <= {quotient[WIDTH-2:0], 1'b0};
      end else begin
        remainder <= trial[DIVISOR_WIDTH-1:0];
        quotient  <= {quotient[WIDTH-2:0], 1'b1};
      end
    end

endmodule
