* coupling: capacitor between the state nodes of channels A and B

.subckt coupling CA CB VSS

* coupling capacitor, 190 fF (two of C3's units in area) with its top plate on A: a fifth of
* either state node's change reaches the other while C3 floats, which is worth a diffusive k of
* about a tenth of 1 - exp(-lambda). One unit gave half that, further from the aim of an eighth.
xcc CA CB cap_cmim w=11.2u l=11.2u

* wire loads: the runs from each channel's C3 array to the capacitor, and on B the bottom
* plate's share of substrate
xw_ca CA VSS cparasitic c=6f
xw_cb CB VSS cparasitic c=7f
.ends coupling
