opabias sinks bench: buffer and sinks on the real reference, ideal 10 uA ITRIM, REXT 100 kOhm
* The buffer's bias comes from an opabias_ref instance at the run's corner (its own line
* VBPR, as in the analog top, carries the untrimmed I0: about 0.7x at ss_cold, 1.35x at
* ss_hot and ff_hot); the master gets the trimmed current, an ideal 10 uA. Columns at
* 1.0 V; REXT 100 kOhm, so 1.0 V on REXT. The DAC is left out: its gates are on the
* reference's other line, VBP, and carry no DC current.
* Figures:
*   irext_ua, icol_ua (COL0), vbn_v, vcn_v, vrext_v
*   ratio_err_pct   (I(REXT)/ITRIM - 1) x 100 (inside the trim loop: trimmed out)
*   col_rext_err_pct (I(COL0)/I(REXT) - 1) x 100: the systematic part of what the trim
*                   loop cannot see (replica to column, REXT mirror), no mismatch
*   i0_ua           the reference's untrimmed I0, read as 127/32 of the buffer's VBPR copy
*   ibuf_ua         the buffer's whole supply current
*   sink_vov_mv     COL0 sink's Vgs - Vth (D8: <= 200 mV at the hottest corner)
*   casc_vdsat_mv   COL0 cascode's Vdsat (D8: <= 150 mV)
*   margin_mv       least |vds| - vdsat over the buffer's and the sinks' MOS with the columns
*                   at 1.0 V (XVB, the VCN generator's linear-region device, is left out by
*                   design; the reference is another block's)
*   compliance_v    COL0's drain swept down from 1.0 V: where its current is 1 % below its
*                   value at 1.0 V (D8: <= 0.45 V)
*   ramp_offset_uv  the buffer's offset under a supply ramp: |VBN - VBNM| change, in uV, at
*                   the end of a 20 mV/us ramp of VDD from {vdd} - 0.1 V to {vdd} (VDD held
*                   2 us at the lower level first), against its static value at {vdd} (the
*                   operating point). The D6 budget leaves about 50 uV for it: 0.15 LSB of
*                   REXT at a strobe taken while VDD still rises. The run also checks that the
*                   ramp ran as meant and that the line came back to the operating point 23 us
*                   after the ramp (within 2 uV).
* Every figure comes from this run; a measure that fails ends the run with exit code 1.
.include ../blocks/opabias_ref.sp
.include ../blocks/opabias_buf.sp
.include ../blocks/opabias_sinks.sp

* DC {vdd} for the operating point and the sweep; the transient (ramp_offset_uv) starts at
* {vdd} - 0.1 V and ramps to {vdd} at 20 mV/us from 2 us to 7 us
Vdd vdd 0 dc {vdd} pwl(0 {vdd-0.1} 2u {vdd-0.1} 7u {vdd} 30u {vdd})
Xref vdd 0 0 vbp vbpc vbpr opabias_ref
Itrim vdd itrim 10u
Vib vdd vddb 0
Xbuf vddb 0 vbnm vbn vbn vbpr opabias_buf
Xs vdd 0 itrim vbnm vbn vcn col0 col col col col col col col rext opabias_sinks
Vc0 col0 0 1.0
Vc col 0 1.0
Rext rext 0 100k

.control
set num_threads=1
op
let irext = v(rext)/100k
let icol = -i(vc0)
let ua = 1e6
let irext_ua = irext*ua
let icol_ua = icol*ua
let vbn_v = v(vbn)
let vcn_v = v(vcn)
let ratio_err_pct = (irext/10e-6 - 1)*100
let vrext_v = v(rext)
let col_rext_err_pct = (icol/irext - 1)*100
let i0_ua = @m.xbuf.xpb.msky130_fd_pr__pfet_01v8_lvt[id]*127/32*ua
let ibuf_ua = i(vib)*ua
let sink_vov_mv = (@m.xs.xc0s.msky130_fd_pr__nfet_01v8[vgs] - @m.xs.xc0s.msky130_fd_pr__nfet_01v8[vth])*1000
let casc_vdsat_mv = @m.xs.xc0c.msky130_fd_pr__nfet_01v8_lvt[vdsat]*1000
* kept for ramp_offset_uv: the static offset and VDD at the operating point
let off_static_uv = (v(vbn) - v(vbnm))*1e6
set offst = "$&off_static_uv"
let vdd_op = v(vdd)
set vddop = "$&vdd_op"
* the reference has started (a dead reference leaves the buffer with no bias)
if ibuf_ua < 20
  echo "ERROR: buffer current $&ibuf_ua uA: the reference did not start"
  quit 1
end
echo "irext_ua = $&irext_ua"
echo "icol_ua = $&icol_ua"
echo "vbn_v = $&vbn_v"
echo "vcn_v = $&vcn_v"
echo "ratio_err_pct = $&ratio_err_pct"
echo "vrext_v = $&vrext_v"
echo "col_rext_err_pct = $&col_rext_err_pct"
echo "i0_ua = $&i0_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "sink_vov_mv = $&sink_vov_mv"
echo "casc_vdsat_mv = $&casc_vdsat_mv"
let mmin = 10
set mdev = none
let mg = abs(@m.xbuf.xpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xbuf.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin $&mg xbuf.xpb"
if mg < mmin
  let mmin = mg
  set mdev = xbuf.xpb
end
let mg = abs(@m.xbuf.xnb.msky130_fd_pr__nfet_01v8[vds]) - @m.xbuf.xnb.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xbuf.xnb"
if mg < mmin
  let mmin = mg
  set mdev = xbuf.xnb
end
let mg = abs(@m.xbuf.xnt.msky130_fd_pr__nfet_01v8[vds]) - @m.xbuf.xnt.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xbuf.xnt"
if mg < mmin
  let mmin = mg
  set mdev = xbuf.xnt
end
let mg = abs(@m.xbuf.xn1.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xbuf.xn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin $&mg xbuf.xn1"
if mg < mmin
  let mmin = mg
  set mdev = xbuf.xn1
end
let mg = abs(@m.xbuf.xn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xbuf.xn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin $&mg xbuf.xn2"
if mg < mmin
  let mmin = mg
  set mdev = xbuf.xn2
end
let mg = abs(@m.xbuf.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xbuf.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin $&mg xbuf.xp1"
if mg < mmin
  let mmin = mg
  set mdev = xbuf.xp1
end
let mg = abs(@m.xbuf.xp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xbuf.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin $&mg xbuf.xp2"
if mg < mmin
  let mmin = mg
  set mdev = xbuf.xp2
end
let mg = abs(@m.xbuf.xp6.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xbuf.xp6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin $&mg xbuf.xp6"
if mg < mmin
  let mmin = mg
  set mdev = xbuf.xp6
end
let mg = abs(@m.xbuf.xn6.msky130_fd_pr__nfet_01v8[vds]) - @m.xbuf.xn6.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xbuf.xn6"
if mg < mmin
  let mmin = mg
  set mdev = xbuf.xn6
end
let mg = abs(@m.xs.xmc.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xs.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xmc"
if mg < mmin
  let mmin = mg
  set mdev = xs.xmc
end
let mg = abs(@m.xs.xms.msky130_fd_pr__nfet_01v8[vds]) - @m.xs.xms.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xs.xms"
if mg < mmin
  let mmin = mg
  set mdev = xs.xms
end
let mg = abs(@m.xs.xvn.msky130_fd_pr__nfet_01v8[vds]) - @m.xs.xvn.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xs.xvn"
if mg < mmin
  let mmin = mg
  set mdev = xs.xvn
end
let mg = abs(@m.xs.xvp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xs.xvp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xvp1"
if mg < mmin
  let mmin = mg
  set mdev = xs.xvp1
end
let mg = abs(@m.xs.xvp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xs.xvp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xvp2"
if mg < mmin
  let mmin = mg
  set mdev = xs.xvp2
end
let mg = abs(@m.xs.xvt.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xs.xvt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xvt"
if mg < mmin
  let mmin = mg
  set mdev = xs.xvt
end
let mg = abs(@m.xs.xrc.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xs.xrc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xrc"
if mg < mmin
  let mmin = mg
  set mdev = xs.xrc
end
let mg = abs(@m.xs.xrs.msky130_fd_pr__nfet_01v8[vds]) - @m.xs.xrs.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xs.xrs"
if mg < mmin
  let mmin = mg
  set mdev = xs.xrs
end
let mg = abs(@m.xs.xpd.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xs.xpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xpd"
if mg < mmin
  let mmin = mg
  set mdev = xs.xpd
end
let mg = abs(@m.xs.xpcd.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xs.xpcd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xpcd"
if mg < mmin
  let mmin = mg
  set mdev = xs.xpcd
end
let mg = abs(@m.xs.xpo.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xs.xpo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xpo"
if mg < mmin
  let mmin = mg
  set mdev = xs.xpo
end
let mg = abs(@m.xs.xpco.msky130_fd_pr__pfet_01v8_lvt[vds]) - @m.xs.xpco.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xpco"
if mg < mmin
  let mmin = mg
  set mdev = xs.xpco
end
let mg = abs(@m.xs.xc0c.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xs.xc0c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xc0c"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc0c
end
let mg = abs(@m.xs.xc0s.msky130_fd_pr__nfet_01v8[vds]) - @m.xs.xc0s.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xs.xc0s"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc0s
end
let mg = abs(@m.xs.xc1c.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xs.xc1c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xc1c"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc1c
end
let mg = abs(@m.xs.xc1s.msky130_fd_pr__nfet_01v8[vds]) - @m.xs.xc1s.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xs.xc1s"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc1s
end
let mg = abs(@m.xs.xc2c.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xs.xc2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xc2c"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc2c
end
let mg = abs(@m.xs.xc2s.msky130_fd_pr__nfet_01v8[vds]) - @m.xs.xc2s.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xs.xc2s"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc2s
end
let mg = abs(@m.xs.xc3c.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xs.xc3c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xc3c"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc3c
end
let mg = abs(@m.xs.xc3s.msky130_fd_pr__nfet_01v8[vds]) - @m.xs.xc3s.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xs.xc3s"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc3s
end
let mg = abs(@m.xs.xc4c.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xs.xc4c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xc4c"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc4c
end
let mg = abs(@m.xs.xc4s.msky130_fd_pr__nfet_01v8[vds]) - @m.xs.xc4s.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xs.xc4s"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc4s
end
let mg = abs(@m.xs.xc5c.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xs.xc5c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xc5c"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc5c
end
let mg = abs(@m.xs.xc5s.msky130_fd_pr__nfet_01v8[vds]) - @m.xs.xc5s.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xs.xc5s"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc5s
end
let mg = abs(@m.xs.xc6c.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xs.xc6c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xc6c"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc6c
end
let mg = abs(@m.xs.xc6s.msky130_fd_pr__nfet_01v8[vds]) - @m.xs.xc6s.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xs.xc6s"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc6s
end
let mg = abs(@m.xs.xc7c.msky130_fd_pr__nfet_01v8_lvt[vds]) - @m.xs.xc7c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "margin $&mg xs.xc7c"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc7c
end
let mg = abs(@m.xs.xc7s.msky130_fd_pr__nfet_01v8[vds]) - @m.xs.xc7s.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin $&mg xs.xc7s"
if mg < mmin
  let mmin = mg
  set mdev = xs.xc7s
end
let margin_mv = mmin*1000
echo "margin_mv = $&margin_mv"
echo "least margin device: $mdev"
dc Vc0 1.0 0.05 -0.0025
let ic = -i(vc0)
let isat = ic[0]
let tgt = 0.99*isat
let compliance_v = -1
meas dc compliance_v when ic=$&tgt cross=1
if compliance_v < 0
  echo "ERROR: compliance_v measure failed"
  quit 1
end
echo "compliance_v = $&compliance_v"
* ---- supply ramp: the buffer's offset while VDD rises at 20 mV/us ----
* against the static offset at {vdd}: the operating point's, kept above ($offst)
save vbn vbnm vdd
tran 10n 30u
let offs_uv = (v(vbn) - v(vbnm))*1e6
let nofire = 1e30
let o_end = nofire
let o_late = nofire
let vd_lo = nofire
let vd_end = nofire
let ramp_offset_uv = nofire
meas tran o_end find offs_uv at=7u
meas tran o_late find offs_uv at=29.9u
meas tran vd_lo find v(vdd) at=1.99u
meas tran vd_end find v(vdd) at=7u
if o_end >= nofire
  echo "ERROR: ramp_offset_uv: offset at the end of the ramp not measured"
  quit 1
end
if o_late >= nofire
  echo "ERROR: ramp_offset_uv: offset after the ramp not measured"
  quit 1
end
if vd_lo >= nofire
  echo "ERROR: ramp_offset_uv: VDD before the ramp not measured"
  quit 1
end
if vd_end >= nofire
  echo "ERROR: ramp_offset_uv: VDD at the end of the ramp not measured"
  quit 1
end
* the ramp ran as meant: 0.1 V in 5 us, ending at {vdd}
let ramp_mv = (vd_end - vd_lo)*1e3
if abs(vd_end - ($vddop)) > 1u
  echo "ERROR: ramp_offset_uv: VDD at the end of the ramp is $&vd_end V, not $vddop V"
  quit 1
end
if abs(ramp_mv - 100) > 0.01
  echo "ERROR: ramp_offset_uv: the ramp spans $&ramp_mv mV, not 100 mV"
  quit 1
end
* the transient came back to the operating point: the same state, nothing left over
let back_uv = o_late - ($offst)
if abs(back_uv) > 2
  echo "ERROR: ramp_offset_uv: 23 us after the ramp the offset is $&back_uv uV off the operating point's"
  quit 1
end
let d_uv = o_end - ($offst)
let ramp_offset_uv = abs(d_uv)
if ramp_offset_uv >= nofire
  echo "ERROR: ramp_offset_uv not computed"
  quit 1
end
echo "offset at VDD = $vddop V: static $offst uV, at the end of the 20 mV/us ramp $&o_end uV (change $&d_uv uV), 23 us later $&o_late uV"
echo "ramp_offset_uv = $&ramp_offset_uv"
.endc
.end
