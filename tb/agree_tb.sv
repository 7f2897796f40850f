// Real-number loop from a preset lock with static controls, for the agreement with the transistors
`timescale 1ps/1fs

module agree_tb;
  import snalp_fit_pkg::*;

  parameter real V_START = 0.35;

  localparam int SPARE_CYCLES = 20;

  // run settings from plusargs
  string  fit_path, out_path;
  integer band_code, pump_code, p_code, s_code, p_new, s_new;
  integer settle_edges, step_cycle, cycles;
  real    period_ps, move_ps, pump_delay_ps;

  logic       ref_clk = 0;
  logic       pump_en = 0;
  logic [2:0] band, icp;
  logic [1:0] p, s;

  logic   fb, up, dn;
  real    i_pump;
  real    seg_t0, seg_k0, seg_klin, seg_a1, seg_l1, seg_a2, seg_l2;
  integer seg_id;
  integer count_length, count_loads, count_ends, ratio_loaded;
  real    g_ladder = 0.0;
  real    v_tap = 0.0;
  real    freq_scale = 1.0;
  real    dither_ps = 0.0;
  logic   pump_open = 0;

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

  rnm_divider divider (
    .p, .s, .count_ends, .dither_ps, .count_length, .count_loads, .fb, .ratio_loaded
  );

  // edge record
  integer out_fd = 0;
  integer fb_seen = 0;
  integer ref_seen = 0;
  real    fb_last = 0.0;
  real    fb_before = 0.0;

  function automatic real vctrl_now();
    return segment_value(seg_k0, seg_klin, seg_a1, seg_l1, seg_a2, seg_l2, ($realtime - seg_t0) * 1e-12);
  endfunction

  always @(posedge fb) begin
    fb_seen++;
    fb_before = fb_last;
    fb_last = $realtime;
    if (out_fd != 0) $fdisplay(out_fd, "fb %.6f %.9f", $realtime, vctrl_now());
  end

  always @(posedge ref_clk) begin
    ref_seen++;
    if (out_fd != 0) $fdisplay(out_fd, "ref %.6f %.9f", $realtime, vctrl_now());
  end

  task automatic need(string name, output integer value);
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "agree_tb: no +%s", name);
  endtask

  task automatic need_real(string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "agree_tb: no +%s", name);
  endtask

  task automatic ref_edge();
    ref_clk = 1;
    #(period_ps / 2);
    ref_clk = 0;
  endtask

  initial begin
    real t_pre, t_ref, t_step;

    if (!$value$plusargs("fit=%s", fit_path)) $fatal(1, "agree_tb: no +fit");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "agree_tb: no +out");
    need("band", band_code);
    need("code", pump_code);
    need("p", p_code);
    need("s", s_code);
    need("p_new", p_new);
    need("s_new", s_new);
    need("settle_edges", settle_edges);
    need("step_cycle", step_cycle);
    need("cycles", cycles);
    need_real("period_ps", period_ps);
    need_real("move_ps", move_ps);
    need_real("pump_delay_ps", pump_delay_ps);

    band = band_code;
    icp = pump_code;
    p = p_code;
    s = s_code;
    out_fd = $fopen(out_path, "w");
    if (out_fd == 0) $fatal(1, "agree_tb: cannot write %s", out_path);
    load(fit_path);

    // pump parked: the ring runs at the preset, so the feedback period is constant
    wait (fb_seen == settle_edges + 1);
    t_pre = $realtime;
    fork ref_edge(); join_none
    #(pump_delay_ps);
    pump_en = 1;

    // The reference train starts one feedback period after t_pre, moved by move_ps.
    t_ref = t_pre + (t_pre - fb_before) + move_ps;
    #(t_ref - $realtime);
    $fdisplay(out_fd, "start %.6f %.6f", t_pre, t_ref);
    for (int k = 0; k < cycles; k++) begin
      fork ref_edge(); join_none
      if (k == step_cycle) begin
        #(period_ps / 2);
        p = p_new;
        s = s_new;
        t_step = $realtime;
        $fdisplay(out_fd, "step %.6f", t_step);
        #(period_ps / 2);
      end else
        #(period_ps);
    end
    #(period_ps / 2);
    $fdisplay(out_fd, "end %0d %0d", ref_seen, fb_seen);
    $fclose(out_fd);
    out_fd = 0;
    $finish;
  end

  // a run that stops making feedback edges must not hang the bench
  initial begin
    #1;
    #((settle_edges + cycles + SPARE_CYCLES) * period_ps * 2);
    $fatal(1, "agree_tb: the run passed %0d reference periods", 2 * (settle_edges + cycles + SPARE_CYCLES));
  end

endmodule
