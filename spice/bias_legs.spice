* bias_legs: channel B's trimmed I_bias, mirrored from the shared VBN

.subckt bias_legs VBN EN_H EN_HB TRIM0 TRIM1 TRIM2 VBNI VDDA VSS

* trim reference: the same 1 uA diode as channel A's in bias, so both channels share one VBN
* and differ only by mismatch. Clamped to VDDA while disabled, which turns every leg off.
xnb PB VBN VSS VSS sg13_hv_nmos w=2u l=10u
xpb PB PB VDDA VDDA sg13_hv_pmos w=16u l=4u
xpboff PB EN_H VDDA VDDA sg13_hv_pmos w=1u l=0.5u

* I_bias = (4 + TRIM) x 62.5 nA: four fixed legs and binary trim legs, each a 1/16 unit of the diode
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

* trim pin inverters, minimum size: a low TB closes its leg's switch
xti0p TB0 TRIM0 VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u
xti0n TB0 TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xti1p TB1 TRIM1 VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u
xti1n TB1 TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xti2p TB2 TRIM2 VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u
xti2n TB2 TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* VBNI: I_bias diode of one Md unit, so channel B's Md sinks all of I_bias as channel A's does
xnbi1 IBS IBS VSS VSS sg13_hv_nmos w=1u l=8u
xrvbni IBS VBNI VSS rppd w=0.5u l=2u
xnbioff IBS EN_HB VSS VSS sg13_hv_nmos w=1u l=0.5u

* decoupling as on channel A's VBNI, against the multivibrator's kickback through Md
xcdi VBNI VSS cap_cmim w=8u l=8u

* wire loads
xw_vbn VBN VSS cparasitic c=3f
xw_pb PB VSS cparasitic c=6f
xw_ibs IBS VSS cparasitic c=3f
xw_vbni VBNI VSS cparasitic c=5f
xw_t0 T0 VSS cparasitic c=0.5f
xw_t1 T1 VSS cparasitic c=0.5f
xw_t2 T2 VSS cparasitic c=0.5f
xw_tb0 TB0 VSS cparasitic c=0.5f
xw_tb1 TB1 VSS cparasitic c=0.5f
xw_tb2 TB2 VSS cparasitic c=0.5f
.ends bias_legs
