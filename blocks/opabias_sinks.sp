* opabias_sinks: master diode, VCN cascode bias, 8 cascoded column sinks, replica sink
* and the cascoded pfet_01v8_lvt mirror into REXT, with the undrawn VBN and VCN lines.
*
* Unit sink:    nfet_01v8 W=20 L=5 (w=10 m=2): W/L 4, so Vov stays 0.14 V at tt and
*               <= 0.18 V at ss_hot and ff_hot at 10 uA (D8 bound 0.2 V); area 100 um^2
*               (was 64) for the columns' matching (design review R1): a column against the
*               replica 0.71 % sigma over 30 samples at tt (design run; 0.90 % at 64 um^2),
*               gm/Id 13 at tt.
* Unit cascode: nfet_01v8_lvt W=4 L=0.5 (w=4 m=1): Vdsat about 0.1 V at 10 uA (D8 bound
*               0.15 V); short L and small W keep its gate-drain overlap small, so a column
*               drain step kicks the VCN line by about 4 mV (W=8 gave 8 mV and 56 ns).
* Every sink and the master share W, L and m so they differ only by mismatch; each is a
* separate instance so each draws its own mismatch.
*
* Line wiring (estimated wire loads of the undrawn line, ideal R and C): 2 pF each for
* VBN and VCN, as 8 RC segments of 156 Ohm and 250 fF. The figure is a 10 mm met2 line,
* 1 um wide: 0.125 Ohm/sq gives 1.25 kOhm, and about 0.2 fF/um (area and fringe) gives
* the 2 pF. Its own RC (about 1.3 ns) is far below the buffer's settling time. The
* sinks tap the line at the segment ends; COL7 is the far end.

.subckt opabias_sinks VDD VSS ITRIM VBNM VBN VCN COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 REXT

* ---- master: ITRIM into a cascoded diode, so its sink sees the columns' Vds ----
* RWM: estimated wire load of the diode strap from the master's drain (ITRIM) to its gate
* and the buffer's input (VBNM), met1, about 80 squares.
RWM ITRIM VBNM 10
XMC VBNM VCN MX VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS MX VBNM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- VBN line: near end at the port (buffer output), far end VBN_8 ----
RB1 VBN   VBN_1 156
RB2 VBN_1 VBN_2 156
RB3 VBN_2 VBN_3 156
RB4 VBN_3 VBN_4 156
RB5 VBN_4 VBN_5 156
RB6 VBN_5 VBN_6 156
RB7 VBN_6 VBN_7 156
RB8 VBN_7 VBN_8 156
CB1 VBN_1 VSS 250f
CB2 VBN_2 VSS 250f
CB3 VBN_3 VSS 250f
CB4 VBN_4 VSS 250f
CB5 VBN_5 VSS 250f
CB6 VBN_6 VSS 250f
CB7 VBN_7 VSS 250f
CB8 VBN_8 VSS 250f

* ---- VCN line: near end at the port (VCN generator), far end VCN_8 ----
RC1 VCN   VCN_1 156
RC2 VCN_1 VCN_2 156
RC3 VCN_2 VCN_3 156
RC4 VCN_3 VCN_4 156
RC5 VCN_4 VCN_5 156
RC6 VCN_5 VCN_6 156
RC7 VCN_6 VCN_7 156
RC8 VCN_7 VCN_8 156
CC1 VCN_1 VSS 250f
CC2 VCN_2 VSS 250f
CC3 VCN_3 VSS 250f
CC4 VCN_4 VSS 250f
CC5 VCN_5 VSS 250f
CC6 VCN_6 VSS 250f
CC7 VCN_7 VSS 250f
CC8 VCN_8 VSS 250f

* ---- VCN generator (2 x ITRIM, 2 x 10 uA) ----
* A unit sink on VBNM (not on VBN: a VCN that followed VBN would move the master's Vds
* and feed VBN back into the buffer's INP) copies ITRIM (10 uA once trimmed); an lvt
* PMOS mirror returns it into a stacked diode: XVT is a unit cascode (the column cascodes' current density and
* body effect), XVB a long device in its linear region whose drop sets the sinks' Vds
* (about 0.25 V). The full ITRIM (not less) keeps VCN's source impedance low enough that
* the line's kick (about 4 mV) settles to 2 mV within about 30 ns.
XVN PV VBNM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XVP1 PV PV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVP2 VCN PV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVT VCN VCN VX VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVB VX VCN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- replica sink, near end of the line ----
XRC PA VCN_1 RX VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS RX VBN_1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- REXT mirror: self-biased cascoded lvt PMOS mirror, 1:1 ----
* XPD/XPO: W=96 L=6 (w=4 l=6 m=24), area 576 um^2 (was 256) for the columns' matching
* (design review R1): REXT against the replica 0.57 % sigma over 30 samples at tt (design
* run; 0.86 % at W=64 L=4), with the lvt's 10.9 mV.um at gm/Id 9.8. Not larger: their gates
* (PB) and the cascodes' (PA) are poles in the path from a code step to REXT, and the
* residue of the 32 LSB step at strobe 2 (budget 0.15 LSB) rose to 0.17 LSB at W=192
* (design runs of cal, 1 us ramp).
* The cascodes XPCD/XPCO (W=48 L=1) take their gate from the bottom of RP (l=21, was 18):
* XPD has Vsg + I x RP - Vsg(XPCD) and XPCD has Vsg(XPCD) - I x RP. The
* output side's drain (REXT, 1.0 V once trimmed) sits 0.3 to 0.5 V under the diode side's
* (PB): with L=0.5 cascodes and XPD at the edge of saturation that drain difference made
* REXT's copy 0.97 % above the replica at ff_hot (R1); L=1 and the larger RP bring it to
* 0.56 % (col_rext_err_pct, sinks bench, five corners). RP at l=21 gives XPD 62 mV or more
* over Vdsat at the five corners (op bench; at l=18 it kept 41 to 42 mV at ss_hot and
* ff_hot). Over the 40 corners XPCD then falls under 50 mV at 85 C with fs and ff, least
* -24.65 mV at fs, 1.98 V, resistors high (make spread): one resistor's drop cannot hold
* both devices at every corner (signoff/pending).
* Compliance: at code 64 the hot corners put 1.5 V on REXT; with VDD at 1.80 V (the first
* strobe of the 100 us ramp at ff_hot) that leaves the output cascode in its linear region,
* so REXT's current follows VDD there (design notes, strobe residue under a ramp).
XPD PS1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=6 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCD PB PA PS1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRP PB PA VSS sky130_fd_pr__res_high_po w=0.35 l=21
XPO PS2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=6 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCO REXT PA PS2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- column sinks, COL0 nearest the buffer, COL7 at the far end ----
XC0C COL0 VCN_1 X0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC0S X0 VBN_1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC1C COL1 VCN_2 X1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1S X1 VBN_2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2C COL2 VCN_3 X2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2S X2 VBN_3 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC3C COL3 VCN_4 X3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC3S X3 VBN_4 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC4C COL4 VCN_5 X4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC4S X4 VBN_5 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC5C COL5 VCN_6 X5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC5S X5 VBN_6 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC6C COL6 VCN_7 X6 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC6S X6 VBN_7 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC7C COL7 VCN_8 X7 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC7S X7 VBN_8 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends opabias_sinks
