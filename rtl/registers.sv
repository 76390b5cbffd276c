// Register block: control, status, codes and checker counts.
module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  addr,
  input  logic        write,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  // control
  output logic        restart,
  output logic        check_clear,
  output logic        loopback,
  output logic [5:0]  freeze_force, // {phase, dlev, tap3, tap2, tap1, ap}
  // status
  input  logic        done,
  input  logic [3:0]  step,
  input  logic [3:0]  fail_step,
  input  logic [3:0]  flags,
  input  logic [3:0]  band_steps,
  input  logic [15:0] train_ticks,
  // codes
  input  logic [4:0]  term,
  input  logic [4:0]  ap,
  input  logic [2:0]  gm,
  input  logic [5:0]  tap1,
  input  logic [5:0]  tap2,
  input  logic [5:0]  tap3,
  input  logic [5:0]  dlev,
  input  logic [5:0]  ofs_e,
  input  logic [5:0]  ofs_o,
  input  logic [5:0]  phase,
  // checker
  input  logic        locked,
  input  logic [15:0] errors,
  input  logic [31:0] compared
);

  // ADDRESSES
  localparam logic [4:0] CONTROL = 5'h00, STATUS = 5'h01, FLAGS = 5'h02, TERM_AP = 5'h03,
                         TAPS12 = 5'h04, TAP3_DLEV = 5'h05, OFFSETS = 5'h06, PHASE = 5'h07,
                         TRAIN_TIME = 5'h08, CHECK_STATUS = 5'h09, CHECK_ERRORS = 5'h0a,
                         CHECK_BITS_LOW = 5'h0b, CHECK_BITS_HIGH = 5'h0c;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart <= 1'b0;
      check_clear <= 1'b0;
      loopback <= 1'b0;
      freeze_force <= '0;
    end else begin
      restart <= 1'b0;
      check_clear <= 1'b0;
      if (write && addr == CONTROL) begin
        restart <= wdata[0];
        check_clear <= wdata[1];
        loopback <= wdata[2];
        freeze_force <= wdata[9:4];
      end
    end
  end

  logic [15:0] compared_low, compared_high;
  assign compared_low = compared[15:0];
  assign compared_high = compared[31:16];

  always_comb begin
    case (addr)
      CONTROL:         rdata = {6'b0, freeze_force, 1'b0, loopback, 2'b0};
      STATUS:          rdata = {7'b0, done, fail_step, step};
      FLAGS:           rdata = {band_steps, 8'b0, flags};
      TERM_AP:         rdata = {3'b0, gm, ap, term};
      TAPS12:          rdata = {2'b0, tap2, 2'b0, tap1};
      TAP3_DLEV:       rdata = {2'b0, dlev, 2'b0, tap3};
      OFFSETS:         rdata = {2'b0, ofs_o, 2'b0, ofs_e};
      PHASE:           rdata = {10'b0, phase};
      TRAIN_TIME:      rdata = train_ticks;
      CHECK_STATUS:    rdata = {15'b0, locked};
      CHECK_ERRORS:    rdata = errors;
      CHECK_BITS_LOW:  rdata = compared_low;
      CHECK_BITS_HIGH: rdata = compared_high;
      default:         rdata = 16'h0000;
    endcase
  end

endmodule
