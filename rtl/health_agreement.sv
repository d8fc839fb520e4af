`timescale 1ns / 1ps

module health_agreement
  import health_limits::*;
(
  input  logic                           CLK,
  input  logic                           RESET_N,
  input  logic                           RUN,
  input  logic [$clog2(LONG_WINDOW)-1:0] POSITION,
  input  logic                           SAMPLE_A,
  input  logic                           SAMPLE_B,
  output logic                           ALARM
);

  localparam int POSITION_BITS = $clog2(LAG_WINDOW);
  localparam int COUNT_BITS    = $clog2(LAG_WINDOW + 1);

  logic [POSITION_BITS-1:0] position;
  logic [COUNT_BITS-1:0]    agreements;
  logic [COUNT_BITS-1:0]    agreements_now;

  assign position       = POSITION[POSITION_BITS-1:0];
  assign agreements_now = ((position == '0) ? '0 : agreements) + COUNT_BITS'(SAMPLE_A == SAMPLE_B);

  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) begin
      agreements <= '0;
      ALARM      <= 1'b0;
    end else begin
      agreements <= agreements_now;
      if (RUN && position == POSITION_BITS'(LAG_WINDOW - 1)
          && (agreements_now < COUNT_BITS'(AGREEMENT_LOW) || agreements_now > COUNT_BITS'(AGREEMENT_HIGH)))
        ALARM <= 1'b1;
    end

endmodule
