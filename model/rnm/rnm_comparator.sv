// Clocked comparator: above = vctrl above the selected tap plus the offset, decided at the falling edge
`timescale 1ps/1fs

module rnm_comparator
  import snalp_fit_pkg::*;
(
  input  logic clk,
  input  real  v_tap,
  input  real  seg_t0,
  input  real  seg_k0,
  input  real  seg_klin,
  input  real  seg_a1,
  input  real  seg_l1,
  input  real  seg_a2,
  input  real  seg_l2,
  output logic above
);

  real vctrl;

  initial above = 0;

  always @(negedge clk) begin
    vctrl = segment_value(seg_k0, seg_klin, seg_a1, seg_l1, seg_a2, seg_l2, ($realtime - seg_t0) * 1e-12);
    above <= vctrl > v_tap + comparator_offset_v;
  end

endmodule
