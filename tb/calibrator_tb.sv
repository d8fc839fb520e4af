`timescale 1ns / 1ps

module calibrator_tb;

  localparam real PERIOD = 500.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        en = 1'bx;
  logic        long_pin = 1'bx;
  logic        model_bit;
  logic        standin_bit = 1'b0;
  bit          use_standin = 0;
  logic        bit_out;
  logic        done;
  logic        range_flag;
  logic [3:0]  code;
  logic [10:0] log_count;
  logic        log_strobe;
  logic        osc;

  wire        bit_raw = use_standin ? standin_bit : model_bit;
  wire [18:0] outputs = {bit_out, done, range_flag, code, log_count, log_strobe};

  calibrator dut (
    .CLK(clk), .RST_N(rst_n), .EN(en), .LONG(long_pin), .BIT_RAW(bit_raw),
    .BIT(bit_out), .DONE(done), .RANGE(range_flag), .CODE(code),
    .LOG_COUNT(log_count), .LOG_STROBE(log_strobe)
  );

  tanseed_model model (.CLK(clk), .EN(en), .CODE(code), .BIT_RAW(model_bit), .OSC(osc));

  always #(PERIOD / 2) clk = ~clk;

  // bookkeeping
  int      passed = 0;
  int      failed = 0;
  int      cycle = 0;
  int      reset_cycle = 0;
  int      enable_cycle = 0;
  realtime enable_time = 0;

  always @(posedge clk) cycle++;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.0f ns: %s", $realtime, what);
    end
  endtask

  // code behind each decision
  // the model holds VTH together with B, so a decision taken at a rising edge
  // belongs to the code from before that edge
  logic [3:0] sample_code;

  always @(posedge clk) sample_code <= code;

  // alternating stand-in for the tie case, which the model can't give
  always @(posedge clk) begin
    #20;
    if (use_standin) standin_bit = ~standin_bit;
  end

  // held samples of B, less the comparator offset
  real history [$];

  always @(posedge clk) begin
    #1;
    if (en === 1'b1 && cycle - enable_cycle > 16) history.push_back(model.held - model.offset);
  end

  function automatic int above(input real level);
    int count;
    count = 0;
    foreach (history[i])
      if (history[i] > level) count++;
    return count;
  endfunction

  function automatic real median();
    real low;
    real high;
    real middle;
    low = history[0];
    high = history[0];
    foreach (history[i]) begin
      if (history[i] < low) low = history[i];
      if (history[i] > high) high = history[i];
    end
    repeat (24) begin
      middle = 0.5 * (low + high);
      if (2 * above(middle) > history.size()) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // A long search can err only at codes whose ones fraction lies within the
  // margin of one half, so it must end between the code below the first such
  // code and the last one.
  task automatic search_window(input real margin, output int lowest, output int highest);
    real fraction;
    lowest = 15;
    highest = 0;
    if (history.size() == 0) return;
    for (int level = 15; level >= 0; level--) begin
      fraction = 1.0 * above(model.vth[level]) / history.size();
      if (fraction <= 0.5 + margin) lowest = (level > 0) ? level - 1 : 0;
    end
    for (int level = 0; level < 16; level++) begin
      fraction = 1.0 * above(model.vth[level]) / history.size();
      if (fraction >= 0.5 - margin) highest = level;
    end
  endtask

  // DAC levels
  real levels [16];

  task automatic place_median(input real position);
    int  low;
    real at;
    real centre;
    check(history.size() >= 100, $sformatf("%0d held samples of B, too few to place the DAC levels", history.size()));
    if (history.size() == 0) return;
    centre = median();
    low = int'($floor(position));
    if (low < 0) low = 0;
    if (low > 14) low = 14;
    at = levels[low] + (position - low) * (levels[low + 1] - levels[low]);
    for (int level = 0; level < 16; level++)
      model.vth[level] = levels[level] + centre - at;
  endtask

  task automatic set_levels(input real value);
    for (int level = 0; level < 16; level++)
      model.vth[level] = value;
  endtask

  // unknown outputs after the first reset
  bit      watch_unknown = 0;
  int      unknowns = 0;
  realtime first_unknown = 0;

  always @(clk) begin
    #1;
    if (watch_unknown && $isunknown(outputs)) begin
      if (unknowns == 0) first_unknown = $realtime;
      unknowns++;
    end
  end

  // case summary
  string case_name;
  int    case_failed;
  string summary [$];

  task automatic begin_case(input string name);
    case_name = name;
    case_failed = failed;
  endtask

  task automatic end_case(input int samples, input logic [3:0] result, input int done_clocks);
    string count;
    string ended;
    string clocks;
    count = "-";
    ended = "-";
    clocks = "-";
    if (samples > 0) count.itoa(samples);
    if (!$isunknown(result)) ended.itoa(result);
    if (done_clocks > 0) clocks.itoa(done_clocks);
    summary.push_back($sformatf("  %-26s %5s %5s %6b %12s %7d", case_name, count, ended, range_flag,
                                clocks, failed - case_failed));
  endtask

  // stimulus helpers
  task automatic start_reset(input bit long_value);
    int stray;
    @(posedge clk);
    #100;
    rst_n = 1'b0;
    long_pin = long_value;
    #1;
    check(!$isunknown(outputs) && outputs == 19'd0, "outputs not cleared at once by RST_N");
    stray = 0;
    repeat (3) begin
      @(posedge clk);
      #1;
      if (outputs !== 19'd0) stray++;
    end
    check(stray == 0, "outputs left the reset state while RST_N was low");
  endtask

  task automatic release_reset();
    #100;
    rst_n = 1'b1;
    reset_cycle = cycle;
  endtask

  task automatic mark_enable();
    en = 1'b1;
    enable_time = $realtime;
    enable_cycle = cycle;
  endtask

  task automatic raise_enable();
    @(posedge clk);
    #100;
    mark_enable();
  endtask

  task automatic drop_enable();
    @(posedge clk);
    #100;
    en = 1'b0;
    #1;
    check(done === 1'b0 && bit_out === 1'b0, "DONE and BIT did not fall with EN");
  endtask

  task automatic hold_disabled(input int clocks, input string name);
    int errors;
    errors = 0;
    repeat (clocks) begin
      @(posedge clk);
      #1;
      if (done !== 1'b0 || bit_out !== 1'b0 || log_strobe !== 1'b0) errors++;
      if (code !== 4'd0 || range_flag !== 1'b0 || log_count !== 11'd0) errors++;
    end
    check(errors == 0, $sformatf("%s: not held in the reset state while EN low", name));
  endtask

  task automatic check_end(input logic [3:0] result, input int samples, input string name);
    int lowest;
    int highest;
    check(!$isunknown(result) && range_flag === ((result == 4'd0) || (result == 4'd15)),
          $sformatf("%s: RANGE %b with code %0d", name, range_flag, result));

    // The margin is four standard deviations of a 1,024-sample count. Searches
    // of 16 samples decide on noise within a few codes of the median and get
    // no such bound.
    if (samples == 1024) begin
      search_window(4.0 * 0.5 / 32.0, lowest, highest);
      check(!$isunknown(result) && result >= lowest && result <= highest,
            $sformatf("%s: code %0d, the held samples allow %0d to %0d", name, result, lowest, highest));
    end
  endtask

  task automatic wait_start(input int limit, input string name, output bit started);
    int waited;
    int early;
    waited = 0;
    early = 0;
    while (code !== 4'b1000 && waited < limit) begin
      @(posedge clk);
      #1;
      waited++;
      if (done !== 1'b0 || log_strobe !== 1'b0) early++;
    end
    started = (code === 4'b1000);
    check(started, $sformatf("%s: no search started within %0d clocks", name, limit));
    check(early == 0, $sformatf("%s: DONE or LOG_STROBE high before the search", name));
  endtask

  // follows a search from the first trial code to DONE and checks every step
  // against its own count, inverting LONG at one sample when toggle_step >= 0
  task automatic follow_search(
    input  int         samples,
    input  int         limit,
    input  int         toggle_step,
    input  int         toggle_sample,
    input  string      name,
    output logic [3:0] result,
    output int         done_clocks
  );
    bit         started;
    int         early;
    int         ones;
    int         stale;
    int         strobes;
    int         moved;
    int         start_cycle;
    int         origin;
    int         budget;
    logic [3:0] trial;
    logic [3:0] tested;
    logic [3:0] expected;

    result = 4'bx;
    done_clocks = 0;

    wait_start(limit, name, started);
    if (!started) return;

    // the search starts four clocks after the reset release or eight after
    // EN, whichever is later, and counts from the clock after that
    start_cycle = cycle;
    origin = (reset_cycle > enable_cycle) ? reset_cycle : enable_cycle;
    check(start_cycle == ((reset_cycle + 4 > enable_cycle + 8) ? reset_cycle + 4 : enable_cycle + 8),
          $sformatf("%s: first trial %0d clocks after RST_N and %0d after EN", name,
                    start_cycle - reset_cycle, start_cycle - enable_cycle));
    check($realtime - 1 + PERIOD - enable_time >= 8 * PERIOD,
          $sformatf("%s: first counted sample %0.0f ns after EN", name, $realtime - 1 + PERIOD - enable_time));
    trial = 4'b1000;

    for (int step = 0; step < 4; step++) begin
      ones = 0;
      stale = 0;
      strobes = 0;
      moved = 0;
      early = 0;

      // dropped sample
      @(negedge clk);

      for (int i = 0; i < samples; i++) begin
        @(negedge clk);
        if (step == toggle_step && i == toggle_sample) long_pin = ~long_pin;
        if (bit_raw === 1'b1) ones++;
        if (sample_code !== trial) stale++;
        if (log_strobe !== 1'b0) strobes++;
        if (code !== trial) moved++;
        if (done !== 1'b0) early++;
      end

      @(posedge clk);
      #1;
      tested = 4'b1000 >> step;
      expected = (ones > samples / 2) ? trial : (trial & ~tested);
      if (step < 3) expected = expected | (tested >> 1);

      check(stale == 0, $sformatf("%s step %0d: %0d counted samples taken with another code", name, step, stale));
      check(strobes == 0, $sformatf("%s step %0d: LOG_STROBE high inside the step", name, step));
      check(moved == 0, $sformatf("%s step %0d: CODE moved inside the step", name, step));
      check(early == 0, $sformatf("%s step %0d: DONE high before the last decision", name, step));
      check(log_strobe === 1'b1, $sformatf("%s step %0d: no LOG_STROBE after %0d samples", name, step, samples));
      check(log_count === ones, $sformatf("%s step %0d: LOG_COUNT %0d, counted %0d", name, step, log_count, ones));
      check(code === expected, $sformatf("%s step %0d: code %0d after %0d ones, expected %0d",
                                         name, step, code, ones, expected));
      trial = expected;
    end

    check(done === 1'b1, $sformatf("%s: DONE low after the fourth step", name));
    result = code;
    done_clocks = cycle - origin;
    budget = 8 + 4 * (samples + 1);
    check(done_clocks <= budget, $sformatf("%s: DONE %0d clocks after the later of RST_N and EN, budget %0d",
                                           name, done_clocks, budget));

    @(posedge clk);
    #1;
    check(log_strobe === 1'b0, $sformatf("%s: LOG_STROBE longer than one clock", name));
  endtask

  task automatic check_bits(input int clocks, input bit varied, input string name);
    int wrong;
    int ones;
    wrong = 0;
    ones = 0;
    repeat (clocks) begin
      @(negedge clk);
      #1;
      if (bit_out !== bit_raw) wrong++;
      if (bit_out === 1'b1) ones++;
    end
    check(wrong == 0, $sformatf("%s: BIT differs from BIT_RAW %0d times", name, wrong));
    if (varied) check(ones > 0 && ones < clocks, $sformatf("%s: BIT constant over %0d clocks", name, clocks));
  endtask

  // cases
  logic [3:0] result;
  int         done_clocks;
  bit         started;
  int         waited;

  initial begin
    wait (model.loaded);
    for (int level = 0; level < 16; level++) levels[level] = model.vth[level];

    // reset with every input unknown before it
    begin_case("unknown before reset");
    #10;
    rst_n = 1'b0;
    en = 1'b0;
    long_pin = 1'b0;
    watch_unknown = 1;
    #1;
    check(!$isunknown(outputs), "outputs unknown during reset");
    repeat (3) @(posedge clk);
    release_reset();
    repeat (12) @(posedge clk);
    #1;
    check(outputs === 19'd0, "outputs not in the reset state with EN low");
    end_case(0, 4'bx, 0);

    // 16 samples, EN high long before the reset release
    // the reset is held long enough to find B's median, on which the DAC
    // levels are then placed for each case
    begin_case("EN before release");
    raise_enable();
    start_reset(1'b0);
    repeat (200) @(posedge clk);
    place_median(5.6);
    release_reset();
    follow_search(16, 40, -1, 0, "EN before release", result, done_clocks);
    check_end(result, 16, "EN before release");
    check_bits(64, 1, "EN before release");
    end_case(16, result, done_clocks);

    // EN dropped after DONE, searched again at another level
    begin_case("EN dropped after DONE");
    drop_enable();
    hold_disabled(10, "EN dropped after DONE");
    place_median(10.6);
    raise_enable();
    follow_search(16, 40, -1, 0, "EN dropped after DONE", result, done_clocks);
    check_end(result, 16, "EN dropped after DONE");
    check_bits(32, 1, "EN dropped after DONE");
    end_case(16, result, done_clocks);

    // EN dropped during the first step
    begin_case("EN dropped in search");
    place_median(3.4);
    start_reset(1'b0);
    release_reset();
    wait_start(40, "EN dropped in search", started);
    repeat (6) @(negedge clk);
    drop_enable();
    hold_disabled(5, "EN dropped in search");
    raise_enable();
    follow_search(16, 40, -1, 0, "EN dropped in search", result, done_clocks);
    check_end(result, 16, "EN dropped in search");
    end_case(16, result, done_clocks);

    // RST_N asserted in the middle of the second step
    begin_case("RST_N in step");
    place_median(7.5);
    start_reset(1'b0);
    release_reset();
    wait_start(40, "RST_N in step", started);
    waited = 0;
    while (log_strobe !== 1'b1 && waited < 40) begin
      @(posedge clk);
      #1;
      waited++;
    end
    check(log_strobe === 1'b1, "RST_N in step: first step never ended");
    repeat (8) @(negedge clk);
    start_reset(1'b0);
    release_reset();
    follow_search(16, 40, -1, 0, "RST_N in step", result, done_clocks);
    check_end(result, 16, "RST_N in step");
    end_case(16, result, done_clocks);

    // LONG raised in the middle of a 16-sample step
    begin_case("LONG raised in step");
    place_median(12.3);
    start_reset(1'b0);
    release_reset();
    follow_search(16, 40, 1, 5, "LONG raised in step", result, done_clocks);
    check_end(result, 16, "LONG raised in step");
    end_case(16, result, done_clocks);

    // LONG lowered in the middle of a 1,024-sample step
    begin_case("LONG lowered in step");
    place_median(7.7);
    start_reset(1'b1);
    release_reset();
    follow_search(1024, 40, 0, 600, "LONG lowered in step", result, done_clocks);
    check_end(result, 1024, "LONG lowered in step");
    end_case(1024, result, done_clocks);

    // 1,024 samples, EN raised with the reset release
    begin_case("EN with release");
    place_median(8.4);
    drop_enable();
    start_reset(1'b1);
    #100;
    mark_enable();
    rst_n = 1'b1;
    reset_cycle = cycle;
    follow_search(1024, 40, -1, 0, "EN with release", result, done_clocks);
    check_end(result, 1024, "EN with release");
    check_bits(64, 1, "EN with release");
    end_case(1024, result, done_clocks);

    // EN raised after the reset release, outside the datasheet's order
    begin_case("EN after release");
    place_median(6.5);
    drop_enable();
    start_reset(1'b0);
    release_reset();
    hold_disabled(5, "EN after release");
    raise_enable();
    follow_search(16, 40, -1, 0, "EN after release", result, done_clocks);
    check_end(result, 16, "EN after release");
    end_case(16, result, done_clocks);

    // EN raised three clocks before the release, so its own wait is the later
    begin_case("EN shortly before release");
    place_median(9.5);
    drop_enable();
    start_reset(1'b0);
    raise_enable();
    repeat (2) @(posedge clk);
    release_reset();
    follow_search(16, 40, -1, 0, "EN shortly before release", result, done_clocks);
    check_end(result, 16, "EN shortly before release");
    end_case(16, result, done_clocks);

    // EN dropped in the wait before the search
    begin_case("EN dropped before search");
    place_median(4.5);
    drop_enable();
    start_reset(1'b0);
    #100;
    mark_enable();
    rst_n = 1'b1;
    reset_cycle = cycle;
    repeat (3) @(posedge clk);
    drop_enable();
    hold_disabled(4, "EN dropped before search");
    raise_enable();
    follow_search(16, 40, -1, 0, "EN dropped before search", result, done_clocks);
    check_end(result, 16, "EN dropped before search");
    end_case(16, result, done_clocks);

    // every level below B: all ones
    begin_case("levels below B");
    set_levels(-1.0);
    start_reset(1'b0);
    release_reset();
    follow_search(16, 40, -1, 0, "levels below B", result, done_clocks);
    check(result === 4'd15, $sformatf("levels below B: code %0d", result));
    check(range_flag === 1'b1, "levels below B: RANGE low");
    check_bits(16, 0, "levels below B");
    end_case(16, result, done_clocks);

    // the same at 1,024 samples, where LOG_COUNT reaches its top bit
    begin_case("levels below B, long");
    start_reset(1'b1);
    release_reset();
    follow_search(1024, 40, -1, 0, "levels below B, long", result, done_clocks);
    check(result === 4'd15, $sformatf("levels below B, long: code %0d", result));
    check(range_flag === 1'b1, "levels below B, long: RANGE low");
    end_case(1024, result, done_clocks);

    // every level above B: all zeros
    begin_case("levels above B");
    set_levels(3.0);
    start_reset(1'b0);
    release_reset();
    follow_search(16, 40, -1, 0, "levels above B", result, done_clocks);
    check(result === 4'd0, $sformatf("levels above B: code %0d", result));
    check(range_flag === 1'b1, "levels above B: RANGE low");
    check_bits(16, 0, "levels above B");
    end_case(16, result, done_clocks);

    // exactly half ones clears every bit
    begin_case("tie, alternating stand-in");
    place_median(7.5);
    use_standin = 1;
    start_reset(1'b0);
    release_reset();
    follow_search(16, 40, -1, 0, "tie", result, done_clocks);
    check(result === 4'd0, $sformatf("tie: code %0d", result));
    check(range_flag === 1'b1, "tie: RANGE low at code 0");
    use_standin = 0;
    end_case(16, result, done_clocks);

    // RANGE clears with EN
    begin_case("RANGE cleared by EN");
    drop_enable();
    repeat (3) @(posedge clk);
    #1;
    check(range_flag === 1'b0, "RANGE still high with EN low");
    end_case(0, 4'bx, 0);

    check(unknowns == 0, $sformatf("%0d unknown output samples after reset, first at %0.0f ns",
                                   unknowns, first_unknown));
    finish("");
  end

  // results
  bit finished = 0;

  task automatic finish(input string reason);
    if (finished) return;
    finished = 1;
    if (reason != "") begin
      failed++;
      $display("FAIL: %s", reason);
    end
    $display("");
    $display("calibrator around tanseed_model, %0d held samples of B", history.size());
    $display("  %-26s %5s %5s %6s %12s %7s", "case", "N", "code", "RANGE", "DONE clocks", "failed");
    foreach (summary[i]) $display("%s", summary[i]);
    $display("%0d checks passed, %0d failed", passed, failed);
    $display("logic.failures = %0d", failed);
    $finish;
  endtask

  // watchdog
  initial begin
    repeat (40000) @(posedge clk);
    finish("watchdog after 40000 clocks");
  end

endmodule
