// Filpass training logic: calibration, adaptation, PRBS7 and registers on clk200.
module filpass_logic (
  input  logic        clk200,
  input  logic        rst_n,
  // lane
  input  logic [7:0]  word,
  input  logic [1:0]  err,
  input  logic        cal_out,
  output logic        cal_clk,
  output logic [4:0]  term,
  output logic [4:0]  ap,
  output logic [2:0]  gm,
  output logic [5:0]  tap1,
  output logic [5:0]  tap2,
  output logic [5:0]  tap3,
  output logic [5:0]  dlev,
  output logic [5:0]  ofs_e,
  output logic [5:0]  ofs_o,
  output logic        short_sum,
  output logic        short_ap,
  output logic [5:0]  phase,
  // words at 100 MHz
  output logic [15:0] word16,
  output logic        word16_valid,
  output logic [15:0] prbs16,
  // status
  output logic        done,
  output logic [3:0]  step,
  output logic [3:0]  fail_step,
  output logic [3:0]  flags,
  // registers
  input  logic [4:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata
);

  // 100 MHZ ENABLE AND INPUT WORDS
  logic tick;
  logic [7:0] word_now, word_prev;
  logic [1:0] err_now;

  always_ff @(posedge clk200 or negedge rst_n) begin
    if (!rst_n) begin
      tick <= 1'b0;
      word_now <= '0;
      word_prev <= '0;
      err_now <= '0;
    end else begin
      tick <= !tick;
      word_now <= word;
      word_prev <= word_now;
      err_now <= err;
    end
  end

  // CONTROL
  logic restart, check_clear, loopback;
  logic [5:0] freeze_force;         // {phase, dlev, tap3, tap2, tap1, ap}
  logic init;
  logic cal_start, cal_done, pinned_top, pinned_bottom;
  logic ofs_start, ofs_second, ofs_done;
  logic freeze_ap, freeze_phase, freeze_taps, freeze_dlev;
  logic ap_load, phase_load;
  logic [5:0] load_code;
  logic hist_phase, hist_clear, hist_sample, hist_find, hist_full, hist_found;
  logic [5:0] hist_best;
  logic [3:0] band_steps;
  logic [15:0] train_ticks;

  sequencer control (
    .clk(clk200), .rst_n, .tick, .restart,
    .cal_start, .cal_done, .cal_pinned_top(pinned_top), .cal_pinned_bottom(pinned_bottom),
    .ofs_start, .ofs_second, .ofs_done, .short_sum, .short_ap,
    .init, .freeze_ap, .freeze_phase, .freeze_taps, .freeze_dlev, .ap, .dlev,
    .ap_load, .phase_load, .load_code, .gm,
    .hist_phase, .hist_clear, .hist_sample, .hist_find, .hist_full, .hist_found, .hist_best,
    .done, .step, .fail_step, .flags, .band_steps, .train_ticks
  );

  // CALIBRATION
  term_cal termination (
    .clk(clk200), .rst_n, .tick, .start(cal_start), .cal_out, .cal_clk, .term,
    .busy(), .done(cal_done), .pinned_top, .pinned_bottom
  );

  offset_null nulling (
    .clk(clk200), .rst_n, .start(ofs_start), .second_pass(ofs_second), .word(word_now),
    .ofs_e, .ofs_o, .busy(), .done(ofs_done)
  );

  // ADAPTATION
  logic signed [2:0] vote_phase, vote_ap, vote_tap1, vote_tap2, vote_tap3, vote_dlev;

  lms_votes votes (
    .word(word_now), .word_prev, .err(err_now),
    .vote_phase, .vote_ap, .vote_tap1, .vote_tap2, .vote_tap3, .vote_dlev
  );

  // the phase is circular, a null one UI away is the same instant with the slicers swapped
  lms_engine #(.WIDTH(6), .MAX_CODE(63), .RESET_CODE(0), .WRAP(1'b1)) engine_phase (
    .clk(clk200), .rst_n, .load(init || phase_load), .load_code(init ? 6'd0 : load_code),
    .freeze(freeze_phase || freeze_force[5]), .vote(vote_phase), .code(phase), .stepped()
  );

  // The allpass counter is 6 bits like the others and saturates at 31. It steps at most once
  // in 64 words, so the phase loop can follow the pulse delay that each code step brings.
  logic [5:0] ap_count;
  assign ap = ap_count[4:0];

  lms_engine #(.WIDTH(6), .MAX_CODE(31), .RESET_CODE(16), .MIN_GAP(64)) engine_ap (
    .clk(clk200), .rst_n, .load(init || ap_load), .load_code(init ? 6'd16 : load_code),
    .freeze(freeze_ap || freeze_force[0]), .vote(vote_ap), .code(ap_count), .stepped()
  );

  lms_engine #(.WIDTH(6), .MAX_CODE(63), .RESET_CODE(0)) engine_tap1 (
    .clk(clk200), .rst_n, .load(init), .load_code(6'd0),
    .freeze(freeze_taps || freeze_force[1]), .vote(vote_tap1), .code(tap1), .stepped()
  );

  lms_engine #(.WIDTH(6), .MAX_CODE(63), .RESET_CODE(0)) engine_tap2 (
    .clk(clk200), .rst_n, .load(init), .load_code(6'd0),
    .freeze(freeze_taps || freeze_force[2]), .vote(vote_tap2), .code(tap2), .stepped()
  );

  lms_engine #(.WIDTH(6), .MAX_CODE(63), .RESET_CODE(0)) engine_tap3 (
    .clk(clk200), .rst_n, .load(init), .load_code(6'd0),
    .freeze(freeze_taps || freeze_force[3]), .vote(vote_tap3), .code(tap3), .stepped()
  );

  lms_engine #(.WIDTH(6), .MAX_CODE(63), .RESET_CODE(0)) engine_dlev (
    .clk(clk200), .rst_n, .load(init), .load_code(6'd0),
    .freeze(freeze_dlev || freeze_force[4]), .vote(vote_dlev), .code(dlev), .stepped()
  );

  // one histogram serves both freezes, the allpass first and then the phase
  code_histogram histogram (
    .clk(clk200), .rst_n, .clear(hist_clear || init), .sample(hist_sample),
    .code(hist_phase ? phase : {1'b0, ap}),
    .find(hist_find), .full(hist_full), .found(hist_found), .best(hist_best)
  );

  // WORDS AND PRBS7
  word_packer packer (
    .clk(clk200), .rst_n, .tick, .word(word_now), .word_prev, .word16, .valid(word16_valid)
  );

  prbs7_gen generator (.clk(clk200), .rst_n, .tick, .bits(prbs16));

  logic locked;
  logic [15:0] check_errors;
  logic [31:0] check_bits;

  prbs7_check pattern_check (
    .clk(clk200), .rst_n, .tick(word16_valid), .clear(check_clear || init),
    .bits(loopback ? prbs16 : word16), .locked, .errors(check_errors), .compared(check_bits)
  );

  // REGISTERS
  registers register_file (
    .clk(clk200), .rst_n, .addr(reg_addr), .write(reg_write), .wdata(reg_wdata), .rdata(reg_rdata),
    .restart, .check_clear, .loopback, .freeze_force,
    .done, .step, .fail_step, .flags, .band_steps, .train_ticks,
    .term, .ap, .gm, .tap1, .tap2, .tap3, .dlev, .ofs_e, .ofs_o, .phase,
    .locked, .errors(check_errors), .compared(check_bits)
  );

endmodule
