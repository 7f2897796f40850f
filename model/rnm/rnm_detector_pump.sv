// Phase-frequency detector and charge pump: charge per event from the fit's currents at the present vctrl
`timescale 1ps/1fs

module rnm_detector_pump
  import snalp_fit_pkg::*;
#(
  parameter real REFRESH_PS = 250.0
) (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic [2:0] code,
  input  logic       pump_en,
  input  logic       pump_open,      // bench knob: the pump's output cut off the filter
  input  real        seg_t0,
  input  real        seg_k0,
  input  real        seg_klin,
  input  real        seg_a1,
  input  real        seg_l1,
  input  real        seg_a2,
  input  real        seg_l2,
  output logic       up,
  output logic       dn,
  output real        i_pump          // A into vctrl
);

  function automatic real vctrl_now();
    return segment_value(seg_k0, seg_klin, seg_a1, seg_l1, seg_a2, seg_l2, ($realtime - seg_t0) * 1e-12);
  endfunction

  // The ring slows as vctrl rises, so up (reference early) steers the sink and dn the source.
  task automatic update_current();
    real v, current;
    int c;
    current = 0.0;
    if (pump_en === 1'b1 && pump_open !== 1'b1 && fit_generation > 0) begin
      c = (^code === 1'bx) ? 0 : code;
      v = vctrl_now();
      if (dn) current += pump_current(c, v, 1);
      if (up) current -= pump_current(c, v, 0);
    end
    i_pump = current;
  endtask

  initial begin
    up = 0;
    dn = 0;
    i_pump = 0.0;
  end

  // flip-flops set by the edges, reset together one reset width after both are high
  always @(posedge ref_clk) begin
    up = 1;
    update_current();
  end

  always @(posedge fb) begin
    dn = 1;
    update_current();
  end

  always @(posedge up or posedge dn)
    if (up && dn) begin
      #(reset_ps);
      up = 0;
      dn = 0;
      update_current();
    end

  always @(code or pump_en or pump_open) update_current();

  // While one side alone is on (a slipped cycle), the current follows vctrl in steps.
  always begin
    wait (up !== dn && pump_en === 1'b1);
    #(REFRESH_PS);
    if (up !== dn) update_current();
  end

endmodule
