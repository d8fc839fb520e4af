* dac_start: the dac's replica loop from a 10 us supply ramp, bias and EN up with the supplies, code 8

.param vdd=3.3 vdig=1.2

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/bias.spice
.include spice/dac.spice
.include spice/level_up.spice

.option method=gear reltol=1e-4

* supplies ramp over 10 us
vdda vdda 0 pwl 0 0 10u {vdd}
vddd vddd 0 pwl 0 0 10u {vdig}

* bench reference current with its source resistance
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* trim code 4 on pins
rt0 trim0 0 10k
rt1 trim1 0 10k
rt2 trim2 vdda 10k

* EN tied high, so that the bias comes up with the supply
ven en_src 0 pwl 0 0 10u {vdig}
ren en_src en_in 1k
xben en en_in vddd 0 sg13g2_buf_1
xlen en en_h en_hb vdda vddd 0 level_up

* code 8 through the code shifters
vhi hi 0 pwl 0 0 10u {vdig}
rhi hi hia 200
rlo 0 loa 200
xbc0 c0 loa vddd 0 sg13g2_buf_1
xbc1 c1 loa vddd 0 sg13g2_buf_1
xbc2 c2 loa vddd 0 sg13g2_buf_1
xbc3 c3 hia vddd 0 sg13g2_buf_1
xlu0 c0 c0h c0hb vdda vddd 0 level_up
xlu1 c1 c1h c1hb vdda vddd 0 level_up
xlu2 c2 c2h c2hb vdda vddd 0 level_up
xlu3 c3 c3h c3hb vdda vddd 0 level_up

xbias iref en_h en_hb trim0 trim1 trim2 vbp vbn vbni vbnc vdda 0 bias
xdac c0h c1h c2h c3h c0hb c1hb c2hb c3hb vth vbn vdda 0 dac

* loads: the sampler's follower on VTH with its bias, the multivibrator's mirror on VBN
xft 0 vth vft vft sg13_hv_pmos w=8u l=1u
xit1 vft vbp vdda vdda sg13_hv_pmos w=4u l=2u
xit2 vft vbp vdda vdda sg13_hv_pmos w=4u l=2u
xmin vdda vbn 0 0 sg13_hv_nmos w=2u l=2u

* wire loads
xw_en en 0 cparasitic c=5f
xw_vth vth 0 cparasitic c=10f
xw_vft vft 0 cparasitic c=5f
xw_vbn vbn 0 cparasitic c=15f
xw_vbp vbp 0 cparasitic c=15f
xw_c0h c0h 0 cparasitic c=5f
xw_c1h c1h 0 cparasitic c=5f
xw_c2h c2h 0 cparasitic c=5f
xw_c3h c3h 0 cparasitic c=5f
xw_c0hb c0hb 0 cparasitic c=5f
xw_c1hb c1hb 0 cparasitic c=5f
xw_c2hb c2hb 0 cparasitic c=5f
xw_c3hb c3hb 0 cparasitic c=5f

.control
set num_threads=1
save v(vth) v(xdac.d) v(vdda)
tran 10n 18u

* final values over the last 0.5 us, and the last entry into a band of 1% about each
meas tran vth_final avg v(vth) from=17.5u to=18u
meas tran d_final avg v(xdac.d) from=17.5u to=18u
meas tran vdda_final avg v(vdda) from=17.5u to=18u

* a loop that regulates holds its pass gate D away from both rails
if d_final < 0.3 or d_final > vdda_final - 0.3
  echo "Error: the replica loop does not regulate, D ends at $&d_final V"
end

let vth_out = abs(v(vth) - vth_final) - 0.01 * abs(vth_final)
let d_out = abs(v(xdac.d) - d_final) - 0.01 * abs(d_final)
meas tran vth_in when vth_out=0 fall=last
meas tran d_in when d_out=0 fall=last

* the loop may settle before the ramp ends, which counts as no delay
let settled_us = 1e6 * max(vth_in, d_in)
let start_us = max(0, settled_us - 10)
echo "settled_us = $&settled_us"
echo "start_us = $&start_us"
.endc

.end
