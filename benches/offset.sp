* offset: input-referred offset of sampler and comparator, binary search of B against VTH

.param vdd=3.3 vdig=1.2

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
.include spice/bias.spice
.include spice/dac.spice

.option method=gear reltol=1e-4

* a start for the comparator in reset with DEC low, since its output latch is bistable and the
* operating point failed at fast sample 3 after gmin and source stepping
.nodeset v(xc.op)={vdd} v(xc.om)={vdd} v(xc.xp)={vdd} v(xc.xm)={vdd} v(xc.set)=0 v(xc.rst)=0
.nodeset v(xc.q)=0 v(xc.qb)={vdd} v(xc.qd)={vdd} v(dec)=0 v(decl)=0

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdig}

* bench reference current with its source resistance
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* trim code 4 and EN on pins
rt0 trim0 0 10k
rt1 trim1 0 10k
rt2 trim2 vdda 10k
ren en_h vdda 10k
renb en_hb 0 10k

* code 8
rc0 c0 0 10k
rc1 c1 0 10k
rc2 c2 0 10k
rc3 c3 vdda 10k
rc0b c0b vdda 10k
rc1b c1b vdda 10k
rc2b c2b vdda 10k
rc3b c3b 0 10k

* one sampling edge at 100 ns, CLK low at the operating point
vclk clks 0 pulse(0 {vdig} 100n 0.2n 0.2n 250n 500n)
rclk clks clka 200
xbclk clk clka vddd 0 sg13g2_buf_1
xluclk clk clkh clkhb vdda vddd 0 level_up

* B: C2 behind a short rppd, as the sawtooth holds it between resets, moved about VTH by the search
vb bsrc 0 dc 0
xrb bsrc b 0 rppd w=0.5u l=2u
xcb b 0 cap_cmim w=25u l=25u

* blocks
xbias iref en_h en_hb trim0 trim1 trim2 vbp vbn vbni vbnc vdda 0 bias
xdac c0 c1 c2 c3 c0b c1b c2b c3b vth vbn vdda 0 dac
xck clkh phi1e phi1e_b phi1 phi1_b phi2 clkc vdda 0 clkgen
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
xw_vbp vbp 0 cparasitic c=15f
xw_vbn vbn 0 cparasitic c=15f
xw_c0 c0 0 cparasitic c=5f
xw_c1 c1 0 cparasitic c=5f
xw_c2 c2 0 cparasitic c=5f
xw_c3 c3 0 cparasitic c=5f
xw_c0b c0b 0 cparasitic c=5f
xw_c1b c1b 0 cparasitic c=5f
xw_c2b c2b 0 cparasitic c=5f
xw_c3b c3b 0 cparasitic c=5f
xw_decb decb 0 cparasitic c=5f

.control
set num_threads=1
* 10 Gohm shunts give the switch and latch nodes a dc path, without which the operating point fails
option rshunt=1e10
save v(dec) v(vdda) v(vth)

* the threshold at code 8, which every trial of B is set against
op
let vth_code8_v = v(vth)
set vth_dc = $&vth_code8_v
echo "vth_code8_v = $&vth_code8_v"
* the search's vectors live in the constants plot, where every later transient still finds them
setplot const

* B minus VTH in volts, halved eight times from 256 mV down to 1 mV
let low = -0.128
let high = 0.128
let low_seen = 0
let high_seen = 0
let step = 0
let undecided = 0
while step < 8
  let trial = (low + high) / 2
  let level_b = $vth_dc + trial
  alter vb dc = $&level_b
  tran 0.5n 200n
  meas tran os_dec find v(dec) at=180n
  let level = os_dec / v(vdda)[0]
  if level > 0.2 and level < 0.8
    let undecided = undecided + 1
  end
  let one = 0
  if level > 0.5
    let one = 1
  end
  if one = 1
    let high = trial
    let high_seen = 1
  else
    let low = trial
    let low_seen = 1
  end
  let step = step + 1
end
rusage time

if undecided > 0
  echo "Error: $&undecided decisions ended between the rails"
else
  * a bound that no decision has moved was never tried
  if low_seen + high_seen < 2
    echo "Error: the decision does not change between -128 and +128 mV of B against VTH"
  else
    let input_mv = 1000 * (low + high) / 2
    echo "input_mv = $&input_mv"
  end
end
.endc

.end
