* opabias_ref: beta-multiplier current reference in weak inversion, cascoded PMOS mirror,
* NMOS cascode bias, VBPC cascode bias and start-up branch.
*
* I0 = n*Ut*ln(K)/R with K = 8 (MN2 is eight times MN1): 10.5 uA at tt, proportional to
* T/R over the corners (the architecture, Budgets, untrimmed current).
* VBP is the gate of the PMOS mirror; one mirror unit is a pfet_01v8_lvt w=0.42 l=8 which
* carries I0/127 (83 nA at tt); the reference branches take m=127.
* VBPC is the gate of every cascode on that mirror (reference, DAC), a pfet_01v8_lvt
* w=0.42 l=2 unit: VBPC sits about 0.39 V under VBP at tt, so each mirror unit has
* 0.45 V of source-drain voltage (deep enough in saturation for its output resistance)
* and the diode-side cascode keeps 0.26 V.
* Supply drift (design review D5): every node that sets I0 either follows VDD (VBP, VBPC)
* or is set from VSS (NA, VNC, VNC2); MN2's drain, whose branch ends on VBP, is held by
* two stacked cascodes.
*
* Ports: VDD VSS VBP VBPC
.subckt opabias_ref VDD VSS VBP VBPC
* --- PMOS mirror, 127 units a branch (lvt: these diodes stack with NMOS, design review D2) ---
* w=0.42 l=8 unit: strong inversion at 83 nA, long L for output resistance and matching;
* m=127 mult=127: 127 parallel units, mismatch drawn as for their summed area.
XMP1 P1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=127 mult=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 P2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=127 mult=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascodes on VBPC (design review D5), the DAC's cascode unit: P1 and P2 stay at a fixed
* depth under VDD at any supply. VBP is taken at MC2's drain (low-voltage cascode diode).
XMC1 NA VBPC P1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 m=127 mult=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 VBP VBPC P2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 m=127 mult=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- NMOS pair in weak inversion (design review D1), lvt for headroom under the PMOS diode
* at 1.62 V. MN1: W/L 1920 (96 fingers w=5 l=0.25, 120 um2 for matching): inversion
* coefficient 0.07 at tt and 0.09 at ss_cold (the worst corner), read from gm/Id against
* its weak-inversion value. MN2 = 8 x MN1 (K = 8: ln 8 = 2.08, large against Vt mismatch) ---
XMN1 NM1 NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 m=96 mult=96 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 NM2 NA NS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 m=768 mult=768 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS cascodes on VNC: MN1's diode is taken at the top of its cascode, so both drains sit at
* VNC - Vgs, 0.15 to 0.32 V over the corners. W/L 80: they need no matching.
XMNC1 NA VNC NM1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC2 X2 VNC NM2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* second cascode on VNC2 for MN2 alone: its drain (VBP) follows VDD, and with one cascode
* MN2's drain moved 4 mV from 1.62 to 1.98 V, 0.2 % of I0 through MN2's DIBL (l=0.25).
* Stacked, it moves under 1 mV. MNC2 keeps 0.17 to 0.24 V, MNC2B 0.28 V or more.
XMNC2B VBP VNC2 X2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* R sets I0: n*Ut*ln8 = 63 mV at tt over 6.0 kOhm; res_high_po w=1.41 for matching.
XR1 NS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=25.0
* --- NMOS cascode bias, both from Vgs drops, so they hold at any current: a Vgs is never
* smaller than a threshold, where an I*R level would sink to zero with the current and let
* the loop settle at a low-current point (see the design notes).
* VNC: 8 mirror units (0.66 uA) into a long narrow lvt diode, w=0.42 l=6 (strong
* inversion): 0.67 to 0.86 V. Its source is uncascoded: the 2 % change of its current over
* the supply range moves both NMOS drains together, which cancels in the pair.
XMV1 VNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV2 VNC VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VNC2: 8 units into a regular-Vt nfet_01v8 diode, w=0.42 l=12: VNC + 0.19 to 0.27 V (the
* threshold step between the two device types plus the longer L), so MNC2 keeps its
* saturation margin whatever the current.
XMV3 VNC2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV4 VNC2 VNC2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- VBPC branch: a diode at the mirror's density (16 units) and a resistor, fed by a
* cascoded NMOS copy of the VNC diode (2 units, 1.3 uA): VBPC = VBP - 1.3 uA * 300 kOhm,
* 0.39 V at tt (0.29 V at -40 C to 0.48 V at 85 C; the best drift lies at 0.35 to 0.45 V).
* The sink is cascoded on VNC2 so VBPC follows VDD (within 3 mV from 1.62 to 1.98 V; 21 mV
* at ss_hot, where the sink runs short of headroom at 1.62 V), and it copies VNC's branch,
* not NA, so it pulls VBPC down as soon as VBP is low, even before the NMOS pair conducts.
XMB1 XB XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* res_high_po w=0.35 l=300: 300 kOhm
XRB XB VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=300
* cascode w=0.42 l=1: short, so the copy below keeps 0.26 V or more
XMB3 VBPC VNC2 NB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 NB VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- start-up: while the loop is dead, VBP is near VDD, the VNC branch carries nothing and
* VNC is low: MS3 (a copy of the VNC diode) is off, the weak pull-up MS2 holds SU high and
* MS1 pulls VBP towards VSS. The mirror then feeds VNC and VNC2, the VBPC sink pulls VBPC
* down and the loop conducts; MS3 can now sink 0.66 uA and holds SU at VSS, so MS1 is off.
* MS1 w=0.42 l=2: strong enough to start the loop within the ramp, weak enough that VBP
* does not overshoot far (the VBPC branch then recovers through its 300 kOhm).
XMS1 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MS2 (gate on VNC, about 0.75 V when running) is four w=0.42 l=15 in series (L = 60): at
* most 35 nA flows through MS2 and MS3 at 1.98 V. (l=20 is avoided: its model bin has a
* negative Pclm at ss.) Alone it is slow: VNC floats up to 0.48 V during a fast ramp (gate
* coupling), and SU rose only 2 us after the ramp at ss_cold.
XMS2A SU VNC S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2B S1 VNC S2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2C S2 VNC S3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2D S3 VNC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* so SU also follows VDD up through 100 fF (cap_mim_m3_1 7 x 7 um): the loop starts
* during a fast ramp. A slow ramp couples only nA, which MS3 (0.66 uA) holds off.
XCSU VDD SU sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMS3 SU VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends opabias_ref
