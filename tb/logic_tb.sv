// Self-checking bench of the logic, closed around the real-number loop model
`timescale 1ps/1fs

module logic_tb;
  import snalp_fit_pkg::*;

  parameter int RELOCK_BOOST = 0;
  parameter int RELOCK_BOOST_CYCLES = 0;

  localparam real PERIOD_PS = 4000.0;
  localparam int  LOCK_LIMIT = 10000;         // reference cycles allowed for a lock
  localparam int  CAL_LIMIT = 400000;         // reference cycles allowed for a calibration
  localparam int  MAX_RECORD = 8000;

  localparam logic [2:0] ADDR_N = 0;
  localparam logic [2:0] ADDR_CTRL = 1;
  localparam logic [2:0] ADDR_STATUS = 2;
  localparam logic [2:0] ADDR_STATE = 3;
  localparam logic [2:0] ADDR_COMMAND = 4;
  localparam logic [2:0] ADDR_TRACK = 5;
  localparam logic [7:0] RECALIBRATE = 8'b0000_0001;
  localparam logic [7:0] CLEAR_LOSS = 8'b0000_0010;

  logic       ref_clk = 0;
  logic       rst_n = 0;
  logic       reg_wr = 0;
  logic [2:0] reg_addr = ADDR_STATUS;
  logic [7:0] reg_wdata = 0;
  wire  [7:0] reg_rdata;
  real        freq_scale = 1.0;
  real        dither_ps = 0.0;
  logic       pump_open = 0;
  logic       fb_stop = 0;

  snalp_rnm #(
    .RELOCK_BOOST(RELOCK_BOOST),
    .RELOCK_BOOST_CYCLES(RELOCK_BOOST_CYCLES)
  ) dut (
    .ref_clk, .rst_n, .reg_wr, .reg_addr, .reg_wdata, .reg_rdata,
    .freq_scale, .fb_dither_ps(dither_ps), .pump_open, .fb_stop
  );

  always #(PERIOD_PS / 2) ref_clk = ~ref_clk;

  // phase error: the last fb edge against the reference edge nearest it, positive when fb is late
  real    t_ref = 0.0;
  real    phase_ps = 0.0;
  integer fb_edges = 0;

  always @(posedge ref_clk) t_ref = $realtime;

  always @(posedge dut.fb) begin
    phase_ps = $realtime - t_ref;
    if (phase_ps > PERIOD_PS / 2) phase_ps -= PERIOD_PS;
    fb_edges++;
  end

  // verdicts; the first miss ends the run, since it already fails the bench, unless +keep_going is given
  int cases = 0;
  int failures = 0;
  bit keep_going = 0;

  function automatic void summary();
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
  endfunction

  // In Verilator the run ends only at the end of the time step, so the caller waits here until then.
  task automatic verdict(string name, bit ok, string detail);
    cases++;
    if (!ok) failures++;
    $display("case %s: %s  %s", name, ok ? "pass" : "MISS", detail);
    if (!ok && !keep_going) begin
      summary();
      $finish;
      forever #(PERIOD_PS);
    end
  endtask

  // register bus, driven on the falling edge so that the logic samples it on the rising one
  task automatic write_reg(logic [2:0] addr, logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_wr = 1;
    @(negedge ref_clk);
    reg_wr = 0;
    reg_addr = ADDR_STATUS;
  endtask

  task automatic read_reg(logic [2:0] addr, output logic [7:0] value);
    logic [2:0] kept;
    kept = reg_addr;
    reg_addr = addr;
    #1;
    value = reg_rdata;
    reg_addr = kept;
    #1;
  endtask

  task automatic status(output logic [7:0] value);
    read_reg(ADDR_STATUS, value);
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // TRACK against the model: a sweep finished since the retarget, and the settled tap within one tap
  // of the number of ladder taps below vctrl
  task automatic track_matches(output bit ok, output string text);
    logic [7:0] value;
    int below;
    real v;
    read_reg(ADDR_TRACK, value);
    v = dut.vctrl_now();
    below = 0;
    for (int t = 0; t < TAPS; t++) if (tap_v[t] < v) below++;
    ok = value[7:5] == 0 && value[4] && int'(value[3:0]) >= below - 1 && int'(value[3:0]) <= below + 1;
    text = $sformatf("TRACK %b: tap %0d, swept %0d, against %0d taps below vctrl %.3f V", value, value[3:0], value[4], below, v);
  endtask

  // waits
  task automatic wait_calibrated(output bit ok, output int took);
    logic [7:0] value;
    ok = 0;
    for (took = 0; took < CAL_LIMIT; took++) begin
      @(posedge ref_clk);
      status(value);
      if (!value[3] && value[4]) begin
        ok = 1;
        return;
      end
    end
  endtask

  task automatic wait_lock(int limit, output bit ok, output int took);
    logic [7:0] value;
    ok = 0;
    for (took = 0; took < limit; took++) begin
      @(posedge ref_clk);
      status(value);
      if (value[0]) begin
        ok = 1;
        return;
      end
    end
  endtask

  // the pump cut off and the ring 1% fast until loss of lock, at most 40 windows
  task automatic force_loss(output bit lost, output int windows);
    logic [7:0] flags;
    pump_open = 1;
    freq_scale = 1.01;
    lost = 0;
    for (windows = 0; windows < 40 && !lost; windows++) begin
      cycles(64);
      status(flags);
      lost = flags[1];
    end
    pump_open = 0;
    freq_scale = 1.0;
  endtask

  task automatic power_up(output bit ok, output int took);
    rst_n = 0;
    cycles(4);
    @(negedge ref_clk);
    rst_n = 1;
    wait_calibrated(ok, took);
  endtask

  // fb cycles over a number of reference cycles
  task automatic count_fb(int window, output int count);
    int first;
    @(posedge ref_clk);
    first = fb_edges;
    cycles(window);
    count = fb_edges - first;
  endtask

  function automatic int ratio_of(logic [1:0] p, logic [1:0] s);
    return 4 * (4 + (p > 2 ? 2 : p)) + s;
  endfunction

  // The model's own table, worked out from the fit by benches/logic.py: for each N whether the entry
  // may be good or failed, the bands it may store, the bands a band correction may take and the codes
  // each band may carry.
  int expect_outcome [16:24];
  int expect_bands   [16:24];
  int expect_reach   [16:24];
  int expect_codes   [16:24][0:7];

  task automatic read_expected(string path);
    int fd, n, outcome, bands, reach, code_mask;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    for (int row = 16; row <= 24; row++) begin
      if ($fscanf(fd, "%d %d %h %h", n, outcome, bands, reach) != 4 || n != row)
        $fatal(1, "%s: row for N %0d garbled", path, row);
      expect_outcome[n] = outcome;
      expect_bands[n] = bands;
      expect_reach[n] = reach;
      for (int b = 0; b < 8; b++) begin
        if ($fscanf(fd, "%h", code_mask) != 1) $fatal(1, "%s: codes for N %0d garbled", path, row);
        expect_codes[n][b] = code_mask;
      end
    end
    $fclose(fd);
  endtask

  // a band and code against the table: the stored band, or with moved set the stored band or any band
  // that a band correction may take, and in both cases that band's own code
  function automatic bit entry_matches(int n, int band, int code, bit moved);
    int allowed;
    if (n < 16 || n > 24) return 0;
    allowed = moved ? expect_bands[n] | expect_reach[n] : expect_bands[n];
    if (!((allowed >> band) & 1)) return 0;
    return (expect_codes[n][band] >> code) & 1;
  endfunction

  function automatic bit pins_match(int n, bit moved);
    return entry_matches(n, dut.band, dut.icp, moved);
  endfunction

  function automatic string expected_text(int n);
    string text;
    text = $sformatf("expected band mask %02h, correction mask %02h, codes", expect_bands[n], expect_reach[n]);
    for (int b = 0; b < 8; b++) if (expect_codes[n][b] != 0) text = {text, $sformatf(" b%0d:%02h", b, expect_codes[n][b])};
    return text;
  endfunction

  // retarget and check that the loop locks on the new N with the stored band and code
  task automatic retarget_case(string name, int n, bit out_sel);
    bit ok;
    int took, count;
    logic [7:0] n_read, state, flags, ctrl;
    write_reg(ADDR_CTRL, {7'b0, out_sel});
    write_reg(ADDR_N, n[7:0]);
    wait_lock(LOCK_LIMIT, ok, took);
    cycles(64);
    count_fb(256, count);
    read_reg(ADDR_N, n_read);
    read_reg(ADDR_STATE, state);
    read_reg(ADDR_CTRL, ctrl);
    status(flags);
    verdict(name, ok && flags[0] && !flags[2] && n_read == n && count == 256 && dut.out_sel == out_sel
                  && ctrl[0] == out_sel && ratio_of(dut.p, dut.s) == n && state == {2'b00, dut.icp, dut.band}
                  && pins_match(n, 0),
            $sformatf("N %0d out_sel %0d: lock after %0d cycles, fb %0d in 256, band %0d code %0d (%s), vctrl %.3f V, phase %.1f ps, status %b",
                      n, out_sel, took, count, dut.band, dut.icp, expected_text(n), dut.vctrl_now(), phase_ps, flags));
  endtask

  // table held by the calibrator, read through the hierarchy to compare two runs
  logic [3:0] table_band [16:24];
  logic [3:0] table_code [16:24];
  logic [3:0] table_tap  [16:24];
  logic       table_fail [16:24];

  function automatic int stored_band(int n);
    return dut.ctrl.calibrate.table_band[n - 16];
  endfunction

  function automatic int stored_code(int n);
    logic [23:0] row;
    row = dut.ctrl.calibrate.band_code[(n - 16) * 24 +: 24];
    return row[stored_band(n) * 3 +: 3];
  endfunction

  function automatic int stored_tap(int n);
    return dut.ctrl.calibrate.table_tap[n - 16];
  endfunction

  function automatic bit stored_fail(int n);
    return dut.ctrl.calibrate.entry_fail[n - 16];
  endfunction

  task automatic take_table();
    for (int n = 16; n <= 24; n++) begin
      table_band[n] = 4'(stored_band(n));
      table_code[n] = 4'(stored_code(n));
      table_tap[n] = 4'(stored_tap(n));
      table_fail[n] = stored_fail(n);
    end
  endtask

  function automatic string table_text();
    string text;
    text = "";
    for (int n = 16; n <= 24; n++)
      if (stored_fail(n)) text = {text, $sformatf(" %0d:fail", n)};
      else text = {text, $sformatf(" %0d:b%0dc%0dt%0d", n, stored_band(n), stored_code(n), stored_tap(n))};
    return text;
  endfunction

  function automatic bit table_same();
    for (int n = 16; n <= 24; n++) begin
      if (table_fail[n] != stored_fail(n)) return 0;
      if (!table_fail[n] && (table_band[n] != 4'(stored_band(n)) || table_code[n] != 4'(stored_code(n))
                             || table_tap[n] != 4'(stored_tap(n)))) return 0;
    end
    return 1;
  endfunction

  // The stored table against the model's own: outcome, band and that band's code, and every band that
  // a correction may take with its own code.
  function automatic string table_misses();
    string text;
    logic [23:0] codes;
    logic [7:0] reach;
    int code;
    text = "";
    for (int n = 16; n <= 24; n++) begin
      codes = dut.ctrl.calibrate.band_code[(n - 16) * 24 +: 24];
      reach = dut.ctrl.calibrate.reach[(n - 16) * 8 +: 8];
      if (stored_fail(n)) begin
        if (!(expect_outcome[n] & 2)) text = {text, $sformatf(" %0d:fail", n)};
      end else if (!(expect_outcome[n] & 1) || !((expect_bands[n] >> stored_band(n)) & 1)
                   || !((expect_codes[n][stored_band(n)] >> stored_code(n)) & 1)) begin
        text = {text, $sformatf(" %0d:b%0dc%0d", n, stored_band(n), stored_code(n))};
      end
      for (int b = 0; b < 8; b++) begin
        code = codes[b * 3 +: 3];
        if (reach[b] && (!((expect_reach[n] >> b) & 1) || !((expect_codes[n][b] >> code) & 1)))
          text = {text, $sformatf(" %0d:reach b%0dc%0d", n, b, code)};
      end
    end
    return text;
  endfunction

  // scenario inputs
  string scenario, fit_file, other_fit, corner, expect_file, other_expect_file;
  int    reachable = 'h1ff;
  int    unreachable = 0;
  int    gain_fault_expected = 0;

  // start-up at a corner's fit, and what the table says of every N
  task automatic startup_cases();
    bit ok, locked;
    int took, lock_took;
    logic [7:0] flags;
    logic [7:0] n_read;
    string missing;
    power_up(ok, took);
    wait_lock(LOCK_LIMIT, locked, lock_took);
    status(flags);
    read_reg(ADDR_N, n_read);
    verdict({"startup_", corner}, ok && locked && !flags[2] && n_read == 20,
            $sformatf("calibrated after %0d cycles, locked at N %0d after %0d more, status %b, table%s",
                      took, n_read, lock_took, flags, table_text()));
    missing = "";
    for (int n = 16; n <= 24; n++) begin
      if ((reachable >> (n - 16)) & 1 && stored_fail(n)) missing = {missing, $sformatf(" %0d", n)};
      if ((unreachable >> (n - 16)) & 1 && !stored_fail(n)) missing = {missing, $sformatf(" %0d(stored)", n)};
    end
    if (missing == "") verdict({"table_", corner}, 1, "every reachable N has a band, no unreachable N has one");
    else verdict({"table_", corner}, 0, {"wrong entries:", missing});
    missing = table_misses();
    if (missing == "") verdict({"table_model_", corner}, 1, "every entry, band and code as the model's own table");
    else verdict({"table_model_", corner}, 0, {"entries off the model's table:", missing});
    verdict({"gain_fault_", corner}, flags[5] == gain_fault_expected[0],
            $sformatf("STATUS[5] reads %0d, a band with no gain at a lock point %0s", flags[5],
                      gain_fault_expected ? "is expected" : "is not expected"));
  endtask

  // every N in both output modes, and the long retargets
  task automatic sweep_cases();
    for (int n = 16; n <= 24; n++) retarget_case($sformatf("lock_n%0d_out0", n), n, 0);
    for (int n = 24; n >= 16; n--) retarget_case($sformatf("lock_n%0d_out1", n), n, 1);
    retarget_case("retarget_up_16_24", 24, 0);
    retarget_case("retarget_down_24_16", 16, 0);
  endtask

  // N written on the edge where a tracking sweep ends, while locked at N = 24: the drift must not take
  // N = 24's position against N = 21's lock tap. N = 24 is written again before any sweep at N = 21,
  // so its band follows that drift (its lock tap is 4 at tt, so a drift of -2 or less takes a band
  // correction).
  task automatic sweep_end_retarget_case();
    bit locked, relocked, on_edge, written;
    int took, drift_before, drift_after;
    logic [7:0] track;
    write_reg(ADDR_N, 8'd24);
    wait_lock(LOCK_LIMIT, locked, took);
    cycles(3 * 120);
    on_edge = 0;
    written = 0;
    for (int k = 0; k < 400 && !written; k++) begin
      @(negedge ref_clk);
      if (dut.ctrl.running && dut.ctrl.lock && dut.ctrl.band_track.sweeping && dut.ctrl.band_track.sweep_tap == 4'd12
          && dut.ctrl.band_track.timer == 0) begin
        drift_before = dut.ctrl.drift;
        reg_addr = ADDR_N;
        reg_wdata = 8'd21;
        reg_wr = 1;
        #1;
        on_edge = dut.ctrl.apply && dut.ctrl.entry_valid;
        @(negedge ref_clk);
        reg_wr = 0;
        reg_addr = ADDR_STATUS;
        written = 1;
      end
    end
    cycles(4);
    drift_after = dut.ctrl.drift;
    read_reg(ADDR_TRACK, track);
    write_reg(ADDR_N, 8'd24);
    wait_lock(LOCK_LIMIT, relocked, took);
    verdict("retarget_on_sweep_end", locked && on_edge && drift_after == drift_before && !track[4] && relocked
                                     && pins_match(24, 0),
            $sformatf("N 21 written on the sweep's last edge %0d: drift %0d before and %0d after, TRACK %b; N 24 again: band %0d code %0d (%s), relocked %0d",
                      on_edge, drift_before, drift_after, track, dut.band, dut.icp, expected_text(24), relocked));
  endtask

  // The ring slowed so that N = 20's stored band locks two taps below its lock tap, then N = 20 written
  // again: the band correction must offer no band that calibration rejected for its gain.
  task automatic band_correction_case(real scale);
    bit ok, locked, relocked, track_ok;
    int took, drift_learnt, band_before;
    string track_text;
    write_reg(ADDR_N, 8'd20);
    wait_lock(LOCK_LIMIT, locked, took);
    band_before = dut.band;
    freq_scale = scale;
    cycles(8 * 64);
    write_reg(ADDR_COMMAND, CLEAR_LOSS);
    wait_lock(LOCK_LIMIT, ok, took);
    cycles(4 * 120);
    locked &= ok;
    drift_learnt = dut.ctrl.drift;
    track_matches(track_ok, track_text);
    write_reg(ADDR_N, 8'd20);
    wait_lock(LOCK_LIMIT, relocked, took);
    verdict("band_correction_gain_checked", locked && relocked && drift_learnt <= -2 && pins_match(20, 1),
            $sformatf("ring at %.2f: drift %0d from band %0d, then band %0d code %0d (%s), relocked %0d",
                      scale, drift_learnt, band_before, dut.band, dut.icp, expected_text(20), relocked));
    verdict("track_register_drifted", track_ok, track_text);
    freq_scale = 1.0;
  endtask

  // every N once at a corner's fit, after its start-up
  task automatic corner_sweep_cases();
    for (int n = 16; n <= 24; n++) retarget_case($sformatf("lock_%s_n%0d", corner, n), n, 0);
  endtask

  // an entry that the review singled out: stored, on the model's band and code, and in force on the pins
  task automatic entry_case(int n);
    bit ok, locked;
    int took;
    logic [7:0] flags;
    write_reg(ADDR_N, n[7:0]);
    wait_lock(LOCK_LIMIT, locked, took);
    status(flags);
    ok = !stored_fail(n) && locked && !flags[2] && pins_match(n, 0) && dut.band == stored_band(n);
    verdict($sformatf("entry_%s_n%0d", corner, n), ok,
            $sformatf("stored b%0dc%0dt%0d, pins band %0d code %0d (%s), locked %0d, status %b",
                      stored_band(n), stored_code(n), stored_tap(n), dut.band, dut.icp, expected_text(n), locked, flags));
  endtask

  task automatic register_cases();
    logic [7:0] value, flags, flags_invalid, flags_before, state, track, n_read;
    bit ok, locked, lost, relocked;
    int took, windows;
    write_reg(ADDR_CTRL, 8'b0000_0010);
    cycles(2);
    read_reg(ADDR_CTRL, value);
    ok = value[1] && dut.amp_en == 0;
    write_reg(ADDR_CTRL, 8'b0000_0000);
    cycles(2);
    read_reg(ADDR_CTRL, value);
    ok &= !value[1] && dut.amp_en == 1;
    verdict("debug_bit", ok, $sformatf("amp_en follows CTRL[1], CTRL reads %b", value));

    // STATE read back against the model's table, TRACK cleared by the retarget
    write_reg(ADDR_N, 8'd21);
    cycles(2);
    read_reg(ADDR_N, n_read);
    read_reg(ADDR_STATE, state);
    read_reg(ADDR_TRACK, track);
    status(flags);
    ok = n_read == 21 && state[7:6] == 0 && entry_matches(21, state[2:0], state[5:3], 0) && !track[4] && !flags[3] && flags[4];
    write_reg(ADDR_COMMAND, CLEAR_LOSS);
    cycles(2);
    read_reg(ADDR_COMMAND, value);
    ok &= value == 8'h00;
    verdict("registers", ok, $sformatf("N reads %0d, STATE %b (%s), TRACK %b after the retarget, status %b, COMMAND reads %b",
                                       n_read, state, expected_text(21), track, flags, value));

    // an invalid N, then a loss of lock: the loss re-applies N = 21 and must keep cal_fail
    wait_lock(LOCK_LIMIT, locked, took);
    write_reg(ADDR_N, 8'd30);
    cycles(2);
    status(flags_invalid);
    force_loss(lost, windows);
    wait_lock(LOCK_LIMIT, relocked, took);
    status(flags);
    read_reg(ADDR_N, n_read);
    verdict("loss_keeps_cal_fail", locked && flags_invalid[2] && lost && relocked && flags[2] && n_read == 21 && pins_match(21, 0),
            $sformatf("N 30 written: status %b; loss of lock after %0d windows, relocked %0d at N %0d: status %b, band %0d code %0d",
                      flags_invalid, windows, relocked, n_read, flags, dut.band, dut.icp));

    // the old strobe positions in CTRL start nothing and clear neither sticky bit
    flags_before = flags;
    write_reg(ADDR_CTRL, 8'b0000_1100);
    cycles(4);
    status(flags);
    read_reg(ADDR_CTRL, value);
    ok = flags_before[1] && flags[1] && flags[2] == flags_before[2] && !flags[3] && flags[4] && value == 8'b0000_0000
         && !dut.ctrl.calibrate.busy;
    write_reg(ADDR_CTRL, 8'b0000_0000);
    verdict("ctrl_starts_nothing", ok, $sformatf("CTRL written 00001100: status %b before and %b after, CTRL reads %b",
                                                 flags_before, flags, value));
    write_reg(ADDR_COMMAND, CLEAR_LOSS);
    write_reg(ADDR_N, 8'd21);
  endtask

  // a loss of lock in the /2 mode, cleared by its strobe: the mode and the debug bit stay as written
  task automatic loss_clear_half_case();
    bit ok, locked, lost;
    int took, windows;
    logic [7:0] flags, ctrl;
    write_reg(ADDR_CTRL, 8'b0000_0011);
    write_reg(ADDR_N, 8'd20);
    wait_lock(LOCK_LIMIT, locked, took);
    force_loss(lost, windows);
    write_reg(ADDR_COMMAND, CLEAR_LOSS);
    cycles(2);
    status(flags);
    read_reg(ADDR_CTRL, ctrl);
    ok = locked && lost && !flags[1] && ctrl == 8'b0000_0011 && dut.out_sel && !dut.amp_en;
    wait_lock(LOCK_LIMIT, locked, took);
    verdict("loss_clear_half_rate", ok && locked && pins_match(20, 0),
            $sformatf("loss of lock after %0d windows, cleared: status %b, CTRL reads %b, out_sel %0d, amp_en %0d, relocked %0d, band %0d code %0d",
                      windows, flags, ctrl, dut.out_sel, dut.amp_en, locked, dut.band, dut.icp));
    write_reg(ADDR_CTRL, 8'b0000_0000);
  endtask

  // fb stops while locked: loss of lock, no unknown output, and a relock once it runs again
  task automatic stopped_fb_case();
    bit locked, lost, relocked;
    int took, windows;
    real v_release;
    logic [7:0] flags, flags_stopped;
    write_reg(ADDR_N, 8'd20);
    wait_lock(LOCK_LIMIT, locked, took);
    write_reg(ADDR_COMMAND, CLEAR_LOSS);
    fb_stop = 1;
    lost = 0;
    for (windows = 0; windows < 10 && !lost; windows++) begin
      cycles(64);
      status(flags);
      lost = flags[1] && !flags[0];
    end
    cycles(2000);
    status(flags_stopped);
    v_release = dut.vctrl_now();
    fb_stop = 0;
    write_reg(ADDR_COMMAND, CLEAR_LOSS);
    wait_lock(LOCK_LIMIT, relocked, took);
    status(flags);
    verdict("stopped_fb", locked && lost && !flags_stopped[0] && flags_stopped[1] && relocked && pins_match(20, 0),
            $sformatf("loss of lock %0d windows after fb stopped, status %b 2000 cycles on (vctrl %.3f V at release), relocked %0d after %0d cycles, band %0d code %0d, status %b",
                      windows, flags_stopped, v_release, relocked, took, dut.band, dut.icp, flags));
  endtask

  // DR14: a constant 1% frequency error with the pump cut off must be declared
  task automatic drift_case();
    bit ok, locked;
    int took, windows;
    logic [7:0] flags;
    write_reg(ADDR_N, 8'd20);
    wait_lock(LOCK_LIMIT, locked, took);
    write_reg(ADDR_COMMAND, CLEAR_LOSS);
    force_loss(ok, windows);
    status(flags);
    verdict("drift_1pc_loss_of_lock", locked && ok,
            $sformatf("locked %0d, loss of lock after %0d windows with the ring 1%% fast and the pump cut off, status %b",
                      locked, windows, flags));
    write_reg(ADDR_COMMAND, CLEAR_LOSS);
    write_reg(ADDR_N, 8'd20);
    wait_lock(LOCK_LIMIT, locked, took);
    status(flags);
    verdict("drift_recovery", locked && !flags[1] && pins_match(20, 0),
            $sformatf("relocked after %0d cycles with loss of lock cleared, status %b, band %0d code %0d (%s)",
                      took, flags, dut.band, dut.icp, expected_text(20)));
  endtask

  // DR14 as reviewed: the ring speeds up slowly until vctrl sits at VDD with the ring still 1% fast there,
  // so the pump cannot correct it. The ramp lasts 40 windows, slow enough for the loop to follow.
  task automatic rail_drift_case();
    bit ok, locked;
    int took, windows;
    real final_scale, v_rail;
    logic [7:0] flags;
    write_reg(ADDR_N, 8'd20);
    wait_lock(LOCK_LIMIT, locked, took);
    write_reg(ADDR_COMMAND, CLEAR_LOSS);
    final_scale = 1.01 * 20.0 / (PERIOD_PS * 1e-12) / ring_hz(dut.band, vdd);
    ok = 0;
    for (int k = 1; k <= 40 * 64 && !ok; k++) begin
      @(posedge ref_clk);
      freq_scale = 1.0 + (final_scale - 1.0) * k / (40.0 * 64.0);
      if (k % 64 == 0) begin
        status(flags);
        ok = flags[1];
      end
    end
    for (windows = 0; windows < 40 && !ok; windows++) begin
      cycles(64);
      status(flags);
      ok = flags[1];
    end
    v_rail = dut.vctrl_now();
    freq_scale = 1.0;
    verdict("drift_1pc_at_rail", locked && ok,
            $sformatf("locked %0d, ring sped up by %.3f over 40 windows, loss of lock %0d windows after the ramp, vctrl %.3f V, status %b",
                      locked, final_scale, windows, v_rail, flags));
    write_reg(ADDR_COMMAND, CLEAR_LOSS);
  endtask

  // DR8: fb scattered +-40 ps around the reference edge; lock within five windows, then held for 100.
  // Eight restarts, because a rising-edge sample would still give four exact windows one time in sixteen.
  task automatic dither_case();
    bit ok, locked, held;
    int took, slowest, window, restarts;
    real early, late;
    logic [7:0] flags;
    write_reg(ADDR_N, 8'd20);
    wait_lock(LOCK_LIMIT, locked, took);
    cycles(1000);
    dither_ps = 40.0;
    cycles(500);
    ok = 1;
    slowest = 0;
    for (restarts = 0; restarts < 8 && ok; restarts++) begin
      write_reg(ADDR_N, 8'd20);
      wait_lock(5 * 64 + 2, ok, took);
      if (took > slowest) slowest = took;
    end
    held = ok;
    early = 0.0;
    late = 0.0;
    for (window = 0; window < 100 && held; window++) begin
      for (int k = 0; k < 64; k++) begin
        @(negedge ref_clk);
        if (phase_ps < early) early = phase_ps;
        if (phase_ps > late) late = phase_ps;
      end
      status(flags);
      held = flags[0] && !flags[1];
    end
    dither_ps = 0.0;
    status(flags);
    verdict("dither_40ps_lock", locked && ok && held,
            $sformatf("%0d restarts locked within %0d cycles each, then held for %0d windows with fb from %.1f to %.1f ps, status %b",
                      restarts, slowest, window, early, late, flags));
  endtask

  // DR9: N written while calibrating is held, the table is unchanged, and the held N is applied once
  task automatic held_write_case(string when);
    bit ok, locked, landed;
    int took, applies, position, count_number, settle, window, want_state, want_timer;
    logic [7:0] n_read, flags;
    string point;
    write_reg(ADDR_N, 8'd20);
    wait_lock(LOCK_LIMIT, locked, took);
    write_reg(ADDR_COMMAND, RECALIBRATE);
    wait_calibrated(ok, took);
    take_table();
    write_reg(ADDR_N, 8'd20);
    wait_lock(LOCK_LIMIT, locked, took);

    // The second recalibration, with N = 23 written into its third count. The measurement sees its
    // start on edge 0, settles until edge settle (the window's first edge, where the start count is
    // taken) and ends on edge settle + window, so the write is placed by edge and then checked
    // against the measurement's own state and timer.
    settle = dut.ctrl.calibrate.measure.SETTLE_CYCLES;
    window = 1 << dut.ctrl.calibrate.measure.COUNT_LOG2;
    if (when == "first") position = settle;
    else if (when == "middle") position = settle + window / 2;
    else if (when == "last") position = settle + window;
    else position = settle / 2;
    want_state = position > settle ? 2 : 1;
    want_timer = position > settle ? settle + window - position : settle - position;
    write_reg(ADDR_COMMAND, RECALIBRATE);
    count_number = 0;
    while (count_number < 3) begin
      @(negedge ref_clk);
      if (dut.ctrl.calibrate.measure_start) count_number++;
    end
    repeat (position) @(negedge ref_clk);
    reg_addr = ADDR_N;
    reg_wdata = 8'd23;
    reg_wr = 1;
    #1;
    landed = int'(dut.ctrl.calibrate.measure.state) == want_state && int'(dut.ctrl.calibrate.measure.timer) == want_timer
             && dut.ctrl.write_n;
    point = $sformatf("edge %0d of the third measurement (measure state %0d, timer %0d, want %0d and %0d)", position,
                      dut.ctrl.calibrate.measure.state, dut.ctrl.calibrate.measure.timer, want_state, want_timer);
    @(negedge ref_clk);
    reg_wr = 0;
    reg_addr = ADDR_STATUS;
    read_reg(ADDR_N, n_read);
    applies = 0;
    ok = 0;
    for (took = 0; took < CAL_LIMIT; took++) begin
      @(posedge ref_clk);
      if (dut.ctrl.apply && dut.ctrl.entry_valid) applies++;
      if (dut.ctrl.calibrate.done) ok = 1;
      if (ok && !dut.ctrl.calibrate.busy) break;
    end
    for (int k = 0; k < 2000; k++) begin
      @(posedge ref_clk);
      if (dut.ctrl.apply && dut.ctrl.entry_valid) applies++;
    end
    wait_lock(LOCK_LIMIT, locked, took);
    status(flags);
    verdict({"held_n_", when}, landed && ok && table_same() && applies == 1 && ratio_of(dut.p, dut.s) == 23 && locked
                               && pins_match(23, 0),
            $sformatf("written at %s, N read %0d while busy; table%s %s; applied %0d times; now N %0d, locked %0d, band %0d code %0d",
                      point, n_read, table_text(), table_same() ? "equals the uninterrupted run" : "DIFFERS",
                      applies, ratio_of(dut.p, dut.s), locked, dut.band, dut.icp));
  endtask

  // Recalibration at another condition (DR27a, b and d): the loop is locked on the first fit's table
  // and running at the second, so the drift is not zero. The strobe lands on the edge where a
  // tracking sweep ends, N = 30 is written while busy, and the /2 mode and debug bit are set. After
  // it, the drift must be clear, cal_fail set, the N in force reloaded from the new table, and the
  // mode and debug bit as written.
  task automatic recal_case();
    bit ok, locked, drifted, on_edge, strobed;
    int took;
    logic [7:0] flags, ctrl, n_read;
    power_up(ok, took);
    write_reg(ADDR_CTRL, 8'b0000_0011);
    write_reg(ADDR_N, 8'd20);
    wait_lock(LOCK_LIMIT, locked, took);
    load(other_fit);
    read_expected(other_expect_file);
    drifted = 0;
    for (int k = 0; k < 40 * 104 && !drifted; k++) begin
      @(posedge ref_clk);
      drifted = dut.ctrl.drift != 0;
    end

    // strobe written in the cycle where a sweep ends, so that its drift update meets the clear
    on_edge = 0;
    strobed = 0;
    for (int k = 0; k < 400 && !strobed; k++) begin
      @(negedge ref_clk);
      if (dut.ctrl.running && dut.ctrl.band_track.sweep_tap == 4'd12 && dut.ctrl.band_track.timer == 0) begin
        @(negedge ref_clk);
        reg_addr = ADDR_COMMAND;
        reg_wdata = RECALIBRATE;
        reg_wr = 1;
        #1;
        on_edge = dut.ctrl.band_track.swept && dut.ctrl.cal_start && dut.ctrl.running;
        @(negedge ref_clk);
        reg_wr = 0;
        reg_addr = ADDR_STATUS;
        strobed = 1;
      end
    end
    cycles(10);
    write_reg(ADDR_N, 8'd30);
    read_reg(ADDR_N, n_read);
    wait_calibrated(ok, took);
    cycles(4);
    status(flags);
    read_reg(ADDR_CTRL, ctrl);
    verdict("recal_on_sweep_end", on_edge && drifted && dut.ctrl.drift == 0,
            $sformatf("drift before %0d, strobe on the sweep's last edge %0d, drift after %0d", drifted, on_edge, dut.ctrl.drift));
    verdict("recal_held_invalid_n", ok && flags[2] && !flags[3] && n_read == 20 && pins_match(20, 0) && ratio_of(dut.p, dut.s) == 20,
            $sformatf("N 30 written while busy: status %b, N reads %0d, pins band %0d code %0d (%s at %s)",
                      flags, n_read, dut.band, dut.icp, expected_text(20), other_fit));
    wait_lock(LOCK_LIMIT, locked, took);
    verdict("recal_keeps_mode", ctrl == 8'b0000_0011 && dut.out_sel && !dut.amp_en && locked,
            $sformatf("CTRL reads %b, out_sel %0d, amp_en %0d, relocked %0d after %0d cycles", ctrl, dut.out_sel, dut.amp_en,
                      locked, took));
  endtask

  // a target that no band reaches sets cal_fail and keeps the loop where it was
  task automatic unreachable_case();
    bit ok, locked;
    int took, target;
    logic [7:0] n_read, flags, state_before;
    target = 0;
    for (int n = 24; n >= 16; n--) if ((unreachable >> (n - 16)) & 1 && target == 0) target = n;
    write_reg(ADDR_N, 8'd16);
    wait_lock(LOCK_LIMIT, locked, took);
    read_reg(ADDR_STATE, state_before);
    write_reg(ADDR_N, target[7:0]);
    cycles(600);
    status(flags);
    read_reg(ADDR_N, n_read);
    verdict("unreachable_target", target != 0 && locked && flags[2] && flags[0] && n_read == 16 && ratio_of(dut.p, dut.s) == 16
                                  && state_before == {2'b00, dut.icp, dut.band} && pins_match(16, 0),
            $sformatf("N %0d written: status %b, N reads %0d, loop at N %0d, state %b before and %b after",
                      target, flags, n_read, ratio_of(dut.p, dut.s), state_before, {2'b00, dut.icp, dut.band}));
    write_reg(ADDR_N, 8'd17);
    wait_lock(LOCK_LIMIT, ok, took);
    status(flags);
    verdict("unreachable_then_good", ok && !flags[2] && pins_match(17, 0),
            $sformatf("N 17 afterwards: status %b, band %0d code %0d (%s)", flags, dut.band, dut.icp, expected_text(17)));
  endtask

  // known gain per band: every stored code against the rule
  task automatic known_gain_case();
    bit ok, calibrated;
    int took;
    string detail;
    int expected, code;
    power_up(calibrated, took);
    ok = calibrated;
    detail = "";
    // +codes= holds the expected code of N = 16 to 24 as nine decimal digits, N = 16 first
    if (!$value$plusargs("codes=%d", expected)) $fatal(1, "known_gain needs +codes=");
    for (int n = 16; n <= 24; n++) begin
      code = (expected / (10 ** (24 - n))) % 10;
      detail = {detail, $sformatf(" N%0d:%0d/%0d", n, stored_code(n), code)};
      if (stored_fail(n) || stored_code(n) != code) ok = 0;
    end
    verdict("known_gain_codes", ok, {"stored/expected", detail});
  endtask

  // A table made at one condition, run at another: the drift learnt in lock must bring vctrl back into
  // the window at the next retarget, by one band either way.
  task automatic stale_table_case();
    bit ok, locked, codes_ok, track_ok;
    int took, rounds, stale_band;
    real v_stale, v_now;
    string trail, track_text;
    logic [7:0] flags;
    power_up(ok, took);
    write_reg(ADDR_N, 8'd20);
    wait_lock(LOCK_LIMIT, locked, took);
    load(other_fit);
    trail = "";
    codes_ok = 1;
    for (rounds = 0; rounds < 4; rounds++) begin
      wait_lock(LOCK_LIMIT, locked, took);
      cycles(4 * 120);
      v_now = dut.vctrl_now();
      if (rounds == 0) begin
        v_stale = v_now;
        stale_band = dut.band;
      end
      codes_ok &= pins_match(20, 1);
      trail = {trail, $sformatf(" band %0d code %0d at %.3f V%0s;", dut.band, dut.icp, v_now, locked ? "" : " (not locked)")};
      if (!locked || (v_now >= 0.25 && v_now <= 0.45)) break;
      write_reg(ADDR_COMMAND, CLEAR_LOSS);
      write_reg(ADDR_N, 8'd20);
    end
    status(flags);
    track_matches(track_ok, track_text);
    verdict("stale_table", ok && locked && v_now >= 0.25 && v_now <= 0.45 && codes_ok,
            $sformatf("N 20, table from %s run at %s:%s %0d retargets, table band %0d, codes %s (%s), status %b",
                      fit_file, other_fit, trail, rounds, stored_band(20), codes_ok ? "each band's own" : "WRONG",
                      expected_text(20), flags));
    verdict("track_register_stale", track_ok, track_text);
  endtask

  // relock over a sequence of retargets, timed to the first eight cycles in a row within 30 ps of the settled error
  real phase_log [0:MAX_RECORD-1];

  task automatic relock_run();
    string sequence_file;
    int fd;
    int targets [0:127];
    int length, from, to, worst_from, worst_to, settle_cycles, start;
    real worst_ns, settled, ns;
    bit locked, ok, all_ok, check_table;
    int took, k, run;
    string table_trail;
    if (!$value$plusargs("sequence=%s", sequence_file)) $fatal(1, "relock needs +sequence=FILE");
    fd = $fopen(sequence_file, "r");
    if (fd == 0) $fatal(1, "cannot open %s", sequence_file);
    length = 0;
    while (length < 128 && $fscanf(fd, "%d", targets[length]) == 1) length++;
    $fclose(fd);
    if (length < 2) $fatal(1, "%s holds no retargets", sequence_file);
    check_table = expect_file != "";
    table_trail = "";
    power_up(ok, took);
    all_ok = ok;
    if (other_fit != "") load(other_fit);
    write_reg(ADDR_N, targets[0][7:0]);
    wait_lock(LOCK_LIMIT, locked, took);
    cycles(1000);
    worst_ns = 0.0;
    for (int step = 1; step < length; step++) begin
      from = targets[step - 1];
      to = targets[step];
      write_reg(ADDR_N, to[7:0]);
      // record until locked and settled: the mean of eight cycles moves less than 1 ps
      settle_cycles = 0;
      locked = 0;
      for (k = 0; k < MAX_RECORD; k++) begin
        @(negedge ref_clk);
        phase_log[k] = phase_ps;
        if (!locked && reg_rdata[0]) locked = 1;
        if (locked && k >= 24 && settle_cycles == 0) begin
          real recent, previous;
          recent = 0.0;
          previous = 0.0;
          for (int j = 0; j < 8; j++) begin
            recent += phase_log[k - j] / 8.0;
            previous += phase_log[k - 8 - j] / 8.0;
          end
          if (recent - previous < 1.0 && previous - recent < 1.0) settle_cycles = k;
        end
        if (settle_cycles != 0 && k >= settle_cycles + 16) break;
      end
      settled = 0.0;
      for (int j = 0; j < 8; j++) settled += phase_log[k - j] / 8.0;
      start = -1;
      run = 0;
      for (int i = 0; i <= k && start < 0; i++) begin
        if (phase_log[i] - settled < 30.0 && settled - phase_log[i] < 30.0) run++;
        else run = 0;
        if (run == 8) start = i - 7;
      end
      ok = settle_cycles != 0 && start >= 0;
      all_ok &= ok;
      ns = ok ? (start + 1) * PERIOD_PS / 1000.0 : k * PERIOD_PS / 1000.0;
      $display("relock %0d %0d %.1f ns settled %.1f ps vctrl %.4f V band %0d code %0d %s", from, to, ns, settled,
               dut.vctrl_now(), dut.band, dut.icp, ok ? "" : "UNSETTLED");
      // a drift may correct the band, so any band the table allows, with its own code
      if (check_table && !pins_match(to, 1)) table_trail = {table_trail, $sformatf(" %0d to %0d: band %0d code %0d;", from, to, dut.band, dut.icp)};
      if (ns > worst_ns) begin
        worst_ns = ns;
        worst_from = from;
        worst_to = to;
      end
    end
    $display("relock_max_ns = %.1f", worst_ns);
    $display("relock_worst = %0d %0d", worst_from, worst_to);
    if (check_table)
      verdict("relock_table", table_trail == "", table_trail == "" ? $sformatf("%0d retargets on the model's table", length - 1)
                                                                  : {"off the model's table:", table_trail});
    verdict("relock_all_settled", all_ok, $sformatf("%0d retargets, slowest %.1f ns (%0d to %0d)",
                                                   length - 1, worst_ns, worst_from, worst_to));
  endtask

  // scenarios
  initial begin
    bit ok;
    int took, watch;
    real correct_scale;
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario=");
    if (!$value$plusargs("fit=%s", fit_file)) $fatal(1, "no +fit=");
    if (!$value$plusargs("other=%s", other_fit)) other_fit = "";
    if (!$value$plusargs("corner=%s", corner)) corner = "fit";
    if (!$value$plusargs("watch=%d", watch)) watch = 0;
    if (!$value$plusargs("correct_scale=%f", correct_scale)) correct_scale = 0.0;
    keep_going = $test$plusargs("keep_going");
    void'($value$plusargs("reachable=%h", reachable));
    void'($value$plusargs("unreachable=%h", unreachable));
    void'($value$plusargs("gain_fault=%d", gain_fault_expected));
    load(fit_file);

    // every scenario but the relock timing checks band and code against the model's table
    if ($value$plusargs("expect=%s", expect_file)) read_expected(expect_file);
    else if (scenario != "relock") $fatal(1, "no +expect=");
    if (!$value$plusargs("other_expect=%s", other_expect_file)) other_expect_file = "";

    // Icarus mishandles a case statement on a string, so the scenarios are told apart with if
    if (scenario == "main") begin
      startup_cases();
      sweep_cases();
      register_cases();
      sweep_end_retarget_case();
      loss_clear_half_case();
      stopped_fb_case();
      dither_case();
      rail_drift_case();
      drift_case();
    end else if (scenario == "rail") begin
      power_up(ok, took);
      rail_drift_case();
    end else if (scenario == "startup") begin
      startup_cases();
      if (watch != 0) entry_case(watch);
      corner_sweep_cases();
      if (correct_scale != 0.0) band_correction_case(correct_scale);
    end else if (scenario == "recal") begin
      if (other_fit == "" || other_expect_file == "") $fatal(1, "recal needs +other= and +other_expect=");
      recal_case();
    end else if (scenario == "unreachable") begin
      startup_cases();
      unreachable_case();
    end else if (scenario == "held_first" || scenario == "held_middle" || scenario == "held_last"
                 || scenario == "held_settle") begin
      power_up(ok, took);
      held_write_case(scenario.substr(5, scenario.len() - 1));
    end else if (scenario == "known_gain") begin
      known_gain_case();
    end else if (scenario == "stale") begin
      stale_table_case();
    end else if (scenario == "relock") begin
      relock_run();
    end else begin
      $fatal(1, "unknown scenario %s", scenario);
    end

    verdict({"assertions_", scenario, "_", corner}, dut.assertion_failures == 0,
            $sformatf("%0d assertion failures", dut.assertion_failures));
    summary();
    $finish;
  end

endmodule
