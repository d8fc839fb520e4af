Tanseed datasheet
=================

Tanseed delivers one calibrated raw random bit per 500 ns clock from a CMOS chaos multivibrator on IHP SG13G2. The multivibrator runs freely at about 7.2 MHz at typical (orbit bench, extracted block 1, nominal tt run of the sign-off run named in the README). The state v_c held on C3 sets the discharge current of the timing capacitor C1 through Mpw, so it sets the width of the next pulse. The sawtooth on C2 peaks in proportion to that width. While v_c is above the switch point a, the follower Mc stays off and the sink Md lowers v_c by a step that grows as the pulse widens, which is the expanding branch of the map. Below a, the longer pulse lets B turn Mc on, and C3 is recharged from the sawtooth, which is the steep falling branch.

Operation
---------

EN starts the bias and releases C1, C2 and C3. The calibrator waits eight clocks after EN and two after the release of RST_N, then runs a four-step binary search of the DAC code, most significant bit first. Each step drops the first sample after the code change and counts ones over 16 or 1,024 samples, as LONG selects. More than half ones keeps the bit. DONE rises after at most 8 + 4(N + 1) clocks, which is 38 us for N = 16 and 2.05 ms for N = 1,024, and BIT then carries one raw bit per clock. EN must rise no later than the release of RST_N. Released together, which is the latest order allowed and the one the top bench uses, they give DONE 38 us after reset, and an EN raised at least 4 us ahead of the release shortens this to 35 us. EN low holds the calibrator in reset and drops DONE at once, and every rise of EN repeats the wait and the whole search. RANGE flags a search that ended at code 0 or 15.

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
2. For each of the eight codes, record the widths of about 50 consecutive high pulses on OSC and their mean rate.
3. Fit the return map of the widths (width n against width n + 1) with two branches, and take the exponent as the mean of ln|slope| of the fitted map over the recorded widths.
4. Score each code by the smallest product of exponent and mean cycle rate among the code and its neighbours, keep the code with the best score (its own product breaks a tie), and apply a reset after setting it, since a TRIM change needs a new calibration. A code beside a periodic window is passed over, since the windows move when supply and temperature leave the trim conditions.

The orbit bench applies exactly this rule at the corner's process, from a set state inside the attractor with six cycles dropped and 50 fitted at each code, and then records 200 cycles at the corner's own supply and temperature, from EN with its first 3 us dropped.

Results
-------

The table of results, with the run that made each figure, is in the README.
