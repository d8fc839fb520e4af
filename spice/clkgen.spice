* clkgen: non-overlapping sampler phases and the delayed comparator clock

.subckt clkgen CLKH PHI1E PHI1E_B PHI1 PHI1_B PHI2 CLKC VDDA VSS

* clock inverter
xckn CKB CLKH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xckp CKB CLKH VDDA VDDA sg13_hv_pmos w=1u l=0.45u

* PHI1E = nor(CLKH, P2F): the bottom plates open first at the rising edge
xen1 PHI1E CLKH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xen2 PHI1E P2F VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xep1 EP CLKH VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xep2 PHI1E P2F EP VDDA sg13_hv_pmos w=2u l=0.45u
xebn PHI1E_B PHI1E VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xebp PHI1E_B PHI1E VDDA VDDA sg13_hv_pmos w=1u l=0.45u

* PHI1E to PHI1 delay, long channels set the 1 ns minimum at the fast corner
* delay loads are gate capacitors because cap_cmim here kept the operating point from converging
xd1n D1 PHI1E VSS VSS sg13_hv_nmos w=0.3u l=2u
xd1p D1 PHI1E VDDA VDDA sg13_hv_pmos w=0.6u l=2u
xc_d1 VSS D1 VSS VSS sg13_hv_nmos w=2u l=1.5u
xp1n PHI1 D1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xp1p PHI1 D1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u
xp1bn PHI1_B PHI1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xp1bp PHI1_B PHI1 VDDA VDDA sg13_hv_pmos w=2u l=0.45u

* P1F stays high until both gates of the input switches are off
xf1n P1F PHI1_B VSS VSS sg13_hv_nmos w=0.3u l=2u
xf1p P1F PHI1_B VDDA VDDA sg13_hv_pmos w=0.6u l=2u

* PHI2 = nor(CKB, P1F)
xqn1 PHI2 CKB VSS VSS sg13_hv_nmos w=1u l=0.45u
xqn2 PHI2 P1F VSS VSS sg13_hv_nmos w=1u l=0.45u
xqp1 QP CKB VDDA VDDA sg13_hv_pmos w=4u l=0.45u
xqp2 PHI2 P1F QP VDDA sg13_hv_pmos w=4u l=0.45u

* P2F holds PHI1E off until PHI2 has fallen
xf2an P2A PHI2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xf2ap P2A PHI2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.45u
xf2bn P2F P2A VSS VSS sg13_hv_nmos w=0.3u l=2u
xf2bp P2F P2A VDDA VDDA sg13_hv_pmos w=0.6u l=2u

* PHI2 to CLKC delay
xd2an D2A PHI2 VSS VSS sg13_hv_nmos w=0.3u l=3u
xd2ap D2A PHI2 VDDA VDDA sg13_hv_pmos w=0.6u l=3u
xc_d2a VSS D2A VSS VSS sg13_hv_nmos w=2u l=1.5u
xd2bn D2B D2A VSS VSS sg13_hv_nmos w=0.3u l=3u
xd2bp D2B D2A VDDA VDDA sg13_hv_pmos w=0.6u l=3u
xc_d2b VSS D2B VSS VSS sg13_hv_nmos w=2u l=1.5u

* CLKC = and(PHI2, D2B): rises late, falls with PHI2
xkn1 KN PHI2 KS VSS sg13_hv_nmos w=1u l=0.45u
xkn2 KS D2B VSS VSS sg13_hv_nmos w=1u l=0.45u
xkp1 KN PHI2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xkp2 KN D2B VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xkon CLKC KN VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xkop CLKC KN VDDA VDDA sg13_hv_pmos w=3u l=0.45u

* wire loads
xw_clkh CLKH VSS cparasitic c=5f
xw_ckb CKB VSS cparasitic c=2f
xw_ep EP VSS cparasitic c=0.5f
xw_phi1e PHI1E VSS cparasitic c=10f
xw_phi1e_b PHI1E_B VSS cparasitic c=5f
xw_d1 D1 VSS cparasitic c=1f
xw_phi1 PHI1 VSS cparasitic c=10f
xw_phi1_b PHI1_B VSS cparasitic c=10f
xw_p1f P1F VSS cparasitic c=1f
xw_qp QP VSS cparasitic c=0.5f
xw_phi2 PHI2 VSS cparasitic c=10f
xw_p2a P2A VSS cparasitic c=1f
xw_p2f P2F VSS cparasitic c=1f
xw_d2a D2A VSS cparasitic c=1f
xw_d2b D2B VSS cparasitic c=1f
xw_kn KN VSS cparasitic c=1f
xw_ks KS VSS cparasitic c=0.5f
xw_clkc CLKC VSS cparasitic c=10f

.ends clkgen
