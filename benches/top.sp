* tanseed top: whole circuit with the calibrator in the run, 16-sample search, then 64 bits
.param vdd=3.3 vdig=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/tanseed.spice

* supplies, ramped over 1 us so that no latch starts from an operating point
vdda vdda 0 pwl 0 0 1u {vdd}
vddd vddd 0 pwl 0 0 1u {vdig}

* bench reference current with its source resistance
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* trim code 4 on pins
rt0 trim0 0 10k
rt1 trim1 0 10k
rt2 trim2 vdda 10k

* logic inputs through kit buffers at VDDD
vclk clk_src 0 pulse 0 {vdig} 1u 0.2n 0.2n 249.8n 500n
rclk clk_src clk_in 1k
xbclk clk clk_in vddd 0 sg13g2_buf_1
* EN and RST_N are released together, the latest order that the datasheet allows
ven en_src 0 pwl 0 0 1.52u 0 1.5202u {vdig}
ren en_src en_in 1k
xben en en_in vddd 0 sg13g2_buf_1
vrst rst_src 0 pwl 0 0 1.52u 0 1.5202u {vdig}
rrst rst_src rst_in 1k
xbrst rst_n rst_in vddd 0 sg13g2_buf_1
vlong long_src 0 0
rlong long_src long_in 1k
xblong long long_in vddd 0 sg13g2_buf_1

xip vdda vddd 0 iref en trim0 trim1 trim2 clk rst_n long bit done range
+ code0 code1 code2 code3 log_strobe log_count0 log_count1 log_count2 log_count3 log_count4
+ log_count5 log_count6 log_count7 log_count8 log_count9 log_count10 osc tanseed

* pin loads
xw_clk clk 0 cparasitic c=10f
xw_en en 0 cparasitic c=10f
xw_rst rst_n 0 cparasitic c=5f
xw_long long 0 cparasitic c=5f
cbit bit 0 50f
cdone done 0 50f
crange range 0 50f
ccode0 code0 0 50f
ccode1 code1 0 50f
ccode2 code2 0 50f
ccode3 code3 0 50f
cstb log_strobe 0 50f
cn0 log_count0 0 50f
cn1 log_count1 0 50f
cn2 log_count2 0 50f
cn3 log_count3 0 50f
cn4 log_count4 0 50f
cn5 log_count5 0 50f
cn6 log_count6 0 50f
cn7 log_count7 0 50f
cn8 log_count8 0 50f
cn9 log_count9 0 50f
cn10 log_count10 0 50f
cosc osc 0 50f

.control
* trtol stays at the analog default: XSPICE would cut it to 1 for the bridges and triple the run
set xtrtol=7
* reltol 1e-3 collapsed the step at regenerative events (Schmitt trigger, StrongARM) whatever the
* method or solver; KLU and the 10 Gohm shunts, which give switch and latch nodes a dc path, stay.
* Trapezoidal integration takes about a quarter fewer Newton iterations than gear on this deck.
option reltol=1e-4 rshunt=1e10 method=trap klu
save v(clk) v(rst_n) v(en) v(long) v(done) v(bit) v(log_strobe) v(xip.bit_raw) v(code0) v(code1) v(code2) v(code3)
+ v(log_count0) v(log_count1) v(log_count2) v(log_count3) v(log_count4) v(log_count5)
+ v(log_count6) v(log_count7) v(log_count8) v(log_count9) v(log_count10) v(range) i(vdda)
tran 5n 72u
meas tran t_rst when v(rst_n)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let calib_done_us = (t_done - t_rst)*1e6
let t_end = t_done + 32u
meas tran i_avg avg i(vdda) from=$&t_done to=$&t_end
let ianalog_ua = -i_avg*1e6
print calib_done_us ianalog_ua
linearize v(clk) v(rst_n) v(en) v(long) v(done) v(bit) v(log_strobe) v(xip.bit_raw) v(code0) v(code1) v(code2) v(code3) v(log_count0) v(log_count1) v(log_count2) v(log_count3) v(log_count4) v(log_count5) v(log_count6) v(log_count7) v(log_count8) v(log_count9) v(log_count10) v(range)
set wr_singlescale
set wr_vecnames
wrdata top.txt v(clk) v(rst_n) v(en) v(long) v(done) v(bit) v(log_strobe) v(xip.bit_raw) v(code0) v(code1) v(code2) v(code3) v(log_count0) v(log_count1) v(log_count2) v(log_count3) v(log_count4) v(log_count5) v(log_count6) v(log_count7) v(log_count8) v(log_count9) v(log_count10) v(range)
.endc
.end
