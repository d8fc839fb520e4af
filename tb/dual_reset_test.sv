`timescale 1ns / 1ps

module dual_reset_lane (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        LONG,
  output logic [36:0] OUTPUTS
);

  logic        raw_a;
  logic        raw_b;
  logic        bit_out;
  logic        done;
  logic        health;
  logic        range_a;
  logic        range_b;
  logic [3:0]  code_a;
  logic [3:0]  code_b;
  logic [10:0] log_count_a;
  logic [10:0] log_count_b;
  logic        log_strobe_a;
  logic        log_strobe_b;
  logic        osc_a;
  logic        osc_b;

  calibrator_dual dut (
    .CLK(CLK), .RST_N(RST_N), .EN(EN), .LONG(LONG), .BIT_RAW_A(raw_a), .BIT_RAW_B(raw_b),
    .BIT(bit_out), .DONE(done), .HEALTH(health), .RANGE_A(range_a), .RANGE_B(range_b), .CODE_A(code_a), .CODE_B(code_b),
    .LOG_COUNT_A(log_count_a), .LOG_COUNT_B(log_count_b), .LOG_STROBE_A(log_strobe_a), .LOG_STROBE_B(log_strobe_b)
  );

  tanseed_model model_a (.CLK(CLK), .EN(EN), .CODE(code_a), .BIT_RAW(raw_a), .OSC(osc_a));
  tanseed_model model_b (.CLK(CLK), .EN(EN), .CODE(code_b), .BIT_RAW(raw_b), .OSC(osc_b));

  assign OUTPUTS = {bit_out, done, health, range_a, range_b, code_a, code_b, log_strobe_a, log_strobe_b,
                    log_count_a, log_count_b};

endmodule

module dual_reset_test;

  localparam real PERIOD = 500.0;
  localparam int  HELD = 4;
  localparam int  WATCHED = 40;
  localparam int  STROBE_A = 23;
  localparam int  STROBE_B = 22;

  // every input starts unknown, the clock too
  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic en_low = 1'bx;
  logic en_high = 1'bx;
  logic long_low = 1'bx;
  logic long_high = 1'bx;
  bit   clock_on = 0;

  logic [36:0] disabled_outputs;
  logic [36:0] enabled_outputs;

  // EN low with LONG high, and EN high with LONG low
  dual_reset_lane disabled (.CLK(clk), .RST_N(rst_n), .EN(en_low), .LONG(long_high), .OUTPUTS(disabled_outputs));
  dual_reset_lane enabled (.CLK(clk), .RST_N(rst_n), .EN(en_high), .LONG(long_low), .OUTPUTS(enabled_outputs));

  // unknown output bits
  bit      watching = 0;
  int      looks = 0;
  int      unknowns = 0;
  int      disabled_unknowns = 0;
  int      enabled_unknowns = 0;
  realtime first_unknown = 0;
  int      strobes = 0;

  function automatic int unknown_bits(input logic [36:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 37; i++)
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
      if (clk === 1'b1 && enabled_outputs[STROBE_A] === 1'b1 && enabled_outputs[STROBE_B] === 1'b1) strobes++;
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

    // a watch that never reached the end of both first steps proves nothing
    if (looks < 2 * (HELD + WATCHED) || strobes == 0)
      $fatal(1, "dual reset test: %0d looks and %0d strobes, the watch did not run as planned", looks, strobes);

    $display("dual reset test: %0d looks at 37 outputs of each lane over %0d clocks after the release", looks, WATCHED);
    $display("  EN low, LONG high    %0d unknown bits", disabled_unknowns);
    $display("  EN high, LONG low    %0d unknown bits", enabled_unknowns);
    if (unknowns > 0) $display("  first unknown at %0.0f ns", first_unknown);
    $display("logic.dual_reset_unknowns = %0d", unknowns);
    $finish;
  end

  always begin
    wait (clock_on);
    #(PERIOD / 2) clk = ~clk;
  end

endmodule
