module zebel_pi_ctrl
  import zebel_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic [PI_BITS-1:0] target,
  output logic [1:0]         even_sel,
  output logic [1:0]         odd_sel,
  output logic [8:1]         weight_a,
  output logic [8:1]         weight_b
);

  logic [PI_BITS-1:0] code;
  logic [PI_BITS-1:0] code_next;
  logic [PI_BITS-1:0] distance;
  logic [1:0]         even_want;
  logic [1:0]         odd_want;
  logic [3:0]         units_a;
  logic [3:0]         units_b;
  logic [8:1]         weight_a_want;
  logic [8:1]         weight_b_want;
  logic [1:0]         even_now;
  logic [1:0]         odd_now;
  logic [8:1]         weight_a_now;
  logic [8:1]         weight_b_now;
  logic               settled;

  function automatic logic [8:1] units(input logic [3:0] count);
    for (int i = 1; i <= 8; i++)
      units[i] = i <= int'(count);
  endfunction

  function automatic logic [1:0] even_of(input logic [PI_BITS-1:0] c);
    return c[5:4] + {1'b0, c[3]};
  endfunction

  function automatic logic [3:0] units_of_a(input logic [PI_BITS-1:0] c);
    return c[3] ? {1'b0, c[2:0]} : 4'd8 - {1'b0, c[2:0]};
  endfunction

  // outputs settled on the current code
  assign even_now     = even_of(code);
  assign odd_now      = code[5:4];
  assign weight_a_now = units(units_of_a(code));
  assign weight_b_now = units(4'd8 - units_of_a(code));
  assign settled = even_sel == even_now && odd_sel == odd_now
                   && weight_a == weight_a_now && weight_b == weight_b_now;

  // one step along the shorter way round
  assign distance = target - code;
  always_comb begin
    code_next = code;
    if (settled && distance != '0)
      code_next = distance <= PI_BITS'(32) ? code + 1'b1 : code - 1'b1;
  end

  assign even_want = even_of(code_next);
  assign odd_want  = code_next[5:4];
  assign units_a   = units_of_a(code_next);
  assign units_b   = 4'd8 - units_a;
  assign weight_a_want = units(units_a);
  assign weight_b_want = units(units_b);

  // A select moves only while its bank's weight is zero, and a bank's weight
  // rises only once its select is right, so no unit ever sees a mux switch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code     <= '0;
      even_sel <= '0;
      odd_sel  <= '0;
      weight_a <= '1;
      weight_b <= '0;
    end else begin
      code <= code_next;
      if (weight_a == '0)
        even_sel <= even_want;
      if (weight_b == '0)
        odd_sel <= odd_want;
      if ((units_a == '0 || even_sel == even_want) && (units_b == '0 || odd_sel == odd_want)) begin
        weight_a <= weight_a_want;
        weight_b <= weight_b_want;
      end
    end
  end

endmodule
