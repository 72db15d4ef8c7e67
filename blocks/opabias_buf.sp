* opabias_buf: unity-gain bias buffer, two-stage OTA with cascode (Ahuja) compensation.
* Used with INP = VBNM (master diode), INN = OUT = VBN (the line); level 0.6 to 0.95 V.
* Bias from VBP, which the analog top ties to the reference's own line VBPR: a PMOS copy of
* the reference's mirror (32/127 of I0, 2.6 uA at tt) into an NMOS diode; the tail and the
* second-stage sink are 8x and 46x copies of it. VBPR carries the untrimmed I0, so every
* bias here follows I0: 0.7x at ss_cold, 1.35x at ss_hot and ff_hot. Supply current 146 uA at tt (budget 150 uA), 102 to 198 uA over the
* 40 sizing corners.
* Sizes: XNT, XN6, XP6, XNC1/XNC2, XCC, XRDMP and XCDMP are the ones sizing/size_buf.py
* chose by corner pruning (docs/sizing-record.md: 553 simulations, every one of the 40
* corners passed); the figures beside them are that record's, over the 40 corners. The
* other devices are hand-sized and not the script's knobs.
* Supply ramps: D1 and D2 sit a PMOS Vsg under VDD and follow it while OUT holds. A Miller
* capacitor from D2 to OUT drew Cc x dVDD/dt (60 nA at 20 mV/us) from the first stage, an
* offset of Cc x dVDD/dt / gm1 (0.25 to 0.42 mV over the corners, 0.49 LSB on REXT at the
* first strobe of the 100 us ramp). Cc now runs from OUT to X2, the source of an NMOS
* cascode in the pair's D2 branch, a node set from VSS that does not move with VDD: the
* offset change under a 20 mV/us ramp is 3.7 to 7.5 uV over the 40 sizing corners.

.subckt opabias_buf VDD VSS INP INN OUT VBP

* ---- bias: VBP copy into an NMOS diode ----
* the reference's mirror device (lvt w=4.45 l=8 m=24 carries I0) at 32/127 of its width:
* 32/127 of I0, with 27 um2 of gate on the reference's fast line
XPB NB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=8 m=8 mult=8 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* unit nfet_01v8 W/L 8 at 2.6 uA (3.6 uA at the hot corners): Vdsat 0.09 V at ss_hot, where
* VBN is lowest against the lvt pair's Vgs (0.52 V at 13 uA): W/L 4 left the tail 46 mV
* over its Vdsat there
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail 8 units (script): sets gm1 and the UGF. More units raise the pair's Vgs into the
* tail's headroom: the script's first sizing, 16 units, left the tail 27 mV over Vdsat at
* ss_hot; 8 keep 64 mV there (the least margin of the buffer at every corner)
XNT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- first stage: lvt NMOS pair, lvt NMOS cascodes, lvt PMOS mirror load ----
* pair W=40 L=2 (w=5 m=8): moderate inversion at 9 uA (tt), gm about 0.2 mS; 80 um^2 for
* about 0.9 mV pair sigma (5.46 mV.um per device)
XN1 X1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN2 X2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascodes W=26 L=0.5 (w=6.53 m=4, script): their gm is the Ahuja path's input conductance
* at X2, which sets the pole of the path against the damper; short L keeps X2's
* capacitance small
XNC1 D1 VC X1 VSS sky130_fd_pr__nfet_01v8_lvt w=6.53 l=0.5 m=4 mult=4 ad=1.8937 as=1.8937 pd=13.64 ps=13.64
XNC2 D2 VC X2 VSS sky130_fd_pr__nfet_01v8_lvt w=6.53 l=0.5 m=4 mult=4 ad=1.8937 as=1.8937 pd=13.64 ps=13.64
* cascode gate VC = TAIL + Vgs of a strongly inverted lvt diode (w=0.42 l=4, 1.3 uA from a
* 16/127 copy on VBP): X1, X2 sit Vgs(XND) - Vgs(XNC) = 0.18 to 0.37 V above TAIL, so VC tracks the
* input level and the pair keeps 127 mV over its Vdsat at every corner (least at ff_cold).
* XND's current returns through the tail: the pair runs on 8 units less it (7 % less).
XPC VC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.36 l=8 m=4 mult=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XND VC VC TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* load W=16 L=2 (w=4 m=4): Vsg 0.67 V at tt, 0.81 V at ss_cold, so the cascodes' drains
* sit >= 0.81 V at 1.62 V (D2); 32 um^2, its 10.9 mV.um mismatch adds about 1 mV at the
* input through gm_load/gm1 of about 0.4
XP1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- second stage: lvt PMOS common source, NMOS sink ----
* XP6 W=19.6 L=0.5 (w=3.27 m=6, script) at 121 uA: its Vsg against the load's at 9 uA sets
* the systematic offset, 0.02 to 0.50 mV over the corners (most at fs, 85 C; inside the
* trim loop, which trims it out), with 10 um^2 of gate on D2: a long-L copy of the load
* would put 2 pF there and pull the second pole under 8 MHz
XP6 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.27 l=0.5 m=6 mult=6 ad=0.9483 as=0.9483 pd=7.12 ps=7.12
* XN6: 46 bias units (121 uA at tt, script), the same unit as the tail so the ratio holds:
* gm2 against the line's 5 to 7 pF (the output pole), most of the buffer's current
XN6 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=46 mult=46 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- compensation ----
* Cc 2.2 pF MIM (33.1 um square, script; 2 fF/um^2) from OUT into X2: its current reaches
* D2 through XNC2, so it splits the poles as a Miller capacitor does (UGF = gm1/Cc, 7.7 to
* 12.0 MHz, phase margin 66.4 to 74.4 deg over the corners) with no feedforward to OUT (no
* RHP zero, so no nulling resistor). Bottom plate (metal3) on OUT, the line, so its
* parasitic does not load X2.
XCC X2 OUT sky130_fd_pr__cap_mim_m3_1 w=33.1 l=33.1
* Damper on D2: with the 5 to 7 pF line load far above D2's own 0.1 pF and gm(XNC2) at a
* quarter of gm(XP6), the two poles above the UGF (X2 through XNC2, and OUT) are a
* complex pair near 60 MHz with damping about 0.1: without it the gain margin was 11 dB
* and |T| peaked to -6 dB at 50 MHz. RDMP about 10 kOhm at tt (res_high_po w=0.69 l=19.9,
* script) with CDMP 0.34 pF (13.1 um square MIM, script) loads D2 resistively from about
* 45 MHz on: gain margin 18.2 to 22.7 dB over the corners. CDMP goes to VDD, not VSS: D2
* follows VDD during a ramp, so a capacitor to VSS would draw 10 nA at 20 mV/us (60 uV of
* offset); the offset's change under that ramp is 3.7 to 7.5 uV over the corners.
XRDMP D2 ND VSS sky130_fd_pr__res_high_po w=0.69 l=19.9
XCDMP ND VDD sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

.ends opabias_buf
