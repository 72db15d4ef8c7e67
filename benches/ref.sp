* ref: opabias_ref alone at one corner. A cascoded copy of 127 mirror units (as a DAC
* group would be) into 1.0 V gives I0; the copy's drain is swept to check the cascode.
.include ../blocks/opabias_ref.sp
Vdd vdd 0 {vdd}
X1 vdd 0 vbp vbpc opabias_ref
* I0 copy: 127 units + cascode, drain held at 1.0 V by Vout (bench elements)
XMO po vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=127 mult=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOC out vbpc po vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 m=127 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vout out 0 1.0
.control
op
let i0 = i(vout)*1e6
print i0 v(vbp) v(vbpc) v(po) v(x1.na) v(x1.su) v(x1.p1)
let idd = -i(vdd)*1e6
print idd
echo "i0_ua = $&i0"
dc vdd 1.62 1.98 0.36
let dr = (i(vout)[1]/i(vout)[0]-1)*100
print dr
.endc
