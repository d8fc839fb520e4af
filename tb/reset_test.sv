`timescale 1ns / 1ps

module reset_lane (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        LONG,
  output logic [18:0] OUTPUTS
);

  logic        bit_raw;
  logic        bit_out;
  logic        done;
  logic        range_flag;
  logic [3:0]  code;
  logic [10:0] log_count;
  logic        log_strobe;
  logic        osc;

  calibrator dut (
    .CLK(CLK), .RST_N(RST_N), .EN(EN), .LONG(LONG), .BIT_RAW(bit_raw),
    .BIT(bit_out), .DONE(done), .RANGE(range_flag), .CODE(code),
    .LOG_COUNT(log_count), .LOG_STROBE(log_strobe)
  );

  tanseed_model model (.CLK(CLK), .EN(EN), .CODE(code), .BIT_RAW(bit_raw), .OSC(osc));

  assign OUTPUTS = {bit_out, done, range_flag, code, log_count, log_strobe};

endmodule

module reset_test;

  localparam real PERIOD = 500.0;
  localparam int  HELD = 4;
  localparam int  WATCHED = 40;

  // every input starts unknown, the clock too
  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic en_low = 1'bx;
  logic en_high = 1'bx;
  logic long_low = 1'bx;
  logic long_high = 1'bx;
  bit   clock_on = 0;

  logic [18:0] disabled_outputs;
  logic [18:0] enabled_outputs;

  // EN low with LONG high, and EN high with LONG low
  reset_lane disabled (.CLK(clk), .RST_N(rst_n), .EN(en_low), .LONG(long_high), .OUTPUTS(disabled_outputs));
  reset_lane enabled (.CLK(clk), .RST_N(rst_n), .EN(en_high), .LONG(long_low), .OUTPUTS(enabled_outputs));

  // unknown output bits
  bit      watching = 0;
  int      looks = 0;
  int      unknowns = 0;
  int      disabled_unknowns = 0;
  int      enabled_unknowns = 0;
  realtime first_unknown = 0;
  int      strobes = 0;

  function automatic int unknown_bits(input logic [18:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 19; i++)
      if ($isunknown(value[i])) count++;
    return count;
  endfunction

  task automatic look();
    int disabled_count;
    int enabled_count;
    disabled_count = unknown_bits(disabled_outputs);
    enabled_count = unknown_bits(enabled_outputs);
    if (disabled_count + enabled_count > 0 && unknowns == 0) first_unknown = $realtime;
    disabled_unknowns += disabled_count;
    enabled_unknowns += enabled_count;
    unknowns += disabled_count + enabled_count;
    looks++;
  endtask

  always @(clk) begin
    #1;
    if (watching) begin
      look();
      if (clk === 1'b1 && enabled_outputs[0] === 1'b1) strobes++;
    end
  end

  initial begin
    #(3 * PERIOD);

    // reset, then the other inputs and the clock
    rst_n = 1'b0;
    #1;
    watching = 1;
    look();
    #99;
    en_low = 1'b0;
    en_high = 1'b1;
    long_low = 1'b0;
    long_high = 1'b1;
    #1;
    look();
    #99;
    clk = 1'b0;
    clock_on = 1;

    repeat (HELD) @(posedge clk);
    #100;
    rst_n = 1'b1;
    repeat (WATCHED) @(posedge clk);
    #2;
    watching = 0;

    // a watch that never reached the first step's end proves nothing
    if (looks < 2 * (HELD + WATCHED) || strobes == 0)
      $fatal(1, "reset test: %0d looks and %0d strobes, the watch did not run as planned", looks, strobes);

    $display("reset test: %0d looks at 19 outputs of each lane over %0d clocks after the release", looks, WATCHED);
    $display("  EN low, LONG high    %0d unknown bits", disabled_unknowns);
    $display("  EN high, LONG low    %0d unknown bits", enabled_unknowns);
    if (unknowns > 0) $display("  first unknown at %0.0f ns", first_unknown);
    $display("logic.reset_unknowns = %0d", unknowns);
    $finish;
  end

  always begin
    wait (clock_on);
    #(PERIOD / 2) clk = ~clk;
  end

endmodule
