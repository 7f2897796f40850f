// Pulse-swallow divider: N = 4P + S ring cycles a count, P and S taken at the end of each count
`timescale 1ps/1fs

module rnm_divider
  import snalp_fit_pkg::*;
#(
  parameter real FB_HIGH_PS = 400.0,
  parameter int  SEED = 1
) (
  input  logic [1:0] p,
  input  logic [1:0] s,
  input  integer     count_ends,
  input  real        dither_ps,      // fb edges spread uniformly over +-dither_ps around their mean
  output integer     count_length,
  output integer     count_loads,
  output logic       fb,
  output integer     ratio_loaded
);

  integer seed = SEED;

  // P = 4 + p, where p = 3 also gives 6
  function automatic int ratio(logic [1:0] p_code, logic [1:0] s_code);
    if (^{p_code, s_code} === 1'bx) return 16;
    return 4 * (4 + (p_code > 2 ? 2 : p_code)) + s_code;
  endfunction

  task automatic load_count();
    count_length = ratio(p, s);
    ratio_loaded = count_length;
    count_loads++;
  endtask

  // The dither is added on top of a mean of dither_ps, so that no edge is scheduled before its count ends.
  task automatic output_edge();
    real offset;
    offset = divider_delay_ps;
    if (dither_ps > 0.0) offset += dither_ps * (1.0 + $dist_uniform(seed, -100000, 100000) / 100000.0);
    fb <= #(offset) 1'b1;
    fb <= #(offset + FB_HIGH_PS) 1'b0;
  endtask

  initial begin
    fb = 0;
    count_loads = 0;
    count_length = 16;
    ratio_loaded = 0;
    wait (fit_generation > 0);
    load_count();
  end

  always @(count_ends) if (count_ends > 0) begin
    output_edge();
    load_count();
  end

endmodule
