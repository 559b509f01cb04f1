module zebel_seq
  import zebel_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,

  input  logic                 enable,
  input  logic                 preset,
  input  logic                 restart,
  input  logic                 dcc_track,
  input  logic                 hold,
  input  logic                 cmp_high,
  input  logic [BAND_BITS-1:0] band_preset,
  input  logic [FINE_BITS-1:0] fine_preset,
  input  logic [TRIM_BITS-1:0] trim_preset,
  input  logic [FINE_BITS-1:0] overlap,

  input  logic                 late,
  input  logic                 valid,
  input  logic [FINE_BITS-1:0] fine,
  input  logic                 lock,
  input  logic                 reversal,
  input  logic                 passed,
  input  logic                 failed,
  input  logic                 drifted,
  input  logic                 end_low,
  input  logic                 end_high,
  input  logic                 lost,
  input  logic                 rejected,

  output state_t               state,
  output logic                 range_lost,
  output logic                 clear,
  output logic                 set_fine,
  output logic [FINE_BITS-1:0] set_value,
  output logic [BAND_BITS-1:0] band,
  output logic [BAND_BITS-1:0] band_next,
  output logic [TRIM_BITS-1:0] trim,
  output logic [TRIM_BITS-1:0] trim_next,
  output logic                 hop,
  output logic                 search,
  output logic                 cal_fail_set,
  output logic                 dcc_fail_set
);

  function automatic int max_of(input int a, input int b);
    return a > b ? a : b;
  endfunction

  localparam int BAND_CYCLES = BAND_SETTLE_CYCLES + BAND_DECISIONS;
  localparam int FINE_VOTES = (FINE_CYCLES_PER_BIT - FINE_SKIP_CYCLES) / 2 + 1;
  localparam int TOUCH_HALF = 1 << (TOUCH_UP_BITS - 1);
  localparam int TOUCH_TOP = TRIM_MAX + 1 - (1 << TOUCH_UP_BITS);
  localparam int STEP_CYCLES = max_of(max_of(START_CYCLES, TRIM_CYCLES_PER_BIT),
                                      max_of(BAND_CYCLES, FINE_CYCLES_PER_BIT));
  localparam int COUNT_BITS = $clog2(STEP_CYCLES);
  localparam int BIT_BITS = $clog2(max_of(TRIM_BITS, FINE_BITS));
  localparam int VOTE_BITS = $clog2(max_of(BAND_DECISIONS, FINE_CYCLES_PER_BIT) + 1);
  localparam int TRACK_COUNT_BITS = $clog2(TRACK_CYCLES);

  state_t                      state_next;
  logic [COUNT_BITS-1:0]       count;
  logic [COUNT_BITS-1:0]       count_next;
  logic [BIT_BITS-1:0]         bit_index;
  logic [BIT_BITS-1:0]         bit_next;
  logic [VOTE_BITS-1:0]        votes;
  logic [VOTE_BITS-1:0]        votes_now;
  logic                        all_valid;
  logic                        all_valid_now;
  logic                        early_seen;
  logic                        early_now;
  logic                        band_found;
  logic                        band_dead;
  logic [TRIM_BITS-1:0]        touch_base;
  logic [TRIM_BITS-1:0]        touch_base_next;
  logic [TOUCH_UP_BITS-1:0]    offset;
  logic [TOUCH_UP_BITS-1:0]    offset_next;
  logic [TOUCH_UP_BITS-1:0]    offset_kept;
  logic [TRIM_BITS-1:0]        trim_kept;
  logic [TRIM_BITS-1:0]        trim_final;
  logic [FINE_BITS-1:0]        fine_kept;
  logic                        start_load;
  logic                        step_end;
  logic                        searching;
  logic                        counting;
  logic                        voting;
  logic                        running;

  logic [TRACK_COUNT_BITS-1:0] track_count;
  logic                        tracking;
  logic                        track_step;
  logic                        track_clamped;

  assign start_load = enable && (state == IDLE || restart);
  assign running = state == ACQUIRE || state == LOCK_DETECT || state == LOCKED || state == HOP;

  // A locked loop that runs out of range with no band left to hop to has lost
  // lock as surely as one that reads invalid patterns, and restarts the same way.
  assign range_lost = enable && !start_load && running && lock
                      && ((end_low && band == '0) || (end_high && band == BAND_BITS'(BAND_MAX)));
  assign search = enable && !start_load && (lost || rejected || range_lost);

  // step counter and votes of the search steps
  assign searching = state == START || state == TRIM || state == BAND_SEARCH
                     || state == FINE_SEARCH || state == TOUCH_UP;
  assign counting = searching && !hold;
  assign step_end = counting && (
      (state == START       && count == COUNT_BITS'(START_CYCLES - 1))
   || ((state == TRIM || state == TOUCH_UP) && count == COUNT_BITS'(TRIM_CYCLES_PER_BIT - 1))
   || (state == BAND_SEARCH && count == COUNT_BITS'(BAND_CYCLES - 1))
   || (state == FINE_SEARCH && count == COUNT_BITS'(FINE_CYCLES_PER_BIT - 1)));
  assign voting = counting && (
      (state == BAND_SEARCH && count >= COUNT_BITS'(BAND_SETTLE_CYCLES))
   || (state == FINE_SEARCH && count >= COUNT_BITS'(FINE_SKIP_CYCLES)));
  assign votes_now = votes + VOTE_BITS'(voting && late);
  assign all_valid_now = all_valid && (valid || !voting);

  // band verdicts
  // A band that turns invalid after a valid early one means the line died on
  // the way up, so the search stops there rather than going on to slower bands.
  assign band_found = all_valid_now && votes_now >= VOTE_BITS'(BAND_LATE_VOTES);
  assign early_now = all_valid_now && votes_now < VOTE_BITS'(BAND_LATE_VOTES);
  assign band_dead = early_seen && !all_valid_now;

  // decided bits
  // cmp_high = 1 means the duty cycle is above 50% and a higher trim widens
  // the high pulse, so the trial bit is dropped. A late majority drops the
  // trial bit of the fine code.
  assign trim_kept = cmp_high ? trim & ~(TRIM_BITS'(1) << bit_index) : trim;
  assign offset_kept = cmp_high ? offset & ~(TOUCH_UP_BITS'(1) << bit_index) : offset;
  assign fine_kept = votes_now >= VOTE_BITS'(FINE_VOTES) ? fine & ~(FINE_BITS'(1) << bit_index) : fine;
  assign trim_final = state == TOUCH_UP ? touch_base + TRIM_BITS'(offset_kept) : trim_kept;

  // next state, band, fine and trim
  always_comb begin
    state_next      = state;
    count_next      = counting ? count + 1'b1 : searching ? count : '0;
    bit_next        = bit_index;
    band_next       = band;
    trim_next       = trim;
    touch_base_next = touch_base;
    offset_next     = offset;
    clear           = 1'b0;
    set_fine        = 1'b0;
    set_value       = fine;
    hop             = 1'b0;
    cal_fail_set    = 1'b0;
    dcc_fail_set    = 1'b0;

    if (!enable) begin
      state_next = IDLE;
      clear      = state != IDLE;
    end else if (start_load || search) begin
      clear      = 1'b1;
      set_fine   = 1'b1;
      count_next = '0;
      if (start_load && preset) begin
        state_next = ACQUIRE;
        band_next  = band_preset;
        set_value  = fine_preset;
        trim_next  = trim_preset;
      end else begin
        state_next = START;
        band_next  = BAND_BITS'(START_BAND);
        set_value  = '0;
        trim_next  = TRIM_BITS'(TRIM_NEUTRAL);
      end
    end else if (step_end) begin
      count_next = '0;
      case (state)
        START: begin
          state_next = TRIM;
          bit_next   = BIT_BITS'(TRIM_BITS - 1);
        end

        TRIM: begin
          if (bit_index != 0) begin
            trim_next = trim_kept | (TRIM_BITS'(1) << (bit_index - 1'b1));
            bit_next  = bit_index - 1'b1;
          end else if (trim_final == '0 || trim_final == TRIM_BITS'(TRIM_MAX)) begin
            state_next   = FAIL;
            trim_next    = trim_final;
            dcc_fail_set = 1'b1;
            clear        = 1'b1;
          end else begin
            state_next = BAND_SEARCH;
            trim_next  = trim_final;
            set_fine   = 1'b1;
            set_value  = FINE_BITS'(FINE_MAX);
          end
        end

        BAND_SEARCH: begin
          if (band_found) begin
            state_next = FINE_SEARCH;
            bit_next   = BIT_BITS'(FINE_BITS - 1);
            set_fine   = 1'b1;
            set_value  = FINE_BITS'(1) << (FINE_BITS - 1);
          end else if (band_dead || band == BAND_BITS'(BAND_MAX)) begin
            state_next   = FAIL;
            band_next    = '0;
            set_fine     = 1'b1;
            set_value    = '0;
            cal_fail_set = 1'b1;
            clear        = 1'b1;
          end else begin
            band_next = band + 1'b1;
            set_fine  = 1'b1;
            set_value = FINE_BITS'(FINE_MAX);
          end
        end

        FINE_SEARCH: begin
          set_fine = 1'b1;
          if (bit_index != 0) begin
            set_value = fine_kept | (FINE_BITS'(1) << (bit_index - 1'b1));
            bit_next  = bit_index - 1'b1;
          end else begin
            // The touch-up window is centred on the trim found at band 0,
            // so it can move either way, and is shifted inside the range.
            state_next = TOUCH_UP;
            set_value  = fine_kept;
            bit_next   = BIT_BITS'(TOUCH_UP_BITS - 1);
            if (trim < TRIM_BITS'(TOUCH_HALF))
              touch_base_next = '0;
            else if (trim > TRIM_BITS'(TOUCH_TOP + TOUCH_HALF))
              touch_base_next = TRIM_BITS'(TOUCH_TOP);
            else
              touch_base_next = trim - TRIM_BITS'(TOUCH_HALF);
            offset_next = TOUCH_UP_BITS'(TOUCH_HALF);
            trim_next   = touch_base_next + TRIM_BITS'(TOUCH_HALF);
          end
        end

        TOUCH_UP: begin
          if (bit_index != 0) begin
            offset_next = offset_kept | (TOUCH_UP_BITS'(1) << (bit_index - 1'b1));
            trim_next   = touch_base + TRIM_BITS'(offset_next);
            bit_next    = bit_index - 1'b1;
          end else if (trim_final == '0 || trim_final == TRIM_BITS'(TRIM_MAX)) begin
            state_next   = FAIL;
            band_next    = '0;
            set_fine     = 1'b1;
            set_value    = '0;
            trim_next    = trim_final;
            dcc_fail_set = 1'b1;
            clear        = 1'b1;
          end else begin
            state_next = ACQUIRE;
            trim_next  = trim_final;
          end
        end

        default: ;
      endcase
    end else if (running && (end_low || end_high)) begin
      // band hop, landing the overlap inside the next band
      if (end_low && band != '0) begin
        state_next = ACQUIRE;
        if (lock)
          state_next = HOP;
        band_next  = band - 1'b1;
        set_fine   = 1'b1;
        set_value  = FINE_BITS'(FINE_MAX) - overlap;
        hop        = 1'b1;
      end else if (end_high && band != BAND_BITS'(BAND_MAX)) begin
        state_next = ACQUIRE;
        if (lock)
          state_next = HOP;
        band_next  = band + 1'b1;
        set_fine   = 1'b1;
        set_value  = overlap;
        hop        = 1'b1;
      end else begin
        // out of range before lock, which a restart would only repeat
        state_next   = FAIL;
        band_next    = '0;
        set_fine     = 1'b1;
        set_value    = '0;
        cal_fail_set = 1'b1;
        clear        = 1'b1;
      end
    end else begin
      case (state)
        ACQUIRE:     if (reversal && lock) state_next = LOCKED;
                     else if (reversal) state_next = LOCK_DETECT;
        LOCK_DETECT: if (passed) state_next = LOCKED;
                     else if (failed) state_next = ACQUIRE;
        LOCKED:      if (drifted) state_next = ACQUIRE;
        HOP:         if (reversal) state_next = LOCKED;
        default: ;
      endcase
    end

    // The dropped step of a saturated trim is flagged, and tracking stops
    // outside the loop states.
    if (track_step && !track_clamped && state_next == state)
      trim_next = cmp_high ? trim - 1'b1 : trim + 1'b1;
    if (track_step && track_clamped)
      dcc_fail_set = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      count      <= '0;
      bit_index  <= '0;
      votes      <= '0;
      all_valid  <= 1'b1;
      touch_base <= '0;
      offset     <= '0;
      band       <= BAND_BITS'(START_BAND);
      trim       <= TRIM_BITS'(TRIM_NEUTRAL);
      early_seen <= 1'b0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      bit_index  <= bit_next;
      touch_base <= touch_base_next;
      offset     <= offset_next;
      band       <= band_next;
      trim       <= trim_next;
      if (state != BAND_SEARCH)
        early_seen <= 1'b0;
      else if (step_end && early_now)
        early_seen <= 1'b1;
      if (count_next == '0 || state_next != state) begin
        votes     <= '0;
        all_valid <= 1'b1;
      end else begin
        votes     <= votes_now;
        all_valid <= all_valid_now;
      end
    end
  end

  // duty tracking
  assign tracking = dcc_track && running;
  assign track_step = tracking && track_count == TRACK_COUNT_BITS'(TRACK_CYCLES - 1);
  assign track_clamped = cmp_high ? trim == '0 : trim == TRIM_BITS'(TRIM_MAX);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      track_count <= '0;
    else if (tracking && state_next == state)
      track_count <= track_count + 1'b1;
    else
      track_count <= '0;
  end

endmodule
