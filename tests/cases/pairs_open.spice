.subckt pairs_block A VSS
xc A VSS cap_cmim w=1u l=1u
