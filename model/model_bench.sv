`timescale 1ns / 1fs

// Harness of the model bench. Three copies of the model and the calibrator run
// side by side from one parameter file, identical but for the comparator
// offset: as fitted, and moved to +35 mV and -35 mV, the bounds of the
// comparator_offset row. Each calibrates with
// 1,024 samples a step and then delivers its bits. With +replay=FILE the
// model's within-cycle equations are first evaluated on recorded cycles.
module model_bench;

  localparam int  COPIES = 3;
  localparam real PERIOD = 500.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n = 1'b0;
  logic long_steps = 1'b1;

  always #(PERIOD / 2) clk = ~clk;

  logic [COPIES-1:0]       raw;
  logic [COPIES-1:0]       osc;
  logic [COPIES-1:0]       bit_out;
  logic [COPIES-1:0]       done;
  logic [COPIES-1:0]       range_flag;
  logic [COPIES-1:0]       strobe;
  logic [3:0]              code [COPIES];
  logic [10:0]             count [COPIES];

  tanseed_model nominal (
    .CLK(clk), .EN(en), .CODE(code[0]), .BIT_RAW(raw[0]), .OSC(osc[0]));
  tanseed_model high (
    .CLK(clk), .EN(en), .CODE(code[1]), .BIT_RAW(raw[1]), .OSC(osc[1]));
  tanseed_model low (
    .CLK(clk), .EN(en), .CODE(code[2]), .BIT_RAW(raw[2]), .OSC(osc[2]));

  for (genvar copy = 0; copy < COPIES; copy++) begin : search
    calibrator core (
      .CLK(clk), .RST_N(rst_n), .EN(en), .LONG(long_steps), .BIT_RAW(raw[copy]),
      .BIT(bit_out[copy]), .DONE(done[copy]), .RANGE(range_flag[copy]), .CODE(code[copy]),
      .LOG_COUNT(count[copy]), .LOG_STROBE(strobe[copy]));
  end

  string out;
  int    bits_wanted = 65536;
  int    trace;
  int    bits_file [COPIES];
  int    bits_seen [COPIES];
  int    above [16];
  int    held_count = 0;

  // search trace
  always @(negedge clk)
    for (int copy = 0; copy < COPIES; copy++)
      if (strobe[copy] === 1'b1)
        $fdisplay(trace, "step %0d %0.1f %0d %0d", copy, $realtime / 1000.0, code[copy], count[copy]);

  // bits after DONE, read where the calibrator's sample is stable
  always @(posedge clk)
    for (int copy = 0; copy < COPIES; copy++)
      if (done[copy] === 1'b1 && bits_seen[copy] < bits_wanted) begin
        $fwrite(bits_file[copy], "%b", bit_out[copy]);
        bits_seen[copy]++;
      end

  // held samples of the nominal copy against every DAC level, over its bits
  real referred;

  always @(posedge clk)
    if (done[0] === 1'b1 && held_count < bits_wanted) begin
      #1;
      referred = nominal.held - nominal.offset;
      for (int level = 0; level < 16; level++)
        if (referred > nominal.vth[level]) above[level]++;
      held_count++;
    end

  // free run: v_c at 200 cycle starts from 3 us after EN
  realtime enable_time;
  realtime rate_start = 0;
  longint  rate_cycles = 0;
  int      states_file;
  int      states_logged = 0;

  always @(posedge osc[0])
    if (en && $realtime >= enable_time + 3000.0) begin
      if (rate_start == 0) begin
        rate_start = $realtime;
        rate_cycles = nominal.cycles;
      end
      if (states_logged < 200) begin
        $fdisplay(states_file, "%.9f", nominal.state);
        states_logged++;
      end
    end

  // recorded cycles through the within-cycle equations: lines "start_ns v_c",
  // then the sample times, one a line, after a line "samples"
  localparam int REPLAY_CYCLES = 4096;
  real replay_starts [REPLAY_CYCLES];
  real replay_states [REPLAY_CYCLES];

  task automatic replay(input string path);
    int  file;
    int  result;
    int  fields;
    int  cycles;
    int  index;
    real start;
    real state;
    real time_ns;
    logic [63:0] word;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_bench: cannot open %s", path);
    result = $fopen({out, "replay.txt"}, "w");
    cycles = 0;
    forever begin
      fields = $fscanf(file, "%f %f\n", start, state);
      if (fields != 2) break;
      if (cycles == REPLAY_CYCLES) $fatal(1, "model_bench: %s holds more than %0d cycles", path, REPLAY_CYCLES);
      replay_starts[cycles] = start;
      replay_states[cycles] = state;
      cycles++;
    end
    word = 0;
    fields = $fscanf(file, "%s\n", word);
    if (fields != 1 || word != "samples" || cycles < 2)
      $fatal(1, "model_bench: %s: %0d cycles and no samples line", path, cycles);
    index = 0;
    while ($fscanf(file, "%f\n", time_ns) == 1) begin
      if (time_ns < replay_starts[0] || time_ns >= replay_starts[cycles - 1])
        $fatal(1, "model_bench: sample at %f ns lies outside the recorded cycles", time_ns);
      while (replay_starts[index + 1] <= time_ns) index++;
      $fdisplay(result, "%.6f", nominal.sawtooth(time_ns - replay_starts[index],
                                                 nominal.pulse_width(replay_states[index])));
    end
    if (!$feof(file)) $fatal(1, "model_bench: %s: unreadable sample line", path);
    $fclose(file);
    $fclose(result);
  endtask

  // the map alone from start states spread evenly over the fitted range, one
  // line of states a run, for the share of runs that come near a short loop
  task automatic loops(input int runs, input int length);
    int  file;
    real low;
    real high;
    real margin;
    real state;
    file = $fopen({out, "loops.txt"}, "w");
    low = nominal.state_low;
    high = nominal.state_high;
    margin = 0.1 * (high - low);
    for (int run = 0; run < runs; run++) begin
      state = low + (run + 0.5) * (high - low) / runs;
      for (int cycle = 0; cycle < length; cycle++) begin
        if (state < low - margin || state > high + margin)
          $fatal(1, "model_bench: loop run %0d left the fitted range at %f V", run, state);
        $fwrite(file, "%.9f ", state);
        state = nominal.next_state(state);
      end
      $fwrite(file, "\n");
    end
    $fclose(file);
  endtask

  // Free run of the nominal copy at 100 phases of the clock, B against
  // +threshold, one line of phases a clock, in records of +record_clocks
  // clocks from 3 us after EN. No comparator noise, as in the transistor bits.
  localparam int PHASES = 100;
  localparam int LOOP_CYCLES = 200;
  int  phase_records = 0;
  int  record_clocks = 0;
  real threshold;
  bit  phases_done = 0;

  initial begin : free_phases
    int phases_file;
    logic [PHASES-1:0] line;
    if (!$value$plusargs("phase_records=%d", phase_records) || phase_records == 0) begin
      phases_done = 1;
    end else begin
      if (!$value$plusargs("threshold=%f", threshold) || !$value$plusargs("record_clocks=%d", record_clocks)
          || record_clocks < 2)
        $fatal(1, "model_bench: +phase_records needs +threshold and +record_clocks of at least 2");
      wait (en === 1'b1);
      phases_file = $fopen({out, "phases.txt"}, "w");
      #3000.0;
      for (int clock = 0; clock < phase_records * record_clocks; clock++) begin
        // one write a clock, phase 0 first
        for (int phase = 0; phase < PHASES; phase++) begin
          line[PHASES - 1 - phase] = nominal.sawtooth($realtime - nominal.cycle_start, nominal.width) > threshold;
          #(PERIOD / PHASES);
        end
        $fwrite(phases_file, "%b\n", line);
      end
      $fclose(phases_file);
      phases_done = 1;
    end
  end

  string replay_path;
  bit    finished;
  int    loop_runs = 0;

  initial begin
    if (!$value$plusargs("out=%s", out)) out = "";
    void'($value$plusargs("bits=%d", bits_wanted));
    trace = $fopen({out, "trace.txt"}, "w");
    states_file = $fopen({out, "states.txt"}, "w");
    for (int copy = 0; copy < COPIES; copy++) begin
      bits_file[copy] = $fopen($sformatf("%sbits_%0d.txt", out, copy), "w");
      bits_seen[copy] = 0;
    end
    for (int level = 0; level < 16; level++) above[level] = 0;

    wait (nominal.loaded && high.loaded && low.loaded);
    high.offset = 0.035;
    low.offset = -0.035;
    if ($value$plusargs("replay=%s", replay_path)) replay(replay_path);
    if ($value$plusargs("loops=%d", loop_runs)) loops(loop_runs, LOOP_CYCLES);

    // EN and RST_N released together, 1 us after start
    enable_time = 1000.0;
    #1000.0;
    en = 1'b1;
    rst_n = 1'b1;

    finished = 0;
    while (!finished) begin
      @(posedge clk);
      finished = 1;
      for (int copy = 0; copy < COPIES; copy++)
        if (bits_seen[copy] < bits_wanted) finished = 0;
      if (held_count < bits_wanted || !phases_done) finished = 0;
      if ($realtime > 1000.0 + PERIOD * (8 + 4 * 1025 + bits_wanted + 100))
        $fatal(1, "model_bench: no calibration finished in time, DONE = %b", done);
    end

    for (int copy = 0; copy < COPIES; copy++) begin
      $fdisplay(trace, "final %0d %0d %0d %0d", copy, code[copy], range_flag[copy], bits_seen[copy]);
      $fclose(bits_file[copy]);
    end
    for (int level = 0; level < 16; level++)
      $fdisplay(trace, "above %0d %0d %0d", level, above[level], held_count);
    $fdisplay(trace, "rate %0d %.3f", nominal.cycles - rate_cycles, $realtime - rate_start);
    $fdisplay(trace, "offset %.6f %.6f %.6f", nominal.offset, high.offset, low.offset);
    $fclose(trace);
    $fclose(states_file);
    $finish;
  end

endmodule
