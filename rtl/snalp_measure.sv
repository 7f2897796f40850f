// Feedback count over one window, after the ladder has settled
module snalp_measure #(
  parameter int unsigned SETTLE_CYCLES = 1000,
  parameter int unsigned COUNT_LOG2    = 13,
  parameter int unsigned WIDTH         = 16
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] fb_count,
  output logic             done,
  output logic [WIDTH-1:0] count
);

  localparam int unsigned SETTLE_LOAD  = (SETTLE_CYCLES > 0) ? SETTLE_CYCLES - 1 : 0;
  localparam int unsigned WINDOW_LOAD  = (1 << COUNT_LOG2) - 1;
  localparam int unsigned TIMER_WIDTH  = $clog2(((SETTLE_LOAD > WINDOW_LOAD) ? SETTLE_LOAD : WINDOW_LOAD) + 2);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    WINDOW
  } state_t;

  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;
  logic [WIDTH-1:0]       first;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      first <= '0;
      count <= '0;
      done  <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        state <= SETTLE;
        timer <= TIMER_WIDTH'(SETTLE_LOAD);
      end else begin
        case (state)
          SETTLE: begin
            if (timer == '0) begin
              state <= WINDOW;
              timer <= TIMER_WIDTH'(WINDOW_LOAD);
              first <= fb_count;
            end else begin
              timer <= timer - 1'b1;
            end
          end
          WINDOW: begin
            if (timer == '0) begin
              state <= IDLE;
              count <= fb_count - first;
              done  <= 1'b1;
            end else begin
              timer <= timer - 1'b1;
            end
          end
          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
