.subckt pairs_block A VSS
l1 A VSS 1n
.ends
