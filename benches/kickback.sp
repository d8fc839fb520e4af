* kickback: sampler, clkgen, comparator and dac, B ramped across the threshold at code 8

.param vdd=3.3 vdig=1.2
.param bmid=1.0

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/level_up.spice
.include spice/level_down.spice
.include spice/clkgen.spice
.include spice/sampler.spice
.include spice/comparator.spice
.include spice/dac.spice

.option method=gear reltol=1e-4

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdig}

* bias units as the bias block makes them
ibp vbp 0 5u
rbp vbp 0 10meg
xbp vbp vbp vdda vdda sg13_hv_pmos w=4u l=2u
ibn vdda vbn 5u
rbn vdda vbn 10meg
xbn vbn vbn 0 0 sg13_hv_nmos w=2u l=2u

* clock: 2 MHz, first sampling edge at 1 us
vclk clks 0 pulse(0 {vdig} 1u 0.2n 0.2n 250n 500n)
rclk clks clka 200
xbclk clk clka vddd 0 sg13g2_buf_1
xluclk clk clkh clkhb vdda vddd 0 level_up

* code 8 through the code shifters
vhi hi 0 {vdig}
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

* B: ramp of 48 mV over 24 clocks through 1 kohm into 1 pF, about the operating threshold
vb bsrc 0 pwl(0 {bmid-0.024} 1.75u {bmid-0.024} 13.75u {bmid+0.024} 20u {bmid+0.024})
rbsrc bsrc b 1k
cb b 0 1p

* blocks
xck clkh phi1e phi1e_b phi1 phi1_b phi2 clkc vdda 0 clkgen
xdac c0h c1h c2h c3h c0hb c1hb c2hb c3hb vth vbn vdda 0 dac
xs b vth vs vths phi1e phi1 phi1_b phi2 vbp vdda 0 sampler
xc vs vths clkc dec vdda 0 comparator
xld dec decl vdda vddd 0 level_down
xbdec decb decl vddd 0 sg13g2_buf_1

* wire loads
xw_clkh clkh 0 cparasitic c=20f
xw_clkhb clkhb 0 cparasitic c=5f
xw_phi1e phi1e 0 cparasitic c=10f
xw_phi1e_b phi1e_b 0 cparasitic c=5f
xw_phi1 phi1 0 cparasitic c=10f
xw_phi1_b phi1_b 0 cparasitic c=10f
xw_phi2 phi2 0 cparasitic c=10f
xw_clkc clkc 0 cparasitic c=10f
xw_vth vth 0 cparasitic c=10f
xw_vs vs 0 cparasitic c=5f
xw_vths vths 0 cparasitic c=5f
xw_dec dec 0 cparasitic c=10f
xw_vbp vbp 0 cparasitic c=10f
xw_vbn vbn 0 cparasitic c=10f
xw_decb decb 0 cparasitic c=5f

.control
set num_threads=1
save v(b) v(vs) v(vths) v(vth) v(clkc) v(phi1e) v(dec) v(xc.set) v(xc.rst) v(vdda)

* centre the ramp on the dac level, from a short run: the operating point of the whole chain does not converge
tran 1n 1.5u uic
meas tran kb_vt find v(vth) at=1.5u
set vthv = $&kb_vt
alterparam bmid = $vthv
reset
tran 1n 14.6u uic
rusage time

let h = v(vdda)[0] / 2
let sr = v(xc.set) + v(xc.rst)
let ncyc = 26
let bs = vector(ncyc)
let dtr = vector(ncyc)
let bit = vector(ncyc)
let pds = vector(ncyc)
let pdt = vector(ncyc)
let kks = vector(ncyc)
let kkt = vector(ncyc)
let kkd = vector(ncyc)
let kdd = vector(ncyc)
let tdec = vector(ncyc)
let k = 0
while k < ncyc
  let n = k + 2
  meas tran kb_te when v(phi1e)=$&h fall=$&n
  meas tran kb_tc when v(clkc)=$&h rise=$&n
  let tc0 = kb_tc - 0.2n
  let tc1 = kb_tc + 30n
  let tdx = kb_tc + 60n
  meas tran kb_bs find v(b) at=$&kb_te
  meas tran kb_st find v(vs) at=$&kb_te
  meas tran kb_tt find v(vths) at=$&kb_te
  meas tran kb_sh find v(vs) at=$&tc0
  meas tran kb_th find v(vths) at=$&tc0
  meas tran kb_smax max v(vs) from=$&kb_tc to=$&tc1
  meas tran kb_smin min v(vs) from=$&kb_tc to=$&tc1
  meas tran kb_tmax max v(vths) from=$&kb_tc to=$&tc1
  meas tran kb_tmin min v(vths) from=$&kb_tc to=$&tc1
  let dd = v(vs) - v(vths)
  meas tran kb_dmax max dd from=$&kb_tc to=$&tc1
  meas tran kb_dmin min dd from=$&kb_tc to=$&tc1
  meas tran kb_tl when sr=$&h rise=1 td=$&kb_tc
  meas tran kb_dec find v(dec) at=$&tdx
  meas tran kb_dl find dd at=$&kb_tl
  let bs[k] = kb_bs
  let dtr[k] = kb_st - kb_tt
  let bit[k] = kb_dec
  let pds[k] = kb_sh - kb_st
  let pdt[k] = kb_th - kb_tt
  let kks[k] = max(kb_smax - kb_sh, kb_sh - kb_smin)
  let kkt[k] = max(kb_tmax - kb_th, kb_th - kb_tmin)
  let kkd[k] = max(kb_dmax - (kb_sh - kb_th), (kb_sh - kb_th) - kb_dmin)
  let tdec[k] = kb_tl - kb_tc
  let kdd[k] = abs(kb_dl - (kb_sh - kb_th))
  let k = k + 1
end

* trip point: first one after the zeros, against the zero crossing of the tracked difference
let btrip = 0
let beq = 0
let k = 1
while k < ncyc
  if bit[k] > h and bit[k-1] < h and btrip = 0
    let btrip = (bs[k] + bs[k-1]) / 2
  end
  if dtr[k] >= 0 and dtr[k-1] < 0 and beq = 0
    let beq = bs[k-1] + (bs[k] - bs[k-1]) * (0 - dtr[k-1]) / (dtr[k] - dtr[k-1])
  end
  let k = k + 1
end

let kickback_mv = 1000 * max(vecmax(kks), vecmax(kkt))
let kickback_diff_mv = 1000 * vecmax(kkd)
let kickback_diff_at_latch_mv = 1000 * vecmax(kdd)
let pedestal_vs_mv = 1000 * mean(pds)
let pedestal_vths_mv = 1000 * mean(pdt)
let pedestal_mv = max(abs(pedestal_vs_mv), abs(pedestal_vths_mv))
let pedestal_diff_mv = 1000 * mean(pds - pdt)
let trip_error_mv = 1000 * (btrip - beq)
let trip_step_mv = 1000 * (bs[ncyc-1] - bs[0]) / (ncyc - 1)
let decision_ns = 1e9 * vecmax(tdec)
let vth_v = $vthv
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_diff_at_latch_mv = $&kickback_diff_at_latch_mv"
echo "pedestal_vs_mv = $&pedestal_vs_mv"
echo "pedestal_vths_mv = $&pedestal_vths_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_diff_mv = $&pedestal_diff_mv"
echo "trip_error_mv = $&trip_error_mv"
echo "trip_step_mv = $&trip_step_mv"
echo "decision_ns = $&decision_ns"
echo "vth_v = $&vth_v"
.endc

.end
