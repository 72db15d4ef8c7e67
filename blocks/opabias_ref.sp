* opabias_ref: beta-multiplier current reference in weak inversion, cascoded PMOS mirror,
* cascode-bias branch and start-up branch.
*
* I0 = n*Ut*ln(K)/R with K = 8 (MN2 is eight times MN1): about 10.5 uA at tt, and
* proportional to T/R over the corners (the architecture, Budgets, untrimmed current).
* VBP is the gate of the PMOS mirror; one mirror unit is a pfet_01v8_lvt w=0.42 l=8,
* which carries I0/127 (about 83 nA at tt); the reference branches take m=127.
* VBPC is the gate of every cascode on that mirror (reference, DAC), about 0.25 V under
* VBP, so each unit sees the same source-drain voltage.
*
* Ports: VDD VSS VBP VBPC
.subckt opabias_ref VDD VSS VBP VBPC
* --- PMOS mirror, 127 units a branch (lvt: these diodes stack with NMOS, design review D2) ---
* w=0.42 l=8 unit: moderate inversion at 83 nA, long L for output resistance and matching;
* m=127 mult=127: 127 parallel units, mismatch drawn as for their summed area.
XMP1 P1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=127 mult=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 P2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=127 mult=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascodes on VBPC (design review D5): hold the mirror's drains 0.2 V under VDD at any supply.
* w=0.42 l=2, m=127: four times the unit's W/L, so they need less Vsg than the mirror.
XMC1 NA VBPC P1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 m=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 VBP VBPC P2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 m=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- NMOS pair in weak inversion (design review D1), lvt for headroom under the PMOS diode
* at 1.62 V. MN1: W/L 1600 (80 fingers w=5 l=0.25, 100 um2 for matching): at 10.5 uA its
* gm/Id is 94 % of its weak-inversion value (inversion coefficient about 0.07 at tt, about 0.09
* at 14.5 uA and 85 C). MN2 = 8 x MN1 (K = 8: ln 8 = 2.08, large against Vt mismatch) ---
XMN1 NM1 NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 m=80 mult=80 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 NM2 NA NS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 m=640 mult=640 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS cascodes on VNC: MN2's drain no longer follows VBP (and so VDD); MN1's diode is taken
* at the top of its cascode, so both drains sit at VNC - Vgs, about 0.25 V. Same W/L as MN1
* at a fifth of the area: they need no matching.
XMNC1 NA VNC NM1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC2 VBP VNC NM2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* VNC: 12 mirror units (1 uA) into a long lvt diode, w=0.42 l=4 (strong inversion): about
* 0.75 V, Vgs + 0.25 V, at every corner.
XMV1 VNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=12 mult=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV2 VNC VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* R sets I0: n*Ut*ln8 = about 75 mV at tt over 7.2 kOhm; res_high_po w=1.41 for matching.
XR1 NS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25.1
* --- VBPC branch: a mirror copy (24 units, 2 uA) through a diode at the mirror's density and
* a resistor: VBPC = VBP - 2 uA * RC ---
XMB1 XB XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=24 mult=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB XB VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=137
XMB2 VBPC NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* --- start-up: while the loop is dead, NA and VNC are low; the pull-up MS2 (gate on VNC) holds
* SU high and MS1 pulls VBP down into NA. Once MN1 conducts, MS3 (four MN1 units, about 1 uA)
* pulls SU low and MS1 is off; VNC then stands at about 0.75 V, so MS2 is near cut-off: four
* w=0.42 l=15 in series (L = 60) keep it to tens of nA at 1.98 V. (l=20 is avoided: its model
* bin has a negative Pclm at ss.)
XMS1 NA SU VBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2A SU VNC S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2B S1 VNC S2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2C S2 VNC S3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2D S3 VNC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 SU NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends opabias_ref
