.subckt extracted_block A VSS
X0 A VSS cap_cmim l=8u w=8u
Cw0 A VSS 1.47924e-15
Cw1 A