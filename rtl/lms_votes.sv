// Sign-sign votes of one 8-bit word for every coefficient, from the error bits on ones.
module lms_votes #(
  parameter bit AP_RAISE_ON_POSITIVE = 1'b1
) (
  input  logic [7:0] word,          // w0 oldest, even slicer
  input  logic [7:0] word_prev,
  input  logic [1:0] err,           // err0 with w0, err1 with w1
  output logic signed [2:0] vote_ap,
  output logic signed [2:0] vote_tap1,
  output logic signed [2:0] vote_tap2,
  output logic signed [2:0] vote_tap3,
  output logic signed [2:0] vote_dlev,
  output logic [1:0] ones,          // error samples used (data bit 1)
  output logic [1:0] hits           // of those, error slicer above +dLev
);

  // BITS AROUND EACH ERROR SAMPLE
  // d(n-k) of err0 and err1 may sit in the previous word
  logic [1:0] d_now, d_next, d_prev1, d_prev2, d_prev3;

  assign d_now   = {word[1], word[0]};
  assign d_next  = {word[2], word[1]};
  assign d_prev1 = {word[0], word_prev[7]};
  assign d_prev2 = {word_prev[7], word_prev[6]};
  assign d_prev3 = {word_prev[6], word_prev[5]};

  function automatic logic signed [2:0] agree(input logic [1:0] used, input logic [1:0] e,
                                              input logic [1:0] d);
    logic signed [2:0] total;
    total = 3'sd0;
    for (int i = 0; i < 2; i++)
      if (used[i])
        total = (e[i] == d[i]) ? total + 3'sd1 : total - 3'sd1;
    return total;
  endfunction

  // VOTES
  // e(n)*d(n+1) > 0 means a positive first precursor at the sampling instant. On the nominal
  // model a higher allpass code (lower pole frequency) delays the pulse by about one phase code
  // and lowers that precursor at a held phase, so a positive vote raises the code.
  logic signed [2:0] precursor;
  assign precursor = agree(d_now, err, d_next);
  assign vote_ap   = AP_RAISE_ON_POSITIVE ? precursor : -precursor;
  assign vote_tap1 = agree(d_now, err, d_prev1);
  assign vote_tap2 = agree(d_now, err, d_prev2);
  assign vote_tap3 = agree(d_now, err, d_prev3);
  assign vote_dlev = agree(d_now, err, 2'b11);

  assign ones = {1'b0, d_now[0]} + {1'b0, d_now[1]};
  assign hits = {1'b0, d_now[0] & err[0]} + {1'b0, d_now[1] & err[1]};

endmodule
