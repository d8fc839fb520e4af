# Tanseed

Tanseed is a random-bit source for IHP SG13G2. A CMOS chaos multivibrator runs freely at about 7.2 MHz at typical. Its timing capacitor C1 is discharged by an NMOS whose gate is the held state v_c on C3, so the state of one cycle sets the width of the next pulse. The sawtooth on C2 (node B) peaks in proportion to that width and recharges C3 through a source follower, while a trimmed current sink lowers it. The return map of v_c is chaotic. Node B is sampled once per 500 ns clock, compared with the threshold of a 4-bit rppd DAC, and the decision leaves the IP as one raw bit per clock. At start-up the calibrator searches the DAC code that makes ones and zeros equally likely. A real-number SystemVerilog model, fitted to the transistors at each corner, carries what is too long for transistor runs: the product's calibration of 1,024 samples a step and 65,536 bits after it.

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

## Results

Every row as signoff judges it, from one whole run of .ci/run (`make check`) on a clean clone of commit e397152 with an empty HOME, which ended with '174 passed, 0 failed'. Block 1 is simulated as its extracted netlist (capacitance only) in every bench that includes it, and the other blocks as schematics with estimated wire loads. The model rows come from the real-number model, whose parameters the model bench fits at the same corner to extracted block 1 and to the schematic periphery; the logic rows from the calibrator's RTL around the model, and the flow rows from the routed calibrator, which signoff files under tt although each row names the corner that it times. The last column says which, since signoff's own values file labels every run of a models configuration as schematic. The table is the output of `tclsh tools/results.tcl build/signoff/tanseed/spec/values.csv`. A range covers the five mismatch samples of a row that has them. Stretch rows are printed and gate nothing. A dash means that the corner is not in the row. Every unmet row is listed in signoff/pending with its reason, so the verdict is SIGNOFF OPEN, not PASS. Block 1's own configuration, signoff/multivibrator.toml, ended with SIGNOFF PASS in the same run.

| Row | Limit | tt | slow | fast | Unit | From |
|---|---|---|---|---|---|---|
| orbit_no_short_period | min 5 | 31.14 to 249.3 | 6.199 to 187.5 | 110.5 to 199.7 | mV | extracted block 1 |
| map_lyapunov | min 0.25 | 0.4179 | 0.3688 | 0.4572 | 1/cycle | extracted block 1 |
| cycle_rate_slow | min 4 | - | 6.692 | - | MHz | extracted block 1 |
| startup_time | max 2 | 0.4535 | 0.5105 | 0.4045 | us | extracted block 1 |
| calibration_time | max 40 | 37.98 | 37.98 | 37.98 | us | extracted block 1 |
| calibration_decisions | max 0 | 0 | 0 | 0 |  | extracted block 1 |
| bits_both_values | min 1, max 63 | 42 | 37 | 41 |  | extracted block 1 |
| function_typical | min 0.25, max 0.75 | 0.6562 | - | - |  | extracted block 1 |
| supply_current | max 200 | 78.65 | - | - | uA | extracted block 1 |
| model_ones_fraction | min 0.44, max 0.56 | 0.5131 | 0.5115 | 0.5117 |  | model, fitted to extracted block 1 |
| model_rate_agreement | max 5 | 2.767 | 0.865 | 3.024 | % | model, fitted to extracted block 1 |
| dac_step | max 3 | 2.878 | - | - | % | model, fitted to extracted block 1 |
| model_lag1_stretch | max 0.05 | 0.0477 | 0.1601 | 0.0344 |  | model, fitted to extracted block 1 |
| model_ones_stretch | min 0.48, max 0.52 | 0.5131 | 0.5115 | 0.5117 |  | model, fitted to extracted block 1 |
| logic_bench | max 0 | 0 | - | - |  | model and RTL |
| logic_reset | max 0 | 0 | - | - |  | model and RTL |
| flow_violations | max 0 | 0 | - | - |  | routed calibrator |
| flow_setup_slow | min 0 | 149 | - | - | ns | routed calibrator |
| flow_hold_slow | min 0 | 0.3314 | - | - | ns | routed calibrator |
| flow_setup_fast | min 0 | 149.5 | - | - | ns | routed calibrator |
| flow_hold_fast | min 0 | 0.1106 | - | - | ns | routed calibrator |
| map_md_slope | min 1.3 | 1.249 to 1.786 | 1.802 to 1.966 | 1.353 to 1.538 |  | extracted block 1 |
| map_contracting_zone | max 0.05 | 0 to 0.0175 | 0 to 0.009 | 0.0075 to 0.0255 |  | extracted block 1 |
| model_replay_lag1 | max 0.03 | 0.0139 | 0.004 | 0.0049 |  | model, fitted to extracted block 1 |
| model_replay_bits | min 0.95 | 0.9898 | 0.9947 | 0.9928 |  | model, fitted to extracted block 1 |
| model_no_short_period | min 5 | 70.72 | 155.2 | 58.39 | mV | model, fitted to extracted block 1 |
| model_ones_offset_high | min 0.44, max 0.56 | 0.5346 | 0.537 | 0.5286 |  | model, fitted to extracted block 1 |
| model_ones_offset_low | min 0.44, max 0.56 | 0.5165 | 0.5409 | 0.5181 |  | model, fitted to extracted block 1 |
| dac_window | min 0 | 191 | 171.9 | 126.3 | mV | model, fitted to extracted block 1 |
| rails_over_vdda | max 300 | 156.3 | 141.1 | 174.9 | mV | extracted block 1 |
| rails_under_vss | max 300 | 165.2 | 158.4 | 175.6 | mV | extracted block 1 |
| rails_device_voltage | max 3.63 | 3.465 | 3.158 | 3.776 | V | extracted block 1 |
| level_up_slow_high_vdda | max 3 | - | 1.552 | - | ns | schematic |
| level_up_slow_high_vdda_rise | max 3 | - | 0.835 | - | ns | schematic |
| level_up_fast_low_vdda | max 3 | - | - | 1.313 | ns | schematic |
| dac_loop_stability | min 45 | 72.84 | 74.03 | 71.77 | deg | schematic |
| dac_loop_start | max 5 | 0 | 0 | 0 | us | schematic |
| comparator_offset | min -35, max 35 | -14.5 to 0.5 | -13.5 to 1.5 | -15.5 to 0.5 | mV | schematic |

One measured row is unmet. rails_device_voltage misses at fast, where SN falls 176 mV below VSS in the cycles after EN and puts 3.776 V between SN and VDDA. It has three recorded attempts in doc/failures.rst. orbit_no_short_period is met on all eighteen records, the closest being slow sample 3 at 6.199 mV.

The whole circuit runs at every corner with the calibrator co-simulated and no 'time reversal' line in any log: EN and RST_N are released together, the 16-sample search ends 37.98 us after reset with every logged count and decision matching the raw bit, and the 64 bits after DONE hold both values. The search ended at code 4 at tt, 1 at slow and 5 at fast. A count of 16 samples decides on noise within a few codes of B's median, so this end code is a random figure of each run. `tclsh tools/search_spread.tcl 7.5 0.028 16 20000 1`, a binomial model of the search alone with the median at code 7.5 and 2.8% a code (B's density of 0.91 per volt at tt against the 30.5 mV LSB), puts it inside codes 3 to 12 in 94% of runs. At slow B's median sits at code 6.3 (model bench), and the same model with 6.3 and 3.0% a code gives 88%, so an end at code 1 is a case of the remaining 12%. No centring does better than about 96%, since a tie clears the trial bit. The product's 1,024-sample search is modelled below and ends within two codes of the median.

The orbit bench also prints the shape of each map. The Md branch's slope beside the switch point is 1.25 to 1.79 at tt, 1.80 to 1.97 at slow and 1.35 to 1.62 at fast, so it misses the 1.3 aimed at only at tt sample 4 (1.249, trim code 0), and at the top of the attractor it is 1.01 to 1.19, near the bound of this topology that doc/failures.rst derives. The zone around the minimum where the slope is below 1 is at most 2.6% of the attractor, which is 318 to 536 mV wide. The C2 to C3 ratio is 1.50000 nominal and 1.49889 to 1.49973 over the samples. No orbit run repeated a step (retries 0 in all 18). At fast sample 5 the lyapunov figure, taken along a long orbit of the fitted map, is -0.032, because that orbit settles in a window of the fitted polynomials, while the record itself holds no orbit within 165 mV and the mean of ln|slope| over its recorded points is 0.49; map_lyapunov judges the nominal records.

The offset bench now takes its threshold from the DAC at code 8, biased by the bias block, and gives -15.5 to 1.5 mV of input-referred offset over the fifteen samples, against one LSB of 27.3 mV at fast. The planted faults are caught: signoff/faults/iref_diode_width.patch by startup_time, signoff/faults/c3_unit_floating.patch by block 1's LVS, signoff/faults/dac_tap_long.patch (one string unit between codes 2 and 3 drawn 22.5 um long) by dac_step at 4.097%, and signoff/faults/calibrator_first_sample.patch (the first sample after a code change counted) by logic_bench with 60 failed checks.

## Set-up and use

On a fresh machine of the chip kind, from the project's root:

    make setup        # Debian packages the project needs; checks the image's ngspice, Icarus, KLayout, OpenROAD, Yosys, signoff and kit
    make build        # the calibrator's co-simulation image for ngspice and the layout of block 1

Then:

    make demo         # the model bench at tt, about 7 minutes: search trace, ones fraction and first bits of the model
    make check        # the Tcl tests, then signoff run on every configuration in signoff/

`make demo` says how long it will take before it starts and prints the model's calibration at 1,024 samples a step, its ones fraction over 65,536 bits and the first 64 bits, fitted to extracted block 1 at tt in the same run. On the clean clone of the sign-off run above it took 6.1 CPU-minutes and ended on code 7 with a ones fraction of 0.5131. Other targets:

    make demo-circuit # the whole circuit at tt with the calibrator co-simulated, about 20 minutes: search trace and 64 bits
    make flow         # the calibrator through the stock OpenROAD flow, into build/flow
    make plots        # doc/plots/ from the spec folder of a sign-off run (RUN=folder RUN_NAME="text for the titles")
    make render       # doc/multivibrator_layout.png from the layout of block 1
    make rules        # the project's own LU.b and wide-metal measurement on block 1
    make crossings    # each block's shortest bench at the crossings of the ranges (doc/crossings.rst)
    make trim-study   # the trim's exponent over four 50-cycle segments a code, at tt and fast

The datasheet, doc/datasheet.rst, is the IP's reference manual: ports, operation, timing, the production trim, calibration, the raw bits and the characteristics at every corner, with its plots in doc/plots/.

`make check` is what CI runs (.ci/run). It ends with a line 'N passed, N failed' and prints the open items of signoff/pending.

The project needs `signoff`, the sign-off command installed on the machine. It judges what the project builds and builds nothing itself. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list, which is the state of this project while rows remain open.

The measurements are Tcl (measure/, tcltest tests in tests/). The layout scripts are KLayout Python, since KLayout has no Tcl binding: layout/multivibrator.py and layout/render.py run in `klayout -zz`, and layout/rules.py runs under $PYTHON_EXE. make check runs layout/rules.py on block 1 and counts it as one check. It measures the latch-up rule and the wide-metal spacing rules below on a drawn layout, with the layers of the kit's layer map. It prints one line a violation with the rule, the layer and the bounding box in um, then `rules: N violations`. The exit status is 0 when the layout is clean, 1 on violations and 2 when the file cannot be read, the cell is missing or the cell is empty.

| Rule | Layer | Wide line | Parallel run | Limit |
|---|---|---|---|---|
| LU.b | N+ Activ outside NWell | | | within 20 um of a substrate tie (pSD Activ outside NWell) |
| M1.e | Metal1 | over 0.3 um | over 1 um | space 0.22 um |
| M2.e to M5.e | Metal2 to Metal5 | over 0.39 um | over 1 um | space 0.24 um |
| M1.f to M5.f | Metal1 to Metal5 | over 10 um | over 10 um | space 0.6 um |
| TM2.bR | TopMetal2, outside IND | over 5 um | over 50 um | space 5 um |

LU.b reports the parts of N+ Activ that lie farther than 20 um from every tie. The reach is a 64-sided polygon with its corners on the circle, so between the corners it falls up to 24 nm short and errs towards a violation. The parallel run is the overlap of two facing edges, so a neighbour broken into short edges is not counted as one run.

## Real-number model

model/tanseed_model.sv describes each cycle of the multivibrator by its equations, in volts and nanoseconds. A cycle starts when C1 begins to discharge, with v_c held on C3.

| Quantity | Equation |
|---|---|
| pulse width above the switch point a | w = width_floor + width_scale / (v_c - width_threshold)^2, Mpw in square law |
| pulse width below a | a cubic in (a - v_c), since C follows B during such a pulse and speeds the discharge |
| cycle time | T = w + charge_time |
| Md branch, v_c >= a | v_c' = v_c - md_step - md_rate T, the trimmed sink over the whole cycle |
| follower branch, v_c < a | v_c' = follower_offset + follower_gain w, C3 settled a gate-source voltage below B's peak |
| sawtooth within a cycle | B = sawtooth_start + sawtooth_slope t until the pulse ends, then reset_level |
| held sample | B at the rising CLK edge, with the code in use before that edge |
| decision | one when B - VTH(code) - offset + noise > 0, 10 ns after the edge |

The switch point is where the Md branch, with the square-law width, meets the follower branch. The noise is a seeded Gaussian whose rms is the held noise of the two sampling paths from .noise in the track phase, an estimate: ngspice has no periodic noise analysis, and the StrongARM's own noise is not in it. The transistors are silent in transient, so the model adds no noise to the map either. Three simplifications are known: the map's rounded minimum becomes a corner at a, the sampler's lag on the ramp is not modelled (it shifts the threshold like an offset, which the calibration removes), and the model stops with an error if v_c leaves the fitted range by more than a tenth of its width.

The model bench (benches/model.tcl) fits every parameter at the corner it runs at, from runs of that corner alone:

1. A periphery deck (bias, DAC, sampler, clock generator, comparator and level shifters as schematics) gives the sixteen DAC levels from operating points, the comparator's offset from a binary search of B against VTH at code 8, and the held noise.
2. The orbit bench's trim rule and 200-cycle record from EN run on extracted block 1, from the same code (benches/multivibrator_runs.tcl).
3. The map, widths and sawtooth are fitted on the first 100 cycles. The rate is compared on the last 100, and those cycles are also replayed through the model's within-cycle equations at 100 clock phases and B's time median, as the transistor record is sampled.
4. Icarus runs three copies of the model with rtl/calibrator.sv (model/model_bench.sv), identical but for the comparator offset: as fitted, and at plus and minus 35 mV, the bounds of the comparator_offset row. Each calibrates with 1,024 samples a step and then delivers 65,536 bits.

tests/modelfit.test fits a map with known parameters and gets every parameter back within 2%, and a garbled or truncated record fails with an error that names it.

Figures of the model bench in the sign-off run above, per corner (model fitted to extracted block 1 and the schematic periphery; the transistor columns are the record of extracted block 1 itself):

| Figure | tt | slow | fast |
|---|---|---|---|
| trim code chosen | 6 | 7 | 7 |
| comparator offset at code 8, mV (schematic, nominal) | -0.50 | -0.50 | -0.50 |
| held noise, uV rms (.noise estimate) | 435 | 408 | 494 |
| LSB, mV (transistor DAC levels) | 30.50 | 32.89 | 27.33 |
| B's time median, V, and its code | 0.4450, 7.61 | 0.4371, 6.31 | 0.4400, 9.12 |
| B's largest density about the median, per V (one-LSB bins) | 0.913 | 0.933 | 0.906 |
| ones fraction before calibration (code 8) | 0.4891 | 0.4627 | 0.5356 |
| ones fraction after calibration, end code | 0.5131, 7 | 0.5115, 6 | 0.5117, 9 |
| threshold error left after calibration, mV | -16.7 | -14.3 | -13.8 |
| with +35 mV of offset: ones fraction, end code, error left in mV | 0.5346, 5, -42.2 | 0.5370, 4, -44.5 | 0.5286, 7, -33.0 |
| with -35 mV of offset: ones fraction, end code, error left in mV | 0.5165, 8, -20.7 | 0.5409, 6, -48.8 | 0.5181, 10, -21.0 |
| largest change of the ones fraction between codes, % (codes) | 2.878 (3 to 4) | 3.029 (1 to 2) | 2.411 (2 to 3) |
| model cycle rate, MHz | 7.213 | 6.616 | 7.739 |
| transistor cycle rate over the last 100 cycles, MHz (four segments) | 7.019 (6.66 to 7.40) | 6.674 (6.34 to 7.07) | 7.980 (7.56 to 8.45) |
| lag-1 of the model's 65,536 bits | -0.048 | -0.160 | -0.034 |
| lag-1 of the transistor record, 100 clock phases (four segments) | -0.103 (-0.160 to -0.016) | -0.189 (-0.232 to -0.128) | -0.051 (-0.091 to -0.018) |
| replay on the last 100 cycles: lag-1 of transistors and model | -0.050, -0.036 | -0.148, -0.144 | -0.067, -0.062 |
| replay: bits equal | 98.98% | 99.47% | 99.28% |
| periodic fit of the model's 200-cycle free run, mV | 70.7 | 155.2 | 58.4 |

The threshold error left after calibration is the chosen code's level, plus the offset, less the level at which the model's held samples give half ones. It is negative because the search keeps the highest code with more than half ones, which leaves the ones fraction above one half by up to one step (0.51 to 0.54 here). The raw bits are anti-correlated in the transistors and in the model alike (finding 27 of doc/design_review.rst, with its cause in doc/failures.rst). The model's free-running lag-1 lies inside the spread of the transistor record's segments at every corner, and model_lag1_stretch is missed at slow (0.160). The rate row compares the model with 100 transistor cycles, whose own rate spreads by 10% over four segments of 25 cycles. The largest code step at slow (3.03%) is printed by the bench, but dac_step is a row of the typical corner alone.

## Logic bench

tb/calibrator_tb.sv runs rtl/calibrator.sv around the model and keeps its own reference of the search. Every step is checked against the bench's own count of BIT_RAW (LOG_COUNT, LOG_STROBE, the decision, CODE held during the step, DONE, RANGE and BIT). The cases are both sample counts, EN raised long before, three clocks before, together with and after the release of RST_N, EN dropped in the wait, during the first step and after DONE, RST_N asserted in the middle of a step, LONG raised and lowered during a step (it acts only at the next release), every DAC level above B (code 0 with RANGE) and below B (code 15 with RANGE) at both counts, and a tie from alternating bits. Every search is also checked for its start clock, its first counted sample at least eight clocks after EN and DONE within 8 + 4(N + 1) clocks. tb/reset_test.sv holds every input unknown before reset and counts unknown output bits after it, with EN low and with EN high. Both run in Icarus under signoff as the command bench logic (benches/logic.tcl), once, since no analog corner bears on them. In the sign-off run above they gave logic.failures = 0 and logic.reset_unknowns = 0.

## OpenROAD flow

flow/flow.tcl takes rtl/calibrator.sv through the stock OpenROAD flow of the ihp-sg13g2 platform with sg13g2_stdcell, from synthesis to the extracted final database, and then times the routed layout once for each corner. Each corner has its own openroad session with only its own Liberty file loaded, the flow's extracted parasitics and flow/constraint.sdc, because one session with both corners mixes their clock latencies. signoff runs the script once as the command bench flow, and `make flow` runs it into build/flow. The GDS is not streamed, and the flow's `make lvs`, which fails as installed, is not run.

The clock is 500 ns on CLK with 0.2 ns of setup and 0.05 ns of hold uncertainty, and every cell and net delay is derated by 1.05 late and 0.95 early, in the flow's repair as in the final timing. Inputs are driven by sg13g2_buf_4 and outputs load 10 fF. LONG, BIT_RAW and every output have a maximum delay of 100 ns (a fifth of the period) and a minimum of 0, counted from the mean clock arrival at the registers once the tree is built (`at_mean_arrival` of /opt/signoff/sdc.tcl). BIT_RAW comes from the comparator's latch, which changes shortly after the rising edge, and is registered on the falling edge. RST_N and EN are asynchronous and pass the RTL's synchronisers, so every path from them is bounded to 250 ns instead and has no hold check. check_setup must be clean at both corners.

| Corner | Liberty |
|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C |
| fast | sg13g2_stdcell_fast_1p32V_m40C |

The flow repairs both corners at once, with a hold margin of 0.1 ns. Clock tree repair is replaced by a hook (flow/post_cts.tcl) that reads the constraints again once the tree is built and then repairs setup and hold, so that the repair sees the port delays at the tree's arrival. The remaining settings follow the kit:

| Setting | Value | Reason |
|---|---|---|
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 holds on the clock tree too |
| MAKE_TRACKS (flow/tracks.tcl) | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL (flow/fastroute.tcl) | layer adjustment 0.3 on Metal2 to Metal5 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.6 | |

violations is the detailed router's final DRC count plus the nets that fail the antenna check after routing. The figures below come from the extracted routed layout in the sign-off run above. The platform has one set of extraction rules, which both corners use. The flow bench took 1.6 minutes there, with one thread.

| Figure | Value | Limit |
|---|---|---|
| violations | 0 | max 0 |
| setup_slack_slow_ns | 149.05 | min 0 |
| hold_slack_slow_ns | 0.3314 | min 0 |
| setup_slack_fast_ns | 149.48 | min 0 |
| hold_slack_fast_ns | 0.1106 | min 0 |

At both corners the least setup slack is on BIT, which the falling edge launches, so about 150 ns remain before its output delay of 100 ns. The least hold slack, at fast, is on LOG_STROBE, whose register reaches the pin through one output buffer against a minimum output delay of 0.

## Layout of block 1

Block 1 is drawn by layout/multivibrator.py from the kit's SG13_dev PCells (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, ptap1 and ntap1). Each run reads the devices, sizes and nets of `.subckt multivibrator` in spice/multivibrator.spice, so a new size, or an added transistor or MIM unit, needs no edit of the script. The script stops with a message on a device kind it can't place, a body or bottom plate on a net its floorplan doesn't hold, a size off the 10 nm grid, or a port that nothing reaches. `make build` writes build/gds/multivibrator.gds, and `make render` redraws doc/multivibrator_layout.png from it with layout/render.py.

![Layout of block 1](doc/multivibrator_layout.png)

The NMOS row sits above the MIM array, and the PMOS row above it in one NWell, each in the order of the netlist, so the functional groups stay together and xmd stands beside xmdc in the same orientation. A transistor wider than 8 um is split into fingers on the 10 nm grid. Between the two rows a channel holds one Metal3 track for each net: PMOS terminals drop to it on Metal2 and NMOS terminals rise on Metal4. The supplies take the outer tracks, and the tracks of B, C and T keep 1.2 um from their neighbours, since T's recharge edge coupled into the Schmitt trigger's inner node SP when they were packed at 0.32 um (320 mV over VDDA at tt in the rails bench).

The 22 MIM units and two spare dummies form a 6 x 4 array inside a ring of 24 dummy units, whose top plates are joined on TopMetal1 and tied to the shared bottom plate, which is VSS. In the lower two rows C2 fills from the left and C3 from the right, with one unit of C1 and one spare dummy at the left end. The upper two rows are the lower ones turned by 180 degrees, so C1, C2 and C3 share one centroid, and C2 and C3 face each other only where their quadrants meet, which keeps the coupling between B and C low. TopMetal2 lanes carry each plate net to a riser at each side of the array, which drops to its track at the end of the channel. A unit count with no array of even rows gets spare dummy slots at the row ends.

A ptap strip lies under the NMOS row, so no N+ area outside the NWell is more than 10 um from a substrate tie, an ntap strip lies over the PMOS row, and a ptap guard ring runs around the block. Every port is labelled on Metal3 at the block's edge:

| Edge | Ports |
|---|---|
| left | VDDA, OSC_H, EN_H, VSS |
| right | B, VBNI, VBNC, VBN, EN_HB, C |

signoff/multivibrator.toml is the analog configuration of block 1 alone. It repeats the three corners of the locked limits, which it can't include, since those set kind models. Its row runs the start-up bench on the extracted block, its goal holds the area to the budget, and its [[fault]] applies signoff/faults/c3_unit_floating.patch, which leaves one C3 unit's top plate floating. Results of `signoff run signoff/multivibrator.toml` in the sign-off run above, which ended with SIGNOFF PASS:

| Check | Result |
|---|---|
| drc, main and extra rules of the kit's KLayout deck | no violation |
| lvs | match, 55 devices and 10 ports |
| area | 11,141 um2 (103.3 x 107.9 um), against a target of 6,000 and a budget of 12,000 |
| wiring | 313.2 fF |
| startup_extracted (max 2 us) | 0.377 to 0.470 us over tt, slow and fast |
| fault c3_unit_floating | caught by lvs |

In the sign-off run its three start-up runs took 1.9 CPU-minutes, and DRC, LVS and extraction under 10 s together. `signoff extract signoff/multivibrator.toml multivibrator` writes the extracted netlist to build/extracted/multivibrator.spice in 2 s.

The extracted wire loads are far above the estimates that the schematic carried before the block was drawn:

| Net | Estimate (fF) | Extracted (fF) |
|---|---|---|
| T | 4 | 51.4 |
| B | 10 | 79.7 |
| C | 6 | 60.7 |
| Y | 2 | 23.9 |
| G | 3 | 23.6 |
| R | 3 | 16.4 |
| SP | 1 | 12.1 |
| SN | 1 | 16.4 |
| GN | 0.5 | 6.0 |
| PD | 2 | 39.0 |
| MD | 1 | 6.4 |
| OSC_H | 2 | 11.0 |
| QCH | 1 | 9.2 |
| PW | 1 | 5.2 |

Of these, 13.7 fF couple B to C and 3.1 fF couple C to T. They load the timing, sawtooth and state nodes, so every row of the models configuration that simulates block 1 is judged on this extracted netlist.

## Studies outside CI

`make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges. Every block works there and meets its bench's rows, as doc/crossings.rst records.

`make trim-study` repeats the orbit bench's trim with four disjoint 50-cycle segments at each code, at the tt and fast processes with 3.3 V and 27 C (extracted block 1, commit 6322125, whose circuits and benches are those of the sign-off run). The exponent of each segment, taken over its recorded widths as the trim takes it:

| Code | tt segments | tt spread | fast segments | fast spread |
|---|---|---|---|---|
| 0 | 0.495 0.318 0.492 0.445 | 0.176 | 0.410 0.549 0.493 0.165 | 0.384 |
| 1 | 0.329 0.326 0.179 0.366 | 0.186 | 0.255 0.087 0.112 0.068 | 0.187 |
| 2 | 0.451 0.448 0.291 0.585 | 0.294 | 0.392 0.438 0.445 0.349 | 0.096 |
| 3 | 0.479 0.370 0.352 0.221 | 0.258 | 0.280 0.371 0.405 0.309 | 0.125 |
| 4 | 0.399 0.380 0.450 0.412 | 0.071 | 0.445 0.408 0.217 0.445 | 0.228 |
| 5 | 0.289 0.540 0.390 0.459 | 0.252 | 0.199 0.565 0.234 0.502 | 0.365 |
| 6 | 0.496 0.479 0.555 0.485 | 0.077 | 0.603 0.431 0.475 0.602 | 0.171 |
| 7 | 0.388 0.388 0.367 0.315 | 0.073 | 0.616 0.284 0.530 0.501 | 0.332 |

Every segment of every code is chaotic, with exponents of 0.07 to 0.62. 50 cycles give a code's exponent within 0.07 to 0.38, which is wider than the differences between the products of most codes, so the trim's choice among the chaotic codes is partly decided by the record. That choice no longer matters for the rows, since every code expands, and a longer segment would cost CPU time without making the map more chaotic, so the trim keeps 50 cycles a code, as the datasheet's procedure does. Fast code 1 is the weakest (0.07 to 0.25).

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, spice/dac.spice, which closes the replica loop of dac_core, and spice/tanseed.spice, which wires the IP with the calibrator in d_cosim |
| benches/ | ngspice decks and Tcl command benches; multivibrator_runs.tcl holds the ngspice session, trim and record that the orbit and model benches share |
| measure/ | Tcl measurements: wrdata and binary raw readers, cycles, return map, periodic fit, map fit, branch slopes and contracting zone, Lyapunov exponent, trim rule, search audit, a subcircuit's devices and their terminal pairs, the model fit, bit statistics (time density, clock-phase sampling, lag-1), and the reports of the OpenROAD flow |
| rtl/ | calibrator.sv and its d_cosim shell |
| flow/ | the OpenROAD flow script of the calibrator, its configuration, constraints and hooks, and the timing script of one corner |
| model/ | tanseed_model.sv, the real-number model, and model_bench.sv, the harness that the model bench runs in Icarus |
| tb/ | calibrator_tb.sv, the self-checking logic bench around the calibrator and the model, and reset_test.sv |
| layout/ | the layout script of block 1, the script that renders it, and rules.py, which measures LU.b and the wide-metal spacing |
| signoff/ | the configurations, the locked limits, the pending list and the planted fault patches |
| tests/ | tcltest tests and tests/cases/ |
| doc/ | datasheet, design review table, design failure notes, crossings, the rendered layout of block 1, and the datasheet plots in doc/plots/ |
| tools/ | set-up and check scripts, the crossings script, the results table, the run times and the plots of a signoff run, and the demo printout |

## CPU time

The budget is 190 CPU-minutes for the whole check on a 2-core machine. .ci/run was run twice on clean clones with an empty HOME. Both runs ended with '174 passed, 0 failed' and gave the same figures, and `/usr/bin/time` around .ci/run measured their user and system time:

| Run | Cores | CPU-minutes | Wall time, minutes |
|---|---|---|---|
| e397152, eight runs at a time | 8 | 207.8 | 40.5 |
| b061f0e (documents changed since e397152), under `taskset -c 0,1`, so signoff ran two at a time | 2 | 194.4 | 100.4 |

The check is 4.4 CPU-minutes over the budget on two cores, so cpu-budget stays open in signoff/pending. The table below gives the minutes of each run of tanseed.toml in the two-core run, from `tclsh tools/runtimes.tcl build/signoff/tanseed/spec`: the time from the start of the run to the last write of its log. Its 55 runs took 184.7 minutes. The three planted faults of tanseed.toml took 349 s more (the model bench at tt again for dac_tap_long, the start-up bench at three corners and the logic bench), and block 1's configuration, the Tcl tests, the build and the rule script the rest. The orbit runs spend about 60% of their time in the trim's eight runs of 57 cycles and the rest in the 200-cycle record, and the model bench repeats the same trim and record at its corner before the fit. Each top run takes 17.6 to 19.6 minutes against its 15-minute share. No trim cycle or record was cut to fit the budget.

| Bench | Run | Minutes |
|---|---|---|
| dac_loop | fast | 0.0 |
| dac_loop | slow | 0.0 |
| dac_loop | tt | 0.0 |
| dac_start | fast | 0.1 |
| dac_start | slow | 0.1 |
| dac_start | tt | 0.1 |
| flow | tt | 1.3 |
| logic | tt | 0.1 |
| model | fast | 5.2 |
| model | slow | 5.3 |
| model | tt | 6.2 |
| offset | fast_sample_1 | 0.3 |
| offset | fast_sample_2 | 0.3 |
| offset | fast_sample_3 | 0.3 |
| offset | fast_sample_4 | 0.3 |
| offset | fast_sample_5 | 0.3 |
| offset | slow_sample_1 | 0.3 |
| offset | slow_sample_2 | 0.3 |
| offset | slow_sample_3 | 0.3 |
| offset | slow_sample_4 | 0.4 |
| offset | slow_sample_5 | 0.3 |
| offset | tt_sample_1 | 0.3 |
| offset | tt_sample_2 | 0.3 |
| offset | tt_sample_3 | 0.3 |
| offset | tt_sample_4 | 0.4 |
| offset | tt_sample_5 | 0.4 |
| orbit | fast | 5.7 |
| orbit | fast_sample_1 | 5.8 |
| orbit | fast_sample_2 | 5.7 |
| orbit | fast_sample_3 | 5.2 |
| orbit | fast_sample_4 | 5.1 |
| orbit | fast_sample_5 | 5.5 |
| orbit | slow | 6.1 |
| orbit | slow_sample_1 | 5.0 |
| orbit | slow_sample_2 | 5.4 |
| orbit | slow_sample_3 | 5.8 |
| orbit | slow_sample_4 | 5.5 |
| orbit | slow_sample_5 | 6.0 |
| orbit | tt | 5.0 |
| orbit | tt_sample_1 | 5.5 |
| orbit | tt_sample_2 | 5.5 |
| orbit | tt_sample_3 | 5.6 |
| orbit | tt_sample_4 | 5.5 |
| orbit | tt_sample_5 | 4.9 |
| periphery | fast_vdd_3.0_vdig_1.08 | 1.8 |
| periphery | slow_vdd_3.6_vdig_1.08 | 1.9 |
| rails | fast | 0.5 |
| rails | slow | 0.5 |
| rails | tt | 0.4 |
| startup | fast | 0.7 |
| startup | slow | 0.8 |
| startup | tt | 0.7 |
| top | fast | 18.2 |
| top | slow | 17.6 |
| top | tt | 19.6 |
| all | 55 runs | 184.7 |
