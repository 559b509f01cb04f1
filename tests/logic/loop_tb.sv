`timescale 1ns / 1ps

module loop_tb;
  import zebel_pkg::*;

  // The monitor on ph8 falls 185 ns after its last edge, 13 cycles at 70 MHz,
  // and lock must fall within 16 cycles of that edge.
  localparam int MONITOR_CYCLES = 13;
  localparam int LOCK_BOUND = 16;

  logic        clk;
  logic        clk_run;
  logic        rst_n;
  logic        late;
  logic [7:1]  pat;
  logic        cmp_high;
  logic        clock_ok;
  logic        line_ok;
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
  int          first_late_band;
  int          early_trim;

  zebel_logic dut (
    .clk_ctl   (clk),
    .rst_n     (rst_n),
    .late      (late),
    .pat       (pat),
    .cmp_high  (cmp_high),
    .clock_ok  (clock_ok),
    .line_ok   (line_ok),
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

  // Bands below first_late_band read early at every code, and so does that
  // band while the trim is at or below early_trim, as when the trim shortens it.
  logic band_reaches;

  assign band_reaches = int'({mode, coarse}) > first_late_band
                        || (int'({mode, coarse}) == first_late_band && int'(trim) > early_trim);
  assign late = late_frozen ? late_held
                : (((plant_delay == 2 ? code_before_last
                     : plant_delay == 1 ? code_last : $countones(th)) > target) && band_reaches)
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

  // the trim of each trial of a successive approximation, read at the start of
  // its cycles, and the cycles spent in the state
  task automatic trace_trials(input logic [3:0] during, input int limit, output int taken,
                              output string trials);
    string list;
    taken = 0;
    list = "";
    while (state_now() == during && taken < limit) begin
      if (taken == 0)
        list = $sformatf("%0d", trim);
      else if (taken % TRIM_CYCLES_PER_BIT == 0)
        list = $sformatf("%s %0d", list, trim);
      @(posedge clk);
      #1 taken++;
    end
    trials = list;
  endtask

  // a search from band 0 without preset, with the plant's trim target and
  // the sticky flags cleared
  task automatic search_from_start(input int goal);
    int waited;
    write_reg(ADDR_CTRL, 8'h10);
    cmp_forced = 1'b0;
    trim_target = goal;
    plant_delay = 0;
    target = 20;
    cycles(4);
    write_reg(ADDR_CTRL, 8'h01);
    wait_state(START, 4, waited);
  endtask

  // The lock-band search centred on the start result S: its trials, and
  // dcc_fail when it ends at the window's edge or at code 0 or 127. A forced
  // comparator acts in the lock band only.
  task automatic window_case(input int goal, input int forced, input string start_expected,
                             input string lock_expected, input int final_trim, input logic at_edge);
    int    waited;
    string trials;
    search_from_start(goal);
    wait_state(TRIM, START_CYCLES + 2, waited);
    trace_trials(TRIM, 4 * TRIM_CYCLES_PER_BIT, waited, trials);
    check(trials == start_expected, $sformatf("trim goal %0d: start trials %s, expected %s",
                                              goal, trials, start_expected));
    wait_state(LOCK_TRIM, 20, waited);
    if (forced >= 0) begin
      cmp_forced = 1'b1;
      cmp_value = forced[0];
    end
    trace_trials(LOCK_TRIM, 7 * TRIM_CYCLES_PER_BIT, waited, trials);
    cmp_forced = 1'b0;
    check(waited == LOCK_TRIM_BITS * TRIM_CYCLES_PER_BIT,
          $sformatf("trim goal %0d: lock-band search took %0d cycles", goal, waited));
    check(trials == lock_expected, $sformatf("trim goal %0d, comparator %0d: lock-band trials %s, expected %s",
                                             goal, forced, trials, lock_expected));
    check(int'(trim) == final_trim, $sformatf("trim goal %0d: lock-band search ends at %0d, expected %0d",
                                              goal, trim, final_trim));
    if (at_edge) begin
      check(state_now() == FAIL && status[3:0] == 4'b1000 && {mode, coarse} == 0 && code() == 0,
            $sformatf("trim goal %0d: window edge gives state %0d, STATUS 0x%02h, band %0d, fine %0d",
                      goal, state_now(), status, {mode, coarse}, code()));
    end else begin
      check(state_now() == BAND_CHECK && status[3:0] == 4'b0000,
            $sformatf("trim goal %0d: state %0d, STATUS 0x%02h after the lock-band search",
                      goal, state_now(), status));
      wait_state(LOCKED, 80, waited);
      check(lock && int'(trim) == final_trim, $sformatf("trim goal %0d: lock %0b at trim %0d", goal, lock, trim));
    end
  endtask

  // A dead line in a search state ends it in FAIL with cal_fail once the
  // synchroniser's output falls, a cycle after its two stages.
  task automatic line_dies_in(input logic [3:0] during, input int after);
    int waited;
    int edges;
    wait_state(during, 400, waited);
    check(state_now() == during, $sformatf("state %0d not reached for the dead line", during));
    cycles(after);
    check(state_now() == during, $sformatf("left state %0d before the line died", during));
    @(negedge clk) line_ok = 1'b0;
    edges = 0;
    while (state_now() != FAIL && edges < 10) begin
      @(posedge clk);
      #1 edges++;
    end
    check(edges == LINE_SYNC_STAGES + 1,
          $sformatf("dead line in state %0d: FAIL after %0d edges", during, edges));
    check(status[3:0] == 4'b0100 && !lock && {mode, coarse} == 0 && code() == 0,
          $sformatf("dead line in state %0d: STATUS 0x%02h, band %0d, fine %0d",
                    during, status, {mode, coarse}, code()));
    cycles(4);
    line_ok = 1'b1;
    cycles(4);
    check(state_now() == FAIL && status[3:0] == 4'b0100, "FAIL ignores the line's return");
  endtask

  // A dead line while lock is held: lock falls on the edge where the
  // synchroniser's output falls, and the next edge restarts the search with
  // loss_of_lock set. The line stays dead, so START ends in cal_fail.
  task automatic line_dies_locked(input string where);
    logic [7:0] events_before;
    int         waited;
    read_reg(ADDR_EVENTS, events_before);
    @(negedge clk) line_ok = 1'b0;
    cycles(LINE_SYNC_STAGES - 1);
    check(lock, $sformatf("%s: lock fell before the synchroniser's output", where));
    cycles(1);
    check(!lock && !status[0], $sformatf("%s: lock %0b on the edge where the synchroniser's output falls",
                                          where, lock));
    check(state_now() != START, $sformatf("%s: restarted before lock fell", where));
    cycles(1);
    check(state_now() == START && status[1] && !status[2],
          $sformatf("%s: state %0d, STATUS 0x%02h on the edge after lock fell", where, state_now(), status));
    expect_reg(ADDR_EVENTS, events_before + 8'd1, $sformatf("%s: EVENTS after the dead line", where));
    expect_reg(ADDR_CTRL, 8'h01, $sformatf("%s: CTRL.preset cleared by the dead line", where));
    wait_state(FAIL, START_CYCLES + 4, waited);
    check(state_now() == FAIL && status[2:1] == 2'b11 && !lock,
          $sformatf("%s: the search after the loss ends in state %0d, STATUS 0x%02h", where, state_now(), status));
    line_ok = 1'b1;
  endtask

  // lock from a preset at fine 20 in band 5
  task automatic lock_from_preset();
    int waited;
    write_reg(ADDR_CTRL, 8'h02);
    write_reg(ADDR_BAND, 8'd5);
    write_reg(ADDR_FINE, 8'd20);
    plant_delay = 0;
    cmp_forced = 1'b0;
    target = 20;
    cycles(4);
    write_reg(ADDR_CTRL, 8'h13);
    wait_state(LOCKED, 60, waited);
    check(lock && state_now() == LOCKED, "locked from the preset");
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
  string      trials;
  int         start_cycle;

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
    first_late_band = 0;
    early_trim = -1;
    line_ok = 1'b1;

    cycles(3);
    check(bias_en === 1'b1 && code() == 0 && trim == 7'd64, "reset holds the bias on at fine 0, trim 64");
    check(dut.line_live === 1'b0 && !lock, "reset reads the line as dead");
    check(MONITOR_CYCLES + LINE_SYNC_STAGES <= LOCK_BOUND,
          $sformatf("%0d synchroniser stages put lock past %0d cycles", LINE_SYNC_STAGES, LOCK_BOUND));
    @(negedge clk) rst_n = 1'b1;

    // start without preset, the plant the same in every band
    wait_state(START, 4, taken);
    check(state_now() == START, "sequence enters START after reset");
    check(code() == 0 && {mode, coarse} == START_BAND && trim == 7'd64 && bias_en,
          "START drives band 0, fine 0, trim 64 with the bias on");
    wait_state(TRIM, 40, taken);
    check(taken == START_CYCLES, $sformatf("START lasts %0d cycles", taken));
    check({mode, coarse} == 0 && code() == 0, "trim search at band 0, fine 0");
    trace_trials(TRIM, 4 * TRIM_CYCLES_PER_BIT, taken, trials);
    check(taken == START_TRIM_BITS * TRIM_CYCLES_PER_BIT && state_now() == BAND_SEARCH,
          $sformatf("start trim search took %0d cycles", taken));
    check(trials == "64 96 80", $sformatf("start trials %s, expected 64 96 80", trials));
    check(trim == 7'd72 && code() == FINE_MAX && {mode, coarse} == 0,
          $sformatf("band search starts at trim %0d (S = 72), band %0d, fine %0d", trim, {mode, coarse}, code()));
    wait_state(LOCK_TRIM, 16 * 8 + 4, taken);
    check(taken == BAND_SETTLE_CYCLES + BAND_DECISIONS && {mode, coarse} == 0 && code() == FINE_MAX,
          $sformatf("band 0 found in %0d cycles, lock-band search in band %0d at fine %0d",
                    taken, {mode, coarse}, code()));
    trace_trials(LOCK_TRIM, 7 * TRIM_CYCLES_PER_BIT, taken, trials);
    check(taken == LOCK_TRIM_BITS * TRIM_CYCLES_PER_BIT, $sformatf("lock-band search took %0d cycles", taken));
    check(trials == "72 56 64 68 70 71", $sformatf("lock-band trials %s, expected 72 56 64 68 70 71", trials));
    check(state_now() == BAND_CHECK && trim == 7'(trim_target) && code() == FINE_MAX && {mode, coarse} == 0,
          $sformatf("band read again in band %0d at fine %0d, trim %0d", {mode, coarse}, code(), trim));
    wait_state(FINE_SEARCH, 20, taken);
    check(taken == BAND_SETTLE_CYCLES + BAND_DECISIONS && {mode, coarse} == 0 && code() == 32,
          $sformatf("band read again in %0d cycles, fine search in band %0d from %0d", taken, {mode, coarse}, code()));
    wait_state(ACQUIRE, 40, taken);
    check(taken == FINE_BITS * FINE_CYCLES_PER_BIT, $sformatf("fine search took %0d cycles", taken));
    wait_state(LOCKED, 40, taken);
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

    // lock-band window: an edge of the offset or the code range is dcc_fail
    window_case(70, 0, "64 96 80", "72 88 96 100 102 103", 103, 1'b1);
    window_case(70, 1, "64 96 80", "72 56 48 44 42 41", 40, 1'b1);
    window_case(0, -1, "64 32 16", "8 0 0 4 2 1", 0, 1'b1);
    window_case(126, -1, "64 96 112", "120 127 127 124 126 127", 126, 1'b0);

    // the trim shortens the lock band, so the band read again is early and
    // the fine search runs in the band above
    search_from_start(70);
    first_late_band = 3;
    early_trim = 71;
    start_cycle = 0;
    while (state_now() != ACQUIRE && start_cycle < 400) begin
      cycles(1);
      start_cycle++;
      if (state_now() == BAND_CHECK) begin
        check({mode, coarse} == 3 && trim == 7'd70, $sformatf("band read again in band %0d at trim %0d",
                                                             {mode, coarse}, trim));
        wait_state(FINE_SEARCH, 20, taken);
        start_cycle += taken;
        check(taken == BAND_SETTLE_CYCLES + BAND_DECISIONS && {mode, coarse} == 4 && code() == 32,
              $sformatf("early band read again: fine search in band %0d from %0d after %0d cycles",
                        {mode, coarse}, code(), taken));
      end
    end
    check(start_cycle == START_CYCLES + (START_TRIM_BITS + LOCK_TRIM_BITS) * TRIM_CYCLES_PER_BIT
                             + 5 * (BAND_SETTLE_CYCLES + BAND_DECISIONS) + FINE_BITS * FINE_CYCLES_PER_BIT,
          $sformatf("START to ACQUIRE in %0d cycles with band 3 found and band 4 searched", start_cycle));
    wait_state(LOCKED, 40, taken);
    check(lock && {mode, coarse} == 4 && code() >= 20 && code() <= 21,
          $sformatf("locks in band %0d at fine %0d after the move up", {mode, coarse}, code()));

    // an early band read again at band 15 has no band above
    search_from_start(70);
    first_late_band = 15;
    wait_state(BAND_CHECK, 400, taken);
    check({mode, coarse} == 15, $sformatf("band %0d read again, expected 15", {mode, coarse}));
    wait_state(FAIL, 20, taken);
    check(taken == BAND_SETTLE_CYCLES + BAND_DECISIONS && status[3:0] == 4'b0100
          && {mode, coarse} == 0 && code() == 0,
          $sformatf("band 15 early again: FAIL after %0d cycles, STATUS 0x%02h", taken, status));

    // an invalid pattern in the band read again
    search_from_start(70);
    first_late_band = 2;
    early_trim = -1;
    wait_state(BAND_CHECK, 400, taken);
    cycles(BAND_SETTLE_CYCLES + 1);
    @(negedge clk) pattern_bad = 1'b1;
    @(negedge clk) pattern_bad = 1'b0;
    wait_state(FAIL, 20, taken);
    check(state_now() == FAIL && status[3:0] == 4'b0100 && {mode, coarse} == 0 && code() == 0,
          $sformatf("invalid band read again: state %0d, STATUS 0x%02h", state_now(), status));
    first_late_band = 0;

    // dead line at the end of START, and one that starts within START
    line_ok = 1'b0;
    search_from_start(70);
    wait_state(FAIL, START_CYCLES + 4, taken);
    check(taken == START_CYCLES && status[3:0] == 4'b0100 && trim == 7'd64 && {mode, coarse} == 0 && code() == 0,
          $sformatf("dead line: FAIL %0d cycles into START, STATUS 0x%02h, trim %0d", taken, status, trim));
    search_from_start(70);
    cycles(START_CYCLES - LINE_SYNC_STAGES - 2);
    line_ok = 1'b1;
    wait_state(TRIM, 8, taken);
    check(state_now() == TRIM && status[3:0] == 4'b0000, "a line live by START's last cycle goes on to TRIM");

    // dead line in each search state, cal_fail once the synchroniser's output falls
    search_from_start(70);
    line_dies_in(TRIM, 5);
    search_from_start(70);
    line_dies_in(BAND_SEARCH, 3);
    search_from_start(70);
    line_dies_in(LOCK_TRIM, 20);
    search_from_start(70);
    line_dies_in(BAND_CHECK, 1);
    search_from_start(70);
    line_dies_in(FINE_SEARCH, 6);

    // before lock from a preset start, in acquisition and in a window that
    // cannot pass with a plant two cycles late
    write_reg(ADDR_CTRL, 8'h02);
    write_reg(ADDR_BAND, 8'd5);
    write_reg(ADDR_FINE, 8'd43);
    target = 30;
    cycles(4);
    write_reg(ADDR_CTRL, 8'h13);
    line_dies_in(ACQUIRE, 2);
    write_reg(ADDR_CTRL, 8'h02);
    plant_delay = 2;
    cycles(4);
    write_reg(ADDR_CTRL, 8'h13);
    line_dies_in(LOCK_DETECT, 1);
    plant_delay = 0;

    // a preset start before the line's first edges waits for them
    write_reg(ADDR_CTRL, 8'h02);
    write_reg(ADDR_BAND, 8'd5);
    write_reg(ADDR_FINE, 8'd43);
    target = 30;
    line_ok = 1'b0;
    cycles(4);
    write_reg(ADDR_CTRL, 8'h13);
    wait_state(ACQUIRE, 8, taken);
    cycles(6);
    check(state_now() == ACQUIRE && status[3:0] == 4'b0000,
          $sformatf("preset start before the line's edges: state %0d, STATUS 0x%02h", state_now(), status));
    @(negedge clk) line_ok = 1'b1;
    cycles(LINE_SYNC_STAGES + 2);
    line_dies_in(ACQUIRE, 0);

    // dead line while locked, in the locked gear and in the fast gear with lock
    lock_from_preset();
    line_dies_locked("locked gear");
    lock_from_preset();
    target = 30;
    taken = 0;
    while (state_now() == LOCKED && taken < (STEADY_STEPS + 2) * LOCKED_DEPTH) begin
      cycles(1);
      taken++;
    end
    check(state_now() == ACQUIRE && lock, $sformatf("fast gear with lock: state %0d, lock %0b", state_now(), lock));
    line_dies_locked("fast gear with lock");

    // IDLE ignores the line
    write_reg(ADDR_CTRL, 8'h11);
    write_reg(ADDR_CTRL, 8'h00);
    line_ok = 1'b0;
    cycles(20);
    check(state_now() == IDLE && status[3:0] == 4'b0000, $sformatf("IDLE with a dead line: STATUS 0x%02h", status));
    line_ok = 1'b1;

    $display("loop_failures = %0d", failures);
    $finish;
  end

endmodule
