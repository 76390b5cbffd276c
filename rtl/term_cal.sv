// Termination calibration: 5-bit successive approximation on the replica comparator.
module term_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tick,          // 100 MHz enable
  input  logic       start,
  input  logic       cal_out,       // 1: replica above rext/10, raise the code
  output logic       cal_clk,
  output logic [4:0] term,
  output logic       busy,
  output logic       done,          // one-cycle pulse
  output logic       pinned_top,    // still high at code 31
  output logic       pinned_bottom  // still low at code 0
);

  localparam logic [4:0] NOMINAL = 5'd16;
  localparam int SETTLE_TICKS = 8;   // replica settling after a code change
  localparam int STROBES = 3;        // majority of three decisions

  localparam logic [2:0] IDLE = 3'd0, SETTLE = 3'd1, STROBE = 3'd2, WAIT = 3'd3, SAMPLE = 3'd4,
                         DECIDE = 3'd5;

  logic [2:0] state;
  logic [3:0] timer;
  logic [1:0] strobe_count;
  logic [1:0] high_votes;
  logic [4:0] result;
  logic [2:0] bit_index;            // 5..1 searching, 0 final check
  logic [1:0] sync;

  // cal_out comes from an analog comparator
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], cal_out};

  logic decision;
  assign decision = (high_votes >= 2'd2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      strobe_count <= '0;
      high_votes <= '0;
      result <= '0;
      bit_index <= '0;
      term <= NOMINAL;
      cal_clk <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      pinned_top <= 1'b0;
      pinned_bottom <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        state <= SETTLE;
        busy <= 1'b1;
        result <= '0;
        bit_index <= 3'd5;
        term <= 5'b10000;
        timer <= '0;
        strobe_count <= '0;
        high_votes <= '0;
        pinned_top <= 1'b0;
        pinned_bottom <= 1'b0;
      end else if (tick) begin
        case (state)
          SETTLE: begin
            timer <= timer + 1'b1;
            if (timer == 4'(SETTLE_TICKS - 1)) begin
              timer <= '0;
              state <= STROBE;
            end
          end

          STROBE: begin
            cal_clk <= 1'b1;
            state <= WAIT;
          end

          WAIT: begin
            cal_clk <= 1'b0;
            state <= SAMPLE;
          end

          SAMPLE: begin
            high_votes <= high_votes + {1'b0, sync[1]};
            strobe_count <= strobe_count + 1'b1;
            state <= (strobe_count == 2'(STROBES - 1)) ? DECIDE : STROBE;
          end

          DECIDE: begin
            strobe_count <= '0;
            high_votes <= '0;
            state <= SETTLE;
            if (bit_index != 3'd0) begin
              // keep the trial bit while the replica is still above target
              if (decision) result <= term;
              if (bit_index == 3'd1) begin
                term <= decision ? term : result;
              end else begin
                term <= (decision ? term : result) | (5'b1 << (bit_index - 3'd2));
              end
              bit_index <= bit_index - 1'b1;
            end else begin
              // final check at the result code finds a reference outside the trim range
              state <= IDLE;
              busy <= 1'b0;
              done <= 1'b1;
              if (term == 5'd31 && decision) begin
                pinned_top <= 1'b1;
                term <= NOMINAL;
              end else if (term == 5'd0 && !decision) begin
                pinned_bottom <= 1'b1;
                term <= NOMINAL;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
