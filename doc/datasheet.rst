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
     - 0.41 ns
   * - PHI1 opens the input switches
     - 1.77 ns after PHI1E
   * - PHI2 ties the bottom plates to their hold node
     - 3.4 ns
   * - CLKC starts the comparator
     - 8.5 ns
   * - the SR latch holds the decision
     - 1.0 ns after CLKC at 5 mV overdrive
   * - CLK falls, the logic registers the decision, the sampler tracks again
     - 250 ns

Production trim of I_bias
-------------------------

The trim is set once, at 3.3 V and 27 C, and held on the TRIM pins over the whole supply and temperature range. I_bias is (4 + TRIM) x 62.5 nA with the nominal 10 uA on IREF, and Md sinks all of it from C3. The procedure observes the pulse widths on OSC, which map one to one onto v_c:

1. Enable the part and wait at least 3 us.
2. For each of the codes 1, 4 and 7, drop six pulses, then record the widths of the next 50 high pulses on OSC and their mean rate.
3. Fit the return map of the widths (width n against width n + 1) with two branches, and take the exponent as the mean of ln|slope| of the fitted map over the recorded widths.
4. Keep the code with the largest product of exponent and mean cycle rate. A code whose fit fails is never kept. Apply a reset after setting the code, since a TRIM change needs a new calibration.

Every code of the eight gives a chaotic map, and 50 pulses give a code's exponent only within about 0.1 to 0.4, which is more than most codes differ by. The rule therefore measures three codes that span the range rather than all eight, so it chooses among fewer noisy estimates in less than half the test time. The orbit and model benches apply exactly this rule at the corner's process, each code from a set state inside the attractor (C1 charged, C2 reset, v_c at 0.9 V), and then record 200 cycles at the corner's own supply and temperature from EN, with the first 3 us dropped.

.. figure:: plots/trim_codes.png

   Lyapunov exponent of the pulse-width map and mean cycle rate at the three I_bias trim codes that the rule measures, extracted block 1 at 3.3 V and 27 C with each corner's process models. The circled codes are those the trim rule chose: 7 at tt, 7 at slow and 4 at fast. Sign-off run on 86bd105, drawn by tools/plots.tcl.

.. figure:: plots/return_map.png

   Return map of the held state v_c over the 200-cycle record of extracted block 1 after trim, at the corner's own supply and temperature, with the orbit bench's fitted two-branch map and its exponent. Sign-off run on 86bd105, drawn by tools/plots.tcl.

Calibration
-----------

The search sets the threshold near B's time median, so it removes the comparator's offset together with the spread of B. Before calibration, with the DAC at its mid code 8, the ones fraction depends on where the median falls. After it, the threshold is usually left below the half-ones level by up to one step, because the search keeps the highest code with more than half ones. The threshold error left is the chosen code's level plus the offset, less the level at which the model's held samples give half ones.

The table gives the model bench's figures, with the model fitted at each corner to extracted block 1 and to the schematic periphery, 1,024 samples a step and 65,536 bits after DONE. The offset at code 8 is the nominal comparator's, from a binary search of B against VTH in the periphery deck (schematic). The rows at plus and minus 35 mV repeat the calibration with that offset added to the comparator.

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
     - 0.4945 (9.23)
     - 0.5016 (8.27)
     - 0.5116 (11.74)
   * - ones fraction before calibration (code 8)
     - 0.5306
     - 0.4899
     - 0.5627
   * - ones fraction after calibration (end code)
     - 0.5086 (9)
     - 0.5346 (6)
     - 0.4957 (11)
   * - threshold error left, mV
     - -13.7
     - -50.2
     - 5.3
   * - with +35 mV offset: ones fraction (end code), error left in mV
     - 0.4865 (9), 21.8
     - 0.5094 (6), -14.7
     - 0.5111 (9), -13.8
   * - with -35 mV offset: ones fraction (end code), error left in mV
     - 0.5336 (9), -48.2
     - 0.5122 (8), -18.9
     - 0.5235 (11), -29.2

The input-referred offset of the comparator with the sampler, over five mismatch samples a corner, is -14.5 to 0.5 mV at tt, -13.5 to 1.5 mV at slow and -15.5 to 0.5 mV at fast (schematic, offset bench), inside the plus and minus 35 mV that the calibration is shown to absorb. The LSB is 30.5 mV at tt, 32.9 mV at slow and 27.3 mV at fast, and one code moves the ones fraction by at most 2.52% at tt.

.. figure:: plots/b_density.png

   Time density of node B at tt in extracted block 1 on a 0.1 ns grid, in 30 mV bins, with B's median (0.4945 V) and the sixteen DAC thresholds of the schematic periphery at tt. One LSB at a density of 0.85 per volt moves the ones fraction by 2.6%. Sign-off run on 86bd105, drawn by tools/plots.tcl.

With LONG low the whole circuit calibrates in 37.98 us at every corner (extracted block 1, top bench), and each logged count matches the raw bits that the calibrator saw. A count of 16 samples decides on noise within a few codes of B's median, so its end code varies from part to part.

.. figure:: plots/calibration_trace.png

   The whole circuit at tt (extracted block 1, schematic periphery, calibrator RTL in co-simulation) during the 16-sample search. The code goes 8, 4, 6 and 7 and ends at 7, after counts of 7, 11, 11 and 12 ones, and DONE rises 37.98 us after RST_N and EN are released. Sign-off run on 86bd105, drawn by tools/plots.tcl.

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
     - 0.5086
     - 0.5346
     - 0.4957
   * - lag-1 of 65,536 bits (model)
     - 0.016
     - -0.097
     - -0.035
   * - lag-1 of the record (extracted block 1), four segments
     - -0.019 (-0.054 to 0.006)
     - -0.098 (-0.149 to -0.035)
     - 0.078 (0.051 to 0.104)
   * - lag-1 of the last 100 cycles, transistors and model replay
     - -0.013, -0.004
     - -0.131, -0.131
     - 0.093, 0.093
   * - bits equal in that replay
     - 99.32%
     - 99.33%
     - 99.23%

The transistor figure samples the 200-cycle record of extracted block 1 at 100 clock phases with the threshold at B's time median, and its range covers four disjoint segments of the record. The model's figure comes from 65,536 bits after calibration. The lag-1 stretch goal of 0.05 in magnitude is met at tt and fast and missed at slow.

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

Characteristics
---------------

Every row as signoff judges it, from the sign-off run on 86bd105: one run of .ci/run (``make check``) on a clean clone of that commit with an empty HOME, on two cores. The From column says whether a row comes from extracted block 1 with the other blocks as schematics, from schematics alone, from the model fitted to those at the same corner, or from the routed calibrator. A range covers the five mismatch samples of a row that has them, and a dash means that the row has no value at that corner. The table is the output of ``tclsh tools/results.tcl --rst`` on the run's values.csv. The flow rows are filed under tt, and each names the corner that it times. model_rate_agreement misses at fast (5.23% against 5%) and stands open in signoff/pending, so that run ended SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Unit
     - From
   * - orbit_no_short_period
     - min 5
     - 112.3 to 177.6
     - 73.4 to 128.6
     - 7.11 to 162
     - mV
     - extracted block 1
   * - map_lyapunov
     - min 0.25
     - 0.4227
     - 0.4175
     - 0.4935
     - 1/cycle
     - extracted block 1
   * - cycle_rate_slow
     - min 4
     - \-
     - 6.196
     - \-
     - MHz
     - extracted block 1
   * - startup_time
     - max 2
     - 0.4346
     - 0.4902
     - 0.3849
     - us
     - extracted block 1
   * - calibration_time
     - max 40
     - 37.98
     - 37.98
     - 37.98
     - us
     - extracted block 1
   * - calibration_decisions
     - max 0
     - 0
     - 0
     - 0
     - 
     - extracted block 1
   * - bits_both_values
     - min 1, max 63
     - 39
     - 32
     - 33
     - 
     - extracted block 1
   * - function_typical
     - min 0.25, max 0.75
     - 0.6094
     - \-
     - \-
     - 
     - extracted block 1
   * - supply_current
     - max 200
     - 74.46
     - \-
     - \-
     - uA
     - extracted block 1
   * - model_ones_fraction
     - min 0.44, max 0.56
     - 0.5086
     - 0.5346
     - 0.4957
     - 
     - model, fitted to extracted block 1
   * - model_rate_agreement
     - max 5
     - 1.089
     - 4.781
     - 5.232
     - %
     - model, fitted to extracted block 1
   * - dac_step
     - max 3
     - 2.515
     - \-
     - \-
     - %
     - model, fitted to extracted block 1
   * - model_lag1_stretch
     - max 0.05
     - 0.016
     - 0.0969
     - 0.0355
     - 
     - model, fitted to extracted block 1
   * - model_ones_stretch
     - min 0.48, max 0.52
     - 0.5086
     - 0.5346
     - 0.4957
     - 
     - model, fitted to extracted block 1
   * - logic_bench
     - max 0
     - 0
     - \-
     - \-
     - 
     - model and RTL
   * - logic_reset
     - max 0
     - 0
     - \-
     - \-
     - 
     - model and RTL
   * - flow_violations
     - max 0
     - 0
     - \-
     - \-
     - 
     - routed calibrator
   * - flow_setup_slow
     - min 0
     - 149
     - \-
     - \-
     - ns
     - routed calibrator
   * - flow_hold_slow
     - min 0
     - 0.3314
     - \-
     - \-
     - ns
     - routed calibrator
   * - flow_setup_fast
     - min 0
     - 149.5
     - \-
     - \-
     - ns
     - routed calibrator
   * - flow_hold_fast
     - min 0
     - 0.1106
     - \-
     - \-
     - ns
     - routed calibrator
   * - map_md_slope
     - min 1.3
     - 1.634 to 2.064
     - 1.909 to 2.264
     - 1.472 to 1.837
     - 
     - extracted block 1
   * - map_contracting_zone
     - max 0.05
     - 0 to 0.0152
     - 0 to 0.0074
     - 0.0047 to 0.0244
     - 
     - extracted block 1
   * - model_replay_lag1
     - max 0.03
     - 0.0088
     - 0
     - 0.0005
     - 
     - model, fitted to extracted block 1
   * - model_replay_bits
     - min 0.95
     - 0.9932
     - 0.9933
     - 0.9923
     - 
     - model, fitted to extracted block 1
   * - model_no_short_period
     - min 5
     - 177.9
     - 66.16
     - 114.9
     - mV
     - model, fitted to extracted block 1
   * - model_ones_offset_high
     - min 0.44, max 0.56
     - 0.4865
     - 0.5094
     - 0.5111
     - 
     - model, fitted to extracted block 1
   * - model_ones_offset_low
     - min 0.44, max 0.56
     - 0.5336
     - 0.5122
     - 0.5235
     - 
     - model, fitted to extracted block 1
   * - dac_window
     - min 0
     - 141.5
     - 186.8
     - 54.7
     - mV
     - model, fitted to extracted block 1
   * - rails_over_vdda
     - max 300
     - 33.85
     - 46.29
     - 22.16
     - mV
     - extracted block 1
   * - rails_under_vss
     - max 300
     - 64.03
     - 66.57
     - 59.41
     - mV
     - extracted block 1
   * - rails_device_voltage
     - max 3.63
     - 3.334
     - 3.046
     - 3.622
     - V
     - extracted block 1
   * - level_up_slow_high_vdda
     - max 3
     - \-
     - 1.552
     - \-
     - ns
     - schematic
   * - level_up_slow_high_vdda_rise
     - max 3
     - \-
     - 0.835
     - \-
     - ns
     - schematic
   * - level_up_fast_low_vdda
     - max 3
     - \-
     - \-
     - 1.313
     - ns
     - schematic
   * - dac_loop_stability
     - min 45
     - 72.84
     - 74.03
     - 71.77
     - deg
     - schematic
   * - dac_loop_start
     - max 5
     - 0
     - 0
     - 0
     - us
     - schematic
   * - comparator_offset
     - min -35, max 35
     - -14.5 to 0.5
     - -13.5 to 1.5
     - -15.5 to 0.5
     - mV
     - schematic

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
   * - bias, clock generator, sampler, comparator, DAC and level shifters
     - not drawn
     -

.. figure:: multivibrator_layout.png

   Layout of block 1, drawn by layout/multivibrator.py from the kit's SG13_dev PCells and rendered by layout/render.py (make render). The transistor rows lie above the array of MIM units, which a ring of dummy units surrounds. The picture was drawn at commit 86bd105, from the sources of the sign-off run.

Block 1 (10,811 um2) exceeds its 6,000 um2 target, mostly because of the ring of 24 dummy MIM units and the plate risers beside the array.

The mean current drawn from VDDA is 74.47 uA at tt over the 32 us after DONE, with the bench reference on IREF excluded (whole circuit, extracted block 1, top bench). The calibrator's power, from the flow's report_power at its default switching activity in the flow bench of the sign-off run, is 6.5 uW at the slow and 9.7 uW at the fast Liberty corner, three quarters of it in the registers. It is an estimate which no transistor run checks.

Known limitations
-----------------

* At 3.6 V the level shifter's own edge on EN_HB rises 22 mV above VDDA when EN rises, which leaves the disable switches of the multivibrator 8 mV inside the 3.63 V allowed across a device (extracted block 1, rails bench at fast). Its edge on EN_H dips 54 mV below VSS at the same instant, which puts about 3.65 V for well under a nanosecond across the bias block's enable switches, whose device voltages no bench measures.
* The raw bits are serially correlated (lag-1 from -0.15 at slow to +0.10 at fast over the segments of the transistor records), so the stream must be conditioned before use as a nonce.
* The model's free-running cycle rate is 5.23% above the last 100 cycles of the transistor record at fast, over the 5% that model_rate_agreement allows. Figures from the model at fast carry that error.
* B's median lies near code 11.7 at fast, so the window there has 54.7 mV left beyond the offset bounds, and a 16-sample search at fast ends inside codes 3 to 12 in about 87% of parts (binomial model of the search).
* The 16-sample search (LONG low) decides on noise within a few codes of B's median, and its end code varies from part to part. The product uses 1,024 samples.
* The calibrator is timed with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty files, which lie outside the 0 to 85 C range, and with one nominal set of wire parasitics.
