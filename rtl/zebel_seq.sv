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
  input  logic                 line_live,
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
  localparam int START_LAST_BIT = TRIM_BITS - START_TRIM_BITS;
  localparam int WINDOW_HALF = 1 << (LOCK_TRIM_BITS - 1);
  localparam int STEP_CYCLES = max_of(max_of(START_CYCLES, TRIM_CYCLES_PER_BIT),
                                      max_of(BAND_CYCLES, FINE_CYCLES_PER_BIT));
  localparam int COUNT_BITS = $clog2(STEP_CYCLES);
  localparam int BIT_BITS = $clog2(max_of(TRIM_BITS, FINE_BITS));
  localparam int VOTE_BITS = $clog2(max_of(BAND_DECISIONS, FINE_CYCLES_PER_BIT) + 1);
  localparam int TRACK_COUNT_BITS = $clog2(TRACK_CYCLES);

  // trim of a lock-band trial, centre - WINDOW_HALF + offset held inside the range
  function automatic logic [TRIM_BITS-1:0] window_code(input logic [TRIM_BITS-1:0] centre,
                                                       input logic [LOCK_TRIM_BITS-1:0] offset);
    logic [TRIM_BITS:0] sum;
    sum = {1'b0, centre} + (TRIM_BITS + 1)'(offset);
    if (sum < (TRIM_BITS + 1)'(WINDOW_HALF))
      return '0;
    else if (sum > (TRIM_BITS + 1)'(TRIM_MAX + WINDOW_HALF))
      return TRIM_BITS'(TRIM_MAX);
    else
      return TRIM_BITS'(sum - (TRIM_BITS + 1)'(WINDOW_HALF));
  endfunction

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
  logic [TRIM_BITS-1:0]        centre;
  logic [TRIM_BITS-1:0]        centre_next;
  logic [LOCK_TRIM_BITS-1:0]   offset;
  logic [LOCK_TRIM_BITS-1:0]   offset_next;
  logic [LOCK_TRIM_BITS-1:0]   offset_kept;
  logic [TRIM_BITS-1:0]        trim_kept;
  logic [TRIM_BITS-1:0]        window_final;
  logic                        window_edge;
  logic [FINE_BITS-1:0]        fine_kept;
  logic                        start_load;
  logic                        step_end;
  logic                        searching;
  logic                        counting;
  logic                        voting;
  logic                        running;
  logic                        line_checked;
  logic                        line_fail;
  logic                        line_seen;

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
  assign search = enable && !start_load && !line_fail && (lost || rejected || range_lost);

  // step counter and votes of the search steps
  assign searching = state == START || state == TRIM || state == BAND_SEARCH || state == LOCK_TRIM
                     || state == BAND_CHECK || state == FINE_SEARCH;
  assign counting = searching && !hold;
  assign step_end = counting && (
      (state == START && count == COUNT_BITS'(START_CYCLES - 1))
   || ((state == TRIM || state == LOCK_TRIM) && count == COUNT_BITS'(TRIM_CYCLES_PER_BIT - 1))
   || ((state == BAND_SEARCH || state == BAND_CHECK) && count == COUNT_BITS'(BAND_CYCLES - 1))
   || (state == FINE_SEARCH && count == COUNT_BITS'(FINE_CYCLES_PER_BIT - 1)));
  assign voting = counting && (
      ((state == BAND_SEARCH || state == BAND_CHECK) && count >= COUNT_BITS'(BAND_SETTLE_CYCLES))
   || (state == FINE_SEARCH && count >= COUNT_BITS'(FINE_SKIP_CYCLES)));
  assign votes_now = votes + VOTE_BITS'(voting && late);
  assign all_valid_now = all_valid && (valid || !voting);

  // dead line
  // START waits for the line to start from rest, so only its last cycle
  // reads the monitor. A preset start enters acquisition with no such wait,
  // so there the line counts as dead only once its edges have been seen.
  // Once lock is held, a dead line is a loss of lock in the loop instead.
  assign line_checked = (state == START && step_end) || state == TRIM || state == BAND_SEARCH
                        || state == LOCK_TRIM || state == BAND_CHECK || state == FINE_SEARCH
                        || ((state == ACQUIRE || state == LOCK_DETECT) && line_seen);
  assign line_fail = enable && !start_load && !lock && !line_live && line_checked;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      line_seen <= 1'b0;
    else if (!enable || start_load || search)
      line_seen <= 1'b0;
    else if (line_live)
      line_seen <= 1'b1;
  end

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
  assign offset_kept = cmp_high ? offset & ~(LOCK_TRIM_BITS'(1) << bit_index) : offset;
  assign fine_kept = votes_now >= VOTE_BITS'(FINE_VOTES) ? fine & ~(FINE_BITS'(1) << bit_index) : fine;

  // an offset or code at the end of its range means the target lies beyond it
  assign window_final = window_code(centre, offset_kept);
  assign window_edge = offset_kept == '0 || offset_kept == '1
                       || window_final == '0 || window_final == TRIM_BITS'(TRIM_MAX);

  // next state, band, fine and trim
  always_comb begin
    state_next      = state;
    count_next      = counting ? count + 1'b1 : searching ? count : '0;
    bit_next        = bit_index;
    band_next       = band;
    trim_next       = trim;
    centre_next     = centre;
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
    end else if (line_fail) begin
      state_next   = FAIL;
      band_next    = '0;
      set_fine     = 1'b1;
      set_value    = '0;
      cal_fail_set = 1'b1;
      clear        = 1'b1;
    end else if (step_end) begin
      count_next = '0;
      case (state)
        START: begin
          state_next = TRIM;
          trim_next  = TRIM_BITS'(1) << (TRIM_BITS - 1);
          bit_next   = BIT_BITS'(TRIM_BITS - 1);
        end

        // The lower bits stay 0 through the trials, and the result takes the
        // middle of the codes left undecided.
        TRIM: begin
          if (bit_index != BIT_BITS'(START_LAST_BIT)) begin
            trim_next = trim_kept | (TRIM_BITS'(1) << (bit_index - 1'b1));
            bit_next  = bit_index - 1'b1;
          end else begin
            state_next  = BAND_SEARCH;
            centre_next = trim_kept | (TRIM_BITS'(1) << (START_LAST_BIT - 1));
            trim_next   = centre_next;
            set_fine    = 1'b1;
            set_value   = FINE_BITS'(FINE_MAX);
          end
        end

        BAND_SEARCH: begin
          if (band_found) begin
            state_next  = LOCK_TRIM;
            bit_next    = BIT_BITS'(LOCK_TRIM_BITS - 1);
            offset_next = LOCK_TRIM_BITS'(WINDOW_HALF);
            trim_next   = window_code(centre, offset_next);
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

        LOCK_TRIM: begin
          if (bit_index != 0) begin
            offset_next = offset_kept | (LOCK_TRIM_BITS'(1) << (bit_index - 1'b1));
            trim_next   = window_code(centre, offset_next);
            bit_next    = bit_index - 1'b1;
          end else if (window_edge) begin
            state_next   = FAIL;
            band_next    = '0;
            set_fine     = 1'b1;
            set_value    = '0;
            trim_next    = window_final;
            dcc_fail_set = 1'b1;
            clear        = 1'b1;
          end else begin
            state_next = BAND_CHECK;
            trim_next  = window_final;
          end
        end

        // The trim moves the delay, so the lock band is read again, and one
        // that turned early hands its fine search to the band above.
        BAND_CHECK: begin
          if (band_found || (early_now && band != BAND_BITS'(BAND_MAX))) begin
            state_next = FINE_SEARCH;
            bit_next   = BIT_BITS'(FINE_BITS - 1);
            set_fine   = 1'b1;
            set_value  = FINE_BITS'(1) << (FINE_BITS - 1);
            if (!band_found)
              band_next = band + 1'b1;
          end else begin
            state_next   = FAIL;
            band_next    = '0;
            set_fine     = 1'b1;
            set_value    = '0;
            cal_fail_set = 1'b1;
            clear        = 1'b1;
          end
        end

        FINE_SEARCH: begin
          set_fine = 1'b1;
          if (bit_index != 0) begin
            set_value = fine_kept | (FINE_BITS'(1) << (bit_index - 1'b1));
            bit_next  = bit_index - 1'b1;
          end else begin
            state_next = ACQUIRE;
            set_value  = fine_kept;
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
      centre     <= TRIM_BITS'(TRIM_NEUTRAL);
      offset     <= '0;
      band       <= BAND_BITS'(START_BAND);
      trim       <= TRIM_BITS'(TRIM_NEUTRAL);
      early_seen <= 1'b0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      bit_index  <= bit_next;
      centre     <= centre_next;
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
