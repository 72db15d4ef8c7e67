op: the operating point of every MOS of the whole circuit at the trimmed code
* Run by benches/op.py (a command bench), which puts signoff's header and cell netlist in
* place of $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes op_blocks.spice (the levels above
* the cells) and op_devices.spice (a .control part that sets op_pass and, in the second
* pass, the list m_all of every MOS instance of the expanded netlist), and judges the
* devices by the rules in its header. Design review D2.
* The whole analog top (opabias_analog), no mismatch: REXT an ideal 100 kOhm, VREF 1.0 V,
* the columns at 1.0 V (a typical drain voltage), CMP_CLK low (the comparator idle), at
* the code the trim ends at at this corner: the SAR's rule (rtl/opabias_sar.sv, MSB first
* from 64, a bit kept when REXT is below 1.0 V) on the whole top's operating points, with
* an ideal comparator (no mismatch), then HALF on.
* Pass 1 writes the expanded netlist (op_listing.txt: every MOS with its nets, as ngspice
* flattened it) and stops. Pass 2 solves the operating points and prints, for each MOS of
* m_all, a line "dev NAME VDS VDSAT": ngspice's BSIM4 gives vds in the device's own
* polarity (source to drain for a PMOS) from the netlist's drain to its source, and vdsat
* as a magnitude. Extraction does not keep which diffusion is the drain, so op.py takes
* the drain as the end the current leaves by (the sign of vds) and the margin as
* |vds| - vdsat.
* Every reading starts from a sentinel: an operating point that does not converge prints
* no figure and exits 1.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include op_blocks.spice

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
* nodesets as in the trim bench: rough levels that hold over the corners; they only steer
* the first Newton step (the latch's OUT at 0, the reference's mirror, the buffer)
.nodeset v(cmpout)=0
.nodeset v(xdut.vbp)={vdd-0.8} v(xdut.vbpc)={vdd-1.0} v(xdut.vbpr)={vdd-0.7} v(xdut.itrim)=0.68 v(xdut.vbnm)=0.68
.nodeset v(xdut.vbn)=0.68 v(xdut.xbuf.d1)={vdd-0.67} v(xdut.xbuf.d2)={vdd-0.67}
+ v(xdut.xbuf.nd)={vdd-0.67} v(xdut.xbuf.tail)=0.17 v(xdut.xbuf.x1)=0.43
+ v(xdut.xbuf.x2)=0.43 v(xdut.xbuf.vc)=1.0 v(xdut.xbuf.nb)=0.6

* op_pass and m_all (a .control part of its own, run before this one)
.include op_devices.spice

.control
set num_threads=1
if op_pass = 1
  listing e > op_listing.txt
  echo op: listing written
  quit 0
end
* state in the constants plot, made before the first analysis (design notes, Benches)
let nofire = 1e30
let bad = 0
let scode = 0
let w = 64
let trial = 0
let vr = 0
let vtop = 0
let vds = 0
let vdsat = 0
let ndev = 0

* the trimmed code: the SAR's rule on the whole top, MSB first
while w >= 1
  let trial = scode + w
  alter vcode dc = $&trial
  op
  let vr = nofire
  let vr = v(rext)
  if vr >= nofire
    echo op: the operating point at code $&trial did not converge
    let bad = 1
  end
  if vr < 1.0
    let scode = trial
  end
  destroy all
  let w = w / 2
end

* the trimmed state: that code with HALF on
alter vcode dc = $&scode
alter vhin dc = 1
op
let vtop = nofire
let vtop = v(rext)
if vtop >= nofire
  echo op: the operating point at the trimmed code did not converge
  let bad = 1
end
if bad > 0
  echo op: a check failed: no figures
  quit 1
end
foreach d $m_all
  let vds = nofire
  let vdsat = nofire
  let vds = @{$d}[vds]
  let vdsat = @{$d}[vdsat]
  echo dev $d $&vds $&vdsat
  let ndev = ndev + 1
end
let irext = vtop / 100k
echo code_n = $&scode
echo irext_a = $&irext
echo read_n = $&ndev
quit 0
.endc
.end
