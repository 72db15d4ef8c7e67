* opabias_dac: 7-bit binary-weighted, cascoded current-steering PMOS trim DAC.
*
* ITRIM = I0 * (76 + code + HALF/2) / 127, with I0 the reference's current (127 mirror units):
* 0.598 * I0 at code 0 to 1.598 * I0 at code 127 (the specification: 0.6 to 1.6 times the
* untrimmed current in 128 steps; 76 fixed units stand for 0.6 * 127 = 76.2).
* Every unit is the reference's mirror unit on VBP, two pfet_01v8_lvt w=0.84 l=12 in series
* (A on VDD, B below), so a code step is one unit, I0/127, whatever I0 is. The unit is sized
* for the steps (design review R3): 1.05 % current sigma a unit, so the MSB carry (64 units
* against 63 and one) has a DNL sigma of 0.12 LSB against the 0.45 LSB budget; the earlier
* w=0.42 l=8 unit (3.2 %) gave 0.36 LSB, and up to 0.98 LSB over the 30 samples. Each group
* has its cascode on VBPC (design review D5) and steers to ITRIM or to VSS, so the line VBP
* sees a constant load of 203.5 units (1.6 * I0). VBP comes from the reference's diode of 254
* units fed with 2 x I0 (opabias_ref); the units' stacks sit at the VBPC drop, 170 mV or more
* over the drain-side device's Vdsat, so the output at a fixed code moves under 0.08 % from
* 1.62 to 1.98 V (dac bench, design run; the row dac_drift bounds it at 0.1 %).
* HALF adds half a unit (design review D4): two units in series (four devices), off in the
* search, on with DONE.
* The bit inputs are 1.8 V CMOS; each drives an inverter pair inside, so the steering pair
* switches from one buffered edge.
*
* Ports: VDD VSS VBP VBPC D0 D1 D2 D3 D4 D5 D6 HALF ITRIM
.subckt opabias_dac VDD VSS VBP VBPC D0 D1 D2 D3 D4 D5 D6 HALF ITRIM

* --- fixed part: 76 units, always into ITRIM ---
* m=76 mult=76: 76 parallel units; mismatch drawn as for their summed area
XMUFA PFM VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=76 mult=76 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMUFB PF VBP PFM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=76 mult=76 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* cascode w=0.84 l=1 a unit: 24 times the unit's W/L (0.84/24), so its Vdsat is small (0.1 V
* at ff_hot: w=0.42 l=2 left the ITRIM side no room at 1.62 V with the stacks this deep);
* it needs no matching. Narrow and short: its drain is a p+ diffusion in VDD's well on the
* output, and a rising supply injects its junction capacitance times dVDD/dt into ITRIM
* (w=1.68 l=2 put 0.017 % more on ITRIM under the 100 us ramp; design notes). ad, as, pd,
* ps as drawn: neighbouring fingers of a group share their diffusions, half a unit's own
XMCF CF VBPC PF VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=76 mult=76 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
* an always-on switch, so the fixed group sees the same drop as a steered one
XMSF ITRIM VSS CF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- bit 0: 1 unit ---
XMU0A P0M VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU0B P0 VBP P0M VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC0 C0 VBPC P0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
* steering pair, lvt w=0.42 l=0.35 (least L), m=1: a few mV of drop at 1 unit
XMT0 ITRIM DB0 C0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0 VSS DD0 C0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- bit 1: 2 units ---
XMU1A P1M VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU1B P1 VBP P1M VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC1 C1 VBPC P1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
* steering pair, lvt w=0.42 l=0.35 (least L), m=1: a few mV of drop at 2 units
XMT1 ITRIM DB1 C1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 VSS DD1 C1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- bit 2: 4 units ---
XMU2A P2M VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU2B P2 VBP P2M VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC2 C2 VBPC P2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
* steering pair, lvt w=0.42 l=0.35 (least L), m=1: a few mV of drop at 4 units
XMT2 ITRIM DB2 C2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 VSS DD2 C2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- bit 3: 8 units ---
XMU3A P3M VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU3B P3 VBP P3M VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC3 C3 VBPC P3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
* steering pair, lvt w=0.42 l=0.35 (least L), m=1: a few mV of drop at 8 units
XMT3 ITRIM DB3 C3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 VSS DD3 C3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- bit 4: 16 units ---
XMU4A P4M VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU4B P4 VBP P4M VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC4 C4 VBPC P4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
* steering pair, lvt w=0.42 l=0.35 (least L), m=2: a few mV of drop at 16 units
XMT4 ITRIM DB4 C4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4 VSS DD4 C4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- bit 5: 32 units ---
XMU5A P5M VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=32 mult=32 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU5B P5 VBP P5M VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=32 mult=32 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC5 C5 VBPC P5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
* steering pair, lvt w=0.42 l=0.35 (least L), m=4: a few mV of drop at 32 units
XMT5 ITRIM DB5 C5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5 VSS DD5 C5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- bit 6: 64 units ---
XMU6A P6M VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=64 mult=64 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMU6B P6 VBP P6M VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=64 mult=64 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC6 C6 VBPC P6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
* steering pair, lvt w=0.42 l=0.35 (least L), m=8: a few mV of drop at 64 units
XMT6 ITRIM DB6 C6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD6 VSS DD6 C6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- HALF: two units in series (half the W/L, half the current), its own cascode ---
XMUH1A PH1M VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMUH1B PH1 VBP PH1M VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMUH2A PHM VBP PH1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMUH2B PH VBP PHM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCH CH VBPC PH VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XMTH ITRIM DBH CH VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDH VSS DDH CH VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- bit inverters: minimum-size CMOS pairs (w 0.42/0.84, l 0.15), DBk = not Dk drives the
* ITRIM switch, DDk = Dk buffered drives the dump switch ---
XINDB0 DB0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDB0 DB0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDD0 DD0 DB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDD0 DD0 DB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDB1 DB1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDB1 DB1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDD1 DD1 DB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDD1 DD1 DB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDB2 DB2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDB2 DB2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDD2 DD2 DB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDD2 DD2 DB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDB3 DB3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDB3 DB3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDD3 DD3 DB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDD3 DD3 DB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDB4 DB4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDB4 DB4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDD4 DD4 DB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDD4 DD4 DB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDB5 DB5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDB5 DB5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDD5 DD5 DB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDD5 DD5 DB5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDB6 DB6 D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDB6 DB6 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDD6 DD6 DB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDD6 DD6 DB6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDBH DBH HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDBH DBH HALF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINDDH DDH DBH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPDDH DDH DBH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends opabias_dac
