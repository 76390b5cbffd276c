// Bench clock phase request: coarse search for the largest dLev, then centring on the cursor peak.
module phase_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       init,          // back to phase 0, nothing pending
  input  logic       coarse_start,
  input  logic       fine_enable,
  input  logic       request,       // allpass code or gm band changed
  input  logic [5:0] dlev,
  input  logic [1:0] ones,          // per word, from the vote logic
  input  logic [1:0] hits,
  output logic [5:0] phase,
  output logic       hold,          // loops held while a probe moves the phase
  output logic       coarse_done,
  output logic [5:0] best_dlev,
  output logic [7:0] moves          // phase steps taken by the fine loop, saturating
);

  localparam int POSITIONS = 8;       // one UI in steps of 4 codes
  localparam int COARSE_STEP = 4;
  localparam int COARSE_DWELL = 192;  // words at each position, dLev and taps adapting
  localparam int FIRST_DWELL = 384;   // words at the first position, dLev from its reset value
  localparam int PROBE_OFFSET = 2;    // codes either side of the present phase
  localparam int PROBE_SETTLE = 8;    // words after each phase move
  localparam int PROBE_ONES = 96;     // error samples on ones at each side
  localparam int PROBE_GAP = 300;     // words between probes, so the allpass loop moves first
  localparam logic signed [8:0] THRESHOLD = 9'sd6;  // hit difference that moves the phase
  localparam logic signed [8:0] BIG = 9'sd24;       // hit difference that moves it two codes

  localparam logic [2:0] IDLE = 3'd0, COARSE = 3'd1, SETTLE_LOW = 3'd2, COUNT_LOW = 3'd3,
                         SETTLE_HIGH = 3'd4, COUNT_HIGH = 3'd5, DECIDE = 3'd6;

  logic [2:0] state;
  logic [8:0] timer;
  logic [2:0] position;
  logic [5:0] centre, best_phase;
  logic [7:0] ones_count, hits_low, hits_high;
  logic pending;
  logic [8:0] gap;

  logic signed [8:0] difference;
  assign difference = $signed({1'b0, hits_high}) - $signed({1'b0, hits_low});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      position <= '0;
      centre <= '0;
      best_phase <= '0;
      best_dlev <= '0;
      phase <= '0;
      hold <= 1'b0;
      coarse_done <= 1'b0;
      ones_count <= '0;
      hits_low <= '0;
      hits_high <= '0;
      pending <= 1'b0;
      gap <= '0;
      moves <= '0;
    end else if (init) begin
      state <= IDLE;
      phase <= '0;
      hold <= 1'b0;
      pending <= 1'b0;
      coarse_done <= 1'b0;
      best_dlev <= '0;
      moves <= '0;
      gap <= '0;
    end else begin
      coarse_done <= 1'b0;
      if (request) pending <= 1'b1;
      if (gap != 9'(PROBE_GAP)) gap <= gap + 1'b1;

      case (state)
        IDLE: begin
          timer <= '0;
          ones_count <= '0;
          if (coarse_start) begin
            state <= COARSE;
            position <= '0;
            best_dlev <= '0;
            best_phase <= phase;
            centre <= phase;
          end else if (fine_enable && (pending || request) && gap == 9'(PROBE_GAP)) begin
            state <= SETTLE_LOW;
            hold <= 1'b1;
            pending <= 1'b0;
            centre <= phase;
            phase <= phase - 6'(PROBE_OFFSET);
          end
        end

        // COARSE SEARCH
        COARSE: begin
          timer <= timer + 1'b1;
          if (timer == ((position == 3'd0) ? 9'(FIRST_DWELL - 1) : 9'(COARSE_DWELL - 1))) begin
            timer <= '0;
            if (dlev > best_dlev) begin
              best_dlev <= dlev;
              best_phase <= phase;
            end
            if (position == 3'(POSITIONS - 1)) begin
              state <= IDLE;
              phase <= (dlev > best_dlev) ? phase : best_phase;
              coarse_done <= 1'b1;
              gap <= '0;
            end else begin
              position <= position + 1'b1;
              phase <= phase + 6'(COARSE_STEP);
            end
          end
        end

        // FINE PROBE
        SETTLE_LOW, SETTLE_HIGH: begin
          timer <= timer + 1'b1;
          ones_count <= '0;
          if (state == SETTLE_LOW) hits_low <= '0;
          else hits_high <= '0;
          if (timer == 9'(PROBE_SETTLE - 1)) begin
            timer <= '0;
            state <= (state == SETTLE_LOW) ? COUNT_LOW : COUNT_HIGH;
          end
        end

        COUNT_LOW, COUNT_HIGH: begin
          ones_count <= ones_count + 8'(ones);
          if (state == COUNT_LOW) hits_low <= hits_low + 8'(hits);
          else hits_high <= hits_high + 8'(hits);
          if (ones_count >= 8'(PROBE_ONES)) begin
            if (state == COUNT_LOW) begin
              state <= SETTLE_HIGH;
              phase <= centre + 6'(PROBE_OFFSET);
            end else begin
              state <= DECIDE;
            end
          end
        end

        DECIDE: begin
          state <= IDLE;
          hold <= 1'b0;
          gap <= '0;
          if (difference > BIG) begin
            phase <= centre + 6'd2;
            pending <= 1'b1;
          end else if (difference > THRESHOLD) begin
            phase <= centre + 6'd1;
            pending <= 1'b1;
          end else if (difference < -BIG) begin
            phase <= centre - 6'd2;
            pending <= 1'b1;
          end else if (difference < -THRESHOLD) begin
            phase <= centre - 6'd1;
            pending <= 1'b1;
          end else begin
            phase <= centre;
          end
          if ((difference > THRESHOLD || difference < -THRESHOLD) && moves != 8'hff)
            moves <= moves + 1'b1;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
