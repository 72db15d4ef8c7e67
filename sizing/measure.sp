* opabias sizing: the analyses and figures of one sizing at one corner
* Not a deck of its own: the script sends the lines between .control and .endc to the
* corner's ngspice after each alterparam and reset, and reads back only the lines that
* start with "@m " (one figure: name and value) and the closing "@done".
* Figures (a measure that does not fire leaves 1e30, which the script rejects):
*   i0_ua         the reference's untrimmed I0 (half the current of the DAC's 254-unit bias diode)
*   ibuf_ua       the buffer's supply current at the operating point
*   offset_mv     VBN - VBNM at the operating point (the systematic offset)
*   margin_mv     least |vds| - |vdsat| over the buffer's saturated devices (the diodes
*                 XNB, XND, XP1 and the upper halves XPBA, XPCA of the series units left
*                 out), with margin_dev naming it by its index in that list
*   ugf_mhz, pm_deg   |T| = 1 and 180 deg + phase(T) there (ac bench's double injection)
*   gm_db         -|T| in dB where the phase of T falls through -180 deg; if it never
*                 does below 10 GHz, -|T| at 10 GHz (a lower bound), with gm_bound = 1
*   t_settle_ns   far end of VBN back within 2 mV of its settled value (1 ns before the
*                 next edge), from the start of the edge, worse edge (as the kick bench)
*   vcn_settle_ns the same for the far end of VCN
*   kick_vbn_mv   largest excursion of VBN's far end over both edges
*   ramp_offset_uv  abs(VBN - VBNM) change at the end of a 20 mV/us ramp of VDD from
*                 {vdd} - 0.1 V to {vdd}, against the operating point's (as the sinks bench)
.control
destroy all
let sz_nofire = 1e30
let sz_ugf = 1e30
let sz_phu = 1e30
let sz_g180 = 1e30
let sz_a0 = 1e30
let sz_vbhi = 1e30
let sz_vblo = 1e30
let sz_vchi = 1e30
let sz_vclo = 1e30
let sz_oend = 1e30
op
* I0: the DAC's bias diode MD holds 254 units at twice I0 (the DAC's 127 units at I0)
let sz_i0 = @m.xref.xmda.msky130_fd_pr__pfet_01v8_lvt[id]*1e6/2
let sz_ib = i(vib)*1e6
let sz_off = (v(vbn) - v(vbnm))*1e3
echo "@m i0_ua $&sz_i0"
echo "@m ibuf_ua $&sz_ib"
echo "@m offset_mv $&sz_off"
let sz_mg = vector(10)
let sz_mg[0] = abs(@m.xbuf.xpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sz_mg[1] = abs(@m.xbuf.xnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuf.xnt.msky130_fd_pr__nfet_01v8[vdsat])
let sz_mg[2] = abs(@m.xbuf.xn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbuf.xn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sz_mg[3] = abs(@m.xbuf.xn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbuf.xn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sz_mg[4] = abs(@m.xbuf.xnc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbuf.xnc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sz_mg[5] = abs(@m.xbuf.xnc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbuf.xnc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sz_mg[6] = abs(@m.xbuf.xpc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xpc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sz_mg[7] = abs(@m.xbuf.xp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sz_mg[8] = abs(@m.xbuf.xp6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xp6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sz_mg[9] = abs(@m.xbuf.xn6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuf.xn6.msky130_fd_pr__nfet_01v8[vdsat])
let sz_mgmin = vecmin(sz_mg)*1e3
let sz_mgdev = vecmin(sz_mg)
echo "@m margin_mv $&sz_mgmin"
echo @m margin_list $&sz_mg
ac dec 50 10 10G
let tv = -v(vbn)/v(inn)
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 50 10 10G
alter @vi[acmag] = 1
alter @ii[acmag] = 0
let iv = i(vi)
let ti = -iv/(iv + 1)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac sz_ugf when tdb=0 fall=1
meas ac sz_phu find tph when tdb=0 fall=1
meas ac sz_g180 find tdb when tph=-180 fall=1
let sz_ugfm = sz_ugf/1e6
let sz_pm = 180 + sz_phu
let sz_gmb = 0
if sz_g180 >= sz_nofire
  let sz_g180 = tdb[length(tdb) - 1]
  let sz_gmb = 1
end
let sz_gm = -sz_g180
if sz_ugf >= sz_nofire
  let sz_ugfm = sz_nofire
  let sz_pm = sz_nofire
end
if sz_phu >= sz_nofire
  let sz_pm = sz_nofire
end
echo "@m ugf_mhz $&sz_ugfm"
echo "@m pm_deg $&sz_pm"
echo "@m gm_db $&sz_gm"
echo "@m gm_bound $&sz_gmb"
save xs.vbn_8 xs.vcn_8 vbn vbnm
tran 0.1n 0.7u 0 0.5n
linearize
meas tran sz_vbhi find v(xs.vbn_8) at=0.399u
meas tran sz_vblo find v(xs.vbn_8) at=0.699u
meas tran sz_vchi find v(xs.vcn_8) at=0.399u
meas tran sz_vclo find v(xs.vcn_8) at=0.699u
let sz_w1 = (time ge 0.1u) and (time lt 0.399u)
let sz_w2 = (time ge 0.4u) and (time lt 0.699u)
let sz_db1 = abs(v(xs.vbn_8) - sz_vbhi)*sz_w1
let sz_db2 = abs(v(xs.vbn_8) - sz_vblo)*sz_w2
let sz_dc1 = abs(v(xs.vcn_8) - sz_vchi)*sz_w1
let sz_dc2 = abs(v(xs.vcn_8) - sz_vclo)*sz_w2
let sz_tb = 1e9*max(max(vecmax(time*(sz_db1 gt 2m)) - 0.1u, vecmax(time*(sz_db2 gt 2m)) - 0.4u), 0)
let sz_tc = 1e9*max(max(vecmax(time*(sz_dc1 gt 2m)) - 0.1u, vecmax(time*(sz_dc2 gt 2m)) - 0.4u), 0)
let sz_kb = 1e3*max(vecmax(sz_db1), vecmax(sz_db2))
if sz_vbhi >= sz_nofire
  let sz_tb = sz_nofire
end
if sz_vblo >= sz_nofire
  let sz_tb = sz_nofire
end
if sz_vchi >= sz_nofire
  let sz_tc = sz_nofire
end
if sz_vclo >= sz_nofire
  let sz_tc = sz_nofire
end
echo "@m t_settle_ns $&sz_tb"
echo "@m vcn_settle_ns $&sz_tc"
echo "@m kick_vbn_mv $&sz_kb"
alter @vrmp[pwl] = [ 0 -0.1 1u -0.1 6u 0 ]
tran 20n 6u
let sz_od = v(vbn) - v(vbnm)
meas tran sz_oend find sz_od at=6u
let sz_ro = abs(sz_oend - (op1.vbn - op1.vbnm))*1e6
if sz_oend >= sz_nofire
  let sz_ro = sz_nofire
end
echo "@m ramp_offset_uv $&sz_ro"
echo "@done"
.endc
