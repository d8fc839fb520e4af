* chaos multivibrator: timing capacitor C1 with schmitt trigger, sawtooth on C2, state on C3

.subckt multivibrator B C OSC_H EN_HB VBN VBNI VBNC VDDA VSS

* timing capacitor C1 on node T, discharged by Mpw from the state node C
xc1 T VSS cap_cmim w=8u l=8u
xc1b T VSS cap_cmim w=8u l=8u
* Mpw: near moderate inversion at the switch point, so the pulse width falls steeply with v_c
* and the follower branch is steep enough to keep the map's rounded minimum narrow
xmpw T C PW VSS sg13_hv_nmos w=5u l=4u
* discharge only outside the charge phase, so the charger never fights Mpw
xpws PW G VSS VSS sg13_hv_nmos w=4u l=0.5u

* schmitt trigger on T: long outer devices limit crowbar current during the slow ramp, short inner
* devices put little channel charge onto Y at the fast edges of T
xsp1 SP T VDDA VDDA sg13_hv_pmos w=0.6u l=3u
xsp2 Y T SP VDDA sg13_hv_pmos w=0.6u l=0.5u
xsp3 SP Y VSS VDDA sg13_hv_pmos w=0.6u l=1u
xsn1 Y T SN VSS sg13_hv_nmos w=0.6u l=0.5u
xsn2 SN T VSS VSS sg13_hv_nmos w=0.6u l=3u
xsn3 SN Y VDDA VSS sg13_hv_nmos w=0.6u l=1u
* inner node holds from G: SN at VSS while C1 discharges, SP at VDDA while it charges. A floating inner
* node took the outer devices' channel charge at each edge of T and left the rails by up to 176 mV.
* Each hold also feeds back the state of Y, which widens the hysteresis. They are long, since at 0.5 um
* that loop flipped so hard that the transient stopped on a collapsed step at some flips.
xhn SN G VSS VSS sg13_hv_nmos w=1u l=1u
xhp SP G VDDA VDDA sg13_hv_pmos w=1u l=1u

* inner node capacitors, about 80 fF on SP, 40 fF on SN and Y, against the kick of the first
* recharge from 0 V after EN
xcsp VSS SP VSS VSS sg13_hv_nmos w=8u l=2u
xcsn VDDA SN VDDA VDDA sg13_hv_pmos w=4u l=2u
xcy VSS Y VSS VSS sg13_hv_nmos w=4u l=2u

* charge phase: G low recharges C1, R resets the sawtooth. G is a plain inverter of Y, since an enable
* input here coupled the edge of EN_H into G, 140 mV past VDDA. While EN is low the bias is off, so the
* charger is dry and the disable switches hold C1, C2 and C3.
xgp1 G Y VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xgn1 G Y VSS VSS sg13_hv_nmos w=1u l=0.5u
* charger: about 40 uA from the sawtooth mirror, a charge phase of about 20 ns whose slow edge keeps the
* Schmitt trigger's inner nodes from being kicked far past the rails
xch1 QCH PD VDDA VDDA sg13_hv_pmos w=16u l=0.5u
xch2 QCH PD VDDA VDDA sg13_hv_pmos w=16u l=0.5u
xmch T G QCH VDDA sg13_hv_pmos w=2u l=0.5u
xrp R G VDDA VDDA sg13_hv_pmos w=4u l=0.5u
xrn R G VSS VSS sg13_hv_nmos w=2u l=0.5u
* fast reset of C2: about 1 mA from 2.6 V
xmr B R VSS VSS sg13_hv_nmos w=10u l=0.5u

* oscillator output, high during the discharge pulse
xop OSC_H R VDDA VDDA sg13_hv_pmos w=1u l=0.5u
xon OSC_H R VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* sawtooth source I: 2 x 5 uA from a wide local mirror, low saturation voltage keeps B linear to 2.6 V at 3.0 V.
* The slow ramp gives Mc time to settle C3 near B's peak, which sharpens the follower's turn-on.
xmin PD VBN VSS VSS sg13_hv_nmos w=2u l=2u
xpd PD PD VDDA VDDA sg13_hv_pmos w=16u l=2u
xpi1 B PD VDDA VDDA sg13_hv_pmos w=16u l=2u
xpi2 B PD VDDA VDDA sg13_hv_pmos w=16u l=2u

* C2: twelve matched units, which hold the cycle rate near 8 MHz at tt with the large step of v_c
xc2_1 B VSS cap_cmim w=8u l=8u
xc2_2 B VSS cap_cmim w=8u l=8u
xc2_3 B VSS cap_cmim w=8u l=8u
xc2_4 B VSS cap_cmim w=8u l=8u
xc2_5 B VSS cap_cmim w=8u l=8u
xc2_6 B VSS cap_cmim w=8u l=8u
xc2_7 B VSS cap_cmim w=8u l=8u
xc2_8 B VSS cap_cmim w=8u l=8u
xc2_9 B VSS cap_cmim w=8u l=8u
xc2_10 B VSS cap_cmim w=8u l=8u
xc2_11 B VSS cap_cmim w=8u l=8u
xc2_12 B VSS cap_cmim w=8u l=8u

* Mc: wide and short, so the follower turns on sharply and the map's minimum stays narrow
xmc VDDA B C VSS sg13_hv_nmos w=10u l=0.5u

* C3: eight matched units. With Md at all of I_bias, v_c steps 30 to 80 mV a cycle, which steepens
* the Md branch to a slope of 1.3 or more and widens the attractor against the rounded minimum.
xc3_1 C VSS cap_cmim w=8u l=8u
xc3_2 C VSS cap_cmim w=8u l=8u
xc3_3 C VSS cap_cmim w=8u l=8u
xc3_4 C VSS cap_cmim w=8u l=8u
xc3_5 C VSS cap_cmim w=8u l=8u
xc3_6 C VSS cap_cmim w=8u l=8u
xc3_7 C VSS cap_cmim w=8u l=8u
xc3_8 C VSS cap_cmim w=8u l=8u

* Md: cascoded sink of all of I_bias, one unit of the bias block's trimmed diode
xmd MD VBNI VSS VSS sg13_hv_nmos w=1u l=8u
xmdc C VBNC MD VSS sg13_hv_nmos w=1u l=2u

* disable: hold C1, C2 and C3 discharged
xdt T EN_HB VSS VSS sg13_hv_nmos w=1u l=0.5u
xdb B EN_HB VSS VSS sg13_hv_nmos w=1u l=0.5u
xdc C EN_HB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends multivibrator
