* tanseed rails: node excursions and device voltages of every analog block, EN raised, dropped and raised twice
.param vdd=3.3 vdig=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/tanseed.spice

* supplies ramp over 1 us, because the operating point with EN low fails at ss and 0 C
vdda vdda 0 pwl 0 0 1u {vdd}
vddd vddd 0 pwl 0 0 1u {vdig}

iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* trim code 7 on pins
rt0 trim0 vdda 10k
rt1 trim1 vdda 10k
rt2 trim2 vdda 10k

* logic inputs through 500 ohm and kit buffers at VDDD, 1 ns edges
vclk clk_src 0 pulse 0 {vdig} 1u 1n 1n 249n 500n
rclk clk_src clk_in 500
xbclk clk clk_in vddd 0 sg13g2_buf_1
* EN drops twice, at different phases of the oscillation, and comes back each time
ven en_src 0 pwl 0 0 1.5u 0 1.501u {vdig} 4.5u {vdig} 4.501u 0 5.5u 0 5.501u {vdig}
+ 7.93u {vdig} 7.931u 0 8.9u 0 8.901u {vdig}
ren en_src en_in 500
xben en en_in vddd 0 sg13g2_buf_1
vrst rst_src 0 pwl 0 0 1.52u 0 1.521u {vdig}
rrst rst_src rst_in 500
xbrst rst_n rst_in vddd 0 sg13g2_buf_1
vlong long_src 0 0
rlong long_src long_in 500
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
* options of the top bench, which runs this circuit through its regenerative events
set xtrtol=7
option reltol=1e-4 rshunt=1e10 method=trap klu
tran 1n 11u

* every node goes to the raw file, since the post script finds the device terminals in the netlists
set filetype=binary
write rails.raw
.endc

.end
