CPU time
========

The budget is 190 CPU-minutes for the whole check on a 2-core machine. .ci/run was run twice on clean clones with an empty HOME. Both runs ended with '174 passed, 0 failed' and gave the same figures, and ``/usr/bin/time`` around .ci/run measured their user and system time.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - CPU-minutes
     - Wall time, minutes
   * - e397152, eight runs at a time
     - 8
     - 207.8
     - 40.5
   * - b061f0e (documents changed since e397152), under ``taskset -c 0,1``, so signoff ran two at a time
     - 2
     - 194.4
     - 100.4

The check is 4.4 CPU-minutes over the budget on two cores, so cpu-budget stays open in signoff/pending.

Minutes per run
---------------

The table below gives the minutes of each run of tanseed.toml in the two-core run of b061f0e, from ``tclsh tools/runtimes.tcl build/signoff/tanseed/spec``: the time from the start of the run to the last write of its log. Its 55 runs took 184.7 minutes. The three planted faults of tanseed.toml took 349 s more (the model bench at tt again for dac_tap_long, the start-up bench at three corners and the logic bench), and block 1's configuration, the Tcl tests, the build and the rule script the rest. The orbit runs spend about 60% of their time in the trim's eight runs of 57 cycles and the rest in the 200-cycle record, and the model bench repeats the same trim and record at its corner before the fit. Each top run takes 17.6 to 19.6 minutes against its 15-minute share. No trim cycle or record was cut to fit the budget.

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
     - 1.3
   * - logic
     - tt
     - 0.1
   * - model
     - fast
     - 5.2
   * - model
     - slow
     - 5.3
   * - model
     - tt
     - 6.2
   * - offset
     - fast_sample_1
     - 0.3
   * - offset
     - fast_sample_2
     - 0.3
   * - offset
     - fast_sample_3
     - 0.3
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
     - 0.4
   * - offset
     - slow_sample_5
     - 0.3
   * - offset
     - tt_sample_1
     - 0.3
   * - offset
     - tt_sample_2
     - 0.3
   * - offset
     - tt_sample_3
     - 0.3
   * - offset
     - tt_sample_4
     - 0.4
   * - offset
     - tt_sample_5
     - 0.4
   * - orbit
     - fast
     - 5.7
   * - orbit
     - fast_sample_1
     - 5.8
   * - orbit
     - fast_sample_2
     - 5.7
   * - orbit
     - fast_sample_3
     - 5.2
   * - orbit
     - fast_sample_4
     - 5.1
   * - orbit
     - fast_sample_5
     - 5.5
   * - orbit
     - slow
     - 6.1
   * - orbit
     - slow_sample_1
     - 5.0
   * - orbit
     - slow_sample_2
     - 5.4
   * - orbit
     - slow_sample_3
     - 5.8
   * - orbit
     - slow_sample_4
     - 5.5
   * - orbit
     - slow_sample_5
     - 6.0
   * - orbit
     - tt
     - 5.0
   * - orbit
     - tt_sample_1
     - 5.5
   * - orbit
     - tt_sample_2
     - 5.5
   * - orbit
     - tt_sample_3
     - 5.6
   * - orbit
     - tt_sample_4
     - 5.5
   * - orbit
     - tt_sample_5
     - 4.9
   * - periphery
     - fast_vdd_3.0_vdig_1.08
     - 1.8
   * - periphery
     - slow_vdd_3.6_vdig_1.08
     - 1.9
   * - rails
     - fast
     - 0.5
   * - rails
     - slow
     - 0.5
   * - rails
     - tt
     - 0.4
   * - startup
     - fast
     - 0.7
   * - startup
     - slow
     - 0.8
   * - startup
     - tt
     - 0.7
   * - top
     - fast
     - 18.2
   * - top
     - slow
     - 17.6
   * - top
     - tt
     - 19.6
   * - all
     - 55 runs
     - 184.7
