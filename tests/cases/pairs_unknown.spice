.subckt pairs_block A VSS
xr A VSS rfoo w=1u l=1u
.ends
