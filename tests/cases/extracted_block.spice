* pairs_block as extraction writes it: numbered devices, wire capacitances, one wire resistance
.subckt extracted_block A B
+ VDD VSS
X0 Y A VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u
+ l=0.5u pre_layout=0
X1 Y A VSS VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.5u pre_layout=0
X2 Y VSS cap_cmim l=8u w=8u
X3 VSS VSS cap_cmim l=8u w=8u
X4 B_1 VSS cap_cmim l=8u w=8u
R0 B B_1 12.5
Cw0 A Y 1.47924e-15
Cw1 B
+ VSS 3.82778e-14
Cw2 Y VSS 2.1f
.ends extracted_block
