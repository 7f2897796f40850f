// Calibration sequencer and the per-N table of band, pump code and lock tap.
// With the pump parked, the ladder on vctrl and the divider at 16, we count the feedback at two
// taps in every band and predict, for each N, where every band would lock. Each N takes the band
// whose lock point is nearest tap 6, then that band is counted again at the two taps around the
// lock point, and the difference of those counts sets the pump code. The lock tap that every band
// would take for each N, up to the high search tap, is kept too, so that a drifted loop can move to
// the band nearest mid-window.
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
  output logic [2:0]  entry_code,
  output logic [3:0]  entry_tap,
  output logic [7:0]  entry_reach,
  output logic [31:0] entry_band_taps
);

  `include "snalp_loop_constants.svh"

  localparam int unsigned N_MIN         = 16;
  localparam int unsigned N_COUNT       = 9;
  localparam int unsigned MID_TAP       = 6;
  localparam int unsigned MID_POSITION  = MID_TAP * 16;
  localparam int unsigned LAST_POSITION = 12 * 16;
  localparam int unsigned LOW_POSITION  = SEARCH_LOW_TAP * 16;
  localparam int unsigned HIGH_POSITION = SEARCH_HIGH_TAP * 16;
  localparam int unsigned SPAN          = (SEARCH_HIGH_TAP - SEARCH_LOW_TAP) * 16;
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
  logic [3:0]             lock_tap;

  // best band so far for each N
  logic [N_COUNT-1:0]       best_valid;
  logic [N_COUNT-1:0][2:0]  best_band;
  logic [N_COUNT-1:0][7:0]  best_position;

  // lock tap of every band for each N, where it falls on the ladder, at bit (and nibble) 8 N + band
  logic [N_COUNT*8-1:0]  reach;
  logic [N_COUNT*32-1:0] reach_tap;

  // table
  logic [N_COUNT-1:0]       entry_fail;
  logic [N_COUNT-1:0][2:0]  table_band;
  logic [N_COUNT-1:0][2:0]  table_code;
  logic [N_COUNT-1:0][3:0]  table_tap;

  // last two counts, reused when neighbouring N share a band and a tap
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
  assign better = position_valid &&
                  (!best_valid[n_index] ||
                   distance_from_mid(position) < distance_from_mid(best_position[n_index]));

  // pump code from the gain
  logic signed [16:0]          dc;
  logic [15:0]                 dc_magnitude;
  logic                        dc_positive;
  logic [2:0]                  code;

  assign dc           = $signed({1'b0, count_lower}) - $signed({1'b0, count_upper});
  assign dc_positive  = !dc[16] && (dc != '0);
  assign dc_magnitude = dc[15:0];

  logic [N_COUNT-1:0][6:0][16:0] limit_table;
  logic [6:0][16:0]              limits;
  logic [6:0]                    steps_earned;

  for (genvar n = 0; n < int'(N_COUNT); n++) begin : g_code_n
    for (genvar c = 0; c < 7; c++) begin : g_code_step
      localparam int unsigned LIMIT = dc_limit(N_MIN + n, c);
      assign limit_table[n][c] = (LIMIT > 32'h1FFFF) ? 17'h1FFFF : 17'(LIMIT);
    end
  end

  assign limits = limit_table[n_index];

  for (genvar c = 0; c < 7; c++) begin : g_code_compare
    assign steps_earned[c] = {1'b0, dc_magnitude} <= limits[c];
  end

  // A gain of zero or of the wrong sign gets the largest code and raises gain_fault.
  always_comb begin
    code = 3'd7;
    if (dc_positive) begin
      code = 3'd0;
      for (int c = 0; c < 7; c++) code = code + 3'(steps_earned[c]);
    end
  end

  // cache lookup
  logic [3:0] wanted_tap;
  logic       cache_hit;
  logic [15:0] cache_hit_count;

  assign wanted_tap = (state == S_GAIN_UPPER_REQ) ? lower_tap + 1'b1 : lower_tap;

  logic [1:0] cache_match;

  for (genvar i = 0; i < 2; i++) begin : g_cache_match
    assign cache_match[i] = cache_valid[i] && cache_band[i] == band && cache_tap[i] == wanted_tap;
  end

  assign cache_hit       = |cache_match;
  assign cache_hit_count = cache_match[0] ? cache_count[0] : cache_count[1];

  // gain taps around the predicted lock point
  logic [7:0] chosen_position;
  logic [4:0] nearest_tap;

  assign chosen_position = best_position[n_index];
  assign nearest_tap     = 5'(({1'b0, chosen_position} + 9'd8) >> 4);

  logic last_n;
  logic last_band;

  assign last_n    = n_index == 4'(N_COUNT - 1);
  assign last_band = band == 3'd7;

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
      lock_tap      <= '0;
      best_valid    <= '0;
      best_band     <= '0;
      best_position <= '0;
      reach         <= '0;
      reach_tap     <= '0;
      entry_fail    <= '1;
      table_band    <= '0;
      table_code    <= '0;
      table_tap     <= '0;
      cache_valid   <= '0;
      cache_band    <= '0;
      cache_tap     <= '0;
      cache_count   <= '0;
      gain_fault    <= 1'b0;
      measure_start <= 1'b0;
    end else begin
      measure_start <= 1'b0;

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
          reach         <= '0;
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
            // Above the high search tap the chord is extrapolated where the ring's curve flattens, and
            // a band kept there may never reach the target, so such a point serves no drifted loop.
            reach[{n_index, band}]               <= position_valid && position <= 8'(HIGH_POSITION);
            reach_tap[{n_index, band, 2'b00} +: 4] <= (position_tap > 5'd12) ? 4'd12 : position_tap[3:0];
            if (better) begin
              best_valid[n_index]    <= 1'b1;
              best_band[n_index]     <= band;
              best_position[n_index] <= position;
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

        // gain and code for each N
        S_GAIN_SELECT: begin
          if (best_valid[n_index]) begin
            band      <= best_band[n_index];
            lower_tap <= (chosen_position[7:4] > 4'd11) ? 4'd11 : chosen_position[7:4];
            lock_tap  <= (nearest_tap > 5'd12) ? 4'd12 : nearest_tap[3:0];
            state     <= S_GAIN_UPPER_REQ;
          end else begin
            entry_fail[n_index] <= 1'b1;
            if (last_n) begin
              state <= S_DONE;
            end else begin
              n_index <= n_index + 1'b1;
            end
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
            state       <= S_GAIN_STORE;
          end else begin
            tap           <= wanted_tap;
            measure_start <= 1'b1;
            state         <= S_GAIN_LOWER_WAIT;
          end
        end

        S_GAIN_LOWER_WAIT: begin
          if (measure_done) begin
            count_lower <= measure_count;
            state       <= S_GAIN_STORE;
          end
        end

        S_GAIN_STORE: begin
          entry_fail[n_index] <= 1'b0;
          table_band[n_index] <= band;
          table_code[n_index] <= code;
          table_tap[n_index]  <= lock_tap;
          if (!dc_positive) gain_fault <= 1'b1;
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

  assign lookup_index    = lookup_n - 5'(N_MIN);
  assign lookup_in_range = lookup_n >= 5'(N_MIN) && lookup_index < 5'(N_COUNT);
  assign entry_valid     = lookup_in_range && !entry_fail[lookup_index[3:0]];
  assign entry_band      = lookup_in_range ? table_band[lookup_index[3:0]] : '0;
  assign entry_code      = lookup_in_range ? table_code[lookup_index[3:0]] : '0;
  assign entry_tap       = lookup_in_range ? table_tap[lookup_index[3:0]] : '0;
  assign entry_reach     = lookup_in_range ? reach[{lookup_index[3:0], 3'b000} +: 8] : '0;
  assign entry_band_taps = lookup_in_range ? reach_tap[{lookup_index[3:0], 5'b00000} +: 32] : '0;

endmodule
