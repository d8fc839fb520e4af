`timescale 1ns / 1ps

module health_test
  import health_limits::*;
#(
  parameter int REPETITION_CUTOFF = REPETITION_CUTOFF_CHANNEL,
  parameter int PROPORTION_CUTOFF = PROPORTION_CUTOFF_CHANNEL,
  // the long proportion and lag counts run on a channel's own decisions only
  parameter bit CHANNEL = 1'b1
) (
  input  logic                           CLK,
  input  logic                           RESET_N,
  input  logic                           RUN,
  input  logic [$clog2(LONG_WINDOW)-1:0] POSITION,
  input  logic                           SAMPLE,
  output logic                           ALARM
);

  localparam int LAG_FIELD = $bits(LAG_LOW) / LAGS;

  logic repetition_alarm;
  logic proportion_alarm;
  logic long_alarm;
  logic lag_alarm;

  // repetition count
  // A run length of 0 marks the first sample after RUN rises.
  localparam int RUN_BITS = $clog2(REPETITION_CUTOFF + 1);

  logic                last;
  logic [RUN_BITS-1:0] run_length;

  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) begin
      last             <= 1'b0;
      run_length       <= '0;
      repetition_alarm <= 1'b0;
    end else if (!RUN) begin
      last       <= 1'b0;
      run_length <= '0;
    end else begin
      last <= SAMPLE;
      if (run_length != '0 && SAMPLE == last) begin
        if (run_length < RUN_BITS'(REPETITION_CUTOFF)) run_length <= run_length + 1'b1;
        if (run_length >= RUN_BITS'(REPETITION_CUTOFF - 1)) repetition_alarm <= 1'b1;
      end else begin
        run_length <= RUN_BITS'(1);
      end
    end

  // adaptive proportion count of the window's first value
  // The window counts need no clearing by RUN, because RUN low holds POSITION
  // at the start of a window.
  localparam int PROPORTION_POSITION_BITS = $clog2(PROPORTION_WINDOW);
  localparam int PROPORTION_BITS          = $clog2(PROPORTION_CUTOFF + 1);

  logic                       proportion_value;
  logic [PROPORTION_BITS-1:0] proportion_count;

  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) begin
      proportion_value <= 1'b0;
      proportion_count <= '0;
      proportion_alarm <= 1'b0;
    end else if (POSITION[PROPORTION_POSITION_BITS-1:0] == '0) begin
      proportion_value <= SAMPLE;
      proportion_count <= PROPORTION_BITS'(1);
    end else if (SAMPLE == proportion_value) begin
      if (proportion_count < PROPORTION_BITS'(PROPORTION_CUTOFF)) proportion_count <= proportion_count + 1'b1;
      if (RUN && proportion_count >= PROPORTION_BITS'(PROPORTION_CUTOFF - 1)) proportion_alarm <= 1'b1;
    end

  generate
    if (CHANNEL) begin : channel_tests

      // long proportion count of either value
      // Only the ones are counted. The zeros are the rest of the samples so far.
      localparam int LONG_BITS = $bits(POSITION);

      logic [LONG_BITS-1:0] ones;
      logic [LONG_BITS:0]   ones_now;
      logic [LONG_BITS:0]   zeros_now;

      assign ones_now  = ((POSITION == '0) ? '0 : {1'b0, ones}) + (LONG_BITS + 1)'(SAMPLE);
      assign zeros_now = {1'b0, POSITION} + 1'b1 - ones_now;

      always_ff @(posedge CLK or negedge RESET_N)
        if (!RESET_N) begin
          ones       <= '0;
          long_alarm <= 1'b0;
        end else begin
          ones <= ones_now[LONG_BITS-1:0];
          if (RUN && (ones_now >= (LONG_BITS + 1)'(LONG_CUTOFF) || zeros_now >= (LONG_BITS + 1)'(LONG_CUTOFF)))
            long_alarm <= 1'b1;
        end

      // lag counts
      // A pair counts only when both its samples lie in the window, so lag L
      // has LAG_WINDOW - L pairs and every window is judged at its last sample.
      localparam int LAG_POSITION_BITS = $clog2(LAG_WINDOW);

      logic [LAG_POSITION_BITS-1:0] lag_position;
      logic [LAGS-1:0]              history;
      logic [LAGS-1:0]              outside;

      assign lag_position = POSITION[LAG_POSITION_BITS-1:0];

      always_ff @(posedge CLK or negedge RESET_N)
        if (!RESET_N) history <= '0;
        else          history <= {history[LAGS-2:0], SAMPLE};

      for (genvar lag = 1; lag <= LAGS; lag++) begin : lags
        localparam logic [LAG_FIELD-1:0] LOW  = LAG_LOW[(lag - 1) * LAG_FIELD +: LAG_FIELD];
        localparam logic [LAG_FIELD-1:0] HIGH = LAG_HIGH[(lag - 1) * LAG_FIELD +: LAG_FIELD];

        // at most LAG_WINDOW - 1 pairs, so the count fits the position's width
        logic [LAG_POSITION_BITS-1:0] agreements;
        logic [LAG_POSITION_BITS-1:0] agreements_now;

        assign agreements_now = (lag_position == '0) ? '0
          : agreements + LAG_POSITION_BITS'(lag_position >= LAG_POSITION_BITS'(lag) && SAMPLE == history[lag - 1]);

        always_ff @(posedge CLK or negedge RESET_N)
          if (!RESET_N) agreements <= '0;
          else          agreements <= agreements_now;

        assign outside[lag - 1] = LAG_FIELD'(agreements_now) < LOW || LAG_FIELD'(agreements_now) > HIGH;
      end

      always_ff @(posedge CLK or negedge RESET_N)
        if (!RESET_N) lag_alarm <= 1'b0;
        else if (RUN && lag_position == LAG_POSITION_BITS'(LAG_WINDOW - 1) && outside != '0) lag_alarm <= 1'b1;

    end else begin : stream_tests
      assign long_alarm = 1'b0;
      assign lag_alarm  = 1'b0;
    end
  endgenerate

  assign ALARM = repetition_alarm | proportion_alarm | long_alarm | lag_alarm;

endmodule
