// Sign-sign LMS coefficient: 4-bit pre-counter ahead of a 6-bit up/down counter.
module lms_engine #(
  parameter int WIDTH = 6,
  parameter int MAX_CODE = 63,
  parameter int RESET_CODE = 0,
  parameter bit WRAP = 1'b0,            // circular code, counts modulo 2**WIDTH
  parameter int MIN_GAP = 0             // cycles from one step to the next, 0 for none
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             load,        // takes load_code, clears the pre-counter
  input  logic [WIDTH-1:0] load_code,
  input  logic             freeze,
  input  logic signed [2:0] vote,       // net vote of one word, -2..+2
  output logic [WIDTH-1:0] code,
  output logic             stepped      // pre-counter overflow, also at a saturated end
);

  localparam logic [3:0] PRE_MID = 4'd8;

  logic [3:0] pre;
  logic signed [5:0] sum;
  logic [7:0] gap;
  logic ready;

  assign sum = $signed({2'b00, pre}) + vote;
  assign ready = (MIN_GAP == 0) || (gap >= 8'(MIN_GAP));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pre <= PRE_MID;
      code <= WIDTH'(RESET_CODE);
      stepped <= 1'b0;
      gap <= '0;
    end else if (load) begin
      pre <= PRE_MID;
      code <= load_code;
      stepped <= 1'b0;
      gap <= '0;
    end else if (freeze) begin
      stepped <= 1'b0;
    end else begin
      stepped <= 1'b0;
      if (!ready) gap <= gap + 1'b1;

      // a step that comes too early waits with the pre-counter held at its end
      if (sum >= 6'sd16) begin
        if (ready) begin
          pre <= PRE_MID;
          stepped <= 1'b1;
          gap <= '0;
          // saturate at the coefficient's own range unless the code is circular
          if (WRAP || code < WIDTH'(MAX_CODE))
            code <= code + 1'b1;
        end else begin
          pre <= 4'd15;
        end
      end else if (sum <= 6'sd0) begin
        if (ready) begin
          pre <= PRE_MID;
          stepped <= 1'b1;
          gap <= '0;
          if (WRAP || code != '0)
            code <= code - 1'b1;
        end else begin
          pre <= 4'd1;
        end
      end else begin
        pre <= sum[3:0];
      end
    end
  end

endmodule
