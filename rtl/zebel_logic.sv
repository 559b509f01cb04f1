module zebel_logic
  import zebel_pkg::*;
(
  input  logic       clk_ctl,
  input  logic       rst_n,
  input  logic       late,
  input  logic [7:1] pat,
  input  logic       cmp_high,
  input  logic       clock_ok,
  input  logic       line_ok,

  input  logic       cfg_we,
  input  logic [2:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  output logic [7:0] cfg_rdata,

  output logic [63:1] th,
  output logic        mode,
  output logic [2:0]  coarse,
  output logic [6:0]  trim,
  output logic        bias_en,
  output logic [1:0]  es,
  output logic [1:0]  os,
  output logic [8:1]  wa,
  output logic [8:1]  wb,
  output logic        lock,
  output logic [7:0]  status
);

  logic                 reg_rst_n;
  logic                 run_rst_n;

  logic [LINE_SYNC_STAGES-1:0] line_sync;
  logic                 line_live;
  logic                 loop_lock;

  logic                 enable;
  logic                 preset;
  logic                 dcc_track;
  logic                 hold;
  logic                 restart;
  logic [BAND_BITS-1:0] band_reg;
  logic [FINE_BITS-1:0] fine_reg;
  logic [TRIM_BITS-1:0] trim_reg;
  logic [PI_BITS-1:0]   pi_reg;
  logic [FINE_BITS-1:0] overlap;

  state_t               state;
  logic                 clear;
  logic                 set_fine;
  logic [FINE_BITS-1:0] set_value;
  logic [BAND_BITS-1:0] band;
  logic [BAND_BITS-1:0] band_next;
  logic [TRIM_BITS-1:0] trim_live;
  logic [TRIM_BITS-1:0] trim_next;
  logic                 hop;
  logic                 search;
  logic                 range_lost;
  logic                 cal_fail_set;
  logic                 dcc_fail_set;

  logic [FINE_BITS-1:0] fine;
  logic [FINE_BITS-1:0] fine_next;
  logic                 valid;
  logic                 reversal;
  logic                 passed;
  logic                 failed;
  logic                 drifted;
  logic                 end_low;
  logic                 end_high;
  logic                 lost;
  logic                 rejected;

  logic [BAND_BITS-1:0] band_out;
  logic [FINE_BITS-1:0] fine_out;
  logic [TRIM_BITS-1:0] trim_out;

  // resets
  // A missing clock holds the sequencer and loop in reset, but never the
  // registers, so the settings and the loss-of-lock record survive the stop.
  zebel_reset_sync reg_sync (
    .clk    (clk_ctl),
    .arst_n (rst_n),
    .rst_n  (reg_rst_n)
  );

  zebel_reset_sync run_sync (
    .clk    (clk_ctl),
    .arst_n (rst_n && clock_ok),
    .rst_n  (run_rst_n)
  );

  // line monitor
  // The synchroniser is reset by rst_n alone, as the registers are, so a
  // preset start on the release of clock_ok reads the line as already seen
  // rather than as dead for two cycles.
  always_ff @(posedge clk_ctl or negedge reg_rst_n) begin
    if (!reg_rst_n)
      line_sync <= '0;
    else
      line_sync <= {line_sync[LINE_SYNC_STAGES-2:0], line_ok};
  end

  assign line_live = line_sync[LINE_SYNC_STAGES-1];

  // Lock falls on the edge where the synchroniser's output falls, a cycle
  // before the loop clears its own lock.
  assign lock = loop_lock && line_live;

  zebel_regs regs (
    .clk          (clk_ctl),
    .rst_n        (reg_rst_n),
    .cfg_we       (cfg_we),
    .cfg_addr     (cfg_addr),
    .cfg_wdata    (cfg_wdata),
    .cfg_rdata    (cfg_rdata),
    .enable       (enable),
    .preset       (preset),
    .dcc_track    (dcc_track),
    .hold         (hold),
    .restart      (restart),
    .band         (band_reg),
    .fine         (fine_reg),
    .trim         (trim_reg),
    .pi           (pi_reg),
    .overlap      (overlap),
    .running      (run_rst_n),
    .lock         (lock),
    .state        (state),
    .lost         (lost || range_lost),
    .hop          (hop),
    .search       (search),
    .cal_fail_set (cal_fail_set),
    .dcc_fail_set (dcc_fail_set),
    .live_band    (band),
    .live_fine    (fine),
    .live_trim    (trim_live),
    .status       (status)
  );

  zebel_seq seq (
    .clk          (clk_ctl),
    .rst_n        (run_rst_n),
    .enable       (enable),
    .preset       (preset),
    .restart      (restart),
    .dcc_track    (dcc_track),
    .hold         (hold),
    .cmp_high     (cmp_high),
    .line_live    (line_live),
    .band_preset  (band_reg),
    .fine_preset  (fine_reg),
    .trim_preset  (trim_reg),
    .overlap      (overlap),
    .late         (late),
    .valid        (valid),
    .fine         (fine),
    .lock         (loop_lock),
    .reversal     (reversal),
    .passed       (passed),
    .failed       (failed),
    .drifted      (drifted),
    .end_low      (end_low),
    .end_high     (end_high),
    .lost         (lost),
    .rejected     (rejected),
    .state        (state),
    .range_lost   (range_lost),
    .clear        (clear),
    .set_fine     (set_fine),
    .set_value    (set_value),
    .band         (band),
    .band_next    (band_next),
    .trim         (trim_live),
    .trim_next    (trim_next),
    .hop          (hop),
    .search       (search),
    .cal_fail_set (cal_fail_set),
    .dcc_fail_set (dcc_fail_set)
  );

  zebel_loop loop (
    .clk       (clk_ctl),
    .rst_n     (run_rst_n),
    .state     (state),
    .clear     (clear),
    .set_fine  (set_fine),
    .set_value (set_value),
    .hold      (hold),
    .late      (late),
    .pat       (pat),
    .line_live (line_live),
    .fine      (fine),
    .fine_next (fine_next),
    .valid     (valid),
    .lock      (loop_lock),
    .reversal  (reversal),
    .passed    (passed),
    .failed    (failed),
    .drifted   (drifted),
    .end_low   (end_low),
    .end_high  (end_high),
    .lost      (lost),
    .rejected  (rejected)
  );

  zebel_pi_ctrl pi_ctrl (
    .clk      (clk_ctl),
    .rst_n    (reg_rst_n),
    .target   (pi_reg),
    .even_sel (es),
    .odd_sel  (os),
    .weight_a (wa),
    .weight_b (wb)
  );

  // line controls
  // They are taken from the next state, so the line sees a new code in the
  // same cycle as the loop does and the loop keeps a single cycle of delay.
  assign band_out = enable ? band_next : band_reg;
  assign fine_out = enable ? fine_next : fine_reg;
  assign trim_out = enable ? trim_next : trim_reg;

  // The bias is on in reset, as CTRL.enable resets to 1, so the bias has
  // settled by the time the sequence or a preset starts.
  always_ff @(posedge clk_ctl or negedge reg_rst_n) begin
    if (!reg_rst_n) begin
      th      <= '0;
      {mode, coarse} <= BAND_BITS'(START_BAND);
      trim    <= TRIM_BITS'(TRIM_NEUTRAL);
      bias_en <= 1'b1;
    end else begin
      for (int k = 1; k <= 63; k++)
        th[k] <= k <= int'(fine_out);
      {mode, coarse} <= band_out;
      trim    <= trim_out;
      bias_en <= enable;
    end
  end

endmodule
