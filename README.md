# Tanseed

Tanseed is a random-bit source for IHP SG13G2. A CMOS chaos multivibrator runs freely at about 6.8 MHz at typical. Its timing capacitor C1 is discharged by an NMOS whose gate is the held state v_c on C3, so the state of one cycle sets the width of the next pulse. The sawtooth on C2 (node B) peaks in proportion to that width and recharges C3 through a source follower, while a trimmed current sink lowers it. The return map of v_c is chaotic. Node B is sampled once per 500 ns clock, compared with the threshold of a 4-bit rppd DAC, and the decision leaves the IP as one raw bit per clock. At start-up the calibrator searches the DAC code that makes ones and zeros equally likely. A real-number SystemVerilog model, fitted to the transistors at each corner, carries what is too long for transistor runs: the product's calibration of 1,024 samples a step and 65,536 bits after it.

The analog blocks are sg13_hv devices at VDDA (3.0 to 3.6 V), the logic is SystemVerilog for sg13g2_stdcell at VDDD (1.08 to 1.32 V), over 0 to 85 C.

```
 IREF -> bias (mirrors, TRIM[2:0]) --VBP, VBN, VBNI, VBNC--> multivibrator (C1, C2, C3, Mpw, Mc, Md)
                                                               | B              | OSC_H
 CLK --> level_up --> clkgen --PHI1E, PHI1, PHI2, CLKC--> sampler (PMOS follower, bottom-plate Cs, replica Cs)
                                                               | VS, VTHS
                                                               v
 CODE[3:0] <-- calibrator (SystemVerilog, VDDD) <-- level_down <-- comparator (StrongARM, SR latch)
 CODE --> level_up (x4) --> dac (rppd string, switch tree) --VTH--> sampler
 OSC_H --> level_down --> OSC
```

Tanseed Dual (spice/tanseed_dual.spice) is a second top level built from the same blocks. Two channels, each with its own multivibrator, sampler, comparator, DAC and trimmed I_bias legs, share the clock generator, the bias reference and VDDA. A capacitor of about 190 fF joins the two state nodes, and BIT is the exclusive-or of the two calibrated decisions. A health test after NIST SP 800-90B, section 4.4, watches both channels and BIT, with autocorrelation and agreement counts for a periodic orbit or a locked pair, and raises HEALTH.

```
 IREF -> bias (TRIM_A) --> multivibrator A --B_A--> sampler A --> comparator A --BIT_RAW_A--+
          |                      | C_A                                                      |
          VBN                    coupling, 190 fF                                           +--> calibrator_dual --> BIT = A xor B, DONE
          |                      | C_B                                                      |     health test --> HEALTH
          |                      |                                                          |     CODE_A, CODE_B --> DAC A, DAC B
          +-> bias legs B (TRIM_B) --> multivibrator B --B_B--> sampler B --> comparator B --BIT_RAW_B--+
 CLK --> level_up --> clkgen (shared by both samplers and comparators)
```

## Results

Every row as signoff judges it, from one whole run of .ci/run (`make check`) on a clean clone of commit db774a4 with an empty HOME on six cores, which ended with '245 passed, 0 failed' in 389.0 CPU-minutes and 86.6 minutes of wall time, while `make dual-circuit` ran on two other cores ([CPU time](doc/cpu_time.rst)). Block 1 is simulated as its extracted netlist (capacitance only) in every bench that includes it, and the other blocks as schematics with estimated wire loads. The model rows come from the real-number model, whose parameters the model bench fits at the same corner to extracted block 1 and to the schematic periphery. The logic rows come from the calibrators' and the health test's RTL around the model, and the flow rows from the routed calibrator and the routed dual logic, which signoff files under tt although each row names the corner that it times. The From column says which, since signoff's own values file labels every run of a models configuration as schematic.

The table is the output of `tclsh tools/results.tcl build/signoff/tanseed/spec/values.csv`. A range covers the mismatch samples of a row that has them. The margin is the distance inside the nearer limit at the worst corner and sample, negative where the row is missed. Stretch rows (orbit_bit_lag1, model_lag1_stretch, model_ones_stretch, map_md_slope, map_contracting_zone, model_loop_share, model_bit_lag1_stretch) are printed and gate nothing. A dash means that the corner is not in the row. Every unmet row is listed in signoff/pending with its reason, so the verdict is SIGNOFF OPEN, not PASS. Block 1's own configuration, signoff/multivibrator.toml, ended with SIGNOFF PASS in the same run.

| Row | Limit | tt | slow | fast | Margin | Unit | From |
|---|---|---|---|---|---|---|---|
| orbit_no_short_period | min 5 | 112.3 to 177.6 | 73.4 to 128.6 | 7.11 to 162 | 2.11 | mV | extracted block 1 |
| map_lyapunov | min 0.25 | 0.4227 | 0.4175 | 0.4935 | 0.1675 | 1/cycle | extracted block 1 |
| cycle_rate_slow | min 4 | - | 6.196 | - | 2.196 | MHz | extracted block 1 |
| startup_time | max 2 | 0.4346 | 0.4902 | 0.3849 | 1.51 | us | extracted block 1 |
| calibration_time | max 40 | 37.98 | 37.98 | 37.98 | 2.019 | us | extracted block 1 |
| calibration_decisions | max 0 | 0 | 0 | 0 | 0 |  | extracted block 1 |
| bits_both_values | min 1, max 63 | 27 | 42 | 37 | 21 |  | extracted block 1 |
| function_typical | min 0.25, max 0.75 | 0.4219 | - | - | 0.1719 |  | extracted block 1 |
| supply_current | max 200 | 78.63 | - | - | 121.4 | uA | extracted block 1 |
| model_ones_fraction | min 0.44, max 0.56 | 0.516 | 0.5181 | 0.5383 | 0.0217 |  | model, fitted to extracted block 1 |
| model_rate_agreement | max 5 | 2.222 | 0.362 | 1.172 | 2.778 | % | model, fitted to extracted block 1 |
| dac_step | max 3 | 2.725 | - | - | 0.275 | % | model, fitted to extracted block 1 |
| model_lag1_stretch | max 0.05 | 0.0079 | 0.0934 | 0.0339 | -0.0434 |  | model, fitted to extracted block 1 |
| model_ones_stretch | min 0.48, max 0.52 | 0.516 | 0.5181 | 0.5383 | -0.0183 |  | model, fitted to extracted block 1 |
| logic_bench | max 0 | 0 | - | - | 0 |  | model and RTL |
| logic_reset | max 0 | 0 | - | - | 0 |  | model and RTL |
| flow_violations | max 0 | 0 | - | - | 0 |  | routed calibrator |
| flow_setup_slow | min 0 | 149 | - | - | 149 | ns | routed calibrator |
| flow_hold_slow | min 0 | 0.3314 | - | - | 0.3314 | ns | routed calibrator |
| flow_setup_fast | min 0 | 149.5 | - | - | 149.5 | ns | routed calibrator |
| flow_hold_fast | min 0 | 0.1106 | - | - | 0.1106 | ns | routed calibrator |
| map_md_slope | min 1.3 | 1.634 to 2.064 | 1.909 to 2.264 | 1.472 to 1.837 | 0.1724 |  | extracted block 1 |
| map_contracting_zone | max 0.05 | 0 to 0.0152 | 0 to 0.0074 | 0.0047 to 0.0244 | 0.0256 |  | extracted block 1 |
| orbit_bit_lag1 | max 0.05 | 0.0123 to 0.0482 | 0.0427 to 0.1405 | 0.0027 to 0.1247 | -0.0905 |  | extracted block 1 |
| coupling_cross_term | max 0.25 | 0.1359 to 0.185 | 0.231 to 0.2598 | 0.0369 to 0.0755 | -0.0098 |  | extracted block 1, two channels |
| coupling_parting | max 5 | 1.27 to 1.36 | 1.492 to 2.439 | 1.141 to 1.193 | 2.561 | us | extracted block 1, two channels |
| model_replay_lag1 | max 0.03 | 0.0034 | 0.0021 | 0.0026 | 0.0266 |  | model, fitted to extracted block 1 |
| model_replay_bits | min 0.95 | 0.9946 | 0.9933 | 0.9948 | 0.0433 |  | model, fitted to extracted block 1 |
| model_lag1_agreement | max 2.6 | 0.381 | 1.652 | 0.363 | 0.948 |  | model, fitted to extracted block 1 |
| model_loop_share | max 0.01 | 0.018 | 0.034 | 0.012 | -0.024 |  | model, fitted to extracted block 1 |
| model_no_short_period | min 5 | 106.3 | 39.88 | 57.3 | 34.88 | mV | model, fitted to extracted block 1 |
| model_ones_offset_high | min 0.44, max 0.56 | 0.4916 | 0.5162 | 0.5095 | 0.0438 |  | model, fitted to extracted block 1 |
| model_ones_offset_low | min 0.44, max 0.56 | 0.5189 | 0.5194 | 0.4995 | 0.0406 |  | model, fitted to extracted block 1 |
| model_bit_lag1 | max 0.05 | 0.0027 | 0.0093 | 0.0062 | 0.0407 |  | model, fitted to extracted block 1 |
| model_bit_lag1_stretch | max 0.02 | 0.0027 | 0.0093 | 0.0062 | 0.0107 |  | model, fitted to extracted block 1 |
| model_health_alarms | max 0 | 0 | 0 | 0 | 0 |  | model, fitted to extracted block 1 |
| dac_window | min 0 | 144 | 195 | 77 | 77 | mV | model, fitted to extracted block 1 |
| rails_over_vdda | max 300 | 32.32 | 44.64 | 19.42 | 255.4 | mV | extracted block 1, schematic periphery |
| rails_under_vss | max 300 | 428.8 | 483 | 358.9 | -183 | mV | extracted block 1, schematic periphery |
| rails_device_voltage | max 3.63 | 3.4 | 3.087 | 3.712 | -0.0819 | V | extracted block 1, schematic periphery |
| rails_clkgen_device_voltage | max 3.63 | 3.328 | 3.027 | 3.626 | 0.0039 | V | extracted block 1, schematic periphery |
| rails_level_up_device_voltage | max 3.63 | 3.636 | 3.275 | 3.989 | -0.3587 | V | extracted block 1, schematic periphery |
| rails_sampler_device_voltage | max 3.63 | 3.334 | 3.032 | 3.618 | 0.0122 | V | extracted block 1, schematic periphery |
| rails_bias_device_voltage | max 3.63 | 3.33 | 3.025 | 3.643 | -0.0131 | V | extracted block 1, schematic periphery |
| rails_comparator_device_voltage | max 3.63 | 3.481 | 3.167 | 3.786 | -0.1558 | V | extracted block 1, schematic periphery |
| rails_dac_device_voltage | max 3.63 | 3.324 | 3.023 | 3.624 | 0.0057 | V | extracted block 1, schematic periphery |
| rails_level_down_device_voltage | max 3.63 | 3.333 | 3.045 | 3.627 | 0.0031 | V | extracted block 1, schematic periphery |
| level_up_slow_high_vdda | max 3 | - | 1.689 | - | 1.311 | ns | schematic |
| level_up_slow_high_vdda_rise | max 3 | - | 1.03 | - | 1.97 | ns | schematic |
| level_up_fast_low_vdda | max 3 | - | - | 1.475 | 1.525 | ns | schematic |
| dac_loop_stability | min 45 | 72.84 | 74.03 | 71.77 | 26.77 | deg | schematic |
| dac_loop_start | max 5 | 0 | 0 | 0 | 5 | us | schematic |
| comparator_offset | min -35, max 35 | -4.5 to 3.5 | -4.5 to 4.5 | -4.5 to 2.5 | 30.5 | mV | schematic |
| dual_logic_bench | max 0 | 0 | - | - | 0 |  | model and RTL |
| dual_logic_reset | max 0 | 0 | - | - | 0 |  | model and RTL |
| health_bench | max 0 | 0 | - | - | 0 |  | model and RTL |
| dual_flow_violations | max 0 | 0 | - | - | 0 |  | routed dual logic |
| dual_flow_setup_slow | min 0 | 148 | - | - | 148 | ns | routed dual logic |
| dual_flow_hold_slow | min 0 | 0.2953 | - | - | 0.2953 | ns | routed dual logic |
| dual_flow_setup_fast | min 0 | 149.1 | - | - | 149.1 | ns | routed dual logic |
| dual_flow_hold_fast | min 0 | 0.0962 | - | - | 0.0962 | ns | routed dual logic |

Six binding rows are unmet. coupling_cross_term, Tanseed Dual's cross term of the two channels, misses at slow sample 1 (0.2598 against 0.25 of 1 - e^-lambda). The fitted k of 125 coupled cycles has a standard error of 0.06 to 0.1 of that ratio, and the diffusive k that the capacitor's measured share is worth stays within 0.07 to 0.17 of it, far from the 0.5 at which two channels synchronise ([Design failures](doc/failures.rst), section "Coupling cross term too noisy to judge").

Five rows of the rails bench fail. The bench runs the whole IP as the top level wires it, raises, drops and raises EN twice, and reads every device of every block ([Datasheet](doc/datasheet.rst), section "Device voltages"). Each sg13_hv device is rated for 3.63 V across any two terminals. At fast, level_up puts 3.9887 V across its devices (3.6358 V at tt), as X and Y dip below VSS when the input falls, and the EN shifter's dip takes the bias block's enable switches to 3.6431 V. Block 1 reads 3.7119 V between Y and VDDA at EN's fall, and its node MD floats 428.83, 482.96 and 358.93 mV below VSS at tt, slow and fast, against the 300 mV of rails_under_vss. The comparator reads 3.7858 V across an input device as its tail node falls 0.19 V below VSS at reset, and its StrongARM nodes rise 0.18 V above VDDA at each edge of CLKC. Mends of the level shifter, of block 1 and of the bias block's enable that met the rating were left out, because they moved block 1's chaotic records and the model bench then stopped at one or two corners ([Design failures](doc/failures.rst), section "Device voltages across the IP"). The clock generator, which put 4.68 V across its devices at fast before its mend, reads 3.6261 V, the sampler 3.6178 V, the DAC 3.6243 V and level_down 3.6269 V.

Every other binding row is met. BIT's lag-1 from the model's two channels is within 0.0093 at every corner with k = 0 and with k at the coupling row's limit, and the model's 327,680 bits a corner raise no alarm of the health test. Of the stretch rows, the bits' lag-1 of one channel is over 0.05 at slow in the model and at slow and fast in some orbit records, the model's ones fraction is 0.538 at fast after a search that ended a code low, and 1.2 to 3.4% of the model map's runs come within 5 mV of a short loop, against the 1% aimed at.

The health test's cutoffs give 2^-40 a decision at the entropy point, about 0.35 false alarms a day at 2 Mbit/s with independent bits. The orbit records allow a lag-1 of up to +0.127, with which the repetition counts would alarm about 15 times a day ([Datasheet](doc/datasheet.rst), section "Health test").

Tanseed Dual's whole circuit runs outside the check (`make dual-circuit`, about 190 CPU-minutes for its two mismatch samples). On a clean clone of db774a4, with HEALTH on its pins and the health test masked by its 16-sample searches, it ended with SIGNOFF PASS on its own configuration: both searches in 37.98 us with no decision error, 29 and 30 ones in BIT's 64 bits, the channels parted 0.25 and 1.66 us after EN, and 145.7 and 148.3 uA from VDDA. Its samples took 103.0 and 100.2 minutes on two cores of their own, against 64 to 65 minutes on 7a279be, before the clock generator, sampler and comparator were mended for their device voltages, and the 120 minutes that the bench allows.

The open items of signoff/pending, with their reasons there:

- coupling_cross_term, above, and the planted coupling fault, which waits until that row is met.
- the five rails rows above, each with its figure.
- block 1's area, 10,811 um2 against its 6,000 um2 target, mostly the ring of dummy MIM units and the plate risers.
- Tanseed Dual's whole circuit, run by `make dual-circuit` for its CPU time.
- the CPU budget: 376.0 CPU-minutes on eight cores in the run above, and 220.6 on two cores for 7a279be, against 190.

The search's end codes, the shape of each map, the offset bench, Tanseed Dual's benches, the health bench and the planted faults of this run are discussed in [Verification](doc/verification.rst).

## Set-up and use

On a fresh machine, from the project's root:

    make setup        # Debian packages the project needs; checks the image's ngspice, Icarus, KLayout, OpenROAD, Yosys, signoff and kit
    make build        # the co-simulation images of both calibrators for ngspice and the layout of block 1

Then:

    make demo         # the model bench at tt, about 10 minutes: search trace, ones fraction and first bits of the model
    make check        # the Tcl tests, then signoff run on every configuration in signoff/

`make demo` says how long it will take before it starts and prints the model's calibration at 1,024 samples a step, its ones fraction over 65,536 bits and the first 64 bits, fitted to extracted block 1 at tt in the same run. In the sign-off run above, the model bench at tt, which is what `make demo` runs, took 14.1 minutes on a machine with every core busy (9.8 when measured with less load) and ended on code 8 with a ones fraction of 0.5159.

`make check` is what CI runs (.ci/run). It ends with a line 'N passed, N failed' and prints the open items of signoff/pending.

Other targets:

    make demo-circuit # the whole circuit at tt with the calibrator co-simulated, about 20 minutes: search trace and 64 bits
    make test         # the build, then the Tcl tests alone
    make signoff      # signoff run on every configuration, without the tests
    make dual-circuit # Tanseed Dual's whole circuit at tt on two mismatch samples, about 100 minutes on two cores
    make health-long  # the model bench at every corner with 1,048,576 bits of the coupled pair through the health test
    make flow         # the calibrator and the dual's logic through the stock OpenROAD flow, into build/flow and build/flow-dual
    make plots        # doc/plots/ from the spec folder of a sign-off run (RUN=folder RUN_NAME="text for the titles")
    make render       # doc/multivibrator_layout.png from the layout of block 1
    make rules        # the project's own LU.b and wide-metal measurement on block 1
    make crossings    # each block's shortest bench at the crossings of the ranges (doc/crossings.rst)
    make trim-study   # the trim's exponent over four 50-cycle segments a code, at tt and fast
    make clean        # removes build/

## Tools

The project needs `signoff`, the sign-off command installed on the machine. It judges what the project builds and builds nothing itself. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list (signoff/pending), which is the state of this project while rows remain open.

The other tools come with the machine image, and `make setup` checks them: ngspice with the d_cosim library for Icarus (ivlng.so), Icarus Verilog, KLayout with the kit's SG13_dev PCells, OpenROAD-flow-scripts with the ihp-sg13g2 platform (FLOW_HOME), Yosys and the IHP SG13G2 kit (PDK_ROOT). It installs Tcl with tcltest, tcllib (the csv reader of tools/results.tcl), make, patch, coreutils and gnuplot from Debian where they are missing.

The measurements (measure/), the command benches, the flow script and the scripts in tools/ are Tcl, apart from the bash of the set-up and check scripts, and their tests are tcltest tests in tests/. The layout scripts are KLayout Python, since KLayout has no Tcl binding: layout/multivibrator.py and layout/render.py run in `klayout -zz`, and layout/rules.py runs under $PYTHON_EXE. make check runs layout/rules.py on block 1 and counts it as one check. The rules that it measures are given in [Verification](doc/verification.rst), section "Rule measurement".

## Documents

- [Tanseed datasheet](doc/datasheet.rst), the IP's reference manual: ports, operation, timing, the production trim, calibration, the raw bits and the characteristics at every corner, with its plots in doc/plots/.
- [Verification](doc/verification.rst): the sign-off run in detail, the real-number model and its bench, the logic bench, the OpenROAD flow, the layout of block 1 and its rule measurement, the studies outside CI and the project's folders.
- [CPU time](doc/cpu_time.rst): the CPU time of the whole check against its budget, and the [table of minutes per bench run](doc/cpu_time.rst#minutes-per-run).
- [Design review](doc/design_review.rst): each failing case found in review, its fix and the test that covers it.
- [Design failures](doc/failures.rst): what failed in design, its cause and the fix.
- [Crossings](doc/crossings.rst): each block's shortest bench at the crossings of the ranges, outside CI.
