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

The whole-circuit run stopped with 'timestep too small' between 3 and 23 us at tt and fast, under gear and trap, at reltol 1e-4 and 1e-3, with and without the d_cosim calibrator, and with ngspice naming node iref or no node at all. Extra gmin, larger bridge delays and heavier comparator nodes moved the stop but did not remove it. Pass switches that sat at zero drain-source voltage on the bias lines were replaced by clamps on the diode nodes, and the bias lines were decoupled, which is sound design but did not cure it either. A run with tighter pivoting (pivrel 1e-2) and a run with the KLU solver both passed the point where the same deck had stopped, and the top bench now uses KLU with trap, but the sign-off run at tt then stopped at 14.8 us and the fast run also stopped early. The slow run finished. The cause is not found. Because ngspice names the first free node of the matrix (iref) whenever Newton fails anywhere, that name carries no information. The next step is to run the whole circuit with one block of the signal chain at a time replaced by its isolated bench's drive, which the isolated benches never showed failing.

Clock glitch on the logic's clock pin
-------------------------------------

In the first whole-circuit run at slow, each search step took 9 or 10 clocks instead of 17 and LOG_STROBE never rose. The CLK level shifter's input pair kicked the shared CLK net back through its gate-drain capacitance, and the co-simulated logic counted two clock edges for each real one. CLK and EN now reach their level shifters through their own kit buffers, and the bridge into the logic has a 0.4 to 0.6 VDDD input band.

The fix above did not cure the extra edges. In the sign-off run at slow, which finished, the search steps took 13 to 16 clocks and two of the four strobes were lost, so the step audit of the top bench fails. The isolated co-simulation driven by ideal sources counts 17 clocks a step. A likely cause, not yet verified, is that d_cosim passes an input event to Icarus again when ngspice rejects and repeats an analog time point, since Icarus can't be rolled back. The next step is a run that logs every clock edge that Icarus sees against the analog CLK crossings.

Schmitt trigger nodes beyond the rails
--------------------------------------

The rails bench at tt, slow and fast found the multivibrator's Schmitt trigger nodes outside the rails: SP up to 0.85 V above VDDA when EN rises and about 0.5 V on every later cycle, Y near 4.0 V, and SN 0.31 V below VSS. The fast recharge of C1 kicks these lightly loaded nodes through the gate capacitance of the input devices until a junction clamps them. This breaks the plan's 0.3 V limit and, at fast, the 3.6 V device limit. It is not fixed yet. A slower charger edge, or clamps and more capacitance on SP and SN, are the candidates.
