model_path: the DAC over its 128 codes and the path's gain into REXT, the whole top at one corner
* Run by benches/model.py (the model bench), which puts signoff's header and cell netlist in
* place of $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes model_path_blocks.spice (the levels
* above the cells) and runs this deck twice with the same circuit: pass 1 solves the top at
* code 64 and prints every node voltage; pass 2 starts each operating point from those
* levels (model_path_pass.spice; the trim bench's header says why) and measures. Every
* node is steered but the DAC's code-following ones and the bench's bits
* (benches/command_deck.py, steer_idle): with the comparator's nodes left free, every
* point fell to gmin stepping at ff_cold (4 minutes; design notes).
*
* The whole analog top (opabias_analog), no mismatch: REXT an ideal 100 kOhm, VREF 1.0 V,
* the columns at 1.0 V, CMP_CLK low (the comparator idle: it draws nothing and its inputs'
* wiring plays no part here). One operating point a code, HALF off, codes 0 to 127, and
* HALF on at code 64. At each: the DAC's output ITRIM, from the drop across the master's
* 10 Ohm strap (ITRIM to VBNM), and REXT's voltage. model.py fits the DAC's base and its
* seven groups, and the path's gain G = I(REXT) / ITRIM as a line in ITRIM, from these.
* Printed a line a code, 'path_row = code ITRIM(A) REXT(V)', and HALF at code 64. Every reading starts from a sentinel: an
* operating point that does not converge prints no table and exits 1.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_path_blocks.spice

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
Vcode code 0 64
Vhin hin 0 0
* rough levels for pass 1 (the trim bench's); pass 2 replaces them with pass 1's own
.nodeset v(cmpout)=0
.nodeset v(xdut.vbp)={vdd-0.8} v(xdut.vbpc)={vdd-1.0} v(xdut.vbpr)={vdd-0.7} v(xdut.itrim)=0.68 v(xdut.vbnm)=0.68
.nodeset v(xdut.vbn)=0.68 v(xdut.xbuf.d1)={vdd-0.67} v(xdut.xbuf.d2)={vdd-0.67}
+ v(xdut.xbuf.nd)={vdd-0.67} v(xdut.xbuf.tail)=0.17 v(xdut.xbuf.x1)=0.43
+ v(xdut.xbuf.x2)=0.43 v(xdut.xbuf.vc)=1.0 v(xdut.xbuf.nb)=0.6
.include model_path_pass.spice

.control
set num_threads=1
if model_path_pass = 1
  op
  print all > model_path_op1.txt
  echo model_path: pass 1 written
  quit 0
end
* state in the constants plot, made before the first analysis (design notes, Benches)
let nofire = 1e30
let bad = 0
let kc = 0
let ik = 0
let vk = 0
let ih = nofire
let vh = nofire
while kc < 128
  alter vcode dc = $&kc
  op
  let ik = nofire
  let vk = nofire
  let ik = (v(xdut.itrim) - v(xdut.vbnm)) / 10
  let vk = v(rext)
  if ik >= nofire | vk >= nofire
    echo model_path: the operating point at code $&kc did not converge
    let bad = 1
  end
  echo path_row = $&kc $&ik $&vk
  destroy all
  let kc = kc + 1
end
* HALF on at code 64
alter vcode dc = 64
alter vhin dc = 1
op
let ih = (v(xdut.itrim) - v(xdut.vbnm)) / 10
let vh = v(rext)
if ih >= nofire | vh >= nofire
  echo model_path: the operating point at code 64 with HALF did not converge
  let bad = 1
end
if bad > 0
  echo model_path: a check failed: no figures
  quit 1
end
echo half64_a = $&ih
echo half64_v = $&vh
quit 0
.endc
.end
