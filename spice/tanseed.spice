* tanseed: the IP, analog blocks and the calibrator as a co-simulated netlist

.include cosim.spice
.include dac.spice

.subckt tanseed VDDA VDDD VSS IREF EN TRIM0 TRIM1 TRIM2 CLK RST_N LONG BIT DONE RANGE
+ CODE0 CODE1 CODE2 CODE3 LOG_STROBE LOG_COUNT0 LOG_COUNT1 LOG_COUNT2 LOG_COUNT3 LOG_COUNT4
+ LOG_COUNT5 LOG_COUNT6 LOG_COUNT7 LOG_COUNT8 LOG_COUNT9 LOG_COUNT10 OSC

* level shifters into VDDA, behind their own buffers so that their kickback stays off the logic's pins
xbclkl CLK_L CLK VDDD VSS sg13g2_buf_1
xbenl EN_L EN VDDD VSS sg13g2_buf_1
xlclk CLK_L CLK_H CLK_HB VDDA VDDD VSS level_up
xlen EN_L EN_H EN_HB VDDA VDDD VSS level_up
xlc0 CODE0 C0_H C0_HB VDDA VDDD VSS level_up
xlc1 CODE1 C1_H C1_HB VDDA VDDD VSS level_up
xlc2 CODE2 C2_H C2_HB VDDA VDDD VSS level_up
xlc3 CODE3 C3_H C3_HB VDDA VDDD VSS level_up

* analog core
xbias IREF EN_H EN_HB TRIM0 TRIM1 TRIM2 VBP VBN VBNI VBNC VDDA VSS bias
xmv B C OSC_H EN_HB VBN VBNI VBNC VDDA VSS multivibrator
xclk CLK_H PHI1E PHI1E_B PHI1 PHI1_B PHI2 CLKC VDDA VSS clkgen
xsmp B VTH VS VTHS PHI1E PHI1 PHI1_B PHI2 VBP VDDA VSS sampler
xcmp VS VTHS CLKC DEC VDDA VSS comparator
xdac C0_H C1_H C2_H C3_H C0_HB C1_HB C2_HB C3_HB VTH VBN VDDA VSS dac

* level shifters back to VDDD
xldec DEC RAW_L VDDA VDDD VSS level_down
xbraw BIT_RAW RAW_L VDDD VSS sg13g2_buf_1
xlosc OSC_H OSC_L VDDA VDDD VSS level_down
xbosc OSC OSC_L VDDD VSS sg13g2_buf_1

* calibrator: pins_in = {CLK, RST_N, EN, LONG, BIT_RAW}, pins_out = {BIT, DONE, RANGE, CODE[3:0], LOG_STROBE, LOG_COUNT[10:0]}
aclk [CLK] [dclk] tanseed_clock_to_logic
aadc [RST_N EN LONG BIT_RAW] [drst den dlong draw] tanseed_to_logic
acal [dclk drst den dlong draw] [dbit ddone drange dc3 dc2 dc1 dc0 dstb dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] tanseed_calibrator
adac [dbit ddone drange dc3 dc2 dc1 dc0 dstb dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0]
+ [BIT DONE RANGE C3_D C2_D C1_D C0_D LOG_STROBE LOG_COUNT10 LOG_COUNT9 LOG_COUNT8 LOG_COUNT7 LOG_COUNT6 LOG_COUNT5
+ LOG_COUNT4 LOG_COUNT3 LOG_COUNT2 LOG_COUNT1 LOG_COUNT0] tanseed_to_analog

* the code reaches its level shifters through kit buffers at VDDD
xbc0 CODE0 C0_D VDDD VSS sg13g2_buf_1
xbc1 CODE1 C1_D VDDD VSS sg13g2_buf_1
xbc2 CODE2 C2_D VDDD VSS sg13g2_buf_1
xbc3 CODE3 C3_D VDDD VSS sg13g2_buf_1

* wire loads between blocks
xw_clkl CLK_L VSS cparasitic c=3f
xw_enl EN_L VSS cparasitic c=3f
xw_clkh CLK_H VSS cparasitic c=5f
xw_clkhb CLK_HB VSS cparasitic c=2f
xw_enh EN_H VSS cparasitic c=15f
xw_enhb EN_HB VSS cparasitic c=15f
xw_c0h C0_H VSS cparasitic c=5f
xw_c1h C1_H VSS cparasitic c=5f
xw_c2h C2_H VSS cparasitic c=5f
xw_c3h C3_H VSS cparasitic c=5f
xw_c0hb C0_HB VSS cparasitic c=5f
xw_c1hb C1_HB VSS cparasitic c=5f
xw_c2hb C2_HB VSS cparasitic c=5f
xw_c3hb C3_HB VSS cparasitic c=5f
xw_vbp VBP VSS cparasitic c=15f
xw_vbn VBN VSS cparasitic c=15f
xw_vbni VBNI VSS cparasitic c=5f
xw_vbnc VBNC VSS cparasitic c=5f
xw_b B VSS cparasitic c=8f
xw_oscl OSC_L VSS cparasitic c=3f
xw_osch OSC_H VSS cparasitic c=3f
xw_vth VTH VSS cparasitic c=10f
xw_vs VS VSS cparasitic c=5f
xw_vths VTHS VSS cparasitic c=5f
xw_phi1e PHI1E VSS cparasitic c=5f
xw_phi1eb PHI1E_B VSS cparasitic c=5f
xw_phi1 PHI1 VSS cparasitic c=5f
xw_phi1b PHI1_B VSS cparasitic c=5f
xw_phi2 PHI2 VSS cparasitic c=5f
xw_clkc CLKC VSS cparasitic c=5f
xw_dec DEC VSS cparasitic c=3f
xw_rawl RAW_L VSS cparasitic c=3f
xw_raw BIT_RAW VSS cparasitic c=3f
.ends tanseed
