# Tanseed

Tanseed is a random-bit source for IHP SG13G2. A CMOS chaos multivibrator runs freely at about 11 MHz. Its timing capacitor C1 is discharged by an NMOS whose gate is the held state v_c on C3, so the state of one cycle sets the width of the next pulse. The sawtooth on C2 (node B) peaks in proportion to that width and recharges C3 through a source follower, while a trimmed current sink lowers it. The return map of v_c is chaotic. Node B is sampled once per 500 ns clock, compared with the threshold of a 4-bit rppd DAC, and the decision leaves the IP as one raw bit per clock. At start-up the calibrator searches the DAC code that makes ones and zeros equally likely.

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

Every row of the specification as signoff judges it. Figures come from the schematic with estimated wire loads (block 1 is not drawn yet), from runs of `signoff sim` named in each cell. A dash means the corner was not run or the part is not built; such rows are listed in signoff/pending.

RESULTS_TABLE

## Set-up and use

On a fresh machine of the chip kind, from the project's root:

    make setup        # Debian packages the project needs; checks the image's ngspice, Icarus, signoff and kit
    make build        # the calibrator's co-simulation image for ngspice

Then:

    make demo         # the whole circuit at tt: prints the search trace and the bits
    make check        # the Tcl and Icarus tests, then signoff run on every configuration in signoff/

`make check` is what CI runs (.ci/run). It ends with a line 'N passed, N failed' and prints the open items of signoff/pending.

The project needs `signoff`, the sign-off command installed on the machine. It judges what the project builds and builds nothing itself. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list, which is the state of this project while rows remain open.

The measurements are Tcl (measure/, tcltest tests in tests/). The layout script, when it lands, is KLayout Python, since KLayout has no Tcl binding.

## Ports

| Port | Domain | Function |
|---|---|---|
| VDDA | 3.0 to 3.6 V | analog supply |
| VDDD | 1.08 to 1.32 V | logic supply |
| VSS | 0 V | ground |
| IREF | VDDA | reference current, 10 uA into the pin |
| EN | VDDD | enables bias and multivibrator; low holds C1, C2 and C3 discharged, resets the calibrator and drops DONE |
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
| measure/ | Tcl measurements: wrdata reader, cycles, return map, periodic fit, map fit and Lyapunov exponent, trim rule, search audit |
| rtl/ | calibrator.sv and its d_cosim shell |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tcltest tests, the calibrator's Icarus test, tests/cases/ |
| doc/ | design review table and design failure notes |
| tools/ | set-up and check scripts |

## CPU time

CPU_TABLE
