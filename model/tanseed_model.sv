`timescale 1ns / 1fs

// Real-number model of the Tanseed core: the multivibrator's return map, the
// sawtooth on B within each cycle, the bottom-plate sample of B at the rising
// CLK edge, the StrongARM with its offset and input noise, and the sixteen DAC
// levels. Voltages in volts, times in ns. The defaults are the model bench's
// fit at tt to the held trigger with 0.5 um holds (extracted block 1, the other
// blocks as schematics), with the DAC
// levels as a straight line through its codes 0 and 15. The model bench fits
// every parameter again at its own corner and passes them in a file named by
// +model=FILE, one "name value" pair a line.
module tanseed_model (
  input  logic       CLK,
  input  logic       EN,
  input  logic [3:0] CODE,
  output logic       BIT_RAW,
  output logic       OSC
);

  // pulse width above the switch point: Mpw in square law discharges C1 over
  // the hysteresis, w = width_floor + width_scale / (v_c - width_threshold)^2
  real width_threshold = 0.7001;
  real width_scale     = 6.85;
  real width_floor     = 16.9;

  // pulse width below the switch point, where C follows B during the pulse:
  // a quartic in sqrt(switch_point - v_c) fitted to the follower cycles
  real follower_width [5] = '{192.8, 300.04, -395.72, 183.11, 0.0};

  // cycle time is the pulse plus the charge phase of C1
  real charge_time = 13.19;

  // Md branch: I_bias / C3 over the whole cycle, v_c' = v_c - md_step - md_rate * T
  real md_step = -0.001244;
  real md_rate = 0.0008275;

  // source-follower branch: C3 settles below the peak of B, v_c' = follower_offset + follower_gain * w
  real follower_offset = -0.5927;
  real follower_gain   = 0.00681;
  real switch_point    = 0.8943;

  // state after EN, and the range that the fit covers
  real start_state = 1.255;
  real state_low   = 0.7459;
  real state_high  = 1.18;

  // sawtooth on C2: linear from the cycle start to the end of the pulse, then reset
  real sawtooth_start = -0.01897;
  real sawtooth_slope = 0.008098;
  real reset_level    = 0.001911;

  // comparator: offset as B - VTH at the trip point; noise_rms is the sampler's
  // held noise from .noise, an estimate, since ngspice has no periodic noise analysis
  real offset         = -0.0005;
  real noise_rms      = 0.0004348;
  real decision_delay = 10;
  int  seed           = 1;

  // state noise per cycle: kT/C of C3 and the follower's held noise, an
  // estimate from .noise (the model bench's at tt), drawn from the same
  // seeded generator as the comparator's noise
  real state_noise_rms = 0.0001004;

  // cross term of a coupled channel: a harness of two channels keeps
  // partner_state at the other channel's v_c
  real coupling      = 0.0;
  real partner_state = 0.0;

  // DAC levels at codes 0 to 15
  real vth [16];

  // parameters
  bit     loaded = 0;
  integer noise_state;

  task automatic load(input string path);
    int           file;
    int           fields;
    logic [255:0] word;
    string        name;
    real          value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tanseed_model: cannot open %s", path);
    while (!$feof(file)) begin
      // Icarus reads %s into a vector, not into a string
      word = 0;
      fields = $fscanf(file, "%s %f\n", word, value);
      name = $sformatf("%0s", word);
      if (fields == 2) set(word, value);
      else if (fields > 0 || !$feof(file)) $fatal(1, "tanseed_model: %s: unreadable line after %s", path, name);
    end
    $fclose(file);
  endtask

  task automatic set(input logic [255:0] word, input real value);
    int    code;
    string name;
    string tail;
    name = $sformatf("%0s", word);
    case (word)
      "width_threshold": width_threshold = value;
      "width_scale":     width_scale = value;
      "width_floor":     width_floor = value;
      "follower_width0": follower_width[0] = value;
      "follower_width1": follower_width[1] = value;
      "follower_width2": follower_width[2] = value;
      "follower_width3": follower_width[3] = value;
      "follower_width4": follower_width[4] = value;
      "charge_time":     charge_time = value;
      "md_step":         md_step = value;
      "md_rate":         md_rate = value;
      "follower_offset": follower_offset = value;
      "follower_gain":   follower_gain = value;
      "switch_point":    switch_point = value;
      "start_state":     start_state = value;
      "state_low":       state_low = value;
      "state_high":      state_high = value;
      "sawtooth_start":  sawtooth_start = value;
      "sawtooth_slope":  sawtooth_slope = value;
      "reset_level":     reset_level = value;
      "offset":          offset = value;
      "noise_rms":       noise_rms = value;
      "state_noise_rms": state_noise_rms = value;
      "coupling":        coupling = value;
      "decision_delay":  decision_delay = value;
      "seed":            seed = int'(value);
      default: begin
        code = -1;
        if (name.len() > 3 && name.substr(0, 2) == "vth") begin
          tail = name.substr(3, name.len() - 1);
          code = tail.atoi();
        end
        if (code >= 0 && code < 16 && name == $sformatf("vth%0d", code)) vth[code] = value;
        else $fatal(1, "tanseed_model: unknown parameter %s", name);
      end
    endcase
  endtask

  string path;

  initial begin
    for (int code = 0; code < 16; code++)
      vth[code] = 0.2135 + 0.03050 * code;
    if ($value$plusargs("model=%s", path)) load(path);
    noise_state = seed;
    loaded = 1;
  end

  // cycle equations
  // The functions are static, since an automatic call costs Icarus several
  // times the arithmetic, and none of them waits.
  function real pulse_width(input real vc);
    real root;
    if (vc >= switch_point)
      return width_floor + width_scale / ((vc - width_threshold) * (vc - width_threshold));
    root = $sqrt(switch_point - vc);
    return follower_width[0] + root * (follower_width[1] + root * (follower_width[2]
           + root * (follower_width[3] + root * follower_width[4])));
  endfunction

  function real next_after(input real vc, input real width);
    if (vc >= switch_point)
      return vc - md_step - md_rate * (width + charge_time);
    return follower_offset + follower_gain * width;
  endfunction

  function real next_state(input real vc);
    return next_after(vc, pulse_width(vc));
  endfunction

  function real sawtooth(input real since_start, input real width);
    if (since_start < width) return sawtooth_start + sawtooth_slope * since_start;
    return reset_level;
  endfunction

  // multivibrator
  // A cycle begins when C1 starts to discharge (OSC rises). EN low holds C1,
  // C2 and C3 discharged, so B stays at ground and the map restarts at EN.
  real     state = 0.0;
  real     width = 0.0;
  realtime cycle_start = 0;
  longint  cycles = 0;
  real     lowest;
  real     highest;

  always begin : multivibrator
    OSC = 1'b0;
    wait (loaded && EN === 1'b1);
    state = start_state;
    // the descent from start_state lies above the attractor
    lowest = state_low - 0.1 * (state_high - state_low);
    highest = ((start_state > state_high) ? start_state : state_high) + 0.1 * (state_high - state_low);
    while (EN === 1'b1) begin
      if (state < lowest || state > highest)
        $fatal(1, "tanseed_model: v_c = %f V left the fitted range %f to %f V", state, state_low, state_high);
      cycle_start = $realtime;
      width = pulse_width(state);
      cycles++;
      OSC = 1'b1;
      #(width);
      OSC = 1'b0;
      #(charge_time);
      state = next_after(state, width) + coupling * (partner_state - state) + state_noise_rms * gaussian();
    end
  end

  // seeded noise source
  // Box-Muller on the simulator's own seeded generator, two draws from each
  // pair of uniforms. A generator written in vector operations cost Icarus more
  // than the multivibrator itself.
  int unsigned first;
  int unsigned second;
  bit          spare_ready = 0;
  real         spare;

  function real gaussian();
    real radius;
    real angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    first = $random(noise_state);
    second = $random(noise_state);
    radius = $sqrt(-2.0 * $ln((first + 0.5) / 4294967296.0));
    angle = 6.283185307179586 * (second + 0.5) / 4294967296.0;
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // sampler and comparator
  // The sample holds VTH together with B, so a code that changes at this edge
  // is seen from the next sample on.
  real held = 0.0;
  logic decision;

  always @(posedge CLK) begin
    held = (EN === 1'b1) ? sawtooth($realtime - cycle_start, width) : 0.0;
    if ($isunknown(CODE)) decision = 1'bx;
    else decision = (held + noise_rms * gaussian() - offset - vth[CODE]) > 0.0;
    BIT_RAW <= #(decision_delay) decision;
  end

endmodule
