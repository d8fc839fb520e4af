* a small block for the device pair tests

.subckt pairs_block A B VDD VSS
* inverter
xp Y A VDD VDD sg13_hv_pmos w=1u
+ l=0.5u
xn Y A VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ inline note
* capacitors
xc Y VSS cap_cmim w=8u l=8u
xw_b B VSS cparasitic c=2f
* gate capacitor with three terminals on one node
xg VSS B VSS VSS sg13_hv_nmos w = 2u l = 2u
.ends pairs_block
