`timescale 1ns / 1ps

module calibrator_dual
  import health_limits::*;
(
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        LONG,
  input  logic        BIT_RAW_A,
  input  logic        BIT_RAW_B,
  output logic        BIT,
  output logic        DONE,
  output logic        HEALTH,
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

  // reset synchroniser and sample count, as each channel has them
  logic [1:0] reset_sync;
  logic       reset_n;
  logic       long_steps;
  logic       captured;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      long_steps <= 1'b0;
      captured   <= 1'b0;
    end else if (!captured) begin
      long_steps <= LONG;
      captured   <= 1'b1;
    end

  // health tests
  // They run on the calibrated decisions once both searches have ended, and
  // are masked in the 16-sample mode, where a channel sits near 0.66 ones.
  // Each alarm holds until RST_N, through EN low.
  logic testing;
  logic alarm_a;
  logic alarm_b;
  logic alarm_bit;
  logic alarm_agreement;
  logic [$clog2(LONG_WINDOW)-1:0] position;

  assign testing = done_a & done_b & long_steps;

  health_window window (
    .CLK      (CLK),
    .RESET_N  (reset_n),
    .RUN      (testing),
    .POSITION (position)
  );

  health_test #(
    .REPETITION_CUTOFF (REPETITION_CUTOFF_CHANNEL),
    .PROPORTION_CUTOFF (PROPORTION_CUTOFF_CHANNEL),
    .CHANNEL           (1'b1)
  ) health_a (
    .CLK      (CLK),
    .RESET_N  (reset_n),
    .RUN      (testing),
    .POSITION (position),
    .SAMPLE   (bit_a),
    .ALARM    (alarm_a)
  );

  health_test #(
    .REPETITION_CUTOFF (REPETITION_CUTOFF_CHANNEL),
    .PROPORTION_CUTOFF (PROPORTION_CUTOFF_CHANNEL),
    .CHANNEL           (1'b1)
  ) health_b (
    .CLK      (CLK),
    .RESET_N  (reset_n),
    .RUN      (testing),
    .POSITION (position),
    .SAMPLE   (bit_b),
    .ALARM    (alarm_b)
  );

  health_test #(
    .REPETITION_CUTOFF (REPETITION_CUTOFF_BIT),
    .PROPORTION_CUTOFF (PROPORTION_CUTOFF_BIT),
    .CHANNEL           (1'b0)
  ) health_bit (
    .CLK      (CLK),
    .RESET_N  (reset_n),
    .RUN      (testing),
    .POSITION (position),
    .SAMPLE   (bit_a ^ bit_b),
    .ALARM    (alarm_bit)
  );

  health_agreement agreement (
    .CLK      (CLK),
    .RESET_N  (reset_n),
    .RUN      (testing),
    .POSITION (position),
    .SAMPLE_A (bit_a),
    .SAMPLE_B (bit_b),
    .ALARM    (alarm_agreement)
  );

  assign HEALTH = alarm_a | alarm_b | alarm_bit | alarm_agreement;

  // combined bit
  // each channel's BIT is its sample gated by its own DONE, so the exclusive-or
  // is gated once more to stay 0 until both have finished
  assign DONE = done_a & done_b & ~HEALTH;
  assign BIT  = (bit_a ^ bit_b) & DONE;

endmodule
