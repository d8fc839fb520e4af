* a level above pairs_block, with a kit cell and a co-simulated card

.subckt pairs_level IN OUT VDD VDDL VSS
xbuf INL IN VDDL VSS sg13g2_buf_1
xblock INL OUT VDD VSS pairs_block
xkeep OUT INL VSS VSS sg13_hv_nmos w=1u l=1u
alogic [IN] [DIN] pairs_bridge
.ends pairs_level
