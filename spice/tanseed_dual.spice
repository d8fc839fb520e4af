* tanseed dual: two channels on one clock generator and bias reference, calibrated and combined by exclusive-or

.include cosim.spice
.include cosim_dual.spice
.include dac.spice

.subckt tanseed_dual VDDA VDDD VSS IREF EN TRIM_A0 TRIM_A1 TRIM_A2 TRIM_B0 TRIM_B1 TRIM_B2 CLK RST_N LONG BIT DONE
+ HEALTH RANGE_A RANGE_B CODE_A0 CODE_A1 CODE_A2 CODE_A3 CODE_B0 CODE_B1 CODE_B2 CODE_B3 LOG_STROBE_A LOG_STROBE_B
+ LOG_COUNT_A0 LOG_COUNT_A1 LOG_COUNT_A2 LOG_COUNT_A3 LOG_COUNT_A4 LOG_COUNT_A5 LOG_COUNT_A6 LOG_COUNT_A7
+ LOG_COUNT_A8 LOG_COUNT_A9 LOG_COUNT_A10 LOG_COUNT_B0 LOG_COUNT_B1 LOG_COUNT_B2 LOG_COUNT_B3 LOG_COUNT_B4
+ LOG_COUNT_B5 LOG_COUNT_B6 LOG_COUNT_B7 LOG_COUNT_B8 LOG_COUNT_B9 LOG_COUNT_B10 OSC_A OSC_B

* shared level shifters into VDDA, behind their own buffers
xbclkl CLK_L CLK VDDD VSS sg13g2_buf_1
xbenl EN_L EN VDDD VSS sg13g2_buf_1
xlclk CLK_L CLK_H CLK_HB VDDA VDDD VSS level_up
xlen EN_L EN_H EN_HB VDDA VDDD VSS level_up

* code level shifters
xlca0 CODE_A0 CA0_H CA0_HB VDDA VDDD VSS level_up
xlca1 CODE_A1 CA1_H CA1_HB VDDA VDDD VSS level_up
xlca2 CODE_A2 CA2_H CA2_HB VDDA VDDD VSS level_up
xlca3 CODE_A3 CA3_H CA3_HB VDDA VDDD VSS level_up
xlcb0 CODE_B0 CB0_H CB0_HB VDDA VDDD VSS level_up
xlcb1 CODE_B1 CB1_H CB1_HB VDDA VDDD VSS level_up
xlcb2 CODE_B2 CB2_H CB2_HB VDDA VDDD VSS level_up
xlcb3 CODE_B3 CB3_H CB3_HB VDDA VDDD VSS level_up

* shared bias and clock
xbias IREF EN_H EN_HB TRIM_A0 TRIM_A1 TRIM_A2 VBP VBN VBNI VBNC VDDA VSS bias
xlegs VBN EN_H EN_HB TRIM_B0 TRIM_B1 TRIM_B2 VBNI_B VDDA VSS bias_legs
xclk CLK_H PHI1E PHI1E_B PHI1 PHI1_B PHI2 CLKC VDDA VSS clkgen

* channel a
xmva B_A C_A OSC_HA EN_HB VBN VBNI VBNC VDDA VSS multivibrator
xsmpa B_A VTH_A VS_A VTHS_A PHI1E PHI1 PHI1_B PHI2 VBP VDDA VSS sampler
xcmpa VS_A VTHS_A CLKC DEC_A VDDA VSS comparator
xdaca CA0_H CA1_H CA2_H CA3_H CA0_HB CA1_HB CA2_HB CA3_HB VTH_A VBN VDDA VSS dac

* channel b
xmvb B_B C_B OSC_HB EN_HB VBN VBNI_B VBNC VDDA VSS multivibrator
xsmpb B_B VTH_B VS_B VTHS_B PHI1E PHI1 PHI1_B PHI2 VBP VDDA VSS sampler
xcmpb VS_B VTHS_B CLKC DEC_B VDDA VSS comparator
xdacb CB0_H CB1_H CB2_H CB3_H CB0_HB CB1_HB CB2_HB CB3_HB VTH_B VBN VDDA VSS dac

* weak coupling of the two state nodes; the block carries the wire loads of C_A and C_B
xcpl C_A C_B VSS coupling

* level shifters back to VDDD
xldeca DEC_A RAW_LA VDDA VDDD VSS level_down
xbrawa BIT_RAW_A RAW_LA VDDD VSS sg13g2_buf_1
xldecb DEC_B RAW_LB VDDA VDDD VSS level_down
xbrawb BIT_RAW_B RAW_LB VDDD VSS sg13g2_buf_1
xlosca OSC_HA OSC_LA VDDA VDDD VSS level_down
xbosca OSC_A OSC_LA VDDD VSS sg13g2_buf_1
xloscb OSC_HB OSC_LB VDDA VDDD VSS level_down
xboscb OSC_B OSC_LB VDDD VSS sg13g2_buf_1

* calibrator: pins_in = {CLK, RST_N, EN, LONG, BIT_RAW_A, BIT_RAW_B}, pins_out = {BIT, DONE, HEALTH, RANGE_A, RANGE_B,
* CODE_A[3:0], CODE_B[3:0], LOG_STROBE_A, LOG_STROBE_B, LOG_COUNT_A[10:0], LOG_COUNT_B[10:0]}
aclk [CLK] [dclk] tanseed_clock_to_logic
aadc [RST_N EN LONG BIT_RAW_A BIT_RAW_B] [drst den dlong drawa drawb] tanseed_to_logic
acal [dclk drst den dlong drawa drawb]
+ [dbit ddone dhealth dranga drangb dca3 dca2 dca1 dca0 dcb3 dcb2 dcb1 dcb0 dstba dstbb
+ dna10 dna9 dna8 dna7 dna6 dna5 dna4 dna3 dna2 dna1 dna0 dnb10 dnb9 dnb8 dnb7 dnb6 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0]
+ tanseed_dual_calibrator
adac [dbit ddone dhealth dranga drangb dca3 dca2 dca1 dca0 dcb3 dcb2 dcb1 dcb0 dstba dstbb
+ dna10 dna9 dna8 dna7 dna6 dna5 dna4 dna3 dna2 dna1 dna0 dnb10 dnb9 dnb8 dnb7 dnb6 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0]
+ [BIT DONE HEALTH RANGE_A RANGE_B CA3_D CA2_D CA1_D CA0_D CB3_D CB2_D CB1_D CB0_D LOG_STROBE_A LOG_STROBE_B
+ LOG_COUNT_A10 LOG_COUNT_A9 LOG_COUNT_A8 LOG_COUNT_A7 LOG_COUNT_A6 LOG_COUNT_A5 LOG_COUNT_A4 LOG_COUNT_A3
+ LOG_COUNT_A2 LOG_COUNT_A1 LOG_COUNT_A0 LOG_COUNT_B10 LOG_COUNT_B9 LOG_COUNT_B8 LOG_COUNT_B7 LOG_COUNT_B6
+ LOG_COUNT_B5 LOG_COUNT_B4 LOG_COUNT_B3 LOG_COUNT_B2 LOG_COUNT_B1 LOG_COUNT_B0] tanseed_to_analog

* the codes reach their level shifters through kit buffers at VDDD
xbca0 CODE_A0 CA0_D VDDD VSS sg13g2_buf_1
xbca1 CODE_A1 CA1_D VDDD VSS sg13g2_buf_1
xbca2 CODE_A2 CA2_D VDDD VSS sg13g2_buf_1
xbca3 CODE_A3 CA3_D VDDD VSS sg13g2_buf_1
xbcb0 CODE_B0 CB0_D VDDD VSS sg13g2_buf_1
xbcb1 CODE_B1 CB1_D VDDD VSS sg13g2_buf_1
xbcb2 CODE_B2 CB2_D VDDD VSS sg13g2_buf_1
xbcb3 CODE_B3 CB3_D VDDD VSS sg13g2_buf_1

* shared wire loads
xw_clkl CLK_L VSS cparasitic c=3f
xw_enl EN_L VSS cparasitic c=3f
xw_clkh CLK_H VSS cparasitic c=5f
xw_clkhb CLK_HB VSS cparasitic c=2f
* EN_H and EN_HB reach the bias block, the legs and both multivibrators; VBN also both DACs
xw_enh EN_H VSS cparasitic c=25f
xw_enhb EN_HB VSS cparasitic c=25f
xw_vbp VBP VSS cparasitic c=25f
xw_vbn VBN VSS cparasitic c=25f
xw_vbnc VBNC VSS cparasitic c=8f
* the clock phases run from clkgen to both channels, one branch each
xw_phi1e PHI1E VSS cparasitic c=10f
xw_phi1eb PHI1E_B VSS cparasitic c=10f
xw_phi1 PHI1 VSS cparasitic c=10f
xw_phi1b PHI1_B VSS cparasitic c=10f
xw_phi2 PHI2 VSS cparasitic c=10f
xw_clkc CLKC VSS cparasitic c=10f

* channel a wire loads
xw_vbnia VBNI VSS cparasitic c=5f
xw_ba B_A VSS cparasitic c=8f
xw_ca0h CA0_H VSS cparasitic c=5f
xw_ca1h CA1_H VSS cparasitic c=5f
xw_ca2h CA2_H VSS cparasitic c=5f
xw_ca3h CA3_H VSS cparasitic c=5f
xw_ca0hb CA0_HB VSS cparasitic c=5f
xw_ca1hb CA1_HB VSS cparasitic c=5f
xw_ca2hb CA2_HB VSS cparasitic c=5f
xw_ca3hb CA3_HB VSS cparasitic c=5f
xw_oscla OSC_LA VSS cparasitic c=3f
xw_oscha OSC_HA VSS cparasitic c=3f
xw_vtha VTH_A VSS cparasitic c=10f
xw_vsa VS_A VSS cparasitic c=5f
xw_vthsa VTHS_A VSS cparasitic c=5f
xw_deca DEC_A VSS cparasitic c=3f
xw_rawla RAW_LA VSS cparasitic c=3f
xw_rawa BIT_RAW_A VSS cparasitic c=3f

* channel b wire loads
xw_vbnib VBNI_B VSS cparasitic c=5f
xw_bb B_B VSS cparasitic c=8f
xw_cb0h CB0_H VSS cparasitic c=5f
xw_cb1h CB1_H VSS cparasitic c=5f
xw_cb2h CB2_H VSS cparasitic c=5f
xw_cb3h CB3_H VSS cparasitic c=5f
xw_cb0hb CB0_HB VSS cparasitic c=5f
xw_cb1hb CB1_HB VSS cparasitic c=5f
xw_cb2hb CB2_HB VSS cparasitic c=5f
xw_cb3hb CB3_HB VSS cparasitic c=5f
xw_osclb OSC_LB VSS cparasitic c=3f
xw_oschb OSC_HB VSS cparasitic c=3f
xw_vthb VTH_B VSS cparasitic c=10f
xw_vsb VS_B VSS cparasitic c=5f
xw_vthsb VTHS_B VSS cparasitic c=5f
xw_decb DEC_B VSS cparasitic c=3f
xw_rawlb RAW_LB VSS cparasitic c=3f
xw_rawb BIT_RAW_B VSS cparasitic c=3f
.ends tanseed_dual
