`timescale 1ns / 1fs

// Two-channel runs of the model bench: calibrated pairs through the dual's
// logic and its health test, uncoupled and at the cross term +coupling=K, and
// pairs of a channel moved into a periodic window beside a chaotic partner.
module dual_bench;

  localparam real PERIOD = 500.0;
  localparam int  PAIRS = 2;
  localparam int  WINDOW_STATES = 200;
  localparam int  MOST_ALARMS = 16;

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  logic long_steps = 1'b1;
  real  coupling = 0.0;
  string out;

  // calibrated pairs: 0 uncoupled, 1 at the cross term
  logic [PAIRS-1:0] en = '0;
  logic [PAIRS-1:0] rst_n = '0;
  logic [PAIRS-1:0] raw_a;
  logic [PAIRS-1:0] raw_b;
  logic [PAIRS-1:0] bit_out;
  logic [PAIRS-1:0] done;
  logic [PAIRS-1:0] health;
  logic [PAIRS-1:0] range_a;
  logic [PAIRS-1:0] range_b;
  logic [3:0]       code_a [PAIRS];
  logic [3:0]       code_b [PAIRS];

  for (genvar pair = 0; pair < PAIRS; pair++) begin : calibrated
    logic        osc_a;
    logic        osc_b;
    logic [10:0] count_a;
    logic [10:0] count_b;
    logic        strobe_a;
    logic        strobe_b;

    tanseed_model channel_a (.CLK(clk), .EN(en[pair]), .CODE(code_a[pair]), .BIT_RAW(raw_a[pair]), .OSC(osc_a));
    tanseed_model channel_b (.CLK(clk), .EN(en[pair]), .CODE(code_b[pair]), .BIT_RAW(raw_b[pair]), .OSC(osc_b));

    always @(channel_b.state) channel_a.partner_state = channel_b.state;
    always @(channel_a.state) channel_b.partner_state = channel_a.state;

    calibrator_dual core (
      .CLK(clk), .RST_N(rst_n[pair]), .EN(en[pair]), .LONG(long_steps),
      .BIT_RAW_A(raw_a[pair]), .BIT_RAW_B(raw_b[pair]), .BIT(bit_out[pair]), .DONE(done[pair]),
      .HEALTH(health[pair]), .RANGE_A(range_a[pair]), .RANGE_B(range_b[pair]),
      .CODE_A(code_a[pair]), .CODE_B(code_b[pair]), .LOG_COUNT_A(count_a), .LOG_COUNT_B(count_b),
      .LOG_STROBE_A(strobe_a), .LOG_STROBE_B(strobe_b));
  end

  // window pairs: 0 uncoupled, 1 at the cross term
  logic [PAIRS-1:0] window_en = '0;
  logic [PAIRS-1:0] window_osc;

  for (genvar pair = 0; pair < PAIRS; pair++) begin : window
    logic raw_periodic;
    logic raw_partner;
    logic osc_partner;

    tanseed_model periodic (.CLK(clk), .EN(window_en[pair]), .CODE(4'd8), .BIT_RAW(raw_periodic),
                            .OSC(window_osc[pair]));
    tanseed_model partner (.CLK(clk), .EN(window_en[pair]), .CODE(4'd8), .BIT_RAW(raw_partner),
                           .OSC(osc_partner));

    always @(partner.state) periodic.partner_state = partner.state;
    always @(periodic.state) partner.partner_state = periodic.state;
  end

  // each channel's decision as its calibrator samples it, half a clock after the comparator
  logic [PAIRS-1:0] sample_a;
  logic [PAIRS-1:0] sample_b;

  always @(negedge clk) begin
    sample_a <= raw_a;
    sample_b <= raw_b;
  end

  // bits after DONE, one character a bit, with BIT checked against the two decisions
  int bits_wanted [PAIRS];
  int bits_seen [PAIRS];
  int alarms [PAIRS];
  int files_a [PAIRS];
  int files_b [PAIRS];
  int files_bit [PAIRS];
  int trace;

  always @(posedge clk)
    for (int pair = 0; pair < PAIRS; pair++)
      if (en[pair] === 1'b1 && rst_n[pair] === 1'b1) begin
        if ($isunknown({done[pair], health[pair]}))
          $fatal(1, "dual_bench: pair %0d has DONE %b and HEALTH %b", pair, done[pair], health[pair]);
        if (done[pair] && bits_seen[pair] < bits_wanted[pair]) begin
          if (bit_out[pair] !== (sample_a[pair] ^ sample_b[pair]))
            $fatal(1, "dual_bench: pair %0d BIT %b after decisions %b and %b", pair, bit_out[pair],
                   sample_a[pair], sample_b[pair]);
          $fwrite(files_a[pair], "%b", sample_a[pair]);
          $fwrite(files_b[pair], "%b", sample_b[pair]);
          $fwrite(files_bit[pair], "%b", bit_out[pair]);
          bits_seen[pair]++;
        end
      end

  // HEALTH latches until RST_N, so each alarm is logged and the pair is reset
  // to calibrate again and go on, which keeps its bit count whatever the alarms
  for (genvar pair = 0; pair < PAIRS; pair++) begin : alarm
    always @(posedge health[pair])
      if (en[pair] === 1'b1 && rst_n[pair] === 1'b1) begin
        alarms[pair]++;
        $fdisplay(trace, "alarm %0d %0.3f %0d", pair, $realtime / 1000.0, bits_seen[pair]);
        if (alarms[pair] > MOST_ALARMS) $fatal(1, "dual_bench: pair %0d raised %0d alarms", pair, alarms[pair]);
        @(negedge clk) rst_n[pair] = 1'b0;
        @(negedge clk) rst_n[pair] = 1'b1;
      end
  end

  // v_c of the moved channel at its cycle starts from 3 us after EN
  realtime enable_time = 1000.0;
  int window_file [PAIRS];
  int window_logged [PAIRS];

  for (genvar pair = 0; pair < PAIRS; pair++) begin : window_log
    always @(posedge window_osc[pair])
      if (window_en[pair] === 1'b1 && $realtime >= enable_time + 3000.0 && window_logged[pair] < WINDOW_STATES) begin
        $fdisplay(window_file[pair], "%.9f", window[pair].periodic.state);
        window_logged[pair]++;
      end
  end

  logic [255:0] window_parameter;
  real          window_value;
  string        names [PAIRS] = '{"uncoupled", "coupled"};
  bit           finished;
  int           count;
  realtime      limit;

  initial begin
    if (!$value$plusargs("out=%s", out)) out = "";
    if (!$value$plusargs("coupling=%f", coupling)) $fatal(1, "dual_bench: no +coupling");
    if (!$value$plusargs("window_parameter=%s", window_parameter) || !$value$plusargs("window_value=%f", window_value))
      $fatal(1, "dual_bench: no +window_parameter and +window_value");
    if (!$value$plusargs("bits_uncoupled=%d", count)) count = 65536;
    bits_wanted[0] = count;
    if (!$value$plusargs("bits_coupled=%d", count)) count = 262144;
    bits_wanted[1] = count;

    trace = $fopen({out, "trace.txt"}, "w");
    for (int pair = 0; pair < PAIRS; pair++) begin
      files_a[pair] = $fopen({out, names[pair], "_a.txt"}, "w");
      files_b[pair] = $fopen({out, names[pair], "_b.txt"}, "w");
      files_bit[pair] = $fopen({out, names[pair], "_bit.txt"}, "w");
      window_file[pair] = $fopen({out, "window_", names[pair], ".txt"}, "w");
      bits_seen[pair] = 0;
      alarms[pair] = 0;
      window_logged[pair] = 0;
    end

    // Each channel has its own seed and takes one bound of the comparator_offset
    // row. The two pairs share their seeds, so that the cross term is all that
    // differs between them.
    wait (calibrated[0].channel_a.loaded && calibrated[0].channel_b.loaded && calibrated[1].channel_a.loaded
          && calibrated[1].channel_b.loaded && window[0].periodic.loaded && window[0].partner.loaded
          && window[1].periodic.loaded && window[1].partner.loaded);
    calibrated[0].channel_a.noise_state = 2;
    calibrated[0].channel_b.noise_state = 3;
    calibrated[1].channel_a.noise_state = 2;
    calibrated[1].channel_b.noise_state = 3;
    calibrated[0].channel_a.offset = 0.035;
    calibrated[0].channel_b.offset = -0.035;
    calibrated[1].channel_a.offset = 0.035;
    calibrated[1].channel_b.offset = -0.035;
    calibrated[1].channel_a.coupling = coupling;
    calibrated[1].channel_b.coupling = coupling;
    window[0].periodic.noise_state = 4;
    window[0].partner.noise_state = 5;
    window[1].periodic.noise_state = 4;
    window[1].partner.noise_state = 5;
    window[0].periodic.set(window_parameter, window_value);
    window[1].periodic.set(window_parameter, window_value);
    window[1].periodic.coupling = coupling;
    window[1].partner.coupling = coupling;
    $fdisplay(trace, "coupling %.6f", coupling);

    // EN and RST_N released together, 1 us after start
    #(enable_time);
    en = '1;
    rst_n = '1;
    window_en = '1;

    limit = enable_time + PERIOD * (bits_wanted[1] + (MOST_ALARMS + 1) * (8 + 4 * 1025 + 16));
    finished = 0;
    while (!finished) begin
      @(posedge clk);
      finished = 1;
      for (int pair = 0; pair < PAIRS; pair++) begin
        if (en[pair] && bits_seen[pair] == bits_wanted[pair]) begin
          en[pair] = 1'b0;
          $fdisplay(trace, "final %0d %0d %0d %0d %0d %0d %0d", pair, code_a[pair], code_b[pair],
                    range_a[pair], range_b[pair], bits_seen[pair], alarms[pair]);
        end
        if (window_en[pair] && window_logged[pair] == WINDOW_STATES) window_en[pair] = 1'b0;
        if (en[pair] || window_en[pair]) finished = 0;
      end
      if ($realtime > limit)
        $fatal(1, "dual_bench: pairs short of their bits, %0d and %0d, DONE = %b", bits_seen[0], bits_seen[1], done);
    end

    for (int pair = 0; pair < PAIRS; pair++) begin
      $fclose(files_a[pair]);
      $fclose(files_b[pair]);
      $fclose(files_bit[pair]);
      $fclose(window_file[pair]);
    end
    $fclose(trace);
    $finish;
  end

endmodule
