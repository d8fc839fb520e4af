* tanseed startup: 10 us supply ramp, then EN, oscillation start time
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

* supplies ramp over 10 us
vdda vdda 0 pwl 0 0 10u {vdd}
vddd vddd 0 pwl 0 0 10u {vdig}

* bench reference current with its source resistance
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* trim code 4 on pins, from the supply through 10 k
rt0 trim0 0 10k
rt1 trim1 0 10k
rt2 trim2 vdda 10k

* EN rises at 12 us through a kit buffer at VDDD
ven en_src 0 pwl 0 0 12u 0 12.2u {vdig}
ren en_src en_in 1k
xben en en_in vddd 0 sg13g2_buf_1
xlen en en_h en_hb vdda vddd 0 level_up

xbias iref en_h en_hb trim0 trim1 trim2 vbp vbn vbni vbnc vdda 0 bias
xmv b c osc_h en_hb vbn vbni vbnc vdda 0 multivibrator
xlosc osc_h osc vdda vddd 0 level_down
xbosc osc_out osc vddd 0 sg13g2_buf_1

* loads: sampler follower gate on B, pin load on OSC
xw_b b 0 cparasitic c=10f
xw_en en 0 cparasitic c=5f
cpin osc_out 0 1p

.tran 1n 16u
.meas tran t_en when v(en)='vdig/2' rise=1
.meas tran t_osc2 when v(osc_h)='0.9*vdd' rise=2 td=12u
.meas tran start_us param='(t_osc2-t_en)*1e6'
.end
