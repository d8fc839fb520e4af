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

@RESULTS@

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
| area | 11,141 um2 (103.3 x 107.9 um), against a target of 6,000 and a budget of 12,000 |
| wiring | 316.4 fF |
| startup_extracted (max 2 us) | 0.296 to 0.350 us over tt, slow and fast |
| fault c3_unit_floating | caught by lvs |

The run takes about 2 minutes on two cores and 3 minutes of CPU, of which the three start-up runs take 145 s and the kit's DRC deck 17 s. `signoff extract signoff/multivibrator.toml multivibrator` writes the extracted netlist to build/extracted/multivibrator.spice in 2 s.

The extracted wire loads are far above the estimates that the schematic carried before the block was drawn:

| Net | Estimate (fF) | Extracted (fF) |
|---|---|---|
| T | 4 | 51.4 |
| B | 10 | 70.4 |
| C | 6 | 75.7 |
| Y | 2 | 23.9 |
| G | 3 | 23.6 |
| R | 3 | 16.4 |
| SP | 1 | 12.1 |
| SN | 1 | 16.4 |
| GN | 0.5 | 6.0 |
| PD | 2 | 39.0 |
| MD | 1 | 6.4 |
| OSC_H | 2 | 11.0 |
| QCH | 1 | 9.2 |
| PW | 1 | 5.2 |

Of these, 14.8 fF couple B to C and 9.1 fF couple C to T. They lower the cycle rate by about a fifth against the schematic and move the trim's choice, so every row of the models configuration that simulates block 1 is judged on this extracted netlist.

## Set-up and use

On a fresh machine of the chip kind, from the project's root:

    make setup        # Debian packages the project needs; checks the image's ngspice, Icarus, KLayout, signoff and kit
    make build        # the calibrator's co-simulation image for ngspice and the layout of block 1

Then:

    make demo         # the whole circuit at tt: prints the search trace and the bits
    make check        # the Tcl and Icarus tests, then signoff run on every configuration in signoff/
    make render       # doc/multivibrator_layout.png from the layout of block 1
    make rules        # the project's own LU.b and wide-metal measurement on block 1
    make crossings    # each block's shortest bench at the crossings of the ranges (doc/crossings.rst)
    make trim-study   # the trim's exponent over four 50-cycle segments a code, at tt and fast

`make check` is what CI runs (.ci/run). It ends with a line 'N passed, N failed' and prints the open items of signoff/pending.

The project needs `signoff`, the sign-off command installed on the machine. It judges what the project builds and builds nothing itself. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list, which is the state of this project while rows remain open.

The measurements are Tcl (measure/, tcltest tests in tests/). The layout scripts are KLayout Python, since KLayout has no Tcl binding: layout/multivibrator.py and layout/render.py run in `klayout -zz`, and layout/rules.py runs under $PYTHON_EXE. make check runs layout/rules.py on block 1 and counts it as one check. It measures the latch-up rule and the wide-metal spacing rules below on a drawn layout, with the layers of the kit's layer map. It prints one line a violation with the rule, the layer and the bounding box in um, then `rules: N violations`. The exit status is 0 when the layout is clean, 1 on violations and 2 when the file cannot be read, the cell is missing or the cell is empty.

| Rule | Layer | Wide line | Parallel run | Limit |
|---|---|---|---|---|
| LU.b | N+ Activ outside NWell | | | within 20 um of a substrate tie (pSD Activ outside NWell) |
| M1.e | Metal1 | over 0.3 um | over 1 um | space 0.22 um |
| M2.e to M5.e | Metal2 to Metal5 | over 0.39 um | over 1 um | space 0.24 um |
| M1.f to M5.f | Metal1 to Metal5 | over 10 um | over 10 um | space 0.6 um |
| TM2.bR | TopMetal2, outside IND | over 5 um | over 50 um | space 5 um |

LU.b reports the parts of N+ Activ that lie farther than 20 um from every tie. The reach is a 64-sided polygon with its corners on the circle, so between the corners it falls up to 24 nm short and errs towards a violation. The parallel run is the overlap of two facing edges, so a neighbour broken into short edges is not counted as one run.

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
| measure/ | Tcl measurements: wrdata and binary raw readers, cycles, return map, periodic fit, map fit, branch slopes and contracting zone, Lyapunov exponent, trim rule, search audit, device terminal pairs of a subcircuit |
| rtl/ | calibrator.sv and its d_cosim shell |
| layout/ | the layout script of block 1, the script that renders it, and rules.py, which measures LU.b and the wide-metal spacing |
| signoff/ | the configurations, the locked limits, the pending list and the planted fault patches |
| tests/ | tcltest tests, the calibrator's Icarus test, tests/cases/ |
| doc/ | datasheet, design review table, design failure notes, crossings, and the rendered layout of block 1 |
| tools/ | set-up and check scripts, the crossings script, the results table and the run times of a signoff run |

## CPU time

@CPU@
