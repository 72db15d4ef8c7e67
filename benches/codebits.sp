* codebits: bench helper. Makes the DAC's bit levels from one node: v(CODE) = code (0..127,
* swept by a source), v(HIN) = 0 or 1 for HALF. Each bit is VDD or 0 (behavioural, a bench
* element only).
.subckt codebits VDD VSS CODE HIN D0 D1 D2 D3 D4 D5 D6 HALF
BD0 D0 VSS V = v(VDD,VSS) * (floor((v(CODE)+0.25)/1) - 2*floor((v(CODE)+0.25)/2))
BD1 D1 VSS V = v(VDD,VSS) * (floor((v(CODE)+0.25)/2) - 2*floor((v(CODE)+0.25)/4))
BD2 D2 VSS V = v(VDD,VSS) * (floor((v(CODE)+0.25)/4) - 2*floor((v(CODE)+0.25)/8))
BD3 D3 VSS V = v(VDD,VSS) * (floor((v(CODE)+0.25)/8) - 2*floor((v(CODE)+0.25)/16))
BD4 D4 VSS V = v(VDD,VSS) * (floor((v(CODE)+0.25)/16) - 2*floor((v(CODE)+0.25)/32))
BD5 D5 VSS V = v(VDD,VSS) * (floor((v(CODE)+0.25)/32) - 2*floor((v(CODE)+0.25)/64))
BD6 D6 VSS V = v(VDD,VSS) * (floor((v(CODE)+0.25)/64) - 2*floor((v(CODE)+0.25)/128))
BH HALF VSS V = v(VDD,VSS) * (v(HIN) > 0.5 ? 1 : 0)
.ends codebits
