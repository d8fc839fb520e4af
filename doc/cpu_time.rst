CPU time
========

The budget is 190 CPU-minutes for the whole check on a two-core machine, so that CI ends within its 120 minutes. .ci/run was run once on a clean clone of commit 7a279be with an empty HOME under ``taskset -c 0,1``, so signoff ran two simulations at a time, and ``/usr/bin/time`` around it measured the user and system time of the whole run. It ended with '217 passed, 0 failed'. Tanseed Dual's whole circuit ran on two other cores of the same machine for the first 90 minutes of it (``make dual-circuit``), and a top bench at tt on a fifth core for its last 20.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - CPU-minutes
     - Wall time, minutes
   * - 7a279be, with Tanseed Dual's benches, two runs at a time
     - 2
     - 220.6
     - 115.5
   * - 1645516, the same benches after a clean-up of their code, eight runs at a time
     - 8
     - 243.0
     - 45.6
   * - 7a279be, make dual-circuit, outside the check
     - 2
     - 129.4
     - 65.4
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

Commit 1645516 changed only how the benches' code is shared, and its run on eight cores ended with '217 passed, 0 failed' and the same values.csv, figure for figure, so the two-core figures below stand for it. The check measured 220.6 CPU-minutes, over the 190 budget, and its 115.5 minutes of wall time leave CI little of its 120. signoff/pending keeps the budget open. Part of the excess is the machine: benches whose decks and circuits are unchanged since 86bd105 ran longer in this run, the orbit bench 67.1 minutes against 50.8 and the top bench 71.5 against 45.0. The top bench at tt alone on a core, while the check ran on two others, took 19.6 CPU-minutes against 24.0 in the check and 15.3 on 86bd105. Scaled by the orbit bench's ratio of 1.32, the check would take about 167 CPU-minutes on the machine of 86bd105, which a run on an otherwise idle machine has yet to confirm.

Against 86bd105 the check gained the model bench's 600-cycle record (8.2 to 8.8 minutes a corner against 3.1 to 4.0), the coupling bench of Tanseed Dual (24.9 minutes for its six runs), the dual logic bench, the dual logic's flow (2.5 minutes) and the dual logic fault. The coupling bench's planted fault is not run while coupling_cross_term is unmet, and the dual's whole circuit, 129.4 CPU-minutes for its two mismatch samples, runs outside the check. No cycle, sample, corner or row of the specification was cut.

The dual's whole circuit ran its two samples side by side on two cores of its own: tt_sample_1 took 64.1 and tt_sample_2 65.3 minutes, from ``tclsh tools/runtimes.tcl build/signoff/tanseed_dual/spec`` on the clean clone of 7a279be.

Minutes per run
---------------

The table gives the minutes of each run of tanseed.toml in the two-core run of 7a279be, from ``tclsh tools/runtimes.tcl --rst build/signoff/tanseed/spec``: the time from the start of the run to the last write of its log. The four planted faults of tanseed.toml took 454 s more (the model bench at tt again for dac_tap_long, the start-up bench at three corners and the logic bench twice), and block 1's configuration (about 3 minutes), the Tcl tests, the build and the rule script the rest.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Minutes
   * - coupling
     - fast_sample_1
     - 3.5
   * - coupling
     - fast_sample_2
     - 3.7
   * - coupling
     - slow_sample_1
     - 3.9
   * - coupling
     - slow_sample_2
     - 5.4
   * - coupling
     - tt_sample_1
     - 4.2
   * - coupling
     - tt_sample_2
     - 4.2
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
     - 1.9
   * - flow_dual
     - tt
     - 2.5
   * - logic
     - tt
     - 0.1
   * - model
     - fast
     - 8.3
   * - model
     - slow
     - 8.2
   * - model
     - tt
     - 8.8
   * - offset
     - fast_sample_1
     - 0.4
   * - offset
     - fast_sample_2
     - 0.4
   * - offset
     - fast_sample_3
     - 0.3
   * - offset
     - fast_sample_4
     - 0.4
   * - offset
     - fast_sample_5
     - 0.4
   * - offset
     - slow_sample_1
     - 0.4
   * - offset
     - slow_sample_2
     - 0.4
   * - offset
     - slow_sample_3
     - 0.3
   * - offset
     - slow_sample_4
     - 0.3
   * - offset
     - slow_sample_5
     - 0.3
   * - offset
     - tt_sample_1
     - 0.4
   * - offset
     - tt_sample_2
     - 0.4
   * - offset
     - tt_sample_3
     - 0.4
   * - offset
     - tt_sample_4
     - 0.4
   * - offset
     - tt_sample_5
     - 0.4
   * - orbit
     - fast
     - 3.5
   * - orbit
     - fast_sample_1
     - 3.4
   * - orbit
     - fast_sample_2
     - 3.2
   * - orbit
     - fast_sample_3
     - 3.6
   * - orbit
     - fast_sample_4
     - 3.5
   * - orbit
     - fast_sample_5
     - 3.5
   * - orbit
     - slow
     - 3.5
   * - orbit
     - slow_sample_1
     - 4.1
   * - orbit
     - slow_sample_2
     - 4.4
   * - orbit
     - slow_sample_3
     - 3.8
   * - orbit
     - slow_sample_4
     - 3.6
   * - orbit
     - slow_sample_5
     - 3.6
   * - orbit
     - tt
     - 4.5
   * - orbit
     - tt_sample_1
     - 3.8
   * - orbit
     - tt_sample_2
     - 3.8
   * - orbit
     - tt_sample_3
     - 3.6
   * - orbit
     - tt_sample_4
     - 3.7
   * - orbit
     - tt_sample_5
     - 4.0
   * - periphery
     - fast_vdd_3.0_vdig_1.08
     - 2.3
   * - periphery
     - slow_vdd_3.6_vdig_1.08
     - 2.2
   * - rails
     - fast
     - 0.5
   * - rails
     - slow
     - 0.5
   * - rails
     - tt
     - 0.5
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
     - 24.7
   * - top
     - slow
     - 22.8
   * - top
     - tt
     - 24.0
   * - all
     - 62 runs
     - 207.8
