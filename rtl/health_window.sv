`timescale 1ns / 1ps

module health_window
  import health_limits::*;
(
  input  logic                           CLK,
  input  logic                           RESET_N,
  input  logic                           RUN,
  output logic [$clog2(LONG_WINDOW)-1:0] POSITION
);

  // One count frames every window of every test. The 1,024-sample windows
  // are its low bits, because both window lengths are powers of two.
  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N)                                            POSITION <= '0;
    else if (!RUN)                                           POSITION <= '0;
    else if (POSITION == $bits(POSITION)'(LONG_WINDOW - 1)) POSITION <= '0;
    else                                                     POSITION <= POSITION + 1'b1;

endmodule
