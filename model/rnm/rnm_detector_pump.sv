// Phase-frequency detector and charge pump: the fit's currents taken along vctrl in short steps
`timescale 1ps/1fs

module rnm_detector_pump
  import snalp_fit_pkg::*;
#(
  parameter real REFRESH_PS = 250.0,      // longest step while one side alone is on
  parameter real SHORTEST_PS = 10.0,
  parameter real STEP_V = 5e-3            // vctrl's move over a step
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

  real step_ps = REFRESH_PS;

  function automatic real vctrl_now();
    return segment_value(seg_k0, seg_klin, seg_a1, seg_l1, seg_a2, seg_l2, ($realtime - seg_t0) * 1e-12);
  endfunction

  function automatic real slope_now();
    real s;
    s = ($realtime - seg_t0) * 1e-12;
    return seg_klin + seg_a1 * seg_l1 * $exp(seg_l1 * s) + seg_a2 * seg_l2 * $exp(seg_l2 * s);
  endfunction

  // The ring slows as vctrl rises, so up (reference early) steers the sink and dn the source.
  function automatic real current_at(int c, real v);
    real current;
    current = 0.0;
    if (dn) current += pump_current(c, v, 1);
    if (up) current -= pump_current(c, v, 0);
    return current;
  endfunction

  // The filter's segment still holds the old current, so its slope is corrected by the change
  // through C2. Each step takes the current at the vctrl predicted for the step's middle, and a
  // step lasts until vctrl has moved about STEP_V: the resistor's step at code 7 moves a sink
  // pulse's current by up to 39% near a rail.
  task automatic update_current();
    real v, slope, current;
    int c;
    current = 0.0;
    step_ps = REFRESH_PS;
    if (pump_en === 1'b1 && pump_open !== 1'b1 && fit_generation > 0) begin
      c = (^code === 1'bx) ? 0 : code;
      v = vctrl_now();
      current = current_at(c, v);
      slope = slope_now() + (current - i_pump) / filter_c2;
      if (slope != 0.0) step_ps = STEP_V / (slope < 0.0 ? -slope : slope) * 1e12;
      if (step_ps > REFRESH_PS) step_ps = REFRESH_PS;
      if (step_ps < SHORTEST_PS) step_ps = SHORTEST_PS;
      current = current_at(c, v + 0.5 * slope * step_ps * 1e-12);
    end
    i_pump = current;
  endtask

  initial begin
    up = 0;
    dn = 0;
    i_pump = 0.0;
  end

  // Flip-flops set by the edges, reset together one reset width after both are high. The transistor
  // flip-flops cannot set again until their reset line has fallen, well after the outputs, so we
  // ignore every edge from the one that starts a reset until blind_ps after it.
  realtime blind_end = 0.0;

  always @(posedge ref_clk)
    if ($realtime >= blind_end) begin
      up = 1;
      update_current();
    end

  always @(posedge fb)
    if ($realtime >= blind_end) begin
      dn = 1;
      update_current();
    end

  always @(posedge up or posedge dn)
    if (up && dn) begin
      blind_end = $realtime + blind_ps;
      #(reset_ps);
      up = 0;
      dn = 0;
      update_current();
    end

  always @(code or pump_en or pump_open) update_current();

  // While one side alone is on (a long pulse or a slipped cycle), the current follows vctrl in steps.
  always begin
    wait (up !== dn && pump_en === 1'b1);
    #(step_ps);
    if (up !== dn) update_current();
  end

endmodule
