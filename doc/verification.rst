Verification
============

Commit db774a4, with the clock generator, sampler and comparator mended for their device voltages and the rails bench on the whole IP, was run the same way on six cores and ended with '245 passed, 0 failed'. Its rows are in the README and the datasheet. Its orbit, coupling and model figures match those of b61e7f2 and b340f60 figure for figure, apart from the model's fourth digit against b340f60, since block 1 and its drivers are unchanged. In that run the top bench's search ended at codes 10, 3 and 10 at tt, slow and fast, with 27, 42 and 37 ones in the 64 bits after DONE; the end code is a random figure of each run, as below. The figures on this page come from the sign-off run of commit b340f60, one whole run of .ci/run (``make check``) on a clean clone with an empty HOME on six cores, which ended with '233 passed, 1 failed'. Every row and four planted faults passed, and the fifth fault was refused only because its patch did not yet say in its first lines that it is a deliberate test bug, which commit 02be4a6 mended. The circuits and benches of that run are those of 7a279be apart from the model's state noise, the model bench's two channels and the dual's health test, so the transistor figures are unchanged, unless a section names another run. Block 1 is simulated as its extracted netlist (capacitance only) in every bench that includes it, and the other blocks as schematics with estimated wire loads. The table of every row as signoff judged it in that run is given under Results on the project's front page.

Sign-off run
------------

The whole circuit runs at every corner with the calibrator co-simulated and no 'time reversal' line in any log. EN and RST_N are released together, the 16-sample search ends 37.98 us after reset with every logged count and decision matching the raw bit, and the 64 bits after DONE hold both values. The search ended at code 7 at tt, 5 at slow and 12 at fast. A count of 16 samples decides on noise within a few codes of B's median, so this end code is a random figure of each run. ``tclsh tools/search_spread.tcl 9.15 0.026 16 20000 1``, a binomial model of the search alone with the median at code 9.15 and 2.6% a code (B's density of 0.85 per volt at tt against the 30.5 mV LSB), puts it inside codes 3 to 12 in 95% of runs. At fast B's median sits at code 10.9 (model bench, fitted on the first 200 cycles of its 600-cycle record), and the same model with 10.92 and 2.2% a code gives 90%. The window is not centred at fast, although dac_window keeps 77 mV there. The product's 1,024-sample search is modelled by the model bench (section Real-number model) and ends within two codes of the median.

The orbit bench prints the shape of each map. The Md branch's slope beside the switch point is 1.45 to 2.26 over the eighteen records, above the 1.3 aimed at in every one, and at the top of the attractor it is 1.04 to 1.28, near the bound of this topology that Design failures derives in its section Map contracted near its minimum. The zone around the minimum where the slope is below 1 is at most 2.4% of the attractor, which is 316 to 446 mV wide. The C2 to C3 ratio is 1.50000 nominal and 1.49943 to 1.50106 over the samples. No orbit run repeated a step (retries 0 in all 18). The lyapunov figure, taken along a long orbit of the fitted map, is 0.35 to 0.51 over the records, and the row map_lyapunov judges the nominal ones.

orbit_no_short_period is met on all eighteen records, the closest being fast sample 5 at 7.11 mV. The trim chose code 7 at tt and slow and code 4 at fast.

The offset bench takes its threshold from the DAC at code 8, biased by the bias block, and gives -15.5 to 1.5 mV of input-referred offset over the fifteen samples, against one LSB of 27.3 mV at fast.

Every planted fault that runs is caught:

* signoff/faults/iref_diode_width.patch by startup_time
* signoff/faults/c3_unit_floating.patch by block 1's LVS
* signoff/faults/dac_tap_long.patch (one string unit between codes 2 and 3 drawn 22.5 um long) by dac_step at 3.937%
* signoff/faults/calibrator_first_sample.patch (the first sample after a code change counted) by logic_bench with 55 failed checks
* signoff/faults/dual_copied_raw.patch (channel B's calibrator fed channel A's raw bit) by dual_logic_bench with 127 failed checks
* signoff/faults/health_proportion_kept.patch (the adaptive proportion count never restarted at a window) by health_bench with 9 failed checks (in the run of 02be4a6, since signoff refused the patch of b340f60 for its missing first lines)

The planted coupling capacitor four times too large is not run while coupling_cross_term is unmet (section Tanseed Dual).

Real-number model
-----------------

model/tanseed_model.sv describes each cycle of the multivibrator by its equations, in volts and nanoseconds. A cycle starts when C1 begins to discharge, with v_c held on C3.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
   * - pulse width above the switch point a
     - w = width_floor + width_scale / (v_c - width_threshold)^2, Mpw in square law
   * - pulse width below a
     - a quartic in sqrt(a - v_c), since C follows B during such a pulse and speeds the discharge, and the follower turns on in square law
   * - cycle time
     - T = w + charge_time
   * - Md branch, v_c >= a
     - v_c' = v_c - md_step - md_rate T, the trimmed sink over the whole cycle
   * - follower branch, v_c < a
     - v_c' = follower_offset + follower_gain w, C3 settled a gate-source voltage below B's peak, less Md's droop for the rest of the cycle
   * - sawtooth within a cycle
     - B = sawtooth_start + sawtooth_slope t until the pulse ends, then reset_level
   * - held sample
     - B at the rising CLK edge, with the code in use before that edge
   * - decision
     - one when B - VTH(code) - offset + noise > 0, 10 ns after the edge

The switch point is where the Md branch, with the square-law width, meets the follower branch. The noise is a seeded Gaussian whose rms is the held noise of the two sampling paths from .noise in the track phase, an estimate: ngspice has no periodic noise analysis, and the StrongARM's own noise is not in it. The map itself gets a noise on v_c every cycle, the kT/C of the capacitance at node C added in power to the follower's held noise, also an estimate: the model bench runs .noise on extracted block 1 with its bias, T held at VDDA and B held near its peak through rppd resistors so that Mc follows B, and integrates the noise at C from 1 kHz to 10 GHz. The transistors are silent in transient, so this noise, drawn from each copy's own seeded generator, is what lets two channels of the model part. Three simplifications are known: the map's rounded minimum becomes a corner at a, the sampler's lag on the ramp is not modelled (it shifts the threshold like an offset, which the calibration removes), and the model stops with an error if v_c leaves the fitted range by more than a tenth of its width.

The model bench (benches/model.tcl) fits every parameter at the corner it runs at, from runs of that corner alone:

#. A periphery deck (bias, DAC, sampler, clock generator, comparator and level shifters as schematics) gives the sixteen DAC levels from operating points, the comparator's offset from a binary search of B against VTH at code 8, and the held noise.
#. The orbit bench's trim rule runs on extracted block 1, from the same code (benches/multivibrator_runs.tcl), and the record from EN is 600 cycles long instead of 200.
#. The map, widths and sawtooth are fitted on the first 200 cycles. The rate and the lag-1 of B at 100 clock phases and B's time median are compared on the 400 cycles after them, each with its spread over four segments of 100 cycles, and those cycles are also replayed through the model's within-cycle equations at the same clock phases.
#. The slope of the follower branch over its lowest 20 mV is taken from the record's pairs, with its standard error, and from the model's map at the same states.
#. Icarus runs three copies of the model with rtl/calibrator.sv (model/model_bench.sv), identical but for the comparator offset: as fitted, and at plus and minus 35 mV, the bounds of the comparator_offset row. Each calibrates with 1,024 samples a step and then delivers 65,536 bits. The nominal copy's free run is also read at the 100 clock phases and B's median in 64 records as long as the compared cycles, without the comparator's noise, and the model's map alone runs from 500 start states spread over the fitted range for 200 cycles each.
#. Two pairs of channels run through rtl/calibrator_dual.sv with its health test (model/dual_bench.sv), each channel with its own seed and one bound of the comparator offset, joined by the cross term k: one pair with k = 0 over 65,536 bits, one with k = (1 - e^-lambda)/4 over 262,144 bits, lambda along the model's own orbit. A third pair moves channel A's map into a periodic window and runs it beside a chaotic partner with k = 0 and with k at the limit.

The follower width is fitted last, at the switch point where its fit in the root meets the Md branch, because the root fits only about the right point. The first such point above the lowest state is found on a grid and then by bisection, since the quartic turns back beyond the data.

The comparisons with the transistors are out of sample, because a window of 100 cycles of this map spreads by a few percent in rate and by about 0.03 in lag-1. model.lag1_agreement_sd is the distance of the transistor lag-1 from the mean of the 64 model records, in their standard deviations, and model_lag1_agreement holds it within 2.6. model.loop_share_5mv is the share of the 500 map runs whose periodic fit (the orbit figure's definition) is under 5 mV, loop_share_20mv the share under 20 mV. It is the chance that one orbit record of the design falls near a short loop, and a stretch row aims it under 1%.

tests/modelfit.test fits a map with known parameters and gets every parameter back within 2%, and a garbled or truncated record fails with an error that names it.

The figures of the model bench in the sign-off run of commit b340f60 are given per corner below. The model is fitted to extracted block 1 and the schematic periphery, and the transistor rows are the record of extracted block 1 itself, cycles 200 to 600 where the row compares.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - trim code chosen
     - 7
     - 7
     - 4
   * - comparator offset at code 8, mV (schematic, nominal)
     - -0.50
     - -0.50
     - -0.50
   * - held noise, uV rms (.noise estimate)
     - 435
     - 408
     - 494
   * - state noise of v_c a cycle, uV rms (.noise and kT/C estimate)
     - 100.4
     - 91.8
     - 115.4
   * - LSB, mV (transistor DAC levels)
     - 30.50
     - 32.89
     - 27.33
   * - B's time median, V, and its code
     - 0.4920, 9.15
     - 0.4934, 8.02
     - 0.4892, 10.92
   * - B's largest density about the median, per V (one-LSB bins)
     - 0.853
     - 0.869
     - 0.828
   * - ones fraction before calibration (code 8)
     - 0.5160
     - 0.4961
     - 0.5616
   * - ones fraction after calibration, end code
     - 0.5159, 8
     - 0.5181, 7
     - 0.5383, 9
   * - threshold error left after calibration, mV
     - -23.0
     - -27.0
     - -47.3
   * - with +35 mV of offset: ones fraction, end code, error left in mV
     - 0.4916, 8, 12.5
     - 0.5161, 6, -24.4
     - 0.5095, 9, -11.8
   * - with -35 mV of offset: ones fraction, end code, error left in mV
     - 0.5189, 9, -27.0
     - 0.5193, 8, -28.6
     - 0.4995, 12, 0.2
   * - largest change of the ones fraction between codes, % (codes)
     - 2.725 (2 to 3)
     - 2.815 (1 to 2)
     - 2.350 (0 to 1)
   * - model cycle rate, MHz
     - 6.895
     - 6.298
     - 7.374
   * - transistor cycle rate over cycles 200 to 600, MHz (four segments)
     - 6.745 (6.60 to 6.88)
     - 6.275 (5.99 to 6.45)
     - 7.289 (7.22 to 7.42)
   * - rate error, % (segment spread, %)
     - 2.22 (1.67)
     - 0.36 (3.22)
     - 1.17 (1.22)
   * - lag-1 of the model's 65,536 bits
     - -0.008
     - -0.093
     - -0.034
   * - lag-1 of the transistor record, 100 clock phases (four segments)
     - 0.001 (-0.043 to 0.034)
     - -0.118 (-0.176 to -0.036)
     - -0.019 (-0.073 to 0.022)
   * - lag-1 of 64 model records as long: mean, deviation, distance of the transistor figure
     - -0.007, 0.019, 0.38
     - -0.089, 0.018, 1.65
     - -0.011, 0.022, 0.36
   * - replay of cycles 200 to 600: lag-1 of the model, bits equal
     - 0.004, 99.46%
     - -0.116, 99.33%
     - -0.021, 99.48%
   * - slope of the follower branch over its lowest 20 mV: record (pairs), model
     - -0.669 +- 0.036 (18), -0.862
     - -0.494 +- 0.038 (17), -0.700
     - -1.495 +- 0.033 (41), -1.357
   * - share of 500 map runs within 5 mV and 20 mV of a loop
     - 1.8%, 5.2%
     - 3.4%, 11.4%
     - 1.2%, 6.0%
   * - periodic fit of the model's 200-cycle free run, mV
     - 106.3
     - 39.9
     - 57.3

The threshold error left after calibration is the chosen code's level, plus the offset, less the level at which the model's held samples give half ones. It is mostly negative, because the search keeps the highest code with more than half ones, which leaves the ones fraction above one half by up to one step. At fast the search ended a code lower than before the state noise (code 9 with 0.5383 ones and -47.3 mV left), because the 1,024 samples of its last step read 0.475 ones at code 10, where the long run gives 0.516. model_ones_fraction keeps 0.022 of margin there, and the stretch goal of 0.48 to 0.52 is missed. The raw bits are anti-correlated in the transistors and in the model alike, as found in the Design review (section Review of the corners-and-layout delivery), with the cause given in Design failures, section Consecutive raw bits anti-correlated. model_lag1_stretch is missed at slow (0.093), where the transistor record's own lag-1 is -0.118. Every rate error is within the segments' spread or near it, and the model's far end lies outside the pairs' standard error at every corner, steeper than the record at tt and slow and flatter at fast (Design failures, section Model's far end flatter than the record). The shares of map runs near a loop miss the 1% stretch aim at every corner. The largest code step at slow is printed by the bench, but dac_step is a row of the typical corner alone. The state noise changed every figure of the model's free run from the run of 7a279be, whose model had none, and left the transistor figures as they were.

Logic bench
-----------

tb/calibrator_tb.sv runs rtl/calibrator.sv around the model and keeps its own reference of the search. Every step is checked against the bench's own count of BIT_RAW (LOG_COUNT, LOG_STROBE, the decision, CODE held during the step, DONE, RANGE and BIT). The cases are both sample counts, EN raised long before, three clocks before, together with and after the release of RST_N, EN dropped in the wait, during the first step and after DONE, RST_N asserted in the middle of a step, LONG raised and lowered during a step (it acts only at the next release), every DAC level above B (code 0 with RANGE) and below B (code 15 with RANGE) at both counts, and a tie from alternating bits. Every search is also checked for its start clock, its first counted sample at least eight clocks after EN and DONE within 8 + 4(N + 1) clocks. tb/reset_test.sv holds every input unknown before reset and counts unknown output bits after it, with EN low and with EN high. Both run in Icarus under signoff as the command bench logic (benches/logic.tcl), once, since no analog corner bears on them. In the sign-off run of commit 7a279be they gave logic.failures = 0 and logic.reset_unknowns = 0 (578 checks).

OpenROAD flow
-------------

flow/flow.tcl takes rtl/calibrator.sv through the stock OpenROAD flow of the ihp-sg13g2 platform with sg13g2_stdcell, from synthesis to the extracted final database, and then times the routed layout once for each corner. Each corner has its own openroad session with only its own Liberty file loaded, the flow's extracted parasitics and flow/constraint.sdc, because one session with both corners mixes their clock latencies. signoff runs the script once as the command bench flow, and ``make flow`` runs it into build/flow. The GDS is not streamed, and the flow's ``make lvs``, which fails as installed, is not run.

The clock is 500 ns on CLK with 0.2 ns of setup and 0.05 ns of hold uncertainty, and every cell and net delay is derated by 1.05 late and 0.95 early, in the flow's repair as in the final timing. Inputs are driven by sg13g2_buf_4 and outputs load 10 fF. LONG, BIT_RAW and every output have a maximum delay of 100 ns (a fifth of the period) and a minimum of 0, counted from the mean clock arrival at the registers once the tree is built (``at_mean_arrival`` of /opt/signoff/sdc.tcl). BIT_RAW comes from the comparator's latch, which changes shortly after the rising edge, and is registered on the falling edge. RST_N and EN are asynchronous and pass the RTL's synchronisers, so every path from them is bounded to 250 ns instead and has no hold check. check_setup must be clean at both corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - sg13g2_stdcell_slow_1p08V_125C
   * - fast
     - sg13g2_stdcell_fast_1p32V_m40C

The flow repairs both corners at once, with a hold margin of 0.1 ns. Clock tree repair is replaced by a hook (flow/post_cts.tcl) that reads the constraints again once the tree is built and then repairs setup and hold, so that the repair sees the port delays at the tree's arrival. The remaining settings follow the kit.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 holds on the clock tree too
   * - MAKE_TRACKS (flow/tracks.tcl)
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - FASTROUTE_TCL (flow/fastroute.tcl)
     - layer adjustment 0.3 on Metal2 to Metal5
     -
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40%, 0.6
     -

violations is the detailed router's final DRC count plus the nets that fail the antenna check after routing. The figures below come from the extracted routed layout in the sign-off run of commit 7a279be. The platform has one set of extraction rules, which both corners use. The flow bench took 1.2 minutes in that run, with one thread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - violations
     - 0
     - max 0
   * - setup_slack_slow_ns
     - 149.05
     - min 0
   * - hold_slack_slow_ns
     - 0.3314
     - min 0
   * - setup_slack_fast_ns
     - 149.48
     - min 0
   * - hold_slack_fast_ns
     - 0.1106
     - min 0

At both corners the least setup slack is on BIT, which the falling edge launches, so about 150 ns remain before its output delay of 100 ns. The least hold slack, at fast, is on LOG_STROBE, whose register reaches the pin through one output buffer against a minimum output delay of 0.

Layout of block 1
-----------------

Block 1 is drawn by layout/multivibrator.py from the kit's SG13_dev PCells (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, ptap1 and ntap1). Each run reads the devices, sizes and nets of ``.subckt multivibrator`` in spice/multivibrator.spice, so a new size, or an added transistor or MIM unit, needs no edit of the script. The script stops with a message on a device kind it can't place, a body or bottom plate on a net its floorplan doesn't hold, a size off the 10 nm grid, or a port that nothing reaches. ``make build`` writes build/gds/multivibrator.gds, and ``make render`` redraws doc/multivibrator_layout.png from it with layout/render.py.

.. figure:: multivibrator_layout.png

   Layout of block 1, drawn by layout/multivibrator.py and rendered by layout/render.py at commit 86bd105.

The NMOS row sits above the MIM array, and the PMOS row above it in one NWell, each in the order of the netlist, so the functional groups stay together and xmd stands beside xmdc in the same orientation. A transistor wider than 8 um is split into fingers on the 10 nm grid. Between the two rows a channel holds one Metal3 track for each net: PMOS terminals drop to it on Metal2 and NMOS terminals rise on Metal4. The supplies take the outer tracks, and the tracks of B, C and T keep 1.2 um from their neighbours, since T's recharge edge coupled into the Schmitt trigger's inner node SP when they were packed at 0.32 um (320 mV over VDDA at tt in the rails bench).

The 22 MIM units and two spare dummies form a 6 x 4 array inside a ring of 24 dummy units, whose top plates are joined on TopMetal1 and tied to the shared bottom plate, which is VSS. In the lower two rows C2 fills from the left and C3 from the right, with one unit of C1 and one spare dummy at the left end. The upper two rows are the lower ones turned by 180 degrees, so C1, C2 and C3 share one centroid, and C2 and C3 face each other only where their quadrants meet, which keeps the coupling between B and C low. TopMetal2 lanes carry each plate net to a riser at each side of the array, which drops to its track at the end of the channel. A unit count with no array of even rows gets spare dummy slots at the row ends.

A ptap strip lies under the NMOS row, so no N+ area outside the NWell is more than 10 um from a substrate tie, an ntap strip lies over the PMOS row, and a ptap guard ring runs around the block. Every port is labelled on Metal3 at the block's edge.

.. list-table::
   :header-rows: 1

   * - Edge
     - Ports
   * - left
     - VDDA, VSS
   * - right
     - OSC_H, B, VBNI, VBNC, VBN, EN_HB, C

signoff/multivibrator.toml is the analog configuration of block 1 alone. It repeats the three corners of the locked limits, which it can't include, since those set kind models. Its row runs the start-up bench on the extracted block, its goal holds the area to the budget, and its [[fault]] applies signoff/faults/c3_unit_floating.patch, which leaves one C3 unit's top plate floating. The results of ``signoff run signoff/multivibrator.toml`` in the sign-off run on 86bd105, which ended with SIGNOFF PASS, are given below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc, main and extra rules of the kit's KLayout deck
     - no violation
   * - lvs
     - match, 55 devices and 9 ports
   * - area
     - 10,811 um2 (101.4 x 106.6 um), against a target of 6,000 and a budget of 12,000
   * - wiring
     - 306.4 fF
   * - startup_extracted (max 2 us)
     - 0.385 to 0.490 us over tt, slow and fast
   * - fault c3_unit_floating
     - caught by lvs

In the sign-off run on 7a279be its three start-up runs and the fault took 107 s and 6 s, DRC 66 s and LVS and extraction under 3 s. ``signoff extract signoff/multivibrator.toml multivibrator`` writes the extracted netlist to build/extracted/multivibrator.spice in 2 s.

The extracted wire loads are far above the estimates that the schematic carried before the block was drawn. The extracted figures are those of the layout with the held Schmitt trigger (``signoff extract`` on the sources of the sign-off run on 86bd105), whose G node no longer has the NAND's inner node GN.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted (fF)
   * - T
     - 4
     - 51.0
   * - B
     - 10
     - 78.8
   * - C
     - 6
     - 62.5
   * - Y
     - 2
     - 23.5
   * - G
     - 3
     - 23.2
   * - R
     - 3
     - 16.2
   * - SP
     - 1
     - 13.9
   * - SN
     - 1
     - 20.9
   * - PD
     - 2
     - 38.9
   * - MD
     - 1
     - 6.3
   * - OSC_H
     - 2
     - 11.0
   * - QCH
     - 1
     - 9.2
   * - PW
     - 1
     - 5.1

Of these, 13.6 fF couple B to C and 3.1 fF couple C to T. They load the timing, sawtooth and state nodes, so every row of the models configuration that simulates block 1 is judged on this extracted netlist.

Rule measurement
~~~~~~~~~~~~~~~~

``make check`` runs layout/rules.py on block 1 and counts it as one check. It measures the latch-up rule and the wide-metal spacing rules of the table below on a drawn layout, with the layers of the kit's layer map. It prints one line a violation with the rule, the layer and the bounding box in um, then ``rules: N violations``. The exit status is 0 when the layout is clean, 1 on violations and 2 when the file cannot be read, the cell is missing or the cell is empty.

.. list-table::
   :header-rows: 1
   :widths: 15 25 12 12 36

   * - Rule
     - Layer
     - Wide line
     - Parallel run
     - Limit
   * - LU.b
     - N+ Activ outside NWell
     -
     -
     - within 20 um of a substrate tie (pSD Activ outside NWell)
   * - M1.e
     - Metal1
     - over 0.3 um
     - over 1 um
     - space 0.22 um
   * - M2.e to M5.e
     - Metal2 to Metal5
     - over 0.39 um
     - over 1 um
     - space 0.24 um
   * - M1.f to M5.f
     - Metal1 to Metal5
     - over 10 um
     - over 10 um
     - space 0.6 um
   * - TM2.bR
     - TopMetal2, outside IND
     - over 5 um
     - over 50 um
     - space 5 um

LU.b reports the parts of N+ Activ that lie farther than 20 um from every tie. The reach is a 64-sided polygon with its corners on the circle, so between the corners it falls up to 24 nm short and errs towards a violation. The parallel run is the overlap of two facing edges, so a neighbour broken into short edges is not counted as one run.

Tanseed Dual
------------

Without mismatch the two channels are one circuit twice, started by the same EN from the same discharged state, and ngspice adds no noise in a transient, so they would follow one orbit. Every two-channel transistor run therefore runs on fixed-seed mismatch samples alone, and each prints the time after EN at which the two state nodes first differ by 50 mV.

The coupling bench (benches/coupling.tcl) runs both extracted multivibrators with the shared bias, channel B's legs, the coupling block and each channel's loads for 150 cycles of channel A after EN, at code 7 on both channels. After the parting and the 3 us that the bias needs to settle, it fits each channel's return map together with its cross term k, the slope of the channel's next state on the partner's state at the same instant beyond what its own map predicts (measure/coupling.tcl). It also fits the share of the partner's step that reaches a channel on the rising branch, where C3 floats, and the diffusive k that this share alone is worth (equivalent_k). coupling_cross_term judges the larger fitted k over 1 - e^-lambda, with lambda taken over the channel's recorded states, and coupling_parting the parting time. signoff draws at least two samples for a row with mismatch, so each corner has two. In the sign-off run the larger fitted k ratio was 0.136 and 0.185 at tt, 0.260 and 0.231 at slow and 0.037 and 0.076 at fast, so the row misses at slow sample 1 and stands in signoff/pending. The share of the partner's step was 0.185 to 0.211 at every corner, and its equivalent k 0.074 to 0.171 of 1 - e^-lambda. The channels parted 1.14 to 2.44 us after EN, within the 5 us of coupling_parting. Design failures (section Coupling cross term too noisy to judge) gives the three attempts and why the fitted k is too noisy for the row. tests/coupling.test checks the fits on coupled logistic and tent maps with known k and a known share.

The dual logic bench (tb/calibrator_dual_tb.sv) runs rtl/calibrator_dual.sv around two copies of the model, each with its own DAC levels, and checks both searches step by step against its own count of each channel's raw bits, with BIT as the exclusive-or of the two decisions after DONE. Its cases are both sample counts, EN raised before and together with the release of RST_N, EN dropped in the search and after DONE, RST_N in the middle of a step, a dead channel A or B (every level above or below its B, so that its search ends at code 0 or 15 with RANGE and BIT follows the live channel, and with 1,024 samples HEALTH rises at the dead channel's 49th decision), and RANGE cleared by EN. tb/dual_reset_test.sv counts unknown outputs after reset. Both run in the logic bench. The planted fault signoff/faults/dual_copied_raw.patch feeds channel A's raw bit to both calibrators, and dual_logic_bench must catch it. The health bench (tb/health_tb.sv, figure logic.health_failures, row health_bench) first drives the health test's modules alone with constructed streams: a run one short of each repetition cutoff and one at it, the same for both proportion cutoffs and the long count, and both edges of all sixteen lag bands and of the agreement band, each one count inside and at the alarm, with the decision of the alarm checked exactly. It then replays five streams through the dual's logic with two copies of the model and 1,024-sample searches: a stuck channel, a period-6 orbit, a locked pair, a channel moved to 0.60 ones at DONE and a healthy pair (Datasheet, section Health test, gives the decisions at which each was caught). It also checks that LONG low masks every test, that HEALTH holds through EN low and a new search and clears only with RST_N, and that DONE and BIT stay low while HEALTH is high. The planted fault signoff/faults/health_proportion_kept.patch never restarts the adaptive proportion count at a window's start, and health_bench must catch it. tools/health_limits.tcl, which writes the cutoffs and bands into rtl/health_limits.sv, is tested by tests/health.test against the cutoffs of the review (49, 41, 685, 625 and 37,596) and known lag correlations.

flow/flow.tcl takes the dual's logic as well (``tclsh flow/flow.tcl dual``), from flow/config_dual.mk and flow/constraint_dual.sdc, with the same corners, derates and port delays as the calibrator.

The dual's whole circuit (benches/dual.sp, spice/tanseed_dual.spice) runs every analog block of both channels as transistors, extracted block 1 for both multivibrators, with the dual calibrator co-simulated in Icarus and 16-sample searches. benches/dual_post.tcl audits both searches against their logged counts, counts the ones in BIT's 64 bits after DONE, and prints the parting time and the mean VDDA current. It takes about 100 CPU-minutes a sample, so it runs by ``make dual-circuit`` from signoff/dual/tanseed_dual.toml, outside the check, and its rows stand in signoff/pending. ``make dual-circuit`` on a clean clone of db774a4, with HEALTH on the dual's pins, ended with SIGNOFF PASS: both searches of both samples ended 37.98 us after reset with every logged count matching its channel's raw bits, BIT held 29 and 30 ones in 64, the channels parted 0.25 and 1.66 us after EN, and VDDA drew 145.7 and 148.3 uA. It took 193.0 CPU-minutes on two cores of its own, its samples 103.0 and 100.2 minutes against the 120 that the bench allows (129.4 CPU-minutes and 64 to 65 minutes on 7a279be, before the clock generator, sampler and comparator were mended for their device voltages).

Studies outside CI
------------------

``make crossings`` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges. Every block works there, and of the rows that its benches carry only rails_under_vss, open at the corners, misses there too, as recorded in Crossings (commit b61e7f2, before the sampler's PHI2 switches were widened in db774a4; not run since).

``make trim-study`` repeats the orbit bench's trim with four disjoint 50-cycle segments at each code, at the tt and fast processes with 3.3 V and 27 C (extracted block 1, commit 6322125, whose circuits and benches are those of the sign-off run of commit e397152). The table gives the exponent of each segment, taken over its recorded widths as the trim takes it.

.. list-table::
   :header-rows: 1

   * - Code
     - tt segments
     - tt spread
     - fast segments
     - fast spread
   * - 0
     - 0.495 0.318 0.492 0.445
     - 0.176
     - 0.410 0.549 0.493 0.165
     - 0.384
   * - 1
     - 0.329 0.326 0.179 0.366
     - 0.186
     - 0.255 0.087 0.112 0.068
     - 0.187
   * - 2
     - 0.451 0.448 0.291 0.585
     - 0.294
     - 0.392 0.438 0.445 0.349
     - 0.096
   * - 3
     - 0.479 0.370 0.352 0.221
     - 0.258
     - 0.280 0.371 0.405 0.309
     - 0.125
   * - 4
     - 0.399 0.380 0.450 0.412
     - 0.071
     - 0.445 0.408 0.217 0.445
     - 0.228
   * - 5
     - 0.289 0.540 0.390 0.459
     - 0.252
     - 0.199 0.565 0.234 0.502
     - 0.365
   * - 6
     - 0.496 0.479 0.555 0.485
     - 0.077
     - 0.603 0.431 0.475 0.602
     - 0.171
   * - 7
     - 0.388 0.388 0.367 0.315
     - 0.073
     - 0.616 0.284 0.530 0.501
     - 0.332

Every segment of every code is chaotic, with exponents of 0.07 to 0.62. 50 cycles give a code's exponent within 0.07 to 0.38, which is wider than the differences between the products of most codes, so the trim's choice among the chaotic codes is partly decided by the record. That choice no longer matters for the rows, since every code expands, and a longer segment would cost CPU time without making the map more chaotic, so the trim keeps 50 cycles a code, as the procedure of the Tanseed datasheet does (section Production trim of I_bias). Fast code 1 is the weakest (0.07 to 0.25). The same spread is why the trim now measures only codes 1, 4 and 7: a choice among three noisy estimates is no worse than among eight, and it takes 171 cycles instead of 456. The study runs the rule's own codes, so the table above, which covers all eight, is of the earlier eight-code rule.

Folders
-------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Folder
     - Contents
   * - spice/
     - one subcircuit a block, spice/dac.spice, which closes the replica loop of dac_core, spice/tanseed.spice, which wires the IP with the calibrator in d_cosim, and spice/tanseed_dual.spice, which wires Tanseed Dual with channel B's bias legs, the coupling block and the dual calibrator
   * - benches/
     - ngspice decks and Tcl command benches; multivibrator_runs.tcl holds the ngspice session, trim and record that the orbit and model benches share
   * - measure/
     - Tcl measurements: wrdata and binary raw readers, cycles, return map, periodic fit, map fit, branch slopes and contracting zone, Lyapunov exponent, trim rule, search audit, a subcircuit's devices and their terminal pairs, the model fit, bit statistics (time density, clock-phase sampling, lag-1), and the reports of the OpenROAD flow
   * - rtl/
     - calibrator.sv, calibrator_dual.sv, which runs two of them and combines their bits, and their d_cosim shells
   * - flow/
     - the OpenROAD flow script of the calibrator and of the dual's logic, their configurations and constraints, the shared hooks, and the timing script of one corner
   * - model/
     - tanseed_model.sv, the real-number model, and model_bench.sv, the harness that the model bench runs in Icarus
   * - tb/
     - calibrator_tb.sv and calibrator_dual_tb.sv, the self-checking logic benches around the calibrators and the model, and the reset tests of both
   * - layout/
     - the layout script of block 1, the script that renders it, and rules.py, which measures LU.b and the wide-metal spacing
   * - signoff/
     - the configurations, the locked limits, the pending list and the planted fault patches; signoff/dual/ holds the configuration of the dual's whole circuit, which make check does not run
   * - tests/
     - tcltest tests and tests/cases/
   * - doc/
     - datasheet, verification notes, CPU time, design review table, design failure notes, crossings, the rendered layout of block 1, and the datasheet plots in doc/plots/
   * - tools/
     - set-up and check scripts, the crossings script, the results table, the run times and the plots of a signoff run, and the demo printout
