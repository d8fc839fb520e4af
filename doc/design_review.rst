Design review
=============

The plan was reviewed twice by reading and hand calculation before circuits were drawn, the deliveries after it once each, the plan for the work after the specification twice, and block 1's follower cycle with the model's comparisons once, on recorded waveforms and return maps. The table keeps each failing case that held, its severity, the fix, and the test or run that covers it. A case marked not yet covered names the part that will bring its test.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The held sample floats on about 13 fF during the decision, so StrongARM kickback of a few fC moves it by 5 to 10 DAC steps.
     - major
     - PHI2 ties the bottom plates to a hold node before CLKC, and a replica Cs with its own switches sits on the DAC side.
     - kickback bench (kickback, pedestal and trip error), run with signoff sim at tt, slow, fast and both crossings; no row judges it yet, so the sign-off run skips it
   * - 2
     - A floating plate of C1 in the classic multivibrator is kicked to VDDA + 0.65 V and below ground every cycle.
     - major
     - C1 is grounded and bounded by an hv Schmitt trigger.
     - rails bench at every corner, rows rails_over_vdda and rails_under_vss (300 mV) and rails_device_voltage (3.63 V). C1 stays inside the rails. The Schmitt trigger's inner nodes stay within 0.3 V of the rails, but SP still puts 3.78 V across its devices to VSS at fast (finding 16)
   * - 3
     - The model's branches read the wrong way round, which drives v_c below threshold and stops the model.
     - major
     - The Md branch holds above the switch point a, the follower branch below it.
     - map fit orientation test on a recorded transistor return map (tests/mapfit.test); orbit prints orientation_ok; the model's Md branch holds above its fitted switch point (tests/modelfit.test), and the model bench runs it at every corner
   * - 4
     - B peaks within 0.4 V of VDDA at 3.0 V and 0 C once Mc's body effect is counted.
     - minor
     - Slope ratio floor of 30, body effect in the B budget.
     - orbit prints b_peak_v and b_headroom_v at every corner
   * - 5
     - Records and trim runs start in the descent of v_c after enable and score low.
     - minor
     - Records start at least 3 us after EN, and the calibrator waits eight clocks after EN.
     - orbit bench record start; logic bench (tb/calibrator_tb.sv, first counted sample at least eight clocks after EN)
   * - 6
     - A trim searched again at every corner is not what a trimmed part does, and the rule used v_c, which is on no pin.
     - major
     - The rule runs at the corner's process with 3.3 V and 27 C on pulse widths at OSC, and the record keeps that code at the corner's supply and temperature.
     - orbit bench
   * - 7
     - With EN dropped after DONE, constant bits are flagged valid.
     - major
     - EN is synchronised, DONE falls with EN, counting starts eight clocks after EN.
     - logic bench case with EN dropped after DONE
   * - 8
     - LONG and TRIM read live give a decision that disagrees with the reference.
     - minor
     - LONG is captured at reset release, and a TRIM change needs a reset.
     - logic bench cases with LONG raised and lowered during a step
   * - 9
     - The search result sits half a step high and a search against a wall raises DONE with no flag.
     - minor
     - RANGE flags a search that ended at code 0 or 15; the half-step bias is measured by the model.
     - logic bench cases with every DAC level above and below B; the model bench measures the ones fraction after calibration (model_ones_fraction, 0.51 at every corner in the sign-off run of commit e397152)
   * - 10
     - The sign-off run would take 41 to 55 minutes.
     - major
     - Short runs from set states for the trim rule, the model fault aimed at a tt-only row, block 1's configuration on the startup bench.
     - CPU times measured per bench and recorded in CPU time, section Minutes per run
   * - 11
     - The top run at slow could pass the per-run time-out with gear and reltol 1e-4.
     - major
     - The top run is timed at slow with its final options and its minutes set from that.
     - measured CPU times (CPU time, section Minutes per run)
   * - 12
     - Two cycles per bit at 4 MHz carry less than one bit.
     - minor
     - The trim rule maximises exponent times rate, with a 6 MHz and 0.35 per cycle target at slow.
     - orbit figures at slow against the targets

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - EN taken low during or after calibration leaves DONE high on repeated bits, and EN low during the first step leaves the search five codes off.
     - major
     - The calibrator is held in its reset state while EN is low and repeats the eight-clock wait and the whole search after every rise of EN. DONE is also gated directly by the EN pin.
     - logic bench cases with EN dropped before, during and after the search
   * - B
     - No run drives level_up from 1.08 V logic into a 3.6 V analog supply at slow and cold, where the pull-down is weakest against the PMOS.
     - major
     - Two crossings are added: slow, 0 C, VDDA 3.6 V, VDDD 1.08 V, and fast, 85 C, VDDA 3.0 V, VDDD 1.08 V.
     - rows level_up_slow_high_vdda, level_up_slow_high_vdda_rise and level_up_fast_low_vdda on the periphery bench, met in the sign-off run (at most 1.55 ns against 3 ns)
   * - C
     - Comparator offset is never simulated, so the DAC window passes whatever the offset is.
     - major
     - A fixed-seed mismatch run of the sampler and comparator, and a calibration of the model at plus and minus three sigma of offset at each corner.
     - row comparator_offset on the offset bench, five mismatch samples at each corner held to plus and minus 35 mV (1.3 LSB at fast); the model bench calibrates with the offset at plus and minus 35 mV at every corner (rows model_ones_offset_high and model_ones_offset_low)

Review of the first delivery
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Between in_low and in_high an adc_bridge passes the unknown state, and Icarus takes 0 to x and x to 1 each as a rising edge. A counter behind a 0.48 to 0.72 V band read 40 after 20 clock edges, and the slow top run saw 13 to 16 clocks a step.
     - major
     - The clock's bridge has one threshold at VDDD/2. The data bridges keep their band, and a sample that the logic takes inside it is an error of the top bench's audit.
     - tests/cosim.test drives the cosim shell through the clock bridge with 60 ns edges (17 clocks a step, 16 ones logged) and through a banded bridge (9 clocks a step); the top bench audits every counted sample of BIT_RAW and RST_N, EN and LONG at every rising clock edge
   * - 14
     - At reltol 1e-3 the whole-circuit run stopped between 2.7 and 17.5 us at a regenerative event, whatever the method, solver, loads or maximum step.
     - major
     - The top bench runs at reltol 1e-4 with KLU, now with trapezoidal integration, which takes about a quarter fewer Newton iterations than gear. That was not enough until the Schmitt trigger's inner nodes got capacitance (finding 16), since the runs still stopped where the trigger flipped.
     - top at tt, slow and fast
   * - 15
     - With a 10 ps d_cosim delay every output change cuts the analog step, and a step rejected there leaves the logic ahead of ngspice ('time reversal').
     - major
     - The d_cosim delay is 1 ns, the calibrator's clock-to-output time, so outputs are scheduled directly.
     - top at tt, slow and fast, whose logs hold no such line (signoff voids a run that prints one)
   * - 16
     - The fast C1 recharge kicks the Schmitt trigger's inner nodes SP, SN and Y to 0.85 V beyond the rails, Y to about 4.0 V at fast.
     - major
     - Gate capacitors of 40 to 80 fF on SP, SN and Y take the channel charge of the input devices, and C1 is recharged by a current-limited charger of about 40 uA. The largest voltage across two terminals of any multivibrator device is to be held to 3.63 V.
     - rows rails_over_vdda and rails_under_vss (300 mV) and rails_device_voltage on the rails bench at tt, slow and fast. The post script reads the devices from spice/multivibrator.spice at each run. With the held Schmitt trigger the largest device voltage at fast is 3.622 V (finding 28)
   * - 17
     - The Md branch's slope is about 1.1 and the minimum is rounded over 15 to 20 mV with slope below 1, so tt sample 1 locks onto a period-6 orbit and fast nominal sits in a periodic window.
     - major
     - Mpw is 5/4 um, nearer moderate inversion, and the sawtooth current is halved so that Mc tracks B near its peak. Md sinks all of I_bias into eight C3 units, so v_c steps 30 to 80 mV a cycle, which steepens the Md branch beside the switch point to 1.25 to 1.97 and widens the attractor to 318 to 536 mV, with the zone under 2.6% of it. The trim takes each code's exponent over its recorded widths and passes over codes beside a periodic window. The slope at the top of the attractor can't reach 1.3 in this topology (doc/failures.rst), so the aim of 1.3 applies beside the switch point.
     - the orbit bench prints both branches' slopes at the attractor's ends, the zone's width and its fraction of the attractor; stretch rows map_md_slope and map_contracting_zone; orbit_no_short_period and map_lyapunov
   * - 18
     - The orbit record starts from a set state, which can choose the basin of a coexisting orbit.
     - minor
     - The record starts with EN low, EN rises at 200 ns, and cycles that start in the first 3 us after it are dropped. Trim runs still start from a set state inside the attractor.
     - orbit bench at every corner and sample
   * - 19
     - A repeated transient run is deterministic, so repeating it can't choose the trim record length.
     - major
     - The trim fits 50 cycles a code, as the datasheet's procedure records. ``make trim-study`` runs the trim with four disjoint 50-cycle segments at each code and prints the exponent of each and their spread.
     - make trim-study, outside CI, at tt and fast (results in Verification, section Studies outside CI)
   * - 20
     - Orbit and top runs together exceed a 2-core machine's 120 minutes.
     - major
     - A CPU budget per bench, measured and recorded. Trapezoidal integration with KLU brought the orbit runs to 4.5 to 5.2 CPU-minutes against 5, and the top runs to about 19 against 15, which stays open in signoff/pending.
     - table of minutes per run in CPU time
   * - 21
     - A model fitted and compared on the same cycles agrees with itself by construction.
     - major
     - Fit on the first half of the record, compare on the second.
     - model bench: the map is fitted on the first 100 cycles of the record and model_rate_agreement compares with the second 100; model_no_short_period holds the model's own 200-cycle free run to 5 mV
   * - 22
     - With RST_N released first and EN 3 us later, calibration ends about 41 us after reset.
     - minor
     - The datasheet requires EN no later than the release of RST_N, and the top bench releases both together, the worst case allowed.
     - top (calibration_time) at every corner; logic bench with EN before, together with and after the release
   * - 23
     - Rows that name one corner were to be met at three.
     - minor
     - Rows are met at the corners that they name.
     - signoff run
   * - 24
     - In the top bench's post script, ``dict with step`` inside ``foreach step`` wrote the key step over the loop's own dict, so every finished run failed at the second step.
     - major
     - The loop variable is renamed.
     - tests/top_post.test runs the post script on a recorded top run in tests/cases/
   * - 25
     - The search ended at code 1 at slow, one code from the wall.
     - minor
     - The window sits at B's median: with the 30 mV LSB of finding 26 the string has 7 units below tap 0, which puts code 7.5 at 0.444 V at tt, near the median of B (0.437 to 0.445 V in the nominal records of the model bench). A 16-sample search still ends outside codes 3 to 12 in a few percent of runs (tools/search_spread.tcl).
     - top at every corner (final_code); the offset bench's samples

Review of the corners-and-layout delivery
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The 40 mV LSB was sized from B's quartiles (0.68 per volt), but B's time density at the window's codes is 0.85 to 0.92 per volt, so one code moved the ones fraction by 3.0 to 3.6%, over dac_step's 3%.
     - major
     - R1 of 30 string units and 7 units below tap 0, so the LSB is about 30 mV at tt and code 7.5 stays at B's median. The orbit and model benches print B's median and its largest density in one-LSB bins on a uniform 0.1 ns grid.
     - dac_step on the model bench at tt, and dac_window at every corner; the planted fault dac_tap_long.patch (one string unit between codes 2 and 3 drawn 1.5 times long) must fail dac_step
   * - 27
     - Consecutive raw bits are anti-correlated (lag-1 -0.04 to -0.26 in the transistor records), since a long cycle is followed by several short ones.
     - major
     - The model carries B's sawtooth within each cycle. No design change yet: a second, independent channel is work after the specification (doc/failures.rst).
     - model bench at every corner: rows model_replay_lag1 (within 0.03) and model_replay_bits (at least 95%) replay the transistors' own cycles of the unfitted half; the free-running lag-1 is printed beside the transistors' with its segment spread; model_lag1_stretch
   * - 28
     - SN's gate capacitor puts 3.78 V across its oxide at fast, over the 3.63 V device limit.
     - major
     - SN and SP are held to their own rails from G while T moves, the inner input devices are short so that little channel charge reaches Y, and G is a plain inverter of Y with no enable input (Design failures, section "Device voltage above 3.63 V at fast").
     - rails_device_voltage at every corner (3.622 V at fast)

Review of the plan after the specification
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Two equal maps synchronise once the coupling exceeds about (1 - e^-lambda)/2, 0.11 at lambda = 0.25. The channels share clock, bias and VDDA, a model fitted to each channel alone shows no cross term, and a locked pair gives BIT all zeros.
     - major
     - A two-multivibrator transistor bench fits the cross term k, a row holds k to a quarter of (1 - e^-lambda), and k goes into the model. Drawn coupling lives inside its own cell.
     - coupling bench (coupling_cross_term at tt, slow and fast on two mismatch samples each; its planted fault, a coupling capacitor four times too large, waits for the row to be met) and the model bench, whose two channels run with k = 0 and with k at the row's limit (model_bit_lag1 at every corner)
   * - 30
     - At 2^-20 a sample and 2 Mbit/s the repetition test on BIT fires about once a second.
     - major
     - A false-alarm probability of 2^-40, entropy from the worst calibration mode, HEALTH latched, and the alarm rate per day in the datasheet.
     - health_bench (the logic bench's cutoff edges, the stuck channel, the locked pair and the masked 16-sample mode), model_health_alarms at every corner, and the datasheet's false alarms a day
   * - 31
     - A period-6 orbit sampled every 500 ns gives bits with ones near 0.5 and short runs, so neither standard test fires.
     - major
     - Autocorrelation counts at lags 1 to 16 per channel and an agreement count of the two channels at lag 0, with a recorded period-6 orbit and a locked pair replayed in the logic bench.
     - health_bench (a period-6 orbit caught at decision 1,024 by the autocorrelation count, a locked pair at decision 41, both edges of every lag band and of the agreement band)
   * - 32
     - One set of LOG_COUNT, LOG_STROBE, CODE and RANGE pins can't carry two searches, and a dead second channel raises no RANGE.
     - major
     - Tanseed Dual has its own CODE, LOG_COUNT, LOG_STROBE and RANGE pins for each channel, and DONE rises when both searches have ended.
     - dual logic bench (a dead channel on either side, EN and RST_N sequences, both sample counts) and the dual whole circuit's audit of both searches (make dual-circuit)
   * - 33
     - A two-channel whole-circuit run at every corner would take 223 to 290 CPU-minutes for the check against 190.
     - major
     - The dual whole circuit runs once, and the check is measured before it lands.
     - the CPU time table (Verification and CPU time pages)

Review of the work orders after the specification
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - Without mismatch both channels are one circuit twice, enabled from the same state, so they follow one orbit up to round-off, both searches end on one code and BIT is 0 in all 64 bits. The model's copies have the same fault.
     - critical
     - Every two-channel transistor row runs on a fixed-seed mismatch sample, prints the time at which the two states first differ by 50 mV after EN, and fits k only after it. The model gives v_c a seeded noise per channel.
     - coupling bench and dual whole circuit, both on mismatch samples alone with the parting printed, and the model bench, whose v_c noise per cycle comes from .noise and the capacitance at C (state_noise_uv at every corner) with a seed per channel
   * - 35
     - One channel's model lag-1 is -0.160 at slow, so BIT's is about 0.026, and a 0.02 row on 65,536 bits fails in nine runs of ten.
     - major
     - BIT's lag-1 row at 0.05, with 0.02 as a stretch row.
     - model bench (model_bit_lag1 and model_bit_lag1_stretch at every corner, with k = 0 and k at the coupling limit)
   * - 36
     - The 1,024-sample proportion cutoff can't catch a channel at 0.60 in its window, and after a 16-sample search runs of 49 ones occur several times a day.
     - major
     - A long proportion count over 65,536 samples with a cutoff of 37,596, and every health test masked while LONG is low.
     - health_bench (a channel moved to 0.60 caught by the long count within its first 65,536 decisions, and a stuck channel with LONG low raising no HEALTH)
   * - 37
     - An autocorrelation band of 0.16 on 1,024-bit windows alarms about 1,700 times a day, and a band from the model misses the transistor samples at slow.
     - critical
     - A band from the transistor records over every corner and mismatch sample, widened by 0.24.
     - tools/health_limits.tcl on the orbit bench's 18 records (the band in rtl/health_limits.sv), health_bench at both edges of every lag band, and the datasheet's false alarms a day at the worst record
   * - 38
     - The second channel would cost 65 to 125 CPU-minutes, which takes the check to 205 to 265 against 190.
     - major
     - Tanseed Dual is a top level of its own, its coupling bench is short, and the one-channel check was first cut to 120 CPU-minutes without cutting a cycle, sample, corner or row (the trim measures three codes instead of eight). Its whole circuit takes about 65 CPU-minutes a mismatch sample and signoff draws at least two, so it runs outside the check as make dual-circuit.
     - the CPU time page, measured on two cores (220.6 CPU-minutes on 7a279be, still open in signoff/pending)

Review of block 1's follower cycle and the model's comparisons
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - Node C is Mpw's gate, so in a follower cycle C rises within the pulse and ends it early. The far end of the follower branch is flat at every corner (slopes of -0.48 to -1.54 over its lowest 20 mV), and a period-10 loop of fast sample 5 lands there.
     - major
     - The orbit bench prints the far end's slope from the recorded pairs and the model bench prints the model's beside it. Block 1 keeps its structure (findings 41 and 42).
     - orbit bench (follower_slope_far at every corner and sample) and model bench (follower_slope_far, model_follower_slope_far)
   * - 40
     - The model's bits and rate seemed to differ from the transistors' at fast (rate 5.23% on cycles 100 to 200, which hold a period-16 loop within 12.4 mV), mostly through the short record's own spread. The model's far end reads flatter than the record's pairs.
     - minor
     - Rate and lag-1 compared out of sample on a longer record. The follower width is a quartic in the root, which steepens the model's far end at every corner.
     - model_rate_agreement and model_lag1_agreement at every corner, the far-end slopes printed by the model bench
   * - 41
     - With Mpw's gate held, or with the follower deferred to the end of the pulse, the first pulse after EN never ends, because C3 starts discharged.
     - critical
     - Both structures dropped. A later structure must end the first pulse from the discharged state.
     - startup_time at every corner on the drawn block
   * - 42
     - With Mpw's gate held, B's headroom, an Md slope of 1.3 and an exponent of 0.25 can't be had together at every corner.
     - major
     - Dropped with finding 41.
     - none needed
   * - 43
     - follower_slope_bottom was the derivative of a polynomial over the whole branch (-2.59 at slow nominal, where the pairs give -0.57), so it hid the flat far end.
     - major
     - The slope is taken from the recorded pairs over the branch's lowest 20 mV, with its standard error.
     - orbit bench, follower_slope_far; tests/shape.test
   * - 44
     - The two halves of a 200-cycle record differ in rate by 2.7% (one standard deviation) and by up to 5.1%, and a lag-1 over 200 cycles spreads by 0.025 to 0.034, so fixed comparisons on 100 cycles lie inside their own noise.
     - major
     - The model bench records 600 cycles, fits on the first 200 and compares rate and lag-1 on the 400 after them, with the spread of their 100-cycle segments. The transistor lag-1 is held within 2.6 standard deviations of 64 free-running model records of the same length.
     - model_rate_agreement, model_lag1_agreement
   * - 45
     - One record's orbit margin is a chance draw. With the model fitted before this change, 1.0 to 3.2% of 200-cycle runs of its map come within 5 mV of a loop, so after any change of block 1 one of the eighteen orbit records falls under 5 mV in about a third of designs.
     - major
     - The model bench prints the share of 500 runs of its map, 200 cycles each, that come within 5 mV and 20 mV of a loop of period 16 or less, with a stretch row at 1%. Raising the map's weakest slope is later work.
     - model_loop_share (stretch, missed at every corner in the sign-off run on 7a279be: 1.8, 3.4 and 1.2%), loop_share_20mv printed; tests/orbit.test (a stable period-5 map gives 1, a tent of slopes 3.3 and -1.43 gives 0)
   * - 46
     - I/C2 is only 10 to 13 times I_bias/C3 since the larger step of v_c, so v_c falls noticeably while a pulse lasts.
     - minor
     - The model's Md branch takes the droop over the whole cycle, md_rate times the cycle time, and its follower branch lands from B's peak less the droop after it, both fitted.
     - model bench at every corner

Device voltages on the rails bench
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - Clock generator, shifters, sampler, bias, comparator, level_down and block 1 exceed 3.63 V at fast.
     - critical
     - Clock nodes buffered, plate switches widened, DEC slowed; other mends moved block 1's records and stopped the model bench.
     - rails rows; misses in signoff/pending
