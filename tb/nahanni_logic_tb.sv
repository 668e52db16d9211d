// Self-checking testbench of nahanni_logic against a reference model.
`timescale 1ps/1ps

`ifndef OUTPUT_DELAY_PS
`define OUTPUT_DELAY_PS 0
`endif

module nahanni_logic_tb;

  localparam time Period = 4963;

  // The gate-level run gives every flop a clock-to-output delay, so it reads
  // the outputs that much later after each clock or reset edge.
  localparam time OutputDelay = `OUTPUT_DELAY_PS;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [7:0]  code = 8'd0;
  logic [14:0] therm;
  logic [3:0]  bin;

  int seed = 20261220;
  int failures = 0;
  int reset_unknowns = 0;
  int checks = 0;

  nahanni_logic dut (.clk, .rst_n, .code, .therm, .bin);

  always #(Period / 2) clk = ~clk;

  // reference model
  function automatic logic [18:0] expected(input logic [7:0] value);
    logic [14:0] ones = '0;
    for (int i = 0; i < 15; i++) ones[i] = (value[7:4] > i);
    return {value[3:0], ones};
  endfunction

  // code taken by the input register at the last edge
  logic [7:0] previous;

  task automatic check_reset(input string when);
    if ($isunknown(therm) || $isunknown(bin)) begin
      reset_unknowns++;
      $display("unknown output %s: therm=%b bin=%b", when, therm, bin);
    end else if ({bin, therm} !== expected(8'd128)) begin
      failures++;
      $display("reset state %s: therm=%b bin=%b", when, therm, bin);
    end
  endtask

  // called at a falling edge; returns at the next one
  task automatic apply(input logic [7:0] value);
    code = value;
    @(posedge clk);
    #(1 + OutputDelay);
    checks++;
    if ({bin, therm} !== expected(previous)) begin
      failures++;
      $display("code %0d: therm=%b bin=%b, expected %b", previous, therm, bin, expected(previous));
    end
    previous = value;
    @(negedge clk);
  endtask

  initial begin
    // reset asserted before the first clock edge, then held over clock edges
    #1 rst_n = 1'b0;
    #(100 + OutputDelay);
    check_reset("before the first clock edge");
    repeat (3) @(posedge clk);
    #(1 + OutputDelay);
    check_reset("with reset held");

    @(negedge clk);
    rst_n = 1'b1;
    previous = 8'd128;

    // every code, then a seeded random sequence
    for (int value = 0; value < 256; value++) apply(value[7:0]);
    repeat (2000) apply(8'($urandom(seed)));

    // reset in the middle of a run
    rst_n = 1'b0;
    #(10 + OutputDelay);
    check_reset("after a reset in the run");
    @(negedge clk);
    rst_n = 1'b1;
    previous = 8'd128;
    repeat (50) apply(8'($urandom(seed)));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
