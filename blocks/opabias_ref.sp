* opabias_ref: beta-multiplier current reference in weak inversion, cascoded PMOS mirror,
* NMOS cascode bias, VBPC cascode bias and start-up branch.
*
* I0 = n*Ut*ln(K)/R with K = 8 (MN2 is eight times MN1): 10.5 uA at tt, proportional to
* T/R over the corners (the architecture, Budgets, untrimmed current).
* VBP is the gate of the PMOS mirror. One mirror unit carries I0/127 (83 nA at tt): two
* pfet_01v8_lvt w=0.84 l=12 in series (A on VDD, B on the drain side; a 0.84/24 device in
* effect), sized for the DAC's matching (design review R3): 1.05 % current sigma a unit
* against 3.2 % for the earlier w=0.42 l=8 (150 draws of the kit's mismatch at tt, design
* run), so the MSB carry's DNL sigma is 0.12 LSB. The stack gets part of its matching from
* overdrive (gm/Id about 6), the rest from area (20 um2 a unit). A 0.42 wide stack matched
* as well on half the gate (less load on VBP, faster settling) but needs 0.19 V more Vsg at
* ss_hot, where the reference's NMOS cascodes, the VBPC sink and the DAC's cascodes then
* left saturation at 1.62 V. Every copy of VBP (DAC, bias branches, buffer) is
* made of this unit; a group of N units is `m=N mult=N` on each half, and the layout ties
* each group's middle nodes together, as the shared middle node of the netlist has it.
* The reference branches take m=127.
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
* unit 2 x (w=0.84 l=12): strong inversion at 83 nA (Vsg 0.78 V at tt, 0.90 V at ss_cold),
* long L for output resistance and matching; m=127 mult=127 on each half: 127 parallel
* units, mismatch drawn as for their summed area.
XMP1A P1M VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=127 mult=127 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1B P1 VBP P1M VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=127 mult=127 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2A P2M VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=127 mult=127 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2B P2 VBP P2M VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=127 mult=127 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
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
XMV1A VNCM VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMV1B VNC VBP VNCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMV2 VNC VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VNC2: 8 units into a regular-Vt nfet_01v8 diode, w=0.42 l=12: VNC + 0.19 to 0.27 V (the
* threshold step between the two device types plus the longer L), so MNC2 keeps its
* saturation margin whatever the current.
XMV3A VNC2M VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMV3B VNC2 VBP VNC2M VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMV4 VNC2 VNC2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=12 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- VBPC branch: a diode at the mirror's density (48 units) and a resistor, fed by a
* cascoded NMOS copy of the VNC diode (6 units, 3.9 uA): VBPC = VBP - 3.9 uA * 100 kOhm,
* 0.39 V at tt (0.29 V at -40 C to 0.48 V at 85 C; the best drift lies at 0.35 to 0.45 V).
* The sink is cascoded on VNC2 so VBPC follows VDD (within 3 mV from 1.62 to 1.98 V; 21 mV
* at ss_hot, where the sink runs short of headroom at 1.62 V), and it copies VNC's branch,
* not NA, so it pulls VBPC down as soon as VBP is low, even before the NMOS pair conducts.
* 3.9 uA into 100 kOhm, not 1.3 uA into 300 kOhm: VBPC carries about 3 pF of cascode gates,
* and its RC (0.3 us, was 0.9 us) is in the reference's settling after start-up.
XMB1A XBM XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=48 mult=48 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB1B XB XB XBM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=48 mult=48 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* res_high_po w=0.35 l=100: 100 kOhm
XRB XB VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=100
* cascode w=0.42 l=1: short, so the copy below keeps 0.26 V or more
XMB3 VBPC VNC2 NB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 NB VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 m=6 mult=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- start-up: while the loop is dead, VBP is near VDD, the VNC branch carries nothing and
* VNC is low: MS3 (a copy of the VNC diode) is off, the weak pull-up MS2 holds SU high and
* MS1 pulls VBP towards VSS. The mirror then feeds VNC and VNC2, the VBPC sink pulls VBPC
* down and the loop conducts; MS3 can now sink 0.66 uA and holds SU at VSS, so MS1 is off.
* MS1 w=0.7 l=1: it pulls VBP's 70 pF or so of mirror gates down within the ramp. At w=0.42
* l=2 VBP took 2 us to come down at ss_hot and t90 was 4.9 us. The overshoot it leaves
* decays with the loop's own time constant (about 1.2 us: VBP's gate capacitance over the
* diode's gm, less the loop's positive gain).
XMS1 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
* MS4, as MS1 on VBPC: while SU is high it holds every cascode on, so the mirror conducts
* as soon as VBP falls (left to the VBPC sink, VBPC came down only 2 us after the ramp at
* ss_cold and ITRIM stayed at zero until then: t90 3.3 us); off with MS1.
XMS4 VBPC SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
