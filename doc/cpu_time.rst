CPU time
========

The budget is 190 CPU-minutes for the whole check on a two-core machine, and the one-channel check aims at 120 so that the second channel fits inside it. .ci/run was run once on a clean clone of commit 86bd105 with an empty HOME under ``taskset -c 0,1``, so signoff ran two simulations at a time, and ``/usr/bin/time`` around it measured the user and system time of the whole run. It ended with '175 passed, 0 failed'.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - CPU-minutes
     - Wall time, minutes
   * - 86bd105, two runs at a time
     - 2
     - 125.2
     - 64.7
   * - b061f0e, before the cut, two runs at a time
     - 2
     - 194.4
     - 100.4
   * - e397152, before the cut, eight runs at a time
     - 8
     - 207.8
     - 40.5

The check is within the 190 CPU-minute budget and 5.2 CPU-minutes over the aim of 120, which signoff/pending keeps open. Two changes made the cut. The trim measures three of the eight codes (Tanseed datasheet, section Production trim of I_bias), so each orbit run and each model run takes 392 cycles instead of 677, and the orbit bench's 18 runs came down from 98.8 to 50.8 minutes and the model bench's three from 16.7 to 10.6. The top bench ends its transient 1 us earlier. No cycle of a record, sample, corner or row was cut. The top bench stays at 13.7 to 16.0 minutes a corner, and Design failures (section Top run over its CPU share) records the settings that would have made it cheaper and why none was kept.

Minutes per run
---------------

The table gives the minutes of each run of tanseed.toml in the two-core run of 86bd105, from ``tclsh tools/runtimes.tcl --rst build/signoff/tanseed/spec``: the time from the start of the run to the last write of its log. The three planted faults of tanseed.toml took 224 s more (the model bench at tt again for dac_tap_long, the start-up bench at three corners and the logic bench), and block 1's configuration (about 2 minutes), the Tcl tests, the build and the rule script the rest.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Minutes
   * - dac_loop
     - fast
     - 0.0
   * - dac_loop
     - slow
     - 0.0
   * - dac_loop
     - tt
     - 0.0
   * - dac_start
     - fast
     - 0.1
   * - dac_start
     - slow
     - 0.1
   * - dac_start
     - tt
     - 0.1
   * - flow
     - tt
     - 1.2
   * - logic
     - tt
     - 0.0
   * - model
     - fast
     - 3.1
   * - model
     - slow
     - 3.5
   * - model
     - tt
     - 4.0
   * - offset
     - fast_sample_1
     - 0.3
   * - offset
     - fast_sample_2
     - 0.3
   * - offset
     - fast_sample_3
     - 0.2
   * - offset
     - fast_sample_4
     - 0.3
   * - offset
     - fast_sample_5
     - 0.3
   * - offset
     - slow_sample_1
     - 0.3
   * - offset
     - slow_sample_2
     - 0.3
   * - offset
     - slow_sample_3
     - 0.3
   * - offset
     - slow_sample_4
     - 0.3
   * - offset
     - slow_sample_5
     - 0.2
   * - offset
     - tt_sample_1
     - 0.3
   * - offset
     - tt_sample_2
     - 0.3
   * - offset
     - tt_sample_3
     - 0.2
   * - offset
     - tt_sample_4
     - 0.3
   * - offset
     - tt_sample_5
     - 0.3
   * - orbit
     - fast
     - 2.6
   * - orbit
     - fast_sample_1
     - 2.7
   * - orbit
     - fast_sample_2
     - 2.6
   * - orbit
     - fast_sample_3
     - 2.5
   * - orbit
     - fast_sample_4
     - 2.4
   * - orbit
     - fast_sample_5
     - 2.4
   * - orbit
     - slow
     - 2.5
   * - orbit
     - slow_sample_1
     - 3.0
   * - orbit
     - slow_sample_2
     - 3.7
   * - orbit
     - slow_sample_3
     - 3.1
   * - orbit
     - slow_sample_4
     - 2.7
   * - orbit
     - slow_sample_5
     - 2.6
   * - orbit
     - tt
     - 3.2
   * - orbit
     - tt_sample_1
     - 3.1
   * - orbit
     - tt_sample_2
     - 3.2
   * - orbit
     - tt_sample_3
     - 2.9
   * - orbit
     - tt_sample_4
     - 2.7
   * - orbit
     - tt_sample_5
     - 2.9
   * - periphery
     - fast_vdd_3.0_vdig_1.08
     - 1.6
   * - periphery
     - slow_vdd_3.6_vdig_1.08
     - 1.6
   * - rails
     - fast
     - 0.4
   * - rails
     - slow
     - 0.4
   * - rails
     - tt
     - 0.4
   * - startup
     - fast
     - 0.6
   * - startup
     - slow
     - 0.6
   * - startup
     - tt
     - 0.5
   * - top
     - fast
     - 16.0
   * - top
     - slow
     - 13.7
   * - top
     - tt
     - 15.3
   * - all
     - 55 runs
     - 118.0
