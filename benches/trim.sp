trim: the trim of one mismatch sample, the whole analog top in one run
* Run by benches/trim.py, which puts signoff's header and cell netlist in place of
* $SIGNOFF_HEADER and $SIGNOFF_NETLIST and writes trim_blocks.spice (the levels above the
* cells: opabias_core while undrawn, opabias_analog, and the bench's codebits).
* One instance of the whole top (opabias_analog), so every figure shares the sample's one
* mismatch draw (two instances of a block are two draws).
*
* How the figures are measured
* - The untrimmed path: operating point of the whole top at code 51, HALF off, where
*   ITRIM is I0 (76 + 51 = 127 units): I0 from the master's 10 Ohm strap (ITRIM to VBNM),
*   G x I0 from REXT.
* - The DAC's 128 codes, HALF off and on: the core inside the top, ITRIM forced by Vf
*   through Rf. Rf is 1 TOhm (open) except in these sweeps, where an alter makes it 1 Ohm;
*   Vf is ITRIM's own level at code 51, so the forced top is the free one at code 51 and
*   everything past ITRIM (master, buffer, sinks, REXT) stays at that point through the
*   sweep. Vf takes the DAC's current less the master's (fixed) one: the DAC's output is
*   I0 + i(Vf) - i(Vf) at code 51. The sweep is one operating point a code (alter, op,
*   each from the nodesets below): about 45 ms a point, 12 s for both halves. The dc
*   command does not serve: it starts each point from the last one, fails there with
*   HALF on, and falls to gmin stepping at every point (about 1.1 s a point).
* - The comparator's trip point, INP through the pin (REXT 100 kOhm with 5 pF, its far
*   end on Vsrc): code 51, the REXT pin moved to each trial level by Vsrc; each trial is
*   one short transient from the operating point, one 200 ns strobe from 20 ns, LA and LB
*   apart by VDD/2 at 215 ns (decided within the strobe) and OUT read there, at the
*   strobe's end, where the SAR takes OUT as CLK falls; 9 halvings of 1.0 V -12 mV .. +12 mV (0.05 mV). The
*   trip point is the mean of REXT at the strobe's rising edge of the last trials on
*   either side. Time step at most 0.2 ns (the latch's regeneration).
* - The SAR's rule (rtl/opabias_sar.sv: MSB first from code 64, a bit kept when REXT is
*   below the trip point), HALF off, on REXT(k) = REXT(m) x Idac(k) / Idac(m), with m the
*   nearest code whose free operating point is known (the path's gain G = I(REXT) / Idac
*   at m, from a whole-top operating point). The search is repeated until the chosen code
*   c and c + 1 (126 and 127 at 127) both have free operating points, so the decisions
*   next to the threshold rest on the whole top and the others on the DAC's steps with
*   G of the nearest known code (G moves about 0.02 % a code there). Then HALF on.
* - itrim = G(c) x Idac(c, HALF on), the current into REXT at the chosen code with HALF;
*   the whole top's operating point at c with HALF on (columns at 1.0 V) confirms it and
*   gives every column's current.
* - Two passes of this deck (trim.py), one sample draw: signoff's header fixes the seed,
*   and the circuit is the same in both (only nodesets differ), so the second run draws
*   the same mismatch as the first (trim.py checks REXT and ITRIM at code 51 against
*   pass 1's).
*   Pass 1 solves the whole top's operating point at code 51 (gmin stepping at most once)
*   and prints every node voltage; pass 2 gets a nodeset of each node of the top from it
*   (trim_pass.spice) and runs the figures below. From the rough nodesets alone, HSPICE
*   compatibility (ngbehavior=hsa) solves each operating point from scratch and, in some
*   samples, every HALF-on point fell to gmin stepping (about 1 s each on the schematic
*   core, 269 points in 479 s on the extracted one); from the sample's own levels each
*   point converges in a few Newton steps.
* Any check that fails prints its reason, no figure is printed, and the run exits 1.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include trim_blocks.spice

Vdd vdd 0 {vdd}
Xdut vdd 0 rext vref cmpclk d0 d1 d2 d3 d4 d5 d6 half cmpout
+ col0 col1 col2 col3 col4 col5 col6 col7 opabias_analog
Rext rext rsrc 100k
Cext rext 0 5p
* far end of REXT: 0 V except while the trip point is found
Vsrc rsrc 0 0
Vref vref 0 1.0
* one 200 ns strobe from 20 ns in a transient; low (0) in the operating points and sweeps
Vclk cmpclk 0 PULSE(0 {vdd} 20n 1n 1n 199n 10u)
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
* ITRIM's forcing source, open (1 TOhm) until the sweeps
Rf xdut.itrim fn 1e12
Vf fn 0 0.7
* the comparator's SR latch has a metastable operating point: start it at OUT = 0
.ic v(cmpout)=0

* Nodesets. signoff runs ngspice in HSPICE compatibility (ngbehavior=hsa), where each
* point of a DC sweep is an operating point solved from scratch; unsteered, the whole top
* needs gmin stepping every time (about 1 s). Steered at the reference's mirror lines,
* the buffer's inner nodes and the master diode, it converges in a few tens of ms. The
* levels are rough (they hold over the corners); nodesets only steer, each solution is
* the circuit's own.
.nodeset v(xdut.vbp)={vdd-0.8} v(xdut.vbpc)={vdd-1.0} v(xdut.vbpr)={vdd-0.7} v(xdut.itrim)=0.68 v(xdut.vbnm)=0.68
.nodeset v(xdut.vbn)=0.68 v(xdut.xbuf.d1)={vdd-0.67} v(xdut.xbuf.d2)={vdd-0.67}
+ v(xdut.xbuf.nd)={vdd-0.67} v(xdut.xbuf.tail)=0.17 v(xdut.xbuf.x1)=0.43
+ v(xdut.xbuf.x2)=0.43 v(xdut.xbuf.vc)=1.0 v(xdut.xbuf.nb)=0.6
* the pass (trim_pass, set in a .control part of its own, run before this one) and in
* pass 2 the sample's own levels from pass 1, which replace the rough ones above
.include trim_pass.spice

.control
set num_threads=1
* ---- pass 1: the whole top at code 51, every node voltage (read by trim.py) ----
if trim_pass = 1
  op
  print all > trim_op1.txt
  echo trim: pass 1 written
  quit 0
end

* The state lives in the constants plot, made before the first analysis, so every later
* plot reads and updates the same vectors; no vector has a node's name (see the design
* notes, Benches). Every reading starts from the sentinel nofire and is checked.
let nofire = 1e30
let bad = 0
let idac0 = vector(128)
let idac1 = vector(128)
let dlsb = 0
let dstep = vector(127)
let dnl = 0
let grp = vector(7)
let gk = 0
let pk = 0
let hstep = 0
let mcode = vector(16)
let mrext = vector(16)
let nm = 0
let v51 = nofire
let itr51 = nofire
let i0 = nofire
let s51 = 0
let hv = 0
let kc = 0
let ivf = 0
let lo = 0.988
let hi = 1.012
let lev = 0
let vs = 0
let vlo = 0
let vhi = 0
let vh = 0
let vin = 0
let vout = 0
let vla = 0
let vlb = 0
let trip = 0
let k = 0
let j = 0
let jn = 0
let dmin = 0
let scode = 0
let w = 0
let trial = 0
let vt = 0
let round = 0
let done = 0
let cl = 0
let ch = 0
let hasl = 0
let hash = 0
let want = 0
let vr = 0
let vcl = 0
let vch = 0
let gc = 0
let itp = 0
let vpred = 0
let vconf = 0
let iconf = 0
let icols = vector(8)
let idc = 0
let vsel = 0
let vnext = 0

* ---- 1. the untrimmed path: code 51, HALF off ----
op
let v51 = v(rext)
let itr51 = v(xdut.itrim)
let i0 = (v(xdut.itrim) - v(xdut.vbnm)) / 10
if v51 >= nofire | itr51 >= nofire | i0 >= nofire
  echo trim: the operating point at code 51 did not converge
  let bad = 1
end
let vh = 0.5 * v(vdd)
* REXT and ITRIM at code 51 to all their digits: trim.py checks them against pass 1's
* (the same draw)
print v51
print itr51
let mcode[0] = 51
let mrext[0] = v51
let nm = 1

* ---- 2. the DAC's 128 codes, HALF off and on, ITRIM forced at its code-51 level ----
* one operating point a code (the dc command falls to gmin stepping here: see the header)
alter vf dc = $&itr51
alter rf r = 1
let hv = 0
while hv < 2
  alter vhin dc = $&hv
  let kc = 0
  while kc < 128
    alter vcode dc = $&kc
    op
    let ivf = nofire
    let ivf = i(vf)
    if ivf >= nofire
      echo trim: the DAC's operating point at code $&kc, HALF $&hv, did not converge
      let bad = 1
    end
    if hv = 0
      let idac0[$&kc] = ivf
    else
      let idac1[$&kc] = ivf
    end
    destroy all
    let kc = kc + 1
  end
  let hv = hv + 1
end
alter vhin dc = 0
alter rf r = 1e12
alter vcode dc = 51
* the DAC's output: the master's current at code 51 (I0) plus what Vf takes beyond it
let s51 = idac0[51]
let idac0 = i0 + idac0 - s51
let idac1 = i0 + idac1 - s51
let dlsb = (idac0[127] - idac0[0]) / 127
let dstep = (idac0[1,127] - idac0[0,126]) / dlsb - 1
let dnl = vecmax(abs(dstep))
* each binary group's current: the output at code 2^k less at code 0, HALF off
let gk = 0
let pk = 1
while gk < 7
  let grp[gk] = idac0[pk] - idac0[0]
  let pk = 2 * pk
  let gk = gk + 1
end

* ---- 3. the comparator's trip point, INP through the pin, at code 51 ----
while k < 9
  let lev = 0.5 * (lo + hi)
  let vs = lev - v51
  alter vsrc dc = $&vs
  * on to 310 ns: runs that ended at 216 or 220 ns stopped at their last point with
  * ngspice's "timestep too small" (design notes, benches)
  tran 0.1n 0.31u 0 0.2n
  let vin = nofire
  let vout = nofire
  let vla = nofire
  let vlb = nofire
  meas tran vin find v(rext) at=20n
  meas tran vla find v(xdut.xcmp.la) at=215n
  meas tran vlb find v(xdut.xcmp.lb) at=215n
  meas tran vout find v(cmpout) at=215n
  if vin >= nofire | vout >= nofire | vla >= nofire | vlb >= nofire
    echo trim: a measure of trial $&k did not fire
    let bad = 1
  end
  if abs(vla - vlb) < vh
    echo trim: trial $&k at $&lev V did not decide within the strobe
    let bad = 1
  end
  if vout > vh
    let hi = lev
    let vhi = vin
  else
    let lo = lev
    let vlo = vin
  end
  let k = k + 1
end
alter vsrc dc = 0
if vlo = 0 | vhi = 0
  echo trim: the trip point lies outside 1.0 V +-12 mV
  let bad = 1
end
let trip = 0.5 * (vlo + vhi)

* ---- 4. the SAR's rule, HALF off, until the codes next to the threshold are known ----
while done = 0
  let scode = 0
  let w = 64
  while w >= 1
    let trial = scode + w
    * the nearest code with a free operating point
    let jn = 0
    let dmin = 1000
    let j = 0
    while j < nm
      if abs(mcode[j] - trial) < dmin
        let dmin = abs(mcode[j] - trial)
        let jn = j
      end
      let j = j + 1
    end
    let vt = mrext[jn] * idac0[trial] / idac0[mcode[jn]]
    if vt < trip
      let scode = trial
    end
    let w = w / 2
  end
  let cl = scode
  if cl > 126
    let cl = 126
  end
  let ch = cl + 1
  let hasl = 0
  let hash = 0
  let j = 0
  while j < nm
    if mcode[j] = cl
      let hasl = 1
    end
    if mcode[j] = ch
      let hash = 1
    end
    let j = j + 1
  end
  if hasl > 0 & hash > 0
    let done = 1
  else
    if round > 2
      echo trim: the search did not settle after $&round rounds
      let bad = 1
      let done = 1
    end
    let k = 0
    while k < 2
      let want = cl + k
      if (k = 0 & hasl = 0) | (k = 1 & hash = 0)
        alter vcode dc = $&want
        op
        let vr = nofire
        let vr = v(rext)
        if vr >= nofire
          echo trim: the operating point at code $&want did not converge
          let bad = 1
          let done = 1
        end
        let mcode[$&nm] = want
        let mrext[$&nm] = vr
        let nm = nm + 1
      end
      let k = k + 1
    end
  end
  let round = round + 1
end
* REXT at the two codes next to the threshold, from their free operating points
let j = 0
while j < nm
  if mcode[j] = cl
    let vcl = mrext[j]
  end
  if mcode[j] = ch
    let vch = mrext[j]
  end
  let j = j + 1
end
* the rule's own consistency on the whole top: below the trip point at c (unless c is 0
* and REXT is above it even there), at or above it at c + 1 (unless c is 127)
let vsel = vcl
let vnext = vch
if scode > cl
  let vsel = vch
end
if (scode > 0 & vsel >= trip) | (scode < 127 & vnext < trip)
  echo trim: the chosen code $&scode does not bracket the trip point on the whole top
  let bad = 1
end

* ---- 5. the chosen code with HALF on: the sweep's figure, then the whole top's ----
let gc = vsel / 1e5 / idac0[scode]
let itp = gc * idac1[scode]
let vpred = itp * 1e5
alter vcode dc = $&scode
alter vhin dc = 1
op
let vconf = nofire
let iconf = nofire
let vconf = v(rext)
let iconf = (v(xdut.itrim) - v(xdut.vbnm)) / 10
let icols[0] = -i(vc0)
let icols[1] = -i(vc1)
let icols[2] = -i(vc2)
let icols[3] = -i(vc3)
let icols[4] = -i(vc4)
let icols[5] = -i(vc5)
let icols[6] = -i(vc6)
let icols[7] = -i(vc7)
if vconf >= nofire | iconf >= nofire
  echo trim: the operating point at the chosen code with HALF did not converge
  let bad = 1
end

if bad > 0
  echo trim: a check failed: no figures
  quit 1
end
echo trip_v = $&trip
echo code_n = $&scode
echo rext_v = $&vcl $&vch
echo itrim_a = $&itp
echo confirm_v = $&vconf
let idc = idac1[scode]
echo idac_a = $&idc
echo idac_op_a = $&iconf
echo i0_a = $&i0
echo gi0_v = $&v51
echo dnl_lsb = $&dnl
let g0 = grp[0]
let g1 = grp[1]
let g2 = grp[2]
let g3 = grp[3]
let g4 = grp[4]
let g5 = grp[5]
let g6 = grp[6]
echo grp_a = $&g0 $&g1 $&g2 $&g3 $&g4 $&g5 $&g6
let gk = idac0[0]
echo idac0_a = $&gk
let hstep = idac1[scode] - idac0[scode]
echo half_a = $&hstep
let ic0 = icols[0]
let ic1 = icols[1]
let ic2 = icols[2]
let ic3 = icols[3]
let ic4 = icols[4]
let ic5 = icols[5]
let ic6 = icols[6]
let ic7 = icols[7]
echo icol_a = $&ic0 $&ic1 $&ic2 $&ic3 $&ic4 $&ic5 $&ic6 $&ic7
echo rounds_n = $&round
quit 0
.endc
.end
