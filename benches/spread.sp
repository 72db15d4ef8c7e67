spread: the untrimmed current and the code it implies, at one corner
* The whole analog top (opabias_analog), no mismatch: REXT an ideal 100 kOhm, VREF 1.0 V,
* the columns at 1.0 V, CMP_CLK low (the comparator idle). Operating points only.
* Figures:
*   i0_ua       I0, the reference's untrimmed current: the DAC's output at code 51, HALF
*               off (76 + 51 = 127 units, ITRIM = I0), from the drop across the master's
*               10 Ohm strap (ITRIM to VBNM)
*   gi0_ua      the current into REXT at that code: the path's gain times I0, G x I0
*   code        the code the trim would end at: the SAR's rule (rtl/opabias_sar.sv, MSB
*               first from 64, a bit kept when REXT is below 1.0 V) on the whole top's
*               operating points, 7 trials; an ideal comparator (no offset: no mismatch)
*   code_lin    the same from G x I0 alone, as a real number: the code whose current
*               with HALF is 10 uA, 127 x 10 uA / (G x I0) - 76.5 (the DAC's law); the
*               rule picks about its nearest integer
* The row bounds code to 8 .. 119: at least 8 codes from either end, so mismatch and the
* comparator's offset leave the search inside its window (design review D1).
* Every reading starts from a sentinel: an operating point that does not converge, or a
* current outside any corner, prints no figure and exits 1.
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
Vcode code 0 51
Vhin hin 0 0
* nodesets as in the trim bench: rough levels that hold over the corners; they only steer
* the first Newton step (the latch's OUT at 0, the reference's mirror, the buffer)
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
let i0 = nofire
let gi0 = nofire
let scode = 0
let w = 64
let trial = 0
let vr = 0
let clin = 0

* I0 and G x I0 at code 51, HALF off
op
let i0 = (v(xdut.itrim) - v(xdut.vbnm)) / 10
let gi0 = v(rext) / 100k
if i0 >= nofire | gi0 >= nofire
  echo spread: the operating point at code 51 did not converge
  quit 1
end
if i0 < 3e-6 | i0 > 30e-6
  echo spread: I0 $&i0 A is outside any corner: the reference did not start
  quit 1
end

* the SAR's rule on the whole top, MSB first (benches/sar_rule.sp, shared with drift)
.include sar_rule.sp
if bad > 0
  echo spread: a check failed: no figures
  quit 1
end

let i0_ua = i0 * 1e6
let gi0_ua = gi0 * 1e6
let clin = 127 * 10e-6 / gi0 - 76.5
echo i0_ua = $&i0_ua
echo gi0_ua = $&gi0_ua
echo code = $&scode
echo code_lin = $&clin
quit 0
.endc
.end
