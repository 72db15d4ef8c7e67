* opabias_cmp: trim comparator. NMOS-input StrongARM latch with a NAND SR latch.
* CLK high evaluates, CLK low precharges; no static current in either phase once
* the latch has decided. OUT = 1 when INP > INN, full-swing 1.8 V CMOS, held by
* the SR latch through precharge.
* VREF reaches INN through 100 kOhm of res_high_po with 5 pF of cap_mim_m3_1 to VSS,
* the same impedance as the REXT pin on INP (100 kOhm with 5 pF), so the charge the
* input pair kicks at the strobe moves both inputs alike (design review, D3).
* Speed is not a concern (the strobe is 200 ns long); area goes to matching, and the
* tail is kept weak so that the pair's source falls little before the decision,
* which keeps the kick at the decision instant small.
*
* Internal nodes: INN (filtered reference), P (pair's common source), X/Y (pair's
* drains), LA/LB (latch outputs, precharged high; LA falls when INP > INN),
* LAI/LBI, SB/RB (buffered latch outputs), QB (SR latch complement).
.subckt opabias_cmp VDD VSS INP VREF CLK OUT

* --- reference filter: 4 x 25 kOhm res_high_po in series (w=0.35, 325 ohm/sq, l from
* --- the kit's model at tt: 25.0 kOhm each) and 4 x 1.25 pF MIM (24.85 um square,
* --- 2 fF/um2 after the kit's 0.15 um edge growth)
XR1 VREF RN1 VSS sky130_fd_pr__res_high_po w=0.35 l=24.16 mult=1
XR2 RN1  RN2 VSS sky130_fd_pr__res_high_po w=0.35 l=24.16 mult=1
XR3 RN2  RN3 VSS sky130_fd_pr__res_high_po w=0.35 l=24.16 mult=1
XR4 RN3  INN VSS sky130_fd_pr__res_high_po w=0.35 l=24.16 mult=1
XC1 INN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=4 mult=4

* --- input pair: 4/4 a side (16 um2) for matching; narrow W keeps the gate-drain
* --- overlap (the kick while X/Y fall) small, and at about 0.5 uA a side the pair is
* --- in weak inversion, where the gate charge hardly follows the source
XM1 X INP P VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 Y INN P VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- tail: four 0.42/8 in series, about 1 uA in triode: weak on purpose, so P falls
* --- little before the latch decides (a slow decision costs nothing in a 200 ns strobe)
XM0A P   CLK T1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM0B T1  CLK T2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM0C T2  CLK T3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM0D T3  CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- cross-coupled latch: NMOS on X/Y, PMOS to VDD; 2 x (2/0.5) each for matching
XM3 LA LB X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 LB LA Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 LA LB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 LB LA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- precharge switches (CLK low): latch outputs and pair drains to VDD
XM7  LA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8  LB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- X/Y switches minimum width: their overlap couples the CLK edge onto X/Y
XM9  X  CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM10 Y  CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- buffers LA -> SB, LB -> RB (two inverters each): the latch outputs see one
* --- minimum inverter each, whatever state the SR latch holds (a NAND input's load
* --- depends on the NAND's other input, and that imbalance favours the held state)
XM19 LAI LA  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM20 LAI LA  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM21 SB  LAI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM22 SB  LAI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM23 LBI LB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM24 LBI LB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM25 RB  LBI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM26 RB  LBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- NAND SR latch: SB low sets OUT, RB low resets it; both high (precharge) holds.
* OUT = NAND(SB, QB)
XM11 OUT SB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 OUT QB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 OUT SB  NA  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 NA  QB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* QB = NAND(RB, OUT)
XM15 QB  RB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 QB  OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 QB  RB  NB  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 NB  OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends opabias_cmp
