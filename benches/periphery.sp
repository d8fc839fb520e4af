* periphery: shifters, clock phases, comparator decision and dac levels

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

* supplies, with one ammeter per block
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdig}
vilu vdda vdda_lu 0
vick vdda vdda_ck 0
vis vdda vdda_s 0
vic vdda vdda_c 0
vid vdda vdda_d 0
vild vdda vdda_ld 0
vildd vddd vddd_ld 0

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
xluclk clk clkh clkhb vdda_lu vddd 0 level_up

* code 8 until 6.1 us, code 0 until 8.1 us, then code 15
vc3 c3s 0 pwl(0 {vdig} 6.1u {vdig} 6.1002u 0 8.1u 0 8.1002u {vdig})
vc0 c0s 0 pwl(0 0 8.1u 0 8.1002u {vdig})
rc3 c3s c3a 200
rc0 c0s c0a 200
xbc0 c0 c0a vddd 0 sg13g2_buf_1
xbc1 c1 c0a vddd 0 sg13g2_buf_1
xbc2 c2 c0a vddd 0 sg13g2_buf_1
xbc3 c3 c3a vddd 0 sg13g2_buf_1
xlu0 c0 c0h c0hb vdda vddd 0 level_up
xlu1 c1 c1h c1hb vdda vddd 0 level_up
xlu2 c2 c2h c2hb vdda vddd 0 level_up
xlu3 c3 c3h c3hb vdda vddd 0 level_up

* B: 5 mV above and below the code 8 level on alternate clocks
vb bsrc 0 pulse({bmid-0.005} {bmid+0.005} 0.8u 2n 2n 498n 1u)
rbsrc bsrc b 1k
cb b 0 1p

* oscillator output stand-in: 6 MHz at VDDA with 2 ns edges through 2 kohm
vosc oscs 0 pulse(0 {vdd} 1u 2n 2n 80n 166n)
rosc oscs osch 2k

* blocks
xck clkh phi1e phi1e_b phi1 phi1_b phi2 clkc vdda_ck 0 clkgen
xdac c0h c1h c2h c3h c0hb c1hb c2hb c3hb vth vbn vdda_d 0 dac
xs b vth vs vths phi1e phi1 phi1_b phi2 vbp vdda_s 0 sampler
xc vs vths clkc dec vdda_c 0 comparator
xld dec decl vdda_ld vddd_ld 0 level_down
xbdec decb decl vddd 0 sg13g2_buf_1
xldo osch oscl vdda vddd 0 level_down
xbosc oscb oscl vddd 0 sg13g2_buf_1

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
xw_decl decl 0 cparasitic c=5f
xw_decb decb 0 cparasitic c=5f
xw_osch osch 0 cparasitic c=10f
xw_oscl oscl 0 cparasitic c=5f
xw_oscb oscb 0 cparasitic c=5f
xw_vbp vbp 0 cparasitic c=10f
xw_vbn vbn 0 cparasitic c=10f

.control
set num_threads=1
save v(clk) v(clkh) v(phi1e) v(phi1) v(phi1_b) v(phi2) v(clkc) v(dec) v(decl) v(osch) v(oscl) v(vth) v(vdda) v(vddd)
save i(vilu) i(vick) i(vis) i(vic) i(vid) i(vild) i(vildd)

* centre B on the code 8 level, from a short run: the operating point of the whole chain does not converge
tran 1n 1.5u uic
meas tran pe_vt find v(vth) at=1.5u
set vthv = $&pe_vt
alterparam bmid = $vthv
reset
tran 1n 10u uic

let ha = v(vdda)[0] / 2
let hd = v(vddd)[0] / 2
let lo = 0.1 * v(vdda)[0]
let hi = 0.9 * v(vdda)[0]

* shifters, clock edge 3 (2 us)
meas tran pe_clk when v(clk)=$&hd rise=3
meas tran pe_clkh when v(clkh)=$&ha rise=1 td=$&pe_clk
meas tran pe_clkf when v(clk)=$&hd fall=3
meas tran pe_clkhf when v(clkh)=$&ha fall=1 td=$&pe_clkf
let level_up_rise_ns = 1e9 * (pe_clkh - pe_clk)
let level_up_fall_ns = 1e9 * (pe_clkhf - pe_clkf)

* phases after the rising edge
meas tran pe_e when v(phi1e)=$&ha fall=1 td=$&pe_clk
meas tran pe_1 when v(phi1)=$&ha fall=1 td=$&pe_clk
meas tran pe_2 when v(phi2)=$&ha rise=1 td=$&pe_clk
meas tran pe_c when v(clkc)=$&ha rise=1 td=$&pe_clk
let phi1e_ns = 1e9 * (pe_e - pe_clkh)
let phi1_after_phi1e_ns = 1e9 * (pe_1 - pe_e)
let phi2_ns = 1e9 * (pe_2 - pe_clkh)
let clkc_ns = 1e9 * (pe_c - pe_clkh)
let clkc_from_clk_ns = 1e9 * (pe_c - pe_clk)

* non-overlap at 10 and 90 % of VDDA
meas tran pe_1lo when v(phi1)=$&lo fall=1 td=$&pe_clk
meas tran pe_1bhi when v(phi1_b)=$&hi rise=1 td=$&pe_clk
meas tran pe_2lo when v(phi2)=$&lo rise=1 td=$&pe_clk
meas tran pe_2lof when v(phi2)=$&lo fall=1 td=$&pe_clkf
meas tran pe_elo when v(phi1e)=$&lo rise=1 td=$&pe_clkf
meas tran pe_1lor when v(phi1)=$&lo rise=1 td=$&pe_clkf
meas tran pe_1bhif when v(phi1_b)=$&hi fall=1 td=$&pe_clkf
let nonoverlap_rise_ns = 1e9 * (pe_2lo - max(pe_1lo, pe_1bhi))
let nonoverlap_fall_ns = 1e9 * (min(pe_elo, min(pe_1lor, pe_1bhif)) - pe_2lof)
let nonoverlap_ns = min(nonoverlap_rise_ns, nonoverlap_fall_ns)
meas tran pe_cf when v(clkc)=$&ha fall=1 td=$&pe_clkf
let clkc_fall_ns = 1e9 * (pe_cf - pe_clkhf)

* comparator at 5 mV, decision at every clock up to code 0
let tdmax = 0
let k = 3
while k < 12
  meas tran pe_ck when v(clkc)=$&ha rise=$&k
  meas tran pe_dk when v(dec)=$&ha cross=1 td=$&pe_ck
  let td = pe_dk - pe_ck
  if td > tdmax and td < 100n
    let tdmax = td
  end
  let k = k + 1
end
let decision_ns = 1e9 * tdmax

* level_down on DEC and on the oscillator stand-in
meas tran pe_dr when v(dec)=$&ha rise=2
meas tran pe_dlr when v(decl)=$&hd rise=1 td=$&pe_dr
meas tran pe_df when v(dec)=$&ha fall=2
meas tran pe_dlf when v(decl)=$&hd fall=1 td=$&pe_df
let level_down_rise_ns = 1e9 * (pe_dlr - pe_dr)
let level_down_fall_ns = 1e9 * (pe_dlf - pe_df)
meas tran pe_or when v(osch)=$&ha rise=3
meas tran pe_olr when v(oscl)=$&hd rise=1 td=$&pe_or
meas tran pe_of when v(osch)=$&ha fall=3
meas tran pe_olf when v(oscl)=$&hd fall=1 td=$&pe_of
let osc_down_rise_ns = 1e9 * (pe_olr - pe_or)
let osc_down_fall_ns = 1e9 * (pe_olf - pe_of)

* dac levels at the end of each code, settling after the step to code 15
meas tran dac_code8_v find v(vth) at=6.05u
meas tran dac_code0_v find v(vth) at=8.05u
meas tran dac_code15_v find v(vth) at=10u
let dac_lsb_mv = 1000 * (dac_code15_v - dac_code0_v) / 15
let dac_centre_v = (dac_code15_v + dac_code0_v) / 2
let vset = dac_code15_v - 0.001
meas tran pe_set when v(vth)=$&vset rise=1 td=8.1u
let dac_settle_ns = 1e9 * (pe_set - 8.1u)
meas tran pe_dec0 find v(dec) at=8.05u
meas tran pe_dec15 find v(dec) at=10u
let dec_code0 = floor(pe_dec0 / v(vdda)[0] + 0.5)
let dec_code15 = floor(pe_dec15 / v(vdda)[0] + 0.5)

* block currents over four clocks at code 8
meas tran pe_ilu avg i(vilu) from=2u to=4u
meas tran pe_ick avg i(vick) from=2u to=4u
meas tran pe_is avg i(vis) from=2u to=4u
meas tran pe_ic avg i(vic) from=2u to=4u
meas tran pe_id avg i(vid) from=2u to=4u
meas tran pe_ild avg i(vild) from=2u to=4u
meas tran pe_ildd avg i(vildd) from=2u to=4u
let level_up_ua = 1e6 * pe_ilu
let clkgen_ua = 1e6 * pe_ick
let sampler_ua = 1e6 * pe_is
let comparator_ua = 1e6 * pe_ic
let dac_ua = 1e6 * pe_id
let level_down_ua = 1e6 * pe_ild
let level_down_vddd_ua = 1e6 * pe_ildd

echo "level_up_rise_ns = $&level_up_rise_ns"
echo "level_up_fall_ns = $&level_up_fall_ns"
echo "phi1e_ns = $&phi1e_ns"
echo "phi1_after_phi1e_ns = $&phi1_after_phi1e_ns"
echo "phi2_ns = $&phi2_ns"
echo "clkc_ns = $&clkc_ns"
echo "clkc_from_clk_ns = $&clkc_from_clk_ns"
echo "clkc_fall_ns = $&clkc_fall_ns"
echo "nonoverlap_rise_ns = $&nonoverlap_rise_ns"
echo "nonoverlap_fall_ns = $&nonoverlap_fall_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "decision_ns = $&decision_ns"
echo "level_down_rise_ns = $&level_down_rise_ns"
echo "level_down_fall_ns = $&level_down_fall_ns"
echo "osc_down_rise_ns = $&osc_down_rise_ns"
echo "osc_down_fall_ns = $&osc_down_fall_ns"
echo "dac_code0_v = $&dac_code0_v"
echo "dac_code8_v = $&dac_code8_v"
echo "dac_code15_v = $&dac_code15_v"
echo "dac_lsb_mv = $&dac_lsb_mv"
echo "dac_centre_v = $&dac_centre_v"
echo "dac_settle_ns = $&dac_settle_ns"
echo "dec_code0 = $&dec_code0"
echo "dec_code15 = $&dec_code15"
echo "level_up_ua = $&level_up_ua"
echo "clkgen_ua = $&clkgen_ua"
echo "sampler_ua = $&sampler_ua"
echo "comparator_ua = $&comparator_ua"
echo "dac_ua = $&dac_ua"
echo "level_down_ua = $&level_down_ua"
echo "level_down_vddd_ua = $&level_down_vddd_ua"
.endc

.end
