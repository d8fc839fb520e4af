* level_down: VDDA logic to 1.2 V logic

.subckt level_down IN OUT VDDA VDDD VSS

* input inverter at VDDA sharpens slow edges such as OSC_H
xia INA IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xiap INA IN VDDA VDDA sg13_hv_pmos w=1u l=0.45u

* thick-oxide inverter at VDDD takes the full VDDA swing on its gate
* wide pmos because it sees only VDDD (1.08 V at slow) of gate drive
xdn MID INA VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xdp MID INA VDDD VDDD sg13_hv_pmos w=4u l=0.45u

* core buffer drives the logic
xbn OUTB MID VSS VSS sg13_lv_nmos w=0.42u l=0.13u
xbp OUTB MID VDDD VDDD sg13_lv_pmos w=0.64u l=0.13u
xon OUT OUTB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xop OUT OUTB VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u

* wire loads
xw_ina INA VSS cparasitic c=2f
xw_mid MID VSS cparasitic c=2f
xw_outb OUTB VSS cparasitic c=1f
xw_out OUT VSS cparasitic c=3f

.ends level_down
