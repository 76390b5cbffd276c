// Unit testbench: termination search against a comparator that switches at +target, or that gives bit k of +decisions at strobe k.
`timescale 1ns / 1ps
module tb_term_cal;

  logic clk = 1'b0, rst_n = 1'b0, tick = 1'b0, start = 1'b0;
  logic cal_clk, busy, done, top, bottom;
  logic [4:0] term;
  logic [17:0] decisions;
  int target, strobes = 0;
  bit replay = 1'b0;

  // with +target, high while the code is below target, as a replica above rext/10 would be
  logic cal_out;
  always @(posedge cal_clk) begin
    if (replay) begin
      $display("strobe_%0d = %0d", strobes, term);
      cal_out <= decisions[strobes];
    end else begin
      cal_out <= (target > 31) ? 1'b1 : (target < 0) ? 1'b0 : (term < target);
    end
    strobes++;
  end

  term_cal dut (.clk, .rst_n, .tick, .start, .cal_out, .cal_clk, .term, .busy, .done,
                .pinned_top(top), .pinned_bottom(bottom));

  always #2.5 clk = !clk;
  always @(posedge clk) tick <= rst_n ? !tick : 1'b0;

  initial begin
    if ($value$plusargs("decisions=%b", decisions)) replay = 1'b1;
    else if (!$value$plusargs("target=%d", target)) $fatal(1, "no +target or +decisions");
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
    $display("time_ns = %0d", $time);
    $finish;
  end

endmodule
