`timescale 1ns / 1ps

// pins_in  = {CLK, RST_N, EN, LONG, BIT_RAW_A, BIT_RAW_B}, CLK in bit 5
// pins_out = {BIT, DONE, HEALTH, RANGE_A, RANGE_B, CODE_A[3:0], CODE_B[3:0], LOG_STROBE_A, LOG_STROBE_B,
//             LOG_COUNT_A[10:0], LOG_COUNT_B[10:0]}, BIT in bit 36
// ngspice's Icarus shim carries at most 32 bits a port and hangs on a wider one, so pins_out
// leaves in two ports, bits 36 to 18 and 17 to 0. The deck still lists 37 nodes, BIT first.
module calibrator_dual_cosim (
  input  wire [5:0]   pins_in,
  output wire [36:18] pins_out_high,
  output wire [17:0]  pins_out_low
);

  wire        bit_out;
  wire        done;
  wire        health;
  wire        range_a;
  wire        range_b;
  wire [3:0]  code_a;
  wire [3:0]  code_b;
  wire        log_strobe_a;
  wire        log_strobe_b;
  wire [10:0] log_count_a;
  wire [10:0] log_count_b;

  calibrator_dual core (
    .CLK          (pins_in[5]),
    .RST_N        (pins_in[4]),
    .EN           (pins_in[3]),
    .LONG         (pins_in[2]),
    .BIT_RAW_A    (pins_in[1]),
    .BIT_RAW_B    (pins_in[0]),
    .BIT          (bit_out),
    .DONE         (done),
    .HEALTH       (health),
    .RANGE_A      (range_a),
    .RANGE_B      (range_b),
    .CODE_A       (code_a),
    .CODE_B       (code_b),
    .LOG_COUNT_A  (log_count_a),
    .LOG_COUNT_B  (log_count_b),
    .LOG_STROBE_A (log_strobe_a),
    .LOG_STROBE_B (log_strobe_b)
  );

  assign {pins_out_high, pins_out_low} = {bit_out, done, health, range_a, range_b, code_a, code_b,
                                          log_strobe_a, log_strobe_b, log_count_a, log_count_b};

endmodule
