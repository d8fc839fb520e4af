`timescale 1ns / 1ps

// pins_in  = {CLK, RST_N, EN, LONG, BIT_RAW}, CLK in bit 4
// pins_out = {BIT, DONE, RANGE, CODE[3:0], LOG_STROBE, LOG_COUNT[10:0]}, BIT in bit 18
module calibrator_cosim (
  input  wire [4:0]  pins_in,
  output wire [18:0] pins_out
);

  wire        bit_out;
  wire        done;
  wire        range_flag;
  wire [3:0]  code;
  wire        log_strobe;
  wire [10:0] log_count;

  calibrator core (
    .CLK        (pins_in[4]),
    .RST_N      (pins_in[3]),
    .EN         (pins_in[2]),
    .LONG       (pins_in[1]),
    .BIT_RAW    (pins_in[0]),
    .BIT        (bit_out),
    .DONE       (done),
    .RANGE      (range_flag),
    .CODE       (code),
    .LOG_COUNT  (log_count),
    .LOG_STROBE (log_strobe)
  );

  assign pins_out = {bit_out, done, range_flag, code, log_strobe, log_count};

endmodule
