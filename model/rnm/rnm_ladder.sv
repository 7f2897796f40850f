// Calibration ladder: the selected tap, and its source resistance onto vctrl while cal_en is high
`timescale 1ps/1fs

module rnm_ladder
  import snalp_fit_pkg::*;
(
  input  logic       cal_en,
  input  logic [3:0] tap,
  output real        v_tap,
  output real        g_ladder
);

  always @(cal_en, tap, fit_generation) begin
    if (fit_generation > 0) begin
      v_tap = (^tap === 1'bx) ? tap_voltage(0) : tap_voltage(tap);
      g_ladder = (cal_en === 1'b1) ? 1.0 / ladder_ohm : 0.0;
    end
  end

  initial begin
    v_tap = 0.0;
    g_ladder = 0.0;
  end

endmodule
