`timescale 1ns / 1ps

module calibrator_tb;

  localparam real PERIOD = 500.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        en = 1'bx;
  logic        long_pin = 1'b0;
  logic        bit_raw = 1'bx;
  logic        bit_out;
  logic        done;
  logic        range_flag;
  logic [3:0]  code;
  logic [10:0] log_count;
  logic        log_strobe;

  wire [18:0] outputs = {bit_out, done, range_flag, code, log_count, log_strobe};

  calibrator dut (
    .CLK(clk), .RST_N(rst_n), .EN(en), .LONG(long_pin), .BIT_RAW(bit_raw),
    .BIT(bit_out), .DONE(done), .RANGE(range_flag), .CODE(code),
    .LOG_COUNT(log_count), .LOG_STROBE(log_strobe)
  );

  always #(PERIOD / 2) clk = ~clk;

  // bookkeeping
  int      passed = 0;
  int      failed = 0;
  int      cycle = 0;
  int      reset_cycle = 0;
  realtime enable_time = 0;

  always @(posedge clk) cycle++;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.0f ns: %s", $realtime, what);
    end
  endtask

  // comparator model
  // a decision taken at a rising edge uses the code from before that edge,
  // because the sampler holds VTH together with B
  real             median = 7.7;
  real             slope = 0.03;
  bit              comparator_on = 0;
  bit              alternate = 0;
  int unsigned     noise_state = 32'h2545f491;
  logic [3:0]      sample_code = 4'd0;
  logic [3:0]      held_code;

  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    return noise_state / 4294967296.0;
  endfunction

  function automatic real ones_probability(input logic [3:0] level);
    real p;
    p = 0.5 + slope * (median - level);
    if (p < 0.0) p = 0.0;
    if (p > 1.0) p = 1.0;
    return p;
  endfunction

  // highest code whose ones fraction exceeds one half
  function automatic int ideal_code();
    int c;
    c = 0;
    for (int level = 0; level < 16; level++)
      if (ones_probability(level) > 0.5) c = level;
    return c;
  endfunction

  always @(posedge clk) begin
    held_code = code;
    #20;
    if (comparator_on) begin
      sample_code = held_code;
      if (alternate) bit_raw = (bit_raw !== 1'b1);
      else           bit_raw = (uniform() < ones_probability(held_code));
    end
  end

  // unknown outputs after the first reset
  bit      watch_unknown = 0;
  int      unknowns = 0;
  realtime first_unknown = 0;

  always @(clk) begin
    #1;
    if (watch_unknown && (^outputs === 1'bx)) begin
      if (unknowns == 0) first_unknown = $realtime;
      unknowns++;
    end
  end

  // stimulus helpers
  task automatic start_reset(input bit long_value);
    @(posedge clk);
    #100;
    rst_n = 1'b0;
    long_pin = long_value;
    #1;
    check((^outputs !== 1'bx) && outputs == 19'd0, "outputs not cleared at once by RST_N");
    repeat (3) @(posedge clk);
  endtask

  task automatic release_reset();
    #100;
    rst_n = 1'b1;
    reset_cycle = cycle;
  endtask

  task automatic raise_enable();
    @(posedge clk);
    #100;
    en = 1'b1;
    enable_time = $realtime;
  endtask

  task automatic drop_enable();
    @(posedge clk);
    #100;
    en = 1'b0;
    #1;
    check(done === 1'b0 && bit_out === 1'b0, "DONE and BIT did not fall with EN");
  endtask

  task automatic check_wall_free(input logic [3:0] result, input string name);
    int distance;
    distance = int'(result) - ideal_code();
    check((^result !== 1'bx) && distance >= -1 && distance <= 1,
          $sformatf("%s: code %0d, expected %0d within one step", name, result, ideal_code()));
    check(range_flag === ((result == 4'd0) || (result == 4'd15)),
          $sformatf("%s: RANGE %b with code %0d", name, range_flag, result));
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
    output int         start_index,
    output int         done_index,
    output realtime    start_time
  );
    bit         started;
    int         early;
    int         ones;
    int         stale;
    int         strobes;
    int         moved;
    logic [3:0] trial;
    logic [3:0] tested;
    logic [3:0] expected;

    result = 4'bx;
    start_index = -1;
    done_index = -1;
    start_time = 0;

    wait_start(limit, name, started);
    if (!started) return;

    start_index = cycle - reset_cycle;
    start_time = $realtime - 1;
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
    done_index = cycle - reset_cycle;

    @(posedge clk);
    #1;
    check(log_strobe === 1'b0, $sformatf("%s: LOG_STROBE longer than one clock", name));
  endtask

  task automatic check_bits(input int clocks, input string name);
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
    check(ones > 0 && ones < clocks, $sformatf("%s: BIT constant over %0d clocks", name, clocks));
  endtask

  task automatic check_timing(
    input int      samples,
    input int      done_index,
    input realtime start_time,
    input string   name
  );
    int budget;
    budget = 8 + 4 * (samples + 1);
    check(done_index > 0 && done_index <= budget,
          $sformatf("%s: DONE %0d clocks after RST_N, budget %0d", name, done_index, budget));
    check(start_time + PERIOD - enable_time >= 8 * PERIOD,
          $sformatf("%s: first counted sample %0.0f ns after EN", name, start_time + PERIOD - enable_time));
  endtask

  // cases
  logic [3:0] result;
  int         start_index;
  int         done_index;
  realtime    start_time;
  int         hold_errors;
  bit         started;

  initial begin
    // reset with every input unknown before it
    #10;
    rst_n = 1'b0;
    en = 1'b0;
    watch_unknown = 1;
    #1;
    check(^outputs !== 1'bx, "outputs unknown during reset");
    repeat (3) @(posedge clk);
    release_reset();
    repeat (12) @(posedge clk);
    #1;
    check(outputs === 19'd0,
          "outputs not in the reset state with EN low");

    // 16 samples, EN high long before the reset release
    median = 5.6;
    slope = 0.15;
    comparator_on = 1;
    raise_enable();
    start_reset(1'b0);
    repeat (12) @(posedge clk);
    release_reset();
    follow_search(16, 40, -1, 0, "short", result, start_index, done_index, start_time);
    check(start_index == 4, $sformatf("short: first trial %0d clocks after RST_N, expected 4", start_index));
    check_timing(16, done_index, start_time, "short");
    check_wall_free(result, "short");
    check_bits(64, "short");

    // EN dropped after DONE, searched again with another median
    drop_enable();
    hold_errors = 0;
    repeat (10) begin
      @(posedge clk);
      #1;
      if (done !== 1'b0 || bit_out !== 1'b0) hold_errors++;
    end
    check(hold_errors == 0, "DONE or BIT high while EN low");
    check(code === 4'd0 && range_flag === 1'b0 && log_count === 11'd0,
          "not held in the reset state while EN low");
    median = 10.6;
    raise_enable();
    follow_search(16, 40, -1, 0, "enable after done", result, start_index, done_index, start_time);
    check(start_time + PERIOD - enable_time >= 8 * PERIOD,
          $sformatf("enable after done: first counted sample %0.0f ns after EN",
                    start_time + PERIOD - enable_time));
    check_wall_free(result, "enable after done");
    check_bits(32, "enable after done");

    // EN dropped during the first step
    median = 3.4;
    start_reset(1'b0);
    release_reset();
    wait_start(40, "abort", started);
    repeat (6) @(negedge clk);
    drop_enable();
    hold_errors = 0;
    repeat (5) begin
      @(posedge clk);
      #1;
      if (done !== 1'b0 || log_strobe !== 1'b0) hold_errors++;
    end
    check(hold_errors == 0, "abort: DONE or LOG_STROBE while EN low");
    check(code === 4'd0, "abort: CODE not cleared while EN low");
    raise_enable();
    follow_search(16, 40, -1, 0, "abort", result, start_index, done_index, start_time);
    check(start_time + PERIOD - enable_time >= 8 * PERIOD,
          $sformatf("abort: first counted sample %0.0f ns after EN", start_time + PERIOD - enable_time));
    check_wall_free(result, "abort");

    // LONG raised in the middle of a 16-sample step
    median = 12.3;
    start_reset(1'b0);
    release_reset();
    follow_search(16, 40, 1, 5, "long raised", result, start_index, done_index, start_time);
    check_wall_free(result, "long raised");

    // LONG lowered in the middle of a 1,024-sample step
    median = 7.7;
    slope = 0.03;
    start_reset(1'b1);
    release_reset();
    follow_search(1024, 40, 0, 600, "long lowered", result, start_index, done_index, start_time);
    check_wall_free(result, "long lowered");

    // 1,024 samples, EN raised with the reset release
    median = 8.4;
    drop_enable();
    start_reset(1'b1);
    #100;
    en = 1'b1;
    rst_n = 1'b1;
    reset_cycle = cycle;
    enable_time = $realtime;
    follow_search(1024, 40, -1, 0, "long", result, start_index, done_index, start_time);
    check_timing(1024, done_index, start_time, "long");
    check_wall_free(result, "long");
    check_bits(64, "long");

    // median above code 15
    median = 20.0;
    slope = 0.15;
    start_reset(1'b0);
    release_reset();
    follow_search(16, 40, -1, 0, "high wall", result, start_index, done_index, start_time);
    check(result === 4'd15, $sformatf("high wall: code %0d", result));
    check(range_flag === 1'b1, "high wall: RANGE low");

    // median below code 0
    median = -5.0;
    start_reset(1'b0);
    release_reset();
    follow_search(16, 40, -1, 0, "low wall", result, start_index, done_index, start_time);
    check(result === 4'd0, $sformatf("low wall: code %0d", result));
    check(range_flag === 1'b1, "low wall: RANGE low");

    // exactly half ones clears every bit
    alternate = 1;
    start_reset(1'b0);
    release_reset();
    follow_search(16, 40, -1, 0, "tie", result, start_index, done_index, start_time);
    check(result === 4'd0, $sformatf("tie: code %0d", result));
    alternate = 0;

    // RANGE clears with EN
    drop_enable();
    repeat (3) @(posedge clk);
    #1;
    check(range_flag === 1'b0, "RANGE still high with EN low");

    check(unknowns == 0, $sformatf("%0d unknown output samples after reset, first at %0.0f ns",
                                   unknowns, first_unknown));

    $display("calibrator: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  // watchdog
  initial begin
    repeat (40000) @(posedge clk);
    failed++;
    $display("FAIL: watchdog after 40000 clocks");
    $display("calibrator: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
