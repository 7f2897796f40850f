// SNALP control logic on the reference clock.
// After reset the calibrator waits for the bias and builds the table of band, pump code and lock
// tap for every N, with a code for every band. A write of N then retargets the loop on one edge, the
// lock detector watches the feedback count, and while locked the band tracker finds vctrl through the
// comparator, whose last settled tap can be read back. How far vctrl sits from the stored lock tap is
// kept as a drift, and a retarget or loss of lock whose lock tap plus that drift leaves the window
// takes the band nearest mid-window instead, with that band's own code.
module snalp_ctrl #(
  parameter int unsigned RESET_N             = 20,
  parameter int unsigned BIAS_WAIT_CYCLES    = 5000,
  // the ladder takes 3.3 us to come within 1 mV on the filter at ss_hot
  parameter int unsigned SETTLE_CYCLES       = 1000,
  parameter int unsigned COUNT_LOG2          = 13,
  parameter int unsigned SEARCH_LOW_TAP      = 3,
  parameter int unsigned SEARCH_HIGH_TAP     = 9,
  parameter int unsigned TRACK_TAP_CYCLES    = 8,
  parameter int unsigned TRACK_LOW           = 2,
  parameter int unsigned TRACK_HIGH          = 10,
  parameter int unsigned RELOCK_BOOST        = 0,
  parameter int unsigned RELOCK_BOOST_CYCLES = 0
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       above,
  input  logic       reg_wr,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [2:0] band,
  output logic [2:0] icp,
  output logic [1:0] p,
  output logic [1:0] s,
  output logic       amp_en,
  output logic       pump_en,
  output logic       cal_en,
  output logic [3:0] tap,
  output logic       out_sel
);

  localparam logic [2:0] ADDR_N       = 3'd0;
  localparam logic [2:0] ADDR_CTRL    = 3'd1;
  localparam logic [2:0] ADDR_STATUS  = 3'd2;
  localparam logic [2:0] ADDR_STATE   = 3'd3;
  localparam logic [2:0] ADDR_COMMAND = 3'd4;
  localparam logic [2:0] ADDR_TRACK   = 3'd5;
  localparam logic [3:0] PARK_TAP    = 4'd6;
  localparam int unsigned BOOST_WIDTH = 16;

  // parameter checks
  if (COUNT_LOG2 < 4 || COUNT_LOG2 > 13) begin : g_count_log2_check
    $error("COUNT_LOG2 must be 4 to 13");
  end
  if (SEARCH_LOW_TAP >= SEARCH_HIGH_TAP || SEARCH_HIGH_TAP > 12) begin : g_search_tap_check
    $error("search taps must satisfy SEARCH_LOW_TAP < SEARCH_HIGH_TAP <= 12");
  end
  if (TRACK_TAP_CYCLES < 3) begin : g_track_check
    $error("TRACK_TAP_CYCLES must be at least 3");
  end
  if (RELOCK_BOOST_CYCLES > 65535) begin : g_boost_check
    $error("RELOCK_BOOST_CYCLES must be at most 65535");
  end

  // reset
  logic rst_sync_n;

  snalp_reset_sync reset_sync (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .rst_sync_n(rst_sync_n)
  );

  // feedback count
  logic [15:0] fb_count;

  snalp_fb_counter #(
    .WIDTH(16)
  ) fb_counter (
    .ref_clk(ref_clk),
    .rst_n  (rst_sync_n),
    .fb     (fb),
    .count  (fb_count)
  );

  // calibration and table
  logic       cal_start;
  logic       cal_busy;
  logic       cal_done;
  logic [2:0] cal_band;
  logic [3:0] cal_tap;
  logic       gain_fault;
  logic [4:0] lookup_n;
  logic       entry_valid;
  logic [2:0] entry_band;
  logic [3:0] entry_tap;
  logic [7:0] entry_reach;
  logic [31:0] entry_band_taps;
  logic [23:0] entry_band_codes;

  snalp_calibrate #(
    .BIAS_WAIT_CYCLES(BIAS_WAIT_CYCLES),
    .SETTLE_CYCLES   (SETTLE_CYCLES),
    .COUNT_LOG2      (COUNT_LOG2),
    .SEARCH_LOW_TAP  (SEARCH_LOW_TAP),
    .SEARCH_HIGH_TAP (SEARCH_HIGH_TAP)
  ) calibrate (
    .ref_clk    (ref_clk),
    .rst_n      (rst_sync_n),
    .start      (cal_start),
    .fb_count   (fb_count),
    .busy       (cal_busy),
    .done       (cal_done),
    .band       (cal_band),
    .tap        (cal_tap),
    .gain_fault (gain_fault),
    .lookup_n   (lookup_n),
    .entry_valid(entry_valid),
    .entry_band (entry_band),
    .entry_tap  (entry_tap),
    .entry_reach(entry_reach),
    .entry_band_taps (entry_band_taps),
    .entry_band_codes(entry_band_codes)
  );

  // registers
  logic       write_n;
  logic       write_ctrl;
  logic       write_command;
  logic       out_sel_bit;
  logic       debug;
  logic       loss_of_lock;
  logic       cal_fail;
  logic       calibrated;
  logic       held_valid;
  logic [4:0] held_n;
  logic       n_out_of_range;

  assign write_n        = reg_wr && reg_addr == ADDR_N;
  assign write_ctrl     = reg_wr && reg_addr == ADDR_CTRL;
  assign write_command  = reg_wr && reg_addr == ADDR_COMMAND;
  assign n_out_of_range = reg_wdata[7:5] != 3'b000;
  assign cal_start      = write_command && reg_wdata[0] && !cal_busy;

  // target in force
  logic              have_target;
  logic [4:0]        n_force;
  logic [2:0]        band_force;
  logic [2:0]        table_band_force;
  logic [7:0]        reach_force;
  logic [31:0]       taps_force;
  logic [2:0]        code_force;
  logic              reload;
  logic [3:0]        tap_force;
  logic [BOOST_WIDTH-1:0] boost_timer;
  logic signed [5:0] drift;

  // lock and tracking
  logic       lock;
  logic       loss;
  logic       running;
  logic [3:0] track_tap;
  logic [3:0] track_position;
  logic       track_swept;
  logic       track_fresh;

  assign running = !cal_busy && !reload && have_target;

  // A sweep that ends on the edge that starts a calibration must not overwrite the drift's clear.
  logic track_update;

  assign track_update = running && track_swept && !cal_start;

  // A write of N on the edge that ends calibration is taken as the target at once. An N above
  // 31 is looked up as 0, so that it fails like any other N outside 16..24.
  // When the N held through a calibration fails, reload takes the N in force from the new table on
  // the next edge, with the outputs still parked, so that no band, code or lock tap of the old table
  // outlives it. An N in force that the new table lacks drops the target and parks the loop.
  logic apply;
  logic retarget;

  assign apply    = (write_n && !cal_busy) || cal_done || reload || loss;
  assign retarget = apply && entry_valid;
  assign lookup_n = write_n ? (n_out_of_range ? 5'd0 : reg_wdata[4:0])
                  : (cal_done && held_valid) ? held_n : n_force;

  // The sweep's position counts the taps below vctrl, so at calibration's own condition it reads a
  // band's lock tap or one more. A stored band whose lock tap plus the drift stays above TRACK_LOW and
  // at most TRACK_HIGH is kept. Otherwise the N takes the band whose lock tap plus the drift lies
  // nearest the park tap, among the bands whose lock point calibration found on the ladder at or
  // below its high search tap. Bands move the lock point by 140 to 240 mV at ss_hot and by far less
  // at ff, so one band's step is not assumed.
  logic signed [6:0] predicted;
  logic              stored_kept;
  logic [6:0]        stored_distance;
  logic [2:0]        applied_band;

  assign predicted       = $signed({3'b000, entry_tap}) + 7'(drift);
  assign stored_kept     = predicted > $signed(7'(TRACK_LOW)) && predicted <= $signed(7'(TRACK_HIGH));
  assign stored_distance = (predicted < $signed(7'(PARK_TAP))) ? 7'($signed(7'(PARK_TAP)) - predicted)
                                                              : 7'(predicted - $signed(7'(PARK_TAP)));

  // nearest band, chained from band 0 up with the stored band as the first choice
  logic [8:0][2:0] chain_band;
  logic [7:0][6:0] chain_distance;

  assign chain_band[0]     = entry_band;
  assign chain_distance[0] = stored_distance;

  for (genvar b = 0; b < 8; b++) begin : g_nearest
    logic signed [6:0] moved;
    logic [6:0]        distance;
    logic              nearer;

    assign moved    = $signed({3'b000, entry_band_taps[b*4 +: 4]}) + 7'(drift);
    assign distance = (moved < $signed(7'(PARK_TAP))) ? 7'($signed(7'(PARK_TAP)) - moved)
                                                      : 7'(moved - $signed(7'(PARK_TAP)));
    assign nearer   = entry_reach[b] && distance < chain_distance[b];
    assign chain_band[b + 1] = nearer ? 3'(b) : chain_band[b];
    if (b < 7) begin : g_next
      assign chain_distance[b + 1] = nearer ? distance : chain_distance[b];
    end
  end

  assign applied_band = stored_kept ? entry_band : chain_band[8];

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      out_sel_bit      <= 1'b0;
      debug            <= 1'b0;
      loss_of_lock     <= 1'b0;
      cal_fail         <= 1'b0;
      calibrated       <= 1'b0;
      held_valid       <= 1'b0;
      held_n           <= '0;
      have_target      <= 1'b0;
      n_force          <= 5'(RESET_N);
      band_force       <= '0;
      table_band_force <= '0;
      reach_force      <= '0;
      taps_force       <= '0;
      code_force       <= '0;
      reload           <= 1'b0;
      tap_force        <= PARK_TAP;
      boost_timer      <= '0;
      drift            <= '0;
      track_fresh      <= 1'b0;
    end else begin
      // control and command registers
      if (write_ctrl) begin
        out_sel_bit <= reg_wdata[0];
        debug       <= reg_wdata[1];
      end
      if (write_command && reg_wdata[1]) loss_of_lock <= 1'b0;

      if (loss) loss_of_lock <= 1'b1;

      // a settled tap read since the last retarget
      if (cal_start || retarget) track_fresh <= 1'b0;
      else if (running && track_swept) track_fresh <= 1'b1;

      // calibration start and end
      if (cal_start) begin
        calibrated <= 1'b0;
        drift      <= '0;
      end
      if (cal_done) begin
        calibrated <= 1'b1;
        held_valid <= 1'b0;
      end

      // N written during calibration waits for its end
      if (write_n && cal_busy && !cal_done) begin
        held_valid <= 1'b1;
        held_n     <= n_out_of_range ? 5'd0 : reg_wdata[4:0];
      end

      if (boost_timer != '0) boost_timer <= boost_timer - 1'b1;

      // retarget
      if (apply) begin
        reload <= 1'b0;
        if (entry_valid) begin
          have_target      <= 1'b1;
          n_force          <= lookup_n;
          band_force       <= applied_band;
          table_band_force <= entry_band;
          reach_force      <= entry_reach;
          taps_force       <= entry_band_taps;
          code_force       <= entry_band_codes[5'(applied_band) * 5'd3 +: 3];
          tap_force        <= entry_tap;
          boost_timer      <= BOOST_WIDTH'(RELOCK_BOOST_CYCLES);
          // A loss of lock or a reload re-applies the N in force and must keep the flag of an invalid
          // N written before it.
          if (write_n || cal_done) cal_fail <= 1'b0;
        end else begin
          cal_fail <= 1'b1;
          if ((cal_done || reload) && (write_n || held_valid)) reload <= 1'b1;
          else if (cal_done || reload) have_target <= 1'b0;
        end
      end else if (track_update && band_force == table_band_force) begin
        drift <= $signed({2'b00, track_position}) - $signed({2'b00, tap_force});
      end else if (track_update && reach_force[band_force]) begin
        // another band whose lock tap calibration kept for this N
        drift <= $signed({2'b00, track_position}) - $signed({2'b00, taps_force[{band_force, 2'b00} +: 4]});
      end
    end
  end

  snalp_lock_detect #(
    .WIDTH(16)
  ) lock_detect (
    .ref_clk (ref_clk),
    .rst_n   (rst_sync_n),
    .enable  (running),
    .restart (retarget),
    .fb_count(fb_count),
    .lock    (lock),
    .loss    (loss)
  );

  // The tracker stops on the retarget's own edge. A sweep ending there would otherwise give the old
  // loop's position against the new N's lock tap as the drift, one edge later.
  snalp_band_track #(
    .TAP_CYCLES(TRACK_TAP_CYCLES)
  ) band_track (
    .ref_clk   (ref_clk),
    .rst_n     (rst_sync_n),
    .enable    (running && lock && !retarget),
    .above     (above),
    .idle_tap  (tap_force),
    .tap       (track_tap),
    .position  (track_position),
    .swept     (track_swept)
  );

  // pump code, raised for the first cycles after a retarget when RELOCK_BOOST is set
  logic [3:0] boosted_sum;
  logic [2:0] code_out;

  assign boosted_sum = {1'b0, code_force} + 4'(RELOCK_BOOST);
  assign code_out    = (boost_timer == '0) ? code_force : (boosted_sum > 4'd7 || RELOCK_BOOST > 7) ? 3'd7 : boosted_sum[2:0];

  // outputs, registered so that a retarget changes them all on one edge
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      band    <= '0;
      icp     <= '0;
      p       <= '0;
      s       <= '0;
      amp_en  <= 1'b1;
      pump_en <= 1'b0;
      cal_en  <= 1'b1;
      tap     <= PARK_TAP;
      out_sel <= 1'b0;
    end else begin
      amp_en  <= !debug;
      out_sel <= out_sel_bit;
      if (cal_busy || reload) begin
        band    <= cal_band;
        icp     <= '0;
        p       <= '0;
        s       <= '0;
        pump_en <= 1'b0;
        cal_en  <= 1'b1;
        tap     <= cal_tap;
      end else if (have_target) begin
        band    <= band_force;
        icp     <= code_out;
        p       <= 2'((n_force - 5'd16) >> 2);
        s       <= n_force[1:0];
        pump_en <= 1'b1;
        cal_en  <= 1'b0;
        tap     <= track_tap;
      end else begin
        band    <= '0;
        icp     <= '0;
        p       <= '0;
        s       <= '0;
        pump_en <= 1'b0;
        cal_en  <= 1'b1;
        tap     <= PARK_TAP;
      end
    end
  end

  // register read
  always_comb begin
    case (reg_addr)
      ADDR_N:      reg_rdata = {3'b000, n_force};
      ADDR_CTRL:   reg_rdata = {6'b000000, debug, out_sel_bit};
      ADDR_STATUS: reg_rdata = {2'b00, gain_fault, calibrated, cal_busy || reload, cal_fail, loss_of_lock, lock};
      ADDR_STATE:  reg_rdata = {2'b00, icp, band};
      ADDR_TRACK:  reg_rdata = {3'b000, track_fresh, track_position};
      default:     reg_rdata = '0;
    endcase
  end

endmodule
