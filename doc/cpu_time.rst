CPU time
========

The budget is 190 CPU-minutes for the whole check on a two-core machine, so that CI ends within its 120 minutes. The last two-core measurement is of commit 7a279be, before the model's second channel and the health test, whose run on six cores is described below the table. .ci/run was run once on a clean clone of commit 7a279be with an empty HOME under ``taskset -c 0,1``, so signoff ran two simulations at a time, and ``/usr/bin/time`` around it measured the user and system time of the whole run. It ended with '217 passed, 0 failed'. Tanseed Dual's whole circuit ran on two other cores of the same machine for the first 90 minutes of it (``make dual-circuit``), and a top bench at tt on a fifth core for its last 20.

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - CPU-minutes
     - Wall time, minutes
   * - db774a4, the sampler's PHI2 switches widened, six runs at a time on six cores, make dual-circuit on the other two
     - 6
     - 389.0
     - 86.6
   * - db774a4, make dual-circuit, outside the check, on two cores of its own beside the check of db774a4
     - 2
     - 193.0
     - 103.2
   * - b61e7f2, the clock generator and comparator mended, eight runs at a time beside make dual-circuit and make crossings
     - 8
     - 376.0
     - 82.5
   * - d062872, with the rails bench on the whole IP, eight runs at a time
     - 8
     - 399.6
     - 70.5
   * - 02be4a6, the same benches with the health fault's patch mended, eight runs at a time beside make dual-circuit for its first 35 minutes
     - 8
     - 271.4
     - 53.0
   * - b340f60, with the model's two channels and the health test, six runs at a time
     - 6
     - 326.7
     - 70.6
   * - 7a279be, with Tanseed Dual's benches, two runs at a time
     - 2
     - 220.6
     - 115.5
   * - 1645516, the same benches after a clean-up of their code, eight runs at a time
     - 8
     - 243.0
     - 45.6
   * - b340f60, make dual-circuit, outside the check, beside the check of b340f60
     - 2
     - 158.0
     - 109.2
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

Commit b340f60 added the model's second channel with its health run (about 65 s of Icarus a model run, four model runs with the dac_tap_long fault), the health bench in the logic bench (about 1.5 minutes, run again by three logic faults), the health test in the dual flow (7.9 minutes against 2.5) and the health fault. Its .ci/run on a clean clone ran under ``taskset -c 0-5`` with signoff's six jobs, while ``make dual-circuit`` and ``make health-long`` kept the machine's other two cores busy, and took 326.7 CPU-minutes in 70.6 minutes of wall time. Every run took longer than on a quieter machine (the top bench 33.9 to 34.9 minutes a corner against 24.0 in the two-core run of 7a279be and 15.3 on 86bd105, the model bench 12.2 to 14.1 against 8.2 to 8.8 and 9.3 to 10.1 when measured alone), so the figure overstates the check on an idle two-core machine, which has yet to be measured. signoff/pending keeps the budget open.

Commit d062872 ran the rails bench on the whole IP with the calibrator co-simulated and EN dropped twice, which takes 6.8 to 7.7 minutes a corner against 0.7 for block 1 alone, and added 17 devices to the clock generator. Its run of .ci/run on a clean clone on eight cores ended with '244 passed, 1 failed' (comparator_offset had no value at fast sample 3) in 399.6 CPU-minutes and 70.5 minutes of wall time, with two model benches beside it for its first ten minutes. No two-core run of it was made.

Commit b61e7f2 added gate capacitors to the clock generator and the comparator and nodesets to the offset deck. Its run of .ci/run on a clean clone on eight cores ended with '245 passed, 0 failed' in 376.0 CPU-minutes and 82.5 minutes of wall time, while ``make dual-circuit`` (two runs) and ``make crossings`` (one run) shared the machine for the whole of it, eleven simulations on eight cores at the busiest. Every run took longer than in the run of d062872, the top bench 49.9 to 52.3 minutes a corner against 37.9 to 40.3, which leaves it 8 minutes inside the 60 that its bench allows. No two-core run of it was made.

Commit db774a4 widened the sampler's PHI2 switches. Its run of .ci/run on a clean clone ran under ``taskset -c 0-5``, so signoff ran six simulations at a time, while ``make dual-circuit`` ran its two samples on the other two cores, with a rails bench and a periphery bench beside them for the first 30 minutes. It ended with '245 passed, 0 failed' in 389.0 CPU-minutes and 86.6 minutes of wall time. The dual's whole circuit took 193.0 CPU-minutes, its samples 103.0 and 100.2 minutes against 64.1 and 65.3 on 7a279be, from ``tclsh tools/runtimes.tcl build/signoff/tanseed_dual/spec``. The top bench took 37.4 to 39.9 minutes a corner. The top bench at tt, run by ``signoff sim`` on clean clones of af956b9 (the circuits of b61e7f2) and of d062872, whose comparator had neither the gate capacitors nor the narrow drivers, side by side on one core each while other runs shared the machine, took 45.0 and 43.3 minutes. No two-core run was made.

Minutes per run
---------------

The table gives the minutes of each run of tanseed.toml in the six-core run of db774a4, from ``tclsh tools/runtimes.tcl --rst build/signoff/tanseed/spec``: the time from the start of the run to the last write of its log, with six runs at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Minutes
   * - coupling
     - fast_sample_1
     - 6.1
   * - coupling
     - fast_sample_2
     - 6.9
   * - coupling
     - slow_sample_1
     - 6.2
   * - coupling
     - slow_sample_2
     - 9.2
   * - coupling
     - tt_sample_1
     - 6.3
   * - coupling
     - tt_sample_2
     - 5.9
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
     - 0.2
   * - dac_start
     - slow
     - 0.3
   * - dac_start
     - tt
     - 0.2
   * - flow
     - tt
     - 2.9
   * - flow_dual
     - tt
     - 11.6
   * - logic
     - tt
     - 1.4
   * - model
     - fast
     - 13.7
   * - model
     - slow
     - 13.4
   * - model
     - tt
     - 14.5
   * - offset
     - fast_sample_1
     - 1.0
   * - offset
     - fast_sample_2
     - 1.1
   * - offset
     - fast_sample_3
     - 0.9
   * - offset
     - fast_sample_4
     - 0.8
   * - offset
     - fast_sample_5
     - 0.8
   * - offset
     - slow_sample_1
     - 0.7
   * - offset
     - slow_sample_2
     - 0.9
   * - offset
     - slow_sample_3
     - 0.8
   * - offset
     - slow_sample_4
     - 0.9
   * - offset
     - slow_sample_5
     - 0.8
   * - offset
     - tt_sample_1
     - 1.2
   * - offset
     - tt_sample_2
     - 0.9
   * - offset
     - tt_sample_3
     - 0.8
   * - offset
     - tt_sample_4
     - 0.7
   * - offset
     - tt_sample_5
     - 0.8
   * - orbit
     - fast
     - 4.3
   * - orbit
     - fast_sample_1
     - 6.2
   * - orbit
     - fast_sample_2
     - 6.2
   * - orbit
     - fast_sample_3
     - 4.5
   * - orbit
     - fast_sample_4
     - 4.5
   * - orbit
     - fast_sample_5
     - 4.5
   * - orbit
     - slow
     - 4.4
   * - orbit
     - slow_sample_1
     - 6.1
   * - orbit
     - slow_sample_2
     - 6.4
   * - orbit
     - slow_sample_3
     - 5.9
   * - orbit
     - slow_sample_4
     - 6.2
   * - orbit
     - slow_sample_5
     - 6.0
   * - orbit
     - tt
     - 5.9
   * - orbit
     - tt_sample_1
     - 5.9
   * - orbit
     - tt_sample_2
     - 5.8
   * - orbit
     - tt_sample_3
     - 6.0
   * - orbit
     - tt_sample_4
     - 5.8
   * - orbit
     - tt_sample_5
     - 5.7
   * - periphery
     - fast_vdd_3.0_vdig_1.08
     - 5.0
   * - periphery
     - slow_vdd_3.6_vdig_1.08
     - 5.7
   * - rails
     - fast
     - 7.4
   * - rails
     - slow
     - 7.0
   * - rails
     - tt
     - 7.2
   * - startup
     - fast
     - 0.9
   * - startup
     - slow
     - 0.9
   * - startup
     - tt
     - 0.9
   * - top
     - fast
     - 39.9
   * - top
     - slow
     - 37.4
   * - top
     - tt
     - 39.1
   * - all
     - 62 runs
     - 363.7
