cal: the whole circuit calibrating itself at power-up, SAR in d_cosim
* opabias_analog with the SAR (rtl/opabias_sar.sv through d_cosim, benches/sar_dcosim.sp).
* Bench: REXT an ideal 100 kOhm with 5 pF of pin capacitance; VREF an ideal 1.0 V; the
* clock at {fclk} (5 MHz unless a row sets it); the eight columns held at 1.0 V by their
* own sources (so the VDD current excludes them); VDD ramps from 0 to {vdd} in {tramp}. t0
* is the instant VDD first reaches 0.999 x 1.62 V; RST_N is released at t0 + {trel} (trel =
* 0 unless a row sets it: the port's window ends at t0 + 10.9 us), or, with {vrel} > 0,
* where the rising VDD reaches {vrel} (the window's early end, before t0 on the 100 us
* ramp). The clock runs from about 1 us before the release. With {phase} = 1 the clock is
* shifted so that a rising edge comes 2 ns before the release: the SAR's first edge then
* comes a whole cycle after the release, the worst phase for the calibration time (design
* review R4). The run ends at t0 + 40 us, or 33 us after the release when that is later,
* so a late release still shows DONE and settles.
* Time step: at most 5 ns ... 20 ns, except from 10 ns before each strobe's clock edge for
* 125.6 ns, where a bench source's breakpoints every 0.2 ns hold it there: the latch's
* decision (37 to 68 ns after CLK rises) is resolved only at 0.2 ns (design notes,
* comparator; design review R5). The run checks that the first 100 ns after every strobe's
* rising edge were simulated at 0.2 ns or less.
*
* Figures (every one from this run). Every measure starts from a sentinel and every
* operating point's REXT is read into one, so a measure that does not fire or an
* operating point that does not converge is caught (a failed meas keeps the vector's
* old value): the run then prints no figure and exits 1.
*   irext_ua    current into REXT (its resistor), mean over the last 2 us
*   t_cal_us    from t0 to DONE or to the last change of the code, whichever is later
*   idd_ua      VDD current, mean over the last 2 us (columns excluded; the logic's
*               current is not modelled by d_cosim)
*   code        final code; range: 1 when RANGE is high at the end
*   idac_ua     DAC output (ITRIM) from the drop across the master's strap resistor
*   kick_mv     worst dip of REXT from a strobe's rising edge to 190 ns after it, before the
*               code that decision sets reaches the DAC (D3)
*   icol0_ua .. icol7_ua  each column's current (columns at 1.0 V), mean over the last 2 us
*   icol_worst_pct  the column farthest from 10 uA: its error in %, signed (R1)
*   final_err_lsb   REXT at the end (HALF on) against the comparator's trip point, in the
*               LSB at the final code (REXT at code + 1 less REXT at code, HALF off, from
*               operating points at the final VDD): within [-1/2, +1/2) when every decision
*               was right (D4, R5). The trip point is found in the same run, after the
*               calibration: the code held at the final code, the REXT pin moved by a
*               source at the resistor's far end; each trial one short transient from the
*               operating point at 0.2 ns steps (checked), one 200 ns strobe from 20 ns,
*               the latch's LA and LB apart by VDD/2 and OUT read at 215 ns, at the
*               strobe's end, where the SAR takes OUT as CLK falls; a bisection of the
*               pin's level from 998 to 1002 mV down to 0.03 mV (both ends checked first;
*               every trip point of the five corners' runs lay within 0.02 mV of VREF);
*               the trip point is the pin at the strobe's rising edge, midway between
*               the last 0 and the last 1.
*   settle_lsb  worst REXT residue at a strobe against its settled value, in LSB (D6):
*               REXT at each strobe's rising edge against the operating point of the
*               same circuit at that strobe's code (HALF off) and VDD, taken after the
*               transient with the SAR's outputs replaced by that code; the LSB is the
*               final REXT voltage over (76 + code + 1/2)
.include cal_top.sp

.save v(vdd) v(rext) v(rst_n) v(cmp_clk) v(done) v(range) v(half) i(vdd)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(xdut.itrim) v(xdut.vbnm) v(cmp_out) v(xdut.xcmp.la) v(xdut.xcmp.lb)
+ i(vc0) i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7)
.tran 5n {tstop} 0 20n

.control
set num_threads=1
* made before the first analysis (constants plot): read and written by every later plot
let tsk = vector(7)
let vdk = vector(7)
let cdk = vector(7)
let v0k = vector(7)
let res = 0
let kick = 0
let lsbv = 0
let bad = 0
let k = 1
let vset = 0
let nofire = 1e30
let icol = vector(8)
let lo = 0.998
let hi = 1.002
let lev = 0
let vs = 0
let vlo = 0
let vhi = 0
let trial = 0
let vin = 0
let vout = 0
let vfin = 0
let va = 0
let vb = 0
let vla = 0
let vlb = 0
let cl = 0
let v64 = 0
let cfin = 0
let vrxf = 0
run
let n = length(time)
let tend = time[n-1]
let vend = v(vdd)[n-1]
let vh = 0.5 * vend
* t0 and the release, from the waveforms
let t0 = nofire
let trst = nofire
let tdone = nofire
meas tran t0 when v(vdd)=1.61838 rise=1
meas tran trst when v(rst_n)=0.9 rise=1
meas tran tdone when v(done)=$&vh rise=1
if t0 >= nofire | trst >= nofire | tdone >= nofire
  echo cal: VDD did not reach 1.61838 V, or RST_N was not released, or DONE did not rise
  let bad = 1
end
if tdone < trst
  echo cal: DONE rose before the release
  let bad = 1
end
* the code, read off the bits against VDD/2 at each time point
let c = (v(d0) gt 0.5*v(vdd)) + 2*(v(d1) gt 0.5*v(vdd)) + 4*(v(d2) gt 0.5*v(vdd))
let c = c + 8*(v(d3) gt 0.5*v(vdd)) + 16*(v(d4) gt 0.5*v(vdd)) + 32*(v(d5) gt 0.5*v(vdd))
let c = c + 64*(v(d6) gt 0.5*v(vdd))
* the waveforms of the datasheet's plot (docs/plots.py) into the run folder, on the 5 ns
* grid of linearize (the code on the time scale: a comparison's result has none); then
* back to the transient's own plot
let cwave = c + 0 * v(vdd)
set calplot = $curplot
linearize v(vdd) v(rext) cwave v(cmp_clk) v(done)
set wr_singlescale wr_vecnames
wrdata cal_wave.txt v(vdd) v(rext) cwave v(cmp_clk) v(done)
setplot $calplot
let code = c[n-1]
let cfin = code
let tlast = vecmax((abs(c - code) gt 0.5) * (time ge t0) * time)
let tc = tdone
if tlast > tc
  let tc = tlast
end
let t_cal_us = (tc - t0) * 1e6
* end values, mean over the last 2 us
let ta = tend - 2u
let vrx = nofire
let iav = nofire
let vit = nofire
let vbm = nofire
meas tran vrx avg v(rext) from=$&ta to=$&tend
meas tran iav avg i(vdd) from=$&ta to=$&tend
meas tran vit avg v(xdut.itrim) from=$&ta to=$&tend
meas tran vbm avg v(xdut.vbnm) from=$&ta to=$&tend
if vrx >= nofire | iav >= nofire | vit >= nofire | vbm >= nofire
  echo cal: an end value was not measured
  let bad = 1
end
* each column's current, mean over the last 2 us (columns sink it from their sources)
let ic0 = nofire
let ic1 = nofire
let ic2 = nofire
let ic3 = nofire
let ic4 = nofire
let ic5 = nofire
let ic6 = nofire
let ic7 = nofire
meas tran ic0 avg i(vc0) from=$&ta to=$&tend
meas tran ic1 avg i(vc1) from=$&ta to=$&tend
meas tran ic2 avg i(vc2) from=$&ta to=$&tend
meas tran ic3 avg i(vc3) from=$&ta to=$&tend
meas tran ic4 avg i(vc4) from=$&ta to=$&tend
meas tran ic5 avg i(vc5) from=$&ta to=$&tend
meas tran ic6 avg i(vc6) from=$&ta to=$&tend
meas tran ic7 avg i(vc7) from=$&ta to=$&tend
let icol[0] = -ic0 * 1e6
let icol[1] = -ic1 * 1e6
let icol[2] = -ic2 * 1e6
let icol[3] = -ic3 * 1e6
let icol[4] = -ic4 * 1e6
let icol[5] = -ic5 * 1e6
let icol[6] = -ic6 * 1e6
let icol[7] = -ic7 * 1e6
if vecmax(abs(icol)) > 1e20
  echo cal: a column's current was not measured
  let bad = 1
end
let hend = v(half)[n-1]
let rend = v(range)[n-1]
let irext_ua = vrx / 100e3 * 1e6
let vrxf = vrx
let vfin = vend
let idd_ua = -iav * 1e6
* the master's strap (RWM in opabias_sinks) is 10 Ohm
let idac_ua = (vit - vbm) / 10 * 1e6
let rng = rend gt vh
if hend < vh
  echo cal: HALF is not on at the end
  let bad = 1
end
* strobes: kick and the code, VDD and REXT at each of the seven rising edges
let lsbv = vrx / (76 + code + 0.5)
while k <= 7
  let ts = nofire
  let v0 = nofire
  let vmin = nofire
  let vdts = nofire
  let cts = nofire
  meas tran ts when v(cmp_clk)=$&vh rise=$&k
  let tk4 = ts + 190n
  meas tran v0 find v(rext) at=$&ts
  meas tran vmin min v(rext) from=$&ts to=$&tk4
  meas tran vdts find v(vdd) at=$&ts
  meas tran cts find c at=$&ts
  if ts >= nofire | v0 >= nofire | vmin >= nofire | vdts >= nofire | cts >= nofire
    echo cal: a measure at strobe $&k did not fire
    let bad = 1
  end
  if v0 - vmin > kick
    let kick = v0 - vmin
  end
  * the time step over the strobe's first 100 ns
  let win = (time ge ts) and (time le ts + 100n)
  let dtk = vecmax(win[1,n-1] * (time[1,n-1] - time[0,n-2]))
  if dtk > 0.21n
    echo cal: the time step reached $&dtk s at strobe $&k (0.2 ns expected)
    let bad = 1
  end
  let tsk[k-1] = ts
  let vdk[k-1] = vdts
  let cdk[k-1] = floor(cts + 0.5)
  let v0k[k-1] = v0
  let k = k + 1
end
let kick_mv = kick * 1000
if bad > 0
  echo cal: a check failed: no figures
  quit 1
end
* the transient's figures, printed before the operating points change the plot
echo irext_ua = $&irext_ua
echo t_cal_us = $&t_cal_us
echo idd_ua = $&idd_ua
echo code = $&code
echo range = $&rng
echo idac_ua = $&idac_ua
echo kick_mv = $&kick_mv
let ick = icol[0]
echo icol0_ua = $&ick
let ick = icol[1]
echo icol1_ua = $&ick
let ick = icol[2]
echo icol2_ua = $&ick
let ick = icol[3]
echo icol3_ua = $&ick
let ick = icol[4]
echo icol4_ua = $&ick
let ick = icol[5]
echo icol5_ua = $&ick
let ick = icol[6]
echo icol6_ua = $&ick
let ick = icol[7]
echo icol7_ua = $&ick
let ew = icol[0] / 10 - 1
let k = 1
while k < 8
  if abs(icol[k] / 10 - 1) > abs(ew)
    let ew = icol[k] / 10 - 1
  end
  let k = k + 1
end
let icol_worst_pct = ew * 100
echo icol_worst_pct = $&icol_worst_pct
* settled REXT at each strobe: the operating point at that strobe's code (HALF off) and
* VDD, the SAR's outputs replaced by the forced code
alter vforce dc = 1
alter vfhin dc = 0
let k = 0
while k < 7
  let fc = cdk[k]
  let fv = vdk[k]
  alter vfcode dc = $&fc
  alter @vdd[pwl] = [ 0 $&fv 1 $&fv ]
  op
  let vset = nofire
  let vset = v(rext)
  if vset >= nofire
    echo cal: the operating point at strobe $&k did not converge
    let bad = 1
  end
  let rk = (v0k[k] - vset) / lsbv
  let kk = k + 1
  let ck = cdk[k]
  let vk = vdk[k]
  echo cal: strobe $&kk at code $&ck, VDD $&vk V: residue $&rk LSB
  if abs(v0k[k] - vset) > res
    let res = abs(v0k[k] - vset)
  end
  let k = k + 1
end
if bad > 0
  echo cal: a check failed: no settle_lsb
  quit 1
end
let settle_lsb = res / lsbv
echo settle_lsb = $&settle_lsb
* the final error against the comparator's trip point: the local LSB at the final code
* (HALF off, final VDD), then the trip point by one-strobe transients from the operating
* point, the code held at the final code
alter @vdd[pwl] = [ 0 $&vfin 1 $&vfin ]
let cl = cfin
if cfin > 126
  let cl = 126
end
alter vfcode dc = $&cl
op
let va = nofire
let va = v(rext)
let cl = cl + 1
alter vfcode dc = $&cl
op
let vb = nofire
let vb = v(rext)
if va >= nofire | vb >= nofire
  echo cal: an operating point of the final LSB did not converge
  quit 1
end
if vb - va <= 0
  echo cal: REXT does not rise by one code at the final code
  quit 1
end
alter vfcode dc = $&cfin
op
let v64 = nofire
let v64 = v(rext)
if v64 >= nofire
  echo cal: the operating point at the final code did not converge
  quit 1
end
let k = 0
while k < 9
  if k = 0
    let lev = lo
  else
    if k = 1
      let lev = hi
    else
      let lev = 0.5 * (lo + hi)
    end
  end
  let vs = lev - v64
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
  meas tran vout find v(cmp_out) at=215n
  if vin >= nofire | vout >= nofire | vla >= nofire | vlb >= nofire
    echo cal: a measure of trip trial $&k did not fire
    quit 1
  end
  if abs(vla - vlb) < 0.5 * vfin
    echo cal: trip trial $&k at $&lev V did not decide within the strobe
    quit 1
  end
  let nt = length(time)
  let win = (time ge 20n) and (time le 215n)
  let dtk = vecmax(win[1,nt-1] * (time[1,nt-1] - time[0,nt-2]))
  if dtk > 0.21n
    echo cal: the time step reached $&dtk s in trip trial $&k (0.2 ns expected)
    quit 1
  end
  if k = 0
    if vout > 0.5 * vfin
      echo cal: OUT is 1 at the low end of the trip window
      quit 1
    end
    let vlo = vin
  else
    if k = 1
      if vout < 0.5 * vfin
        echo cal: OUT is 0 at the high end of the trip window
        quit 1
      end
      let vhi = vin
    else
      if vout > 0.5 * vfin
        let hi = lev
        let vhi = vin
      else
        let lo = lev
        let vlo = vin
      end
    end
  end
  let k = k + 1
end
let trip = 0.5 * (vlo + vhi)
let final_err_lsb = (vrxf - trip) / (vb - va)
let trip_mv = (trip - 1) * 1000
echo cal: trip point $&trip_mv mV from VREF, final LSB $&va to $&vb V
echo final_err_lsb = $&final_err_lsb
.endc
.end
