// Testbench that feeds 8-bit words from a file through the packer and the PRBS7 checker.
`timescale 1ns / 1ps
module tb_words;

  localparam int MAX_WORDS = 1 << 20;

  logic clk200 = 1'b0;
  logic rst_n = 1'b0;
  logic [7:0] word = '0;
  logic [7:0] words [MAX_WORDS];
  logic [15:0] word16, prbs16, reg_rdata;
  logic word16_valid;
  int count, index;
  string path;

  filpass_logic dut (
    .clk200, .rst_n, .word, .err(2'b00), .cal_out(1'b0), .cal_clk(),
    .term(), .ap(), .gm(), .tap1(), .tap2(), .tap3(), .dlev(), .ofs_e(), .ofs_o(),
    .short_sum(), .short_ap(), .phase(), .word16, .word16_valid, .prbs16,
    .done(), .step(), .fail_step(), .flags(),
    .reg_addr(5'h00), .reg_write(1'b0), .reg_wdata(16'h0000), .reg_rdata()
  );

  always #2.5 clk200 = !clk200;

  logic [31:0] compared;
  assign compared = dut.pattern_check.compared;

  initial begin
    if (!$value$plusargs("words=%s", path)) $fatal(1, "no +words=FILE");
    if (!$value$plusargs("count=%d", count)) $fatal(1, "no +count=N");
    if (count > MAX_WORDS) $fatal(1, "too many words");
    $readmemh(path, words, 0, count - 1);
    repeat (3) @(negedge clk200);
    rst_n = 1'b1;
    for (index = 0; index < count; index++) begin
      @(negedge clk200);
      word = words[index];
    end
    // words in flight through the input register and the packer
    repeat (4) @(negedge clk200);
    $display("checker_errors = %0d", dut.pattern_check.errors);
    $display("checker_bits = %0d", compared);
    $display("checker_locked = %0d", dut.pattern_check.locked);
    $finish;
  end

endmodule
