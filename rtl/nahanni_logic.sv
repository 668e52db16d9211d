// Data path of the cell array: the code is registered on CLK, split into a
// thermometer code for the fifteen unary cells and the four binary bits, and
// registered again, so every cell input changes right after the CLK edge.
// Reset loads mid-scale (code 128), which puts eight unary cells on each side.
`timescale 1ps/1ps

module nahanni_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  output logic [14:0] therm,
  output logic [3:0]  bin
);

  localparam logic [7:0] ResetCode = 8'd128;

  logic [7:0]  code_q;
  logic [3:0]  upper;
  logic [14:0] therm_d;

  // input register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code_q <= ResetCode;
    else        code_q <= code;
  end

  // thermometer decoder
  assign upper = code_q[7:4];

  always_comb begin
    for (int i = 0; i < 15; i++) begin
      therm_d[i] = (upper > 4'(i));
    end
  end

  // output register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      therm <= 15'h00ff;
      bin   <= 4'h0;
    end else begin
      therm <= therm_d;
      bin   <= code_q[3:0];
    end
  end

endmodule
