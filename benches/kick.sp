opabias kick bench: every column drain steps 0.5 -> 1.5 V in 1 ns and back
* Buffer and sinks with the buffer biased by the real reference: an opabias_ref instance at
* the run's corner drives the buffer's bias from its own line VBPR, as the analog top does,
* so the buffer runs on the untrimmed I0 as in the chip (about 0.7x at ss_cold, 1.35x at
* ss_hot and ff_hot). The master gets the trimmed current, an ideal 10 uA. REXT 100 kOhm.
* The DAC is left out: its gates are on the reference's other line, VBP (with the DAC and
* the buffer on one line, an opabias_dac instance at code 64 changed no figure in its last
* printed digit at tt and ss_cold).
* All eight columns step together: up at 1 us, down at 2 us, 1 ns edges; each level is
* held 1 us. Settled value of a node: its value 1 ns before the next edge (or the end).
* Figures:
*   t_settle_ns     far end of VBN (VBN_8): from the start of the edge until it stays within
*                   2 mV of its settled value; the worse of the two edges
*   vcn_settle_ns   the same for the far end of VCN (VCN_8), 2 mV
*   icol_settle_ns  COL7's drain current (far end) back within 1 % of its settled value at
*                   the new level, from the start of the edge; worse edge
*   kick_vbn_mv, kick_vcn_mv  largest excursion of VBN_8, VCN_8 from the settled value over
*                   both edges: a settling time of 0 ns means this stayed under 2 mV
*   kick_icol_pct   largest excursion of COL7's current, % of its settled value
*   drift_mv        VBN_8 before the first edge against its value after the second: the
*                   line has returned to the same level
*   ibuf_ua         the buffer's supply current before the first edge (its real bias)
* Every measure is checked: one that fails ends the run with exit code 1 and no figures.
.include ../blocks/opabias_ref.sp
.include ../blocks/opabias_buf.sp
.include ../blocks/opabias_sinks.sp

Vdd vdd 0 {vdd}
Xref vdd 0 0 vbp vbpc vbpr opabias_ref
Itrim vdd itrim 10u
Vib vdd vddb 0
Xbuf vddb 0 vbnm vbn vbn vbpr opabias_buf
Xs vdd 0 itrim vbnm vbn vcn col col col col col col col col7 rext opabias_sinks
Vstep col 0 pwl(0 0.5 1u 0.5 1.001u 1.5 2u 1.5 2.001u 0.5 3u 0.5)
Vam7 col col7 0
Rext rext 0 100k

.control
set num_threads=1
save xs.vbn_8 xs.vcn_8 i(vam7) i(vib) col
tran 0.1n 3u 0 0.1n
linearize
* the waveforms of the datasheet's plot (docs/plots.py), into the run folder
set wr_singlescale wr_vecnames
wrdata kick_wave.txt v(xs.vbn_8) v(xs.vcn_8) v(col)
let t1 = 1u
let t2 = 2u
let t3 = 3u
let tw = 1n
* sentinels: a measure that fails leaves its sentinel, which is caught below
let nofire = 1e30
let vb_hi = nofire
let vb_lo = nofire
let vb_0 = nofire
let vc_hi = nofire
let vc_lo = nofire
let ic_hi = nofire
let ic_lo = nofire
let ib_0 = nofire
let vcol_hi = nofire
let vcol_lo = nofire
* settled values, 1 ns before the next edge
meas tran vb_hi find v(xs.vbn_8) at=1.999u
meas tran vb_lo find v(xs.vbn_8) at=2.999u
meas tran vb_0 find v(xs.vbn_8) at=0.999u
meas tran vc_hi find v(xs.vcn_8) at=1.999u
meas tran vc_lo find v(xs.vcn_8) at=2.999u
meas tran ic_hi find i(vam7) at=1.999u
meas tran ic_lo find i(vam7) at=2.999u
meas tran ib_0 avg i(vib) from=0.5u to=0.999u
* the step itself: the columns did reach both levels
meas tran vcol_hi find v(col) at=1.999u
meas tran vcol_lo find v(col) at=2.999u
let nbad = 0
if vb_hi >= nofire
  let nbad = nbad + 1
end
if vb_lo >= nofire
  let nbad = nbad + 1
end
if vb_0 >= nofire
  let nbad = nbad + 1
end
if vc_hi >= nofire
  let nbad = nbad + 1
end
if vc_lo >= nofire
  let nbad = nbad + 1
end
if ic_hi >= nofire
  let nbad = nbad + 1
end
if ic_lo >= nofire
  let nbad = nbad + 1
end
if ib_0 >= nofire
  let nbad = nbad + 1
end
if vcol_hi >= nofire
  let nbad = nbad + 1
end
if vcol_lo >= nofire
  let nbad = nbad + 1
end
if nbad > 0
  echo "ERROR: $&nbad measures failed; no figures"
  quit 1
end
if abs(vcol_hi - 1.5) > 1m
  echo "ERROR: the columns did not step to 1.5 V"
  quit 1
end
if abs(vcol_lo - 0.5) > 1m
  echo "ERROR: the columns did not step back to 0.5 V"
  quit 1
end
* the settling windows: from each edge's start to 1 ns before the next edge
let win1 = (time ge t1) and (time lt (t2 - tw))
let win2 = (time ge t2) and (time lt (t3 - tw))
let nw1 = mean(win1)*length(win1)
let nw2 = mean(win2)*length(win2)
if nw1 < 9000
  echo "ERROR: settling window 1 holds $&nw1 samples (expected 9990)"
  quit 1
end
if nw2 < 9000
  echo "ERROR: settling window 2 holds $&nw2 samples (expected 9990)"
  quit 1
end
* deviation from the settled value inside each window
let db1 = abs(v(xs.vbn_8) - vb_hi)*win1
let db2 = abs(v(xs.vbn_8) - vb_lo)*win2
let dc1 = abs(v(xs.vcn_8) - vc_hi)*win1
let dc2 = abs(v(xs.vcn_8) - vc_lo)*win2
let di1 = abs(i(vam7) - ic_hi)*win1/abs(ic_hi)
let di2 = abs(i(vam7) - ic_lo)*win2/abs(ic_lo)
* last instant outside the band in each window; a window with no sample outside gives
* vecmax = 0, i.e. -t1: the node never left the band (then its kick is under the band)
let tb1 = vecmax(time*(db1 gt 2m)) - t1
let tb2 = vecmax(time*(db2 gt 2m)) - t2
let tc1 = vecmax(time*(dc1 gt 2m)) - t1
let tc2 = vecmax(time*(dc2 gt 2m)) - t2
let ti1 = vecmax(time*(di1 gt 0.01)) - t1
let ti2 = vecmax(time*(di2 gt 0.01)) - t2
let t_settle_ns = 1e9*max(max(tb1, tb2), 0)
let vcn_settle_ns = 1e9*max(max(tc1, tc2), 0)
let icol_settle_ns = 1e9*max(max(ti1, ti2), 0)
let kick_vbn_mv = 1e3*max(vecmax(db1), vecmax(db2))
let kick_vcn_mv = 1e3*max(vecmax(dc1), vecmax(dc2))
let kick_icol_pct = 100*max(vecmax(di1), vecmax(di2))
let drift_mv = 1e3*abs(vb_lo - vb_0)
let ibuf_ua = 1e6*ib_0
* the reference has started (a dead reference leaves the buffer with no bias)
if ibuf_ua < 20
  echo "ERROR: buffer current $&ibuf_ua uA: the reference did not start"
  quit 1
end
* consistency: 0 ns only with a peak under the band, and a settled line never far out
if t_settle_ns = 0
  if kick_vbn_mv > 2
    echo "ERROR: t_settle_ns 0 with a VBN peak of $&kick_vbn_mv mV"
    quit 1
  end
end
let tb1_ns = 1e9*tb1
let tb2_ns = 1e9*tb2
let pb1 = 1e3*vecmax(db1)
let pb2 = 1e3*vecmax(db2)
echo "VBN_8 up edge: peak $&pb1 mV, settles in $&tb1_ns ns; down edge: peak $&pb2 mV, $&tb2_ns ns (negative: never left the 2 mV band)"
echo "t_settle_ns = $&t_settle_ns"
echo "vcn_settle_ns = $&vcn_settle_ns"
echo "icol_settle_ns = $&icol_settle_ns"
echo "kick_vbn_mv = $&kick_vbn_mv"
echo "kick_vcn_mv = $&kick_vcn_mv"
echo "kick_icol_pct = $&kick_icol_pct"
echo "drift_mv = $&drift_mv"
echo "ibuf_ua = $&ibuf_ua"
.endc
.end
