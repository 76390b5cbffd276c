// Self-synchronising PRBS7 checker on 16-bit words, bit 0 the oldest.
module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tick,         // a new word at this 100 MHz enable
  input  logic        clear,
  input  logic [15:0] bits,
  output logic        locked,
  output logic [15:0] errors,       // saturating
  output logic [31:0] compared      // bits compared while locked
);

  localparam int LOCK_WORDS = 2;    // clean words in a row before lock
  localparam int BAD_ERRORS = 4;    // errors in a word that count it as bad
  localparam int LOSS_WORDS = 4;    // bad words in a row that drop lock

  logic [6:0] history;              // last seven received bits, [6] the most recent
  logic [6:0] state;                // expected sequence once locked
  logic [22:0] received, expected;
  logic [15:0] consistent, mismatch;
  logic [4:0] mismatch_count;
  logic [1:0] clean_words;
  logic [2:0] bad_words;

  // SELF-CONSISTENCY AND PREDICTION
  always_comb begin
    received = {bits, history};
    for (int i = 0; i < 16; i++)
      consistent[i] = (received[i + 7] == (received[i + 1] ^ received[i]));

    expected = {16'b0, state};
    for (int i = 0; i < 16; i++)
      expected[i + 7] = expected[i + 1] ^ expected[i];
  end

  logic [6:0] state_next;
  assign mismatch = expected[22:7] ^ bits;
  assign state_next = expected[22:16];

  always_comb begin
    mismatch_count = '0;
    for (int i = 0; i < 16; i++)
      mismatch_count = mismatch_count + 5'(mismatch[i]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      state <= '0;
      locked <= 1'b0;
      clean_words <= '0;
      bad_words <= '0;
      errors <= '0;
      compared <= '0;
    end else if (clear) begin
      locked <= 1'b0;
      clean_words <= '0;
      bad_words <= '0;
      errors <= '0;
      compared <= '0;
    end else if (tick) begin
      history <= bits[15:9];
      if (!locked) begin
        // an all-zero word is consistent too, so it never counts toward lock
        if (&consistent && bits != '0) begin
          clean_words <= clean_words + 1'b1;
          if (clean_words == 2'(LOCK_WORDS - 1)) begin
            locked <= 1'b1;
            state <= bits[15:9];
            bad_words <= '0;
          end
        end else begin
          clean_words <= '0;
        end
      end else begin
        state <= state_next;
        compared <= compared + 32'd16;
        if (errors + 16'(mismatch_count) < errors) errors <= 16'hffff;
        else errors <= errors + 16'(mismatch_count);
        if (mismatch_count >= 5'(BAD_ERRORS)) begin
          bad_words <= bad_words + 1'b1;
          if (bad_words == 3'(LOSS_WORDS - 1)) begin
            locked <= 1'b0;
            clean_words <= '0;
          end
        end else begin
          bad_words <= '0;
        end
      end
    end
  end

endmodule
