// Sign-sign votes of one 8-bit word for every coefficient, from the error bits on ones.
module lms_votes (
  input  logic [7:0] word,          // w0 oldest, even slicer
  input  logic [7:0] word_prev,
  input  logic [1:0] err,           // err0 with w0, err1 with w1
  output logic signed [2:0] vote_phase,
  output logic signed [2:0] vote_ap,
  output logic signed [2:0] vote_tap1,
  output logic signed [2:0] vote_tap2,
  output logic signed [2:0] vote_tap3,
  output logic signed [2:0] vote_dlev
);

  // BITS AROUND EACH ERROR SAMPLE
  // d(n+1) and d(n+2) are in the same word, d(n-k) may sit in the previous one
  logic [1:0] d_now, d_next1, d_next2, d_prev1, d_prev2, d_prev3;

  assign d_now   = {word[1], word[0]};
  assign d_next1 = {word[2], word[1]};
  assign d_next2 = {word[3], word[2]};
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
  // A positive e(n)*d(n+1) is a positive h(-1), a sampling instant too late, so the phase code
  // falls. A positive e(n)*d(n+2) is a positive h(-2), poles too low, so the allpass code falls
  // and the pole frequency rises.
  assign vote_phase = -agree(d_now, err, d_next1);
  assign vote_ap    = -agree(d_now, err, d_next2);
  assign vote_tap1  = agree(d_now, err, d_prev1);
  assign vote_tap2  = agree(d_now, err, d_prev2);
  assign vote_tap3  = agree(d_now, err, d_prev3);
  assign vote_dlev  = agree(d_now, err, 2'b11);

endmodule
