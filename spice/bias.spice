* bias: IREF mirrors, trimmed I_bias for Md, cascode bias, enable gating

.subckt bias IREF EN_H EN_HB TRIM0 TRIM1 TRIM2 VBP VBN VBNI VBNC VDDA VSS

* IREF diode: two 5 uA units, its gate is VBN
xnr1 IREF IREF VSS VSS sg13_hv_nmos w=2u l=2u
xnr2 IREF IREF VSS VSS sg13_hv_nmos w=2u l=2u
* rppd link: keeps the port apart from the diode and, with the decoupling, filters kickback
xrvbn IREF VBN VSS rppd w=0.5u l=2u

* disable: the reference current is shunted to ground, which turns every mirror off.
* Clamps on the diode nodes replace pass switches, since a switch held at zero drain-source
* voltage under kickback stopped long transient runs on the MOS model.
xnoff IREF EN_HB VSS VSS sg13_hv_nmos w=2u l=0.5u

* VBP: one 5 uA unit into the pmos unit diode, clamped to VDDA while disabled
xnp VBP VBN VSS VSS sg13_hv_nmos w=2u l=2u
xpp VBP VBP VDDA VDDA sg13_hv_pmos w=4u l=2u
xpoff VBP EN_H VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xpboff PB EN_H VDDA VDDA sg13_hv_pmos w=1u l=0.5u

* 1 uA into the trim reference diode, 16 legs of 62.5 nA share its gate
xnb PB VBN VSS VSS sg13_hv_nmos w=2u l=10u
xpb PB PB VDDA VDDA sg13_hv_pmos w=16u l=4u

* I_bias = (4 + TRIM) x 62.5 nA: four fixed legs and binary trim legs
xpf1 IBS PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpf2 IBS PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpf3 IBS PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpf4 IBS PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpt0 T0 PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xst0 IBS TB0 T0 VDDA sg13_hv_pmos w=1u l=0.5u
xpt1a T1 PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpt1b T1 PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xst1 IBS TB1 T1 VDDA sg13_hv_pmos w=1u l=0.5u
xpt2a T2 PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpt2b T2 PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpt2c T2 PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpt2d T2 PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xst2 IBS TB2 T2 VDDA sg13_hv_pmos w=1u l=0.5u

* trim pin inverters: a low TB closes its leg's switch
xti0p TB0 TRIM0 VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u
xti0n TB0 TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xti1p TB1 TRIM1 VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u
xti1n TB1 TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xti2p TB2 TRIM2 VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u
xti2n TB2 TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* VBNI: I_bias diode, one unit of Md's size, so Md sinks all of I_bias and I/C2 is about 10 times I_bias/C3 at code 7
xnbi1 IBS IBS VSS VSS sg13_hv_nmos w=1u l=8u
xrvbni IBS VBNI VSS rppd w=0.5u l=2u
xnbioff IBS EN_HB VSS VSS sg13_hv_nmos w=1u l=0.5u

* VBNC: eight legs (0.5 uA) into a 1/32 composite diode, so Md keeps about 0.4 V across it
xpc1 VBNC PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpc2 VBNC PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpc3 VBNC PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpc4 VBNC PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpc5 VBNC PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpc6 VBNC PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpc7 VBNC PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xpc8 VBNC PB VDDA VDDA sg13_hv_pmos w=1u l=4u
xnc1 VBNC VBNC NC1 VSS sg13_hv_nmos w=1u l=8u
xnc2 NC1 VBNC NC2 VSS sg13_hv_nmos w=1u l=8u
xnc3 NC2 VBNC NC3 VSS sg13_hv_nmos w=1u l=8u
xnc4 NC3 VBNC VSS VSS sg13_hv_nmos w=1u l=8u
xncoff VBNC EN_HB VSS VSS sg13_hv_nmos w=1u l=0.5u

* bias line decoupling: keeps switching kickback from the sampler, DAC and multivibrator off the mirror gates
xcdn VBN VSS cap_cmim w=10u l=10u
xcdp VBP VDDA cap_cmim w=10u l=10u
xcdi VBNI VSS cap_cmim w=8u l=8u
xcdc VBNC VSS cap_cmim w=8u l=8u

* wire loads
xw_iref IREF VSS cparasitic c=5f
xw_vbn VBN VSS cparasitic c=10f
xw_vbp VBP VSS cparasitic c=10f
xw_pb PB VSS cparasitic c=6f
xw_ibs IBS VSS cparasitic c=3f
xw_vbni VBNI VSS cparasitic c=5f
xw_vbnc VBNC VSS cparasitic c=5f
xw_t0 T0 VSS cparasitic c=0.5f
xw_t1 T1 VSS cparasitic c=0.5f
xw_t2 T2 VSS cparasitic c=0.5f
xw_tb0 TB0 VSS cparasitic c=0.5f
xw_tb1 TB1 VSS cparasitic c=0.5f
xw_tb2 TB2 VSS cparasitic c=0.5f
xw_nc1 NC1 VSS cparasitic c=0.3f
xw_nc2 NC2 VSS cparasitic c=0.3f
xw_nc3 NC3 VSS cparasitic c=0.3f
.ends bias
