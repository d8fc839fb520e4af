* dac_loop: stability of the dac string current loop at code 8

.param vdd=3.3 vdig=1.2

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include spice/dac_core.spice

.option method=gear reltol=1e-4

* supply
VDDA vdda 0 {vdd}

* bias unit as the bias block makes it
ibn vdda vbn 5u
rbn vdda vbn 10meg
xbn vbn vbn 0 0 sg13_hv_nmos w=2u l=2u
xw_vbn vbn 0 cparasitic c=10f

* the multivibrator's mirror on VBN
xmin vdda vbn 0 0 sg13_hv_nmos w=2u l=2u

* code 8
rc0 c0 0 10k
rc1 c1 0 10k
rc2 c2 0 10k
rc3 c3 vdda 10k
rc0b c0b vdda 10k
rc1b c1b vdda 10k
rc2b c2b vdda 10k
rc3b c3b 0 10k

* dac core, its loop closed through the probe between D and the pass gate DG
xdac c0 c1 c2 c3 c0b c1b c2b c3b vth vbn vdda 0 d dg dac_core

* follower gate on the threshold
xw_vth vth 0 cparasitic c=10f

* loop probe
vsense d pa 0
iinject 0 pa dc 0 ac 0
vinject dg pa dc 0 ac 1

.control
set num_threads=1

* middlebrook double injection: voltage run, then current run
ac dec 50 10 10g
let tv = -v(pa) / v(dg)
alter iinject acmag = 1
alter vinject acmag = 0
ac dec 50 10 10g
let ti = i(vsense) / i(vinject)

let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1

let loop_gain_db = loop_db[0]
let crossover_mhz = unity_hz / 1e6
let phase_margin_deg = 180 + unity_deg
echo "loop_gain_db = $&loop_gain_db"
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
