`timescale 1ns / 1ps

module calibrator (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        LONG,
  input  logic        BIT_RAW,
  output logic        BIT,
  output logic        DONE,
  output logic        RANGE,
  output logic [3:0]  CODE,
  output logic [10:0] LOG_COUNT,
  output logic        LOG_STROBE
);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // enable synchroniser and settling delay
  // EN clears these flops instead of RST_N, so an enable that rose long
  // before the reset release costs no second wait.
  logic [1:0] enable_sync;
  logic [4:0] settle;
  logic       enabled;
  logic       settled;

  always_ff @(posedge CLK or negedge EN)
    if (!EN) begin
      enable_sync <= 2'b00;
      settle      <= 5'b00000;
    end else begin
      enable_sync <= {enable_sync[0], 1'b1};
      settle      <= {settle[3:0], enable_sync[1]};
    end

  assign enabled = enable_sync[1];
  assign settled = settle[4];

  // decision sampled half a period away from the latch update
  logic sample;

  always_ff @(negedge CLK or negedge reset_n)
    if (!reset_n) sample <= 1'b0;
    else          sample <= BIT_RAW;

  // sample count per step, fixed at reset release
  logic long_steps;
  logic captured;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      long_steps <= 1'b0;
      captured   <= 1'b0;
    end else if (!captured) begin
      long_steps <= LONG;
      captured   <= 1'b1;
    end

  // search
  logic        searching;
  logic        finished;
  logic        at_wall;
  logic [1:0]  step;
  logic [10:0] slot;
  logic [10:0] ones;
  logic [3:0]  code;
  logic [10:0] count;
  logic        strobe;

  logic [10:0] samples;
  logic [10:0] ones_next;
  logic [3:0]  trial;
  logic [3:0]  decided;

  assign samples   = long_steps ? 11'd1024 : 11'd16;
  assign ones_next = ones + {10'b0, sample};
  assign trial     = 4'b1000 >> step;
  assign decided   = (ones_next > (samples >> 1)) ? code : (code & ~trial);

  // slot 0 drops the first sample after a code change, which was taken on the
  // old VTH, and slots 1 to N count
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      searching <= 1'b0;
      finished  <= 1'b0;
      at_wall   <= 1'b0;
      step      <= 2'd0;
      slot      <= 11'd0;
      ones      <= 11'd0;
      code      <= 4'd0;
      count     <= 11'd0;
      strobe    <= 1'b0;
    end else if (!enabled) begin
      searching <= 1'b0;
      finished  <= 1'b0;
      at_wall   <= 1'b0;
      step      <= 2'd0;
      slot      <= 11'd0;
      ones      <= 11'd0;
      code      <= 4'd0;
      count     <= 11'd0;
      strobe    <= 1'b0;
    end else begin
      strobe <= 1'b0;

      if (!searching && !finished) begin
        if (settled && captured) begin
          searching <= 1'b1;
          step      <= 2'd0;
          slot      <= 11'd0;
          ones      <= 11'd0;
          code      <= 4'b1000;
        end
      end else if (searching) begin
        if (slot != samples) begin
          slot <= slot + 11'd1;
          if (slot != 11'd0) ones <= ones_next;
        end else begin
          count  <= ones_next;
          strobe <= 1'b1;
          slot   <= 11'd0;
          ones   <= 11'd0;

          if (step == 2'd3) begin
            code      <= decided;
            searching <= 1'b0;
            finished  <= 1'b1;
            at_wall   <= (decided == 4'd0) || (decided == 4'd15);
          end else begin
            code <= decided | (trial >> 1);
            step <= step + 2'd1;
          end
        end
      end
    end

  // outputs
  // DONE is gated by the EN pin as well, so that it drops before the
  // synchroniser has seen the falling edge
  assign DONE       = finished & EN;
  assign BIT        = sample & DONE;
  assign RANGE      = at_wall;
  assign CODE       = code;
  assign LOG_COUNT  = count;
  assign LOG_STROBE = strobe;

endmodule
