* clkgen: non-overlapping sampler phases and the delayed comparator clock

.subckt clkgen CLKH PHI1E PHI1E_B PHI1 PHI1_B PHI2 CLKC VDDA VSS

* nodes are kept near the rails, since at 3.6 V a device takes only 30 mV beyond them. Each slow
* node drives only the gate of an inverter, nodes held by one device get gate capacitors, and small
* drivers into large loads keep the edges slow enough that gate coupling stays small.

* clock input load: slows CLKH's edges and holds it at VSS against the level shifter's kick
xc_clkh VDDA CLKH VDDA VDDA sg13_hv_pmos w=3u l=3u

* CKB = nor(CLKH, CLKC): at the falling edge PHI2 waits for CLKC, so the comparator's reset
* kicks the held sample while PHI2 still ties the bottom plates down
* CLKH outermost, since CLKC rises while CLKH is high and would leave CS floating at VDDA
xckn1 CKB CLKH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xckn2 CKB CLKC VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xckp1 CS CLKH VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u
xckp2 CKB CLKC CS VDDA sg13_hv_pmos w=1.5u l=0.45u
xc_cs VSS CS VSS VSS sg13_hv_nmos w=2u l=1u
xc_ckb VSS CKB VSS VSS sg13_hv_nmos w=3u l=2u

* PHI1E = nor(CLKH, P2F): the bottom plates open first at the rising edge
* CLKH outermost, since P2F rises while CLKH is high and would leave EP floating at VDDA
xen1 PHI1E CLKH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xen2 PHI1E P2F VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xep1 EP CLKH VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xep2 PHI1E P2F EP VDDA sg13_hv_pmos w=1u l=0.45u
xc_ep VSS EP VSS VSS sg13_hv_nmos w=3u l=2u
xebn PHI1E_B PHI1E VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xebp PHI1E_B PHI1E VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u
xc_phi1e_b VSS PHI1E_B VSS VSS sg13_hv_nmos w=2u l=2u

* PHI1E to PHI1 delay: D1 rises through a narrow short pmos into a gate capacitor
* short channels, because a long one couples PHI1E's edge into D1 past the rails
* delay loads are gate capacitors because cap_cmim here kept the operating point from converging
xd1n D1 PHI1E VSS VSS sg13_hv_nmos w=1u l=0.45u
xd1p D1 PHI1E VDDA VDDA sg13_hv_pmos w=0.3u l=0.45u
xc_d1 VSS D1 VSS VSS sg13_hv_nmos w=6u l=3u
xp1n PHI1 D1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xp1p PHI1 D1 VDDA VDDA sg13_hv_pmos w=0.7u l=0.45u
xp1bn PHI1_B PHI1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xp1bp PHI1_B PHI1 VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u

* P1F stays high until both gates of the input switches are off
xf1an P1W PHI1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xf1ap P1W PHI1 VDDA VDDA sg13_hv_pmos w=0.3u l=0.45u
xc_p1w VSS P1W VSS VSS sg13_hv_nmos w=3u l=1.5u
xc_p1wp VDDA P1W VDDA VDDA sg13_hv_pmos w=1u l=1u
* strong pull-down, since xqp2's channel drags P1F below VSS when PHI2 falls
xf1bn P1F P1W VSS VSS sg13_hv_nmos w=3u l=0.45u
xf1bp P1F P1W VDDA VDDA sg13_hv_pmos w=3u l=0.45u
xc_p1f VDDA P1F VDDA VDDA sg13_hv_pmos w=2u l=2u

* PHI2 = nor(CKB, P1F)
* CKB outermost, since P1F rises while CKB is high and would leave QP floating at VDDA
xqn1 PHI2 CKB VSS VSS sg13_hv_nmos w=1u l=0.45u
xqn2 PHI2 P1F VSS VSS sg13_hv_nmos w=1u l=0.45u
xqp1 QP CKB VDDA VDDA sg13_hv_pmos w=3u l=0.45u
xqp2 PHI2 P1F QP VDDA sg13_hv_pmos w=3u l=0.45u
xc_qp VSS QP VSS VSS sg13_hv_nmos w=3u l=1u

* P2F holds PHI1E off until PHI2 has fallen
xf2an P2W PHI2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xf2ap P2W PHI2 VDDA VDDA sg13_hv_pmos w=0.3u l=0.45u
xc_p2w VSS P2W VSS VSS sg13_hv_nmos w=2u l=1.5u
xc_p2wp VDDA P2W VDDA VDDA sg13_hv_pmos w=1u l=1u
* strong pull-down, since xep2's channel drags P2F below VSS when PHI1E falls
xf2bn P2F P2W VSS VSS sg13_hv_nmos w=2u l=0.45u
xf2bp P2F P2W VDDA VDDA sg13_hv_pmos w=3u l=0.45u
xc_p2f VSS P2F VSS VSS sg13_hv_nmos w=1u l=1u

* PHI2 to CLKC delay: D2A and D2C fall slowly into gate capacitors, each buffered
xd2an D2A PHI2 VSS VSS sg13_hv_nmos w=0.3u l=1.5u
xd2ap D2A PHI2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xc_d2a VDDA D2A VDDA VDDA sg13_hv_pmos w=4.5u l=3u
xc_d2an VSS D2A VSS VSS sg13_hv_nmos w=3u l=2u
xd2bn D2B D2A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xd2bp D2B D2A VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xd2cn D2C D2B VSS VSS sg13_hv_nmos w=0.3u l=1.5u
xd2cp D2C D2B VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xc_d2c VDDA D2C VDDA VDDA sg13_hv_pmos w=4.5u l=3u
xd2dn D2D D2C VSS VSS sg13_hv_nmos w=1u l=0.45u
* wide, since xkn1's channel lifts D2D when CLKH falls
xd2dp D2D D2C VDDA VDDA sg13_hv_pmos w=4u l=0.45u

* CLKC = and(CLKH, D2D): rises late after PHI2, falls with CLKH ahead of PHI2
* CLKH outermost, since D2D falls while CLKH is low and would push KS below VSS
xkn1 KN D2D KS VSS sg13_hv_nmos w=0.5u l=0.45u
xkn2 KS CLKH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* holds KS against xkn2's gate charge when CLKH falls with D2D low
xc_ks VSS KS VSS VSS sg13_hv_nmos w=2u l=2u
xkp1 KN CLKH VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xkp2 KN D2D VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xc_kn VSS KN VSS VSS sg13_hv_nmos w=2u l=1u
xkon CLKC KN VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xkop CLKC KN VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xc_clkc VSS CLKC VSS VSS sg13_hv_nmos w=3u l=1.5u

* wire loads
xw_clkh CLKH VSS cparasitic c=5f
xw_ckb CKB VSS cparasitic c=2f
xw_cs CS VSS cparasitic c=0.5f
xw_ep EP VSS cparasitic c=0.5f
xw_phi1e PHI1E VSS cparasitic c=10f
xw_phi1e_b PHI1E_B VSS cparasitic c=5f
xw_d1 D1 VSS cparasitic c=1f
xw_phi1 PHI1 VSS cparasitic c=10f
xw_phi1_b PHI1_B VSS cparasitic c=10f
xw_p1w P1W VSS cparasitic c=1f
xw_p1f P1F VSS cparasitic c=1f
xw_qp QP VSS cparasitic c=0.5f
xw_phi2 PHI2 VSS cparasitic c=10f
xw_p2w P2W VSS cparasitic c=1f
xw_p2f P2F VSS cparasitic c=1f
xw_d2a D2A VSS cparasitic c=1f
xw_d2b D2B VSS cparasitic c=1f
xw_d2c D2C VSS cparasitic c=1f
xw_d2d D2D VSS cparasitic c=1f
xw_kn KN VSS cparasitic c=1f
xw_ks KS VSS cparasitic c=0.5f
xw_clkc CLKC VSS cparasitic c=10f

.ends clkgen
