* dac_core: ratiometric rppd string and binary switch tree for the comparator threshold

* the replica loop is left open between D and the pass gate DG, so that the loop bench can probe it
* there, and spice/dac.spice closes it
.subckt dac_core C0 C1 C2 C3 C0B C1B C2B C3B VTH VBN VDDA VSS D DG

* string current: the loop holds the replica's |Vgs| across R1, so I = |Vgs| / R1
* the replica has the followers' size per current (4u/1u at 5 uA against 8u/1u at 10 uA)
xrep D S VDDA VDDA sg13_hv_pmos w=4u l=1u
xsink D VBN VSS VSS sg13_hv_nmos w=2u l=2u
xpass TOP DG S VDDA sg13_hv_pmos w=10u l=0.5u

* loop compensation, 72 to 74 degrees of phase margin over the corners
xcd D VSS cap_cmim w=4u l=4u

* R1: 30 units from VDDA to S, so one LSB is |Vgs| / 30 (about 30 mV at tt)
xr1_1 VDDA R1_1 VSS rppd w=0.5u l=15u
xr1_2 R1_1 R1_2 VSS rppd w=0.5u l=15u
xr1_3 R1_2 R1_3 VSS rppd w=0.5u l=15u
xr1_4 R1_3 R1_4 VSS rppd w=0.5u l=15u
xr1_5 R1_4 R1_5 VSS rppd w=0.5u l=15u
xr1_6 R1_5 R1_6 VSS rppd w=0.5u l=15u
xr1_7 R1_6 R1_7 VSS rppd w=0.5u l=15u
xr1_8 R1_7 R1_8 VSS rppd w=0.5u l=15u
xr1_9 R1_8 R1_9 VSS rppd w=0.5u l=15u
xr1_10 R1_9 R1_10 VSS rppd w=0.5u l=15u
xr1_11 R1_10 R1_11 VSS rppd w=0.5u l=15u
xr1_12 R1_11 R1_12 VSS rppd w=0.5u l=15u
xr1_13 R1_12 R1_13 VSS rppd w=0.5u l=15u
xr1_14 R1_13 R1_14 VSS rppd w=0.5u l=15u
xr1_15 R1_14 R1_15 VSS rppd w=0.5u l=15u
xr1_16 R1_15 R1_16 VSS rppd w=0.5u l=15u
xr1_17 R1_16 R1_17 VSS rppd w=0.5u l=15u
xr1_18 R1_17 R1_18 VSS rppd w=0.5u l=15u
xr1_19 R1_18 R1_19 VSS rppd w=0.5u l=15u
xr1_20 R1_19 R1_20 VSS rppd w=0.5u l=15u
xr1_21 R1_20 R1_21 VSS rppd w=0.5u l=15u
xr1_22 R1_21 R1_22 VSS rppd w=0.5u l=15u
xr1_23 R1_22 R1_23 VSS rppd w=0.5u l=15u
xr1_24 R1_23 R1_24 VSS rppd w=0.5u l=15u
xr1_25 R1_24 R1_25 VSS rppd w=0.5u l=15u
xr1_26 R1_25 R1_26 VSS rppd w=0.5u l=15u
xr1_27 R1_26 R1_27 VSS rppd w=0.5u l=15u
xr1_28 R1_27 R1_28 VSS rppd w=0.5u l=15u
xr1_29 R1_28 R1_29 VSS rppd w=0.5u l=15u
xr1_30 R1_29 S VSS rppd w=0.5u l=15u

* string: 7 units below tap 0 put code 7.5 at 14.5 LSB, about 0.445 V at tt, near the median of B
* every unit below tap 0 moves the window up one LSB, so R1 and this count must change together
xrb_1 VSS RB_1 VSS rppd w=0.5u l=15u
xrb_2 RB_1 RB_2 VSS rppd w=0.5u l=15u
xrb_3 RB_2 RB_3 VSS rppd w=0.5u l=15u
xrb_4 RB_3 RB_4 VSS rppd w=0.5u l=15u
xrb_5 RB_4 RB_5 VSS rppd w=0.5u l=15u
xrb_6 RB_5 RB_6 VSS rppd w=0.5u l=15u
xrb_7 RB_6 T0 VSS rppd w=0.5u l=15u
xrt_1 T0 T1 VSS rppd w=0.5u l=15u
xrt_2 T1 T2 VSS rppd w=0.5u l=15u
xrt_3 T2 T3 VSS rppd w=0.5u l=15u
xrt_4 T3 T4 VSS rppd w=0.5u l=15u
xrt_5 T4 T5 VSS rppd w=0.5u l=15u
xrt_6 T5 T6 VSS rppd w=0.5u l=15u
xrt_7 T6 T7 VSS rppd w=0.5u l=15u
xrt_8 T7 T8 VSS rppd w=0.5u l=15u
xrt_9 T8 T9 VSS rppd w=0.5u l=15u
xrt_10 T9 T10 VSS rppd w=0.5u l=15u
xrt_11 T10 T11 VSS rppd w=0.5u l=15u
xrt_12 T11 T12 VSS rppd w=0.5u l=15u
xrt_13 T12 T13 VSS rppd w=0.5u l=15u
xrt_14 T13 T14 VSS rppd w=0.5u l=15u
xrt_15 T14 TOP VSS rppd w=0.5u l=15u

* tree level 0 (C0)
xs0_0 L0_0 C0B T0 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_1 L0_0 C0 T1 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_2 L0_1 C0B T2 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_3 L0_1 C0 T3 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_4 L0_2 C0B T4 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_5 L0_2 C0 T5 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_6 L0_3 C0B T6 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_7 L0_3 C0 T7 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_8 L0_4 C0B T8 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_9 L0_4 C0 T9 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_10 L0_5 C0B T10 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_11 L0_5 C0 T11 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_12 L0_6 C0B T12 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_13 L0_6 C0 T13 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_14 L0_7 C0B T14 VSS sg13_hv_nmos w=0.5u l=0.45u
xs0_15 L0_7 C0 TOP VSS sg13_hv_nmos w=0.5u l=0.45u

* tree level 1 (C1)
xs1_0 L1_0 C1B L0_0 VSS sg13_hv_nmos w=0.5u l=0.45u
xs1_1 L1_0 C1 L0_1 VSS sg13_hv_nmos w=0.5u l=0.45u
xs1_2 L1_1 C1B L0_2 VSS sg13_hv_nmos w=0.5u l=0.45u
xs1_3 L1_1 C1 L0_3 VSS sg13_hv_nmos w=0.5u l=0.45u
xs1_4 L1_2 C1B L0_4 VSS sg13_hv_nmos w=0.5u l=0.45u
xs1_5 L1_2 C1 L0_5 VSS sg13_hv_nmos w=0.5u l=0.45u
xs1_6 L1_3 C1B L0_6 VSS sg13_hv_nmos w=0.5u l=0.45u
xs1_7 L1_3 C1 L0_7 VSS sg13_hv_nmos w=0.5u l=0.45u

* tree level 2 (C2)
xs2_0 L2_0 C2B L1_0 VSS sg13_hv_nmos w=0.5u l=0.45u
xs2_1 L2_0 C2 L1_1 VSS sg13_hv_nmos w=0.5u l=0.45u
xs2_2 L2_1 C2B L1_2 VSS sg13_hv_nmos w=0.5u l=0.45u
xs2_3 L2_1 C2 L1_3 VSS sg13_hv_nmos w=0.5u l=0.45u

* tree level 3 (C3)
xs3_0 VTH C3B L2_0 VSS sg13_hv_nmos w=0.5u l=0.45u
xs3_1 VTH C3 L2_1 VSS sg13_hv_nmos w=0.5u l=0.45u

* output decoupling, 0.25 pF
xcvth VTH VSS cap_cmim w=13u l=13u

* wire loads
xw_d D VSS cparasitic c=2f
xw_s S VSS cparasitic c=3f
xw_top TOP VSS cparasitic c=2f
xw_vth VTH VSS cparasitic c=5f
xw_c0 C0 VSS cparasitic c=5f
xw_c1 C1 VSS cparasitic c=5f
xw_c2 C2 VSS cparasitic c=5f
xw_c3 C3 VSS cparasitic c=5f
xw_c0b C0B VSS cparasitic c=5f
xw_c1b C1B VSS cparasitic c=5f
xw_c2b C2B VSS cparasitic c=5f
xw_c3b C3B VSS cparasitic c=5f
xw_t0 T0 VSS cparasitic c=1f
xw_t1 T1 VSS cparasitic c=1f
xw_t2 T2 VSS cparasitic c=1f
xw_t3 T3 VSS cparasitic c=1f
xw_t4 T4 VSS cparasitic c=1f
xw_t5 T5 VSS cparasitic c=1f
xw_t6 T6 VSS cparasitic c=1f
xw_t7 T7 VSS cparasitic c=1f
xw_t8 T8 VSS cparasitic c=1f
xw_t9 T9 VSS cparasitic c=1f
xw_t10 T10 VSS cparasitic c=1f
xw_t11 T11 VSS cparasitic c=1f
xw_t12 T12 VSS cparasitic c=1f
xw_t13 T13 VSS cparasitic c=1f
xw_t14 T14 VSS cparasitic c=1f
xw_l0_0 L0_0 VSS cparasitic c=1f
xw_l0_1 L0_1 VSS cparasitic c=1f
xw_l0_2 L0_2 VSS cparasitic c=1f
xw_l0_3 L0_3 VSS cparasitic c=1f
xw_l0_4 L0_4 VSS cparasitic c=1f
xw_l0_5 L0_5 VSS cparasitic c=1f
xw_l0_6 L0_6 VSS cparasitic c=1f
xw_l0_7 L0_7 VSS cparasitic c=1f
xw_l1_0 L1_0 VSS cparasitic c=1f
xw_l1_1 L1_1 VSS cparasitic c=1f
xw_l1_2 L1_2 VSS cparasitic c=1f
xw_l1_3 L1_3 VSS cparasitic c=1f
xw_l2_0 L2_0 VSS cparasitic c=1.5f
xw_l2_1 L2_1 VSS cparasitic c=1.5f
xw_r1_1 R1_1 VSS cparasitic c=0.3f
xw_r1_2 R1_2 VSS cparasitic c=0.3f
xw_r1_3 R1_3 VSS cparasitic c=0.3f
xw_r1_4 R1_4 VSS cparasitic c=0.3f
xw_r1_5 R1_5 VSS cparasitic c=0.3f
xw_r1_6 R1_6 VSS cparasitic c=0.3f
xw_r1_7 R1_7 VSS cparasitic c=0.3f
xw_r1_8 R1_8 VSS cparasitic c=0.3f
xw_r1_9 R1_9 VSS cparasitic c=0.3f
xw_r1_10 R1_10 VSS cparasitic c=0.3f
xw_r1_11 R1_11 VSS cparasitic c=0.3f
xw_r1_12 R1_12 VSS cparasitic c=0.3f
xw_r1_13 R1_13 VSS cparasitic c=0.3f
xw_r1_14 R1_14 VSS cparasitic c=0.3f
xw_r1_15 R1_15 VSS cparasitic c=0.3f
xw_r1_16 R1_16 VSS cparasitic c=0.3f
xw_r1_17 R1_17 VSS cparasitic c=0.3f
xw_r1_18 R1_18 VSS cparasitic c=0.3f
xw_r1_19 R1_19 VSS cparasitic c=0.3f
xw_r1_20 R1_20 VSS cparasitic c=0.3f
xw_r1_21 R1_21 VSS cparasitic c=0.3f
xw_r1_22 R1_22 VSS cparasitic c=0.3f
xw_r1_23 R1_23 VSS cparasitic c=0.3f
xw_r1_24 R1_24 VSS cparasitic c=0.3f
xw_r1_25 R1_25 VSS cparasitic c=0.3f
xw_r1_26 R1_26 VSS cparasitic c=0.3f
xw_r1_27 R1_27 VSS cparasitic c=0.3f
xw_r1_28 R1_28 VSS cparasitic c=0.3f
xw_r1_29 R1_29 VSS cparasitic c=0.3f
xw_rb_1 RB_1 VSS cparasitic c=0.3f
xw_rb_2 RB_2 VSS cparasitic c=0.3f
xw_rb_3 RB_3 VSS cparasitic c=0.3f
xw_rb_4 RB_4 VSS cparasitic c=0.3f
xw_rb_5 RB_5 VSS cparasitic c=0.3f
xw_rb_6 RB_6 VSS cparasitic c=0.3f

.ends dac_core
