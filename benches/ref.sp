* ref: opabias_ref alone at one corner. A cascoded copy of 127 mirror units (as a DAC group
* would be: each unit two w=0.84 l=12 in series on VBP, under a w=0.84 l=1 cascode on VBPC)
* into 0.9 V (about where the sinks' master diode holds ITRIM) gives I0.
* Figures:
*   i0_ua      the copy's current at the corner's supply
*   idd_ua     the reference's own supply current (the copy excluded)
*   isu_na     current left in the start-up branch once the loop runs: the pull-up chain
*              MS2 (into MS3) and whatever MS1, MS4 and MS5 still draw from VBPR, VBPC, VBP
*   ic_mn1     inversion coefficient of MN1 (the denser device of the K:1 pair), from
*              r = (gm/Id at I0) / (gm/Id in weak inversion): IC = (1/r - 1/2)^2 - 1/4 (EKV).
*              The weak-inversion gm/Id is read off a replica of MN1 at the same drain
*              voltage, swept in gate voltage, near I0/1000 (its largest gm/Id within a
*              factor 3 of that current).
*   drift_pct  change of the copy's current from VDD = 1.62 V to 1.98 V (design review D5)
* A dead reference or a measure that does not fire ends the run with exit code 1.
.include ../blocks/opabias_ref.sp
Vdd vdd 0 {vdd}
* ammeter on the reference's own supply
Vir vdd vddr 0
X1 vddr 0 0 vbp vbpc vbpr opabias_ref
* I0 copy: 127 units + cascode, drain held at 0.9 V by Vout (bench elements)
XMOA pom vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=127 mult=127 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOB po vbp pom vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=12 m=127 mult=127 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOC out vbpc po vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=127 mult=127 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Vout out 0 0.9
* replica of MN1 for the weak-inversion gm/Id (bench element, no connection to the block)
XREP nr gr 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 m=96 mult=96 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vdr nr 0 0.2
Vgr gr 0 0
.control
set num_threads=1
op
let i0_ua = i(vout)*1e6
let idd_ua = i(vir)*1e6
* start-up branch: the pull-up chain (into MS3) and whatever MS1, MS4 and MS5 still draw
let isu_na = (abs(@m.x1.xms2a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.x1.xms1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xms4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xms5.msky130_fd_pr__nfet_01v8[id]))*1e9
let idm = @m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let gmid_op = @m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]/idm
let vnm = v(x1.nm1)
* a dead or half-started reference gives no figures
if i0_ua < 3
  echo "ERROR: I0 copy carries $&i0_ua uA: the reference did not start; no figures"
  quit 1
end
if i0_ua > 30
  echo "ERROR: I0 copy carries $&i0_ua uA, outside any corner; no figures"
  quit 1
end
set idm_s = "$&idm"
set gmid_s = "$&gmid_op"
echo "i0_ua = $&i0_ua"
echo "idd_ua = $&idd_ua"
echo "isu_na = $&isu_na"
* weak-inversion gm/Id of the replica at MN1's drain voltage
alter vdr dc = $&vnm
dc vgr 0 0.8 0.002
let idr = -i(vdr)
let gmid = deriv(ln(idr))
let iwi = $idm_s/1000
* the plateau: largest gm/Id within a factor 3 of I0/1000
let sel = (idr gt iwi/3) and (idr lt iwi*3)
if mean(sel)*length(sel) < 3
  echo "ERROR: replica sweep does not cover I0/1000; no ic_mn1"
  quit 1
end
let gwi = vecmax(gmid*sel)
let r = $gmid_s/gwi
let ic_mn1 = (1/r - 0.5)^2 - 0.25
echo "ic_mn1 = $&ic_mn1"
* supply drift of I0 at the corner's process and temperature
dc vdd 1.62 1.98 0.36
let icp = i(vout)
if length(icp) < 2
  echo "ERROR: supply sweep incomplete; no drift_pct"
  quit 1
end
if icp[0] < 3e-6
  echo "ERROR: reference dead at 1.62 V; no drift_pct"
  quit 1
end
let drift_pct = (icp[1]/icp[0] - 1)*100
echo "drift_pct = $&drift_pct"
.endc
