.subckt extracted_block A VSS
X0 A VSS cap_cmim l=8u w=8u
R0 A VSS rppd w=0.5u l=2u
.ends extracted_block
