* level_up: 1.2 V logic to VDDA, cross-coupled latch with complementary outputs

.subckt level_up IN OUT OUTB VDDA VDDD VSS

* input inverter at VDDD
xil INB IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xih INB IN VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u

* holder gates: INP a late copy of IN, INBD a copy of INB. Each rises fast and falls slowly through
* its long stack device, whose channel stays on, so a falling edge puts little charge on its node.
xi2n INP INB N2 VSS sg13_lv_nmos w=0.15u l=0.13u
xi2r N2 VDDD VSS VSS sg13_lv_nmos w=0.15u l=1.5u
xi2p INP INB VDDD VDDD sg13_lv_pmos w=0.22u l=0.13u
xi3n INBD IN N3 VSS sg13_lv_nmos w=0.15u l=0.13u
xi3r N3 VDDD VSS VSS sg13_lv_nmos w=0.15u l=1.5u
xi3p INBD IN VDDD VDDD sg13_lv_pmos w=0.15u l=0.3u

* pull-downs: narrow, since their fast gate edges kick X and Y; the holders add the strength
xpdn X IN VSS VSS sg13_hv_nmos w=0.7u l=0.45u
xpdp Y INB VSS VSS sg13_hv_nmos w=0.7u l=0.45u
* holders: keep X or Y at VSS through the other node's swing, then let go slowly
xhn X INP VSS VSS sg13_hv_nmos w=4u l=0.45u
xhp Y INBD VSS VSS sg13_hv_nmos w=4u l=0.45u

* cross-coupled loads: weak, so the pull-downs win against 3.6 V; small gates couple little into X and Y
xlx X Y VDDA VDDA sg13_hv_pmos w=0.3u l=0.6u
xly Y X VDDA VDDA sg13_hv_pmos w=0.3u l=0.6u

* output inverters
xox OUT X VSS VSS sg13_hv_nmos w=1u l=0.45u
xoxp OUT X VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xoy OUTB Y VSS VSS sg13_hv_nmos w=1u l=0.45u
xoyp OUTB Y VDDA VDDA sg13_hv_pmos w=2u l=0.45u

* wire loads
xw_inb INB VSS cparasitic c=1f
xw_inp INP VSS cparasitic c=1f
xw_inbd INBD VSS cparasitic c=1f
xw_n2 N2 VSS cparasitic c=0.3f
xw_n3 N3 VSS cparasitic c=0.3f
xw_x X VSS cparasitic c=2f
xw_y Y VSS cparasitic c=2f
xw_out OUT VSS cparasitic c=5f
xw_outb OUTB VSS cparasitic c=5f

.ends level_up
