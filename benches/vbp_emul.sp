* vbp_emul: bench stand-in for opabias_ref's VBP until the reference exists.
* A diode-connected copy of the reference's PMOS mirror (127 units of w=0.42 l=8, the
* contract of the architecture, Blocks and ports) fed by an ideal 10.5 uA sink: each
* unit copy of VBP then carries I0/127, about 83 nA. A bench element, not a block.
.subckt vbp_emul VDD VSS VBP
XPE VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=127 mult=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
IE VBP VSS 10.5u
.ends vbp_emul
