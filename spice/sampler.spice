* sampler: buffered bottom-plate track and hold of B, with an identical path for the DAC level

.subckt sampler B VTH VS VTHS PHI1E PHI1 PHI1_B PHI2 VBP VDDA VSS

* followers: 10 uA each from two VBP units, body tied to source so both shifts match
xfb VSS B VFB VFB sg13_hv_pmos w=8u l=1u
xib1 VFB VBP VDDA VDDA sg13_hv_pmos w=4u l=2u
xib2 VFB VBP VDDA VDDA sg13_hv_pmos w=4u l=2u
xft VSS VTH VFT VFT sg13_hv_pmos w=8u l=1u
xit1 VFT VBP VDDA VDDA sg13_hv_pmos w=4u l=2u
xit2 VFT VBP VDDA VDDA sg13_hv_pmos w=4u l=2u

* input switches
xsbn VS PHI1 VFB VSS sg13_hv_nmos w=1u l=0.45u
xsbp VS PHI1_B VFB VDDA sg13_hv_pmos w=2u l=0.45u
xstn VTHS PHI1 VFT VSS sg13_hv_nmos w=1u l=0.45u
xstp VTHS PHI1_B VFT VDDA sg13_hv_pmos w=2u l=0.45u

* sampling capacitors, top plate to the comparator
xcsb VS BPB cap_cmim w=11.5u l=11.5u
xcst VTHS BPT cap_cmim w=11.5u l=11.5u

* bottom plates: PHI1E opens them first, PHI2 ties them back for the decision. Wide, since B's
* reset edge reaches the plate through the closed input switch and Cs under PHI1E, and the
* comparator's kick under PHI2: the StrongARM's inputs pull VS down about 0.15 V as CLKC rises,
* more for a higher sample, and a 4 um PHI2 switch let the plate follow 40 mV below VSS at the
* top of the range (3.64 V across it at fast); 10 um keeps that within 15 mV.
xbeb BPB PHI1E VSS VSS sg13_hv_nmos w=10u l=0.45u
xbhb BPB PHI2 VSS VSS sg13_hv_nmos w=10u l=0.45u
xbet BPT PHI1E VSS VSS sg13_hv_nmos w=10u l=0.45u
xbht BPT PHI2 VSS VSS sg13_hv_nmos w=10u l=0.45u

* wire loads
xw_b B VSS cparasitic c=10f
xw_vth VTH VSS cparasitic c=10f
xw_vfb VFB VSS cparasitic c=5f
xw_vft VFT VSS cparasitic c=5f
xw_vs VS VSS cparasitic c=5f
xw_vths VTHS VSS cparasitic c=5f
xw_bpb BPB VSS cparasitic c=8f
xw_bpt BPT VSS cparasitic c=8f

.ends sampler
