* opabias_core: the reference core, the block that is drawn: beta-multiplier reference with
* its start-up and cascode bias (opabias_ref) and the 7-bit trim DAC (opabias_dac) on its
* mirror. ITRIM = I0 * (76 + code + HALF/2) / 127.
*
* Ports: VDD VSS D0 D1 D2 D3 D4 D5 D6 HALF ITRIM VBP VBPC PD VBPR
.include opabias_ref.sp
.include opabias_dac.sp
.subckt opabias_core VDD VSS D0 D1 D2 D3 D4 D5 D6 HALF ITRIM VBP VBPC PD VBPR
XREF VDD VSS PD VBP VBPC VBPR opabias_ref
XDAC VDD VSS VBP VBPC D0 D1 D2 D3 D4 D5 D6 HALF ITRIM opabias_dac
.ends opabias_core
