// Corner fit shared by the real-number models, read from the text that model/rnm/fittext.py writes
`timescale 1ps/1fs

package snalp_fit_pkg;

  localparam int BANDS = 8;
  localparam int CODES = 8;
  localparam int TAPS = 13;
  localparam int MAX_POINTS = 128;

  // loaded fit
  string fit_corner = "";
  string fit_path = "";
  int    fit_generation = 0;
  real   vdd = 0.0;
  real   temp = 0.0;

  int    band_points [0:BANDS-1];
  real   band_v     [0:BANDS-1][0:MAX_POINTS-1];
  real   band_f     [0:BANDS-1][0:MAX_POINTS-1];
  real   band_slope [0:BANDS-1][0:MAX_POINTS-1];

  int    pump_points = 0;
  real   pump_v      [0:MAX_POINTS-1];
  real   pump_source [0:CODES-1][0:MAX_POINTS-1];
  real   pump_sink   [0:CODES-1][0:MAX_POINTS-1];

  real   reset_ps = 0.0;
  real   blind_ps = 0.0;
  real   divider_delay_ps = 0.0;
  real   filter_r = 0.0;
  real   filter_c1 = 0.0;
  real   filter_c2 = 0.0;
  real   tap_v [0:TAPS-1];
  real   ladder_ohm = 0.0;
  real   ladder_settle_s = 0.0;
  real   comparator_offset_v = 0.0;

  // reading
  function automatic void fail(string path, string what);
    $display("FIT ERROR: %s: %s", path, what);
    $fatal(1, "fit %s unreadable", path);
  endfunction

  function automatic void expect_word(int fd, string path, string word);
    string token;
    if ($fscanf(fd, "%s", token) != 1) fail(path, {"file ends before '", word, "'"});
    if (token != word) fail(path, {"expected '", word, "', found '", token, "'"});
  endfunction

  function automatic real read_real(int fd, string path, string what);
    real value;
    if ($fscanf(fd, "%f", value) != 1) fail(path, {"no number for ", what});
    if (value != value) fail(path, {"NaN for ", what});
    return value;
  endfunction

  function automatic int read_int(int fd, string path, string what);
    int value;
    if ($fscanf(fd, "%d", value) != 1) fail(path, {"no integer for ", what});
    return value;
  endfunction

  function automatic void load(string path);
    int fd;
    int n;
    int points;
    string token;
    fd = $fopen(path, "r");
    if (fd == 0) fail(path, "cannot open");
    expect_word(fd, path, "snalp_fit_text");
    if (read_int(fd, path, "format") != 2) fail(path, "unknown format version");
    expect_word(fd, path, "corner");
    if ($fscanf(fd, "%s", token) != 1) fail(path, "no corner name");
    fit_corner = token;
    expect_word(fd, path, "vdd");
    vdd = read_real(fd, path, "vdd");
    expect_word(fd, path, "temp");
    temp = read_real(fd, path, "temp");

    expect_word(fd, path, "bands");
    if (read_int(fd, path, "band count") != BANDS) fail(path, "need 8 bands");
    for (int b = 0; b < BANDS; b++) begin
      expect_word(fd, path, "band");
      if (read_int(fd, path, "band number") != b) fail(path, $sformatf("band %0d missing or out of order", b));
      points = read_int(fd, path, "band points");
      if (points < 4 || points > MAX_POINTS) fail(path, $sformatf("band %0d has %0d points", b, points));
      band_points[b] = points;
      for (int k = 0; k < points; k++) begin
        band_v[b][k] = read_real(fd, path, $sformatf("band %0d vctrl", b));
        band_f[b][k] = read_real(fd, path, $sformatf("band %0d frequency", b));
        if (band_f[b][k] <= 0.0) fail(path, $sformatf("band %0d frequency not positive", b));
        if (k > 0 && band_v[b][k] <= band_v[b][k-1]) fail(path, $sformatf("band %0d vctrl not ascending", b));
      end
      pchip_slopes(b);
    end

    expect_word(fd, path, "pump");
    points = read_int(fd, path, "pump points");
    if (points < 4 || points > MAX_POINTS) fail(path, "pump point count");
    pump_points = points;
    for (int k = 0; k < points; k++) begin
      pump_v[k] = read_real(fd, path, "pump vctrl");
      for (int c = 0; c < CODES; c++) pump_source[c][k] = read_real(fd, path, "pump source");
      for (int c = 0; c < CODES; c++) pump_sink[c][k] = read_real(fd, path, "pump sink");
    end

    expect_word(fd, path, "reset_ps");
    reset_ps = read_real(fd, path, "reset_ps");
    expect_word(fd, path, "blind_ps");
    blind_ps = read_real(fd, path, "blind_ps");
    expect_word(fd, path, "divider_delay_ps");
    divider_delay_ps = read_real(fd, path, "divider_delay_ps");
    expect_word(fd, path, "filter");
    filter_r = read_real(fd, path, "filter R");
    filter_c1 = read_real(fd, path, "filter C1");
    filter_c2 = read_real(fd, path, "filter C2");
    expect_word(fd, path, "taps");
    for (int k = 0; k < TAPS; k++) tap_v[k] = read_real(fd, path, "tap voltage");
    expect_word(fd, path, "ladder");
    ladder_ohm = read_real(fd, path, "ladder source resistance");
    ladder_settle_s = read_real(fd, path, "ladder settling time");
    expect_word(fd, path, "comparator_offset_mv");
    comparator_offset_v = read_real(fd, path, "comparator offset") * 1e-3;
    expect_word(fd, path, "end");
    $fclose(fd);

    if (reset_ps <= 0.0 || filter_r <= 0.0 || filter_c1 <= 0.0 || filter_c2 <= 0.0 || ladder_ohm <= 0.0)
      fail(path, "a pulse width, resistance or capacitance is not positive");
    if (blind_ps < reset_ps) fail(path, $sformatf("blind_ps %f ps is below reset_ps %f ps", blind_ps, reset_ps));
    fit_path = path;
    fit_generation++;
    $display("fit %s loaded (corner %s, %.3f V, %.0f C)", path, fit_corner, vdd, temp);
  endfunction

  // PCHIP slopes, the same rule as scipy's PchipInterpolator, so the model and model/oscfit.py agree
  function automatic real edge_slope(real h0, real h1, real m0, real m1);
    real d;
    d = ((2.0 * h0 + h1) * m0 - h0 * m1) / (h0 + h1);
    if ((d > 0.0) != (m0 > 0.0) || d == 0.0) return 0.0;
    if ((m0 > 0.0) != (m1 > 0.0) && (d < 0.0 ? -d : d) > 3.0 * (m0 < 0.0 ? -m0 : m0)) return 3.0 * m0;
    return d;
  endfunction

  function automatic void pchip_slopes(int b);
    int n;
    real h [0:MAX_POINTS-1];
    real m [0:MAX_POINTS-1];
    real w1, w2;
    n = band_points[b];
    for (int k = 0; k < n - 1; k++) begin
      h[k] = band_v[b][k+1] - band_v[b][k];
      m[k] = (band_f[b][k+1] - band_f[b][k]) / h[k];
    end
    for (int k = 1; k < n - 1; k++) begin
      if (m[k-1] == 0.0 || m[k] == 0.0 || ((m[k-1] > 0.0) != (m[k] > 0.0))) band_slope[b][k] = 0.0;
      else begin
        w1 = 2.0 * h[k] + h[k-1];
        w2 = h[k] + 2.0 * h[k-1];
        band_slope[b][k] = (w1 + w2) / (w1 / m[k-1] + w2 / m[k]);
      end
    end
    band_slope[b][0] = edge_slope(h[0], h[1], m[0], m[1]);
    band_slope[b][n-1] = edge_slope(h[n-2], h[n-3], m[n-2], m[n-3]);
  endfunction

  function automatic int interval(int b, real v);
    int lo, hi, mid;
    lo = 0;
    hi = band_points[b] - 1;
    while (hi - lo > 1) begin
      mid = (lo + hi) / 2;
      if (v < band_v[b][mid]) hi = mid;
      else lo = mid;
    end
    return lo;
  endfunction

  // ring frequency (Hz) and its slope (Hz/V) per band, held at the end values outside the table
  function automatic real ring_hz(int b, real v);
    int k;
    real h, t, t2, t3;
    if (v <= band_v[b][0]) return band_f[b][0];
    if (v >= band_v[b][band_points[b]-1]) return band_f[b][band_points[b]-1];
    k = interval(b, v);
    h = band_v[b][k+1] - band_v[b][k];
    t = (v - band_v[b][k]) / h;
    t2 = t * t;
    t3 = t2 * t;
    return (2.0*t3 - 3.0*t2 + 1.0) * band_f[b][k] + (t3 - 2.0*t2 + t) * h * band_slope[b][k]
         + (-2.0*t3 + 3.0*t2) * band_f[b][k+1] + (t3 - t2) * h * band_slope[b][k+1];
  endfunction

  function automatic real ring_slope(int b, real v);
    int k;
    real h, t, t2;
    if (v <= band_v[b][0] || v >= band_v[b][band_points[b]-1]) return 0.0;
    k = interval(b, v);
    h = band_v[b][k+1] - band_v[b][k];
    t = (v - band_v[b][k]) / h;
    t2 = t * t;
    return (6.0*t2 - 6.0*t) * (band_f[b][k] - band_f[b][k+1]) / h
         + (3.0*t2 - 4.0*t + 1.0) * band_slope[b][k] + (3.0*t2 - 2.0*t) * band_slope[b][k+1];
  endfunction

  // pump currents (A), linear in vctrl between the fit's points
  function automatic real pump_current(int code, real v, bit source);
    int k;
    real t;
    int lo, hi, mid;
    lo = 0;
    hi = pump_points - 1;
    while (hi - lo > 1) begin
      mid = (lo + hi) / 2;
      if (v < pump_v[mid]) hi = mid;
      else lo = mid;
    end
    k = lo;
    t = (v - pump_v[k]) / (pump_v[k+1] - pump_v[k]);
    if (t < 0.0) t = 0.0;
    if (t > 1.0) t = 1.0;
    if (source) return pump_source[code][k] + t * (pump_source[code][k+1] - pump_source[code][k]);
    return pump_sink[code][k] + t * (pump_sink[code][k+1] - pump_sink[code][k]);
  endfunction

  function automatic real tap_voltage(int tap);
    return tap_v[tap > TAPS - 1 ? TAPS - 1 : tap];
  endfunction

  // a filter segment: vctrl(s) = k0 + klin s + a1 exp(l1 s) + a2 exp(l2 s), s in seconds from its start
  function automatic real segment_value(real k0, real klin, real a1, real l1, real a2, real l2, real s);
    return k0 + klin * s + a1 * $exp(l1 * s) + a2 * $exp(l2 * s);
  endfunction

  // integral of the segment over s from 0 to x
  function automatic real segment_integral(real k0, real klin, real a1, real l1, real a2, real l2, real x);
    real total;
    total = k0 * x + 0.5 * klin * x * x;
    total += (l1 == 0.0) ? a1 * x : a1 * ($exp(l1 * x) - 1.0) / l1;
    total += (l2 == 0.0) ? a2 * x : a2 * ($exp(l2 * x) - 1.0) / l2;
    return total;
  endfunction

endpackage
