Tanseed datasheet
=================

Tanseed delivers one calibrated raw random bit per 500 ns clock from a CMOS chaos multivibrator on IHP SG13G2. The multivibrator runs freely at 6.77 MHz at tt, 6.20 MHz at slow and 7.04 MHz at fast (extracted block 1 after trim, orbit bench). The state v_c held on C3 sets the discharge current of the timing capacitor C1 through Mpw, so it sets the width of the next pulse. The sawtooth on C2 (node B) peaks in proportion to that width. While v_c is above the switch point a, the follower Mc stays off and the sink Md lowers v_c by a step that grows as the pulse widens, which is the expanding branch of the map. Below a, the longer pulse lets B turn Mc on, and C3 is recharged from the sawtooth, which is the steep falling branch. B is held by a bottom-plate sampler at each rising clock edge and compared with the threshold of a 4-bit rppd string DAC by a StrongARM comparator. At start-up a calibrator in the logic domain searches the DAC code that makes ones and zeros equally likely.

The analog blocks use sg13_hv devices on VDDA and the calibrator uses sg13g2_stdcell cells on VDDD.

::

    IREF -> bias (mirrors, TRIM[2:0]) --VBP, VBN, VBNI, VBNC--> multivibrator (C1, C2, C3, Mpw, Mc, Md)
                                                                  | B              | OSC_H
    CLK --> level_up --> clkgen --PHI1E, PHI1, PHI2, CLKC--> sampler (PMOS follower, bottom-plate Cs, replica Cs)
                                                                  | VS, VTHS
                                                                  v
    CODE[3:0] <-- calibrator (VDDD) <-- level_down <-- comparator (StrongARM, SR latch)
    CODE --> level_up (x4) --> dac (rppd string, switch tree) --VTH--> sampler
    OSC_H --> level_down --> OSC

Every figure below names its source: the real-number model, a schematic simulation, a simulation with block 1 as its extracted layout, or the routed calibrator. Unless a figure names another run, it comes from the sign-off run named under Characteristics.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - IREF, into the pin
     -
     - 10
     -
     - uA
   * - CLK frequency
     -
     - 2
     -
     - MHz

The corners of the characteristics are tt (3.3 V, 1.2 V, 27 C), slow (ss devices, worst-case resistors and capacitors, 3.0 V, 1.08 V, 0 C) and fast (ff devices, best-case resistors and capacitors, 3.6 V, 1.32 V, 85 C).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Domain
     - Function
   * - VDDA
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - 1.08 to 1.32 V
     - logic supply
   * - VSS
     - 0 V
     - ground
   * - IREF
     - VDDA
     - reference current, 10 uA into the pin
   * - EN
     - VDDD
     - enables bias and multivibrator. Low holds C1, C2 and C3 discharged, resets the calibrator and drops DONE. Must rise no later than the release of RST_N.
   * - TRIM[2:0]
     - VDDA, static
     - I_bias = (4 + TRIM) x 62.5 nA. A change needs a reset.
   * - CLK
     - VDDD
     - 2 MHz clock. B is sampled at the rising edge.
   * - RST_N
     - VDDD
     - asynchronous reset, released synchronously
   * - LONG
     - VDDD
     - 1,024 samples a search step when high, 16 when low, captured at the release of RST_N
   * - BIT
     - VDDD
     - calibrated raw bit, one a clock, valid while DONE is high
   * - DONE
     - VDDD
     - calibration finished and EN high
   * - RANGE
     - VDDD
     - the search ended at code 0 or 15
   * - CODE[3:0]
     - VDDD
     - threshold code in use
   * - LOG_COUNT[10:0], LOG_STROBE
     - VDDD
     - ones counted in the step that just ended, and its strobe
   * - OSC
     - VDDD
     - multivibrator output, for production trim and test

Operation
---------

EN starts the bias and releases C1, C2 and C3. The multivibrator oscillates within 0.38 to 0.49 us of EN after a 10 us supply ramp (extracted block 1, startup bench). The calibrator waits eight clocks after EN and two after the release of RST_N, then runs a four-step binary search of the DAC code, most significant bit first. Each step drops the first sample after the code change and counts ones over 16 or 1,024 samples, as LONG selects. More than half ones keeps the bit. DONE rises after at most 8 + 4(N + 1) clocks, which is 38 us for N = 16 and 2.05 ms for N = 1,024, and BIT then carries one raw bit per clock.

EN must rise no later than the release of RST_N. Released together, which is the latest order allowed and the one the top bench uses, they give DONE 38 us after reset, and an EN raised at least 4 us ahead of the release shortens this to 35 us. EN low holds the calibrator in reset and drops DONE at once, and every rise of EN repeats the wait and the whole search. RANGE flags a search that ended at code 0 or 15. The product uses LONG high.

Each step's count leaves on LOG_COUNT with a strobe on LOG_STROBE, so a tester can audit every decision of the search.

Timing within one clock
-----------------------

.. list-table::
   :header-rows: 1

   * - Event
     - Time after the CLK rise at tt (schematic, periphery bench)
   * - PHI1E opens the bottom plates
     - 0.79 ns
   * - PHI1 opens the input switches
     - 1.99 ns after PHI1E
   * - PHI2 ties the bottom plates to their hold node
     - 4.29 ns
   * - CLKC starts the comparator
     - 9.77 ns
   * - the SR latch holds the decision
     - 1.46 ns after CLKC at 5 mV overdrive
   * - CLK falls, the logic registers the decision, CLKC falls and resets the comparator
     - 250 ns
   * - PHI2 falls once CLKC is low, then PHI1E and PHI1 rise and the sampler tracks again
     - from 251 ns

The times come from the periphery bench at 3.3 V and 1.2 V (``signoff sim`` on commit db774a4). PHI2 falls only after CLKC, so the comparator's reset reaches the held sample while the bottom plates are still tied down.

Production trim of I_bias
-------------------------

The trim is set once, at 3.3 V and 27 C, and held on the TRIM pins over the whole supply and temperature range. I_bias is (4 + TRIM) x 62.5 nA with the nominal 10 uA on IREF, and Md sinks all of it from C3. The procedure observes the pulse widths on OSC, which map one to one onto v_c:

1. Enable the part and wait at least 3 us.
2. For each of the codes 1, 4 and 7, drop six pulses, then record the widths of the next 50 high pulses on OSC and their mean rate.
3. Fit the return map of the widths (width n against width n + 1) with two branches, and take the exponent as the mean of ln|slope| of the fitted map over the recorded widths.
4. Keep the code with the largest product of exponent and mean cycle rate. A code whose fit fails is never kept. Apply a reset after setting the code, since a TRIM change needs a new calibration.

Every code of the eight gives a chaotic map, and 50 pulses give a code's exponent only within about 0.1 to 0.4, which is more than most codes differ by. The rule therefore measures three codes that span the range rather than all eight, so it chooses among fewer noisy estimates in less than half the test time. The orbit and model benches apply exactly this rule at the corner's process, each code from a set state inside the attractor (C1 charged, C2 reset, v_c at 0.9 V), and then record 200 cycles (600 in the model bench) at the corner's own supply and temperature from EN, with the first 3 us dropped. The orbit figure takes v_c at the start of each pulse and, for each period p up to 16, the largest \|v_c(n + p) - v_c(n)\| with both cycles inside a window of 32 cycles. It is the least of these over every window and period.

.. figure:: plots/trim_codes.png

   Lyapunov exponent of the pulse-width map and mean cycle rate at the three I_bias trim codes that the rule measures, extracted block 1 at 3.3 V and 27 C with each corner's process models. The circled codes are those the trim rule chose: 7 at tt, 7 at slow and 4 at fast. Sign-off run on b340f60, drawn by tools/plots.tcl.

.. figure:: plots/return_map.png

   Return map of the held state v_c over the 200-cycle record of extracted block 1 after trim, at the corner's own supply and temperature, with the orbit bench's fitted two-branch map and its exponent. Sign-off run on b340f60, drawn by tools/plots.tcl.

Calibration
-----------

The search sets the threshold near B's time median, so it removes the comparator's offset together with the spread of B. Before calibration, with the DAC at its mid code 8, the ones fraction depends on where the median falls. After it, the threshold is usually left below the half-ones level by up to one step, because the search keeps the highest code with more than half ones. The threshold error left is the chosen code's level plus the offset, less the level at which the model's held samples give half ones.

The table gives the model bench's figures in the sign-off run on b340f60, with the model fitted at each corner to extracted block 1 and to the schematic periphery, 1,024 samples a step and 65,536 bits after DONE. The offset at code 8 is the nominal comparator's, from a binary search of B against VTH in the periphery deck (schematic). The rows at plus and minus 35 mV repeat the calibration with that offset added to the comparator.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - trim code
     - 7
     - 7
     - 4
   * - comparator offset at code 8, mV
     - -0.50
     - -0.50
     - -0.50
   * - B's time median, V (code)
     - 0.4920 (9.15)
     - 0.4934 (8.02)
     - 0.4892 (10.92)
   * - ones fraction before calibration (code 8)
     - 0.5160
     - 0.4961
     - 0.5616
   * - ones fraction after calibration (end code)
     - 0.5159 (8)
     - 0.5181 (7)
     - 0.5383 (9)
   * - threshold error left, mV
     - -23.0
     - -27.0
     - -47.3
   * - with +35 mV offset: ones fraction (end code), error left in mV
     - 0.4916 (8), 12.5
     - 0.5161 (6), -24.4
     - 0.5095 (9), -11.8
   * - with -35 mV offset: ones fraction (end code), error left in mV
     - 0.5189 (9), -27.0
     - 0.5193 (8), -28.6
     - 0.4995 (12), 0.2

The input-referred offset of the comparator with the sampler, over five mismatch samples a corner, is -14.5 to 0.5 mV at tt, -13.5 to 1.5 mV at slow and -15.5 to 0.5 mV at fast (schematic, offset bench), inside the plus and minus 35 mV that the calibration is shown to absorb. The LSB is 30.5 mV at tt, 32.9 mV at slow and 27.3 mV at fast, and one code moves the ones fraction by at most 2.73% at tt (model bench, sign-off run on b340f60).

.. figure:: plots/b_density.png

   Time density of node B at tt in extracted block 1 on a 0.1 ns grid, in 30 mV bins, with B's median (0.494 V) and the sixteen DAC thresholds of the schematic periphery at tt. One LSB at a density of 0.85 per volt moves the ones fraction by 2.6%. Sign-off run on b340f60, drawn by tools/plots.tcl.

With LONG low the whole circuit calibrates in 37.98 us at every corner (extracted block 1, top bench), and each logged count matches the raw bits that the calibrator saw. A count of 16 samples decides on noise within a few codes of B's median, so its end code varies from part to part.

.. figure:: plots/calibration_trace.png

   The whole circuit at tt (extracted block 1, schematic periphery, calibrator RTL in co-simulation) during the 16-sample search. The code goes 8, 4, 6 and 7 and ends at 7, after counts of 7, 11, 11 and 12 ones, and DONE rises 37.98 us after RST_N and EN are released. Sign-off run on b340f60, drawn by tools/plots.tcl.

Raw bits
--------

BIT carries the comparator's decision of each clock, registered in the logic domain. The bits are not whitened. Consecutive bits are anti-correlated, because v_c sweeps down the Md branch for five to six cycles between follower jumps, a quasi-periodic carrier that a 500 ns clock samples at a half to four fifths of its period. A sampling edge late in a long cycle reads a one, and a long cycle is followed by several short ones.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ones fraction of 65,536 bits (model)
     - 0.5159
     - 0.5181
     - 0.5383
   * - lag-1 of 65,536 bits (model)
     - -0.008
     - -0.093
     - -0.034
   * - lag-1 of cycles 200 to 600 of the record (extracted block 1), four segments
     - 0.001 (-0.043 to 0.034)
     - -0.118 (-0.176 to -0.036)
     - -0.019 (-0.073 to 0.022)
   * - lag-1 of 64 model records as long, mean and deviation
     - -0.007, 0.019
     - -0.089, 0.018
     - -0.011, 0.022
   * - lag-1 of the model replaying those cycles
     - 0.004
     - -0.116
     - -0.021
   * - bits equal in that replay
     - 99.46%
     - 99.33%
     - 99.48%

The transistor figure samples cycles 200 to 600 of a 600-cycle record of extracted block 1 at 100 clock phases with the threshold at B's time median, and its range covers four disjoint segments of 100 cycles. The model was fitted on the first 200 cycles of the same record, so these cycles are out of sample. The model's figure comes from 65,536 bits after calibration, in the sign-off run on b340f60, whose model carries the state noise per cycle. The lag-1 stretch goal of 0.05 in magnitude is met at tt and fast and missed at slow. The orbit bench's eighteen 200-cycle records give 0.003 to 0.141 in magnitude, and their stretch row at 0.05 is missed at slow and fast.

Logic implementation
--------------------

The calibrator (rtl/calibrator.sv) is synthesised, placed and routed by the kit's stock OpenROAD flow for sg13g2_stdcell with a 500 ns clock and a 5% derate on every cell and net delay (1.05 late, 0.95 early). The routed layout is timed once for each corner, with only that corner's Liberty file loaded, the flow's extracted parasitics and flow/constraint.sdc. LONG, BIT_RAW and every output have a maximum delay of 100 ns and a minimum of 0 against the clock. RST_N and EN are asynchronous, pass two-register synchronisers and are bounded to 250 ns with no hold check. BIT_RAW is registered on the falling edge of CLK, 250 ns after the sampling edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - setup slack, ns
     - 149.05
     - 149.48
   * - hold slack, ns
     - 0.3314
     - 0.1106

The router left no violations (DRC and antenna). The least setup slack is on BIT, which the falling edge launches, and the least hold slack on LOG_STROBE at fast. The flow's own LVS is not run, since it fails as installed, and its GDS is not streamed.

Tanseed Dual's logic (rtl/calibrator_dual.sv with the health test) goes through the same flow with the same constraints, BIT_RAW_A and BIT_RAW_B timed like BIT_RAW (flow/config_dual.mk, flow/constraint_dual.sdc). Its core utilisation is 20% with a placement density of 0.3, since the router's time follows congestion rather than die size.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - setup slack, ns
     - 148.01
     - 149.06
   * - hold slack, ns
     - 0.2953
     - 0.0962

The router left no violations there. Synthesis gives 3,676 cells (53,911 um2), and the routed dual logic has 66,064 um2 of standard cells in a core of 266,746 um2, clock and repair buffers included, fill cells excluded. The health test takes most of it, chiefly the 32 lag counts. These figures come from the sign-off run of commit b340f60 (``make check`` on a clean clone).

Characteristics
---------------

Every row as signoff judges it, from the sign-off run on db774a4: one run of .ci/run (``make check``) on a clean clone of that commit with an empty HOME, on six cores, which ended with '245 passed, 0 failed'. The From column says whether a row comes from extracted block 1 with the other blocks as schematics, from schematics alone, from the model fitted to those at the same corner, from the routed calibrator or from the routed dual logic. A range covers the mismatch samples of a row that has them, and a dash means that the row has no value at that corner. The margin is the distance inside the nearer limit at the worst value, negative where the row is missed. The table is the output of ``tclsh tools/results.tcl --rst`` on the run's values.csv. The flow rows are filed under tt, and each names the corner that it times. coupling_cross_term misses at slow (0.2598 against 0.25), and five rails rows miss (section Device voltages). All stand open in signoff/pending, so that run ended SIGNOFF OPEN. The three stretch rows with negative margins gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Margin
     - Unit
     - From
   * - orbit_no_short_period
     - min 5
     - 112.3 to 177.6
     - 73.4 to 128.6
     - 7.11 to 162
     - 2.11
     - mV
     - extracted block 1
   * - map_lyapunov
     - min 0.25
     - 0.4227
     - 0.4175
     - 0.4935
     - 0.1675
     - 1/cycle
     - extracted block 1
   * - cycle_rate_slow
     - min 4
     - \-
     - 6.196
     - \-
     - 2.196
     - MHz
     - extracted block 1
   * - startup_time
     - max 2
     - 0.4346
     - 0.4902
     - 0.3849
     - 1.51
     - us
     - extracted block 1
   * - calibration_time
     - max 40
     - 37.98
     - 37.98
     - 37.98
     - 2.019
     - us
     - extracted block 1
   * - calibration_decisions
     - max 0
     - 0
     - 0
     - 0
     - 0
     - 
     - extracted block 1
   * - bits_both_values
     - min 1, max 63
     - 27
     - 42
     - 37
     - 21
     - 
     - extracted block 1
   * - function_typical
     - min 0.25, max 0.75
     - 0.4219
     - \-
     - \-
     - 0.1719
     - 
     - extracted block 1
   * - supply_current
     - max 200
     - 78.63
     - \-
     - \-
     - 121.4
     - uA
     - extracted block 1
   * - model_ones_fraction
     - min 0.44, max 0.56
     - 0.516
     - 0.5181
     - 0.5383
     - 0.0217
     - 
     - model, fitted to extracted block 1
   * - model_rate_agreement
     - max 5
     - 2.222
     - 0.362
     - 1.172
     - 2.778
     - %
     - model, fitted to extracted block 1
   * - dac_step
     - max 3
     - 2.725
     - \-
     - \-
     - 0.275
     - %
     - model, fitted to extracted block 1
   * - model_lag1_stretch
     - max 0.05
     - 0.0079
     - 0.0934
     - 0.0339
     - -0.0434
     - 
     - model, fitted to extracted block 1
   * - model_ones_stretch
     - min 0.48, max 0.52
     - 0.516
     - 0.5181
     - 0.5383
     - -0.0183
     - 
     - model, fitted to extracted block 1
   * - logic_bench
     - max 0
     - 0
     - \-
     - \-
     - 0
     - 
     - model and RTL
   * - logic_reset
     - max 0
     - 0
     - \-
     - \-
     - 0
     - 
     - model and RTL
   * - flow_violations
     - max 0
     - 0
     - \-
     - \-
     - 0
     - 
     - routed calibrator
   * - flow_setup_slow
     - min 0
     - 149
     - \-
     - \-
     - 149
     - ns
     - routed calibrator
   * - flow_hold_slow
     - min 0
     - 0.3314
     - \-
     - \-
     - 0.3314
     - ns
     - routed calibrator
   * - flow_setup_fast
     - min 0
     - 149.5
     - \-
     - \-
     - 149.5
     - ns
     - routed calibrator
   * - flow_hold_fast
     - min 0
     - 0.1106
     - \-
     - \-
     - 0.1106
     - ns
     - routed calibrator
   * - map_md_slope
     - min 1.3
     - 1.634 to 2.064
     - 1.909 to 2.264
     - 1.472 to 1.837
     - 0.1724
     - 
     - extracted block 1
   * - map_contracting_zone
     - max 0.05
     - 0 to 0.0152
     - 0 to 0.0074
     - 0.0047 to 0.0244
     - 0.0256
     - 
     - extracted block 1
   * - orbit_bit_lag1
     - max 0.05
     - 0.0123 to 0.0482
     - 0.0427 to 0.1405
     - 0.0027 to 0.1247
     - -0.0905
     - 
     - extracted block 1
   * - coupling_cross_term
     - max 0.25
     - 0.1359 to 0.185
     - 0.231 to 0.2598
     - 0.0369 to 0.0755
     - -0.0098
     - 
     - extracted block 1, two channels
   * - coupling_parting
     - max 5
     - 1.27 to 1.36
     - 1.492 to 2.439
     - 1.141 to 1.193
     - 2.561
     - us
     - extracted block 1, two channels
   * - model_replay_lag1
     - max 0.03
     - 0.0034
     - 0.0021
     - 0.0026
     - 0.0266
     - 
     - model, fitted to extracted block 1
   * - model_replay_bits
     - min 0.95
     - 0.9946
     - 0.9933
     - 0.9948
     - 0.0433
     - 
     - model, fitted to extracted block 1
   * - model_lag1_agreement
     - max 2.6
     - 0.381
     - 1.652
     - 0.363
     - 0.948
     - 
     - model, fitted to extracted block 1
   * - model_loop_share
     - max 0.01
     - 0.018
     - 0.034
     - 0.012
     - -0.024
     - 
     - model, fitted to extracted block 1
   * - model_no_short_period
     - min 5
     - 106.3
     - 39.88
     - 57.3
     - 34.88
     - mV
     - model, fitted to extracted block 1
   * - model_ones_offset_high
     - min 0.44, max 0.56
     - 0.4916
     - 0.5162
     - 0.5095
     - 0.0438
     - 
     - model, fitted to extracted block 1
   * - model_ones_offset_low
     - min 0.44, max 0.56
     - 0.5189
     - 0.5194
     - 0.4995
     - 0.0406
     - 
     - model, fitted to extracted block 1
   * - model_bit_lag1
     - max 0.05
     - 0.0027
     - 0.0093
     - 0.0062
     - 0.0407
     - 
     - model, fitted to extracted block 1
   * - model_bit_lag1_stretch
     - max 0.02
     - 0.0027
     - 0.0093
     - 0.0062
     - 0.0107
     - 
     - model, fitted to extracted block 1
   * - model_health_alarms
     - max 0
     - 0
     - 0
     - 0
     - 0
     - 
     - model, fitted to extracted block 1
   * - dac_window
     - min 0
     - 144
     - 195
     - 77
     - 77
     - mV
     - model, fitted to extracted block 1
   * - rails_over_vdda
     - max 300
     - 32.32
     - 44.64
     - 19.42
     - 255.4
     - mV
     - extracted block 1, schematic periphery
   * - rails_under_vss
     - max 300
     - 428.8
     - 483
     - 358.9
     - -183
     - mV
     - extracted block 1, schematic periphery
   * - rails_device_voltage
     - max 3.63
     - 3.4
     - 3.087
     - 3.712
     - -0.0819
     - V
     - extracted block 1, schematic periphery
   * - rails_clkgen_device_voltage
     - max 3.63
     - 3.328
     - 3.027
     - 3.626
     - 0.0039
     - V
     - extracted block 1, schematic periphery
   * - rails_level_up_device_voltage
     - max 3.63
     - 3.636
     - 3.275
     - 3.989
     - -0.3587
     - V
     - extracted block 1, schematic periphery
   * - rails_sampler_device_voltage
     - max 3.63
     - 3.334
     - 3.032
     - 3.618
     - 0.0122
     - V
     - extracted block 1, schematic periphery
   * - rails_bias_device_voltage
     - max 3.63
     - 3.33
     - 3.025
     - 3.643
     - -0.0131
     - V
     - extracted block 1, schematic periphery
   * - rails_comparator_device_voltage
     - max 3.63
     - 3.481
     - 3.167
     - 3.786
     - -0.1558
     - V
     - extracted block 1, schematic periphery
   * - rails_dac_device_voltage
     - max 3.63
     - 3.324
     - 3.023
     - 3.624
     - 0.0057
     - V
     - extracted block 1, schematic periphery
   * - rails_level_down_device_voltage
     - max 3.63
     - 3.333
     - 3.045
     - 3.627
     - 0.0031
     - V
     - extracted block 1, schematic periphery
   * - level_up_slow_high_vdda
     - max 3
     - \-
     - 1.689
     - \-
     - 1.311
     - ns
     - schematic
   * - level_up_slow_high_vdda_rise
     - max 3
     - \-
     - 1.03
     - \-
     - 1.97
     - ns
     - schematic
   * - level_up_fast_low_vdda
     - max 3
     - \-
     - \-
     - 1.475
     - 1.525
     - ns
     - schematic
   * - dac_loop_stability
     - min 45
     - 72.84
     - 74.03
     - 71.77
     - 26.77
     - deg
     - schematic
   * - dac_loop_start
     - max 5
     - 0
     - 0
     - 0
     - 5
     - us
     - schematic
   * - comparator_offset
     - min -35, max 35
     - -4.5 to 3.5
     - -4.5 to 4.5
     - -4.5 to 2.5
     - 30.5
     - mV
     - schematic
   * - dual_logic_bench
     - max 0
     - 0
     - \-
     - \-
     - 0
     - 
     - model and RTL
   * - dual_logic_reset
     - max 0
     - 0
     - \-
     - \-
     - 0
     - 
     - model and RTL
   * - health_bench
     - max 0
     - 0
     - \-
     - \-
     - 0
     - 
     - model and RTL
   * - dual_flow_violations
     - max 0
     - 0
     - \-
     - \-
     - 0
     - 
     - routed dual logic
   * - dual_flow_setup_slow
     - min 0
     - 148
     - \-
     - \-
     - 148
     - ns
     - routed dual logic
   * - dual_flow_hold_slow
     - min 0
     - 0.2953
     - \-
     - \-
     - 0.2953
     - ns
     - routed dual logic
   * - dual_flow_setup_fast
     - min 0
     - 149.1
     - \-
     - \-
     - 149.1
     - ns
     - routed dual logic
   * - dual_flow_hold_fast
     - min 0
     - 0.0962
     - \-
     - \-
     - 0.0962
     - ns
     - routed dual logic

Device voltages
---------------

Every sg13_hv device is rated for 3.63 V across any two of its terminals. The rails bench runs the whole IP as the top level wires it, with extracted block 1, the other blocks as schematics and the calibrator co-simulated, trim code 7 and CLK through 500 ohm with 1 ns edges. EN rises at 1.5 us, falls at 4.5 and 7.93 us and rises again at 5.5 and 8.9 us. The bench's post script reads every device of every block from the netlists and takes the largest voltage across any two of its terminals, separately in the 500 ns after each rise of EN, after each fall, and in the running stretches between them. The figures come from the rails bench of the sign-off run on commit db774a4.

.. list-table::
   :header-rows: 1

   * - Block
     - tt: EN rise, EN fall, running, V
     - slow
     - fast
   * - block 1 (extracted)
     - 3.3321, 3.4001, 3.3323
     - 3.0429, 3.0868, 3.0446
     - 3.6194, 3.7119, 3.6182
   * - bias
     - 3.3304, 3.3055, 3.3015
     - 3.0246, 3.0059, 3.0013
     - 3.6431, 3.6049, 3.6018
   * - clock generator
     - 3.3278, 3.3282, 3.3281
     - 3.0270, 3.0270, 3.0271
     - 3.6259, 3.6261, 3.6261
   * - sampler
     - 3.3338, 3.3131, 3.3165
     - 3.0321, 3.0133, 3.0148
     - 3.6178, 3.6107, 3.6165
   * - comparator
     - 3.4808, 3.4616, 3.4806
     - 3.1667, 3.1449, 3.1646
     - 3.7858, 3.7787, 3.7858
   * - DAC
     - 3.3002, 3.3240, 3.3243
     - 3.0002, 3.0230, 3.0228
     - 3.6001, 3.6241, 3.6243
   * - level_up (six)
     - 3.6355, 3.6358, 3.6356
     - 3.2753, 3.2730, 3.2744
     - 3.9880, 3.9887, 3.9884
   * - level_down (two)
     - 3.3329, 3.3315, 3.3331
     - 3.0429, 3.0420, 3.0446
     - 3.6266, 3.6175, 3.6269

The largest excursion of any node of each block past VDDA and below VSS, over the whole run, is given below. Only block 1's excursions have rows (rails_over_vdda and rails_under_vss, 300 mV).

.. list-table::
   :header-rows: 1

   * - Block
     - tt: over VDDA, under VSS, mV
     - slow
     - fast
   * - block 1 (extracted)
     - 32.3, 428.8
     - 44.6, 483.0
     - 19.4, 358.9
   * - bias
     - 24.2, 741.5
     - 22.9, 767.5
     - 23.7, 696.5
   * - clock generator
     - 21.7, 18.4
     - 23.6, 15.3
     - 23.3, 22.8
   * - sampler
     - 20.3, 411.6
     - 22.3, 513.5
     - 15.8, 235.9
   * - comparator
     - 164.1, 180.9
     - 145.4, 166.9
     - 178.7, 185.9
   * - DAC
     - 24.3, 32.9
     - 23.0, 18.7
     - 24.3, 48.7
   * - level_up (six)
     - 73.1, 335.8
     - 70.3, 275.3
     - 77.3, 388.7
   * - level_down (two)
     - 33.1, 287.1
     - 44.6, 262.2
     - 26.9, 285.7

The level shifters, the bias block's enable switches, block 1 at EN's fall and the comparator exceed the rating at fast, as section Known limitations describes. At ss, 3.6 V and 85 C, outside the rows' corners, the rails bench (``signoff sim`` on commit db774a4) reads 3.6295 V in the clock generator, 3.6213 V in the sampler and 3.6301 V in the bias, and 3.6344 V in level_down, where OSC_H's own edge lifts the OSC shifter's node INA 35 mV above VDDA. The sampler's bottom plate BPB falls 0.51 V below VSS at EN's fall at slow and the bias block's NC3 up to 0.77 V, which stays within the device rating but forward-biases their junctions.

Area and current
----------------

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - block 1, the multivibrator with C1, C2 and C3
     - 10,811 um2 (101.4 x 106.6 um)
     - drawn layout, layout/multivibrator.py
   * - calibrator, 335 cells
     - 5,325 um2 of cells in a core of 11,634 um2 (40% utilisation)
     - routed by the stock OpenROAD flow
   * - dual logic (Tanseed Dual), 658 cells
     - 10,567 um2 of cells in a core of 23,442 um2 (45% utilisation)
     - routed by the stock OpenROAD flow
   * - bias, clock generator, sampler, comparator, DAC, level shifters, channel B's bias legs and the coupling capacitor
     - not drawn
     -

.. figure:: multivibrator_layout.png

   Layout of block 1, drawn by layout/multivibrator.py from the kit's SG13_dev PCells and rendered by layout/render.py (make render). The transistor rows lie above the array of MIM units, which a ring of dummy units surrounds. The picture was drawn at commit 86bd105, and block 1's layout script and schematic are unchanged since.

Block 1 (10,811 um2) exceeds its 6,000 um2 target, mostly because of the ring of 24 dummy MIM units and the plate risers beside the array.

The mean current drawn from VDDA is 78.63 uA at tt over the 32 us after DONE, with the bench reference on IREF excluded (whole circuit, extracted block 1, top bench of the sign-off run on db774a4), against 78.08 uA before the sampler's PHI2 switches were widened. Of the rise from 74.46 uA before that, about 3 uA is the clock generator's gate capacitors. Tanseed Dual draws 145.7 and 148.3 uA on its two mismatch samples at tt, measured the same way (section Tanseed Dual). The calibrator's power, from the flow's report_power at its default switching activity in the flow bench of the sign-off run, is 6.5 uW at the slow and 9.7 uW at the fast Liberty corner, three quarters of it in the registers. It is an estimate which no transistor run checks.

Tanseed Dual
------------

Tanseed Dual is a second top level (spice/tanseed_dual.spice) built from the same blocks. It has two channels, A and B, each with its own multivibrator (block 1, the same drawn cell), sampler, comparator, DAC, level shifters and trimmed I_bias legs. The clock generator, the bias reference with its IREF input, and VDDA are shared. Channel B's legs (spice/bias_legs.spice) mirror the shared VBN through a 1 uA diode of their own, so each channel is trimmed by its own OSC output. Every device and every unit capacitor draws its own mismatch.

A MIM capacitor of 11.2 um square (about 190 fF, twice a unit of C3 in area) joins the two state nodes (spice/coupling.spice), so a fifth of either node's change reaches the other one while C3 floats. The coupling is there to force a channel that mismatch or temperature moves into a periodic window out of it, while the pair stays well short of synchronisation. BIT is the exclusive-or of the two calibrated decisions. For independent channels its lag-1 is the product of the two channels' lag-1 and its bias at most twice the product of their biases.

Ports
~~~~~

The dual has the ports of Tanseed with these changes.

.. list-table::
   :header-rows: 1

   * - Port
     - Domain
     - Function
   * - TRIM_A[2:0], TRIM_B[2:0]
     - VDDA, static
     - each channel's I_bias = (4 + TRIM) x 62.5 nA
   * - BIT
     - VDDD
     - exclusive-or of the two channels' calibrated decisions, valid while DONE is high
   * - DONE
     - VDDD
     - both searches finished, EN high and HEALTH low
   * - HEALTH
     - VDDD
     - a health test has alarmed since the last RST_N
   * - RANGE_A, RANGE_B
     - VDDD
     - that channel's search ended at code 0 or 15
   * - CODE_A[3:0], CODE_B[3:0]
     - VDDD
     - each channel's threshold code
   * - LOG_COUNT_A[10:0], LOG_STROBE_A, LOG_COUNT_B[10:0], LOG_STROBE_B
     - VDDD
     - each channel's count of the step that just ended, and its strobe
   * - OSC_A, OSC_B
     - VDDD
     - each multivibrator's output, for production trim and test

Operation
~~~~~~~~~

The two calibrators (rtl/calibrator_dual.sv) run the search of Tanseed in parallel from the same EN, RST_N and LONG, so DONE rises after the same 8 + 4(N + 1) clocks. Each channel logs its own counts. A channel whose search ends at code 0 or 15 raises its RANGE pin. BIT then follows the live channel's decisions, inverted whenever the dead channel's decision is a one, so the product must treat either RANGE as a failed start. With 1,024-sample searches the health test catches a dead channel 49 decisions after DONE (see Health test below).

Characteristics of the dual
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both channels part soon after EN because their mismatch differs. The coupling bench (extracted block 1 for both multivibrators, shared bias, coupling block, 150 cycles of channel A after EN at code 7, two mismatch samples a corner) gives the figures below for samples 1 and 2, from the sign-off run on 7a279be. The parting time is the first instant after EN at which the two state nodes differ by 50 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - parting after EN, us
     - 1.27, 1.36
     - 2.44, 1.49
     - 1.19, 1.14
   * - share of the partner's step, channel A and B
     - 0.194 and 0.189, 0.191 and 0.211
     - 0.199 and 0.196, 0.196 and 0.188
     - 0.187 and 0.192, 0.185 and 0.185
   * - fitted k ratio, the larger channel (limit 0.25)
     - 0.136, 0.185
     - 0.260, 0.231
     - 0.037, 0.076
   * - equivalent k of the share, over 1 - e^-lambda
     - 0.105, 0.104
     - 0.171, 0.138
     - 0.111, 0.074
   * - coupling capacitance, fF
     - 190
     - 209
     - 171

The fitted k ratio is the larger channel's cross term over 1 - e^-lambda, with lambda taken over that channel's recorded states. Its standard error on 125 cycles is 0.06 to 0.1, so the row at 0.25, half the synchronisation bound of 0.5, is missed at slow sample 1 and stays open. The share's equivalent k, the diffusive coupling that gives the same growth of the difference between the two states, is far below the bound at every corner.

The dual's whole circuit at tt (every analog block as transistors with extracted block 1, the dual calibrator co-simulated, 16-sample searches, two mismatch samples, ``make dual-circuit``) gives the following:

.. list-table::
   :header-rows: 1

   * - Figure
     - sample 1
     - sample 2
   * - DONE after the release of RST_N and EN, us
     - 37.98
     - 37.98
   * - end codes, channel A and B
     - 8 and 9
     - 6 and 7
   * - decision errors of both searches
     - 0
     - 0
   * - ones in BIT's 64 bits after DONE
     - 29
     - 30
   * - parting after EN, us
     - 0.25
     - 1.66
   * - mean VDDA current, uA
     - 145.69
     - 148.35

The mean VDDA current excludes the bench reference on IREF and is within the 200 uA allowed at tt. Both searches ended within the 38 us of Tanseed, and every logged count matched the raw bits of its own channel. These figures come from ``make dual-circuit`` on a clean clone of commit db774a4, with the clock generator, sampler and comparator mended for their device voltages, the health test in the co-simulated logic (masked by the 16-sample searches) and HEALTH on a pin. It ended with SIGNOFF PASS and took 193.0 CPU-minutes on two cores of its own, beside the check on six others; its samples ran 103.0 and 100.2 minutes, against 64 to 65 on 7a279be and the 120 that the bench allows. On b340f60, before those mends, the run gave 35 ones in each sample's 64 bits, partings of 0.26 and 1.35 us and 141.0 and 142.3 uA. The 16-sample search decides on noise near B's median, so the end codes differ from run to run (on b340f60 channel A of sample 2 ended at code 1 after counts of 8, 7 and 8 ones).

Bits of the dual
~~~~~~~~~~~~~~~~

Two channels of the model (model/tanseed_model.sv) follow BIT over many more clocks than a transistor run can. Each channel's v_c carries a noise per cycle, the kT/C of the capacitance at node C and the follower's held noise, an estimate from .noise on extracted block 1 (the model bench holds B near its peak through an rppd so that Mc follows it, and integrates the noise at C from 1 kHz to 10 GHz). Each channel has its own seed, calibrator search and comparator offset (+35 mV for A, -35 mV for B). The cross term joins them as v_c,A(n+1) = f(v_c,A(n)) + k (v_c,B - v_c,A(n)) and likewise for B. The bench runs BIT once with k = 0 over 65,536 bits and once with k at the coupling row's limit, (1 - e^-lambda)/4 with lambda along the model's own orbit, over 262,144 bits, both after 1,024-sample searches in the dual's logic with its health test. The figures come from the sign-off run of commit b340f60 (``make check`` on a clean clone).

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - slow
     - fast
   * - state noise of v_c a cycle, uV (kT/C and follower)
     - 100.4 (67.5 and 74.3)
     - 91.8 (61.9 and 67.8)
     - 115.4 (77.0 and 86.0)
   * - capacitance at node C, fF
     - 909.3
     - 984.4
     - 834.0
   * - exponent lambda of the model's orbit
     - 0.4453
     - 0.4186
     - 0.4972
   * - k at the coupling limit, (1 - e^-lambda)/4
     - 0.0898
     - 0.0855
     - 0.0979
   * - end codes A and B, k = 0
     - 8 and 9
     - 6 and 8
     - 10 and 12
   * - ones fraction of A and B, k = 0
     - 0.4887 and 0.5212
     - 0.5147 and 0.5185
     - 0.4893 and 0.4996
   * - lag-1 of A and B, k = 0
     - -0.0115 and -0.0092
     - -0.0939 and -0.0970
     - -0.0142 and -0.0226
   * - BIT ones fraction, k = 0 (65,536 bits)
     - 0.4991
     - 0.5009
     - 0.4999
   * - BIT lag-1, k = 0
     - -0.0027
     - 0.0094
     - 0.0023
   * - ones fraction of A and B, k at the limit
     - 0.5003 and 0.5287
     - 0.4867 and 0.5319
     - 0.5329 and 0.5018
   * - lag-1 of A and B, k at the limit
     - 0.0226 and 0.0192
     - -0.0556 and -0.0622
     - -0.0004 and 0.0154
   * - BIT ones fraction, k at the limit (262,144 bits)
     - 0.4897
     - 0.4911
     - 0.4897
   * - BIT lag-1, k at the limit
     - -0.0009
     - 0.0027
     - -0.0062
   * - BIT's largest correlation at lags 2 to 16 (lag)
     - 0.0077 (2)
     - 0.0050 (2)
     - -0.0055 (16)
   * - health alarms over both pairs
     - 0 in 327,680
     - 0 in 327,680
     - 0 in 327,680

BIT's lag-1 stays within 0.05 at every corner for both ends of the coupling range, which meets its row, and within the stretch goal of 0.02. At the coupling limit BIT holds 0.490 ones at every corner, where the two channels' biases alone would leave it within 0.001 of 0.5, so the cross term makes the channels agree on about 51% of clocks. With both channels also at 0.56 ones the agreement count would then alarm about 0.2 times a day instead of 0.0035. BIT's correlations at lags 2 to 16 stay within 0.008 in magnitude at every corner, where channel A alone reaches -0.051 at lag 2 at tt. The largest, 0.0077 at lag 2 at tt, lies just outside three standard errors of 262,144 bits (0.0059), so some correlation of the coupled pair remains there.

.. image:: plots/autocorrelation.png
   :alt: autocorrelation of channel A and of BIT at lags 1 to 16, model at tt

The coupling exists for a channel that sits in a periodic window. The model bench moves channel A's map into one by scaling the follower width's term that is linear in the distance below the switch point, until the noise-free map settles on a loop of period 16 or less, and then runs that channel beside a chaotic partner with noise. The periodic fit of the window channel's 200 states (the orbit figure's definition) shows whether the partner forces it out.

.. list-table::
   :header-rows: 1

   * - Window channel (model)
     - tt
     - slow
     - fast
   * - scale of the follower width's linear term
     - 0.900
     - 0.870
     - 0.920
   * - period of the noise-free loop
     - 4
     - 8
     - 6
   * - periodic fit beside the partner, k = 0, mV
     - 0.610
     - 0.293
     - 0.436
   * - periodic fit beside the partner, k at the limit, mV
     - 70.902
     - 39.215
     - 15.893

Health test
~~~~~~~~~~~

The dual's logic tests the bit stream while it runs (rtl/health_test.sv, rtl/health_agreement.sv, rtl/health_window.sv). Each channel's calibrated decision and BIT pass the repetition count test and the adaptive proportion test of NIST SP 800-90B, section 4.4. Each channel also has a long proportion count and sixteen autocorrelation counts, and an agreement count compares the two channels. These look for the ways this source really fails: a bias that the 1,024-sample window is too short to see, a multivibrator caught in a periodic orbit, and two channels locked together. The tests start with the first decision after both searches end, and one position count frames every window from there. Any alarm sets HEALTH, which stays high until RST_N and holds DONE low, so BIT stops. EN low does not clear it.

.. list-table::
   :header-rows: 1

   * - Test
     - Stream
     - Window
     - Alarm
   * - repetition count
     - A, B
     - none
     - 49 equal decisions in a row
   * - repetition count
     - BIT
     - none
     - 41 equal bits in a row
   * - adaptive proportion
     - A, B
     - 1,024
     - 685 copies of the window's first decision
   * - adaptive proportion
     - BIT
     - 1,024
     - 625 copies of the window's first bit
   * - long proportion
     - A, B
     - 65,536
     - 37,596 ones or 37,596 zeros
   * - autocorrelation count at lags 1 to 16
     - A, B
     - 1,024
     - a lag's count of equal pairs outside its band at the end of the window
   * - agreement count
     - A with B
     - 1,024
     - fewer than 400 or more than 624 clocks on which A and B agree

Every cutoff gives a false-alarm probability of 2^-40 at its entropy point. A channel is taken at p = 0.56, the highest ones fraction that the 1,024-sample calibration leaves, so H = -log2(0.56) = 0.837 bit, and BIT at H = 1. The repetition cutoff is C = 1 + ceil(40/H). A proportion cutoff is the smallest C with P(X >= C) <= 2^-40 for X binomial over the window at p, which is 1 + CRITBINOM(W, p, 1 - 2^-40) in the notation of section 4.4.2. The long count alarms on either value, so a channel at 0.60 (39,322 ones expected, 13.8 standard deviations above the cutoff) is caught in its first window whatever its first decision. The agreement count takes BIT's cutoff on both sides. tools/health_limits.tcl computes every cutoff from exact binomial tails and writes them into rtl/health_limits.sv.

The autocorrelation count at lag L compares each decision with the one L clocks earlier within the same 1,024-bit window, which gives 1,024 - L pairs. Each lag's band is the range of that lag's correlation, in the same form (2a/N - 1 for a equal pairs of N), over the orbit bench's 18 records (B at 100 clock phases thresholded at its median over 200 cycles, tt, slow and fast, nominal and mismatch samples 1 to 5, extracted block 1), widened by 0.24 on each side. A count's standard deviation is about 16 pairs, 0.031 in correlation, so the widening is 7.6 standard deviations, 2^-40 a window over the 32 counts. The records come from ``signoff sim signoff/tanseed.toml orbit --corner C`` at each corner on commit d530fe7, whose orbit bench writes them to bits.txt.

.. list-table::
   :header-rows: 1

   * - Lag
     - Records, correlation
     - Allowed count of equal pairs
   * - 1
     - -0.143 to 0.127
     - 316 to 699
   * - 2
     - -0.100 to 0.105
     - 338 to 687
   * - 3
     - -0.062 to 0.092
     - 357 to 679
   * - 4
     - -0.106 to 0.069
     - 334 to 667
   * - 5
     - -0.076 to 0.092
     - 349 to 678
   * - 6
     - -0.058 to 0.135
     - 358 to 700
   * - 7
     - -0.092 to 0.057
     - 340 to 659
   * - 8
     - -0.055 to 0.120
     - 359 to 690
   * - 9
     - -0.084 to 0.078
     - 344 to 668
   * - 10
     - -0.091 to 0.119
     - 340 to 689
   * - 11
     - -0.065 to 0.112
     - 353 to 685
   * - 12
     - -0.075 to 0.065
     - 347 to 660
   * - 13
     - -0.100 to 0.082
     - 334 to 668
   * - 14
     - -0.061 to 0.122
     - 353 to 687
   * - 15
     - -0.095 to 0.090
     - 336 to 671
   * - 16
     - -0.112 to 0.104
     - 327 to 677

Every health test is held in reset while LONG, as captured at the release of RST_N, is low. After a 16-sample search a channel sits near 0.66 ones, where runs of 49 occur several times a day, and the 16-sample mode is a test mode.

False alarms at 2 Mbit/s follow from the cutoffs, the clock and the worst record. With independent bits at the entropy points the tests give about 0.35 false alarms a day, most of them from the repetition counts (about 2^-40 a decision each). A positive lag-1 lengthens the runs. The worst of the 18 records is fast sample 2, whose 200 cycles read a lag-1 of +0.127, and with that correlation on both channels at p = 0.56 the repetition count on a channel alone gives 15 alarms a day. That record's lag-1 has a standard error of about 0.1, and the 600-cycle records of the model bench read -0.02 to -0.12 at the nominal corners, so this is the bound that the records allow, not an expected rate.

.. list-table::
   :header-rows: 1

   * - Test
     - Independent bits, alarms a day
     - Record fast sample 2, alarms a day
   * - repetition count, a channel
     - 0.16
     - 15
   * - repetition count, BIT
     - 0.18
     - 0.35
   * - adaptive proportion, a channel
     - 0.00024
     - 0.11
   * - adaptive proportion, BIT
     - 0.0035
     - 0.0069
   * - long proportion, a channel
     - 4.6e-06
     - 0.0014
   * - autocorrelation counts, a channel
     - 1.7e-12
     - 3.0e-06
   * - agreement count
     - 0.0035
     - 0.0035
   * - all tests
     - 0.35
     - 16

The logic bench (tb/health_tb.sv) drives the test modules with constructed streams that put every cutoff and both edges of every band one count inside and exactly at the alarm, and replays five streams through the dual's logic with two copies of the model and 1,024-sample searches. It ended with 0 failed checks of 198 in the sign-off run of commit b340f60 (``make check`` on a clean clone).

.. list-table::
   :header-rows: 1

   * - Stream
     - HEALTH after DONE, decisions
     - Test that fired
   * - channel B stuck (its model's EN low)
     - 49
     - repetition count on B
   * - period-6 orbit on channel A
     - 1,024
     - autocorrelation count on A
   * - locked pair (both channels from one model)
     - 41
     - repetition count on BIT
   * - channel B moved to 0.60 ones at DONE
     - 62,542
     - long proportion count on B
   * - healthy pair (two seeds, no coupling), 65,536 decisions
     - no alarm
     - lag counts 440 to 573 of 1,024 - L pairs

The model's map has no stable period-6 window under any single parameter the generator scanned, so the period-6 stream is the least unstable period-6 orbit of the default map (tests/cases/make_period6_orbit.tcl), given to a model copy state by state with its noise off. With LONG low a stuck channel raises no HEALTH.

The model's bits raise no alarm: 327,680 bits a corner (65,536 uncoupled and 262,144 at the coupling limit) in the check, and 1,048,576 at the limit a corner in ``make health-long``. That target, run once on the tree of commit b340f60, raised no alarm in 1,114,112 bits at each corner, with BIT at the limit holding 0.4898, 0.4899 and 0.4900 ones and a lag-1 of -0.0007, 0.0009 and -0.0061 at tt, slow and fast.

Known limitations
-----------------

* Four blocks put more than the 3.63 V allowed across a device (rails bench of the sign-off run on db774a4, extracted block 1 and schematic periphery). Level_up's nodes X and Y dip below VSS as the input falls (3.9887 V at fast, 3.6358 V at tt), and the EN shifter's edge takes EN_H below VSS, which puts 3.6431 V across the bias block's enable switches at fast. At EN's fall block 1's node Y dips below VSS (3.7119 V at fast) and MD floats 359 to 483 mV below VSS. The comparator's tail node falls 0.19 V below VSS as it resets (3.7858 V across an input device at fast), and its StrongARM nodes rise 0.12 to 0.18 V above VDDA at each edge of CLKC. Mends of the level shifter, of block 1 and of the bias block's enable that met the rating were left out, because they moved block 1's chaotic records and the model bench then stopped at one or two corners. At ss, 3.6 V and 85 C, level_down's OSC shifter also reads 3.6344 V (section Device voltages).
* The bias block's node NC3 falls 0.69 to 0.77 V below VSS at EN's fall, enough to forward-bias its junctions. No row judges it.
* The raw bits are serially correlated (lag-1 from -0.18 at slow to +0.03 at tt over the 100-cycle segments of the model bench's records, and up to 0.14 in magnitude in the orbit records), so the stream must be conditioned before use as a nonce.
* In Tanseed Dual the fitted cross term of 125 coupled cycles is too noisy to show the coupling row met at every corner (0.26 of 1 - e^-lambda against 0.25 at slow sample 1), although the capacitor's share is worth only 0.07 to 0.17 of it. The whole dual circuit runs outside the check.
* The health test's cutoffs take each channel at 0.56 ones and independent decisions. A positive lag-1 lengthens the runs, and at the largest lag-1 of the orbit records (+0.127 at fast sample 2, from 200 cycles) the repetition counts would alarm about 15 times a day at 2 Mbit/s. The product should read HEALTH as a request to restart through RST_N rather than as a fault of the part.
* The health test adds about 66,000 um2 of standard cells to the dual's logic, most of it the 32 lag counts.
* B's median lies near code 10.9 at fast, so the window there has 77 mV left beyond the offset bounds, and a 16-sample search at fast ends inside codes 3 to 12 in about 90% of parts (binomial model of the search).
* The 16-sample search (LONG low) decides on noise within a few codes of B's median, and its end code varies from part to part. The product uses 1,024 samples.
* The calibrator is timed with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty files, which lie outside the 0 to 85 C range, and with one nominal set of wire parasitics.
