// Packs two 8-bit words into one 16-bit word at the 100 MHz enable.
module word_packer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tick,         // 100 MHz enable
  input  logic [7:0]  word,
  input  logic [7:0]  word_prev,
  output logic [15:0] word16,       // bit 0 is w0 of the older word
  output logic        valid         // one clk200 cycle after each new word16
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word16 <= '0;
      valid <= 1'b0;
    end else begin
      valid <= tick;
      if (tick) word16 <= {word, word_prev};
    end
  end

endmodule
