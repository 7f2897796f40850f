// Calibration sequencer and the per-N table of band, pump code and lock tap.
// With the pump parked, the ladder on vctrl and the divider at 16, we count the feedback at two
// taps in every band and predict, for each N, where every band would lock and which code its chord
// gain asks for. Each N then takes the band whose lock point is nearest tap 6 and counts it at two
// adjacent taps, stepping a tap at a time until the two counts bracket the target, and their
// difference sets that band's code. A band that never brackets or shows no gain gives way to the
// second nearest, and the N fails when that one does too.
module snalp_calibrate #(
  parameter int unsigned BIAS_WAIT_CYCLES = 5000,
  parameter int unsigned SETTLE_CYCLES    = 1000,
  parameter int unsigned COUNT_LOG2       = 13,
  parameter int unsigned SEARCH_LOW_TAP   = 3,
  parameter int unsigned SEARCH_HIGH_TAP  = 9
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] fb_count,
  output logic        busy,
  output logic        done,
  output logic [2:0]  band,
  output logic [3:0]  tap,
  output logic        gain_fault,
  input  logic [4:0]  lookup_n,
  output logic        entry_valid,
  output logic [2:0]  entry_band,
  output logic [3:0]  entry_tap,
  output logic [7:0]  entry_reach,
  output logic [31:0] entry_band_taps,
  output logic [23:0] entry_band_codes
);

  `include "snalp_loop_constants.svh"

  localparam int unsigned N_MIN         = 16;
  localparam int unsigned N_COUNT       = 9;
  localparam int unsigned MID_TAP       = 6;
  localparam int unsigned LAST_TAP      = 12;
  localparam int unsigned MID_POSITION  = MID_TAP * 16;
  localparam int unsigned LAST_POSITION = LAST_TAP * 16;
  localparam int unsigned LOW_POSITION  = SEARCH_LOW_TAP * 16;
  localparam int unsigned HIGH_POSITION = SEARCH_HIGH_TAP * 16;
  localparam int unsigned SPAN_TAPS     = SEARCH_HIGH_TAP - SEARCH_LOW_TAP;
  localparam int unsigned SPAN          = SPAN_TAPS * 16;
  localparam int unsigned DIVIDE_WIDTH  = 26;
  localparam int unsigned TARGET_SHIFT  = COUNT_LOG2 - 4;
  localparam int unsigned SCALE_SHIFT   = 16 + 2 * (13 - COUNT_LOG2);
  localparam int unsigned BIAS_WIDTH    = $clog2(BIAS_WAIT_CYCLES + 2);

  // Largest dc that still earns code step c at ratio n. Step c is earned when
  // (c + 1)(c + 2) (256 dc)^2 < (CODE_TARGET_Q8 n)^2, with dc scaled to an 8192-cycle count.
  function automatic int unsigned dc_limit(int unsigned n, int unsigned c);
    logic [63:0] target;
    logic [63:0] bound;
    logic [63:0] root;
    logic [63:0] trial;
    target = 64'(CODE_TARGET_Q8) * 64'(n);
    if (target == 64'd0) return 0;
    bound = ((target * target - 64'd1) >> SCALE_SHIFT) / (64'(c + 1) * 64'(c + 2));
    root  = 64'd0;
    for (int i = 31; i >= 0; i--) begin
      trial = root | (64'd1 << i);
      if (trial * trial <= bound) root = trial;
    end
    return 32'(root);
  endfunction

  typedef enum logic [3:0] {
    S_IDLE,
    S_BIAS_WAIT,
    S_SEARCH_BEGIN,
    S_SEARCH_LOW,
    S_SEARCH_HIGH,
    S_PREDICT,
    S_PREDICT_WAIT,
    S_GAIN_SELECT,
    S_GAIN_UPPER_REQ,
    S_GAIN_UPPER_WAIT,
    S_GAIN_LOWER_REQ,
    S_GAIN_LOWER_WAIT,
    S_GAIN_CHECK,
    S_GAIN_NEXT,
    S_GAIN_STORE,
    S_DONE
  } state_t;

  state_t                 state;
  logic [BIAS_WIDTH-1:0]  bias_timer;
  logic [3:0]             n_index;
  logic [15:0]            count_low;
  logic [15:0]            count_high;
  logic [15:0]            count_upper;
  logic [15:0]            count_lower;
  logic [3:0]             lower_tap;
  logic                   second_try;

  // best and second best band so far for each N
  logic [N_COUNT-1:0]       best_valid;
  logic [N_COUNT-1:0][2:0]  best_band;
  logic [N_COUNT-1:0][7:0]  best_position;
  logic [N_COUNT-1:0]       second_valid;
  logic [N_COUNT-1:0][2:0]  second_band;
  logic [N_COUNT-1:0][7:0]  second_position;

  // every band for each N, at bit, nibble or 3-bit field 8 N + band: a lock point at or below the
  // high search tap (reach), its tap and the band's code
  logic [N_COUNT*8-1:0]  reach;
  logic [N_COUNT*32-1:0] reach_tap;
  logic [N_COUNT*24-1:0] band_code;

  // table
  logic [N_COUNT-1:0]       entry_fail;
  logic [N_COUNT-1:0][2:0]  table_band;
  logic [N_COUNT-1:0][3:0]  table_tap;

  // last two counts, reused when neighbouring N or a tap step share a band and a tap
  logic [1:0]               cache_valid;
  logic [1:0][2:0]          cache_band;
  logic [1:0][3:0]          cache_tap;
  logic [1:0][15:0]         cache_count;

  // measurement
  logic        measure_start;
  logic        measure_done;
  logic [15:0] measure_count;

  snalp_measure #(
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .COUNT_LOG2   (COUNT_LOG2),
    .WIDTH        (16)
  ) measure (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .start   (measure_start),
    .fb_count(fb_count),
    .done    (measure_done),
    .count   (measure_count)
  );

  // lock point of this band for N, in sixteenths of a tap
  logic [15:0]             target_count;
  logic signed [17:0]      offset;
  logic signed [17:0]      chord;
  logic [16:0]             offset_magnitude;
  logic                    chord_positive;
  logic                    divide_start;
  logic                    divide_done;
  logic [DIVIDE_WIDTH-1:0] quotient;
  logic                    position_valid;
  logic [7:0]              position;

  assign target_count     = 16'(N_MIN + 32'(n_index)) << TARGET_SHIFT;
  assign offset           = $signed({2'b00, count_low}) - $signed({2'b00, target_count});
  assign chord            = $signed({2'b00, count_low}) - $signed({2'b00, count_high});
  assign offset_magnitude = offset[17] ? 17'(-offset) : offset[16:0];
  assign chord_positive   = !chord[17] && (chord != '0);
  assign divide_start     = (state == S_PREDICT) && chord_positive;

  snalp_divide #(
    .WIDTH(DIVIDE_WIDTH)
  ) divide (
    .clk     (ref_clk),
    .rst_n   (rst_n),
    .start   (divide_start),
    .dividend(DIVIDE_WIDTH'(offset_magnitude) * DIVIDE_WIDTH'(SPAN)),
    .divisor (DIVIDE_WIDTH'(chord[16:0])),
    .done    (divide_done),
    .quotient(quotient)
  );

  // A count above the target puts the lock point above the low tap, because the ring slows as vctrl rises.
  logic lock_point_higher;

  assign lock_point_higher = !offset[17];
  assign position_valid    = lock_point_higher ? quotient <= DIVIDE_WIDTH'(LAST_POSITION - LOW_POSITION)
                                               : quotient <= DIVIDE_WIDTH'(LOW_POSITION);
  assign position          = lock_point_higher ? 8'(LOW_POSITION) + quotient[7:0]
                                               : 8'(LOW_POSITION) - quotient[7:0];

  logic [4:0] position_tap;

  assign position_tap = 5'(({1'b0, position} + 9'd8) >> 4);

  function automatic logic [7:0] distance_from_mid(logic [7:0] value);
    return (value >= 8'(MID_POSITION)) ? value - 8'(MID_POSITION) : 8'(MID_POSITION) - value;
  endfunction

  logic better;
  logic second_better;

  assign better        = position_valid &&
                         (!best_valid[n_index] ||
                          distance_from_mid(position) < distance_from_mid(best_position[n_index]));
  assign second_better = position_valid &&
                         (!second_valid[n_index] ||
                          distance_from_mid(position) < distance_from_mid(second_position[n_index]));

  // Code limits for this N. The chord between the search taps spans SPAN_TAPS taps, so it earns
  // step c when chord / SPAN_TAPS <= limit, that is chord < SPAN_TAPS (limit + 1).
  logic [N_COUNT-1:0][6:0][16:0] limit_table;
  logic [N_COUNT-1:0][6:0][19:0] chord_limit_table;
  logic [6:0][16:0]              limits;
  logic [6:0][19:0]              chord_limits;

  for (genvar n = 0; n < int'(N_COUNT); n++) begin : g_code_n
    for (genvar c = 0; c < 7; c++) begin : g_code_step
      localparam int unsigned LIMIT = dc_limit(N_MIN + n, c);
      localparam int unsigned CHORD_LIMIT = SPAN_TAPS * (LIMIT + 1);
      assign limit_table[n][c]       = (LIMIT > 32'h1FFFF) ? 17'h1FFFF : 17'(LIMIT);
      assign chord_limit_table[n][c] = (CHORD_LIMIT > 32'hFFFFF) ? 20'hFFFFF : 20'(CHORD_LIMIT);
    end
  end

  assign limits       = limit_table[n_index];
  assign chord_limits = chord_limit_table[n_index];

  // code from the chord, for a band that only a band correction would use
  logic [6:0] chord_steps;
  logic [2:0] chord_code;

  for (genvar c = 0; c < 7; c++) begin : g_chord_compare
    assign chord_steps[c] = {3'b000, chord[16:0]} < chord_limits[c];
  end

  always_comb begin
    chord_code = 3'd0;
    for (int c = 0; c < 7; c++) chord_code = chord_code + 3'(chord_steps[c]);
  end

  // pump code from the gain at the lock point
  logic signed [16:0] dc;
  logic [15:0]        dc_magnitude;
  logic               dc_positive;
  logic [6:0]         steps_earned;
  logic [2:0]         code;

  assign dc           = $signed({1'b0, count_lower}) - $signed({1'b0, count_upper});
  assign dc_positive  = !dc[16] && (dc != '0);
  assign dc_magnitude = dc[15:0];

  for (genvar c = 0; c < 7; c++) begin : g_code_compare
    assign steps_earned[c] = {1'b0, dc_magnitude} <= limits[c];
  end

  always_comb begin
    code = 3'd0;
    for (int c = 0; c < 7; c++) code = code + 3'(steps_earned[c]);
  end

  // The counts bracket the target when the lower tap counts at or above it and the upper tap at or
  // below it. Both above means the lock point lies higher on the ladder, both below lower.
  logic point_above;
  logic point_below;
  logic lower_nearer;

  assign point_above  = count_upper > target_count;
  assign point_below  = count_lower < target_count;
  assign lower_nearer = (count_lower - target_count) <= (target_count - count_upper);

  // cache lookup
  logic [3:0]  wanted_tap;
  logic [1:0]  cache_match;
  logic        cache_hit;
  logic [15:0] cache_hit_count;

  assign wanted_tap = (state == S_GAIN_UPPER_REQ) ? lower_tap + 1'b1 : lower_tap;

  for (genvar i = 0; i < 2; i++) begin : g_cache_match
    assign cache_match[i] = cache_valid[i] && cache_band[i] == band && cache_tap[i] == wanted_tap;
  end

  assign cache_hit       = |cache_match;
  assign cache_hit_count = cache_match[0] ? cache_count[0] : cache_count[1];

  // lower of the two taps around the predicted lock point of each choice
  logic [3:0] best_tap;
  logic [3:0] second_tap;

  assign best_tap   = 4'(best_position[n_index] >> 4);
  assign second_tap = 4'(second_position[n_index] >> 4);

  logic last_n;
  logic last_band;

  assign last_n    = n_index == 4'(N_COUNT - 1);
  assign last_band = band == 3'd7;

  // A band serves a band correction from its prediction until it fails a gain check. Above the high
  // search tap the chord is extrapolated where the ring's curve flattens, and a band kept there may
  // never reach the target, so such a point serves no drifted loop.
  logic reach_write;
  logic reach_value;

  assign reach_write = (state == S_PREDICT_WAIT && divide_done) || state == S_GAIN_NEXT;
  assign reach_value = state == S_PREDICT_WAIT && position_valid && position <= 8'(HIGH_POSITION);

  // sequencer
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= S_BIAS_WAIT;
      bias_timer    <= BIAS_WIDTH'(BIAS_WAIT_CYCLES);
      band          <= '0;
      tap           <= 4'(MID_TAP);
      n_index       <= '0;
      count_low     <= '0;
      count_high    <= '0;
      count_upper   <= '0;
      count_lower   <= '0;
      lower_tap     <= '0;
      second_try      <= 1'b0;
      best_valid      <= '0;
      best_band       <= '0;
      best_position   <= '0;
      second_valid    <= '0;
      second_band     <= '0;
      second_position <= '0;
      reach         <= '0;
      reach_tap     <= '0;
      band_code     <= '0;
      entry_fail    <= '1;
      table_band    <= '0;
      table_tap     <= '0;
      cache_valid   <= '0;
      cache_band    <= '0;
      cache_tap     <= '0;
      cache_count   <= '0;
      gain_fault    <= 1'b0;
      measure_start <= 1'b0;
    end else begin
      measure_start <= 1'b0;

      if (reach_write) reach[{n_index, band}] <= reach_value;

      if (measure_done) begin
        cache_valid    <= {cache_valid[0], 1'b1};
        cache_band     <= {cache_band[0], band};
        cache_tap      <= {cache_tap[0], tap};
        cache_count    <= {cache_count[0], measure_count};
      end

      case (state)
        S_IDLE: begin
          if (start) state <= S_SEARCH_BEGIN;
        end

        S_BIAS_WAIT: begin
          if (bias_timer == '0) state <= S_SEARCH_BEGIN;
          else                  bias_timer <= bias_timer - 1'b1;
        end

        // band search
        S_SEARCH_BEGIN: begin
          best_valid    <= '0;
          second_valid  <= '0;
          reach         <= '0;
          entry_fail    <= '1;
          cache_valid   <= '0;
          gain_fault    <= 1'b0;
          band          <= '0;
          tap           <= 4'(SEARCH_LOW_TAP);
          measure_start <= 1'b1;
          state         <= S_SEARCH_LOW;
        end

        S_SEARCH_LOW: begin
          if (measure_done) begin
            count_low     <= measure_count;
            tap           <= 4'(SEARCH_HIGH_TAP);
            measure_start <= 1'b1;
            state         <= S_SEARCH_HIGH;
          end
        end

        S_SEARCH_HIGH: begin
          if (measure_done) begin
            count_high <= measure_count;
            n_index    <= '0;
            state      <= S_PREDICT;
          end
        end

        S_PREDICT: begin
          if (chord_positive) begin
            state <= S_PREDICT_WAIT;
          end else if (last_band) begin
            n_index <= '0;
            state   <= S_GAIN_SELECT;
          end else begin
            band          <= band + 1'b1;
            tap           <= 4'(SEARCH_LOW_TAP);
            measure_start <= 1'b1;
            state         <= S_SEARCH_LOW;
          end
        end

        S_PREDICT_WAIT: begin
          if (divide_done) begin
            reach_tap[{n_index, band, 2'b00} +: 4] <= (position_tap > 5'(LAST_TAP)) ? 4'(LAST_TAP) : position_tap[3:0];
            band_code[{n_index, band} * 3 +: 3]    <= chord_code;
            if (better) begin
              best_valid[n_index]      <= 1'b1;
              best_band[n_index]       <= band;
              best_position[n_index]   <= position;
              second_valid[n_index]    <= best_valid[n_index];
              second_band[n_index]     <= best_band[n_index];
              second_position[n_index] <= best_position[n_index];
            end else if (second_better) begin
              second_valid[n_index]    <= 1'b1;
              second_band[n_index]     <= band;
              second_position[n_index] <= position;
            end
            if (!last_n) begin
              n_index <= n_index + 1'b1;
              state   <= S_PREDICT;
            end else if (last_band) begin
              n_index <= '0;
              state   <= S_GAIN_SELECT;
            end else begin
              band          <= band + 1'b1;
              tap           <= 4'(SEARCH_LOW_TAP);
              measure_start <= 1'b1;
              state         <= S_SEARCH_LOW;
            end
          end
        end

        // gain and code for each N, from the band nearest mid-window outwards
        S_GAIN_SELECT: begin
          second_try <= 1'b0;
          if (best_valid[n_index]) begin
            band      <= best_band[n_index];
            lower_tap <= (best_tap > 4'(LAST_TAP - 1)) ? 4'(LAST_TAP - 1) : best_tap;
            state     <= S_GAIN_UPPER_REQ;
          end else if (last_n) begin
            state <= S_DONE;
          end else begin
            n_index <= n_index + 1'b1;
          end
        end

        S_GAIN_UPPER_REQ: begin
          if (cache_hit) begin
            count_upper <= cache_hit_count;
            state       <= S_GAIN_LOWER_REQ;
          end else begin
            tap           <= wanted_tap;
            measure_start <= 1'b1;
            state         <= S_GAIN_UPPER_WAIT;
          end
        end

        S_GAIN_UPPER_WAIT: begin
          if (measure_done) begin
            count_upper <= measure_count;
            state       <= S_GAIN_LOWER_REQ;
          end
        end

        S_GAIN_LOWER_REQ: begin
          if (cache_hit) begin
            count_lower <= cache_hit_count;
            state       <= S_GAIN_CHECK;
          end else begin
            tap           <= wanted_tap;
            measure_start <= 1'b1;
            state         <= S_GAIN_LOWER_WAIT;
          end
        end

        S_GAIN_LOWER_WAIT: begin
          if (measure_done) begin
            count_lower <= measure_count;
            state       <= S_GAIN_CHECK;
          end
        end

        // The step only ever continues one way, because the count kept from the last pair stays on
        // the same side of the target, so a band ends within twelve steps.
        S_GAIN_CHECK: begin
          if (!dc_positive) begin
            gain_fault <= 1'b1;
            state      <= S_GAIN_NEXT;
          end else if (point_above) begin
            if (lower_tap == 4'(LAST_TAP - 1)) begin
              state <= S_GAIN_NEXT;
            end else begin
              lower_tap <= lower_tap + 1'b1;
              state     <= S_GAIN_UPPER_REQ;
            end
          end else if (point_below) begin
            if (lower_tap == '0) begin
              state <= S_GAIN_NEXT;
            end else begin
              lower_tap <= lower_tap - 1'b1;
              state     <= S_GAIN_UPPER_REQ;
            end
          end else begin
            state <= S_GAIN_STORE;
          end
        end

        S_GAIN_NEXT: begin
          if (!second_try && second_valid[n_index]) begin
            second_try <= 1'b1;
            band       <= second_band[n_index];
            lower_tap  <= (second_tap > 4'(LAST_TAP - 1)) ? 4'(LAST_TAP - 1) : second_tap;
            state      <= S_GAIN_UPPER_REQ;
          end else if (last_n) begin
            state <= S_DONE;
          end else begin
            n_index <= n_index + 1'b1;
            state   <= S_GAIN_SELECT;
          end
        end

        S_GAIN_STORE: begin
          entry_fail[n_index] <= 1'b0;
          table_band[n_index] <= band;
          table_tap[n_index]  <= lower_nearer ? lower_tap : lower_tap + 1'b1;
          band_code[{n_index, band} * 3 +: 3] <= code;
          if (last_n) begin
            state <= S_DONE;
          end else begin
            n_index <= n_index + 1'b1;
            state   <= S_GAIN_SELECT;
          end
        end

        S_DONE: begin
          tap   <= 4'(MID_TAP);
          state <= S_IDLE;
        end

        default: state <= S_IDLE;
      endcase
    end
  end

  assign busy = state != S_IDLE;
  assign done = state == S_DONE;

  // table lookup
  logic [4:0] lookup_index;
  logic       lookup_in_range;

  assign lookup_index     = lookup_n - 5'(N_MIN);
  assign lookup_in_range  = lookup_n >= 5'(N_MIN) && lookup_index < 5'(N_COUNT);
  assign entry_valid      = lookup_in_range && !entry_fail[lookup_index[3:0]];
  assign entry_band       = lookup_in_range ? table_band[lookup_index[3:0]] : '0;
  assign entry_tap        = lookup_in_range ? table_tap[lookup_index[3:0]] : '0;
  assign entry_reach      = lookup_in_range ? reach[{lookup_index[3:0], 3'b000} +: 8] : '0;
  assign entry_band_taps  = lookup_in_range ? reach_tap[{lookup_index[3:0], 5'b00000} +: 32] : '0;
  assign entry_band_codes = lookup_in_range ? band_code[lookup_index[3:0] * 24 +: 24] : '0;

endmodule
