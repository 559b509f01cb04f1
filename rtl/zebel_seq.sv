module zebel_seq
  import zebel_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,

  input  logic                 enable,
  input  logic                 preset,
  input  logic                 restart,
  input  logic                 dcc_track,
  input  logic                 cmp_high,
  input  logic [BAND_BITS-1:0] band_preset,
  input  logic [FINE_BITS-1:0] fine_preset,
  input  logic [TRIM_BITS-1:0] trim_preset,

  input  logic                 lock,
  input  logic                 reversal,
  input  logic                 passed,
  input  logic                 failed,
  input  logic                 drifted,
  input  logic                 lost,

  output state_t               state,
  output logic                 load,
  output logic                 stop,
  output logic [FINE_BITS-1:0] load_fine,
  output logic [BAND_BITS-1:0] band,
  output logic [BAND_BITS-1:0] band_next,
  output logic [TRIM_BITS-1:0] trim,
  output logic [TRIM_BITS-1:0] trim_next,
  output logic                 trim_clamped
);

  localparam int START_COUNT_BITS = $clog2(START_CYCLES);
  localparam int TRACK_COUNT_BITS = $clog2(TRACK_CYCLES);

  state_t                      state_next;
  logic [START_COUNT_BITS-1:0] start_count;
  logic [TRACK_COUNT_BITS-1:0] track_count;
  logic                        tracking;
  logic                        track_step;

  assign stop = !enable && state != IDLE;
  assign load = enable && (state == IDLE || restart || lost);
  assign load_fine = preset ? fine_preset : '0;

  // next state
  always_comb begin
    state_next = state;
    if (!enable)
      state_next = IDLE;
    else if (load && preset)
      state_next = ACQUIRE;
    else if (load)
      state_next = START;
    else begin
      case (state)
        START:       if (start_count == START_COUNT_BITS'(START_CYCLES - 1)) state_next = ACQUIRE;
        ACQUIRE:     if (reversal && lock) state_next = LOCKED;
                     else if (reversal) state_next = LOCK_DETECT;
        LOCK_DETECT: if (passed) state_next = LOCKED;
                     else if (failed) state_next = ACQUIRE;
        LOCKED:      if (drifted) state_next = ACQUIRE;
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      start_count <= '0;
    end else begin
      state <= state_next;
      if (state == START)
        start_count <= start_count + 1'b1;
      else
        start_count <= '0;
    end
  end

  // duty tracking
  // cmp_high = 1 means the duty cycle is above 50%, and a higher trim widens
  // the high pulse, so the trim falls.
  assign tracking = dcc_track && (state == ACQUIRE || state == LOCK_DETECT || state == LOCKED);
  assign track_step = tracking && !load && track_count == TRACK_COUNT_BITS'(TRACK_CYCLES - 1);
  assign trim_clamped = track_step && (cmp_high ? trim == '0 : trim == TRIM_BITS'(TRIM_MAX));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      track_count <= '0;
    else if (tracking && !load)
      track_count <= track_count + 1'b1;
    else
      track_count <= '0;
  end

  // band and trim
  always_comb begin
    band_next = band;
    trim_next = trim;
    if (load) begin
      band_next = preset ? band_preset : '0;
      trim_next = preset ? trim_preset : TRIM_BITS'(TRIM_NEUTRAL);
    end else if (track_step && !trim_clamped) begin
      trim_next = cmp_high ? trim - 1'b1 : trim + 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= '0;
      trim <= TRIM_BITS'(TRIM_NEUTRAL);
    end else begin
      band <= band_next;
      trim <= trim_next;
    end
  end

endmodule
