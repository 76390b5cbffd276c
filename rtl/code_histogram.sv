// Visit histogram of a 6-bit code and its most visited bin.
module code_histogram (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       sample,
  input  logic [5:0] code,
  input  logic       find,          // starts the 64-cycle scan
  output logic       full,          // 256 samples since the last clear
  output logic       found,         // one-cycle pulse, best valid
  output logic [5:0] best
);

  localparam int SAMPLES = 256;

  logic [8:0] visits [64];
  logic [8:0] count;
  logic       scanning;
  logic [5:0] index;
  logic [8:0] best_count;

  assign full = (count == 9'(SAMPLES));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 64; i++) visits[i] <= '0;
      count <= '0;
    end else if (clear) begin
      for (int i = 0; i < 64; i++) visits[i] <= '0;
      count <= '0;
    end else if (sample && !full && !scanning) begin
      visits[code] <= visits[code] + 1'b1;
      count <= count + 1'b1;
    end
  end

  // SCAN
  // ties keep the lower code, and an empty histogram keeps the present code
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scanning <= 1'b0;
      index <= '0;
      best <= '0;
      best_count <= '0;
      found <= 1'b0;
    end else begin
      found <= 1'b0;
      if (find && !scanning) begin
        scanning <= 1'b1;
        index <= '0;
        best <= code;
        best_count <= '0;
      end else if (scanning) begin
        if (visits[index] > best_count) begin
          best <= index;
          best_count <= visits[index];
        end
        index <= index + 1'b1;
        if (index == 6'd63) begin
          scanning <= 1'b0;
          found <= 1'b1;
        end
      end
    end
  end

endmodule
