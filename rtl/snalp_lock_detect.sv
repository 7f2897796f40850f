// Lock and loss-of-lock detector on 64-cycle windows.
// Lock is declared after four windows in a row that each hold exactly 64 feedback cycles. While
// locked we add up each window's error (count - 64) and declare loss of lock when the total
// reaches 2 either way, so a loop that sits slightly off frequency and reads 63 or 64 in every
// window is still caught.
module snalp_lock_detect #(
  parameter int unsigned WIDTH = 16
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             restart,
  input  logic [WIDTH-1:0] fb_count,
  output logic             lock,
  output logic             loss
);

  localparam int unsigned WINDOW_CYCLES = 64;
  localparam int unsigned LOCK_WINDOWS  = 4;
  localparam int          LOSS_LIMIT    = 2;

  logic [5:0]              window_timer;
  logic [WIDTH-1:0]        window_start;
  logic [2:0]              good_windows;
  logic signed [WIDTH+1:0] error_total;

  logic [WIDTH-1:0]        window_count;
  logic signed [WIDTH+1:0] window_error;
  logic signed [WIDTH+1:0] total_next;

  assign window_count = fb_count - window_start;
  assign window_error = $signed({2'b00, window_count}) - (WIDTH + 2)'(WINDOW_CYCLES);
  assign total_next   = error_total + window_error;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_timer <= '0;
      window_start <= '0;
      good_windows <= '0;
      error_total  <= '0;
      lock         <= 1'b0;
      loss         <= 1'b0;
    end else begin
      loss <= 1'b0;
      if (!enable || restart) begin
        window_timer <= '0;
        window_start <= fb_count;
        good_windows <= '0;
        error_total  <= '0;
        lock         <= 1'b0;
      end else begin
        window_timer <= window_timer + 1'b1;

        // window boundary
        if (window_timer == 6'(WINDOW_CYCLES - 1)) begin
          window_start <= fb_count;
          if (!lock) begin
            if (window_count == WIDTH'(WINDOW_CYCLES)) begin
              if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
                lock         <= 1'b1;
                good_windows <= '0;
                error_total  <= '0;
              end else begin
                good_windows <= good_windows + 1'b1;
              end
            end else begin
              good_windows <= '0;
            end
          end else if (total_next >= (WIDTH + 2)'(LOSS_LIMIT) || total_next <= -(WIDTH + 2)'(LOSS_LIMIT)) begin
            lock        <= 1'b0;
            loss        <= 1'b1;
            error_total <= '0;
          end else begin
            error_total <= total_next;
          end
        end
      end
    end
  end

endmodule
