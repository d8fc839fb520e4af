.subckt pairs_block A VSS
c1 A VSS 1p
.ends
