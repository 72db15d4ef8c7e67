supply: the trimmed currents against the supply, the code held
* The whole analog top (opabias_analog), no mismatch: REXT an ideal 100 kOhm, VREF 1.0 V,
* the columns at 1.0 V through their own sources, CMP_CLK low (the comparator idle).
* Operating points only: the DC sensitivity, no supply ripple or step.
* Trimmed at the corner's supply {vdd} by the SAR's rule on the whole top's operating
* points (sar_rule.sp, as drift and spread), then HALF on; then VDD moved, the code held,
* to the other end of 1.62 to 1.98 V: to 1.98 V when {vdd} < 1.8 V, else to 1.62 V; at tt
* (1.8 V) to 1.98 V, so tt covers only the upper half of the range. The codebits helper's
* levels follow VDD, as the SAR's outputs would.
* Figures (sensitivity = change / value at {vdd} / signed change of VDD, in %/V):
*   code          the trimmed code at {vdd}
*   irext_ua      current into REXT at {vdd}, code held, HALF on: v(rext) / 100k
*   vdd_to        the supply VDD was moved to, V
*   irext_pct_v   sensitivity of the current into REXT
*   icolN_pct_v   sensitivity of column N's current (N = 0..7)
*   icol_pct_v    the column whose sensitivity is largest in magnitude, with its sign
* Not covered: supply values between the two ends, the supply's ripple at any frequency,
* the trim searched at the new supply (the code is held, as after DONE), mismatch, the
* logic's own supply, REXT's and VREF's own tolerances.
* Every reading starts from a sentinel: an operating point that does not converge prints
* no figure and exits 1. ngspice's transient fallback for a failed operating point is
* turned off (optran with a zero step), so such a point fails instead of reading an
* unsettled transient's end.
* Nine operating points (seven trials, two readings). On the schematic core (signoff sim
* --schematic): 2 s at tt; 4 to 14 s at the other corners, where most points need true gmin
* stepping after dynamic gmin stepping fails. Not yet run on the extracted core.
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
optran 1 1 1 0 10u 0
* state in the constants plot, made before the first analysis (design notes, Benches)
let nofire = 1e30
let bad = 0
let scode = 0
let w = 64
let trial = 0
let vr = 0
let vfrom = nofire
let vto = 0
let dv = 0
let ia = nofire
let ib = nofire
let ica = vector(8) + nofire
let icb = vector(8) + nofire
let sens = vector(8)
let k = 0
let kw = 0

* the trim at the corner's supply, HALF off during the search
.include sar_rule.sp
if bad > 0
  echo supply: a trial did not converge: no figures
  quit 1
end

* the code held, HALF on, at the corner's supply
alter vcode dc = $&scode
alter vhin dc = 1
op
let vfrom = v(vdd)
let ia = v(rext) / 100k
foreach n 0 1 2 3 4 5 6 7
  let ica[$n] = -i(vc{$n})
end
if vfrom >= nofire | ia >= nofire | maximum(ica) >= nofire
  echo supply: the operating point at the trimmed code did not converge
  quit 1
end
destroy all

* the other end of the range, code held
let vto = 1.62
if vfrom < 1.85
  let vto = 1.98
end
let dv = vto - vfrom
alter vdd dc = $&vto
op
let ib = v(rext) / 100k
foreach n 0 1 2 3 4 5 6 7
  let icb[$n] = -i(vc{$n})
end
if ib >= nofire | maximum(icb) >= nofire
  echo supply: the operating point at $&vto V did not converge
  quit 1
end

let irext_ua = ia * 1e6
let irext_pct_v = (ib / ia - 1) * 100 / dv
let sens = (icb / ica - 1) * 100 / dv
let k = 0
while k < 8
  if abs(sens[k]) > abs(sens[kw])
    let kw = k
  end
  let k = k + 1
end
let icol_pct_v = sens[kw]
echo code = $&scode
echo irext_ua = $&irext_ua
echo vdd_to = $&vto
echo irext_pct_v = $&irext_pct_v
echo icol_pct_v = $&icol_pct_v
foreach n 0 1 2 3 4 5 6 7
  let s = sens[$n]
  echo icol{$n}_pct_v = $&s
end
quit 0
.endc
.end
