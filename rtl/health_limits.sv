// provisional cutoffs; tools/health_limits.tcl will generate this file
package health_limits;

  localparam int REPETITION_CUTOFF_CHANNEL = 49;
  localparam int REPETITION_CUTOFF_BIT     = 41;

  localparam int PROPORTION_WINDOW         = 1024;
  localparam int PROPORTION_CUTOFF_CHANNEL = 685;
  localparam int PROPORTION_CUTOFF_BIT     = 625;

  localparam int LONG_WINDOW = 65536;
  localparam int LONG_CUTOFF = 37596;

  // agreement counts of a bit with the bit LAG clocks earlier over LAG_WINDOW
  // pairs, allowed from LAG_LOW to LAG_HIGH inclusive; lag 1 in bits 10:0
  localparam int LAG_WINDOW = 1024;
  localparam int LAGS       = 16;
  localparam logic [LAGS*11-1:0] LAG_LOW  = {LAGS{11'd256}};
  localparam logic [LAGS*11-1:0] LAG_HIGH = {LAGS{11'd717}};

  // agreement count of the two channels at lag 0 over LAG_WINDOW bits, allowed
  // from AGREEMENT_LOW to AGREEMENT_HIGH inclusive
  localparam int AGREEMENT_LOW  = 400;
  localparam int AGREEMENT_HIGH = 624;

endpackage
