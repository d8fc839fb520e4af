`timescale 1ns / 1ps

module health_agreement
  import health_limits::*;
(
  input  logic CLK,
  input  logic RESET_N,
  input  logic RUN,
  input  logic SAMPLE_A,
  input  logic SAMPLE_B,
  output logic ALARM
);

  localparam int POSITION_BITS = $clog2(LAG_WINDOW);
  localparam int COUNT_BITS    = $clog2(LAG_WINDOW + 1);

  logic [POSITION_BITS-1:0] position;
  logic [COUNT_BITS-1:0]    agreements;
  logic [COUNT_BITS-1:0]    agreements_next;

  assign agreements_next = agreements + COUNT_BITS'(SAMPLE_A == SAMPLE_B);

  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) begin
      position   <= '0;
      agreements <= '0;
      ALARM      <= 1'b0;
    end else if (!RUN) begin
      position   <= '0;
      agreements <= '0;
    end else if (position == POSITION_BITS'(LAG_WINDOW - 1)) begin
      position   <= '0;
      agreements <= '0;
      if (agreements_next < COUNT_BITS'(AGREEMENT_LOW) || agreements_next > COUNT_BITS'(AGREEMENT_HIGH))
        ALARM <= 1'b1;
    end else begin
      position   <= position + 1'b1;
      agreements <= agreements_next;
    end

endmodule
