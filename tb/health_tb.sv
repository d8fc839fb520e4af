`timescale 1ns / 1ps

module health_tb;

  import health_limits::*;

  localparam real PERIOD = 500.0;
  localparam int  LAG_FIELD = $bits(LAG_LOW) / LAGS;

  logic clk = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  // bookkeeping
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.0f ns: %s", $realtime, what);
    end
  endtask

  // seeded bits for the constructed streams
  bit [31:0] draw_state = 32'h6b8b4567;

  function automatic real uniform();
    draw_state ^= draw_state << 13;
    draw_state ^= draw_state >> 17;
    draw_state ^= draw_state << 5;
    return (draw_state + 0.5) / 4294967296.0;
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Icarus gives an empty string from a conditional operator between strings
  function automatic string number_text(input int value);
    if (value < 0) return "-";
    return $sformatf("%0d", value);
  endfunction

  function automatic string share_text(input int count, input int total);
    if (total <= 0) return "-";
    return $sformatf("%.3f", 1.0 * count / total);
  endfunction

  function automatic bit coin();
    return uniform() < 0.5;
  endfunction

  function automatic int lag_low(input int lag);
    return LAG_LOW[(lag - 1) * LAG_FIELD +: LAG_FIELD];
  endfunction

  function automatic int lag_high(input int lag);
    return LAG_HIGH[(lag - 1) * LAG_FIELD +: LAG_FIELD];
  endfunction

  // health test units driven with constructed streams
  logic unit_reset_n = 1'b0;
  logic unit_run = 1'b0;
  logic unit_sample = 1'b0;
  logic unit_partner = 1'b0;
  logic channel_alarm;
  logic bit_alarm;
  logic agreement_alarm;
  logic [$clog2(LONG_WINDOW)-1:0] unit_position;

  health_window window_unit (.CLK(clk), .RESET_N(unit_reset_n), .RUN(unit_run), .POSITION(unit_position));

  health_test #(
    .REPETITION_CUTOFF (REPETITION_CUTOFF_CHANNEL),
    .PROPORTION_CUTOFF (PROPORTION_CUTOFF_CHANNEL),
    .CHANNEL           (1'b1)
  ) channel_unit (
    .CLK(clk), .RESET_N(unit_reset_n), .RUN(unit_run), .POSITION(unit_position),
    .SAMPLE(unit_sample), .ALARM(channel_alarm)
  );

  health_test #(
    .REPETITION_CUTOFF (REPETITION_CUTOFF_BIT),
    .PROPORTION_CUTOFF (PROPORTION_CUTOFF_BIT),
    .CHANNEL           (1'b0)
  ) bit_unit (
    .CLK(clk), .RESET_N(unit_reset_n), .RUN(unit_run), .POSITION(unit_position),
    .SAMPLE(unit_sample), .ALARM(bit_alarm)
  );

  health_agreement agreement_unit (
    .CLK(clk), .RESET_N(unit_reset_n), .RUN(unit_run), .POSITION(unit_position),
    .SAMPLE_A(unit_sample), .SAMPLE_B(unit_partner),
    .ALARM(agreement_alarm)
  );

  typedef enum int {CHANNEL_UNIT, BIT_UNIT, AGREEMENT_UNIT} unit_t;

  function automatic logic unit_alarm(input unit_t unit);
    case (unit)
      CHANNEL_UNIT: return channel_alarm;
      BIT_UNIT:     return bit_alarm;
      default:      return agreement_alarm;
    endcase
  endfunction

  function automatic string unit_source(input unit_t unit);
    string source;
    source = "";
    case (unit)
      CHANNEL_UNIT: begin
        if (channel_unit.repetition_alarm === 1'b1) source = {source, " repetition"};
        if (channel_unit.proportion_alarm === 1'b1) source = {source, " proportion"};
        if (channel_unit.long_alarm === 1'b1)       source = {source, " long"};
        if (channel_unit.lag_alarm === 1'b1)        source = {source, " lag"};
      end
      BIT_UNIT: begin
        if (bit_unit.repetition_alarm === 1'b1) source = {source, " repetition"};
        if (bit_unit.proportion_alarm === 1'b1) source = {source, " proportion"};
      end
      default:
        if (agreement_alarm === 1'b1) source = " agreement";
    endcase
    if (source == "") return "-";
    return source.substr(1, source.len() - 1);
  endfunction

  bit stream [];
  bit partner [];

  // stream summary
  string unit_summary [$];

  // Plays the stream (and the partner stream) into freshly reset units and
  // checks that the unit's first alarm comes with the expected sample, or
  // never when expected is negative, and from the expected test.
  task automatic play(input string name, input unit_t unit, input int expected, input string test,
                      input bit listed, output int first);
    string source;
    string wanted;
    unit_run = 1'b0;
    @(negedge clk);
    unit_reset_n = 1'b0;
    @(negedge clk);
    unit_reset_n = 1'b1;
    first = -1;
    source = "-";
    for (int i = 0; i < stream.size(); i++) begin
      @(negedge clk);
      unit_run = 1'b1;
      unit_sample = stream[i];
      unit_partner = (partner.size() > i) ? partner[i] : 1'b0;
      @(posedge clk);
      #1;
      if (first < 0 && unit_alarm(unit) !== 1'b0) begin
        first = i;
        source = unit_source(unit);
      end
    end
    @(negedge clk);
    unit_run = 1'b0;
    wanted = test;
    if (expected < 0) wanted = "-";
    check(first == expected && (expected < 0 || source == test),
          $sformatf("%s: first alarm at sample %0d from %s, expected %0d from %s", name, first, source,
                    expected, wanted));
    if (listed)
      unit_summary.push_back($sformatf("  %-40s %7d %9s %9s  %s", name, stream.size(), number_text(expected),
                                       number_text(first), source));
  endtask

  // stream builders
  task automatic random_bits(input int from, input int length);
    for (int i = from; i < from + length; i++) stream[i] = coin();
  endtask

  // exactly count of the samples from..from+length-1 take value, at seeded places
  task automatic scatter(input int from, input int length, input int count, input bit value);
    int left;
    bit pick;
    left = count;
    for (int i = 0; i < length; i++) begin
      pick = uniform() * (length - i) < left;
      stream[from + i] = pick ? value : !value;
      if (pick) left--;
    end
  endtask

  // sample at which the stream from..end holds value for the count-th time, or -1
  function automatic int nth(input int from, input int count, input bit value);
    int seen;
    seen = 0;
    for (int i = from; i < stream.size(); i++)
      if (stream[i] == value) begin
        seen++;
        if (seen == count) return i;
      end
    return -1;
  endfunction

  // a run of length samples of value at sample 100, inside fair random bits
  task automatic run_case(input string name, input unit_t unit, input int cutoff, input int length, input bit value);
    int first;
    stream = new[length + 200];
    partner = new[0];
    random_bits(0, stream.size());
    stream[99] = !value;
    for (int i = 100; i < 100 + length; i++) stream[i] = value;
    stream[100 + length] = !value;
    play(name, unit, (length >= cutoff) ? 100 + cutoff - 1 : -1, "repetition", 1'b1, first);
  endtask

  // A window whose first sample is value and which holds count of it, then a
  // second window that starts with the same value and holds count_next. A
  // window one sample too long or a count that never clears alarms on the
  // second.
  task automatic proportion_case(input string name, input unit_t unit, input int cutoff, input int count,
                                 input int count_next, input bit value);
    int expected;
    int first;
    stream = new[2 * PROPORTION_WINDOW];
    partner = new[0];
    stream[0] = value;
    scatter(1, PROPORTION_WINDOW - 1, count - 1, value);
    stream[PROPORTION_WINDOW] = value;
    scatter(PROPORTION_WINDOW + 1, PROPORTION_WINDOW - 1, count_next - 1, value);
    expected = -1;
    if (count >= cutoff) expected = nth(0, cutoff, value);
    else if (count_next >= cutoff) expected = nth(PROPORTION_WINDOW, cutoff, value);
    play(name, unit, expected, "proportion", 1'b1, first);
  endtask

  // A long window that holds count of value. When count_next is positive a
  // second window follows, which starts with value, so that a window one
  // sample too long alarms, and holds count_next of value_next.
  task automatic long_case(input string name, input int count, input bit value, input int count_next,
                           input bit value_next);
    int expected;
    int first;
    stream = new[(count_next > 0) ? 2 * LONG_WINDOW : LONG_WINDOW];
    partner = new[0];
    scatter(0, LONG_WINDOW, count, value);
    if (count_next > 0) begin
      stream[LONG_WINDOW] = value;
      scatter(LONG_WINDOW + 1, LONG_WINDOW - 1, count_next - ((value == value_next) ? 1 : 0), value_next);
    end
    expected = -1;
    if (count >= LONG_CUTOFF) expected = nth(0, LONG_CUTOFF, value);
    else if (count_next >= LONG_CUTOFF) expected = nth(LONG_WINDOW, LONG_CUTOFF, value_next);
    play(name, CHANNEL_UNIT, expected, "long", 1'b1, first);
  endtask

  // lag counts of the stream's first lag window, over the pairs within it
  int lag_counts [1:LAGS];

  task automatic count_lags();
    for (int lag = 1; lag <= LAGS; lag++) begin
      lag_counts[lag] = 0;
      for (int i = lag; i < LAG_WINDOW; i++)
        if (stream[i] == stream[i - lag]) lag_counts[lag]++;
    end
  endtask

  // how far the lags other than chosen lie outside their bands less margin
  function automatic int excess(input int chosen, input int margin);
    int total;
    total = 0;
    for (int lag = 1; lag <= LAGS; lag++)
      if (lag != chosen) begin
        if (lag_counts[lag] < lag_low(lag) + margin) total += lag_low(lag) + margin - lag_counts[lag];
        if (lag_counts[lag] > lag_high(lag) - margin) total += lag_counts[lag] - lag_high(lag) + margin;
      end
    return total;
  endfunction

  // A stream whose first lag window holds exactly target agreements at lag
  // and keeps every other lag inside its band. Each sample of the window from
  // sample lag on is the one lag earlier, inverted at LAG_WINDOW - lag - target
  // seeded places. That chain also moves the multiples of lag, so single flips
  // that leave the count at lag alone then pull the other lags back into their
  // bands.
  task automatic build_lag_stream(input int lag, input int target, output bit built);
    int margin;
    int delta [1:LAGS];
    int current;
    int trial;
    int start;
    int position;
    bit moved;
    stream = new[LAG_WINDOW + 8];
    partner = new[0];
    random_bits(0, lag);
    scatter(lag, LAG_WINDOW - lag, LAG_WINDOW - lag - target, 1'b1);
    for (int i = lag; i < LAG_WINDOW; i++) stream[i] = stream[i - lag] ^ stream[i];
    random_bits(LAG_WINDOW, 8);

    margin = 4;
    count_lags();
    current = excess(lag, margin);
    for (int pass = 0; pass < 20 && current > 0; pass++) begin
      moved = 0;
      start = int'(uniform() * LAG_WINDOW);
      for (int step = 0; step < LAG_WINDOW && current > 0; step++) begin
        position = (start + step) % LAG_WINDOW;
        for (int other = 1; other <= LAGS; other++) begin
          delta[other] = 0;
          if (position >= other) delta[other] += (stream[position] == stream[position - other]) ? -1 : 1;
          if (position + other < LAG_WINDOW)
            delta[other] += (stream[position + other] == stream[position]) ? -1 : 1;
        end
        if (delta[lag] == 0) begin
          for (int other = 1; other <= LAGS; other++) lag_counts[other] += delta[other];
          trial = excess(lag, margin);
          if (trial < current) begin
            stream[position] = !stream[position];
            current = trial;
            moved = 1;
          end else begin
            for (int other = 1; other <= LAGS; other++) lag_counts[other] -= delta[other];
          end
        end
      end
      if (!moved) break;
    end
    count_lags();
    built = lag_counts[lag] == target && excess(lag, 0) == 0;
  endtask

  // both edges of one lag band, listed as one row
  task automatic lag_cases(input int lag);
    bit    built;
    int    target;
    int    first;
    string name;
    string row;
    row = $sformatf("  lag %2d, band %0d to %0d, %0d samples:", lag, lag_low(lag), lag_high(lag),
                    LAG_WINDOW + 8);
    for (int edge_index = 0; edge_index < 4; edge_index++) begin
      case (edge_index)
        0:       target = lag_low(lag) - 1;
        1:       target = lag_low(lag);
        2:       target = lag_high(lag);
        default: target = lag_high(lag) + 1;
      endcase
      name = $sformatf("lag %0d at %0d, band %0d to %0d", lag, target, lag_low(lag), lag_high(lag));
      build_lag_stream(lag, target, built);
      check(built, $sformatf("%s: no stream holds that count with the other lags in their bands", name));
      first = -1;
      if (built)
        play(name, CHANNEL_UNIT, (target < lag_low(lag) || target > lag_high(lag)) ? LAG_WINDOW - 1 : -1,
             "lag", 1'b0, first);
      if (first < 0) row = {row, $sformatf(" %0d none", target)};
      else row = {row, $sformatf(" %0d at %0d", target, first)};
      if (edge_index < 3) row = {row, ","};
    end
    unit_summary.push_back(row);
  endtask

  // two streams that agree on exactly target of the first LAG_WINDOW samples
  task automatic agreement_case(input int target);
    int    expected;
    int    first;
    string name;
    bit    apart;
    name = $sformatf("agreement at %0d, band %0d to %0d", target, AGREEMENT_LOW, AGREEMENT_HIGH);
    stream = new[LAG_WINDOW + 8];
    partner = new[stream.size()];
    scatter(0, LAG_WINDOW, LAG_WINDOW - target, 1'b1);
    for (int i = 0; i < stream.size(); i++) begin
      apart = (i < LAG_WINDOW) ? stream[i] : 1'b0;
      stream[i] = coin();
      partner[i] = stream[i] ^ apart;
    end
    expected = (target < AGREEMENT_LOW || target > AGREEMENT_HIGH) ? LAG_WINDOW - 1 : -1;
    play(name, AGREEMENT_UNIT, expected, "agreement", 1'b1, first);
  endtask

  // Tanseed Dual with two copies of the model
  logic             rst_n = 1'b0;
  logic             en = 1'b0;
  logic             long_pin = 1'b0;
  bit               stuck_b = 0;
  bit               locked = 0;
  wire  [1:0]       raw;
  logic             bit_out;
  logic             done;
  logic             health;
  wire  [1:0]       range_flag;
  wire  [1:0][3:0]  code;
  wire  [1:0][10:0] log_count;
  wire  [1:0]       log_strobe;
  wire  [1:0]       osc;

  wire enable_b = en & !stuck_b;
  wire raw_b = locked ? raw[0] : raw[1];

  calibrator_dual dut (
    .CLK(clk), .RST_N(rst_n), .EN(en), .LONG(long_pin), .BIT_RAW_A(raw[0]), .BIT_RAW_B(raw_b),
    .BIT(bit_out), .DONE(done), .HEALTH(health), .RANGE_A(range_flag[0]), .RANGE_B(range_flag[1]),
    .CODE_A(code[0]), .CODE_B(code[1]), .LOG_COUNT_A(log_count[0]), .LOG_COUNT_B(log_count[1]),
    .LOG_STROBE_A(log_strobe[0]), .LOG_STROBE_B(log_strobe[1])
  );

  tanseed_model model_a (.CLK(clk), .EN(en), .CODE(code[0]), .BIT_RAW(raw[0]), .OSC(osc[0]));
  tanseed_model model_b (.CLK(clk), .EN(enable_b), .CODE(code[1]), .BIT_RAW(raw[1]), .OSC(osc[1]));

  function automatic string dual_source();
    string source;
    source = "";
    if (dut.health_a.repetition_alarm === 1'b1)   source = {source, ", repetition A"};
    if (dut.health_a.proportion_alarm === 1'b1)   source = {source, ", proportion A"};
    if (dut.health_a.long_alarm === 1'b1)         source = {source, ", long A"};
    if (dut.health_a.lag_alarm === 1'b1)          source = {source, ", lag A"};
    if (dut.health_b.repetition_alarm === 1'b1)   source = {source, ", repetition B"};
    if (dut.health_b.proportion_alarm === 1'b1)   source = {source, ", proportion B"};
    if (dut.health_b.long_alarm === 1'b1)         source = {source, ", long B"};
    if (dut.health_b.lag_alarm === 1'b1)          source = {source, ", lag B"};
    if (dut.health_bit.repetition_alarm === 1'b1) source = {source, ", repetition BIT"};
    if (dut.health_bit.proportion_alarm === 1'b1) source = {source, ", proportion BIT"};
    if (dut.alarm_agreement === 1'b1)             source = {source, ", agreement"};
    if (source == "") return "-";
    return source.substr(2, source.len() - 1);
  endfunction

  // held samples of B in each channel, recorded while asked for
  bit  recording = 0;
  real held_a [$];
  real held_b [$];
  real samples [$];

  always @(posedge clk) begin
    #1;
    if (recording) begin
      held_a.push_back(model_a.held);
      held_b.push_back(model_b.held);
    end
  end

  task automatic forget_held();
    held_a.delete();
    held_b.delete();
  endtask

  task automatic take_held(input int channel);
    samples.delete();
    if (channel == 0) foreach (held_a[i]) samples.push_back(held_a[i]);
    else foreach (held_b[i]) samples.push_back(held_b[i]);
  endtask

  function automatic real fraction_above(input real level);
    int count;
    count = 0;
    foreach (samples[i])
      if (samples[i] > level) count++;
    return 1.0 * count / samples.size();
  endfunction

  // level of B that the given share of the taken samples lies above
  function automatic real level_above(input real share);
    real low;
    real high;
    real middle;
    low = samples[0];
    high = low;
    foreach (samples[i]) begin
      if (samples[i] < low) low = samples[i];
      if (samples[i] > high) high = samples[i];
    end
    repeat (30) begin
      middle = 0.5 * (low + high);
      if (fraction_above(middle) > share) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // DAC levels moved so that position (a code, possibly fractional) sits on
  // the median of the held samples less the comparator offset
  real levels [16];

  task automatic place_median(input int channel, input real position);
    real centre;
    real at;
    int  low;
    take_held(channel);
    check(samples.size() >= 100, $sformatf("%0d held samples of B, too few to place the DAC levels",
                                           samples.size()));
    if (samples.size() < 100) return;
    centre = level_above(0.5) - ((channel == 0) ? model_a.offset : model_b.offset);
    low = int'($floor(position));
    at = levels[low] + (position - low) * (levels[low + 1] - levels[low]);
    for (int level = 0; level < 16; level++)
      if (channel == 0) model_a.vth[level] = levels[level] + centre - at;
      else model_b.vth[level] = levels[level] + centre - at;
  endtask

  // period-6 orbit on channel A
  real orbit [$];
  real orbit_rate = -1.0;
  bit  pinning = 0;
  int  orbit_index = 0;
  int  orbit_cycles = 0;
  real orbit_error = 0.0;

  task automatic read_orbit();
    string        path;
    int           file;
    int           character;
    int           fields;
    logic [255:0] word;
    logic [1023:0] comment;
    real          value;
    if (!$value$plusargs("orbit=%s", path)) begin
      check(0, "no +orbit=FILE given");
      return;
    end
    file = $fopen(path, "r");
    check(file != 0, $sformatf("cannot open %s", path));
    if (file == 0) return;
    while (!$feof(file)) begin
      character = $fgetc(file);
      if (character == "#") fields = $fgets(comment, file);
      else if (character != -1 && character != "\n") begin
        fields = $ungetc(character, file);
        word = 0;
        fields = $fscanf(file, "%s %f\n", word, value);
        if (fields == 2 && word == "md_rate") orbit_rate = value;
        else if (fields == 2 && word == "state") orbit.push_back(value);
        else check(0, $sformatf("%s: unreadable line", path));
      end
    end
    $fclose(file);
  endtask

  // The six states are given to channel A's model in turn. Each is checked
  // against the state that the model's own map reached, then written back
  // exactly, because the orbit is unstable and round-off would leave it
  // within some tens of cycles.
  always @(posedge osc[0])
    if (pinning) begin
      if (orbit_cycles > 0 && magnitude(model_a.state - orbit[orbit_index]) > orbit_error)
        orbit_error = magnitude(model_a.state - orbit[orbit_index]);
      model_a.state = orbit[orbit_index];
      orbit_index = (orbit_index + 1) % 6;
      orbit_cycles++;
    end

  // system case helpers
  string channel_name [2] = '{"A", "B"};
  string dual_summary [$];
  int    done_clock;
  int    first_alarm;
  string alarm_source;
  int    ones [3];
  int    watched;
  bit    keep_bits = 0;
  bit    decisions_a [$];
  bit    decisions_b [$];
  bit    picked [$];

  task automatic start_reset(input bit long_value);
    @(posedge clk);
    #100;
    rst_n = 1'b0;
    long_pin = long_value;
    #1;
    check(health === 1'b0 && done === 1'b0 && bit_out === 1'b0, "HEALTH, DONE or BIT not cleared at once by RST_N");
    repeat (3) @(posedge clk);
  endtask

  task automatic release_reset();
    #100;
    rst_n = 1'b1;
  endtask

  task automatic raise_enable();
    @(posedge clk);
    #100;
    en = 1'b1;
  endtask

  task automatic drop_enable();
    @(posedge clk);
    #100;
    en = 1'b0;
  endtask

  // reset with LONG set and EN high, held samples of B recorded over hold
  // clocks, the DAC levels of the chosen channels placed on them, and the
  // release
  task automatic prepare(input bit long_value, input int hold, input bit place_a, input bit place_b);
    start_reset(long_value);
    if (en !== 1'b1) raise_enable();
    forget_held();
    recording = 1;
    repeat (hold) @(posedge clk);
    recording = 0;
    if (place_a) place_median(0, 7.5);
    if (place_b) place_median(1, 7.5);
    release_reset();
  endtask

  // both searches from the release to DONE
  task automatic wait_done(input string name, input int limit);
    int waited;
    int raised;
    waited = 0;
    raised = 0;
    done_clock = -1;
    while (done !== 1'b1 && waited < limit) begin
      @(posedge clk);
      #1;
      waited++;
      if (health !== 1'b0) raised++;
    end
    check(raised == 0, $sformatf("%s: HEALTH high on %0d clocks of the search", name, raised));
    check(done === 1'b1, $sformatf("%s: DONE not high within %0d clocks", name, limit));
    if (done === 1'b1) done_clock = waited;
  endtask

  // Clocks after DONE. A decision sampled at the falling edge is judged by
  // the tests at the next rising edge, so first_alarm counts the decisions
  // taken up to and including the one that raised HEALTH. After an alarm
  // the watch goes on for linger clocks.
  task automatic watch(input string name, input int clocks, input int linger);
    int  after;
    int  wrong;
    bit  both;
    first_alarm = -1;
    alarm_source = "-";
    wrong = 0;
    after = 0;
    ones = '{0, 0, 0};
    watched = 0;
    decisions_a.delete();
    decisions_b.delete();
    for (int n = 1; n <= clocks && (first_alarm < 0 || after < linger); n++) begin
      @(negedge clk);
      #10;
      if (first_alarm < 0) begin
        watched++;
        if (dut.bit_a === 1'b1) ones[0]++;
        if (dut.bit_b === 1'b1) ones[1]++;
        if (bit_out === 1'b1) ones[2]++;
        if (keep_bits) begin
          decisions_a.push_back(dut.bit_a);
          decisions_b.push_back(dut.bit_b);
        end
      end
      @(posedge clk);
      #2;
      both = dut.done_a === 1'b1 && dut.done_b === 1'b1;
      if (first_alarm < 0 && health !== 1'b0) begin
        first_alarm = n;
        alarm_source = dual_source();
      end
      if (first_alarm >= 0) begin
        after++;
        if (health !== 1'b1 || done !== 1'b0 || bit_out !== 1'b0) wrong++;
      end else if (done !== both || health !== 1'b0) begin
        wrong++;
      end
    end
    check(wrong == 0, $sformatf("%s: %0d clocks with HEALTH, DONE or BIT wrong (DONE must follow both searches until HEALTH, then HEALTH high, DONE and BIT low)",
                                name, wrong));
  endtask

  task automatic add_summary(input string name, input int limit);
    string bound;
    bound = "never";
    if (limit >= 0) bound = $sformatf("%0d", limit);
    dual_summary.push_back($sformatf("  %-26s %6s %6s %4b %4b %6d %6s %6s %6s %7s %7s  %s", name, code_text(0),
                                     code_text(1), range_flag[0], range_flag[1], done_clock,
                                     share_text(ones[0], watched), share_text(ones[1], watched),
                                     share_text(ones[2], watched), number_text(first_alarm), bound, alarm_source));
  endtask

  function automatic string code_text(input int channel);
    logic [3:0] value;
    value = (channel == 0) ? code[0] : code[1];
    if ($isunknown(value)) return "-";
    return $sformatf("%0d", value);
  endfunction

  task automatic expect_alarm(input string name, input int limit);
    check(first_alarm > 0 && first_alarm <= limit,
          $sformatf("%s: HEALTH after %0d decisions, expected within %0d", name, first_alarm, limit));
    add_summary(name, limit);
  endtask

  task automatic expect_quiet(input string name);
    check(first_alarm < 0, $sformatf("%s: HEALTH after %0d decisions from %s", name, first_alarm, alarm_source));
    add_summary(name, -1);
  endtask

  // lowest and highest lag count of a channel over its whole lag windows
  task automatic lag_extremes(input int channel, output int lowest, output int low_lag, output int highest,
                              output int high_lag);
    int count;
    lowest = LAG_WINDOW + 1;
    highest = -1;
    low_lag = 0;
    high_lag = 0;
    picked.delete();
    if (channel == 0) foreach (decisions_a[i]) picked.push_back(decisions_a[i]);
    else foreach (decisions_b[i]) picked.push_back(decisions_b[i]);
    for (int start = 0; start + LAG_WINDOW <= picked.size(); start += LAG_WINDOW)
      for (int lag = 1; lag <= LAGS; lag++) begin
        count = 0;
        for (int i = start + lag; i < start + LAG_WINDOW; i++)
          if (picked[i] == picked[i - lag]) count++;
        if (count < lowest) begin
          lowest = count;
          low_lag = lag;
        end
        if (count > highest) begin
          highest = count;
          high_lag = lag;
        end
      end
  endtask

  // cases
  int  waited;
  int  held_errors = 0;
  int  lowest;
  int  highest;
  int  low_lag;
  int  high_lag;
  real worst_step;
  bit  distinct;

  initial begin
    // channel repetition count
    run_case("channel run one short of its cutoff", CHANNEL_UNIT, REPETITION_CUTOFF_CHANNEL,
             REPETITION_CUTOFF_CHANNEL - 1, 1'b1);
    run_case("channel run at its cutoff, ones", CHANNEL_UNIT, REPETITION_CUTOFF_CHANNEL,
             REPETITION_CUTOFF_CHANNEL, 1'b1);
    run_case("channel run at its cutoff, zeros", CHANNEL_UNIT, REPETITION_CUTOFF_CHANNEL,
             REPETITION_CUTOFF_CHANNEL, 1'b0);

    // BIT repetition count
    run_case("BIT run one short of its cutoff", BIT_UNIT, REPETITION_CUTOFF_BIT, REPETITION_CUTOFF_BIT - 1, 1'b0);
    run_case("BIT run at its cutoff", BIT_UNIT, REPETITION_CUTOFF_BIT, REPETITION_CUTOFF_BIT, 1'b0);

    // channel proportion count
    proportion_case("channel windows one short of the cutoff", CHANNEL_UNIT, PROPORTION_CUTOFF_CHANNEL,
                    PROPORTION_CUTOFF_CHANNEL - 1, PROPORTION_CUTOFF_CHANNEL - 1, 1'b1);
    proportion_case("channel window at the cutoff, ones", CHANNEL_UNIT, PROPORTION_CUTOFF_CHANNEL,
                    PROPORTION_CUTOFF_CHANNEL, PROPORTION_CUTOFF_CHANNEL - 1, 1'b1);
    proportion_case("channel window at the cutoff, zeros", CHANNEL_UNIT, PROPORTION_CUTOFF_CHANNEL,
                    PROPORTION_CUTOFF_CHANNEL, PROPORTION_CUTOFF_CHANNEL - 1, 1'b0);

    // BIT proportion count
    proportion_case("BIT windows one short of the cutoff", BIT_UNIT, PROPORTION_CUTOFF_BIT,
                    PROPORTION_CUTOFF_BIT - 1, PROPORTION_CUTOFF_BIT - 1, 1'b0);
    proportion_case("BIT second window at the cutoff", BIT_UNIT, PROPORTION_CUTOFF_BIT,
                    PROPORTION_CUTOFF_BIT - 1, PROPORTION_CUTOFF_BIT, 1'b0);

    // long proportion count
    long_case("long ones one short, then zeros at it", LONG_CUTOFF - 1, 1'b1, LONG_CUTOFF, 1'b0);
    long_case("long window at the cutoff, ones", LONG_CUTOFF, 1'b1, 0, 1'b0);

    // both edges of every lag band
    for (int lag = 1; lag <= LAGS; lag++) lag_cases(lag);

    // both edges of the agreement band
    agreement_case(AGREEMENT_LOW - 1);
    agreement_case(AGREEMENT_LOW);
    agreement_case(AGREEMENT_HIGH);
    agreement_case(AGREEMENT_HIGH + 1);

    for (int level = 0; level < 16; level++) levels[level] = model_a.vth[level];
    model_b.seed = 2;
    model_b.noise_state = 32'h2545f491;

    // stuck channel: B's model disabled, so its decisions stay 0
    stuck_b = 1;
    prepare(1'b1, 200, 1'b1, 1'b0);
    wait_done("stuck channel", 4200);
    watch("stuck channel", PROPORTION_WINDOW + 64, 64);
    expect_alarm("stuck channel", PROPORTION_WINDOW);

    // HEALTH held through EN low and a new search, then cleared by RST_N
    drop_enable();
    stuck_b = 0;
    repeat (10) begin
      @(posedge clk);
      #1;
      if (health !== 1'b1 || done !== 1'b0 || bit_out !== 1'b0) held_errors++;
    end
    raise_enable();
    waited = 0;
    while (!(dut.done_a === 1'b1 && dut.done_b === 1'b1) && waited < 4200) begin
      @(posedge clk);
      #1;
      waited++;
      if (health !== 1'b1 || done !== 1'b0) held_errors++;
    end
    check(waited < 4200, "HEALTH through EN low: the new searches did not end");
    repeat (64) begin
      @(posedge clk);
      #2;
      if (health !== 1'b1 || done !== 1'b0 || bit_out !== 1'b0) held_errors++;
    end
    check(held_errors == 0, $sformatf("HEALTH through EN low: %0d clocks with HEALTH low or DONE or BIT high",
                                      held_errors));
    prepare(1'b1, 200, 1'b1, 1'b1);
    wait_done("cleared by RST_N", 4200);
    watch("cleared by RST_N", 64, 0);
    expect_quiet("cleared by RST_N");

    // masking: the stuck channel with LONG low
    stuck_b = 1;
    prepare(1'b0, 0, 1'b0, 1'b0);
    wait_done("stuck channel, LONG low", 80);
    watch("stuck channel, LONG low", 2 * LAG_WINDOW + 64, 0);
    expect_quiet("stuck channel, LONG low");
    stuck_b = 0;

    // period-6 orbit on A, with its state noise off
    read_orbit();
    check(orbit.size() == 6 && orbit_rate > 0.0,
          $sformatf("period-6 orbit: %0d states and md_rate %g read", orbit.size(), orbit_rate));
    distinct = orbit.size() == 6;
    if (distinct)
      for (int period = 1; period <= 3; period++) begin
        worst_step = 0.0;
        for (int i = 0; i < 6; i++)
          if (magnitude(orbit[(i + period) % 6] - orbit[i]) > worst_step)
            worst_step = magnitude(orbit[(i + period) % 6] - orbit[i]);
        if (worst_step < 1e-3) distinct = 0;
      end
    check(distinct, "period-6 orbit: the states repeat with a shorter period");
    if (distinct) begin
      drop_enable();
      repeat (2) @(posedge clk);
      model_a.md_rate = orbit_rate;
      model_a.state_noise_rms = 0.0;
      model_a.start_state = orbit[0];
      orbit_index = 0;
      orbit_cycles = 0;
      orbit_error = 0.0;
      pinning = 1;
      prepare(1'b1, 512, 1'b1, 1'b1);
      wait_done("period-6 orbit", 4200);
      watch("period-6 orbit", LAG_WINDOW + 64, 16);
      check(orbit_cycles > 100 && orbit_error < 1e-6,
            $sformatf("period-6 orbit: over %0d cycles the model's map left the orbit by %g V", orbit_cycles,
                      orbit_error));
      expect_alarm("period-6 orbit", LAG_WINDOW);
      pinning = 0;
      drop_enable();
      model_a.state_noise_rms = model_b.state_noise_rms;
      model_a.start_state = model_b.start_state;
      model_a.md_rate = model_b.md_rate;
    end

    // locked pair: both channels fed by A's comparator
    locked = 1;
    prepare(1'b1, 200, 1'b1, 1'b1);
    wait_done("locked pair", 4200);
    watch("locked pair", PROPORTION_WINDOW + 64, 16);
    expect_alarm("locked pair", PROPORTION_WINDOW);
    locked = 0;

    // B drifts to 0.60 ones at DONE: its offset moves so that 0.60 of the
    // held samples of B recorded before and during the search lie above the
    // comparator's threshold
    prepare(1'b1, 8192, 1'b1, 1'b1);
    recording = 1;
    wait_done("B at 0.60", 4200);
    recording = 0;
    take_held(1);
    model_b.offset = level_above(0.60) - model_b.vth[code[1]];
    watch("B at 0.60", LONG_WINDOW + 64, 16);
    check(watched > 0 && magnitude(1.0 * ones[1] / watched - 0.60) < 0.015,
          $sformatf("B at 0.60: %0d ones of B in %0d decisions", ones[1], watched));
    expect_alarm("B at 0.60", LONG_WINDOW);
    model_b.offset = model_a.offset;

    // healthy pair: two copies with their own seeds and no coupling
    prepare(1'b1, 200, 1'b1, 1'b1);
    wait_done("healthy pair", 4200);
    keep_bits = 1;
    watch("healthy pair", LONG_WINDOW + 64, 0);
    keep_bits = 0;
    check(watched >= LONG_WINDOW, $sformatf("healthy pair: %0d decisions watched", watched));
    expect_quiet("healthy pair");
    for (int channel = 0; channel < 2; channel++) begin
      lag_extremes(channel, lowest, low_lag, highest, high_lag);
      dual_summary.push_back($sformatf("  healthy pair, channel %s: lag counts from %0d (lag %0d) to %0d (lag %0d) over %0d windows",
                                       channel_name[channel], lowest, low_lag, highest, high_lag,
                                       watched / LAG_WINDOW));
    end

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
    $display("health tests driven with constructed streams, samples counted from 0");
    $display("  %-40s %7s %9s %9s  %s", "stream", "samples", "expected", "alarm at", "test");
    foreach (unit_summary[i]) $display("%s", unit_summary[i]);
    $display("");
    $display("calibrator_dual around two copies of tanseed_model, decisions counted from DONE");
    $display("  %-26s %6s %6s %4s %4s %6s %6s %6s %6s %7s %7s  %s", "case", "CODE_A", "CODE_B", "RA", "RB",
             "search", "A", "B", "BIT", "HEALTH", "limit", "test");
    foreach (dual_summary[i]) $display("%s", dual_summary[i]);
    $display("%0d checks passed, %0d failed", passed, failed);
    $display("logic.health_failures = %0d", failed);
    $finish;
  endtask

  // watchdog
  initial begin
    repeat (600000) @(posedge clk);
    finish("watchdog after 600000 clocks");
  end

endmodule
