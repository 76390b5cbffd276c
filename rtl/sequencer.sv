// Bring-up sequencer with a time-out on every step, band watch and the freezes in order.
module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tick,         // 100 MHz enable
  input  logic        restart,
  // calibration and nulling
  output logic        cal_start,
  input  logic        cal_done,
  input  logic        cal_pinned_top,
  input  logic        cal_pinned_bottom,
  output logic        ofs_start,
  output logic        ofs_second,
  input  logic        ofs_done,
  output logic        short_sum,
  output logic        short_ap,
  // loops
  output logic        init,
  output logic        freeze_ap,
  output logic        freeze_phase,
  output logic        freeze_taps,
  output logic        freeze_dlev,
  input  logic [4:0]  ap,
  input  logic [5:0]  dlev,
  output logic        ap_load,
  output logic        phase_load,
  output logic [5:0]  load_code,
  output logic [2:0]  gm,
  // histogram
  output logic        hist_phase,   // histogram on the phase, else on the allpass code
  output logic        hist_clear,
  output logic        hist_sample,
  output logic        hist_find,
  input  logic        hist_full,
  input  logic        hist_found,
  input  logic [5:0]  hist_best,
  // status
  output logic        done,
  output logic [3:0]  step,
  output logic [3:0]  fail_step,
  output logic [3:0]  flags,        // {no_signal, ap_end, term_bottom, term_top}
  output logic [3:0]  band_steps,
  output logic [15:0] train_ticks
);

  // STEPS
  localparam logic [3:0] SETTLE = 4'd1, CAL = 4'd2, OFFSET1 = 4'd3, OFFSET2 = 4'd4,
                         ACQUIRE = 4'd5, ADAPT = 4'd6, PHASE = 4'd7, TAPS = 4'd8,
                         FREEZE = 4'd9, DONE = 4'd10, HALT = 4'd11;

  // TIMES IN 100 MHZ TICKS
  localparam int SETTLE_TICKS = 200;
  localparam int CAL_LIMIT = 200;
  localparam int OFFSET1_LIMIT = 1200;
  localparam int OFFSET2_LIMIT = 400;
  localparam int ACQUIRE_TICKS = 400;
  localparam int ADAPT_LIMIT = 4800;
  localparam int PHASE_LIMIT = 1200;
  localparam int TAPS_TICKS = 500;
  localparam int FREEZE_TICKS = 100;
  localparam int HIST_START = 600;    // allpass histogram from here on in the adapt step
  localparam int HIST_PERIOD = 4;     // ticks between samples, 8 words
  localparam int REST_TICKS = 200;    // allpass at an end this long steps the band

  localparam logic [5:0] SIGNAL_MIN = 6'd6;   // dLev below this means no far-end signal
  localparam logic [4:0] AP_START = 5'd16;
  localparam logic [2:0] GM_START = 3'd4;

  logic [12:0] timer;
  logic [7:0]  rest;
  logic [1:0]  sample_phase;
  logic        finding;
  logic        stepped_down, stepped_up;

  assign short_sum = (step == OFFSET1);
  assign short_ap = (step == OFFSET2);
  assign done = (step == DONE) || (step == HALT);
  assign hist_phase = (step == PHASE);

  // resting within one code of an end counts, so a loop dithering there still steps the band
  logic at_top, at_bottom, at_end;
  assign at_top = (ap >= 5'd30);
  assign at_bottom = (ap <= 5'd1);
  assign at_end = at_top || at_bottom;

  logic sampling;
  assign sampling = ((step == ADAPT && timer >= 13'(HIST_START)) || step == PHASE) && !finding;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= SETTLE;
      timer <= '0;
      rest <= '0;
      sample_phase <= '0;
      finding <= 1'b0;
      stepped_down <= 1'b0;
      stepped_up <= 1'b0;
      fail_step <= '0;
      flags <= '0;
      band_steps <= '0;
      train_ticks <= '0;
      gm <= GM_START;
      init <= 1'b0;
      cal_start <= 1'b0;
      ofs_start <= 1'b0;
      ofs_second <= 1'b0;
      freeze_ap <= 1'b1;
      freeze_phase <= 1'b1;
      freeze_taps <= 1'b1;
      freeze_dlev <= 1'b1;
      ap_load <= 1'b0;
      phase_load <= 1'b0;
      load_code <= '0;
      hist_clear <= 1'b0;
      hist_sample <= 1'b0;
      hist_find <= 1'b0;
    end else begin
      init <= 1'b0;
      cal_start <= 1'b0;
      ofs_start <= 1'b0;
      ap_load <= 1'b0;
      phase_load <= 1'b0;
      hist_clear <= 1'b0;
      hist_sample <= 1'b0;
      hist_find <= 1'b0;

      if (restart) begin
        step <= SETTLE;
        timer <= '0;
        fail_step <= '0;
        flags <= '0;
        band_steps <= '0;
        stepped_down <= 1'b0;
        stepped_up <= 1'b0;
        train_ticks <= '0;
        gm <= GM_START;
        init <= 1'b1;
        finding <= 1'b0;
        freeze_ap <= 1'b1;
        freeze_phase <= 1'b1;
        freeze_taps <= 1'b1;
        freeze_dlev <= 1'b1;
      end else begin
        if (tick && !done && train_ticks != 16'hffff) train_ticks <= train_ticks + 1'b1;
        if (tick) timer <= timer + 1'b1;

        // HISTOGRAM SAMPLES
        if (tick && sampling) begin
          sample_phase <= sample_phase + 1'b1;
          if (sample_phase == 2'(HIST_PERIOD - 1)) hist_sample <= 1'b1;
        end

        case (step)
          SETTLE: begin
            if (tick && timer == 13'(SETTLE_TICKS - 1)) begin
              step <= CAL;
              timer <= '0;
              cal_start <= 1'b1;
            end
          end

          CAL: begin
            if (cal_done) begin
              // a reference outside the trim range leaves the nominal code and goes on
              if (cal_pinned_top || cal_pinned_bottom) fail_step <= CAL;
              flags[0] <= cal_pinned_top;
              flags[1] <= cal_pinned_bottom;
              step <= OFFSET1;
              timer <= '0;
              ofs_start <= 1'b1;
              ofs_second <= 1'b0;
            end else if (timer == 13'(CAL_LIMIT)) begin
              fail_step <= CAL;
              step <= HALT;
            end
          end

          OFFSET1: begin
            if (ofs_done) begin
              step <= OFFSET2;
              timer <= '0;
              ofs_start <= 1'b1;
              ofs_second <= 1'b1;
            end else if (timer == 13'(OFFSET1_LIMIT)) begin
              fail_step <= OFFSET1;
              step <= HALT;
            end
          end

          OFFSET2: begin
            if (ofs_done) begin
              step <= ACQUIRE;
              timer <= '0;
              freeze_phase <= 1'b0;
              freeze_taps <= 1'b0;
              freeze_dlev <= 1'b0;
            end else if (timer == 13'(OFFSET2_LIMIT)) begin
              fail_step <= OFFSET2;
              step <= HALT;
            end
          end

          // phase, taps and dLev adapt, and a dLev still near zero means no far-end signal
          ACQUIRE: begin
            if (tick && timer == 13'(ACQUIRE_TICKS - 1)) begin
              timer <= '0;
              if (dlev < SIGNAL_MIN) begin
                flags[3] <= 1'b1;
                fail_step <= ACQUIRE;
                step <= HALT;
                freeze_phase <= 1'b1;
                freeze_taps <= 1'b1;
                freeze_dlev <= 1'b1;
              end else begin
                step <= ADAPT;
                freeze_ap <= 1'b0;
                hist_clear <= 1'b1;
                rest <= '0;
              end
            end
          end

          ADAPT: begin
            // BAND WATCH
            if (tick && !finding) begin
              if (!at_end) begin
                rest <= '0;
              end else if (rest != 8'(REST_TICKS)) begin
                rest <= rest + 1'b1;
              end else if ((at_top && gm != 3'd0 && !stepped_up) ||
                           (at_bottom && gm != 3'd7 && !stepped_down)) begin
                // Higher gm raises the pole frequency and a higher code lowers it. The band never
                // reverses, so a loop that wanders between the ends can't step it back and forth.
                gm <= at_top ? gm - 1'b1 : gm + 1'b1;
                // A step down at the top restarts the code at 16, which has about the delay of
                // code 31 one band higher. Kept at 31, the pulse would move by up to 11 phase
                // codes, too far for the phase loop to follow while the eye is closed.
                if (at_top) begin
                  stepped_down <= 1'b1;
                  ap_load <= 1'b1;
                  load_code <= 6'(AP_START);
                end else begin
                  stepped_up <= 1'b1;
                end
                band_steps <= band_steps + 1'b1;
                rest <= '0;
                hist_clear <= 1'b1;
              end
            end

            // ALLPASS FREEZE
            // a time-out freezes at the partial histogram and names the step, training goes on
            if (!finding && ((hist_full && timer >= 13'(HIST_START)) || timer >= 13'(ADAPT_LIMIT))) begin
              finding <= 1'b1;
              hist_find <= 1'b1;
              if (!hist_full && fail_step == 4'd0) fail_step <= ADAPT;
            end
            if (hist_found) begin
              finding <= 1'b0;
              ap_load <= 1'b1;
              load_code <= hist_best;
              freeze_ap <= 1'b1;
              flags[2] <= (hist_best == 6'd0) || (hist_best == 6'd31);
              hist_clear <= 1'b1;
              step <= PHASE;
              timer <= '0;
            end
          end

          // PHASE FREEZE
          PHASE: begin
            // the allpass histogram still reads full on the first cycle, before its clear lands
            if (!finding && ((hist_full && timer != '0) || timer >= 13'(PHASE_LIMIT))) begin
              finding <= 1'b1;
              hist_find <= 1'b1;
              if (!hist_full && fail_step == 4'd0) fail_step <= PHASE;
            end
            if (hist_found) begin
              finding <= 1'b0;
              phase_load <= 1'b1;
              load_code <= hist_best;
              freeze_phase <= 1'b1;
              step <= TAPS;
              timer <= '0;
            end
          end

          TAPS: begin
            if (tick && timer == 13'(TAPS_TICKS - 1)) begin
              step <= FREEZE;
              timer <= '0;
              freeze_taps <= 1'b1;
              freeze_dlev <= 1'b1;
            end
          end

          FREEZE: begin
            if (tick && timer == 13'(FREEZE_TICKS - 1)) begin
              step <= DONE;
              timer <= '0;
            end
          end

          default: timer <= '0;
        endcase
      end
    end
  end

endmodule
