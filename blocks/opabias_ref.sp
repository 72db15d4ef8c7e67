* opabias_ref: beta-multiplier current reference in weak inversion, the DAC's bias diode,
* the cascode biases, the start-up branch and the power-down input.
*
* I0 = n*Ut*ln(K)/R with K = 8 (MN2 is eight times MN1): 10.4 uA at tt, proportional to
* T/R over the corners (the architecture, Budgets, untrimmed current).
*
* Two PMOS gate lines (design notes, settling before the first strobe):
* VBPR  the reference's own mirror: two lvt devices of 107 um2 and the bias copies (VNC,
*       VNC2, the buffer's bias), about 13 pF, so the beta multiplier's loop settles in
*       well under a microsecond.
* VBP   the DAC's line: 203.5 DAC units on a diode of 254 mirror units fed by MN3, an NMOS
*       copy of 2 x I0. A plain diode, outside the loop: the line settles with the unit's
*       own time constant (about 0.2 us) times (load + diode) / diode = 1.8, where one
*       diode of 127 units inside the loop carried the DAC, the buffer's bias and the
*       reference's own 254 units: 6, times the loop's 1.5. MN3's mismatch and the copy's
*       ratio are ahead of the trim, which removes them.
* A mirror unit is two pfet_01v8_lvt w=0.84 l=12 in series (A on VDD, B on the drain side):
* I0/127 a unit, sized for the DAC's matching (design review R3; see opabias_dac).
* VBPC is the gate of every PMOS cascode: a wide-swing bias, a cascode at the DAC cascodes'
* density (w=0.84 l=1 a unit's current) stacked on MLB, a long device in its linear region, so a
* mirror unit's stack keeps the drop across MLB whatever the corner (design review F2).
* That drop grows with temperature as the unit's own saturation voltage does: 0.39 V at
* the cold corners to 0.64 V at ss_hot, B 170 to 260 mV over its Vdsat (op bench, design
* run). Deep saturation keeps the DAC's output at a fixed code within 0.06 % from 1.62 to
* 1.98 V (dac bench, D5).
* VNC, the NMOS cascodes' gate: a strongly inverted lvt diode (w=0.84 l=2 at 16/127 of I0),
* so MN1's drain, VNC - Vgs(MNC1), sits 115 to 180 mV up (80 to 130 mV over its Vdsat)
* at every corner and does not fall with the current as an I x R level would (design
* review F2; design notes).
* PD (1.8 V CMOS, high = off): VBPR, VBP and VBPC to VDD, the start-up held off, NA and
* VNC to VSS: no current but leakage. On PD low the reference starts as from a ramp.
*
* Ports: VDD VSS PD VBP VBPC VBPR
.subckt opabias_ref VDD VSS PD VBP VBPC VBPR
* --- PD inverter, minimum size: PDB is high while running ---
XIPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- the reference's PMOS mirror on VBPR (lvt: these diodes stack with NMOS, D2) ---
* W/L 13.35 (w=4.45 l=8 m=24), three times a mirror unit's density at I0: Vdsat 0.13 to
* 0.23 V, so P1 sits 260 mV or more into saturation and its current barely follows its
* cascode's source (at L=4 or W/L 4.45 the supply moved I0 by 0.1 to 0.3 %); 107 um2 each,
* their mismatch moves I0 by about 0.5 % sigma, trimmed out. P2 is the diode (VBPR at its
* own drain): a low-voltage cascode diode here would need the DAC's headroom at ff_hot.
XMP1 P1 VBPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.45 l=8 m=24 mult=24 ad=1.29 as=1.29 pd=9.48 ps=9.48
XMP2 VBPR VBPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.45 l=8 m=24 mult=24 ad=1.29 as=1.29 pd=9.48 ps=9.48
* P1's cascode on VBPC (D5): NA is fixed against VSS, so MC1 takes the supply's change.
* w=0.42 l=2 a unit (W/L 27 for I0, strong inversion), and no wider: its drain is a p+
* diffusion in VDD's well on NA, so a rising supply injects its junction capacitance times
* dVDD/dt into NA; at w=1.68 that made I0 0.015 % high under the 100 us ramp (design
* notes, strobe residue). ad, as, pd, ps as drawn: its fingers share their diffusions.
XMC1 NA VBPC P1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 m=127 mult=127 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* --- NMOS pair in weak inversion (design review D1), lvt for headroom under the PMOS diode
* at 1.62 V. MN1: W/L 1920 (96 fingers w=5 l=0.25, 120 um2 for matching): inversion
* coefficient 0.07 at tt and 0.09 at ss_cold (the worst corner), read from gm/Id against
* its weak-inversion value. MN2 = 8 x MN1 (K = 8: ln 8 = 2.08, large against Vt mismatch) ---
XMN1 NM1 NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 m=96 mult=96 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 NM2 NA NS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 m=768 mult=768 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS cascodes on VNC, MN1's W/L 80 at l=1 (l=0.5 let the pair's drains follow the supply:
* at l=0.25 the pair's current changes 2 % a mV of drain). MN1's diode is taken at the top
* of its cascode. MNC2 is eight times MNC1's width: in weak inversion its Vgs is n Ut ln8
* lower, which lifts MN2's drain by about NS (I0 x R1 = n Ut ln8), so MN1 and MN2 see one
* Vds (MN2's margin at the cold corners was 50 mV with equal cascodes).
XMNC1 NA VNC NM1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC2 X2 VNC NM2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=64 mult=64 ad=2.9 as=2.9 pd=20.58 ps=20.58
* second cascode on VNC2 for MN2 alone: its drain (VBPR) follows VDD (D5). Narrow (w=2 l=1
* m=4, strong inversion): its drain is VBPR's largest capacitance to VSS, which a rising
* supply charges through P2, so VBPR lags the supply by C x dVDD/dt / gm; at w=10 m=8 that
* lag made I0 0.03 % high under the 100 us ramp (design notes, strobe residue).
XMNC2B VBPR VNC2 X2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R sets I0: n*Ut*ln8 = 63 mV at tt over 6.2 kOhm; res_high_po w=1.41 for matching. l=26
* (was 25) re-centres I0 once MN2 sees MN1's Vds.
XR1 NS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=26.0

* --- the DAC's bias diode on VBP: 254 mirror units at 2 x I0, fed by MN3 ---
* twice the current and the DAC's own units, so a DAC unit carries I0/127; twice, not
* once, for the line's speed (above). The diode is at the units' own drain: its stack
* sits at Vsg, the DAC's at the VBPC drop, a fixed ratio error of the long stacks (about
* 0.2 %) that does not move with the supply.
XMDA DM VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=254 mult=254 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDB VBP VBP DM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=254 mult=254 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* MN3 = 2 x MN1 with MN1's cascodes (MNC3 at MNC1's density), so its drain sits at MN1's,
* and a narrow second cascode on VNC2 under VBP, which follows VDD (as MNC2B)
XMN3 NM3 NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 m=192 mult=192 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC3 X3 VNC NM3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=16 mult=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNC3B VBP VNC2 X3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- VNC: a 16/127 copy of I0 off VBPR (the reference holds its own cascodes' bias, so
* the DAC's line is outside its loop), cascoded on VBPC, into an lvt diode w=0.84 l=2 in
* strong inversion: VNC 0.6 to 0.7 V. The cascode is narrow (w=0.84 l=1 a unit): its p+
* drain in VDD's well sits on VNC, and a rising supply injects its junction capacitance
* times dVDD/dt there (design notes, strobe residue). ---
XMV1 VNCP VBPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=8 m=4 mult=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMV1C VNC VBPC VNCP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMV2 VNC VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* --- VNC2: an 8/127 copy of I0 off VBPR into a regular-Vt nfet_01v8 diode, w=0.42 l=12:
* MNC2B's and MNC3B's gate, a threshold step over VNC. Uncascoded: a cascode here had no
* headroom at ss_hot, and VNC2 only sets the second cascodes. ---
XMV3 VNC2 VBPR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=8 m=2 mult=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMV4 VNC2 VNC2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- VBPC: a cascode as the DAC's (w=0.84 l=1 a unit, 11 units, 0.9 uA) stacked on MLB, an lvt
* PMOS w=0.42 l=4.5 in its linear region with its gate on VBPC: VBPC = VDD - V(MLB) -
* Vsg(cascode), so every cascoded stack keeps V(MLB) across it. ---
XMLB Q VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.5 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCB VBPC VBPC Q VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=11 mult=11 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
* its current: one 8-finger cell of MN1 (0.9 uA), cascoded as MN1 is
XMB3 VBPC VNC NB VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 NB NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* --- start-up: while the loop is dead, VBPR, VBP and VBPC are near VDD, the VNC branch
* carries nothing and VNC is low: MS3 is off, SU is high (the pull-up MS2, and CSU from PDB,
* which follows VDD up in a ramp and rises when PD falls), and MS1, MS5 and MS4 pull VBPR,
* VBP and VBPC towards VSS. The mirror then feeds VNC, the loop conducts, MS3 holds SU at
* VSS and the three are off. VNC's diode is in strong inversion: it does not release SU
* until the reference carries a good part of I0 (released early from a few % of I0, the
* loop fell back towards zero and started again 3 us later; design notes).
XMS1 VBPR SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MS5 pulls the DAC's line (about 70 pF of gates) down within the ramp
XMS5 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMS4 VBPC SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MS2: four w=0.42 l=15 in series (L = 60), at most 35 nA; its top switch MS2P opens in PD
XMS2P S0 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2A SU VNC S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2B S1 VNC S2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2C S2 VNC S3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2D S3 VNC S0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CSU 100 fF (cap_mim_m3_1 7 x 7 um) from PDB
XCSU PDB SU sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMS3 SU VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- power-down: pull-ups on the PMOS gate lines, pull-downs on SU, NA and VNC; minimum
* size (they hold static nodes; VBP's has twice the width for its 70 pF) ---
XPU1 VBPR PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPU3 VBPC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN1 SU PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN2 NA PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN3 VNC PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends opabias_ref
