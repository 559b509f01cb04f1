module zebel_loop
  import zebel_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,

  input  state_t               state,
  input  logic                 clear,
  input  logic                 set_fine,
  input  logic [FINE_BITS-1:0] set_value,
  input  logic                 hold,
  input  logic                 late,
  input  logic [7:1]           pat,
  input  logic                 line_live,

  output logic [FINE_BITS-1:0] fine,
  output logic [FINE_BITS-1:0] fine_next,
  output logic                 valid,
  output logic                 lock,
  output logic                 reversal,
  output logic                 passed,
  output logic                 failed,
  output logic                 drifted,
  output logic                 end_low,
  output logic                 end_high,
  output logic                 lost,
  output logic                 rejected
);

  localparam int WINDOW_BITS   = $clog2(LOCK_WINDOW);
  localparam int REVERSAL_BITS = $clog2(LOCK_REVERSALS + 1);
  localparam int ACC_BITS      = $clog2(LOCKED_DEPTH) + 2;
  localparam int DRIFT_BITS    = $clog2(RELOCK_STEPS);
  localparam int INVALID_BITS  = $clog2(LOSS_PATTERNS + 1);
  localparam int END_BITS      = $clog2(END_UPDATES + 1);
  localparam int STEADY_RUN    = STEADY_STEPS * LOCKED_DEPTH;
  localparam int RUN_BITS      = $clog2(STEADY_RUN + 1);
  localparam int WALK_BITS     = $clog2(WALK_UPDATES + 1);

  localparam logic signed [ACC_BITS-1:0] ACC_TOP    = ACC_BITS'(LOCKED_DEPTH);
  localparam logic signed [ACC_BITS-1:0] ACC_BOTTOM = -ACC_BITS'(LOCKED_DEPTH);

  logic                       fast;
  logic                       slow;
  logic                       at_top;
  logic                       at_bottom;
  logic                       turned;
  logic                       window_update;
  logic                       window_end;
  logic                       ask_low;
  logic                       ask_high;
  logic                       held_at_end;
  logic                       move_up;
  logic                       move_down;
  logic                       moved;
  logic                       same_way;
  logic                       checking;
  logic                       invalid_run;
  logic                       run_same;
  logic                       steady;
  logic                       walking;
  logic                       walked;
  logic signed [ACC_BITS-1:0] acc_next;

  logic                       dir_known;
  logic                       last_down;
  logic [WINDOW_BITS-1:0]     window_count;
  logic [REVERSAL_BITS-1:0]   reversal_count;
  logic [END_BITS-1:0]        end_count;
  logic signed [ACC_BITS-1:0] acc;
  logic                       step_known;
  logic                       step_down;
  logic [DRIFT_BITS-1:0]      drift_count;
  logic [INVALID_BITS-1:0]    invalid_count;
  logic                       run_late;
  logic [RUN_BITS-1:0]        run_count;
  logic [WALK_BITS-1:0]       walk_count;

  assign valid = !pat[2] && !pat[3] && pat[5] && pat[6];
  assign at_top = fine == FINE_BITS'(FINE_MAX);
  assign at_bottom = fine == '0;

  // fast gear, one code an update
  assign fast = (state == ACQUIRE || state == LOCK_DETECT || state == HOP) && !hold;
  assign turned = fast && dir_known && late != last_down;
  assign reversal = (state == ACQUIRE || state == HOP) && turned;

  // lock window
  // A window closes at its fourth reversal or its first invalid pattern and
  // runs all 16 updates only when it is short of reversals.
  assign window_update = state == LOCK_DETECT && fast;
  assign window_end = window_update && window_count == WINDOW_BITS'(LOCK_WINDOW - 1);
  assign passed = window_update && valid && turned
                  && reversal_count == REVERSAL_BITS'(LOCK_REVERSALS - 1);
  assign failed = window_update && !passed && (window_end || !valid);

  // locked gear, one code a full accumulator
  assign slow = state == LOCKED && !hold;
  assign acc_next = late ? acc - 1'b1 : acc + 1'b1;
  assign move_up = slow && acc_next == ACC_TOP && !at_top;
  assign move_down = slow && acc_next == ACC_BOTTOM && !at_bottom;
  assign moved = move_up || move_down;
  assign same_way = step_known && step_down == move_down;
  assign run_same = run_count != '0 && late == run_late;
  assign steady = slow && run_same && run_count == RUN_BITS'(STEADY_RUN - 1);
  assign drifted = (moved && same_way && drift_count == DRIFT_BITS'(RELOCK_STEPS - 1)) || steady;

  // fast gear walk with lock held
  assign walking = fast && lock;
  assign walked = walking && !turned && walk_count == WALK_BITS'(WALK_UPDATES - 1);

  // ends of the band
  // The fast gear must ask past an end on consecutive updates before the
  // sequencer hops, so one noisy decision at an end does not move the band.
  assign ask_low = fast && late && at_bottom;
  assign ask_high = fast && !late && at_top;
  assign held_at_end = end_count == END_BITS'(END_UPDATES - 1);
  assign end_low = (ask_low && held_at_end) || (slow && acc_next == ACC_BOTTOM && at_bottom);
  assign end_high = (ask_high && held_at_end) || (slow && acc_next == ACC_TOP && at_top);

  // invalid patterns or a dead line, a loss of lock or a rejected line
  assign checking = lock || fast;
  assign invalid_run = checking && !valid && invalid_count == INVALID_BITS'(LOSS_PATTERNS - 1);
  assign lost = lock && (invalid_run || walked || !line_live);
  assign rejected = !lock && invalid_run;

  always_comb begin
    fine_next = fine;
    if (set_fine)
      fine_next = set_value;
    else if (fast && late && !at_bottom)
      fine_next = fine - 1'b1;
    else if (fast && !late && !at_top)
      fine_next = fine + 1'b1;
    else if (move_down)
      fine_next = fine - 1'b1;
    else if (move_up)
      fine_next = fine + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine           <= '0;
      lock           <= 1'b0;
      dir_known      <= 1'b0;
      last_down      <= 1'b0;
      window_count   <= '0;
      reversal_count <= '0;
      end_count      <= '0;
      acc            <= '0;
      step_known     <= 1'b0;
      step_down      <= 1'b0;
      drift_count    <= '0;
      invalid_count  <= '0;
      run_late       <= 1'b0;
      run_count      <= '0;
      walk_count     <= '0;
    end else begin
      fine <= fine_next;

      if (clear) begin
        lock          <= 1'b0;
        invalid_count <= '0;
      end else begin
        if (lost)
          lock <= 1'b0;
        else if (passed)
          lock <= 1'b1;

        if (checking && !valid && !invalid_run)
          invalid_count <= invalid_count + 1'b1;
        else
          invalid_count <= '0;
      end

      // decision history of the fast gear
      if (clear || set_fine || drifted) begin
        dir_known <= 1'b0;
        end_count <= '0;
      end else if (fast) begin
        dir_known <= 1'b1;
        last_down <= late;
        if ((ask_low || ask_high) && !held_at_end)
          end_count <= end_count + 1'b1;
        else
          end_count <= '0;
      end

      // window
      if (clear || set_fine || state != LOCK_DETECT || passed || failed) begin
        window_count   <= '0;
        reversal_count <= '0;
      end else if (fast) begin
        window_count <= window_count + 1'b1;
        if (turned)
          reversal_count <= reversal_count + 1'b1;
      end

      // accumulator and drift count
      if (clear || state != LOCKED) begin
        acc         <= '0;
        step_known  <= 1'b0;
        drift_count <= '0;
      end else if (slow) begin
        acc <= (acc_next == ACC_TOP || acc_next == ACC_BOTTOM) ? '0 : acc_next;
        if (moved) begin
          step_known  <= 1'b1;
          step_down   <= move_down;
          drift_count <= same_way ? drift_count + 1'b1 : DRIFT_BITS'(1);
        end
      end

      // run of one decision in the locked gear
      if (clear || state != LOCKED) begin
        run_count <= '0;
      end else if (slow) begin
        run_late  <= late;
        run_count <= run_same ? run_count + 1'b1 : RUN_BITS'(1);
      end

      // walk since the last reversal
      if (clear || !lock || state == LOCKED || turned)
        walk_count <= '0;
      else if (walking)
        walk_count <= walk_count + 1'b1;
    end
  end

endmodule
