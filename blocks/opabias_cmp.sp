* opabias_cmp: trim comparator. Sampled-input StrongARM latch with a NAND SR latch.
* CLK high evaluates, CLK low precharges; no static current in either phase once
* the latch has decided. OUT = 1 when INP > INN, full-swing 1.8 V CMOS, held by
* the SR latch through precharge.
* VREF reaches INN through 100 kOhm of res_high_po with 5 pF of cap_mim_m3_1 to VSS,
* the same impedance as the REXT pin on INP (100 kOhm with 5 pF), so whatever charge
* the comparator moves at its inputs moves both alike (design review, D3).
* The pair's gates GP/GN track INP/INN through switches while CLK is low and are held
* on 30 fF each while it is high. The charge the pair's channels draw as the tail turns
* on lands on the held gates, equally on both, and the pins see none of it before the
* decision: wired straight to the pins, the pair's trip point from an ideal source sat
* 3.7 mV off the one from the pin (the dip on INN alone); held, the two agree within
* 0.1 mV. The hold capacitors are small because while CLK is low the comparator's
* capacitance on INP adds to the REXT pin's 5 pF in the settling before each strobe
* (D6): with 0.3 pF holds it was 0.36 pF, the REXT time constant 0.535 us and the
* residue of the 32 LSB trial step at the strobe 0.177 LSB (budget 0.15); now it is
* 87 to 98 fF (cmp bench, cin_ff), REXT tau 0.51 us, residue 0.13 LSB: 30 fF hold,
* 55 to 60 fF of the pair's gates (off, depleted) and 5 fF of switch.
* After the decision the tail node P and X/Y are precharged to VDD, which empties the
* pair's channels and gives the gates their charge back; the switches close 13 to 14 ns
* later (RC delay), so the pins see almost no kick after the strobe either (0.045 mV).
*
* Internal nodes: INN (filtered reference), GP/GN (held gates), P (pair's common
* source), X/Y (pair's drains), LA/LB (latch outputs, precharged high; LA falls when
* INP > INN), LAI/LBI, SB/RB (buffered latch outputs), QB (SR latch complement);
* clock: CB1, C2, CB3, CKD (CLK delayed by four inverters: tail and precharge), DR
* (CKD through 100 kOhm and 0.2 pF), SWN/SWP (switch drive, on while CLK and DR low).
* Every logic PMOS is L = 0.35: pfet_01v8 at L = 0.15 leaks about 60 nA/um off at
* ff, 85 C, which alone made the idle current 0.35 uA.
.subckt opabias_cmp VDD VSS INP VREF CLK OUT

* --- reference filter: 4 x 25 kOhm res_high_po in series (w=0.35, 325 ohm/sq, l from
* --- the kit's model at tt: 25.0 kOhm each) and 4 x 1.25 pF MIM (24.85 um square,
* --- 2 fF/um2 after the kit's 0.15 um edge growth)
XR1 VREF RN1 VSS sky130_fd_pr__res_high_po w=0.35 l=24.16 mult=1
XR2 RN1  RN2 VSS sky130_fd_pr__res_high_po w=0.35 l=24.16 mult=1
XR3 RN2  RN3 VSS sky130_fd_pr__res_high_po w=0.35 l=24.16 mult=1
XR4 RN3  INN VSS sky130_fd_pr__res_high_po w=0.35 l=24.16 mult=1
XC1 INN VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=4 mult=4

* --- input sampling switches: transmission gates, lvt so that they conduct at the
* --- 1.0 V common mode with 1.62 V, -40 C (regular pfet_01v8: 7 MOhm there, lvt 16
* --- kOhm); the NMOS half covers low REXT during the search. Identical on both sides,
* --- so their turn-off charge is common-mode on the held gates.
XS1P GP SWP INP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1N GP SWN INP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P GN SWP INN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2N GN SWN INN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- hold capacitors, 30 fF each (3.72 um square, 15 um2 with the edge growth): on the
* --- held gates alone (80 to 95 fF a side with the pair's own) the forming channels pull
* --- the gates down 0.4 to 0.52 V, common-mode, instead of 0.24 V on 0.3 pF; the pair
* --- still conducts at ss_cold (1 mV decided in 60 ns; 130 ns with no hold capacitor at
* --- all, 35 ns with 0.3 pF). The input's gain into the pair drops with the gate, so
* --- the latch's offset weighs about twice as much: 1.04 mV sigma against 0.93 with 0.3
* --- pF (30 seeds). kT/C: sqrt(kT/C) on about 90 fF is 0.21 mV a side, 0.3 mV between
* --- the gates at 27 C. Both sides alike: the switches' turn-off charge is common-mode
XCH1 GP VSS sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 mult=1
XCH2 GN VSS sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 mult=1

* --- clock: four inverters to CKD, so the switches open (NOR, one gate; SWP, two)
* --- before the tail turns on (four)
XI1P CB1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N CB1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P C2  CB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2N C2  CB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P CB3 C2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N CB3 C2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- CKD drives the tail and five precharge gates (about 20 fF): twice the width
XI4P CKD CB3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94
XI4N CKD CB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* --- reconnect delay: CKD through 100 kOhm (4 x 25 kOhm, as above) into 0.2 pF (9.85
* --- um square), tau 20 ns, so DR crosses the NOR's threshold 13 to 14 ns after CKD
* --- falls, when P and X/Y are back at VDD at every corner
XRD1 CKD RD1 VSS sky130_fd_pr__res_high_po w=0.35 l=24.16 mult=1
XRD2 RD1 RD2 VSS sky130_fd_pr__res_high_po w=0.35 l=24.16 mult=1
XRD3 RD2 RD3 VSS sky130_fd_pr__res_high_po w=0.35 l=24.16 mult=1
XRD4 RD3 DR  VSS sky130_fd_pr__res_high_po w=0.35 l=24.16 mult=1
XCD  DR  VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=1
* --- SWN = NOR(CLK, DR): opens the switches at once when CLK rises, closes them
* --- only after DR has fallen; SWP = not SWN
XN1P NN1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2P SWN DR  NN1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1N SWN CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2N SWN DR  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI5P SWP SWN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI5N SWP SWN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- input pair: 2 x (9/2) a side, 36 um2: 1.2 mV sigma for the pair at Avt 5 mV.um
* --- a device (the kit's own constant, 3.4 mV.um, gives 0.8 mV); W/L 9 keeps it near
* --- weak inversion (gm/Id high) at the few uA the tail gives
XM1 X GP P VSS sky130_fd_pr__nfet_01v8 w=9 l=2 m=2 mult=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XM2 Y GN P VSS sky130_fd_pr__nfet_01v8 w=9 l=2 m=2 mult=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
* --- tail: one 0.42/4, 7 to 12 uA at first, then about 3 uA while the pair integrates
* --- on its sagging gates: CLK to OUT with 1 mV overdrive takes 60 ns at ss_cold and
* --- 68 ns at ss_hot, well inside the 200 ns strobe, with a gentle integration for the
* --- pair's gain over the latch's offset
XM0 P CKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- cross-coupled latch: NMOS on X/Y, PMOS to VDD; 2 x (2/0.5) each for matching
XM3 LA LB X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 LB LA Y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 LA LB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 LB LA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- precharge (CKD low): latch outputs, pair drains and the tail node to VDD. P at
* --- VDD holds the pair off (gate 1.0 V below source and drain) with no current, and
* --- starts every strobe from the same state whatever the last decision was
XM7  LA CKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM8  LB CKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM9  X  CKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM10 Y  CKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM27 P  CKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- buffers LA -> SB, LB -> RB (two inverters each): the latch outputs see one
* --- minimum inverter each, whatever state the SR latch holds (a NAND input's load
* --- depends on the NAND's other input, and that imbalance favours the held state)
XM19 LAI LA  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM20 LAI LA  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM21 SB  LAI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM22 SB  LAI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM23 LBI LB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM24 LBI LB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM25 RB  LBI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM26 RB  LBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- NAND SR latch: SB low sets OUT, RB low resets it; both high (precharge) holds.
* OUT = NAND(SB, QB)
XM11 OUT SB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 OUT QB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 OUT SB  NA  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 NA  QB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* QB = NAND(RB, OUT)
XM15 QB  RB  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 QB  OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 QB  RB  NB  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 NB  OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends opabias_cmp
