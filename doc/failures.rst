Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from schematic runs at the corner named.

Multivibrator settled on a fixed point at low trim codes
--------------------------------------------------------

The first cut (Mc 2/1 um, Mpw 1/4 um) at tt settled onto a stable fixed point at trim codes 0 to 2 and onto short periodic orbits at codes 3 and 4. The follower's overdrive at the 24 uA that C3 needs was about 0.45 V, so Mc turned on gradually over several hundred millivolts of B. That rounds the map's minimum, and a rounded minimum is superstable. Mc was made 10/0.5 um, which halves the overdrive and sharpens the turn-on, and Mpw was widened to 2.5/4 um, which moves the state down to about 1.1 V where the Md branch expands more per cycle. Codes 4 to 7 then ran chaotic at tt, with periodic fits above 100 mV on 100-cycle hand runs.

Schmitt trigger delay sets the timing swing
-------------------------------------------

The charger pulls C1 to VDDA before the Schmitt trigger and NAND can turn it off, and the slow end of the ramp carries C1 about 0.5 V below the lower threshold before the charge phase starts. C1 therefore swings nearly rail to rail (0.26 to 3.31 V in a hand run at tt) rather than over the hysteresis alone. This is accepted: the swing tracks the supply and the map keeps its form, and the orbit bench measures the result at every corner. No plate leaves the rails, which the rails bench reports.

Top run stopped on a collapsed time step
----------------------------------------

The whole-circuit run stopped with 'timestep too small' between 3 and 23 us at tt and fast, under gear and trap, at reltol 1e-4 and 1e-3, with and without the d_cosim calibrator. Extra gmin, larger bridge delays, heavier comparator nodes, bias clamps, decoupling and KLU moved the stop but did not remove it. ngspice names the first free node of the matrix (iref) whenever Newton fails anywhere, so that name carries no information.

Reltol 1e-4 is needed: at 1e-3 the run stopped at every regenerative event whatever the method or solver. It was not enough. With gear, KLU and reltol 1e-4 the top run still stopped at 11.4 us at tt and 37.9 us at fast. A rerun of the tt deck that saved every node showed the stop at the lower threshold of the multivibrator's Schmitt trigger, with T at 0.62 V, Y starting to rise and SN 37 mV below VSS. The inner nodes SP, SN and Y carried 1 to 2 fF each, and the 0.6/3 um input devices release several femtocoulombs of channel charge onto them at every edge of T (estimated from their gate area), so they were thrown past the rails and then flipped on picosecond time constants. Gate capacitors of about 40 to 80 fF were added on SP, SN and Y. With them the top run finished at tt, slow and fast (27, 26 and 28 minutes in single runs outside signoff run), and the same nodes stay within 0.3 V of the rails.

Clock glitch on the logic's clock pin
-------------------------------------

In the first whole-circuit run at slow, each search step took 9 or 10 clocks instead of 17 and LOG_STROBE never rose. The CLK level shifter's input pair kicked the shared CLK net back through its gate-drain capacitance, and the co-simulated logic counted two clock edges for each real one. CLK and EN now reach their level shifters through their own kit buffers, and the bridge into the logic has a 0.4 to 0.6 VDDD input band.

The fix above did not cure the extra edges. Their cause was the bridge into the logic: between in_low and in_high an adc_bridge outputs the unknown state, and Icarus takes both 0 to x and x to 1 as a rising edge, so every clock edge with a time point inside the band was counted twice. The clock now has a bridge of its own with one threshold at VDDD/2, and the data bridges keep their band. tests/cosim.test clocks the calibrator's cosim shell through both bridge models with 60 ns edges: 17 clocks a step through the clock bridge, 9 through the banded one. With the clock bridge fixed, the 10 ps d_cosim output delay made d_cosim cut the analog step after every output change, and a step rejected there printed 'time reversal' errors from the Icarus shim. The delay is now 1 ns, the calibrator's clock-to-output time.

Schmitt trigger nodes beyond the rails
--------------------------------------

The rails bench at tt, slow and fast found the multivibrator's Schmitt trigger nodes outside the rails: SP up to 0.85 V above VDDA when EN rises and about 0.5 V on every later cycle, Y near 4.0 V, and SN 0.31 V below VSS. The input devices release their channel charge onto these lightly loaded nodes when C1 is recharged (see the top run above). The gate capacitors on SP, SN and Y bring the largest excursion to 246, 208 and 287 mV above VDDA and 176, 159 and 184 mV below VSS at tt, slow and fast, each at the first recharge from 0 V after EN, and the rails rows now hold them to 300 mV.

The first bit after DONE was read before DONE
---------------------------------------------

The top bench's post read the 64 bits after DONE at the rising clock edges after the DONE crossing. With 5 ns between the linearised points, DONE and the clock edge that raised it cross within the same interval, and at slow the clock crossing came out 2 fs later, so the bit read 20 ns before that edge, while DONE was still low, was counted as the first bit. Only edges whose read instant follows DONE are taken now, and tests/steps.test has the case.

Map contracted near its minimum
-------------------------------

With Mpw at 2.5/4 um the orbit bench's records at fast nominal and at two samples each at tt and fast settled near short orbits (0.55 to 4.7 mV against 5 mV). The map's Md branch had a slope of about 1.1, because Mpw ran at about 0.8 V of overdrive where its gm/Id is near 4 per volt, and the rounded turn-on of Mc made the slope fall below 1 over 15 to 26 mV around the switch point, up to a third of the attractor at fast. Records of 14 to 16 us from EN at trim code 4 (tt and fast, each variant one run) showed three things:

- A wider Mpw steepens both branches, since the Md slope is 1 + dV gm/Id and the follower branch's slope is about minus the sawtooth-to-state ratio times (Md slope - 1). At W/L 25 and 6 the zone fell to a few millivolts at tt, but the cycle rate rose to 15 to 25 MHz, which the top run can't afford, and the attractor at fast still narrowed to 50 mV.
- Holding B at its peak during a slow charge phase did not sharpen Mc's turn-on: the follower still settles C3 logarithmically in weak inversion, and the extra mid-level detector cost about 100 time points a cycle.
- Halving the sawtooth current and I_bias together keeps dV = B/ratio but halves the ramp at B's peak, and Mc then tracks B closely. This widened the attractor at low codes and lowered the cycle rate to about 7.5 MHz at tt.

The map's slope at the top of the attractor can't reach 1.3 in this topology. The follower lands at f(a - dV), about (ratio x (s - 1) x dV) above the switch point a, and along the way the pulse shortens, so dV and with it s - 1 fall. For square law the slope at the top is at most about 1.06 with the sawtooth-to-state ratio of 48 at code 4 (s - 1 = 2x / (1 + 2 ratio x^2)^3 with x = dV/(v_c - v_tn) at a, largest at 0.053), and weak inversion gives about the same. The 1.3 aim therefore applies at the switch point, and the bench prints the slope at both ends.

Fix: Mpw 5/4 um, the sawtooth source 10 uA (two 5 uA units), and Md at half of I_bias (the bias diode is two Md units). C1 is recharged by about 40 uA from the sawtooth mirror through Mch instead of a bare switch, and Mpw's source is switched off during the charge phase so that the charger never fights it.

orbit_no_short_period is still unmet after three attempts:

1. Mc 10/0.5 um and Mpw 2.5/4 um (first note above): fast nominal and two samples each at tt and fast at 0.55 to 4.7 mV.
2. The inner node capacitors of the Schmitt trigger (see the top run above), which changed the trigger's edges: five records still under 5 mV (0.55 to 4.7 mV).
3. The change above, on the extracted block: every fast record holds, and two of fifteen samples stay under 5 mV, slow sample 1 (3.961 mV, trim code 0) and tt sample 3 (3.993 mV, trim code 1), with exponents of 0.56 and 0.58. At the lowest codes Md's step and the attractor are smallest, so a chaotic record of 200 cycles can pass within 5 mV of itself.

Trim runs started above the new attractor
-----------------------------------------

After the change above, the first orbit runs at fast chose trim code 1 and recorded a short orbit. The trim runs still started from v_c = 1.15 V, the old attractor, while the new one lies near 0.85 V, and with Md at half of I_bias the descent took about 30 cycles, so the 50 cycles fitted at each code were mostly the descent. The set state is now 0.9 V and six cycles are dropped after it.

Map expanded too little beside its minimum
------------------------------------------

With Md at half of I_bias and twelve C3 units, v_c stepped 15 to 40 mV a cycle, the Md branch's slope beside the switch point was 1.06 to 1.23, and at the lowest codes the attractor was only 38 to 100 mV wide, so the rounded minimum (10 to 15 mV) took up to a third of it. The Md slope is about 1 + dV (gm/Id of Mpw) (share of the cycle that Mpw sets), and the attractor is about the follower branch's slope times dV, so a larger step dV steepens the one and widens the other with no change to Mpw, whose earlier widening raised the cycle rate to 15 to 25 MHz. The step was raised in three ways and each variant was run on the schematic at the trim conditions (3.3 V, 27 C) for about 60 cycles from the trim's set state at every code, with gear and reltol 1e-4:

.. list-table::
   :header-rows: 1

   * - Variant
     - Process
     - Codes with a width exponent over 0.25
     - Codes with a v_c exponent over 0.25
     - Md slope at the switch point
     - Largest zone fraction
     - Attractor, mV
     - Cycle rate, MHz
   * - Md at half of I_bias, C2 10, C3 12
     - tt, ff
     - 8, 8
     - 7, 8
     - 1.06 to 1.23, -0.10 to 1.20
     - 0.21, 0.34
     - 50 to 247, 38 to 239
     - 6.2 to 8.1, 7.3 to 9.4
   * - Md at all of I_bias
     - tt, ff
     - 6, 7
     - 8, 8
     - 1.16 to 1.35, 1.11 to 1.44
     - 0.057, 0.074
     - 188 to 402, 158 to 385
     - 7.5 to 9.1, 8.3 to 10.5
   * - Md at all of I_bias, C3 8
     - tt, ff
     - 6, 6
     - 8, 8
     - 1.21 to 1.73, 1.21 to 1.67
     - 0.033, 0.049
     - 272 to 474, 251 to 456
     - 8.4 to 9.3, 9.4 to 10.8
   * - Md at all of I_bias, C3 8, C2 12
     - tt, ff
     - 7, 5
     - 8, 8
     - 1.34 to 1.95, 1.25 to 1.84
     - 0.045, 0.036
     - 288 to 466, 278 to 461
     - 7.5 to 8.5, 8.6 to 10.1

The last variant also ran at ss, 3.0 V and 0 C for codes 0 to 4: slopes 1.36 to 1.83, zone fractions up to 0.046, attractors of 334 to 450 mV, 7.1 to 7.6 MHz, and B's peak from 0.33 to 2.21 V.

The exponent that the trim reads from 50 pulse widths went negative at up to three codes a process where the v_c exponent of the same record was 0.32 to 0.47. The widths are a monotonic function of v_c, so the map is the same, but over the wider attractor the width grows from 43 to 207 ns (tt, code 4), and the piecewise polynomial fit of the width map leaves a flat top near the longest widths that the fitted orbit settles on. A code with a negative product is never chosen, so this costs the trim choices rather than picking a periodic code.

Fix: Md sinks all of I_bias (the bias diode is one Md unit), C3 has eight units and C2 twelve. The MIM array keeps its 22 units, so the block's area is unchanged, and the C3 unit of the LVS fault moved to column 4, where C3 now begins in the lowest row.

The orbit bench on the extracted block (nominal, gear) chose code 7 at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim codes over 0.25
     - Exponent
     - Periodic fit, mV
     - Md slope at the switch point
     - Zone fraction
     - Attractor, mV
     - Cycle rate, MHz
     - B peak, V
   * - tt
     - 7 (code 4 at 0.026)
     - 0.339
     - 31.1
     - 1.72
     - 0.0056
     - 511
     - 7.27
     - 2.17
   * - slow
     - 7 (code 4 at 0.248)
     - 0.327
     - 22.5
     - 1.78
     - 0.0032
     - 538
     - 6.51
     - 2.33
   * - fast
     - 7 (code 6 at -0.215)
     - 0.440
     - 16.2
     - 1.58
     - 0.0126
     - 475
     - 7.80
     - 2.00

The slope at the top of the attractor stays at 1.06 to 1.08, as the bound above predicts. Trapezoidal integration with KLU at tt codes 0, 4 and 7 and fast codes 0 and 6 (schematic) gave v_c exponents of 0.37 to 0.44 and slopes within 0.2 of the gear runs, while the width exponent of tt code 4 went from 0.47 to -0.21, that of fast code 0 from -0.31 to 0.50 and that of fast code 6 from 0.08 to 0.52. The map does not hinge on the integrator, the width fit does. The start-up bench on the extracted block gives at most 0.51 us. The rails bench, the supply current and mismatch samples were not run on this version.

With the trim's exponent taken over the recorded widths (next entry), the sign-off run of commit e397152 met orbit_no_short_period on all eighteen records (6.2 to 249 mV) and map_lyapunov at every corner (0.42, 0.37 and 0.46). v_c now falls from its start-up overshoot into the attractor within 1.5 us of EN in every nominal record and at tt sample 4 (trim code 0), well inside the calibrator's wait of eight clocks.

Trim read periodic windows from its own fit
-------------------------------------------

The orbit bench was moved from gear to trapezoidal integration with KLU to save CPU time (about a quarter fewer Newton iterations, each about a sixth cheaper, at reltol 1e-4). On the design before the larger step this reshuffled the trim: at fast nominal it chose code 2, beside a window at code 1, and the record at 3.6 V and 85 C gave an exponent of -0.35, where the gear run had chosen code 3 and recorded 0.53. A periodic window at the trim conditions moves when supply and temperature change, so each code is now scored by the smallest product among itself and its neighbours. On that design the rule chose codes 0, 2 and 7 at tt, slow and fast, with exponents of 0.53, 0.46 and 0.56, but four of the fifteen mismatch records still came within 5 mV of a short orbit (0.13 to 3.6 mV), against two with gear. The rule does not mend a map with windows, which the larger step above does.

With the larger step the trim's own exponent became the weak point. Along a long orbit of the map fitted to 50 widths, the fitted orbit settled on a flat spot that the cubic left in the data gap beside the longest widths, and codes whose v_c exponent was 0.32 to 0.47 read as low as -0.22. The trim now takes each code's exponent as the mean of ln|slope| of the fitted map over the recorded widths themselves, which visit that gap only as often as the circuit does. On the extracted trim records of the three nominal corners this gives 0.23 to 0.67 at every code. The orbit bench's lyapunov figure keeps its definition, the mean along a long orbit of the map fitted to v_c.

Guard ring notches
------------------

The first layout with the new multivibrator failed the kit's DRC with four M1.b violations at the corners of the guard ring. The ring is built from ptap1 PCells, whose Metal1 ends short of their diffusion, and where a side piece met a cross piece the two metal ends left a notch narrower than 0.18 um. The block's width had changed with the new devices, which moved the notch under the limit. One Metal1 band now runs the whole length of each side at the PCells' own inset.

Device voltage above 3.63 V at fast
-----------------------------------

The rails bench's device-voltage row failed at fast on every version so far, each time between SP and VSS at the first recharge of C1 after EN, where the input devices of the Schmitt trigger turn off with SP and Y already at VDDA and push their channel charge onto them. At 3.6 V no node may rise more than 30 mV above VDDA. Three attempts, each run on the rails bench at fast:

1. Gate capacitors of 40 to 80 fF on SP, SN and Y (schematic): 3.887 V.
2. The same with the bare charger narrowed from 6 to 2 um, a slower recharge edge (schematic): 3.860 V.
3. A current-limited charger of about 40 uA with Mpw switched off while it charges: 3.771 V on the schematic and 3.784 V on the extracted block, with SN and Y also about 160 mV below VSS at the end of each pulse.

The row stayed in signoff/pending with the extracted figure. With the larger step of v_c the largest voltage moved to SN against VDDA, 3.776 V at fast, as SN falls 176 mV below VSS in the cycles after EN.

A rerun of the rails deck at fast that saved the trigger's nodes showed the cause. SN and Y fall below VSS while T falls, because the NMOS input devices turn off and leave their channel charge on nodes that nothing drives until Y flips. Every node that a device ties to the opposite rail must stay within 30 mV of its own, so the fix had to remove the charge rather than absorb it. Three further changes, each run on the rails bench at fast with extracted block 1:

4. SN held at VSS by an NMOS from G while C1 discharges, and SP held at VDDA by a PMOS from G while it charges: SN stays within 5 mV of VSS, but Y still left the rails by 92 mV above and 72 mV below, and G rose 146 mV above VDDA at the edge of EN_H, which gave 3.748 V between G and VSS.
5. The inner input devices (on Y) shortened from 3 to 0.5 um, so that they put a sixth of the channel charge onto Y, while the outer devices keep the crowbar current low: Y stays within 12 mV of the rails, 3.740 V between G and VSS.
6. G made a plain inverter of Y. The NAND's PMOS on EN_H turned off with the fast edge from the level shifter and lifted G by 140 mV. While EN is low the bias is off, so the charger is dry, and the disable switches hold C1, C2 and C3 as before: 3.622 V, between EN_HB and VSS across the disable switches.

The last figure is the level shifter's own overshoot at the edge of EN, 22 mV above VDDA, which the multivibrator can't remove. The rails bench at tt and slow gives 3.335 V and 3.048 V, and the start-up bench 0.43 to 0.49 us. The holds also widen the hysteresis, which lifted the Md branch's slope beside the switch point from 1.25 to 1.97 to about 1.8 to 2.3 (nominal orbit runs of this version, three trim codes), with no change to the cycle rate.

Transient stopped at the flip of the held trigger
-------------------------------------------------

With 0.5 um holds, four of the six orbit runs at fast (nominal and five mismatch samples) stopped once on a collapsed time step, and fast sample 4 stopped on both the 5 ns and the 2 ns step, so it gave no figure. Every stop named node IREF, and a rerun of sample 4 that saved every node placed it at the moment when Y starts to rise and the trigger regenerates, after a 2 to 5 ns step, with nothing unusual on IREF itself (2 mV peak to peak). The whole-circuit run at tt stopped in the same way at 6.17 us, while slow and fast ran through.

Giving the bench reference its 1 pF of source capacitance in the orbit, rails and model decks, as the top, start-up and offset benches already had, did not cure it. Ten batch runs of 60 to 100 us at fast, five mismatch samples each with and without the 1 pF, stopped three times with 0.5 um holds and never with 2 um holds (about 800 us in all). These runs took the extracted netlist of the 0.5 um layout with only the hold lengths changed, because the weaker holds soften the loop from Y through G back onto SP and SN. The holds of the design are 1 um long (next entry). The 1 pF stays, since a bench source has it.

Short orbits with weak holds
----------------------------

The holds were first lengthened to 2 um and then to 3 um for the collapse above. Both versions ran every orbit and top run through, but each had one record of the eighteen that fell onto a short orbit. With 2 um holds tt sample 4 (trim code 7) held a period-4 orbit (about 1069, 1005, 925 and 805 mV) for eight periods and gave 1.64 mV, with 3 um holds fast sample 3 (code 7) held a period-5 orbit for twelve periods and gave 0.29 mV. Both orbits run down the Md branch to the bottom of the attractor and return from there on the follower branch, where the pulse widths flatten as the follower speeds the discharge, so their multiplier comes near one. Fitted slopes of the recorded map, which scatter about a one-dimensional map, put it near 4 for the first orbit, so the records are not explained by the fitted map alone.

Fix: 1 um holds, with which five more batch runs of 100 us at fast (the same mismatch samples, with the 1 pF) and every orbit run went through with no collapse, and the eighteen records gave 7.1 to 194 mV (orbit bench at tt, slow and fast on commit 6a8c80c). The flat bottom of the follower branch remains the weak part of the map, and the closest record (fast sample 5) keeps only 2.1 mV of margin.

Search ended below code 3 at fast
---------------------------------

With the window moved to B's new median, the top bench's 16-sample search on the extracted block ended at code 9 at tt, 7 at slow and 2 at fast. The orbit records put B's median at 0.60 to 0.66 V at fast, which is code 9 to 11 with the 35.9 mV LSB there, and the 64 bits after DONE held 43 ones at code 2, as B's distribution predicts for that threshold. Near the median one code moves the ones fraction by about 2.3%, while a count of 16 samples has a standard deviation of 12.5%, so the most significant step decides on noise when the threshold is within a few codes of the median. The top bench also starts counting eight clocks after EN, while v_c is still falling from its start-up overshoot for up to about 4 us at the lowest trim codes (Md now sinks half of I_bias), which biases the first step low. Both remain open in signoff/pending (dac-window and startup-descent). The product's 1,024-sample search has a standard deviation of 1.6%, under one code.

The larger step of v_c moved B's median to 0.435 to 0.48 V in the orbit records, so the string now has 3.5 units below tap 0 (code 7.5 at 0.44 V at tt), and the offset bench's threshold follows. The searches then ended at codes 5, 3 and 5. The end code of a 16-sample search stays a random figure: tools/search_spread.tcl, a binomial model of the search alone, puts it inside codes 3 to 12 in at most about 96% of runs at the best centring, because a tie clears the trial bit.

DAC step sized from B's quartiles
---------------------------------

The 40 mV LSB at tt was sized from B's inter-quartile range (0.16 to 0.89 V at tt), an average time density of 0.68 per volt. At the window's codes, in the lower half of that range, B's time density in the extracted orbit records is 0.85 to 0.92 per volt, so one code moved the ones fraction by 3.0 to 3.6% over the 17 records and by 3.53% at tt nominal, over the 3% that dac_step allows at typical.

Fix: R1 has 30 string units instead of 23, and the string has 7 whole units below tap 0 instead of 3.5, so one LSB is |Vgs| / 30 and code 7.5 stays at 14.5/30 of the replica's |Vgs|. R1 and the units below tap 0 must change together, because R1 alone would have put code 7.5 about 100 mV below the median. Operating points of the schematic DAC at code 0, 7, 8 and 15 on commit 29fb8b6, biased by the bias block at trim code 4, give the following:

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB, mV
     - Code 0, V
     - Code 7, V
     - Code 8, V
     - Code 15, V
   * - tt
     - 30.6
     - 0.214
     - 0.429
     - 0.459
     - 0.673
   * - slow
     - 33.0
     - 0.231
     - 0.462
     - 0.495
     - 0.726
   * - fast
     - 27.4
     - 0.192
     - 0.384
     - 0.412
     - 0.604

At every corner the window covers B's median over the corners (0.42 to 0.48 V) with 35 mV of offset on each side, and at 0.92 per volt one tt LSB is worth about 2.8% of the ones fraction. On the same commit the replica loop keeps 71.8 to 74.0 degrees of phase margin and settles within the supply ramp at tt, slow and fast. The model bench on commit 48d3616 (``signoff sim`` at tt) gave dac_step 2.88% on this string, the largest change between codes 3 and 4, against the model's held samples and the transistor DAC levels.

Model settled on a short orbit
------------------------------

With the held Schmitt trigger, the model bench at tt, slow and fast met every row but model_no_short_period, which gave 0.161 mV at tt and 3.27 mV at slow (212.5 mV at fast). The free-running model sat near a period-5 orbit whose multiplier was only about 1.1 over ten cycles. Its follower width, a cubic in the distance below the switch point, had a flat inflection near 0.80 V at tt, where the map's slope fell to -0.28, while the transistor widths of the same record give about -1.15 there. The widths fall steeply just below the switch point and flatten towards the bottom of the attractor, which a cubic in the distance can't follow.

Fix: the follower width is a cubic in the root of the distance below the switch point, which fits the first 100 cycles of the tt, slow and fast records with 1.5, 0.7 and 0.3 ns rms against 1.9, 3.9 and 0.7 ns, and the second 100 with 1.4, 1.2 and 0.7 ns. The root only fits about the right switch point, so the fit keeps its three passes in the distance and then searches the point at which the root's fit continues the Md branch. The model bench at the three corners then gave 139 to 216 mV for model_no_short_period and met every other row (commit 91b4391, before the longer holds).

Top run over its CPU share
--------------------------

The top bench took 17.6 to 19.6 CPU-minutes a corner, about twice its share. A 12 us run of its tt deck on commit 34c201d with every node saved (trapezoidal, KLU, reltol 1e-4, trtol 7) took 162 CPU-seconds for 18,240 accepted and 7,852 rejected time points. Loading the PSP devices took 84% of it, about 1.4 ms a Newton iteration at 5.4 iterations an accepted point. Between 6 and 12 us the run kept about 790 points a 500 ns clock, and each step is put down below to the node that moved most in it:

.. list-table::
   :header-rows: 1

   * - Cause
     - Points a clock
   * - multivibrator, about 3.4 cycles a clock
     - 304
   * - OSC output: level_down, kit buffer and the 50 fF pin load
     - 166
   * - clkgen
     - 154
   * - clock input: bench source, kit buffers and level_up
     - 84
   * - comparator
     - 44
   * - sampler
     - 23
   * - decision to the logic: level_down and kit buffer
     - 14

An edge of a small node takes five to eight steps of 10 to 60 ps, and the clocked edges follow one another down the chain from CLK to BIT_RAW, so few of them share their steps. The OSC output's six inverting stages switch after every edge of OSC_H. A run without them, made only to measure them, had 15% fewer points and took 18% less CPU time. With itl4 = 30 the counts did not change, so every rejected point failed the truncation-error test, none failed Newton.

Each change below was run over the same 12 us and is given against the deck's 98,437 Newton iterations:

- level_down slowed, its lv devices at l = 0.5 um and its VDDD inverter at 1.5 um: 9% more accepted points, since its stages no longer switched within the edge of OSC_H.
- a maximum step of 20 ns instead of 5 ns: 4% more iterations and 8% more rejected points.
- gear: 41% more iterations. xmu = 0.4: 5% more.
- trtol 14, 28 and 40: 17, 36 and 48% fewer. chgtol 4e-14 and 1e-13: 26 and 33% fewer. reltol 2e-4: 16% fewer.
- reltol 1e-3: the step collapsed at 3.0 us.

Looser truncation control moves the multivibrator's edges. Against trtol 7, the twelfth rising edge of OSC_H after EN came 0.56 ns later at trtol 3.5, and 1.8, 6.6 and 4.9 ns earlier at trtol 14, 28 and 40, and 1.6 ns earlier at chgtol 1e-13. Whole runs did not finish with it. chgtol 1e-13 stopped on a collapsed step at 17.0 us at tt, 64.0 us at slow and 10.5 us at fast, trtol 14 at 12.0 us at tt, and chgtol 2e-13 at 11.0 us within the 12 us run. Every stop lay 6.6 to 8.6 ns after a rising clock edge, where KN falls and CLKC starts the StrongARM. At 12.0 us the last accepted point was ordinary (KN at 2.55 V, CLKC still low, the comparator reset), and with itl4 = 50 the runs stopped at the same instants, so Newton failed there at every step size, not for lack of iterations.

Fix: no numerical change is kept, and the top bench stays at trtol 7 and reltol 1e-4. Its transient ends at 72 us instead of 73 us, 0.5 us after the last of the 64 bits and the end of the current window.

On commit cc2889e the top bench gave the figures of the sign-off run at tt, slow and fast, with clean audits and no 'time reversal' line, and it stays over its share, which signoff/pending keeps open. The clkgen's CLKC gate, where every stop lay, and the OSC output are the next candidates.

Consecutive raw bits anti-correlated
------------------------------------

B sampled on a 500 ns clock is anti-correlated from one bit to the next. On the 200-cycle records of extracted block 1, sampled at 100 clock phases and thresholded at B's time median, the model bench on commit 48d3616 measured a lag-1 autocorrelation of -0.103 at tt, -0.189 at slow and -0.051 at fast, with -0.16 to -0.02, -0.23 to -0.13 and -0.09 to -0.02 over four disjoint segments of each record. v_c sweeps down the Md branch for five to six cycles between jumps of the follower, which makes a quasi-periodic carrier of 600 to 950 ns. A sampling edge late in a long cycle reads a one, and the map follows a long cycle with several short ones, so the next bit tends to zero. The design review resampled the same kind of records at other clock periods and found lag-1 between about -0.26 and +0.21 (finding 27), so no clock period cures it. That resampling was not repeated here.

The model carries B's sawtooth within each cycle, so it reproduces the effect rather than hiding it. Its free-running lag-1 over 65,536 bits is -0.048, -0.160 and -0.034 at tt, slow and fast, and replayed on the transistors' own cycles of the second half of each record its bits match the transistor bits in 99.0 to 99.5% of samples, with the two lag-1 figures within 0.014. No design change was made. A second, independent channel combined with the first by exclusive-or would multiply the two channels' lag-1, and it belongs to the work after the specification, so model_lag1_stretch stays a stretch figure that is missed at slow.


Model rate compared on 100 cycles
---------------------------------

With the held Schmitt trigger, model_rate_agreement missed at fast (5.23%) in the sign-off run on 86bd105. The model was fitted on the first 100 cycles of a 200-cycle record and its free run was compared with the last 100. A rerun of that bench at fast on e90f401 reproduced the figure, and its record ran at 6.97 MHz over the last 100 cycles against 7.12 MHz over the first 100 and 7.04 MHz over all 200. The rate of 100 cycles of this map spreads by about 2.7% (one standard deviation) from window to window, and the follower cycle's flat far end makes the map linger near short loops for tens of cycles, so that comparison measured the window more than the model.

Fix: the model bench records 600 cycles, fits on the first 200 and compares on the 400 after them, and prints the spread of the four 100-cycle segments beside the rate and the lag-1. The lag-1 of the compared cycles is held against 64 free-running model records of the same length, read at the same 100 clock phases and threshold. The model bench with these comparisons and the cubic width law of e90f401, run by ``signoff sim`` at tt, slow and fast, gave rate errors of 0.20, 0.32 and 0.54%, with segment spreads of 1.7, 3.2 and 1.2%.

Model's far end flatter than the record
---------------------------------------

On the same runs the model's map was flatter than the recorded pairs over the lowest 20 mV of the follower branch at every corner: -0.42, -0.22 and -1.02 at tt, slow and fast against -0.670, -0.494 and -1.495 from the pairs (standard errors 0.036, 0.039 and 0.033). A flat far end is where the map comes near short loops, so such a model overstates the share of its runs that do (0.6, 8.6 and 3.2% within 5 mV). On the widths of the record, the width law predicts each follower width from v_c alone, and those widths scatter by 1 to 2.4 ns about any smooth law because the trigger's delay and Mc's lag carry state of their own. Four forms were fitted on the first 200 cycles of the three records and judged on the 400 after them, by the project's fit code run on the recorded cycles outside the bench:

.. list-table::
   :header-rows: 1

   * - Width law, follower next state
     - Far-end slope, tt, slow, fast
     - Rate error, %
     - One-step follower error, mV
   * - cubic in the root, linear in w (e90f401)
     - -0.42, -0.22, -1.02
     - 0.19, 0.50, 0.43
     - 8.5, 13.5, 4.8
   * - quartic in the root, linear in w
     - -0.86, -0.70, -1.36
     - 2.09, 0.16, 1.30
     - 7.1, 11.7, 5.3
   * - cubic in the root, quadratic in w
     - -0.53, -0.25, -1.15
     - 1.97, 1.18, 0.33
     - 8.1, 14.2, 4.9
   * - quartic in the root, quadratic in w
     - -1.15, -0.82, -1.67
     - 2.09, 0.07, 1.93
     - not taken

A quartic in the cube root of the distance came closest at tt and slow (-0.76 and -0.60) but found no switch point at fast. A quadratic next state in w fits the follower's landing within 1.4 to 1.6 mV rms given the true width, against 2.4 to 3.8 mV for the linear one, but with a fitted width it steepened the far end past the record.

A model built from the cycle's own laws alone (Mpw's square law over the pulse, the droop with Md, and the state following B's ramp once B passes it) was not taken. The design review's least-squares fit of those laws predicted the second half of each nominal record within 3.7 to 8.2 mV rms with periods within 2.4 to 7.5 ns rms, where the width fit holds its periods within 0.35 to 1.2 ns, and its charge time of 21 to 45 ns against the records' 12 to 14 ns leaves the trigger's delay and Mc's lag out. That fit was read from the review and not rerun here.

Fix: the follower width is a quartic in the root, with a linear landing. Its far end lies closer to the record's at every corner, though still outside the pairs' standard error (5.3, 5.4 and 4.2 errors at tt, slow and fast), and its widths of the compared cycles fit better at every corner. Both switch-point searches now take the first crossing above the lowest state on a grid before the bisection, because the quartic turns back beyond the data, where a bisection over the whole range found no sign change. The model bench with this law, run by ``signoff sim`` at each corner before the sign-off run, gave rate errors of 2.26, 0.31 and 1.12%, lag-1 within 0.45, 1.35 and 0.18 standard deviations of the model's records, and 1.8, 3.4 and 1.2% of its map's runs within 5 mV of a loop, over the 1% of the stretch row at every corner.

Dual co-simulation stalled on a wide port
-----------------------------------------

The dual calibrator's co-simulation image first passed its 36 outputs to ngspice as one vector. ngspice's Icarus shim for d_cosim carries at most 32 bits a port, and with the wider port the run hung at the first time step without an error. The image now returns its outputs in two ports of 18 bits (rtl/calibrator_dual_cosim.sv), and the deck still lists the 36 nodes in one order, BIT first. tests/cosim.test drives the image through both ports.

Coupling cross term too noisy to judge
--------------------------------------

The coupling capacitor is 11.2 um square, about 190 fF, so a fifth of either state node's change reaches the other one. The coupling bench on two mismatch samples a corner (extracted block 1, 150 cycles of channel A after EN, ``signoff sim`` at each corner) gave the larger k ratio as 0.10 and 0.16 at tt, 0.18 and 0.26 at slow and 0.03 and 0.06 at fast, so coupling_cross_term missed at slow by 0.01. The fitted k has a standard error of 0.02 to 0.03 on these records, 0.06 to 0.1 of the ratio. Most of the coupling reaches a channel as a share of the partner's step on the rising branch, where C3 floats, rather than as the diffusive term of the fit, and that share is left in the residual (33 to 40 mV rms). The exponent of 125 coupled cycles is itself uncertain (0.24 to 0.54 for channel B at slow).

Second attempt: one MIM unit of C3's own size, 8 um square (about 100 fF), which halves the share to 0.10 to 0.12. With the exponent taken along an orbit of the fitted map, as the first bench did, the bench stopped at tt sample 2 and fast sample 2, where the fitted own map of 125 cycles had a stable orbit (exponents of -0.056 and -0.078). Slow met the row with 0.07 and 0.11.

Third attempt: the exponent over the channel's recorded states (recorded_exponent, which the orbit bench's trim rule uses for the same reason). Taken on the same one-unit records by the project's fit code outside the bench, channel B at fast sample 2 gave 0.029 and a ratio of 1.07, while every other run of one unit stayed within 0.16.

The capacitor went back to two units, which is nearer the aim of an eighth, and the bench keeps the recorded exponent. The pair is far from synchronisation by the coupling's own physics. A shared capacitor leaves the common mode alone and scales the change of the difference mode by (1 - s) / (1 + s) while C3 floats, so the difference of the two states grows by 1 + (f' - 1) / (1 + s) a cycle against the channel's own slope. The bench prints the diffusive k that gives the same growth over the record (equivalent_k). On the records above it gave 0.05 to 0.17 of 1 - e^-lambda with two units, 0.04 to 0.09 with one, and 0.19 to 0.32 at tt with the four-times capacitor of two units, against the 0.5 at which two channels synchronise. That figure rests on a model that leaves the follower phase out, so it stands beside the row rather than replacing it, and coupling_cross_term stays in signoff/pending. The planted coupling fault waits until the row is met, since a fault must turn a met row into a missed one. Run by hand in a copy at tt, the four-times capacitor of two units gave k ratios of 0.39 to 0.78.

Check over its CPU budget with Tanseed Dual
-------------------------------------------

Tanseed Dual's whole circuit takes about 65 CPU-minutes a mismatch sample (129.4 for the two samples that signoff needs at the least, ``make dual-circuit`` on 7a279be), against the 50 expected for one, so it can't be part of a 190 CPU-minute check. It runs outside the check, and its rows stand in signoff/pending with their figures. The coupling bench, planned at about 2.7 minutes a run, took 3.5 to 5.4, since two asynchronous multivibrators with their shared bias cost about as much a cycle of channel A as two orbit records. Looser tolerances were tried on it at tt in copies of the project: at reltol 1e-3 a run stopped on a collapsed time step and another fitted a non-chaotic map, and at 3e-4 a run fitted an exponent of -0.018, so the bench keeps the project's reltol of 1e-4. The sign-off run on 7a279be then took 220.6 CPU-minutes, with other runs on the machine, and signoff/pending keeps the budget open.

Window channel found no loop at fast
------------------------------------

The model bench moves one channel's map into a periodic window, by scaling one term of the fitted map in 0.5% steps until the noise-free orbit settles on a loop of period 16 or less. The first choice, the follower width's term in the root of the distance below the switch point, found a period-6 loop at 0.68 and 0.74 of the fitted term at tt and slow, but the fast fit holds that term at -14.8 (with 2045 for the term linear in the distance), so scaling it up to half either way found no loop and the bench stopped. Scaled by the same rule on the three fitted models, the Md branch's rate and step, the follower's offset, the square-law width and its threshold found no loop at any corner. The bench now scales the follower width's term linear in the distance, positive at every corner, which found loops at 0.90, 0.87 and 0.92 of the fitted term at tt, slow and fast.

Model bench over its CPU budget on a shared machine
----------------------------------------------------

The two channels add about 65 s to the model bench at every corner (55 to 71 s of Icarus for 65,536 bits of the uncoupled pair and 262,144 of the coupled one, and a few seconds of Tcl for the figures, the state noise deck and the window scan). To make room, the model's noise source draws Box-Muller pairs from Icarus's own seeded generator instead of a 32-bit shift generator in vector operations, its equations are static functions, and the free-run phases are written once a clock. That cut the model's instructions per cycle by 44% (valgrind, one copy over 4,000 clocks) and the one-channel Icarus run at tt from 40 s to 24 to 29 s. Measured with ``/usr/bin/time`` under ``signoff sim`` while other benches shared the machine, the bench took 9.8, 9.3 and 10.1 CPU-minutes at tt, slow and fast, so fast is over the 10 minutes allowed. The bench before the two channels took 11.4 at tt in the same conditions, against the 8.2 to 8.8 measured earlier on a quieter machine, and the 600-cycle record alone took 5.7 to 7.2 minutes in three runs of the same tt deck.

Period-6 orbit caught after 1,040 decisions
-------------------------------------------

The first autocorrelation counts kept a history of 16 decisions across windows and filled it before their first window, so that every window held 1,024 pairs at every lag. A period-6 orbit present from DONE was then caught at decision 1,040, 16 past the first 1,024-bit window. The counts now take only the 1,024 - L pairs at lag L whose two decisions lie in the same window, and one position count frames every window of every test (rtl/health_window.sv). tools/health_limits.tcl sizes each lag's band for its own number of pairs, and the logic bench catches the orbit at decision 1,024. A copy that counted pairs across the window boundary failed 27 of the bench's band-edge checks.

Dual flow three times slower with the health test
-------------------------------------------------

With the health test the dual logic grew from 658 cells to about 4,300, most of them the 32 lag counters, and the flow took 13.3 CPU-minutes against 2.5 at the core utilisation of the calibrator alone. Detailed routing took 553 s of it, with 933 violations left after its first pass. Raising the utilisation made it slower (14.2 minutes at 55%), while spreading the cells cut it (10.5 at 40%, 7.9 at 25%, 7.3 at 20%), because the router's time follows congestion rather than die size. flow/config_dual.mk now sets 20% utilisation with a placement density of 0.3 and ABC's area script, and the logic shares one window position count, one alarm flop for the sixteen lags and 10-bit lag counts. The flow then took 7.5 CPU-minutes with no violation and positive slack at both corners.

Model has no stable period-6 window
-----------------------------------

The health test's logic bench needs a recorded period-6 orbit. Scans of the model's map at tt over one parameter at a time (Md's rate from 0.0006 to 0.0011 in 400 steps, and the follower's gain and offset, the square-law width scale, the charge time and Md's step) found no stable orbit of period 6, only a fixed point at follower gains below the fitted range. tests/cases/make_period6_orbit.tcl therefore records the least unstable of the nine period-6 orbits of the default map (an error grows 3.85 times a turn), and the bench gives its six states to a model copy in turn with the state noise off.

Device voltages across the IP
-----------------------------

The rails bench first read block 1 alone, from one rising edge of EN, and no bench read the other blocks' device voltages. It now runs the whole IP as the top level wires it (trim code 7, CLK through 500 ohm with 1 ns edges, every level shifter behind its kit buffer, the calibrator co-simulated) and raises, drops and raises EN twice. At 3.6 V no node may move more than 30 mV past the rail that a device ties to its other terminal. On commit f344f4b, before the mends below, it read 4.2133, 3.7379 and 4.6803 V at tt, slow and fast in the clock generator, 3.9884 V in level_up, 3.6957 V in the sampler, 3.643 V in the bias, 3.9276 V in the comparator and 3.6495 V in level_down at fast, and block 1's node MD 408.51, 453.04 and 359.27 mV below VSS.

Clock generator. P1F, P2F and the PHI2 to CLKC delay nodes were driven by weak inverters 2 to 3 um long and were the gates of the inner PMOS of the PHI2 and PHI1E NORs. When PHI2 fell, xqp2's channel and stack node fell with it and dragged P1F to -1.08 V at fast, and P2F and D2A were kicked the same way through the gates they drive. Each slow node now drives only the gate of an inverter, its slow device is short and narrow into a gate capacitor, P1F and P2F have strong drivers, the input that rises while the other is high sits inner in each stack, and gate capacitors with small drivers slow the edges that lifted CKB, EP, QP and CLKC. Swapping xqp1 and xqp2 alone had left P1F at -0.38 V and P2F 0.65 V above VDDA. The same deck (the top level's drive and loads, 20 ps step) then showed a second fault at the falling edge: CLKC fell about 0.5 ns after PHI2, so the comparator's reset kicked the held sample while the bottom plates floated between PHI2 and PHI1E, and VS rose 0.64 V above VDDA at slow with B at 2.35 V. CKB is now nor(CLKH, CLKC) and CLKC is and(CLKH, D2D), so CLKC falls first and PHI2 waits for it (VS 0.11 V above VDDA at slow, 15 mV at fast). The block's largest device voltage in that deck is 3.329, 3.028 and 3.626 V at tt, slow and fast, and 3.630 V at ss, 3.6 V and 85 C. It draws about twice its former current, 6 uA at 3.3 V. On the rails bench KS still dipped 30.5 mV below VSS once, where EN's rise at 5.5 us met a rising CLK edge and CLKH fell with D2D low (3.6305 V across xkn1 at fast). A gate capacitor of 2/2 um on KS now holds it against xkn2's gate charge, and the block reads 3.6261 V at fast and 3.6295 V at ss, 3.6 V and 85 C, where one of 1/1 um had left KS 38 mV below VSS (3.6375 V).

Level shifters. With 4 um pull-downs and 0.5/1 um cross-coupled loads, the node just released takes the pull-down's gate charge and the other node's 3.6 V swing while nothing holds it, and X and Y fall 0.37 V below VSS at fast. Four attempts, each in a deck of the shifters with the clock generator and bias as loads at fast. Keepers gated by the opposite node raced that node's own swing and stopped at 3.661 V. A slower INB with keepers left INB itself below VSS (3.684 V). A second inverter on the pull-down switched too late (3.78 to 3.90 V). Narrow 0.7 um pull-downs with a 4 um holder on each node, gated by a copy of the input that rises fast and falls slowly, gave 3.6278 V, and 3.6343 V on the rails bench. That last change was left out with block 1's below: with both, the EN shifter's new edge and block 1's new layout moved the chaotic records, and the model bench stopped at tt, where channel B of the coupled model pair left the fitted range (v_c 0.718 V against its lowest 0.760 V), and at slow, where the window scan found no loop within half the follower term. Twelve model rows, three of them locked, then had no value at those corners. The orbit rows all held (the lowest record 8.3 mV), and the coupling bench stopped at fast sample 1 on a negative fitted exponent of channel B, whose 135 states hold no loop within 101.68 mV.

Bias. At EN's rise the EN shifter's X falls within 0.2 ns, and its output inverter's gate-drain charge takes EN_H 45 mV below VSS for about 70 ps, 3.643 V across the gates of the clamps xpoff and xpboff at fast. Three attempts, each on the rails bench at fast and the model bench at tt, slow and fast. With 60 squares of rppd into the clamp gates, the gates followed the dip only to 18 mV, and the bias read 3.6355 V, now between IBS and PB: xnbioff's channel charge leaves IBS 23 mV below VSS as EN_HB falls, and VBN's ramp lifts the floating PB 13 mV above VDDA through xnb's gate. The same filter with a 6/6 um MIM on the clamp gates, a like filter with a 5/5 um MIM on the EN_HB clamps and an 8/8 um MIM from PB to VDDA gave 3.6211 V, and 3.6237 V without the PB capacitor. Each moved block 1's chaotic records, since the record decks start the bias with EN. With the first the model bench held at all three corners; with the other two it stopped at fast, where a channel of the coupled model pair left its fitted range (v_c 0.6758 and 0.6750 V, 0.01 and 0.14 mV below its lowest), and its sixteen rows had no value there. None was kept: the first leaves the row unmet, and the other two stop the model bench.

Sampler. While PHI1E holds the bottom plates, B's reset edge reaches them through the follower, the closed input switch and Cs, and the 2 um switch held BPB only to 70 to 100 mV below VSS (3.69 V across xbeb at fast). The PHI1E switches were made 10 um and the PHI2 switches 4 um on both paths, which adds about 5 mV of common pedestal (kickback bench at tt) and left the offset at code 8 unchanged at tt. Under PHI2 the StrongARM's input devices then pull VS down about 0.15 V as CLKC rises, more for a higher sample, and the plate follows through the PHI2 switch. The rails bench read 3.6214 V at fast on b61e7f2, but 3.6295 and 3.6337 V with the bias attempts above, whose records put a sample at VS 2.31 V (BPB 37 mV below VSS). A deck of the clock generator, sampler and comparator at fast with B held at 2.0 V, the top of its range (VS 2.9 V), read 3.639 V across the PHI2 switch at 4 um, 3.619 V at 8 um and 3.614 V at 10 um, which the PHI2 switches now are; the wider switch leaves BPB 0.14 V below VSS when PHI2 opens, and no other device there sees more than 3.603 V. The rails bench (signoff sim on the change) reads 3.6178 V in the sampler at fast, at PHI1E's rise, the comparator's offset stays within -4.5 to 4.5 mV at all corners, and the comparator's own figure moved from 3.7793 to 3.7858 V, now across an input device between XP and the tail node T. The larger load delays PHI2 from 4.17 to 4.29 ns and CLKC from 9.54 to 9.77 ns after CLK (periphery bench at tt, 3.3 V).

Block 1 at EN's fall. The bias lines collapse within about 1 ns, Md and its cascode turn off, and their gate charge leaves MD floating 0.34 to 0.46 V below VSS, while the disable switch pulls T down at 1.5 V/ns and couples Y 0.1 V below VSS (3.709 V between Y and VDDA at fast). Five attempts on the rails bench with EN dropped at seven phases of the oscillation. A switch from MD to VSS at the end of the transistor row ran EN_HB's track along MD and kicked it 0.31 V below VSS at each enable. Beside Md the same switch put 3.633 V across itself at the fall. Tying MD to C instead left PW floating when C fell ahead of T (0.39 V below VSS at slow). A hold from PW to C stretched the tracks of EN_HB or PW and lifted C to 3.634 V at the enable. The switches on T and C made 0.3/3 um, so that both fall over tens of nanoseconds as in a normal discharge, with MD tied to C beside Md, kept every node within the rails at fourteen falls a corner (3.624 V at fast). It grew the block to 11,587 um2 and was left out with the level shifters' change above, since together they stopped the model bench.

Comparator. The SR latch was two NOR gates with series PMOS. After a decision the middle node BS floated and Q's rising edge kicked it 0.33 V above VDDA (3.93 V across xbp2 at fast). The latch is now a pair of cross-coupled inverters set and reset by NMOS pull-downs, with no stacked node, which adds 0.2 ns to the decision at tt. The StrongARM's own nodes remain: the reset PMOS put their channel charge on XP, XM, OP and OM at each edge of CLKC, 0.12 to 0.18 V past VDDA (3.78 V in a periphery deck at fast, 3.7807 V on the rails bench). Gate capacitors of 2/1 um on XP and XM gave 3.72 V, and with the reset PMOS narrowed to 0.3 um 3.70 V, in the same deck, and neither was kept, since both slow the decision and neither meets the rating.

Level_down. Its input inverter's node INA rose 62 mV above VDDA when DEC switched at fast (3.6615 V across xia and the gates of xdn and xdp): the comparator's 1/2 um output inverter drove DEC's 10 fF in 0.12 to 0.28 ns, and that edge reached INA through the input devices' gate-drain capacitance. The OSC_H shifter, the same cell, takes the slower edges of block 1 and stays within 27 mV. The mend is in the comparator, so that level_down, which block 1 drives, keeps its load on OSC_H. Output devices 2 um long slowed DEC to 1.0 to 1.5 ns, but their gate-drain capacitance kicked DEC 0.52 V and the dummy's QD 1.42 V below VSS (a deck of the comparator into level_down at fast). Narrow 0.3/0.6 um drivers into gate capacitors of 3/3 um on DEC and 3/4 um on QD give edges of 1.2 to 1.3 ns with INA 21 mV above VDDA. Their smaller gates left Q and QB 0.24 V below VSS when the latch flips, against 0.17 V before, so gate capacitors of 1.5/1.5 um now hold both (0.13 V). The rails bench reads 3.6267 V in level_down at fast, at the OSC_H shifter, but 3.6349 V at ss, 3.6 V and 85 C, where OSC_H's own edge lifts that shifter's INA 35 mV above VDDA; a mend there changes block 1's load and so its chaotic records, like the level shifters' mend above.

On commit d062872, with the clock generator, sampler and comparator mended and the level shifters and block 1 as they were, the rails bench reads 3.3341, 3.043 and 3.6305 V in the clock generator at tt, slow and fast. The fast figure comes once, between KN and KS across xkn1 where EN's rise at 5.5 us meets a rising CLK edge, and every other edge gives 3.6268 V. At fast the sampler reads 3.6215 V, the DAC 3.6244 V, level_up 3.9886 V, the bias 3.643 V (EN_H below VSS), the comparator 3.7807 V and level_down 3.6615 V, and block 1 3.7108 V, with MD 433.05, 484.86 and 358.07 mV below VSS at tt, slow and fast. In the sign-off run on b61e7f2, with KS's capacitor and the comparator's slower DEC, the clock generator reads 3.3285, 3.0268 and 3.6261 V at tt, slow and fast and level_down 3.6267 V at fast, the comparator 3.7793 V, level_up 3.9889 V, the bias 3.643 V and block 1 3.712 V, with MD 434.03, 485.44 and 358.76 mV below VSS.

Offset deck without a value at fast sample 3
--------------------------------------------

In the sign-off run on d062872 the offset deck stopped at fast sample 3: the operating point before a transient of the search failed after gmin and source stepping, with 'timestep too small' at vdda#branch, so comparator_offset had no value there. It came with the comparator's latch of two cross-coupled inverters, which is bistable, and nothing in the deck chose its state. A nodeset on Q and QB alone converged with the former output buffer but not with the narrow one; ITL1 and ITL6 of 1,000 made the first operating point fail as well. The deck now starts the comparator in reset with DEC low: OP, OM, XP and XM at VDDA, SET, RST and Q low, QB and QD high. Fast sample 3 still reaches each operating point by source stepping after gmin stepping fails, and gives -3.5 mV; every other sample converges at once.
