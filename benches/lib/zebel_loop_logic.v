module zebel_loop_logic #(
  parameter int BAND = 0,
  parameter int FINE = 0,
  parameter int ENABLE_CYCLE = 0
) (
  input  logic [13:0] din,
  output logic [27:0] dout3,
  output logic [27:0] dout2,
  output logic [27:0] dout1,
  output logic [27:0] dout0
);

  logic [11:0] cfg;
  logic        booted;
  logic        on_clk_ctl;
  logic        clk;
  logic        clocked;
  logic [27:0] word3;
  logic [27:0] word2;
  logic [27:0] word1;
  logic [27:0] word0;

  // Outputs that reset high (73 trim6, 74 bias enable, 79 to 86 bank a of the
  // interpolator), carried inverted. The bridges in benches/lib/cosim.tcl list
  // the same outputs by name and must change with this mask, or the operating
  // point sees those outputs inverted without any error.
  localparam logic [111:0] RESET_HIGH = (112'd1 << 73) | (112'd1 << 74)
      | (112'hff << 79);

  // d_cosim gives zeros at the operating point, and the model's registers stay
  // zero until the first clock edge applies the reset. The outputs are held at
  // zero until then and the outputs that reset high are inverted, so that zero
  // is the reset state: the operating point then has the bias on and the line
  // in band 0, rather than the bias off and starting up over about 60 ns.
  assign {dout3, dout2, dout1, dout0} = clocked ? {word3, word2, word1, word0} ^ RESET_HIGH : '0;

  // The reset synchroniser and the preset writes run on din[13], a burst of
  // five fast pulses from the bench, so that the preset loads about 20 ns
  // after reset rather than six logic cycles later. The logic moves to clk_ctl
  // on a falling edge of clk_ctl, where both clocks are low, and the preset
  // loads on the next rising edge. With ENABLE_CYCLE set, clk_ctl clocks the
  // logic from reset.
  always_ff @(negedge din[0] or negedge din[1]) begin
    if (!din[1])
      on_clk_ctl <= ENABLE_CYCLE != 0;
    else if (booted)
      on_clk_ctl <= 1'b1;
  end

  assign clk = on_clk_ctl ? din[0] : din[13];

  zebel_preset_writer #(
    .BAND         (BAND),
    .FINE         (FINE),
    .ENABLE_CYCLE (ENABLE_CYCLE)
  ) writer (
    .clk     (clk),
    .rst_n   (din[1]),
    .cfg     (cfg),
    .booted  (booted),
    .clocked (clocked)
  );

  zebel_cosim logic_wrapper (
    .din   ({din[12], cfg[7:0], cfg[10:8], cfg[11], din[11:1], clk}),
    .dout3 (word3),
    .dout2 (word2),
    .dout1 (word1),
    .dout0 (word0)
  );

endmodule

// FINE and BAND written, then CTRL set to enable, preset, hold and restart, so
// the line takes the preset codes while the integrator waits; hold is cleared
// two cycles later. Each write is launched on a falling edge of the clock, and
// the first waits for the two edges of the logic's reset synchroniser. The
// writes up to the CTRL write come on the boot pulses, and booted is raised
// with the CTRL write in. CTRL.enable stays set throughout, because clearing it
// turns the bias off.
// With ENABLE_CYCLE set, CTRL is cleared instead and set back to enable alone
// five cycles later, and nothing is preset.
module zebel_preset_writer #(
  parameter int BAND = 0,
  parameter int FINE = 0,
  parameter int ENABLE_CYCLE = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic [11:0] cfg,
  output logic        booted,
  output logic        clocked
);

  logic [3:0] count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else if (count != 4'd15)
      count <= count + 4'd1;
  end

  assign booted = count >= 4'd5;
  assign clocked = count != 4'd0;

  // cfg = {we, addr, wdata}
  always_ff @(negedge clk) begin
    if (ENABLE_CYCLE != 0)
      case (count)
        4'd2:    cfg <= {1'b1, 3'd0, 8'h00};
        4'd7:    cfg <= {1'b1, 3'd0, 8'h01};
        default: cfg <= '0;
      endcase
    else
      case (count)
        4'd2:    cfg <= {1'b1, 3'd3, 8'(FINE)};
        4'd3:    cfg <= {1'b1, 3'd2, 8'(BAND)};
        4'd4:    cfg <= {1'b1, 3'd0, 8'h1b};
        4'd6:    cfg <= {1'b1, 3'd0, 8'h03};
        default: cfg <= '0;
      endcase
  end

endmodule
