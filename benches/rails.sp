* tanseed rails: multivibrator node excursions beyond VDDA and VSS, 4 us from enable, and device voltages
.param vdd=3.3 vdig=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/multivibrator.spice
.include spice/bias.spice
.include spice/level_up.spice
.include spice/level_down.spice

* supplies ramp over 1 us, because the operating point with EN low fails at ss and 0 C
vdda vdda 0 pwl 0 0 1u {vdd}
vddd vddd 0 pwl 0 0 1u {vdig}

iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* trim code 4
rt0 trim0 0 10k
rt1 trim1 0 10k
rt2 trim2 vdda 10k

* EN rises at 1.5 us through a kit buffer at VDDD
ven en_src 0 pwl 0 0 1.5u 0 1.501u {vdig}
ren en_src en_in 1k
xben en en_in vddd 0 sg13g2_buf_1
xlen en en_h en_hb vdda vddd 0 level_up

xbias iref en_h en_hb trim0 trim1 trim2 vbp vbn vbni vbnc vdda 0 bias
xmv b c osc_h en_hb vbn vbni vbnc vdda 0 multivibrator
xlosc osc_h osc vdda vddd 0 level_down
xbosc osc_out osc vddd 0 sg13g2_buf_1

* sampler follower as the load on B
xfb 0 b vfb vfb sg13_hv_pmos w=8u l=1u
xib1 vfb vbp vdda vdda sg13_hv_pmos w=4u l=2u
xib2 vfb vbp vdda vdda sg13_hv_pmos w=4u l=2u

xw_b b 0 cparasitic c=10f
xw_en en 0 cparasitic c=5f
xw_osc osc_out 0 cparasitic c=5f
cpin osc_out 0 1p

* measures sit in the control section because the batch run evaluates .meas cards once more after it,
* when their param lines fail
.control
tran 1n 5.5u

meas tran vdda_level max v(vdda)

* highest and lowest level of every node of the block from enable
meas tran hi_t max v(xmv.t) from=1.5u
meas tran lo_t min v(xmv.t) from=1.5u
meas tran hi_b max v(b) from=1.5u
meas tran lo_b min v(b) from=1.5u
meas tran hi_c max v(c) from=1.5u
meas tran lo_c min v(c) from=1.5u
meas tran hi_y max v(xmv.y) from=1.5u
meas tran lo_y min v(xmv.y) from=1.5u
meas tran hi_g max v(xmv.g) from=1.5u
meas tran lo_g min v(xmv.g) from=1.5u
meas tran hi_r max v(xmv.r) from=1.5u
meas tran lo_r min v(xmv.r) from=1.5u
meas tran hi_sp max v(xmv.sp) from=1.5u
meas tran lo_sp min v(xmv.sp) from=1.5u
meas tran hi_sn max v(xmv.sn) from=1.5u
meas tran lo_sn min v(xmv.sn) from=1.5u
meas tran hi_pd max v(xmv.pd) from=1.5u
meas tran lo_pd min v(xmv.pd) from=1.5u
meas tran hi_md max v(xmv.md) from=1.5u
meas tran lo_md min v(xmv.md) from=1.5u
meas tran hi_osc_h max v(osc_h) from=1.5u
meas tran lo_osc_h min v(osc_h) from=1.5u
meas tran hi_en_h max v(en_h) from=1.5u
meas tran lo_en_h min v(en_h) from=1.5u
meas tran hi_en_hb max v(en_hb) from=1.5u
meas tran lo_en_hb min v(en_hb) from=1.5u
meas tran hi_vbn max v(vbn) from=1.5u
meas tran lo_vbn min v(vbn) from=1.5u
meas tran hi_vbni max v(vbni) from=1.5u
meas tran lo_vbni min v(vbni) from=1.5u
meas tran hi_vbnc max v(vbnc) from=1.5u
meas tran lo_vbnc min v(vbnc) from=1.5u

* a node that stays inside the rails has no excursion, so both figures stop at zero
let over_vdda_mv = 1000 * max(0, max(max(max(max(hi_t, hi_b), max(hi_c, hi_y)), max(max(hi_g, hi_r), max(hi_sp, hi_sn))), max(max(max(hi_pd, hi_md), max(hi_osc_h, hi_en_h)), max(max(hi_en_hb, hi_vbn), max(hi_vbni, hi_vbnc)))) - vdda_level)
let under_vss_mv = -1000 * min(0, min(min(min(min(lo_t, lo_b), min(lo_c, lo_y)), min(min(lo_g, lo_r), min(lo_sp, lo_sn))), min(min(min(lo_pd, lo_md), min(lo_osc_h, lo_en_h)), min(min(lo_en_hb, lo_vbn), min(lo_vbni, lo_vbnc)))))
echo "over_vdda_mv = $&over_vdda_mv"
echo "under_vss_mv = $&under_vss_mv"

* every node goes to the raw file, since the post script finds the device terminals in the netlist
set filetype=binary
write rails.raw
.endc

.end
