`timescale 1ns / 1ps

module calibrator_dual (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        LONG,
  input  logic        BIT_RAW_A,
  input  logic        BIT_RAW_B,
  output logic        BIT,
  output logic        DONE,
  output logic        RANGE_A,
  output logic        RANGE_B,
  output logic [3:0]  CODE_A,
  output logic [3:0]  CODE_B,
  output logic [10:0] LOG_COUNT_A,
  output logic [10:0] LOG_COUNT_B,
  output logic        LOG_STROBE_A,
  output logic        LOG_STROBE_B
);

  logic bit_a;
  logic bit_b;
  logic done_a;
  logic done_b;

  // channels
  calibrator channel_a (
    .CLK        (CLK),
    .RST_N      (RST_N),
    .EN         (EN),
    .LONG       (LONG),
    .BIT_RAW    (BIT_RAW_A),
    .BIT        (bit_a),
    .DONE       (done_a),
    .RANGE      (RANGE_A),
    .CODE       (CODE_A),
    .LOG_COUNT  (LOG_COUNT_A),
    .LOG_STROBE (LOG_STROBE_A)
  );

  calibrator channel_b (
    .CLK        (CLK),
    .RST_N      (RST_N),
    .EN         (EN),
    .LONG       (LONG),
    .BIT_RAW    (BIT_RAW_B),
    .BIT        (bit_b),
    .DONE       (done_b),
    .RANGE      (RANGE_B),
    .CODE       (CODE_B),
    .LOG_COUNT  (LOG_COUNT_B),
    .LOG_STROBE (LOG_STROBE_B)
  );

  // combined bit
  // each channel's BIT is its sample gated by its own DONE, so the exclusive-or
  // is gated once more to stay 0 until both have finished
  assign DONE = done_a & done_b;
  assign BIT  = (bit_a ^ bit_b) & DONE;

endmodule
