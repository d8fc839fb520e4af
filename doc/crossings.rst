Crossings
=========

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, by ``make crossings`` (tools/crossings.tcl) on a clean clone of commit b61e7f2, beside that commit's sign-off run. Commit db774a4 then widened the sampler's PHI2 switches from 4 to 10 um, and the crossings have not been run on it. Block 1 is its extracted netlist, the other blocks are schematics. Process, temperature and supplies go through ``signoff sim``. For the passives at the opposite extreme to the transistors, the deck that signoff wrote at the slow or fast corner is run again with the resistor and capacitor libraries swapped (res and cap bcs with ss at 3.0 V and 0 C, wcs with ff at 3.6 V and 85 C). The rails bench on the whole IP prints no figure of its own, since its post script reads the waveforms, so it has none at the swapped passives. The periphery bench runs at VDDA 3.0 V and, where its rows ask, at 3.6 V as well (in brackets). The DAC loop has no VDDD, so it runs at VDDA 3.0 V alone where the crossing also sets VDDD.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure (limit)
     - ss, 85 C, 3.0 V, 1.08 V
     - ff, 0 C, 3.0 V, 1.08 V
     - ff, 85 C, 3.0 V, 1.08 V
     - ss, 0 C, passives bcs
     - ff, 85 C, passives wcs
   * - startup
     - start_us (2)
     - 0.492
     - 0.382
     - 0.385
     - 0.435
     - 0.432
   * - rails
     - block 1 over VDDA, mV
     - 36.5
     - 33.3
     - 23.0
     - no figure
     - no figure
   * - rails
     - block 1 under VSS, mV (300)
     - 437.8
     - 418.2
     - 354.3
     - no figure
     - no figure
   * - rails
     - block 1 device voltage, V (3.63)
     - 3.0936
     - 3.0922
     - 3.0230
     - no figure
     - no figure
   * - rails
     - bias device voltage, V (3.63)
     - 3.0246
     - 3.0296
     - 3.0299
     - no figure
     - no figure
   * - rails
     - clock generator device voltage, V (3.63)
     - 3.0260
     - 3.0263
     - 3.0245
     - no figure
     - no figure
   * - rails
     - sampler device voltage, V (3.63)
     - 3.0294
     - 3.0365
     - 3.0351
     - no figure
     - no figure
   * - rails
     - comparator device voltage, V (3.63)
     - 3.1513
     - 3.1758
     - 3.1609
     - no figure
     - no figure
   * - rails
     - DAC device voltage, V (3.63)
     - 3.0208
     - 3.0003
     - 3.0003
     - no figure
     - no figure
   * - rails
     - level_up device voltage, V (3.63)
     - 3.2742
     - 3.3159
     - 3.3162
     - no figure
     - no figure
   * - rails
     - level_down device voltage, V (3.63)
     - 3.0365
     - 3.0333
     - 3.0268
     - no figure
     - no figure
   * - kickback
     - differential kickback, mV
     - 11.8
     - 15.1
     - 14.7
     - 12.3
     - 11.9
   * - periphery
     - level_up fall, ns (3)
     - 2.06 (1.97 at 3.6 V)
     - 1.19
     - 1.48
     - 1.67 (1.63 at 3.6 V)
     - 1.53 (1.39 at 3.6 V)
   * - periphery
     - DAC LSB, mV
     - 31.4 (31.6 at 3.6 V)
     - 29.4
     - 27.6
     - 33.2 (33.4 at 3.6 V)
     - 27.6 (27.8 at 3.6 V)
   * - periphery
     - DAC settling, ns
     - 406 (406 at 3.6 V)
     - 282
     - 289
     - 293 (288 at 3.6 V)
     - 405 (418 at 3.6 V)
   * - periphery
     - comparator decision, ns
     - 3.27 (2.92 at 3.6 V)
     - 2.11
     - 2.72
     - 2.50 (2.23 at 3.6 V)
     - 2.82 (2.58 at 3.6 V)
   * - dac_start
     - start_us (5)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - dac_loop
     - phase margin, deg (45)
     - 74.0
     - 71.9
     - 72.1
     - 73.4
     - 72.3

Every block works at every crossing that was run. Block 1's node MD floats 354 to 438 mV below VSS after EN's fall at the three crossings of process, temperature and supplies, as at the corners (rails_under_vss, open in signoff/pending), and every device voltage there is within 3.63 V, since VDDA is 3.0 V. The DAC settles within 282 to 418 ns of a code change, inside the one sample that the calibrator drops after each change. The offset deck is not among the crossings' benches; its nominal offset was -0.5 mV at the three crossings of process, temperature and supplies on commit 2d6cfaa, before the comparator's latch and output buffer were changed, and it was not run again there.
