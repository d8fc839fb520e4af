* a level with a plain resistor, which is not read at this level

.subckt pairs_level IN OUT VDD VDDL VSS
xblock IN OUT VDD VSS pairs_block
rload OUT VSS 10k
.ends pairs_level
