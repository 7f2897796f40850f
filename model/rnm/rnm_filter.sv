// Loop filter: R in series with C1, in parallel with C2, with the ladder's Thevenin source on vctrl
`timescale 1ps/1fs

module rnm_filter
  import snalp_fit_pkg::*;
#(
  parameter real V_START = 0.0
) (
  input  real    i_pump,       // A into vctrl
  input  real    g_ladder,     // S from the selected tap to vctrl, 0 when the switch is open
  input  real    v_tap,
  output real    seg_t0,       // ps
  output real    seg_k0,
  output real    seg_klin,
  output real    seg_a1,
  output real    seg_l1,
  output real    seg_a2,
  output real    seg_l2,
  output integer seg_id
);

  // state x = (vctrl, v(C1)) at the segment start, and the segment's solution
  // x(s) = sum_i exp(l_i s) M_i x0 + sum_i phi(l_i, s) M_i b, with M_i the spectral projectors of A
  real x0 [0:1];
  real m1 [0:1][0:1];
  real m2 [0:1][0:1];
  real b0;
  real lambda1, lambda2;
  bit  started = 0;

  function automatic real phi(real lambda, real s);
    return (lambda == 0.0) ? s : ($exp(lambda * s) - 1.0) / lambda;
  endfunction

  function automatic real state_at(int row, real s);
    real e1, e2, p1, p2;
    e1 = $exp(lambda1 * s);
    e2 = $exp(lambda2 * s);
    p1 = phi(lambda1, s);
    p2 = phi(lambda2, s);
    return e1 * (m1[row][0] * x0[0] + m1[row][1] * x0[1]) + e2 * (m2[row][0] * x0[0] + m2[row][1] * x0[1])
         + (p1 * m1[row][0] + p2 * m2[row][0]) * b0;
  endfunction

  task automatic start_segment();
    real s, v2, v1;
    real a [0:1][0:1];
    real trace, det, disc, p, q;

    // carry the state to now on the old segment
    s = ($realtime - seg_t0) * 1e-12;
    if (!started) begin
      v2 = V_START;
      v1 = V_START;
    end else begin
      v2 = state_at(0, s);
      v1 = state_at(1, s);
    end
    x0[0] = v2;
    x0[1] = v1;

    // system matrix for the present R, C1, C2 and ladder conductance
    a[0][0] = -(1.0 / filter_r + g_ladder) / filter_c2;
    a[0][1] = 1.0 / (filter_r * filter_c2);
    a[1][0] = 1.0 / (filter_r * filter_c1);
    a[1][1] = -1.0 / (filter_r * filter_c1);
    b0 = (i_pump + g_ladder * v_tap) / filter_c2;

    // det is written out so that it is exactly 0 with the ladder open, which keeps lambda2 exactly 0
    trace = a[0][0] + a[1][1];
    det = g_ladder / (filter_r * filter_c1 * filter_c2);
    disc = $sqrt(trace * trace - 4.0 * det);
    lambda1 = 0.5 * (trace - disc);
    lambda2 = 2.0 * det / (trace - disc);
    for (int r = 0; r < 2; r++)
      for (int c = 0; c < 2; c++) begin
        m1[r][c] = (a[r][c] - (r == c ? lambda2 : 0.0)) / (lambda1 - lambda2);
        m2[r][c] = (a[r][c] - (r == c ? lambda1 : 0.0)) / (lambda2 - lambda1);
      end

    // vctrl in the published form
    seg_k0 = 0.0;
    seg_klin = 0.0;
    p = m1[0][0] * x0[0] + m1[0][1] * x0[1];
    q = m1[0][0] * b0;
    seg_a1 = p + q / lambda1;
    seg_k0 -= q / lambda1;
    seg_l1 = lambda1;
    p = m2[0][0] * x0[0] + m2[0][1] * x0[1];
    q = m2[0][0] * b0;
    if (lambda2 == 0.0) begin
      seg_k0 += p;
      seg_klin += q;
      seg_a2 = 0.0;
    end else begin
      seg_a2 = p + q / lambda2;
      seg_k0 -= q / lambda2;
    end
    seg_l2 = lambda2;
    seg_t0 = $realtime;
    started = 1;
    seg_id <= seg_id + 1;
  endtask

  initial begin
    seg_id = 0;
    seg_t0 = 0.0;
    wait (fit_generation > 0);
    if (!started) start_segment();
  end

  always @(i_pump, g_ladder, v_tap, fit_generation)
    if (started) start_segment();

endmodule
