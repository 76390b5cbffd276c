// Testbench wrapper that packs the logic's outputs into buses for the cocotb loop.
`timescale 1ns / 1ps
module tb_logic (
  input  logic        clk200,
  input  logic        rst_n,
  input  logic [9:0]  lane,         // {err, word}
  input  logic        cal_out,
  input  logic [4:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [57:0] codes,
  output logic [12:0] status,
  output logic [15:0] reg_rdata,
  output logic [15:0] word16,
  output logic        word16_valid,
  output logic [15:0] prbs16
);

  logic cal_clk, short_sum, short_ap, done;
  logic [4:0] term, ap;
  logic [2:0] gm;
  logic [5:0] tap1, tap2, tap3, dlev, ofs_e, ofs_o, phase;
  logic [3:0] step, fail_step, flags;

  filpass_logic dut (
    .clk200, .rst_n, .word(lane[7:0]), .err(lane[9:8]), .cal_out, .cal_clk,
    .term, .ap, .gm, .tap1, .tap2, .tap3, .dlev, .ofs_e, .ofs_o, .short_sum, .short_ap, .phase,
    .word16, .word16_valid, .prbs16, .done, .step, .fail_step, .flags,
    .reg_addr, .reg_write, .reg_wdata, .reg_rdata
  );

  assign codes = {cal_clk, short_ap, short_sum, phase, ofs_o, ofs_e, dlev, tap3, tap2, tap1, gm, ap, term};
  assign status = {done, step, fail_step, flags};

endmodule
