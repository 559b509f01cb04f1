module zebel_regs
  import zebel_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,

  input  logic                 cfg_we,
  input  logic [2:0]           cfg_addr,
  input  logic [7:0]           cfg_wdata,
  output logic [7:0]           cfg_rdata,

  output logic                 enable,
  output logic                 preset,
  output logic                 dcc_track,
  output logic                 hold,
  output logic                 restart,
  output logic [BAND_BITS-1:0] band,
  output logic [FINE_BITS-1:0] fine,
  output logic [TRIM_BITS-1:0] trim,
  output logic [PI_BITS-1:0]   pi,
  output logic [FINE_BITS-1:0] overlap,

  input  logic                 running,
  input  logic                 lock,
  input  state_t               state,
  input  logic                 lost,
  input  logic                 hop,
  input  logic                 search,
  input  logic                 cal_fail_set,
  input  logic                 dcc_fail_set,
  input  logic [BAND_BITS-1:0] live_band,
  input  logic [FINE_BITS-1:0] live_fine,
  input  logic [TRIM_BITS-1:0] live_trim,
  output logic [7:0]           status
);

  logic       loss_of_lock;
  logic       cal_fail;
  logic       dcc_fail;
  logic       was_running;
  logic       was_locked;
  logic       clock_drop;
  logic       clock_loss;
  logic       loss_event;
  logic       ctrl_write;
  logic [7:0] events;

  // A stopped clock is seen on the first edge after it returns, while the
  // sequencer is still held in reset and the state before the stop is still
  // remembered here.
  assign clock_drop = !running && was_running;
  assign clock_loss = clock_drop && was_locked;
  assign loss_event = lost || clock_loss;
  assign ctrl_write = cfg_we && cfg_addr == ADDR_CTRL;

  // writes
  // The preset bit is dropped when the search restarts on its own, after a
  // loss of lock, a rejected line or a stopped clock, so the next start
  // searches from band 0 rather than returning to codes that failed.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable    <= 1'b1;
      preset    <= 1'b0;
      dcc_track <= 1'b0;
      hold      <= 1'b0;
      restart   <= 1'b0;
      band      <= '0;
      fine      <= '0;
      trim      <= TRIM_BITS'(TRIM_NEUTRAL);
      pi        <= '0;
      overlap   <= '0;
    end else begin
      restart <= ctrl_write && cfg_wdata[CTRL_RESTART];
      if (ctrl_write) begin
        enable    <= cfg_wdata[CTRL_ENABLE];
        preset    <= cfg_wdata[CTRL_PRESET];
        dcc_track <= cfg_wdata[CTRL_DCC_TRACK];
        hold      <= cfg_wdata[CTRL_HOLD];
      end else if (search || clock_drop) begin
        preset <= 1'b0;
      end
      if (cfg_we) begin
        case (cfg_addr)
          ADDR_BAND:    band    <= cfg_wdata[BAND_BITS-1:0];
          ADDR_FINE:    fine    <= cfg_wdata[FINE_BITS-1:0];
          ADDR_TRIM:    trim    <= cfg_wdata[TRIM_BITS-1:0];
          ADDR_PI:      pi      <= cfg_wdata[PI_BITS-1:0];
          ADDR_OVERLAP: overlap <= cfg_wdata[FINE_BITS-1:0];
          default: ;
        endcase
      end
    end
  end

  // sticky flags and event count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      was_running  <= 1'b0;
      was_locked   <= 1'b0;
      loss_of_lock <= 1'b0;
      cal_fail     <= 1'b0;
      dcc_fail     <= 1'b0;
      events       <= '0;
    end else begin
      was_running <= running;
      was_locked  <= running && lock && !lost;
      if (loss_event)
        loss_of_lock <= 1'b1;
      else if (restart)
        loss_of_lock <= 1'b0;
      if (cal_fail_set)
        cal_fail <= 1'b1;
      else if (restart)
        cal_fail <= 1'b0;
      if (dcc_fail_set)
        dcc_fail <= 1'b1;
      else if (restart)
        dcc_fail <= 1'b0;
      if ((loss_event || hop) && events != 8'hff)
        events <= events + 8'd1;
    end
  end

  assign status = {state, dcc_fail, cal_fail, loss_of_lock, lock};

  // readback, one cycle after the address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cfg_rdata <= '0;
    end else begin
      case (cfg_addr)
        ADDR_CTRL:    cfg_rdata <= {4'b0, hold, dcc_track, preset, enable};
        ADDR_STATUS:  cfg_rdata <= status;
        ADDR_BAND:    cfg_rdata <= 8'(enable ? live_band : band);
        ADDR_FINE:    cfg_rdata <= 8'(enable ? live_fine : fine);
        ADDR_TRIM:    cfg_rdata <= 8'(enable ? live_trim : trim);
        ADDR_PI:      cfg_rdata <= 8'(pi);
        ADDR_EVENTS:  cfg_rdata <= events;
        ADDR_OVERLAP: cfg_rdata <= 8'(overlap);
        default:      cfg_rdata <= '0;
      endcase
    end
  end

endmodule
