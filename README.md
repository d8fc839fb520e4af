# Tanseed

Tanseed is a random-bit source for IHP SG13G2. A CMOS chaos multivibrator runs freely at about 7.6 MHz. Its timing capacitor C1 is discharged by an NMOS whose gate is the held state v_c on C3, so the state of one cycle sets the width of the next pulse. The sawtooth on C2 (node B) peaks in proportion to that width and recharges C3 through a source follower, while a trimmed current sink lowers it. The return map of v_c is chaotic. Node B is sampled once per 500 ns clock, compared with the threshold of a 4-bit rppd DAC, and the decision leaves the IP as one raw bit per clock. At start-up the calibrator searches the DAC code that makes ones and zeros equally likely.

The analog blocks are sg13_hv devices at VDDA (3.0 to 3.6 V), the logic is SystemVerilog for sg13g2_stdcell at VDDD (1.08 to 1.32 V), over 0 to 85 C.

```
 IREF -> bias (mirrors, TRIM[2:0]) --VBP, VBN, VBNI, VBNC--> multivibrator (C1, C2, C3, Mpw, Mc, Md)
                                                               | B              | OSC_H
 CLK --> level_up --> clkgen --PHI1E, PHI1, PHI2, CLKC--> sampler (PMOS follower, bottom-plate Cs, replica Cs)
                                                               | VS, VTHS
                                                               v
 CODE[3:0] <-- calibrator (SystemVerilog, VDDD) <-- level_down <-- comparator (StrongARM, SR latch)
 CODE --> level_up (x4) --> dac (rppd string, switch tree) --VTH--> sampler
 OSC_H --> level_down --> OSC
```

## Results

Every row as signoff judges it, from one whole run of .ci/run (`make check`, with `signoff run signoff/tanseed.toml`) on a clean clone of commit 4390338, all on the schematic with estimated wire loads, before block 1 was drawn. The rows have not been rerun since block 1's extracted netlist replaced its schematic. The table is the output of `tclsh tools/results.tcl build/signoff/tanseed/spec/values.csv`. A range covers the nominal run and the five mismatch samples of a row that has them. A dash means no value: the corner is not in the row or the bench is not built. Every unmet row is listed in signoff/pending with its reason, so the verdict is SIGNOFF OPEN, not PASS.

| Row | Limit | tt | slow | fast | Unit | From |
|---|---|---|---|---|---|---|
| orbit_no_short_period | min 5 | 0.932 to 120.7 | 12.46 to 108.2 | 0.545 to 62.73 | mV | schematic |
| map_lyapunov | min 0.25 | 0.5356 | 0.47 | 0.4721 | 1/cycle | schematic |
| cycle_rate_slow | min 4 | - | 10.58 | - | MHz | schematic |
| startup_time | max 2 | 0.3018 | 0.3312 | 0.2786 | us | schematic |
| calibration_time | max 40 | 37.98 | 37.98 | 37.98 | us | schematic |
| calibration_decisions | max 0 | 0 | 0 | 0 |  | schematic |
| bits_both_values | min 1, max 63 | 29 | 21 | 31 |  | schematic |
| function_typical | min 0.25, max 0.75 | 0.4531 | - | - |  | schematic |
| supply_current | max 200 | 90.17 | - | - | uA | schematic |
| model_ones_fraction | min 0.44, max 0.56 | - | - | - |  | not run |
| model_rate_agreement | max 5 | - | - | - |  | not run |
| dac_step | max 3 | - | - | - |  | not run |
| model_lag1_stretch | max 0.05 | - | - | - |  | not run |
| model_ones_stretch | min 0.48, max 0.52 | - | - | - |  | not run |
| logic_bench | max 0 | - | - | - |  | not run |
| logic_reset | max 0 | - | - | - |  | not run |
| flow_violations | max 0 | - | - | - |  | not run |
| flow_setup_slow | min 0 | - | - | - |  | not run |
| flow_hold_slow | min 0 | - | - | - |  | not run |
| flow_setup_fast | min 0 | - | - | - |  | not run |
| flow_hold_fast | min 0 | - | - | - |  | not run |
| rails_over_vdda | max 300 | 246.5 | 207.6 | 287.1 | mV | schematic |
| rails_under_vss | max 300 | 175.8 | 158.7 | 184 | mV | schematic |
| level_up_slow_high_vdda | max 3 | - | 1.552 | - | ns | schematic |
| level_up_slow_high_vdda_rise | max 3 | - | 0.835 | - | ns | schematic |
| level_up_fast_low_vdda | max 3 | - | - | 1.313 | ns | schematic |
| dac_loop_stability | min 45 | 74.77 | 75.85 | 73.96 | deg | schematic |

Three rows were added after that run and were measured on the schematic with `signoff sim` alone, at every corner. comparator_offset has five mismatch samples at each corner, and its range covers them. rails_device_voltage is unmet at fast and stands in signoff/pending.

| Row | Limit | tt | slow | fast | Unit | From |
|---|---|---|---|---|---|---|
| rails_device_voltage | max 3.63 | 3.547 | 3.208 | 3.887 | V | schematic |
| comparator_offset | min -35, max 35 | -9.5 to 12.5 | -11.5 to 12.5 | -8.5 to 12.5 | mV | schematic |
| dac_loop_start | max 5 | 0 | 0 | 0 | us | schematic |

The offset bench finds the input-referred offset of sampler and comparator by a binary search of B against VTH to 1 mV, one clocked decision from the operating point per step. Sixteen samples at each corner gave a sigma of 7.5, 8.3 and 7.2 mV at tt, slow and fast (-17.5 to 14.5 mV in all), and the nominal runs gave -0.5 mV. The LSB is 40.0 mV at tt, 43.1 mV at slow and 35.9 mV at fast, so the limit of one LSB at fast is four to five sigma. The DAC's replica loop settles with VTH within 1% of its final value 6.3 to 8.2 us into the 10 us supply ramp, and its gate D follows the supply until the ramp ends, so dac_loop_start is zero at every corner. The largest device voltage is always between SP and VSS, at the first recharge of C1 after EN, where the rails bench also finds the largest excursion above VDDA.

The planted fault signoff/faults/iref_diode_width.patch draws the IREF diode units 60 um wide, and startup_time catches it at every corner (2.18, 2.60 and 3.05 us at fast, tt and slow). It was checked with `signoff run --only faults` in a copy whose configuration kept the startup bench alone, because the faults check run by itself first runs every row of the clean project.

The whole circuit runs at every corner with the calibrator co-simulated: EN and RST_N are released together, the 16-sample search ends 37.98 us after reset with every logged count and decision matching the raw bit, and the 64 bits after DONE hold both values. The search ended at code 3 at tt, 1 at slow and 4 at fast, so the DAC window still sits near its lower wall at slow. orbit_no_short_period is still unmet: the fast nominal record and two fast and two tt samples settle near short orbits.

## Layout of block 1

Block 1 is drawn by layout/multivibrator.py from the kit's SG13_dev PCells (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, ptap1 and ntap1). Each run reads the devices, sizes and nets of `.subckt multivibrator` in spice/multivibrator.spice, so a new size, or an added transistor or MIM unit, needs no edit of the script. The script stops with a message on a device kind it can't place, a body or bottom plate on a net its floorplan doesn't hold, a size off the 10 nm grid, or a port that nothing reaches. `make build` writes build/gds/multivibrator.gds, and `make render` redraws doc/multivibrator_layout.png from it with layout/render.py.

![Layout of block 1](doc/multivibrator_layout.png)

The NMOS row sits above the MIM array, and the PMOS row above it in one NWell, each in the order of the netlist, so the functional groups stay together and xmd stands beside xmdc in the same orientation. A transistor wider than 8 um is split into fingers on the 10 nm grid. Between the two rows a channel holds one Metal3 track for each net: PMOS terminals drop to it on Metal2 and NMOS terminals rise on Metal4. The supplies take the outer tracks, and the tracks of B, C and T keep 1.2 um from their neighbours, since T's recharge edge coupled into the Schmitt trigger's inner node SP when they were packed at 0.32 um (320 mV over VDDA at tt in the rails bench).

The 24 MIM units form a 6 x 4 array inside a ring of 24 dummy units, whose top plates are joined on TopMetal1 and tied to the shared bottom plate, which is VSS. In the lower two rows C3 fills from the left and C2 from the right, with one unit of C1 at the left end of the second row. The upper two rows are the lower ones turned by 180 degrees, so C1, C2 and C3 share one centroid, and C2 and C3 face each other only where their quadrants meet, which keeps the coupling between B and C low. TopMetal2 lanes carry each plate net to a riser at each side of the array, which drops to its track at the end of the channel. A unit count with no array of even rows gets spare dummy slots at the row ends.

A ptap strip lies under the NMOS row, so no N+ area outside the NWell is more than 10 um from a substrate tie, an ntap strip lies over the PMOS row, and a ptap guard ring runs around the block. Every port is labelled on Metal3 at the block's edge:

| Edge | Ports |
|---|---|
| left | VDDA, OSC_H, EN_H, VSS |
| right | B, VBNI, VBNC, VBN, EN_HB, C |

signoff/multivibrator.toml is the analog configuration of block 1 alone. It repeats the three corners of the locked limits, which it can't include, since those set kind models. Its row runs the start-up bench on the extracted block, its goal holds the area to the budget, and its [[fault]] applies signoff/faults/c3_unit_floating.patch, which leaves one C3 unit's top plate floating. Results of `signoff run signoff/multivibrator.toml -j 2`, which ends with SIGNOFF PASS:

| Check | Result |
|---|---|
| drc, main and extra rules of the kit's KLayout deck | no violation |
| lvs | 56 devices and 10 ports match, the 24 dummies dropped as shorted |
| area | 10,811 um2 (101.4 x 106.6 um), against a target of 6,000 and a budget of 12,000 |
| wiring | 316.4 fF |
| startup_extracted (max 2 us) | 0.296 to 0.350 us over tt, slow and fast |
| fault c3_unit_floating | caught by lvs |

The run takes about 2 minutes on two cores and 3 minutes of CPU, of which the three start-up runs take 145 s and the kit's DRC deck 17 s. `signoff extract signoff/multivibrator.toml multivibrator` writes the extracted netlist to build/extracted/multivibrator.spice in 2 s.

The extracted wire loads are far above the estimates that the schematic carried before:

| Net | Estimate (fF) | Extracted (fF) |
|---|---|---|
| T | 4 | 51.3 |
| B | 10 | 78.9 |
| C | 6 | 74.1 |
| Y | 2 | 24.4 |
| G | 3 | 20.0 |
| R | 3 | 16.5 |
| SP | 1 | 11.6 |
| SN | 1 | 16.1 |
| GN | 0.5 | 6.0 |
| PD | 2 | 43.5 |
| MD | 1 | 7.4 |
| OSC_H | 2 | 12.5 |

Of these, 14.8 fF couple B to C and 8.8 fF couple C to T. Single runs of the models configuration on this layout gave rails excursions of 244 mV over VDDA and 187 mV under VSS at tt (282 and 190 mV at fast), and in the orbit bench at tt a Lyapunov exponent of 0.57 per cycle and a cycle rate of 9.93 MHz at trim code 7. An earlier layout with the plate tracks packed tightly gave -0.016 per cycle at trim code 6, so the map rows are sensitive to these loads and must be rerun.

## Set-up and use

On a fresh machine of the chip kind, from the project's root:

    make setup        # Debian packages the project needs; checks the image's ngspice, Icarus, KLayout, signoff and kit
    make build        # the calibrator's co-simulation image for ngspice and the layout of block 1

Then:

    make demo         # the whole circuit at tt: prints the search trace and the bits
    make check        # the Tcl and Icarus tests, then signoff run on every configuration in signoff/
    make render       # doc/multivibrator_layout.png from the layout of block 1

`make check` is what CI runs (.ci/run). It ends with a line 'N passed, N failed' and prints the open items of signoff/pending.

The project needs `signoff`, the sign-off command installed on the machine. It judges what the project builds and builds nothing itself. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list, which is the state of this project while rows remain open.

The measurements are Tcl (measure/, tcltest tests in tests/). The layout script layout/rules.py is KLayout Python, since KLayout has no Tcl binding, and runs under $PYTHON_EXE:

    make rules        # layout/rules.py on build/gds/multivibrator.gds, top cell multivibrator

It measures the latch-up rule and the wide-metal spacing rules below on a drawn layout, with the layers of the kit's layer map. It prints one line a violation with the rule, the layer and the bounding box in um, then `rules: N violations`. The exit status is 0 when the layout is clean, 1 on violations and 2 when the file cannot be read, the cell is missing or the cell is empty.

| Rule | Layer | Wide line | Parallel run | Limit |
|---|---|---|---|---|
| LU.b | N+ Activ outside NWell | | | within 20 um of a substrate tie (pSD Activ outside NWell) |
| M1.e | Metal1 | over 0.3 um | over 1 um | space 0.22 um |
| M2.e to M5.e | Metal2 to Metal5 | over 0.39 um | over 1 um | space 0.24 um |
| M1.f to M5.f | Metal1 to Metal5 | over 10 um | over 10 um | space 0.6 um |
| TM2.bR | TopMetal2, outside IND | over 5 um | over 50 um | space 5 um |

LU.b reports the parts of N+ Activ that lie farther than 20 um from every tie. The reach is a 64-sided polygon with its corners on the circle, so between the corners it falls up to 24 nm short and errs towards a violation. The parallel run is the overlap of two facing edges, so a neighbour broken into short edges is not counted as one run.
The measurements are Tcl (measure/, tcltest tests in tests/). The layout scripts are KLayout Python, since KLayout has no Tcl binding.

## Ports

| Port | Domain | Function |
|---|---|---|
| VDDA | 3.0 to 3.6 V | analog supply |
| VDDD | 1.08 to 1.32 V | logic supply |
| VSS | 0 V | ground |
| IREF | VDDA | reference current, 10 uA into the pin |
| EN | VDDD | enables bias and multivibrator; low holds C1, C2 and C3 discharged, resets the calibrator and drops DONE; must rise no later than the release of RST_N |
| TRIM[2:0] | VDDA, static | I_bias = (4 + TRIM) x 62.5 nA; a change needs a reset |
| CLK | VDDD | 2 MHz clock; B is sampled at the rising edge |
| RST_N | VDDD | asynchronous reset, released synchronously |
| LONG | VDDD | 1024 samples per search step when high, 16 when low, captured at reset release |
| BIT | VDDD | calibrated raw bit, one per clock, valid while DONE is high |
| DONE | VDDD | calibration finished and EN high |
| RANGE | VDDD | the search ended at code 0 or 15 |
| CODE[3:0] | VDDD | threshold code in use |
| LOG_COUNT[10:0], LOG_STROBE | VDDD | ones counted in the step that just ended, and its strobe |
| OSC | VDDD | multivibrator output, for production trim and test |

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and spice/tanseed.spice, which wires the IP with the calibrator in d_cosim |
| benches/ | ngspice decks and Tcl command benches |
| measure/ | Tcl measurements: wrdata and binary raw readers, cycles, return map, periodic fit, map fit and Lyapunov exponent, trim rule, search audit, device terminal pairs of a subcircuit |
| rtl/ | calibrator.sv and its d_cosim shell |
| signoff/ | the configurations, the locked limits, the pending list and the planted fault patches |
| layout/ | KLayout Python layout scripts: rules.py measures LU.b and the wide-metal spacing rules |
| tests/ | tcltest tests, the calibrator's Icarus test, tests/cases/ |
| doc/ | design review table and design failure notes |
| layout/ | the layout script of block 1 and the script that renders it |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | tcltest tests, the calibrator's Icarus test, tests/cases/, and tests/faults/ with the planted faults |
| doc/ | design review table, design failure notes and the rendered layout of block 1 |
| tools/ | set-up and check scripts, the results table and the run times of a signoff run |

## CPU time

Minutes of each run in the same .ci/run, on 8 cores, from `tclsh tools/runtimes.tcl build/signoff/tanseed/spec`: the time from the start of each run to the last write of its log. Every run is one ngspice thread on a core of its own, so this is its CPU time. The whole check stays within the 190 CPU-minute budget, but each top run takes about twice its 15-minute share. The spec check took 2206 s of wall time.

| Bench | Run | Minutes |
|---|---|---|
| dac_loop | fast | 0.0 |
| dac_loop | slow | 0.0 |
| dac_loop | tt | 0.0 |
| orbit | fast | 3.3 |
| orbit | fast_sample_1 | 3.3 |
| orbit | fast_sample_2 | 3.4 |
| orbit | fast_sample_3 | 3.3 |
| orbit | fast_sample_4 | 3.4 |
| orbit | fast_sample_5 | 3.3 |
| orbit | slow | 3.5 |
| orbit | slow_sample_1 | 3.6 |
| orbit | slow_sample_2 | 3.7 |
| orbit | slow_sample_3 | 3.6 |
| orbit | slow_sample_4 | 3.5 |
| orbit | slow_sample_5 | 3.6 |
| orbit | tt | 3.4 |
| orbit | tt_sample_1 | 3.6 |
| orbit | tt_sample_2 | 3.7 |
| orbit | tt_sample_3 | 3.4 |
| orbit | tt_sample_4 | 3.5 |
| orbit | tt_sample_5 | 3.6 |
| periphery | fast_vdd_3.0_vdig_1.08 | 1.8 |
| periphery | slow_vdd_3.6_vdig_1.08 | 1.9 |
| rails | fast | 0.5 |
| rails | slow | 0.6 |
| rails | tt | 0.6 |
| startup | fast | 0.7 |
| startup | slow | 0.7 |
| startup | tt | 0.7 |
| top | fast | 29.7 |
| top | slow | 27.1 |
| top | tt | 28.8 |
| all | 32 runs | 155.5 |

The benches added since, timed from their run logs in `signoff sim`, take 0.7 to 0.9 minutes a corner for rails (its post script, which reads the raw file, takes 4 s of that), 0.12 to 0.13 minutes for dac_start, and 0.14 to 0.29 minutes for each of the 15 offset runs (3.5 minutes in all). The planted fault reruns startup at the three corners in about 0.35 minutes each.

The top bench runs gear at reltol 1e-4 with KLU, the block benches gear at reltol 1e-4. The top bench's time-out is 60 minutes, twice its longest run, and the others' 10 to 30.
