model_settle: how fast a code step reaches REXT, the whole top at one corner
* Run by benches/model.py (the model bench), which fills in $SIGNOFF_HEADER and
* $SIGNOFF_NETLIST and writes model_settle_blocks.spice (the levels above the cells).
* The whole analog top, no mismatch, REXT an ideal 100 kOhm with 5 pF, VREF 1.0 V, columns
* at 1.0 V, CMP_CLK low (the comparator idle, its input on the pin as in use). The path from
* a code change to REXT has two poles in series; each is measured alone:
*   tau_line_us  the trim path (DAC, master, buffer and VBN line, replica, mirror) with the
*                pin held at its level by Vhold through 1 Ohm: the code steps from 64 to 96
*                (the SAR's largest step, design review D6) at 1 us with a 1 ns edge; the
*                time from the step until the mirror's current into the pin has moved by
*                1 - 1/e of its whole change, from the operating points at 64 and at 96
*   tau_pin_us   the pin (100 kOhm with 5 pF, the comparator's input and the mirror's
*                output) with Vhold open and the code held at pincode, the code whose REXT
*                lies nearest VREF (model.py finds it from the path's run and sets it in
*                model_settle_code.spice): a 1 uA step into REXT at 1 us; the time until
*                REXT has moved by 1 - 1/e of its whole change, from the operating points
*                without and with the 1 uA. At code 64 the hot corners put REXT beyond the
*                mirror's headroom, where its output no longer looks like a current source
*                (0.15 us at ss_hot there, 0.51 us near VREF).
* Every measure starts from a sentinel: an operating point that does not converge or a
* measure that does not fire (the response never reached 1 - 1/e of its change within
* 5 us) prints no figure and exits 1.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_settle_blocks.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 rext vref cmpclk d0 d1 d2 d3 d4 d5 d6 half cmpout
+ col0 col1 col2 col3 col4 col5 col6 col7 opabias_analog
Rext rext 0 100k
Cext rext 0 5p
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
Vcode code 0 PWL(0 64 1u 64 1.001u 96)
Vhin hin 0 0
* the pin held (path run: Rh at 1 Ohm, Vhold at REXT's level) or left free (1 TOhm)
Rh rext rh 1e12
Vhold rh 0 1.0
* the pin's run: a current step into REXT (none in the path's run)
Iinj 0 rext PWL(0 0 1u 0 1.001u 0)
.include model_settle_code.spice
.nodeset v(cmpout)=0
.nodeset v(xdut.vbp)={vdd-0.8} v(xdut.vbpc)={vdd-1.0} v(xdut.vbpr)={vdd-0.7} v(xdut.itrim)=0.68 v(xdut.vbnm)=0.68
.nodeset v(xdut.vbn)=0.68 v(xdut.xbuf.d1)={vdd-0.67} v(xdut.xbuf.d2)={vdd-0.67}
+ v(xdut.xbuf.nd)={vdd-0.67} v(xdut.xbuf.tail)=0.17 v(xdut.xbuf.x1)=0.43
+ v(xdut.xbuf.x2)=0.43 v(xdut.xbuf.vc)=1.0 v(xdut.xbuf.nb)=0.6

.control
set num_threads=1
let nofire = 1e30
let v64 = nofire
let ya = nofire
let yb = nofire
let y63 = 0
let tx = nofire
let taul = nofire
let taup = nofire
* REXT's level at code 64, for Vhold
op
let v64 = v(rext)
if v64 >= nofire
  echo model_settle: the operating point at code 64 did not converge
  quit 1
end
alter vhold dc = $&v64
alter rh r = 1

* ---- the path, pin held: the current through Rh into Vhold, at code 64 and 96 ----
op
let ya = (v(rext) - v(rh)) / 1
alter @vcode[pwl] = [ 0 96 1 96 ]
op
let yb = (v(rext) - v(rh)) / 1
if ya >= nofire | yb >= nofire
  echo model_settle: an operating point of the path did not converge
  quit 1
end
alter @vcode[pwl] = [ 0 64 1u 64 1.001u 96 ]
tran 2n 6u 0 10n
let ih = (v(rext) - v(rh)) / 1
let y63 = ya + 0.63212 * (yb - ya)
if yb > ya
  meas tran tx when ih=$&y63 rise=1
else
  meas tran tx when ih=$&y63 fall=1
end
if tx >= nofire
  echo model_settle: the path's current did not cross its 63 % level
  quit 1
end
let taul = tx - 1.0005u

* ---- the pin, free, code held at pincode: 1 uA into REXT ----
alter rh r = 1e12
alter @vcode[pwl] = [ 0 $&pincode 1 $&pincode ]
let ya = nofire
op
let ya = v(rext)
alter @iinj[pwl] = [ 0 1u 1 1u ]
let yb = nofire
op
let yb = v(rext)
if ya >= nofire | yb >= nofire | yb - ya < 0.01
  echo model_settle: the pin's operating points did not converge, or REXT did not rise with 1 uA
  quit 1
end
alter @iinj[pwl] = [ 0 0 1u 0 1.001u 1u ]
tran 2n 6u 0 10n
let y63 = ya + 0.63212 * (yb - ya)
let tx = nofire
meas tran tx when v(rext)=$&y63 rise=1
if tx >= nofire
  echo model_settle: REXT did not cross its 63 % level
  quit 1
end
let taup = tx - 1.0005u
let tau_line_us = taul * 1e6
let tau_pin_us = taup * 1e6
echo tau_line_us = $&tau_line_us
echo tau_pin_us = $&tau_pin_us
quit 0
.endc
.end
