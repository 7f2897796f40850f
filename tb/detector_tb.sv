// The model's detector on edge times read from a file, printing every change of up and dn
`timescale 1ps/1fs

module detector_tb;
  import snalp_fit_pkg::*;

  string edges_path;
  real   width_ps;
  real   blind_width_ps;
  real   at_ps;
  int    fd;
  int    line_number;
  int    signal_id;
  int    level;
  int    got;

  logic ref_clk = 0;
  logic fb = 0;
  logic up, dn;
  real  i_pump;

  // The pump is held off, so the model needs no fit beyond its reset and blind times.
  rnm_detector_pump dut (
    .ref_clk(ref_clk), .fb(fb), .code(3'd0), .pump_en(1'b0), .pump_open(1'b1),
    .seg_t0(0.0), .seg_k0(0.0), .seg_klin(0.0), .seg_a1(0.0), .seg_l1(0.0), .seg_a2(0.0), .seg_l2(0.0),
    .up(up), .dn(dn), .i_pump(i_pump)
  );

  always @(up) $display("up %0.4f %0d", $realtime, up);
  always @(dn) $display("dn %0.4f %0d", $realtime, dn);

  initial begin
    if (!$value$plusargs("edges=%s", edges_path)) $fatal(1, "no +edges=FILE");
    if (!$value$plusargs("reset_ps=%f", width_ps)) $fatal(1, "no +reset_ps=WIDTH");
    if (width_ps <= 0.0) $fatal(1, "reset width %f ps is not positive", width_ps);
    reset_ps = width_ps;
    if (!$value$plusargs("blind_ps=%f", blind_width_ps)) $fatal(1, "no +blind_ps=WIDTH");
    if (blind_width_ps < width_ps) $fatal(1, "blind time %f ps is below the reset width", blind_width_ps);
    blind_ps = blind_width_ps;

    fd = $fopen(edges_path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", edges_path);

    // one edge a line: time in ps, 0 for ref or 1 for fb, new level
    line_number = 0;
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%f %d %d\n", at_ps, signal_id, level);
      line_number++;
      if (got != 3) $fatal(1, "%s line %0d: garbled", edges_path, line_number);
      if (at_ps < $realtime) $fatal(1, "%s line %0d: time goes back", edges_path, line_number);
      #(at_ps - $realtime);
      if (signal_id == 0) ref_clk = level[0];
      else fb = level[0];
    end
    $fclose(fd);

    #(10.0 * reset_ps);
    $display("edges = %0d", line_number);
    $finish;
  end

endmodule
