* level_up: 1.2 V logic to VDDA, cross-coupled latch with complementary outputs

.subckt level_up IN OUT OUTB VDDA VDDD VSS

* input inverter at VDDD
xil INB IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xih INB IN VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u

* pull-downs: wide and short, because at 1.08 V and ss cold they have about 0.2 V of overdrive
xpdn X IN VSS VSS sg13_hv_nmos w=4u l=0.45u
xpdp Y INB VSS VSS sg13_hv_nmos w=4u l=0.45u

* cross-coupled loads: weak, so the pull-downs win against 3.6 V
xlx X Y VDDA VDDA sg13_hv_pmos w=0.5u l=1u
xly Y X VDDA VDDA sg13_hv_pmos w=0.5u l=1u

* output inverters
xox OUT X VSS VSS sg13_hv_nmos w=1u l=0.45u
xoxp OUT X VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xoy OUTB Y VSS VSS sg13_hv_nmos w=1u l=0.45u
xoyp OUTB Y VDDA VDDA sg13_hv_pmos w=2u l=0.45u

* wire loads
xw_inb INB VSS cparasitic c=1f
xw_x X VSS cparasitic c=2f
xw_y Y VSS cparasitic c=2f
xw_out OUT VSS cparasitic c=5f
xw_outb OUTB VSS cparasitic c=5f

.ends level_up
