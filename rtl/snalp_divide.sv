// Unsigned restoring divider, one quotient bit a cycle
module snalp_divide #(
  parameter int unsigned WIDTH = 25
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic             done,
  output logic [WIDTH-1:0] quotient
);

  localparam int unsigned STEP_WIDTH = $clog2(WIDTH + 1);

  logic [WIDTH-1:0]      remainder;
  logic [WIDTH-1:0]      divisor_q;
  logic [STEP_WIDTH-1:0] steps_left;
  logic                  running;
  logic [WIDTH:0]        shifted;
  logic [WIDTH:0]        difference;

  assign shifted    = {remainder, quotient[WIDTH-1]};
  assign difference = shifted - {1'b0, divisor_q};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder  <= '0;
      divisor_q  <= '0;
      quotient   <= '0;
      steps_left <= '0;
      running    <= 1'b0;
      done       <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder  <= '0;
        divisor_q  <= divisor;
        quotient   <= dividend;
        steps_left <= STEP_WIDTH'(WIDTH);
        running    <= 1'b1;
      end else if (running) begin
        if (difference[WIDTH]) begin
          remainder <= shifted[WIDTH-1:0];
          quotient  <= {quotient[WIDTH-2:0], 1'b0};
        end else begin
          remainder <= difference[WIDTH-1:0];
          quotient  <= {quotient[WIDTH-2:0], 1'b1};
        end
        steps_left <= steps_left - 1'b1;
        if (steps_left == STEP_WIDTH'(1)) begin
          running <= 1'b0;
          done    <= 1'b1;
        end
      end
    end
  end

endmodule
