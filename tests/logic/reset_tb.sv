`timescale 1ns / 1ps

module reset_tb;

  logic [24:0]  din;
  logic [27:0]  dout3, dout2, dout1, dout0;
  logic [111:0] dout;
  logic [111:0] unknown;
  logic         clk;

  assign dout = {dout3, dout2, dout1, dout0};

  zebel_cosim dut (
    .din   (din),
    .dout3 (dout3),
    .dout2 (dout2),
    .dout1 (dout1),
    .dout0 (dout0)
  );

  // inputs other than the clock and resets held at 0, clock_ok and line_ok high
  always_comb begin
    din     = '0;
    din[0]  = clk;
    din[11] = 1'b1;
    din[24] = 1'b1;
  end

  task automatic sample;
    for (int i = 0; i < 112; i++)
      if (dout[i] !== 1'b0 && dout[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  initial begin
    unknown = '0;
    clk = 1'b0;
    force din[1] = 1'b1;
    #1 force din[1] = 1'b0;

    // asserted, before any clock edge
    #1 sample();

    repeat (4) begin
      #8 clk = 1'b1;
      #8 clk = 1'b0;
    end
    sample();
    for (int i = 0; i < 112; i++)
      if (dout[i] === 1'b1)
        $display("reset_high_bit %0d", i);

    release din[1];
    force din[1] = 1'b1;
    repeat (4) begin
      #8 clk = 1'b1;
      #8 clk = 1'b0;
    end
    sample();

    for (int i = 0; i < 112; i++)
      if (unknown[i])
        $display("unknown output bit %0d", i);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
