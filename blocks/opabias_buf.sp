* opabias_buf: unity-gain bias buffer, two-stage Miller OTA.
* Used with INP = VBNM (master diode), INN = OUT = VBN (the line); level 0.6 to 0.95 V.
* Bias from VBP: a PMOS copy of the reference mirror (32 units of I0/127, 2.7 uA at tt)
* into an NMOS diode; the tail and the second-stage sink are 8x and 40x copies of it.
* VBP carries the untrimmed I0, so every bias here follows I0: 0.7x at ss_cold, 1.35x at
* ss_hot and ff_hot. Supply current 131 uA at tt (budget 150 uA), 92 to 181 uA over the
* corners.

.subckt opabias_buf VDD VSS INP INN OUT VBP

* ---- bias: VBP copy into an NMOS diode ----
* 32 units of the reference's w=0.42 l=8 lvt PMOS (the VBP contract): 32/127 of I0.
XPB NB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit nfet_01v8 W/L 8 at 2.7 uA (3.7 uA at the hot corners): Vdsat 0.09 V at ss_hot, where
* VBN is lowest against the lvt pair's Vgs (0.52 V at 13 uA): the tail keeps 66 mV over its
* Vdsat there (W/L 4 left 46 mV)
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- first stage: lvt NMOS pair, lvt PMOS mirror load ----
* pair W=40 L=2 (w=5 m=8): moderate inversion at 10 uA (tt), gm about 0.2 mS; 80 um^2 for
* about 0.9 mV pair sigma (5.46 mV.um per device)
XN1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN2 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* load W=16 L=2 (w=4 m=4): Vsg 0.68 V at tt, 0.85 V at ss_cold, so the pair's drains
* sit >= 0.75 V at 1.62 V (D2); 32 um^2, its 10.9 mV.um mismatch adds about 1 mV at the
* input through gm_load/gm1 of about 0.4
XP1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- second stage: lvt PMOS common source, NMOS sink ----
* XP6 W=24 L=0.5 (w=4 m=6) at 108 uA has the load's Vsg at 10.5 uA within 20 mV at the
* corners (so the systematic offset stays under 0.2 mV) with gm 0.7 mS and only 12 um^2
* of gate on D2: a long-L copy of the load would put 2 pF there and pull the second pole
* under 8 MHz
XP6 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=6 mult=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XN6: 40 bias units (108 uA at tt), the same unit as the tail so the ratio holds
XN6 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=40 mult=40 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- compensation ----
* Cc 3 pF MIM (38.6 um square, 2 fF/um^2): UGF = gm1/Cc, 6.5 to 10 MHz over the corners.
* Rz res_high_po about 2.9 kOhm (w=0.69 l=6), twice 1/gm2 (1.3 to 1.4 kOhm): the LHP zero
* (about 35 MHz) sits near the output pole of the 5 pF line load and lifts the phase margin
* at the hot corners from 60 to 69 deg (2 kOhm left the zero too high to help).
XRZ D2 NZ VSS sky130_fd_pr__res_high_po w=0.69 l=6
XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

.ends opabias_buf
