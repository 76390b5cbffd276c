// Unit testbench: LMS counters saturate at their own range, wrap when circular, hold when frozen.
`timescale 1ns / 1ps
module tb_lms_engine;

  logic clk = 1'b0, rst_n = 1'b0, freeze = 1'b0, load = 1'b0;
  logic signed [2:0] vote = 3'sd0;
  logic [5:0] ap;
  logic [5:0] tap;
  logic [5:0] phase;
  logic [5:0] slow;
  int wraps = 0, frozen_moves = 0, top_ap = 0, top_tap = 0, bottom = 99, steps_to_first = 0;
  int phase_up_wraps = 0, phase_down_wraps = 0, slow_steps = 0, slow_gap = 9999, since_slow = 0;

  lms_engine #(.WIDTH(6), .MAX_CODE(31), .RESET_CODE(16)) engine_ap (
    .clk, .rst_n, .load, .load_code(6'd16), .freeze, .vote, .code(ap), .stepped());
  lms_engine #(.WIDTH(6), .MAX_CODE(63), .RESET_CODE(0)) engine_tap (
    .clk, .rst_n, .load, .load_code(6'd0), .freeze, .vote, .code(tap), .stepped());

  lms_engine #(.WIDTH(6), .MAX_CODE(63), .RESET_CODE(0), .WRAP(1'b1)) engine_phase (
    .clk, .rst_n, .load, .load_code(6'd0), .freeze, .vote, .code(phase), .stepped());
  lms_engine #(.WIDTH(6), .MAX_CODE(63), .RESET_CODE(0), .MIN_GAP(64)) engine_slow (
    .clk, .rst_n, .load, .load_code(6'd0), .freeze, .vote, .code(slow), .stepped());

  always #2.5 clk = !clk;

  logic [5:0] phase_last;
  logic [5:0] slow_last;
  always @(posedge clk) begin
    phase_last <= phase;
    slow_last <= slow;
    if (rst_n && phase_last == 6'd63 && phase == 6'd0) phase_up_wraps++;
    if (rst_n && phase_last == 6'd0 && phase == 6'd63) phase_down_wraps++;
    since_slow++;
    if (rst_n && slow != slow_last) begin
      if (slow_steps > 0 && since_slow < slow_gap) slow_gap = since_slow;
      slow_steps++;
      since_slow = 0;
    end
  end

  logic [5:0] ap_last;
  logic [5:0] tap_last;
  always @(posedge clk) begin
    ap_last <= ap;
    tap_last <= tap;
    if (rst_n && ((ap_last == 6'd31 && ap == 6'd0) || (ap_last == 6'd0 && ap == 6'd31))) wraps++;
    if (rst_n && ((tap_last == 6'd63 && tap == 6'd0) || (tap_last == 6'd0 && tap == 6'd63))) wraps++;
  end

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    // eight net up votes make one step
    vote = 3'sd1;
    while (ap == 5'd16) begin
      @(negedge clk);
      steps_to_first++;
    end
    vote = 3'sd2;
    repeat (400) begin
      @(negedge clk);
      if (ap > top_ap) top_ap = ap;
      if (tap > top_tap) top_tap = tap;
    end
    freeze = 1'b1;
    vote = -3'sd2;
    repeat (100) begin
      @(negedge clk);
      if (ap != 6'd31 || tap != 6'd63) frozen_moves++;
    end
    freeze = 1'b0;
    repeat (400) begin
      @(negedge clk);
      if (ap < bottom) bottom = ap;
    end
    $display("steps_to_first = %0d", steps_to_first);
    $display("top_ap = %0d", top_ap);
    $display("top_tap = %0d", top_tap);
    $display("end_ap = %0d", ap);
    $display("end_tap = %0d", tap);
    $display("bottom_ap = %0d", bottom);
    $display("frozen_moves = %0d", frozen_moves);
    $display("wraps = %0d", wraps);
    $display("phase_up_wraps = %0d", phase_up_wraps);
    $display("phase_down_wraps = %0d", phase_down_wraps);
    $display("slow_steps = %0d", slow_steps);
    $display("slow_gap = %0d", slow_gap);
    $finish;
  end

endmodule
