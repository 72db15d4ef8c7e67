opabias kick bench: every column drain steps 0.5 -> 1.5 V in 1 ns and back
* Buffer and sinks, ideal 10.5 uA into ITRIM (the master), REXT 100 kOhm. All eight
* columns step together: up at 1 us, down at 2 us, 1 ns edges; each level is held 1 us.
* Settled value of a node: its value 1 ns before the next edge (or the end).
* t_settle_ns:    far end of VBN (VBN_8), from the start of the edge until it stays
*                 within 2 mV of its settled value; the worse of the two edges.
* vcn_settle_ns:  the same for the far end of VCN (VCN_8), 2 mV.
* icol_settle_ns: COL7's drain current (far end) back within 1 % of its settled value
*                 at the new level, from the start of the edge; worse edge.
* kick_vbn_mv, kick_vcn_mv: largest excursion of VBN_8, VCN_8 from the settled value.
.include ../blocks/opabias_buf.sp
.include ../blocks/opabias_sinks.sp
.include ../benches/vbp_emul.sp

Vdd vdd 0 {vdd}
Xvbp vdd 0 vbp vbp_emul
Itrim vdd itrim 10.5u
Xbuf vdd 0 vbnm vbn vbn vbp opabias_buf
Xs vdd 0 itrim vbnm vbn vcn col col col col col col col col7 rext opabias_sinks
Vstep col 0 pwl(0 0.5 1u 0.5 1.001u 1.5 2u 1.5 2.001u 0.5 3u 0.5)
Vam7 col col7 0
Rext rext 0 100k

.control
save xs.vbn_8 xs.vcn_8 i(vam7)
tran 0.1n 3u 0 0.1n
linearize
let t1 = 1u
let t2 = 2u
let t3 = 3u
let tw = 1n
* settled values, 1 ns before the next edge
meas tran vb_hi find v(xs.vbn_8) at=1.999u
meas tran vb_lo find v(xs.vbn_8) at=2.999u
meas tran vb_0 find v(xs.vbn_8) at=0.999u
meas tran vc_hi find v(xs.vcn_8) at=1.999u
meas tran vc_lo find v(xs.vcn_8) at=2.999u
meas tran ic_hi find i(vam7) at=1.999u
meas tran ic_lo find i(vam7) at=2.999u
let win1 = (time ge t1) and (time lt (t2 - tw))
let win2 = (time ge t2) and (time lt (t3 - tw))
* last instant outside the band in each window, as time x (outside and in window)
let ob1 = abs(v(xs.vbn_8) - vb_hi) gt 2m
let ob2 = abs(v(xs.vbn_8) - vb_lo) gt 2m
let tb1 = vecmax(time*(ob1 and win1)) - t1
let tb2 = vecmax(time*(ob2 and win2)) - t2
let oc1 = abs(v(xs.vcn_8) - vc_hi) gt 2m
let oc2 = abs(v(xs.vcn_8) - vc_lo) gt 2m
let tc1 = vecmax(time*(oc1 and win1)) - t1
let tc2 = vecmax(time*(oc2 and win2)) - t2
let oi1 = abs(i(vam7) - ic_hi) gt (0.01*abs(ic_hi))
let oi2 = abs(i(vam7) - ic_lo) gt (0.01*abs(ic_lo))
let ti1 = vecmax(time*(oi1 and win1)) - t1
let ti2 = vecmax(time*(oi2 and win2)) - t2
* a window with no sample outside the band gives max = 0, i.e. -t1: settled at once
let t_settle_ns = 1e9*max(max(tb1, tb2), 0)
let vcn_settle_ns = 1e9*max(max(tc1, tc2), 0)
let icol_settle_ns = 1e9*max(max(ti1, ti2), 0)
let k1 = vecmax(abs(v(xs.vbn_8) - vb_hi)*win1)
let k2 = vecmax(abs(v(xs.vbn_8) - vb_lo)*win2)
let kick_vbn_mv = 1e3*max(k1, k2)
let kc1 = vecmax(abs(v(xs.vcn_8) - vc_hi)*win1)
let kc2 = vecmax(abs(v(xs.vcn_8) - vc_lo)*win2)
let kick_vcn_mv = 1e3*max(kc1, kc2)
let drift_mv = 1e3*abs(vb_lo - vb_0)
echo "vbn up edge settles in $&tb1 s, down edge in $&tb2 s; start-level drift $&drift_mv mV"
echo "t_settle_ns = $&t_settle_ns"
echo "vcn_settle_ns = $&vcn_settle_ns"
echo "icol_settle_ns = $&icol_settle_ns"
echo "kick_vbn_mv = $&kick_vbn_mv"
echo "kick_vcn_mv = $&kick_vcn_mv"
.endc
.end
