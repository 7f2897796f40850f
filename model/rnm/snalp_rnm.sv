// The logic closed around the real-number loop, with its assertions and the bench's knobs
`timescale 1ps/1fs

module snalp_rnm
  import snalp_fit_pkg::*;
#(
  parameter real V_START = 0.0,
  parameter int  SEED = 1,
  parameter int  RELOCK_BOOST = 0,
  parameter int  RELOCK_BOOST_CYCLES = 0
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reg_wr,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  real        freq_scale,
  input  real        fb_dither_ps,
  input  logic       pump_open,
  input  logic       fb_stop
);

  logic       fb, fb_divider, above, up, dn;
  logic [2:0] band, icp;
  logic [1:0] p, s;
  logic       amp_en, pump_en, cal_en, out_sel;
  logic [3:0] tap;

  real    i_pump, g_ladder, v_tap;
  real    seg_t0, seg_k0, seg_klin, seg_a1, seg_l1, seg_a2, seg_l2;
  integer seg_id;
  integer count_length, ratio_loaded;
  integer count_loads, count_ends;

  snalp_ctrl #(
    .RELOCK_BOOST(RELOCK_BOOST),
    .RELOCK_BOOST_CYCLES(RELOCK_BOOST_CYCLES)
  ) ctrl (
    .ref_clk, .rst_n, .fb, .above, .reg_wr, .reg_addr, .reg_wdata, .reg_rdata,
    .band, .icp, .p, .s, .amp_en, .pump_en, .cal_en, .tap, .out_sel
  );

  rnm_detector_pump pump (
    .ref_clk, .fb, .code(icp), .pump_en, .pump_open,
    .seg_t0, .seg_k0, .seg_klin, .seg_a1, .seg_l1, .seg_a2, .seg_l2,
    .up, .dn, .i_pump
  );

  rnm_filter #(.V_START(V_START)) filter (
    .i_pump, .g_ladder, .v_tap,
    .seg_t0, .seg_k0, .seg_klin, .seg_a1, .seg_l1, .seg_a2, .seg_l2, .seg_id
  );

  rnm_oscillator oscillator (
    .band, .seg_t0, .seg_k0, .seg_klin, .seg_a1, .seg_l1, .seg_a2, .seg_l2, .seg_id,
    .freq_scale, .count_length, .count_loads, .count_ends
  );

  rnm_divider #(.SEED(SEED)) divider (
    .p, .s, .count_ends, .dither_ps(fb_dither_ps), .count_length, .count_loads, .fb(fb_divider), .ratio_loaded
  );

  // bench knob: the feedback held low, as from a stalled divider
  assign fb = fb_divider && !fb_stop;

  rnm_ladder ladder (.cal_en, .tap, .v_tap, .g_ladder);

  rnm_comparator comparator (
    .clk(ref_clk), .v_tap, .seg_t0, .seg_k0, .seg_klin, .seg_a1, .seg_l1, .seg_a2, .seg_l2, .above
  );

  function automatic real vctrl_now();
    return segment_value(seg_k0, seg_klin, seg_a1, seg_l1, seg_a2, seg_l2, ($realtime - seg_t0) * 1e-12);
  endfunction

  function automatic int divide_ratio();
    return 4 * (4 + (p > 2 ? 2 : p)) + s;
  endfunction

  // assertions
  integer assertion_failures = 0;
  int     cycles_out_of_reset = 0;

  function automatic void flag(string what);
    assertion_failures++;
    if (assertion_failures <= 20) $display("ASSERTION at %.1f ps: %s", $realtime, what);
  endfunction

  // 1 mV of slack covers the pump current held over a refresh step near a rail
  always @(seg_id) begin
    real v;
    v = vctrl_now();
    assert (v >= -1e-3 && v <= vdd + 1e-3) else flag($sformatf("vctrl %.4f V outside 0 V to VDD", v));
  end

  always @(posedge ref_clk or negedge rst_n)
    if (!rst_n) cycles_out_of_reset <= 0;
    else if (cycles_out_of_reset < 1000) cycles_out_of_reset <= cycles_out_of_reset + 1;

  always @(posedge ref_clk)
    if (cycles_out_of_reset >= 4) begin
      assert (^{band, icp, p, s, amp_en, pump_en, cal_en, tap, out_sel, reg_rdata} !== 1'bx)
        else flag("unknown value on the logic's outputs");
      assert (divide_ratio() >= 16 && divide_ratio() <= 24)
        else flag($sformatf("divide ratio %0d outside 16 to 24", divide_ratio()));
    end

endmodule
