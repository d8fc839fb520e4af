`timescale 1ns / 1ps

module calibrator_dual_tb;

  import health_limits::*;

  localparam real PERIOD = 500.0;

  logic             clk = 1'b0;
  logic             rst_n = 1'bx;
  logic             en = 1'bx;
  logic             long_pin = 1'bx;
  wire  [1:0]       raw;
  logic             bit_out;
  logic             done;
  logic             health;
  wire  [1:0]       range_flag;
  wire  [1:0][3:0]  code;
  wire  [1:0][10:0] log_count;
  wire  [1:0]       log_strobe;
  wire  [1:0]       osc;

  // index 0 is channel A, index 1 channel B
  wire [36:0] outputs = {bit_out, done, health, range_flag[0], range_flag[1], code[0], code[1],
                         log_strobe[0], log_strobe[1], log_count[0], log_count[1]};

  calibrator_dual dut (
    .CLK(clk), .RST_N(rst_n), .EN(en), .LONG(long_pin), .BIT_RAW_A(raw[0]), .BIT_RAW_B(raw[1]),
    .BIT(bit_out), .DONE(done), .HEALTH(health), .RANGE_A(range_flag[0]), .RANGE_B(range_flag[1]),
    .CODE_A(code[0]), .CODE_B(code[1]), .LOG_COUNT_A(log_count[0]), .LOG_COUNT_B(log_count[1]),
    .LOG_STROBE_A(log_strobe[0]), .LOG_STROBE_B(log_strobe[1])
  );

  tanseed_model model_a (.CLK(clk), .EN(en), .CODE(code[0]), .BIT_RAW(raw[0]), .OSC(osc[0]));
  tanseed_model model_b (.CLK(clk), .EN(en), .CODE(code[1]), .BIT_RAW(raw[1]), .OSC(osc[1]));

  always #(PERIOD / 2) clk = ~clk;

  // bookkeeping
  int      passed = 0;
  int      failed = 0;
  int      cycle = 0;
  int      reset_cycle = 0;
  int      enable_cycle = 0;
  realtime enable_time = 0;
  string   channel_name [2] = '{"A", "B"};

  // results of the last search
  logic [3:0] result [2];
  int         done_clocks [2];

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
  logic [1:0][3:0] sample_code;

  always @(posedge clk) sample_code <= code;

  // model access by channel
  function automatic real held_sample(input int channel);
    if (channel == 0) return model_a.held - model_a.offset;
    return model_b.held - model_b.offset;
  endfunction

  function automatic real level_of(input int channel, input int level);
    if (channel == 0) return model_a.vth[level];
    return model_b.vth[level];
  endfunction

  task automatic set_level(input int channel, input int level, input real value);
    if (channel == 0) model_a.vth[level] = value;
    else model_b.vth[level] = value;
  endtask

  // held samples of B less the comparator offset, A and B in turn
  real history [$];

  always @(posedge clk) begin
    #1;
    if (en === 1'b1 && cycle - enable_cycle > 16) begin
      history.push_back(held_sample(0));
      history.push_back(held_sample(1));
    end
  end

  function automatic int held_count();
    return history.size() / 2;
  endfunction

  function automatic int above(input int channel, input real level);
    int count;
    count = 0;
    for (int i = channel; i < history.size(); i += 2)
      if (history[i] > level) count++;
    return count;
  endfunction

  function automatic real median(input int channel);
    real low;
    real high;
    real middle;
    low = history[channel];
    high = history[channel];
    for (int i = channel; i < history.size(); i += 2) begin
      if (history[i] < low) low = history[i];
      if (history[i] > high) high = history[i];
    end
    repeat (24) begin
      middle = 0.5 * (low + high);
      if (2 * above(channel, middle) > held_count()) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // A long search can err only at codes whose ones fraction lies within the
  // margin of one half, so it must end between the code below the first such
  // code and the last one.
  task automatic search_window(input int channel, input real margin, output int lowest, output int highest);
    real fraction;
    lowest = 15;
    highest = 0;
    if (held_count() == 0) return;
    for (int level = 15; level >= 0; level--) begin
      fraction = 1.0 * above(channel, level_of(channel, level)) / held_count();
      if (fraction <= 0.5 + margin) lowest = (level > 0) ? level - 1 : 0;
    end
    for (int level = 0; level < 16; level++) begin
      fraction = 1.0 * above(channel, level_of(channel, level)) / held_count();
      if (fraction >= 0.5 - margin) highest = level;
    end
  endtask

  // DAC levels
  real levels [16];

  task automatic place_median(input int channel, input real position);
    int  low;
    real at;
    real centre;
    check(held_count() >= 100, $sformatf("%0d held samples of B, too few to place the DAC levels", held_count()));
    if (held_count() == 0) return;
    centre = median(channel);
    low = int'($floor(position));
    if (low < 0) low = 0;
    if (low > 14) low = 14;
    at = levels[low] + (position - low) * (levels[low + 1] - levels[low]);
    for (int level = 0; level < 16; level++)
      set_level(channel, level, levels[level] + centre - at);
  endtask

  task automatic set_levels(input int channel, input real value);
    for (int level = 0; level < 16; level++)
      set_level(channel, level, value);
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

  // DONE, BIT and HEALTH on every clock edge
  // A search counts as ended once the bench has followed its fourth step;
  // EN or RST_N low ends that. DONE then follows until HEALTH, which only the
  // cases that allow it may raise. BIT must be the exclusive-or of the two
  // decisions that the channels sampled at the last falling edge.
  bit         watch_combined = 0;
  bit         allow_health = 0;
  logic [1:0] ended = 2'b00;
  logic [1:0] sampled = 2'b00;
  int         done_errors = 0;
  int         bit_errors = 0;
  int         health_errors = 0;

  always @(en or rst_n)
    if (en !== 1'b1 || rst_n !== 1'b1) ended = 2'b00;

  always @(negedge clk) sampled = raw;

  always @(clk) begin
    #2;
    if (watch_combined) begin
      if (done !== (en === 1'b1 && ended == 2'b11 && health === 1'b0)) done_errors++;
      if (health !== 1'b0 && !allow_health) health_errors++;
      if (bit_out !== ((done === 1'b1) ? sampled[0] ^ sampled[1] : 1'b0)) bit_errors++;
    end
  end

  // case summary
  string case_name;
  int    case_failed;
  int    case_done_errors;
  int    case_bit_errors;
  int    case_health_errors;
  int    health_clocks = 0;
  string summary [$];

  task automatic begin_case(input string name);
    case_name = name;
    case_failed = failed;
    case_done_errors = done_errors;
    case_bit_errors = bit_errors;
    case_health_errors = health_errors;
    health_clocks = 0;
  endtask

  task automatic end_case(input int samples);
    string count;
    string ended_at [2];
    string clocks;
    string health_text;
    health_text = "-";
    check(done_errors == case_done_errors,
          $sformatf("%s: DONE differs from both searches ended %0d times", case_name, done_errors - case_done_errors));
    check(bit_errors == case_bit_errors,
          $sformatf("%s: BIT differs from the exclusive-or of the sampled decisions %0d times", case_name,
                    bit_errors - case_bit_errors));
    check(health_errors == case_health_errors,
          $sformatf("%s: HEALTH high on %0d clock edges", case_name, health_errors - case_health_errors));
    count = "-";
    clocks = "-";
    if (samples > 0) count.itoa(samples);
    for (int channel = 0; channel < 2; channel++) begin
      ended_at[channel] = "-";
      if (samples > 0 && !$isunknown(result[channel])) ended_at[channel] = $sformatf("%0d", result[channel]);
    end
    if (samples > 0 && done_clocks[0] > 0) clocks.itoa(done_clocks[0]);
    if (health_clocks > 0) health_text.itoa(health_clocks);
    summary.push_back($sformatf("  %-28s %5s %6s %6s %4b %4b %12s %6s %7d", case_name, count, ended_at[0],
                                ended_at[1], range_flag[0], range_flag[1], clocks, health_text, failed - case_failed));
  endtask

  // stimulus helpers
  task automatic start_reset(input bit long_value);
    int stray;
    @(posedge clk);
    #100;
    rst_n = 1'b0;
    long_pin = long_value;
    #1;
    check(!$isunknown(outputs) && outputs == 37'd0, "outputs not cleared at once by RST_N");
    stray = 0;
    repeat (3) begin
      @(posedge clk);
      #1;
      if (outputs !== 37'd0) stray++;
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
      if (outputs !== 37'd0) errors++;
    end
    check(errors == 0, $sformatf("%s: not held in the reset state while EN low", name));
  endtask

  task automatic check_end(input int channel, input int samples, input string name);
    int lowest;
    int highest;
    logic [3:0] ending;
    ending = result[channel];
    check(!$isunknown(ending) && range_flag[channel] === ((ending == 4'd0) || (ending == 4'd15)),
          $sformatf("%s: RANGE_%s %b with code %0d", name, channel_name[channel], range_flag[channel], ending));

    // The margin is four standard deviations of a 1,024-sample count. Searches
    // of 16 samples decide on noise within a few codes of the median and get
    // no such bound.
    if (samples == 1024) begin
      search_window(channel, 4.0 * 0.5 / 32.0, lowest, highest);
      check(!$isunknown(ending) && ending >= lowest && ending <= highest,
            $sformatf("%s: CODE_%s %0d, the held samples allow %0d to %0d", name, channel_name[channel], ending,
                      lowest, highest));
    end
  endtask

  task automatic wait_start(input int limit, input string name, output bit started);
    int waited;
    int early;
    waited = 0;
    early = 0;
    while (code[0] !== 4'b1000 && code[1] !== 4'b1000 && waited < limit) begin
      @(posedge clk);
      #1;
      waited++;
      if (done !== 1'b0 || log_strobe !== 2'b00) early++;
    end
    started = (code[0] === 4'b1000 && code[1] === 4'b1000);
    check(started, $sformatf("%s: the two searches did not start together within %0d clocks", name, limit));
    check(early == 0, $sformatf("%s: DONE or a LOG_STROBE high before the search", name));
  endtask

  // follows both searches from the first trial code to DONE and checks each
  // channel's every step against the bench's own count of its BIT_RAW
  task automatic follow_search(input int samples, input int limit, input string name);
    bit         started;
    int         early;
    int         ones [2];
    int         stale [2];
    int         strobes [2];
    int         moved [2];
    int         start_cycle;
    int         origin;
    int         budget;
    string      label;
    logic [3:0] trial [2];
    logic [3:0] tested;
    logic [3:0] expected;

    for (int channel = 0; channel < 2; channel++) begin
      result[channel] = 4'bx;
      done_clocks[channel] = 0;
    end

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
    trial[0] = 4'b1000;
    trial[1] = 4'b1000;

    for (int step = 0; step < 4; step++) begin
      early = 0;
      for (int channel = 0; channel < 2; channel++) begin
        ones[channel] = 0;
        stale[channel] = 0;
        strobes[channel] = 0;
        moved[channel] = 0;
      end

      // dropped sample
      @(negedge clk);

      for (int i = 0; i < samples; i++) begin
        @(negedge clk);
        for (int channel = 0; channel < 2; channel++) begin
          if (raw[channel] === 1'b1) ones[channel]++;
          if (sample_code[channel] !== trial[channel]) stale[channel]++;
          if (log_strobe[channel] !== 1'b0) strobes[channel]++;
          if (code[channel] !== trial[channel]) moved[channel]++;
        end
        if (done !== 1'b0) early++;
      end

      @(posedge clk);
      #1;
      tested = 4'b1000 >> step;
      for (int channel = 0; channel < 2; channel++) begin
        label = $sformatf("%s step %0d, channel %s", name, step, channel_name[channel]);
        expected = (ones[channel] > samples / 2) ? trial[channel] : (trial[channel] & ~tested);
        if (step < 3) expected = expected | (tested >> 1);

        check(stale[channel] == 0, $sformatf("%s: %0d counted samples taken with another code", label,
                                             stale[channel]));
        check(strobes[channel] == 0, $sformatf("%s: LOG_STROBE high inside the step", label));
        check(moved[channel] == 0, $sformatf("%s: CODE moved inside the step", label));
        check(log_strobe[channel] === 1'b1, $sformatf("%s: no LOG_STROBE after %0d samples", label, samples));
        check(log_count[channel] === ones[channel],
              $sformatf("%s: LOG_COUNT %0d, counted %0d", label, log_count[channel], ones[channel]));
        check(code[channel] === expected, $sformatf("%s: code %0d after %0d ones, expected %0d", label,
                                                    code[channel], ones[channel], expected));
        trial[channel] = expected;
      end
      check(early == 0, $sformatf("%s step %0d: DONE high before the last decisions", name, step));
    end

    ended = 2'b11;
    check(done === 1'b1, $sformatf("%s: DONE low after both fourth steps", name));
    budget = 8 + 4 * (samples + 1);
    for (int channel = 0; channel < 2; channel++) begin
      result[channel] = code[channel];
      done_clocks[channel] = cycle - origin;
      check(done_clocks[channel] <= budget,
            $sformatf("%s: channel %s ended %0d clocks after the later of RST_N and EN, budget %0d",
                      name, channel_name[channel], done_clocks[channel], budget));
    end

    @(posedge clk);
    #1;
    check(log_strobe === 2'b00, $sformatf("%s: LOG_STROBE longer than one clock", name));
  endtask

  // decisions from DONE to HEALTH, which must come within limit of them and
  // hold DONE and BIT low from then on

  int done_cycle = 0;

  always @(posedge done) done_cycle = cycle;

  task automatic wait_health(input int limit, input int linger, input string name);
    int wrong;
    wrong = 0;
    health_clocks = 0;
    while (health !== 1'b1 && cycle - done_cycle < limit) begin
      @(posedge clk);
      #2;
    end
    check(health === 1'b1, $sformatf("%s: no HEALTH within %0d decisions after DONE", name, limit));
    if (health === 1'b1) health_clocks = cycle - done_cycle;
    repeat (linger) begin
      @(posedge clk);
      #2;
      if (health !== 1'b1 || done !== 1'b0 || bit_out !== 1'b0) wrong++;
    end
    check(wrong == 0, $sformatf("%s: %0d clocks after HEALTH with HEALTH low or DONE or BIT high", name, wrong));
  endtask

  // BIT over some clocks while DONE; the exclusive-or itself is watched above
  task automatic check_bits(input int clocks, input bit varied, input string name);
    int low;
    int ones;
    low = 0;
    ones = 0;
    repeat (clocks) begin
      @(negedge clk);
      #1;
      if (done !== 1'b1) low++;
      if (bit_out === 1'b1) ones++;
    end
    check(low == 0, $sformatf("%s: DONE low %0d times after both searches", name, low));
    if (varied) check(ones > 0 && ones < clocks, $sformatf("%s: BIT constant over %0d clocks", name, clocks));
  endtask

  // cases
  bit started;
  int waited;

  initial begin
    wait (model_a.loaded && model_b.loaded);
    for (int level = 0; level < 16; level++) levels[level] = model_a.vth[level];

    // channel B starts its map elsewhere, with its own noise and offset
    model_b.start_state = 1.24;
    model_b.noise_state = 32'h2545f491;
    model_b.offset = 0.020;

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
    check(outputs === 37'd0, "outputs not in the reset state with EN low");
    watch_combined = 1;
    end_case(0);

    // 16 samples, EN high long before the reset release
    // the reset is held long enough to find each channel's median of B, on
    // which its DAC levels are then placed, apart from the other channel's
    begin_case("EN before release");
    raise_enable();
    start_reset(1'b0);
    repeat (200) @(posedge clk);
    place_median(0, 5.6);
    place_median(1, 10.4);
    release_reset();
    follow_search(16, 40, "EN before release");
    check_end(0, 16, "EN before release");
    check_end(1, 16, "EN before release");
    check_bits(64, 1, "EN before release");
    end_case(16);

    // EN dropped after DONE restarts both searches
    begin_case("EN dropped after DONE");
    drop_enable();
    hold_disabled(10, "EN dropped after DONE");
    place_median(0, 10.6);
    place_median(1, 4.4);
    raise_enable();
    follow_search(16, 40, "EN dropped after DONE");
    check_end(0, 16, "EN dropped after DONE");
    check_end(1, 16, "EN dropped after DONE");
    check_bits(32, 1, "EN dropped after DONE");
    end_case(16);

    // EN dropped during the first step
    begin_case("EN dropped in search");
    place_median(0, 3.4);
    place_median(1, 12.1);
    start_reset(1'b0);
    release_reset();
    wait_start(40, "EN dropped in search", started);
    repeat (6) @(negedge clk);
    drop_enable();
    hold_disabled(5, "EN dropped in search");
    raise_enable();
    follow_search(16, 40, "EN dropped in search");
    check_end(0, 16, "EN dropped in search");
    check_end(1, 16, "EN dropped in search");
    end_case(16);

    // RST_N asserted in the middle of the second step
    begin_case("RST_N in step");
    place_median(0, 7.5);
    place_median(1, 9.2);
    start_reset(1'b0);
    release_reset();
    wait_start(40, "RST_N in step", started);
    waited = 0;
    while (log_strobe !== 2'b11 && waited < 40) begin
      @(posedge clk);
      #1;
      waited++;
    end
    check(log_strobe === 2'b11, "RST_N in step: first steps never ended together");
    repeat (8) @(negedge clk);
    start_reset(1'b0);
    release_reset();
    follow_search(16, 40, "RST_N in step");
    check_end(0, 16, "RST_N in step");
    check_end(1, 16, "RST_N in step");
    end_case(16);

    // 1,024 samples, EN raised with the reset release
    begin_case("EN with release, long");
    place_median(0, 8.4);
    place_median(1, 6.5);
    drop_enable();
    start_reset(1'b1);
    #100;
    mark_enable();
    rst_n = 1'b1;
    reset_cycle = cycle;
    follow_search(1024, 40, "EN with release, long");
    check_end(0, 1024, "EN with release, long");
    check_end(1, 1024, "EN with release, long");
    check_bits(64, 1, "EN with release, long");
    end_case(1024);

    // every level of channel B above its B: B ends at code 0 and BIT follows A
    begin_case("B's levels above its B");
    place_median(0, 7.5);
    set_levels(1, 3.0);
    start_reset(1'b0);
    release_reset();
    follow_search(16, 40, "B's levels above its B");
    check_end(0, 16, "B's levels above its B");
    check(result[1] === 4'd0, $sformatf("B's levels above its B: CODE_B %0d", result[1]));
    check(range_flag === 2'b10, $sformatf("B's levels above its B: RANGE_A %b, RANGE_B %b",
                                          range_flag[0], range_flag[1]));
    check_bits(32, 1, "B's levels above its B");
    end_case(16);

    // the same for channel A
    begin_case("A's levels above its B");
    set_levels(0, 3.0);
    place_median(1, 7.5);
    start_reset(1'b0);
    release_reset();
    follow_search(16, 40, "A's levels above its B");
    check_end(1, 16, "A's levels above its B");
    check(result[0] === 4'd0, $sformatf("A's levels above its B: CODE_A %0d", result[0]));
    check(range_flag === 2'b01, $sformatf("A's levels above its B: RANGE_A %b, RANGE_B %b",
                                          range_flag[0], range_flag[1]));
    check_bits(32, 1, "A's levels above its B");
    end_case(16);

    // every level of channel A below its B: A ends at code 15 and BIT is B inverted
    begin_case("A's levels below its B");
    set_levels(0, -1.0);
    place_median(1, 8.0);
    start_reset(1'b0);
    release_reset();
    follow_search(16, 40, "A's levels below its B");
    check_end(1, 16, "A's levels below its B");
    check(result[0] === 4'd15, $sformatf("A's levels below its B: CODE_A %0d", result[0]));
    check(range_flag === 2'b01, $sformatf("A's levels below its B: RANGE_A %b, RANGE_B %b",
                                          range_flag[0], range_flag[1]));
    check_bits(32, 1, "A's levels below its B");
    end_case(16);

    // channel B dead with 1,024 samples: B ends at code 0, its constant
    // decisions raise HEALTH within one window, and DONE drops then
    begin_case("B dead, long");
    place_median(0, 7.5);
    set_levels(1, 3.0);
    allow_health = 1;
    start_reset(1'b1);
    release_reset();
    follow_search(1024, 40, "B dead, long");
    check_end(0, 1024, "B dead, long");
    check(result[1] === 4'd0, $sformatf("B dead, long: CODE_B %0d", result[1]));
    check(range_flag === 2'b10, $sformatf("B dead, long: RANGE_A %b, RANGE_B %b", range_flag[0], range_flag[1]));
    wait_health(PROPORTION_WINDOW, 16, "B dead, long");
    end_case(1024);

    // RANGE clears with EN
    begin_case("RANGE cleared by EN");
    drop_enable();
    repeat (3) @(posedge clk);
    #1;
    check(range_flag === 2'b00, "RANGE_A or RANGE_B still high with EN low");
    check(health === 1'b1, "HEALTH cleared by EN low");
    end_case(0);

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
    $display("calibrator_dual around two copies of tanseed_model, %0d held samples of B in each", held_count());
    $display("  %-28s %5s %6s %6s %4s %4s %12s %6s %7s", "case", "N", "CODE_A", "CODE_B", "RA", "RB", "DONE clocks",
             "HEALTH", "failed");
    foreach (summary[i]) $display("%s", summary[i]);
    $display("%0d checks passed, %0d failed", passed, failed);
    $display("logic.dual_failures = %0d", failed);
    $finish;
  endtask

  // watchdog
  initial begin
    repeat (20000) @(posedge clk);
    finish("watchdog after 20000 clocks");
  end

endmodule
