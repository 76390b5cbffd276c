// PRBS7 generator, 16 bits a 100 MHz cycle, bit 0 the oldest.
module prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tick,         // 100 MHz enable
  output logic [15:0] bits
);

  logic [6:0] state;                // state[6] the most recent bit
  logic [22:0] run;

  // x^7 + x^6 + 1, y[n] = y[n-6] ^ y[n-7]
  always_comb begin
    run = {16'b0, state};
    for (int i = 0; i < 16; i++)
      run[i + 7] = run[i + 1] ^ run[i];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= 7'h7f;
      bits <= '0;
    end else if (tick) begin
      state <= run[22:16];
      bits <= run[22:7];
    end
  end

endmodule
