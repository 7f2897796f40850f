// Ring oscillator: frequency per band against vctrl, phase integrated between events, one event per count
`timescale 1ps/1fs

module rnm_oscillator
  import snalp_fit_pkg::*;
(
  input  logic [2:0] band,
  input  real        seg_t0,
  input  real        seg_k0,
  input  real        seg_klin,
  input  real        seg_a1,
  input  real        seg_l1,
  input  real        seg_a2,
  input  real        seg_l2,
  input  integer     seg_id,
  input  real        freq_scale,     // 1.0 nominal; 1.01 runs the ring 1% fast
  input  integer     count_length,   // ring cycles in the count being loaded
  input  integer     count_loads,    // counts loaded by the divider so far
  output integer     count_ends      // ring edges that ended a count so far
);

  localparam real SMALL_DV = 0.5e-3;     // V: below this the frequency is taken to first order in vctrl
  localparam real STILL_DV = 1e-9;       // V: below this vctrl is taken as constant
  localparam real PIECE = 1e-9;          // s: longest Gauss-Legendre piece
  localparam real TOLERANCE = 1e-9;      // ring cycles

  // segment in use, copied so that the phase is carried to the next event on the old one
  real t0, k0, klin, a1, l1, a2, l2;
  int  band_used = 0;
  real scale_used = 1.0;

  real t_last = 0.0;
  real remaining = 0.0;
  bit  counting = 0;
  bit  armed = 0;
  real wake_ps = 0.0;

  function automatic real v_at(real s);
    return segment_value(k0, klin, a1, l1, a2, l2, s);
  endfunction

  function automatic real hz_at(real s);
    return scale_used * ring_hz(band_used, v_at(s));
  endfunction

  // upper bound on how far vctrl moves over [sa, sb]
  function automatic real variation(real sa, real sb);
    real bound;
    bound = (klin < 0.0 ? -klin : klin) * (sb - sa);
    bound += (a1 < 0.0 ? -a1 : a1) * ($exp(l1 * sa) > $exp(l1 * sb) ? $exp(l1 * sa) - $exp(l1 * sb)
                                                                     : $exp(l1 * sb) - $exp(l1 * sa));
    bound += (a2 < 0.0 ? -a2 : a2) * ($exp(l2 * sa) > $exp(l2 * sb) ? $exp(l2 * sa) - $exp(l2 * sb)
                                                                     : $exp(l2 * sb) - $exp(l2 * sa));
    return bound;
  endfunction

  // ring cycles over [sa, sb] (s in seconds from the segment start)
  function automatic real cycles(real sa, real sb);
    real width, mid, v0, f0, f1, mean, total, h, c;
    int pieces;
    if (sb < sa) return -cycles(sb, sa);
    width = sb - sa;
    if (width == 0.0) return 0.0;

    // small swing: first order around the midpoint, integrated in closed form
    if (variation(sa, sb) < SMALL_DV) begin
      mid = 0.5 * (sa + sb);
      v0 = v_at(mid);
      f0 = ring_hz(band_used, v0);
      f1 = ring_slope(band_used, v0);
      mean = (segment_integral(k0, klin, a1, l1, a2, l2, sb) - segment_integral(k0, klin, a1, l1, a2, l2, sa)) / width;
      return scale_used * width * (f0 + f1 * (mean - v0));
    end

    // large swing: three-point Gauss-Legendre on pieces of at most PIECE
    pieces = $rtoi(width / PIECE) + 1;
    h = width / pieces;
    total = 0.0;
    for (int k = 0; k < pieces; k++) begin
      c = sa + (k + 0.5) * h;
      total += (5.0 * hz_at(c - 0.3872983346207417 * h) + 8.0 * hz_at(c)
                + 5.0 * hz_at(c + 0.3872983346207417 * h)) / 18.0 * h;
    end
    return total;
  endfunction

  function automatic real seconds(real t_ps);
    return (t_ps - t0) * 1e-12;
  endfunction

  task automatic advance();
    if (counting && $realtime > t_last) remaining -= cycles(seconds(t_last), seconds($realtime));
    t_last = $realtime;
  endtask

  task automatic take_inputs();
    t0 = seg_t0;
    k0 = seg_k0;
    klin = seg_klin;
    a1 = seg_a1;
    l1 = seg_l1;
    a2 = seg_a2;
    l2 = seg_l2;
    band_used = band;
    if (^band === 1'bx) band_used = 0;
    scale_used = freq_scale;
  endtask

  // Newton on the time T that ends the count: closed form while vctrl moves little, quadrature otherwise
  task automatic predict();
    real s_now, v0, f0, f1, base, T, F, error, step;
    int iterations;
    armed = 0;
    if (!counting) return;
    s_now = seconds($realtime);
    v0 = v_at(s_now);
    f0 = ring_hz(band_used, v0);
    f1 = ring_slope(band_used, v0);
    f0 *= scale_used;
    f1 *= scale_used;
    T = remaining > 0.0 ? remaining / f0 : 0.0;

    if (variation(s_now, s_now + 2.0 * T) < STILL_DV) begin
      schedule(T);
      return;
    end

    if (variation(s_now, s_now + 2.0 * T) < SMALL_DV) begin
      base = segment_integral(k0, klin, a1, l1, a2, l2, s_now);
      for (iterations = 0; iterations < 40; iterations++) begin
        F = f0 * T + f1 * (segment_integral(k0, klin, a1, l1, a2, l2, s_now + T) - base - v0 * T);
        error = remaining - F;
        if (error < TOLERANCE && error > -TOLERANCE) break;
        T += error / (f0 + f1 * (v_at(s_now + T) - v0));
      end
      if (iterations < 40 && T <= 2.0 * remaining / f0) begin
        schedule(T);
        return;
      end
      T = remaining / f0;
    end

    F = cycles(s_now, s_now + T);
    iterations = 0;
    error = remaining - F;
    while ((error > TOLERANCE || error < -TOLERANCE) && iterations < 40) begin
      step = error / hz_at(s_now + T);
      if (T + step < 0.0) step = -T;
      F += cycles(s_now + T, s_now + T + step);
      T += step;
      error = remaining - F;
      iterations++;
    end
    if (iterations >= 40) $error("oscillator: count end not found (%g cycles left)", error);
    schedule(T);
  endtask

`ifdef VERILATOR
  // A block cannot be disabled from outside it in Verilator, so a new prediction wakes the wait through an
  // event, and a wait that a newer prediction has replaced ends without a count.
  event        retimed;
  int unsigned predictions = 0;

  task automatic schedule(real T);
    wake_ps = $realtime + T * 1e12;
    armed = 1;
    predictions++;
    -> retimed;
  endtask

  always begin : timer
    int unsigned mine;
    wait (armed);
    mine = predictions;
    fork
      #(wake_ps - $realtime);
      @(retimed);
    join_any
    disable fork;
    if (armed && predictions == mine) begin
      armed = 0;
      finish_count();
    end
  end
`else
  task automatic schedule(real T);
    wake_ps = $realtime + T * 1e12;
    armed = 1;
    disable timer;
  endtask

  // one pending count end; a new prediction restarts the wait
  always begin : timer
    wait (armed);
    #(wake_ps - $realtime);
    armed = 0;
    finish_count();
  end
`endif

  task automatic finish_count();
    advance();
    counting = 0;
    count_ends++;
  endtask

  task automatic refresh();
    advance();
    take_inputs();
    predict();
  endtask

  initial count_ends = 0;

  always @(seg_id) refresh();
  always @(band) refresh();
  always @(freq_scale) refresh();
  always @(fit_generation) refresh();

  // the residual phase of the last count is kept, so no fraction of a cycle is lost at a boundary
  always @(count_loads) if (count_loads > 0) begin
    advance();
    take_inputs();
    remaining += count_length;
    counting = 1;
    predict();
  end

endmodule
