module zebel_cosim (
  input  logic [24:0] din,
  output logic [27:0] dout3,
  output logic [27:0] dout2,
  output logic [27:0] dout1,
  output logic [27:0] dout0
);

  // The d_cosim shim reads each port through a 32-bit mask, and the compiled
  // model lists ports grouped by C type. The output vector is therefore carried
  // as four words of one type, which keep their declared order, high word first.
  logic [111:0] dout;

  assign {dout3, dout2, dout1, dout0} = dout;

  zebel_logic logic_top (
    .clk_ctl   (din[0]),
    .rst_n     (din[1]),
    .late      (din[2]),
    .pat       (din[9:3]),
    .cmp_high  (din[10]),
    .clock_ok  (din[11]),
    .line_ok   (din[24]),
    .cfg_we    (din[12]),
    .cfg_addr  (din[15:13]),
    .cfg_wdata (din[23:16]),
    .th        (dout[62:0]),
    .mode      (dout[63]),
    .coarse    (dout[66:64]),
    .trim      (dout[73:67]),
    .bias_en   (dout[74]),
    .es        (dout[76:75]),
    .os        (dout[78:77]),
    .wa        (dout[86:79]),
    .wb        (dout[94:87]),
    .lock      (dout[95]),
    .status    (dout[103:96]),
    .cfg_rdata (dout[111:104])
  );

endmodule
