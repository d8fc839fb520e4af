* dac: the dac core with its replica loop closed, D on the pass gate

.subckt dac C0 C1 C2 C3 C0B C1B C2B C3B VTH VBN VDDA VSS
xcore C0 C1 C2 C3 C0B C1B C2B C3B VTH VBN VDDA VSS D D dac_core
.ends dac
