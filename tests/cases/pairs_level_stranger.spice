* a level with an instance of a subcircuit that has no file of its own

.subckt pairs_level IN OUT VDD VDDL VSS
xblock IN OUT VDD VSS pairs_block
xother IN OUT VDD VSS stranger
.ends pairs_level
