`timescale 1ns / 1ps

module writer_tb;

  logic [13:0]  din;
  logic [27:0]  dout3, dout2, dout1, dout0;
  logic [111:0] dout;
  logic         clk;
  logic         rst_n;
  logic         boot;
  logic         line;
  int           code;
  int           band;
  int           state;
  int           failures;
  int           load_cycle;
  int           cycle;
  int           held;
  logic         early_acquire;
  logic         left_start;

  assign dout = {dout3, dout2, dout1, dout0} ^ dut.RESET_HIGH;
  assign code = $countones(dout[62:0]);
  assign band = {dout[63], dout[66:64]};
  assign state = dout[103:100];

  // the loop bench's logic library, preset to band 9, fine 42
  zebel_loop_logic #(
    .BAND (9),
    .FINE (42)
  ) dut (
    .din   (din),
    .dout3 (dout3),
    .dout2 (dout2),
    .dout1 (dout1),
    .dout0 (dout0)
  );

  // plant: late above code 40, valid pattern, clock and line present
  always_comb begin
    din     = '0;
    din[0]  = clk;
    din[1]  = rst_n;
    din[2]  = code > 40;
    din[9:3] = 7'b1110000;
    din[11] = 1'b1;
    din[12] = line;
    din[13] = boot;
  end

  task automatic check(input logic ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  initial begin
    failures = 0;
    load_cycle = 0;
    held = 0;
    early_acquire = 1'b0;
    left_start = 1'b0;
    clk = 1'b0;
    boot = 1'b0;
    line = 1'b1;
    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #2.5 rst_n = 1'b1;
    repeat (5) begin
      #0.5 boot = 1'b1;
      #0.5 boot = 1'b0;
    end
    for (cycle = 1; cycle <= 80; cycle++) begin
      #5 clk = 1'b1;
      #3;
      if (load_cycle == 0 && state == 2) begin
        load_cycle = cycle;
        check(band == 9 && code == 42, $sformatf("preset load drives band %0d, fine %0d", band, code));
      end else if (load_cycle == 0) begin
        if (state[1]) early_acquire = 1'b1;
        if (band != 0) left_start = 1'b1;
      end else if (cycle <= load_cycle + 2 && code == 42) begin
        held++;
      end
      #8 clk = 1'b0;
    end
    check(load_cycle == 2, $sformatf("preset loaded on cycle %0d, not on the first rise after the first fall", load_cycle));
    check(!early_acquire, "state bit 1 rose before the preset load");
    check(!left_start, "the start left band 0 before the preset load");
    check(held == 1, $sformatf("hold kept fine 42 for %0d cycle after the load", held));
    check(dout[95] && state == 4 && code >= 40 && code <= 41,
          $sformatf("lock %0b in state %0d at fine %0d", dout[95], state, code));

    // line_ok low: lock falls on the second edge and the search restarts on the third
    line = 1'b0;
    for (cycle = 1; cycle <= 3; cycle++) begin
      #5 clk = 1'b1;
      #3;
      if (cycle == 1)
        check(dout[95], "lock fell on the first edge after line_ok fell");
      else if (cycle == 2)
        check(!dout[95], "lock still set on the second edge after line_ok fell");
      else
        check(state == 1 && dout[97], $sformatf("state %0d, loss_of_lock %0b after the dead line", state, dout[97]));
      #8 clk = 1'b0;
    end
    $display("writer_failures = %0d", failures);
    $finish;
  end

endmodule
