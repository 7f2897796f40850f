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

  // Dither from a xorshift generator rather than $dist_uniform, whose seed update Verilator 5.046
  // drops here, so that both simulators give a fresh value for every edge.
  logic [31:0] dither_state = 32'(SEED) ^ 32'h9E37_79B9;

  function automatic real next_uniform();
    dither_state = dither_state ^ (dither_state << 13);
    dither_state = dither_state ^ (dither_state >> 17);
    dither_state = dither_state ^ (dither_state << 5);
    return real'(dither_state) / 2147483648.0 - 1.0;
  endfunction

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

`ifdef VERILATOR
  // Intra-assignment delays hold the calling process in Verilator, so one process makes each
  // pulse. A count always outlasts a pulse.
  real  pulse_offset = 0.0;
  real  pulse_start = 0.0;
  bit   pulse_busy = 0;
  event pulse_due;

  always begin
    @(pulse_due);
    pulse_busy = 1;
    pulse_start = $realtime;
    #(pulse_offset) fb <= 1'b1;
    #(FB_HIGH_PS) fb <= 1'b0;
    pulse_busy = 0;
  end
`endif

  // The dither is added on top of a mean of dither_ps, so that no edge is scheduled before its count ends.
  task automatic output_edge();
    real offset;
    offset = divider_delay_ps;
    if (dither_ps > 0.0) offset += dither_ps * (1.0 + next_uniform());
`ifdef VERILATOR
    if (pulse_busy) $fatal(1, "divider: fb edge requested %.1f ps into the last pulse", $realtime - pulse_start);
    pulse_offset = offset;
    -> pulse_due;
`else
    fb <= #(offset) 1'b1;
    fb <= #(offset + FB_HIGH_PS) 1'b0;
`endif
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
