drift: the trimmed current against temperature, the code held
* The whole analog top (opabias_analog), no mismatch: REXT an ideal 100 kOhm with no
* temperature coefficient, VREF 1.0 V, the columns at 1.0 V, CMP_CLK low (the comparator
* idle). Operating points only.
* Trimmed once at 27 C by the SAR's rule on the whole top's operating points (sar_rule.sp,
* as the spread bench finds its implied code; on operating points, not from G x I0 alone,
* since the path from ITRIM into REXT is not linear at every corner: design notes, Spread
* bench), then HALF on, then the temperature swept from -40 to 85 C in 12.5 C steps with
* the code held: a dc sweep of TEMP, which runs under signoff's HSPICE compatibility mode,
* where every point is solved from scratch by gmin stepping (about 1.3 s a point: 5 C
* steps made a 52 s run with the same ends, 12.5 C steps 33 s).
* Figures:
*   code            the trimmed code at 27 C
*   irext27_ua      current into REXT at 27 C, code held, HALF on
*   irext_m40_ua    the same at -40 C; irext_85_ua at 85 C
*   drift_pct_lo    change from 27 C to -40 C, %; drift_pct_hi from 27 C to 85 C, %
*   tc_ppm          mean temperature coefficient over -40 to 85 C, ppm/C:
*                   (I(85) - I(-40)) / (125 C x I(27))
*   icolN_m40_ua, icolN_85_ua   column N's current at -40 and 85 C
* The sweep is written to drift_curve.txt in the run folder (temperature, REXT current)
* for the datasheet's plot.
* Every reading starts from a sentinel: an operating point that does not converge prints
* no figure and exits 1.
.include ../blocks/opabias_analog.sp
.include ../blocks/opabias_cmp.sp
.include ../blocks/opabias_buf.sp
.include ../blocks/opabias_sinks.sp
.include codebits.sp

Vdd vdd 0 {vdd}
Xdut vdd 0 rext vref cmpclk d0 d1 d2 d3 d4 d5 d6 half cmpout
+ col0 col1 col2 col3 col4 col5 col6 col7 opabias_analog
Rext rext 0 100k
Vref vref 0 1.0
Vclk cmpclk 0 0
Vc0 col0 0 1.0
Vc1 col1 0 1.0
Vc2 col2 0 1.0
Vc3 col3 0 1.0
Vc4 col4 0 1.0
Vc5 col5 0 1.0
Vc6 col6 0 1.0
Vc7 col7 0 1.0
XB vdd 0 code hin d0 d1 d2 d3 d4 d5 d6 half codebits
Vcode code 0 64
Vhin hin 0 0
.nodeset v(cmpout)=0
.nodeset v(xdut.vbp)={vdd-0.8} v(xdut.vbpc)={vdd-1.0} v(xdut.vbpr)={vdd-0.7} v(xdut.itrim)=0.68 v(xdut.vbnm)=0.68
.nodeset v(xdut.vbn)=0.68 v(xdut.xbuf.d1)={vdd-0.67} v(xdut.xbuf.d2)={vdd-0.67}
+ v(xdut.xbuf.nd)={vdd-0.67} v(xdut.xbuf.tail)=0.17 v(xdut.xbuf.x1)=0.43
+ v(xdut.xbuf.x2)=0.43 v(xdut.xbuf.vc)=1.0 v(xdut.xbuf.nb)=0.6

.control
set num_threads=1
* state in the constants plot, made before the first analysis (design notes, Benches)
let nofire = 1e30
let bad = 0
let scode = 0
let w = 64
let trial = 0
let vr = 0
let i27 = nofire
let ilo = nofire
let ihi = nofire
let npt = 0
let icl = vector(8)
let ich = vector(8)

* the trim at 27 C, HALF off during the search
option temp=27
.include sar_rule.sp
if bad > 0
  echo drift: a trial did not converge: no figures
  quit 1
end

* the code held, HALF on
alter vcode dc = $&scode
alter vhin dc = 1
op
let i27 = v(rext) / 100k
if i27 >= nofire
  echo drift: the operating point at the trimmed code did not converge
  quit 1
end

* the code held from -40 to 85 C
dc temp -40 85 12.5
let npt = length(v(rext))
if npt < 11
  echo drift: the temperature sweep stopped after $&npt of 11 points
  quit 1
end
let irx = v(rext) / 100k
set wr_singlescale wr_vecnames
wrdata drift_curve.txt irx
let ilo = irx[0]
let ihi = irx[10]
foreach k 0 1 2 3 4 5 6 7
  let icl[$k] = -i(vc{$k})[0]
  let ich[$k] = -i(vc{$k})[10]
end

let irext27_ua = i27 * 1e6
let irext_m40_ua = ilo * 1e6
let irext_85_ua = ihi * 1e6
let drift_pct_lo = (ilo / i27 - 1) * 100
let drift_pct_hi = (ihi / i27 - 1) * 100
let tc_ppm = (ihi - ilo) / (125 * i27) * 1e6
echo code = $&scode
echo irext27_ua = $&irext27_ua
echo irext_m40_ua = $&irext_m40_ua
echo irext_85_ua = $&irext_85_ua
echo drift_pct_lo = $&drift_pct_lo
echo drift_pct_hi = $&drift_pct_hi
echo tc_ppm = $&tc_ppm
foreach k 0 1 2 3 4 5 6 7
  let ic = icl[$k] * 1e6
  echo icol{$k}_m40_ua = $&ic
  let ic = ich[$k] * 1e6
  echo icol{$k}_85_ua = $&ic
end
quit 0
.endc
.end
