* tanseed dual top: both channels with the dual calibrator in the run, 16-sample searches, then 64 bits
.param vdd=3.3 vdig=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/tanseed_dual.spice

* supplies, ramped over 1 us so that no latch starts from an operating point
vdda vdda 0 pwl 0 0 1u {vdd}
vddd vddd 0 pwl 0 0 1u {vdig}

* bench reference current with its source resistance
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* trim code 7 on both channels' pins
rta0 trim_a0 vdda 10k
rta1 trim_a1 vdda 10k
rta2 trim_a2 vdda 10k
rtb0 trim_b0 vdda 10k
rtb1 trim_b1 vdda 10k
rtb2 trim_b2 vdda 10k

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

xip vdda vddd 0 iref en trim_a0 trim_a1 trim_a2 trim_b0 trim_b1 trim_b2 clk rst_n long bit done health range_a range_b
+ code_a0 code_a1 code_a2 code_a3 code_b0 code_b1 code_b2 code_b3 log_strobe_a log_strobe_b
+ log_count_a0 log_count_a1 log_count_a2 log_count_a3 log_count_a4 log_count_a5 log_count_a6 log_count_a7
+ log_count_a8 log_count_a9 log_count_a10 log_count_b0 log_count_b1 log_count_b2 log_count_b3 log_count_b4
+ log_count_b5 log_count_b6 log_count_b7 log_count_b8 log_count_b9 log_count_b10 osc_a osc_b tanseed_dual

* pin loads
xw_clk clk 0 cparasitic c=10f
xw_en en 0 cparasitic c=10f
xw_rst rst_n 0 cparasitic c=5f
xw_long long 0 cparasitic c=5f
cbit bit 0 50f
cdone done 0 50f
chealth health 0 50f
cranga range_a 0 50f
crangb range_b 0 50f
ccodea0 code_a0 0 50f
ccodea1 code_a1 0 50f
ccodea2 code_a2 0 50f
ccodea3 code_a3 0 50f
ccodeb0 code_b0 0 50f
ccodeb1 code_b1 0 50f
ccodeb2 code_b2 0 50f
ccodeb3 code_b3 0 50f
cstba log_strobe_a 0 50f
cstbb log_strobe_b 0 50f
cna0 log_count_a0 0 50f
cna1 log_count_a1 0 50f
cna2 log_count_a2 0 50f
cna3 log_count_a3 0 50f
cna4 log_count_a4 0 50f
cna5 log_count_a5 0 50f
cna6 log_count_a6 0 50f
cna7 log_count_a7 0 50f
cna8 log_count_a8 0 50f
cna9 log_count_a9 0 50f
cna10 log_count_a10 0 50f
cnb0 log_count_b0 0 50f
cnb1 log_count_b1 0 50f
cnb2 log_count_b2 0 50f
cnb3 log_count_b3 0 50f
cnb4 log_count_b4 0 50f
cnb5 log_count_b5 0 50f
cnb6 log_count_b6 0 50f
cnb7 log_count_b7 0 50f
cnb8 log_count_b8 0 50f
cnb9 log_count_b9 0 50f
cnb10 log_count_b10 0 50f
cosca osc_a 0 50f
coscb osc_b 0 50f

.control
* trtol stays at the analog default: XSPICE would cut it to 1 for the bridges and triple the run
set xtrtol=7
* reltol 1e-3 collapsed the step at regenerative events on the one-channel circuit, so this deck keeps
* the top bench's options
option reltol=1e-4 rshunt=1e10 method=trap klu
save v(clk) v(rst_n) v(en) v(long) v(done) v(bit) v(log_strobe_a) v(log_strobe_b) v(xip.bit_raw_a) v(xip.bit_raw_b)
+ v(code_a0) v(code_a1) v(code_a2) v(code_a3) v(code_b0) v(code_b1) v(code_b2) v(code_b3)
+ v(log_count_a0) v(log_count_a1) v(log_count_a2) v(log_count_a3) v(log_count_a4) v(log_count_a5) v(log_count_a6) v(log_count_a7) v(log_count_a8) v(log_count_a9) v(log_count_a10)
+ v(log_count_b0) v(log_count_b1) v(log_count_b2) v(log_count_b3) v(log_count_b4) v(log_count_b5) v(log_count_b6) v(log_count_b7) v(log_count_b8) v(log_count_b9) v(log_count_b10)
+ v(range_a) v(range_b) i(vdda) v(xip.c_a) v(xip.c_b)
tran 5n 72u
meas tran t_rst when v(rst_n)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let calib_done_us = (t_done - t_rst)*1e6
let t_end = t_done + 32u
meas tran i_avg avg i(vdda) from=$&t_done to=$&t_end
let ianalog_ua = -i_avg*1e6
let time_points = length(time)
print calib_done_us ianalog_ua time_points
linearize v(clk) v(rst_n) v(en) v(long) v(done) v(bit) v(log_strobe_a) v(log_strobe_b) v(xip.bit_raw_a) v(xip.bit_raw_b) v(code_a0) v(code_a1) v(code_a2) v(code_a3) v(code_b0) v(code_b1) v(code_b2) v(code_b3) v(log_count_a0) v(log_count_a1) v(log_count_a2) v(log_count_a3) v(log_count_a4) v(log_count_a5) v(log_count_a6) v(log_count_a7) v(log_count_a8) v(log_count_a9) v(log_count_a10) v(log_count_b0) v(log_count_b1) v(log_count_b2) v(log_count_b3) v(log_count_b4) v(log_count_b5) v(log_count_b6) v(log_count_b7) v(log_count_b8) v(log_count_b9) v(log_count_b10) v(range_a) v(range_b) v(xip.c_a) v(xip.c_b)
set wr_singlescale
set wr_vecnames
wrdata dual.txt v(clk) v(rst_n) v(en) v(long) v(done) v(bit) v(log_strobe_a) v(log_strobe_b) v(xip.bit_raw_a) v(xip.bit_raw_b) v(code_a0) v(code_a1) v(code_a2) v(code_a3) v(code_b0) v(code_b1) v(code_b2) v(code_b3) v(log_count_a0) v(log_count_a1) v(log_count_a2) v(log_count_a3) v(log_count_a4) v(log_count_a5) v(log_count_a6) v(log_count_a7) v(log_count_a8) v(log_count_a9) v(log_count_a10) v(log_count_b0) v(log_count_b1) v(log_count_b2) v(log_count_b3) v(log_count_b4) v(log_count_b5) v(log_count_b6) v(log_count_b7) v(log_count_b8) v(log_count_b9) v(log_count_b10) v(range_a) v(range_b) v(xip.c_a) v(xip.c_b)
.endc
.end
