* comparator: StrongARM latch with an SR latch that holds DEC between decisions

.subckt comparator INP INM CLKC DEC VDDA VSS

* input pair: 4 um2 each for offset, 6.5 mV sigma at tt over 16 mismatch seeds
xin1 XP INP T VSS sg13_hv_nmos w=4u l=1u
xin2 XM INM T VSS sg13_hv_nmos w=4u l=1u
xtail T CLKC VSS VSS sg13_hv_nmos w=2u l=0.45u

* regenerative pairs
xln1 OP OM XP VSS sg13_hv_nmos w=1u l=0.45u
xln2 OM OP XM VSS sg13_hv_nmos w=1u l=0.45u
xlp1 OP OM VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xlp2 OM OP VDDA VDDA sg13_hv_pmos w=1u l=0.45u

* reset while CLKC is low
xrp1 OP CLKC VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u
xrp2 OM CLKC VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u
xrp3 XP CLKC VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u
xrp4 XM CLKC VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u

* output inverters: OP falls when INP is above INM
xsn1 SET OP VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsp1 SET OP VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xsn2 RST OM VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsp2 RST OM VDDA VDDA sg13_hv_pmos w=1u l=0.45u

* SR latch: cross-coupled inverters with nmos set and reset and no series stack, since a stack's
* middle node floats after a decision and the latch's own edges kick it past VDDA
xqn Q QB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xqp Q QB VDDA VDDA sg13_hv_pmos w=0.5u l=1u
xbn QB Q VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xbp QB Q VDDA VDDA sg13_hv_pmos w=0.5u l=1u
* set and reset win against the weak latch pmos by about ten to one
xset QB SET VSS VSS sg13_hv_nmos w=1u l=0.45u
xrst Q RST VSS VSS sg13_hv_nmos w=1u l=0.45u

* gate capacitors hold Q and QB against the gate charge of the set and reset devices
xc_q VSS Q VSS VSS sg13_hv_nmos w=1.5u l=1.5u
xc_qb VSS QB VSS VSS sg13_hv_nmos w=1.5u l=1.5u

* output buffer on QB, a matching dummy on Q keeps the latch balanced
* narrow drivers into gate capacitors give DEC edges of about a nanosecond, since a sharper edge
* couples through level_down's input gates and lifts its inner node past VDDA
xon DEC QB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xop DEC QB VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u
xc_dec VSS DEC VSS VSS sg13_hv_nmos w=3u l=3u
xdn QD Q VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xdp QD Q VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u
* larger than DEC's, since QD has no wire or level_down behind it
xc_qd VSS QD VSS VSS sg13_hv_nmos w=3u l=4u

* wire loads
xw_inp INP VSS cparasitic c=5f
xw_inm INM VSS cparasitic c=5f
xw_clkc CLKC VSS cparasitic c=5f
xw_t T VSS cparasitic c=2f
xw_xp XP VSS cparasitic c=2f
xw_xm XM VSS cparasitic c=2f
xw_op OP VSS cparasitic c=3f
xw_om OM VSS cparasitic c=3f
xw_set SET VSS cparasitic c=2f
xw_rst RST VSS cparasitic c=2f
xw_q Q VSS cparasitic c=2f
xw_qb QB VSS cparasitic c=2f
xw_qd QD VSS cparasitic c=1f
xw_dec DEC VSS cparasitic c=5f

.ends comparator
