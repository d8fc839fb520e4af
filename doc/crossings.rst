Crossings
=========

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, by ``make crossings`` (tools/crossings.tcl) on commit 6322125. Block 1 is its extracted netlist, the other blocks are schematics. Process, temperature and supplies go through ``signoff sim``. For the passives at the opposite extreme to the transistors, the deck that signoff wrote at the slow or fast corner is run again with the resistor and capacitor libraries swapped (res and cap bcs with ss at 3.0 V and 0 C, wcs with ff at 3.6 V and 85 C), so the rails post, which measures the device voltage, does not run there. The DAC loop has no VDDD, so it runs at VDDA 3.0 V alone where the crossing also sets VDDD.

Block 1 with the held Schmitt trigger (1 um holds, commit 6a8c80c) was run again through its start-up and rails benches by ``signoff sim`` at the three crossings of process, temperature and supplies. The passive swaps and the other blocks' benches were not run again, since their circuits did not change.

The crossings were not run again after commit d062872, which changed the clock generator, the sampler's plate switches and the comparator's SR latch for their device voltages. The figures below are those of the earlier circuits.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure (limit)
     - ss, 85 C, 3.0 V, 1.08 V
     - ff, 0 C, 3.0 V, 1.08 V
     - ff, 85 C, 3.0 V, 1.08 V
   * - startup
     - start_us (2)
     - 0.492
     - 0.382
     - 0.385
   * - rails
     - over VDDA, under VSS, mV (300)
     - 39, 64
     - 31, 62
     - 24, 58
   * - rails
     - device voltage, V (3.63)
     - 3.039
     - 3.031
     - 3.024

The table below is of the trigger before its inner nodes were held.

The DAC rows (the periphery bench's DAC LSB, dac_start, dac_loop and offset) were run again on commit 2d6cfaa, whose string has 30 units in R1 and 7 below tap 0, by ``signoff sim`` with the script's options at the three crossings of process, temperature and supplies. The offset bench ran its nominal case only (``--samples 0``). The passive swaps were not run for these rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure (limit)
     - ss, 85 C, 3.0 V, 1.08 V
     - ff, 0 C, 3.0 V, 1.08 V
     - ff, 85 C, 3.0 V, 1.08 V
     - ss, passives bcs
     - ff, passives wcs
   * - startup
     - start_us (2)
     - 0.519
     - 0.399
     - 0.409
     - 0.455
     - 0.452
   * - rails
     - over VDDA, under VSS, mV (300)
     - 150, 161
     - 147, 168
     - 155, 164
     - 144, 173
     - 171, 157
   * - rails
     - device voltage, V (3.63)
     - 3.161
     - 3.168
     - 3.165
     - not run
     - not run
   * - kickback
     - differential kickback, mV
     - 15.4
     - 18.8
     - 18.0
     - 15.6
     - 14.3
   * - periphery
     - level_up fall, ns (3)
     - 1.88 (1.80 at 3.6 V)
     - 1.06
     - 1.31
     - 1.52 (1.49 at 3.6 V)
     - 1.37 (1.24 at 3.6 V)
   * - periphery
     - DAC LSB, mV
     - 31.4 (31.6 at 3.6 V)
     - 29.4
     - 27.6
     - not run
     - not run
   * - dac_start
     - start_us (5)
     - 0
     - 0
     - 0
     - not run
     - not run
   * - dac_loop
     - phase margin, deg (45)
     - 74.0
     - 71.9
     - 72.1
     - not run
     - not run
   * - offset
     - input offset, nominal, mV (-35 to 35)
     - -0.5
     - -0.5
     - -0.5
     - not run
     - not run

Every block works at every crossing that was run and meets the rows that its bench carries. The DAC settles within 282 to 405 ns of a code change at the three crossings that were run on commit 2d6cfaa, inside the one sample that the calibrator drops after each change. The device voltage at the swapped passives is not measured, and at the fast corner itself it is unmet (signoff/pending).
