`timescale 1ns / 1ps

module health_test
  import health_limits::*;
#(
  parameter int REPETITION_CUTOFF = REPETITION_CUTOFF_CHANNEL,
  parameter int PROPORTION_CUTOFF = PROPORTION_CUTOFF_CHANNEL,
  // the long proportion and lag counts run on a channel's own decisions only
  parameter bit CHANNEL = 1'b1
) (
  input  logic CLK,
  input  logic RESET_N,
  input  logic RUN,
  input  logic SAMPLE,
  output logic ALARM
);

  localparam int LAG_FIELD = $bits(LAG_LOW) / LAGS;

  logic repetition_alarm;
  logic proportion_alarm;
  logic long_alarm;
  logic lag_alarm;

  // repetition count
  localparam int RUN_BITS = $clog2(REPETITION_CUTOFF + 1);

  logic                started;
  logic                last;
  logic [RUN_BITS-1:0] run_length;

  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) begin
      started          <= 1'b0;
      last             <= 1'b0;
      run_length       <= '0;
      repetition_alarm <= 1'b0;
    end else if (!RUN) begin
      started    <= 1'b0;
      last       <= 1'b0;
      run_length <= '0;
    end else begin
      started <= 1'b1;
      last    <= SAMPLE;
      if (started && SAMPLE == last) begin
        if (run_length < RUN_BITS'(REPETITION_CUTOFF)) run_length <= run_length + 1'b1;
        if (run_length >= RUN_BITS'(REPETITION_CUTOFF - 1)) repetition_alarm <= 1'b1;
      end else begin
        run_length <= RUN_BITS'(1);
      end
    end

  // adaptive proportion count of the window's first value
  localparam int PROPORTION_POSITION_BITS = $clog2(PROPORTION_WINDOW);
  localparam int PROPORTION_BITS          = $clog2(PROPORTION_CUTOFF + 1);

  logic [PROPORTION_POSITION_BITS-1:0] proportion_position;
  logic                                proportion_value;
  logic [PROPORTION_BITS-1:0]          proportion_count;

  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) begin
      proportion_position <= '0;
      proportion_value    <= 1'b0;
      proportion_count    <= '0;
      proportion_alarm    <= 1'b0;
    end else if (!RUN) begin
      proportion_position <= '0;
      proportion_value    <= 1'b0;
      proportion_count    <= '0;
    end else begin
      if (proportion_position == PROPORTION_POSITION_BITS'(PROPORTION_WINDOW - 1))
        proportion_position <= '0;
      else
        proportion_position <= proportion_position + 1'b1;

      if (proportion_position == '0) begin
        proportion_value <= SAMPLE;
        proportion_count <= PROPORTION_BITS'(1);
      end else if (SAMPLE == proportion_value) begin
        if (proportion_count < PROPORTION_BITS'(PROPORTION_CUTOFF)) proportion_count <= proportion_count + 1'b1;
        if (proportion_count >= PROPORTION_BITS'(PROPORTION_CUTOFF - 1)) proportion_alarm <= 1'b1;
      end
    end

  generate
    if (CHANNEL) begin : channel_tests

      // long proportion count of either value
      localparam int LONG_POSITION_BITS = $clog2(LONG_WINDOW);
      localparam int LONG_BITS          = $clog2(LONG_CUTOFF + 1);

      logic [LONG_POSITION_BITS-1:0] long_position;
      logic [LONG_BITS-1:0]          ones;
      logic [LONG_BITS-1:0]          zeros;

      always_ff @(posedge CLK or negedge RESET_N)
        if (!RESET_N) begin
          long_position <= '0;
          ones          <= '0;
          zeros         <= '0;
          long_alarm    <= 1'b0;
        end else if (!RUN) begin
          long_position <= '0;
          ones          <= '0;
          zeros         <= '0;
        end else begin
          if (long_position == LONG_POSITION_BITS'(LONG_WINDOW - 1)) long_position <= '0;
          else long_position <= long_position + 1'b1;

          if (long_position == '0) begin
            ones  <= LONG_BITS'(SAMPLE);
            zeros <= LONG_BITS'(!SAMPLE);
          end else if (SAMPLE) begin
            if (ones < LONG_BITS'(LONG_CUTOFF)) ones <= ones + 1'b1;
            if (ones >= LONG_BITS'(LONG_CUTOFF - 1)) long_alarm <= 1'b1;
          end else begin
            if (zeros < LONG_BITS'(LONG_CUTOFF)) zeros <= zeros + 1'b1;
            if (zeros >= LONG_BITS'(LONG_CUTOFF - 1)) long_alarm <= 1'b1;
          end
        end

      // lag counts
      // The first LAGS samples only fill the history, so that every window
      // holds LAG_WINDOW pairs at every lag.
      localparam int LAG_POSITION_BITS = $clog2(LAG_WINDOW);
      localparam int FILL_BITS         = $clog2(LAGS + 1);

      logic [LAGS-1:0]              history;
      logic [FILL_BITS-1:0]         filled;
      logic [LAG_POSITION_BITS-1:0] lag_position;
      logic                         counting;
      logic                         window_end;
      logic [LAGS-1:0]              outside;

      assign counting   = filled == FILL_BITS'(LAGS);
      assign window_end = lag_position == LAG_POSITION_BITS'(LAG_WINDOW - 1);

      always_ff @(posedge CLK or negedge RESET_N)
        if (!RESET_N) begin
          history      <= '0;
          filled       <= '0;
          lag_position <= '0;
        end else if (!RUN) begin
          history      <= '0;
          filled       <= '0;
          lag_position <= '0;
        end else begin
          history <= {history[LAGS-2:0], SAMPLE};
          if (!counting) filled <= filled + 1'b1;
          else if (window_end) lag_position <= '0;
          else lag_position <= lag_position + 1'b1;
        end

      for (genvar lag = 0; lag < LAGS; lag++) begin : lags
        localparam logic [LAG_FIELD-1:0] LOW  = LAG_LOW[lag * LAG_FIELD +: LAG_FIELD];
        localparam logic [LAG_FIELD-1:0] HIGH = LAG_HIGH[lag * LAG_FIELD +: LAG_FIELD];

        logic [LAG_FIELD-1:0] agreements;
        logic                 alarm;

        always_ff @(posedge CLK or negedge RESET_N)
          if (!RESET_N) begin
            agreements <= '0;
            alarm      <= 1'b0;
          end else if (!RUN || !counting) begin
            agreements <= '0;
          end else if (window_end) begin
            agreements <= '0;
            if (agreements + LAG_FIELD'(SAMPLE == history[lag]) < LOW
                || agreements + LAG_FIELD'(SAMPLE == history[lag]) > HIGH)
              alarm <= 1'b1;
          end else if (SAMPLE == history[lag]) begin
            agreements <= agreements + 1'b1;
          end

        assign outside[lag] = alarm;
      end

      assign lag_alarm = |outside;

    end else begin : stream_tests
      assign long_alarm = 1'b0;
      assign lag_alarm  = 1'b0;
    end
  endgenerate

  assign ALARM = repetition_alarm | proportion_alarm | long_alarm | lag_alarm;

endmodule
