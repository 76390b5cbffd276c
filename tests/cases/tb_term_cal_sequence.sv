// Unit testbench: termination search fed one given decision per strobe, printing every code it tries.
`timescale 1ns / 1ps
module tb_term_cal_sequence;

  logic clk = 1'b0, rst_n = 1'b0, tick = 1'b0, start = 1'b0;
  logic cal_clk, busy, done, top, bottom;
  logic [4:0] term;
  logic [17:0] decisions;
  int strobes = 0;

  // strobe k answers with bit k of +decisions
  logic cal_out;
  always @(posedge cal_clk) begin
    $display("strobe_%0d = %0d", strobes, term);
    cal_out <= decisions[strobes];
    strobes++;
  end

  term_cal dut (.clk, .rst_n, .tick, .start, .cal_out, .cal_clk, .term, .busy, .done,
                .pinned_top(top), .pinned_bottom(bottom));

  always #2.5 clk = !clk;
  always @(posedge clk) tick <= rst_n ? !tick : 1'b0;

  initial begin
    if (!$value$plusargs("decisions=%b", decisions)) $fatal(1, "no +decisions");
    cal_out = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    fork
      begin wait (done); end
      begin #10000; $display("timeout"); $finish; end
    join_any
    @(negedge clk);
    $display("term = %0d", term);
    $display("pinned_top = %0d", top);
    $display("pinned_bottom = %0d", bottom);
    $display("strobes = %0d", strobes);
    $finish;
  end

endmodule
