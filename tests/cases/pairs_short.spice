.subckt pairs_block A VSS
xn A A VSS sg13_hv_nmos w=1u l=1u
.ends
