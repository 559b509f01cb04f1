`timescale 1ns / 1ps

module loop_tb;
  import zebel_pkg::*;

  logic        clk;
  logic        clk_run;
  logic        rst_n;
  logic        late;
  logic [7:1]  pat;
  logic        cmp_high;
  logic        clock_ok;
  logic        cfg_we;
  logic [2:0]  cfg_addr;
  logic [7:0]  cfg_wdata;
  logic [7:0]  cfg_rdata;
  logic [63:1] th;
  logic        mode;
  logic [2:0]  coarse;
  logic [6:0]  trim;
  logic        bias_en;
  logic [1:0]  es;
  logic [1:0]  os;
  logic [8:1]  wa;
  logic [8:1]  wb;
  logic        lock;
  logic [7:0]  status;

  int          target;
  int          trim_target;
  logic        cmp_forced;
  logic        cmp_value;
  int          plant_delay;
  int          failures;
  logic        pattern_bad;
  logic        late_frozen;
  logic        late_held;
  int          flip_period;
  int          flip_count;

  zebel_logic dut (
    .clk_ctl   (clk),
    .rst_n     (rst_n),
    .late      (late),
    .pat       (pat),
    .cmp_high  (cmp_high),
    .clock_ok  (clock_ok),
    .cfg_we    (cfg_we),
    .cfg_addr  (cfg_addr),
    .cfg_wdata (cfg_wdata),
    .cfg_rdata (cfg_rdata),
    .th        (th),
    .mode      (mode),
    .coarse    (coarse),
    .trim      (trim),
    .bias_en   (bias_en),
    .es        (es),
    .os        (os),
    .wa        (wa),
    .wb        (wb),
    .lock      (lock),
    .status    (status)
  );

  // 62.5 MHz, stopped while clk_run is low
  initial begin
    clk = 1'b0;
    forever begin
      #8 if (clk_run) clk = 1'b1;
      #8 clk = 1'b0;
    end
  end

  // plant: ph8 lags while the code is above the target
  function automatic int code();
    return $countones(th);
  endfunction

  // a plant_delay of 1 or 2 cycles slows the reversals of the fast gear
  int code_last;
  int code_before_last;

  always @(posedge clk) begin
    code_last <= $countones(th);
    code_before_last <= code_last;
  end

  // a frozen detector holds late_held whatever the code, and a nonzero
  // flip_period inverts one decision in every flip_period as noise would
  always @(posedge clk)
    flip_count <= flip_period == 0 || flip_count >= flip_period - 1 ? 0 : flip_count + 1;

  assign late = late_frozen ? late_held
                : ((plant_delay == 2 ? code_before_last
                    : plant_delay == 1 ? code_last : $countones(th)) > target)
                  ^ (flip_period != 0 && flip_count == flip_period - 1);
  assign pat = pattern_bad ? 7'b1111111 : 7'b1110000;

  // duty high above the trim target unless forced
  assign cmp_high = cmp_forced ? cmp_value : int'(trim) > trim_target;

  function automatic logic [3:0] state_now();
    return status[7:4];
  endfunction

  task automatic check(input logic ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  task automatic write_reg(input logic [2:0] addr, input logic [7:0] data);
    @(negedge clk);
    cfg_we = 1'b1;
    cfg_addr = addr;
    cfg_wdata = data;
    @(negedge clk);
    cfg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] addr, output logic [7:0] data);
    @(negedge clk);
    cfg_addr = addr;
    @(posedge clk);
    #1 data = cfg_rdata;
  endtask

  task automatic expect_reg(input logic [2:0] addr, input logic [7:0] value, input string what);
    logic [7:0] data;
    read_reg(addr, data);
    check(data === value, $sformatf("%s reads 0x%02h, expected 0x%02h", what, data, value));
  endtask

  // wait for a state, up to a number of cycles, returning the cycles taken
  task automatic wait_state(input logic [3:0] want, input int limit, output int taken);
    taken = 0;
    while (state_now() != want && taken < limit) begin
      @(posedge clk);
      #1 taken++;
    end
  endtask

  // interpolator checks, every cycle
  logic [1:0] es_last, os_last;
  logic [8:1] wa_last, wb_last;
  int         pi_faults;

  function automatic logic thermometer(input logic [8:1] w);
    return ((w + 8'd1) & w) == 8'd0;
  endfunction

  always @(posedge clk) begin
    #2;
    if (rst_n) begin
      if ($countones(wa) + $countones(wb) != 8 || !thermometer(wa) || !thermometer(wb))
        pi_faults++;
      if (es != es_last && !(wa_last == 0 && wa == 0))
        pi_faults++;
      if (os != os_last && !(wb_last == 0 && wb == 0))
        pi_faults++;
    end
    es_last = es;
    os_last = os;
    wa_last = wa;
    wb_last = wb;
  end

  function automatic logic pi_matches(input int c);
    int seg, k;
    logic [1:0] e, o;
    int na;
    seg = c / 8;
    k = c % 8;
    if (seg % 2 == 0) begin
      e = seg / 2;
      o = seg / 2;
      na = 8 - k;
    end else begin
      o = (seg - 1) / 2;
      e = ((seg + 1) / 2) % 4;
      na = k;
    end
    return es == e && os == o && $countones(wa) == na && $countones(wb) == 8 - na;
  endfunction

  // follow the fast gear into a lock window and out of it
  // Reversals are counted from the code steps the bench sees, and lock_update
  // is the window update on which lock was first read high (0 if never).
  task automatic follow_window(input int bad_update, output int updates, output int reversals,
                               output int fourth_update, output int lock_update);
    int   last_code;
    int   direction;
    int   last_direction;
    logic open;
    last_code = code();
    last_direction = 0;
    open = 1'b0;
    updates = 0;
    reversals = 0;
    fourth_update = 0;
    lock_update = 0;
    for (int n = 0; n < 4 * LOCK_WINDOW; n++) begin
      if (open && updates + 1 == bad_update)
        pattern_bad = 1'b1;
      cycles(1);
      pattern_bad = 1'b0;
      direction = code() - last_code;

      if (open) begin
        updates++;
        if (direction != last_direction)
          reversals++;
        if (reversals == LOCK_REVERSALS && fourth_update == 0)
          fourth_update = updates;
        if (lock && lock_update == 0)
          lock_update = updates;
        if (state_now() != LOCK_DETECT)
          break;
      end else if (state_now() == LOCK_DETECT) begin
        open = 1'b1;
      end

      last_code = code();
      last_direction = direction;
    end
  endtask

  // enable from the preset registers with a new plant delay
  // The wait while disabled fills the plant's code history with the preset
  // code, so the first decisions do not depend on the previous case.
  task automatic enable_from_preset(input int delay);
    write_reg(ADDR_CTRL, 8'h02);
    plant_delay = delay;
    cycles(4);
    write_reg(ADDR_CTRL, 8'h03);
  endtask

  // A locked loop whose target lies past the end of its band, with no band
  // beyond, loses lock and searches again. The target stays out of reach, so
  // the search ends in cal_fail.
  task automatic range_end(input int band, input int beyond);
    logic [7:0] events_before;
    logic       band_moved;
    int         waited;
    write_reg(ADDR_CTRL, 8'h02);
    write_reg(ADDR_BAND, 8'(band));
    write_reg(ADDR_FINE, 8'd20);
    plant_delay = 0;
    cmp_forced = 1'b0;
    target = 20;
    write_reg(ADDR_CTRL, 8'h13);
    wait_state(LOCKED, 60, waited);
    check(lock && {mode, coarse} == band, $sformatf("locked in band %0d before the range end", band));
    read_reg(ADDR_EVENTS, events_before);
    target = beyond;
    band_moved = 1'b0;
    waited = 0;
    while (lock && waited < (RELOCK_STEPS + 2) * LOCKED_DEPTH) begin
      cycles(1);
      waited++;
      if (lock && {mode, coarse} != band) band_moved = 1'b1;
    end
    check(!lock && status[1], $sformatf("band %0d: lock %0b, loss_of_lock %0b after %0d cycles past the end",
                                        band, lock, status[1], waited));
    check(!band_moved, $sformatf("band %0d: the line left its band at the range end", band));
    check(state_now() == START, $sformatf("band %0d: state %0d after the loss, not START", band, state_now()));
    expect_reg(ADDR_EVENTS, events_before + 8'd1, "EVENTS after the range end");
    expect_reg(ADDR_CTRL, 8'h01, "CTRL.preset cleared by the range end");
    wait_state(FAIL, 400, waited);
    check(state_now() == FAIL && status[2] && status[1] && !lock,
          $sformatf("band %0d: the new search ends in state %0d, STATUS 0x%02h", band, state_now(), status));
    check({mode, coarse} == 0 && code() == 0, "FAIL leaves the line at band 0, fine 0");
  endtask

  // A locked loop whose detector freezes early hands over to the fast gear after
  // a run of STEADY_STEPS accumulators, hops once on the way up and loses lock
  // after WALK_UPDATES updates without a reversal.
  task automatic frozen_walk(input int band);
    logic [7:0] events_before;
    int         waited;
    write_reg(ADDR_CTRL, 8'h02);
    write_reg(ADDR_BAND, 8'(band));
    write_reg(ADDR_FINE, 8'd20);
    write_reg(ADDR_OVERLAP, 8'd0);
    plant_delay = 0;
    cmp_forced = 1'b0;
    target = 20;
    write_reg(ADDR_CTRL, 8'h13);
    wait_state(LOCKED, 60, waited);
    check(lock && {mode, coarse} == band, $sformatf("locked in band %0d before the detector froze", band));
    read_reg(ADDR_EVENTS, events_before);
    @(negedge clk) begin
      late_held = 1'b0;
      late_frozen = 1'b1;
    end
    waited = 0;
    while (lock && waited < (STEADY_STEPS + 2) * LOCKED_DEPTH) begin
      cycles(1);
      waited++;
    end
    check(!lock && status[1], $sformatf("frozen detector: lock %0b, loss_of_lock %0b after %0d cycles",
                                        lock, status[1], waited));
    check(waited >= STEADY_STEPS * LOCKED_DEPTH + WALK_UPDATES - 2
          && waited <= STEADY_STEPS * LOCKED_DEPTH + WALK_UPDATES + 2,
          $sformatf("frozen detector: lock held %0d cycles", waited));
    check(state_now() == START, $sformatf("frozen detector: state %0d after the loss, not START", state_now()));
    expect_reg(ADDR_EVENTS, events_before + 8'd2, "EVENTS after one hop and the loss");
    late_frozen = 1'b0;
  endtask

  int         taken;
  int         steps;
  int         first_code;
  int         low, high;
  logic       lock_dropped;
  logic [7:0] data;
  int         pi_last;
  logic       pi_path_ok;
  int         updates;
  int         reversals;
  int         fourth_update;
  int         lock_update;
  logic       locked_seen;

  initial begin
    failures = 0;
    pi_faults = 0;
    clk_run = 1'b1;
    rst_n = 1'b0;
    clock_ok = 1'b1;
    cmp_forced = 1'b0;
    cmp_value = 1'b0;
    trim_target = 70;
    cfg_we = 1'b0;
    cfg_addr = '0;
    cfg_wdata = '0;
    pattern_bad = 1'b0;
    late_frozen = 1'b0;
    late_held = 1'b0;
    flip_period = 0;
    flip_count = 0;
    plant_delay = 0;
    target = 20;

    cycles(3);
    check(bias_en === 1'b1 && code() == 0 && trim == 7'd64, "reset holds the bias on at fine 0, trim 64");
    @(negedge clk) rst_n = 1'b1;

    // start without preset, the plant the same in every band
    wait_state(START, 4, taken);
    check(state_now() == START, "sequence enters START after reset");
    check(code() == 0 && {mode, coarse} == START_BAND && trim == 7'd64 && bias_en,
          "START drives band 0, fine 0, trim 64 with the bias on");
    wait_state(TRIM, 40, taken);
    check(taken == START_CYCLES, $sformatf("START lasts %0d cycles", taken));
    check({mode, coarse} == 0, "trim search at band 0");
    wait_state(BAND_SEARCH, TRIM_BITS * TRIM_CYCLES_PER_BIT + 8, taken);
    check(taken == TRIM_BITS * TRIM_CYCLES_PER_BIT && trim == 7'(trim_target),
          $sformatf("trim search gives %0d in %0d cycles", trim, taken));
    wait_state(LOCKED, 120, taken);
    check(lock && code() >= 20 && code() <= 21 && {mode, coarse} == 0,
          "locks in band 0 on code 20");
    expect_reg(ADDR_CTRL, 8'h01, "CTRL after reset");

    // preset and readback while disabled
    write_reg(ADDR_CTRL, 8'h00);
    write_reg(ADDR_BAND, 8'd5);
    write_reg(ADDR_FINE, 8'd43);
    write_reg(ADDR_TRIM, 8'd70);
    write_reg(ADDR_OVERLAP, 8'd9);
    cycles(2);
    expect_reg(ADDR_CTRL, 8'h00, "CTRL");
    expect_reg(ADDR_BAND, 8'd5, "BAND");
    expect_reg(ADDR_FINE, 8'd43, "FINE");
    expect_reg(ADDR_TRIM, 8'd70, "TRIM");
    expect_reg(ADDR_PI, 8'd0, "PI");
    expect_reg(ADDR_OVERLAP, 8'd9, "OVERLAP");
    check(state_now() == IDLE && !lock && !bias_en, "disabled: IDLE, no lock, bias off");
    check(code() == 43 && {mode, coarse} == 5 && trim == 7'd70, "disabled outputs show the preset registers");

    // acquisition from 13 codes above the target
    target = 30;
    write_reg(ADDR_CTRL, 8'h03);
    wait_state(ACQUIRE, 4, taken);
    check(state_now() == ACQUIRE && code() == 43, "preset starts acquisition at fine 43");
    taken = 0;
    while (code() != target && taken < 40) begin
      cycles(1);
      taken++;
    end
    check(taken == 13, $sformatf("acquisition reaches the target in %0d cycles", taken));
    low = code();
    high = code();
    steps = 0;
    while (state_now() != LOCKED && steps < 40) begin
      cycles(1);
      steps++;
      if (code() < low) low = code();
      if (code() > high) high = code();
    end
    check(lock && state_now() == LOCKED, "lock after acquisition and detection");
    check(steps <= 1 + LOCK_WINDOW + 1, $sformatf("lock detection took %0d cycles", steps));
    check(low >= 30 && high <= 31, $sformatf("code stays at 30 to 31 while detecting (%0d to %0d)", low, high));
    check({mode, coarse} == 5 && trim == 7'd70, "preset band and trim drive the line");
    expect_reg(ADDR_STATUS, {4'(LOCKED), 4'b0001}, "STATUS when locked");
    expect_reg(ADDR_FINE, 8'(code()), "FINE reads the live code");

    // locked gear holds the code for a full accumulator
    first_code = code();
    steps = 0;
    repeat (4000) begin
      cycles(1);
      if (code() != first_code) steps++;
    end
    check(steps == 0 && lock && state_now() == LOCKED, "locked gear keeps the code for 4000 cycles");

    // drift of 10 codes: a run of one decision over STEADY_STEPS accumulators
    // returns to acquisition with lock held
    target = 40;
    lock_dropped = 1'b0;
    taken = 0;
    first_code = code();
    while (state_now() == LOCKED && taken < (STEADY_STEPS + 2) * LOCKED_DEPTH) begin
      cycles(1);
      taken++;
      if (!lock) lock_dropped = 1'b1;
    end
    check(state_now() == ACQUIRE, "a run of one decision returns to acquisition");
    // the accumulator may start anywhere within one depth of the first step
    check(code() - first_code >= STEADY_STEPS - 1 && code() - first_code <= STEADY_STEPS,
          $sformatf("%0d slow steps before acquisition", code() - first_code));
    check(taken >= STEADY_STEPS * LOCKED_DEPTH - 2 && taken <= STEADY_STEPS * LOCKED_DEPTH + 2,
          $sformatf("slow steps took %0d cycles", taken));
    wait_state(LOCKED, 40, taken);
    check(state_now() == LOCKED && code() >= 40 && code() <= 41, "back in the locked gear at the new target");
    check(!lock_dropped && lock, "lock held through the drift");
    expect_reg(ADDR_STATUS, {4'(LOCKED), 4'b0001}, "STATUS after the drift");

    // drift of 10 codes with one decision in 1000 reversed: 8 slow steps, then
    // acquisition keeps lock
    flip_period = 1000;
    target = 50;
    lock_dropped = 1'b0;
    taken = 0;
    first_code = code();
    while (state_now() == LOCKED && taken < (RELOCK_STEPS + 2) * LOCKED_DEPTH) begin
      cycles(1);
      taken++;
      if (!lock) lock_dropped = 1'b1;
    end
    check(state_now() == ACQUIRE, "8 slow steps return to acquisition");
    check(code() - first_code == RELOCK_STEPS, $sformatf("%0d slow steps before acquisition", code() - first_code));
    // each reversed decision costs two cycles
    check(taken >= (RELOCK_STEPS - 1) * LOCKED_DEPTH && taken <= (RELOCK_STEPS + 1) * LOCKED_DEPTH + 100,
          $sformatf("slow steps took %0d cycles", taken));
    wait_state(LOCKED, 40, taken);
    flip_period = 0;
    check(state_now() == LOCKED && code() >= 50 && code() <= 51, "back in the locked gear after 8 steps");
    check(!lock_dropped && lock, "lock held through the drift with reversals");

    // one invalid pattern is tolerated, two are a loss of lock
    @(negedge clk) pattern_bad = 1'b1;
    @(negedge clk) pattern_bad = 1'b0;
    cycles(2);
    check(lock, "one invalid pattern keeps lock");
    @(negedge clk) pattern_bad = 1'b1;
    @(negedge clk);
    @(negedge clk) pattern_bad = 1'b0;
    check(!lock, "two invalid patterns clear lock");
    check(status[1], "loss_of_lock set");
    expect_reg(ADDR_EVENTS, 8'd1, "EVENTS after a loss of lock");
    expect_reg(ADDR_CTRL, 8'h01, "CTRL.preset cleared by the loss of lock");
    wait_state(LOCKED, 400, taken);
    check(lock && {mode, coarse} == 0, "relocks from a new search after the loss of lock");

    // restart clears the sticky flag
    write_reg(ADDR_CTRL, 8'h13);
    cycles(1);
    check(!status[1], "restart clears loss_of_lock");
    expect_reg(ADDR_CTRL, 8'h03, "CTRL after restart");
    expect_reg(ADDR_EVENTS, 8'd1, "EVENTS after restart");
    wait_state(LOCKED, 60, taken);
    check(lock, "relocks after restart");

    // hold freezes the code
    write_reg(ADDR_CTRL, 8'h0b);
    first_code = code();
    target = 10;
    cycles(100);
    check(code() == first_code, "hold freezes the fine code");
    target = 40;
    write_reg(ADDR_CTRL, 8'h03);

    // missing clock while locked
    write_reg(ADDR_CTRL, 8'h13);
    wait_state(LOCKED, 60, taken);
    write_reg(ADDR_PI, 8'd17);
    cycles(40);
    check(lock, "locked before the clock stops");
    @(negedge clk) clk_run = 1'b0;
    #100 clock_ok = 1'b0;
    #1 check(!lock, "clock_ok low clears lock at once");
    #500 clk_run = 1'b1;
    cycles(2);
    clock_ok = 1'b1;
    cycles(4);
    check(status[1], "clock stop while locked sets loss_of_lock");
    expect_reg(ADDR_EVENTS, 8'd2, "EVENTS after the clock stop");
    expect_reg(ADDR_CTRL, 8'h01, "CTRL kept through the clock stop, preset cleared");
    check(state_now() == START || state_now() == TRIM, "search restarted after the clock stop");
    wait_state(LOCKED, 400, taken);
    check(lock, "relocks after the clock stop");
    write_reg(ADDR_CTRL, 8'h02);
    expect_reg(ADDR_BAND, 8'd5, "BAND kept through the clock stop");
    expect_reg(ADDR_FINE, 8'd43, "FINE kept through the clock stop");
    expect_reg(ADDR_TRIM, 8'd70, "TRIM kept through the clock stop");
    expect_reg(ADDR_PI, 8'd17, "PI kept through the clock stop");
    expect_reg(ADDR_OVERLAP, 8'd9, "OVERLAP kept through the clock stop");
    check(pi_matches(17), "interpolator at code 17");

    // interpolator moves the short way round
    write_reg(ADDR_PI, 8'd21);
    cycles(20);
    check(pi_matches(21), "interpolator at code 21");
    write_reg(ADDR_PI, 8'd58);
    pi_last = 21;
    pi_path_ok = 1'b1;
    repeat (50) begin
      cycles(1);
      if (dut.pi_ctrl.code != pi_last) begin
        if (dut.pi_ctrl.code != (pi_last + 63) % 64) pi_path_ok = 1'b0;
        pi_last = dut.pi_ctrl.code;
      end
    end
    check(pi_matches(58), "interpolator at code 58");
    check(pi_path_ok, "interpolator stepped down through 0 to 58");
    check(pi_faults == 0, $sformatf("%0d interpolator select or weight faults", pi_faults));

    // duty tracking, one trim step every 64 cycles
    write_reg(ADDR_CTRL, 8'h03);
    wait_state(LOCKED, 60, taken);
    cmp_forced = 1'b1;
    cmp_value = 1'b1;
    write_reg(ADDR_CTRL, 8'h07);
    cycles(3 * TRACK_CYCLES + 8);
    check(trim == 7'd67, $sformatf("trim falls by 3 in 200 cycles with the duty high (%0d)", trim));
    cmp_value = 1'b0;
    cycles(TRACK_CYCLES);
    check(trim == 7'd68, $sformatf("trim rises with the duty low (%0d)", trim));

    // lock window, a reversal every update
    target = 40;
    enable_from_preset(0);
    follow_window(0, updates, reversals, fourth_update, lock_update);
    check(fourth_update == LOCK_REVERSALS && lock_update == fourth_update,
          $sformatf("lock rises on window update %0d, the fourth reversal is on update %0d",
                    lock_update, fourth_update));
    check(updates == LOCK_REVERSALS && state_now() == LOCKED,
          $sformatf("LOCKED after window update %0d (state %0d)", updates, state_now()));

    // invalid pattern inside the window
    enable_from_preset(0);
    follow_window(2, updates, reversals, fourth_update, lock_update);
    check(updates == 2 && state_now() == ACQUIRE && !lock,
          $sformatf("invalid pattern on update 2 ends the window at update %0d (state %0d, lock %0b)",
                    updates, state_now(), lock));
    follow_window(0, updates, reversals, fourth_update, lock_update);
    check(lock_update == LOCK_REVERSALS && state_now() == LOCKED,
          $sformatf("next window locks on update %0d", lock_update));

    // invalid pattern on the fourth reversal
    enable_from_preset(0);
    follow_window(LOCK_REVERSALS, updates, reversals, fourth_update, lock_update);
    check(fourth_update == LOCK_REVERSALS && lock_update == 0 && !lock,
          $sformatf("no lock with an invalid pattern on the fourth reversal (lock update %0d)",
                    lock_update));
    check(updates == LOCK_REVERSALS && state_now() == ACQUIRE,
          $sformatf("window failed at update %0d (state %0d)", updates, state_now()));

    // late one cycle behind, a reversal every third update
    enable_from_preset(1);
    follow_window(0, updates, reversals, fourth_update, lock_update);
    check(fourth_update == 12 && lock_update == fourth_update,
          $sformatf("delayed plant: lock on update %0d, fourth reversal on update %0d",
                    lock_update, fourth_update));
    check(updates == 12 && reversals == LOCK_REVERSALS && state_now() == LOCKED,
          $sformatf("delayed plant: LOCKED after update %0d with %0d reversals (state %0d)",
                    updates, reversals, state_now()));

    // late two cycles behind, 3 reversals in a window
    enable_from_preset(2);
    follow_window(0, updates, reversals, fourth_update, lock_update);
    check(updates == LOCK_WINDOW && reversals == 3 && state_now() == ACQUIRE && lock_update == 0,
          $sformatf("3 reversals: window of %0d updates with %0d reversals ends in state %0d, lock update %0d",
                    updates, reversals, state_now(), lock_update));
    locked_seen = 1'b0;
    repeat (4 * LOCK_WINDOW) begin
      cycles(1);
      if (lock || state_now() == LOCKED) locked_seen = 1'b1;
    end
    check(!locked_seen, "3 reversals a window never lock");

    // range ends while locked, then the search that follows ends in cal_fail
    range_end(0, -1);
    range_end(15, 64);

    // frozen detector while locked
    frozen_walk(5);

    $display("loop_failures = %0d", failures);
    $finish;
  end

endmodule
