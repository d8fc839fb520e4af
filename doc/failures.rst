Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from schematic runs at the corner named.

Multivibrator settled on a fixed point at low trim codes
--------------------------------------------------------

The first cut (Mc 2/1 um, Mpw 1/4 um) at tt settled onto a stable fixed point at trim codes 0 to 2 and onto short periodic orbits at codes 3 and 4. The follower's overdrive at the 24 uA that C3 needs was about 0.45 V, so Mc turned on gradually over several hundred millivolts of B. That rounds the map's minimum, and a rounded minimum is superstable. Mc was made 10/0.5 um, which halves the overdrive and sharpens the turn-on, and Mpw was widened to 2.5/4 um, which moves the state down to about 1.1 V where the Md branch expands more per cycle. Codes 4 to 7 then ran chaotic at tt, with periodic fits above 100 mV on 100-cycle hand runs.

Schmitt trigger delay sets the timing swing
-------------------------------------------

The charger pulls C1 to VDDA before the Schmitt trigger and NAND can turn it off, and the slow end of the ramp carries C1 about 0.5 V below the lower threshold before the charge phase starts. C1 therefore swings nearly rail to rail (0.26 to 3.31 V in a hand run at tt) rather than over the hysteresis alone. This is accepted: the swing tracks the supply and the map keeps its form, and the orbit bench measures the result at every corner. No plate leaves the rails, which the rails bench reports.
