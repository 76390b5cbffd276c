// Offset nulling of both summers by a binary search on the data-slicer majority.
module offset_null (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       second_pass,   // start from the present codes with a shorter window
  input  logic [7:0] word,          // one word a clk200 cycle
  output logic [5:0] ofs_e,
  output logic [5:0] ofs_o,
  output logic       busy,
  output logic       done
);

  localparam logic [5:0] ZERO_CODE = 6'd32;
  localparam int SETTLE_WORDS = 8;
  localparam int FIRST_WINDOW = 256;    // words, 1024 bits a slicer
  localparam int SECOND_WINDOW = 96;    // words, 384 bits a slicer

  localparam logic [1:0] IDLE = 2'd0, SETTLE = 2'd1, COUNT = 2'd2, STEP = 2'd3;

  logic [1:0] state;
  logic [8:0] timer;
  logic [8:0] window;
  logic [10:0] ones_e, ones_o;
  logic [2:0] step_index;           // 5..0, step of 16, 8, 4, 2, 1, 1
  logic [4:0] step;

  assign step = (step_index == 3'd0) ? 5'd1 : 5'(1 << (step_index - 3'd1));

  function automatic logic [2:0] count_ones4(input logic [3:0] bits);
    return {2'b00, bits[0]} + {2'b00, bits[1]} + {2'b00, bits[2]} + {2'b00, bits[3]};
  endfunction

  // positive majority means the summed offset is above zero, so the code goes down
  function automatic logic [5:0] next_code(input logic [5:0] code, input logic positive,
                                           input logic [4:0] size);
    logic [6:0] wide;
    if (positive) begin
      wide = {1'b0, code} - {2'b00, size};
      return wide[6] ? 6'd0 : wide[5:0];
    end else begin
      wide = {1'b0, code} + {2'b00, size};
      return wide[6] ? 6'd63 : wide[5:0];
    end
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      window <= '0;
      ones_e <= '0;
      ones_o <= '0;
      step_index <= '0;
      ofs_e <= ZERO_CODE;
      ofs_o <= ZERO_CODE;
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        state <= SETTLE;
        busy <= 1'b1;
        timer <= '0;
        step_index <= 3'd5;
        window <= second_pass ? 9'(SECOND_WINDOW) : 9'(FIRST_WINDOW);
        if (!second_pass) begin
          ofs_e <= ZERO_CODE;
          ofs_o <= ZERO_CODE;
        end
      end else begin
        case (state)
          SETTLE: begin
            timer <= timer + 1'b1;
            ones_e <= '0;
            ones_o <= '0;
            if (timer == 9'(SETTLE_WORDS - 1)) begin
              timer <= '0;
              state <= COUNT;
            end
          end

          COUNT: begin
            ones_e <= ones_e + 11'(count_ones4({word[6], word[4], word[2], word[0]}));
            ones_o <= ones_o + 11'(count_ones4({word[7], word[5], word[3], word[1]}));
            timer <= timer + 1'b1;
            if (timer == window - 1'b1) state <= STEP;
          end

          STEP: begin
            // more than half of 4*window bits high
            ofs_e <= next_code(ofs_e, ones_e > {window, 1'b0}, step);
            ofs_o <= next_code(ofs_o, ones_o > {window, 1'b0}, step);
            timer <= '0;
            if (step_index == 3'd0) begin
              state <= IDLE;
              busy <= 1'b0;
              done <= 1'b1;
            end else begin
              step_index <= step_index - 1'b1;
              state <= SETTLE;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
