// Band tracking: finds where the locked vctrl sits by sweeping the comparator's tap.
// Each sweep steps the tap from 0 to 12, holds every tap for TAP_CYCLES and counts the taps
// that vctrl is above, which places vctrl to one tap. The count is given as position, with swept
// high for one cycle, at the end of every sweep.
module snalp_band_track #(
  parameter int unsigned TAP_CYCLES = 8
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       above,
  input  logic [3:0] idle_tap,
  output logic [3:0] tap,
  output logic [3:0] position,
  output logic       swept
);

  localparam int unsigned LAST_TAP    = 12;
  localparam int unsigned TIMER_WIDTH = $clog2(TAP_CYCLES + 1);

  logic                   above_q;
  logic                   sweeping;
  logic [3:0]             sweep_tap;
  logic [TIMER_WIDTH-1:0] timer;
  logic [3:0]             taps_below;
  logic [3:0]             sweep_total;

  assign tap         = sweeping ? sweep_tap : idle_tap;
  assign sweep_total = taps_below + {3'b000, above_q};

  // The comparator decides at the falling edge. One more flop gives a marginal decision a cycle to
  // resolve, and the decision that is counted was made TAP_CYCLES - 2.5 cycles after the tap changed
  // at the pin (the output register adds one cycle).
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) above_q <= 1'b0;
    else        above_q <= above;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sweeping   <= 1'b0;
      sweep_tap  <= '0;
      timer      <= '0;
      taps_below <= '0;
      position   <= '0;
      swept      <= 1'b0;
    end else begin
      swept <= 1'b0;
      if (!enable) begin
        sweeping   <= 1'b0;
        sweep_tap  <= '0;
        timer      <= TIMER_WIDTH'(TAP_CYCLES);
        taps_below <= '0;
      end else begin
        sweeping <= 1'b1;
        if (timer != '0) begin
          timer <= timer - 1'b1;
        end else begin
          timer <= TIMER_WIDTH'(TAP_CYCLES - 1);
          if (sweep_tap == 4'(LAST_TAP)) begin
            sweep_tap  <= '0;
            taps_below <= '0;
            position   <= sweep_total;
            swept      <= 1'b1;
          end else begin
            sweep_tap  <= sweep_tap + 1'b1;
            taps_below <= sweep_total;
          end
        end
      end
    end
  end

endmodule
