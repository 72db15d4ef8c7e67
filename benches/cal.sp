cal: the whole circuit calibrating itself at power-up, SAR in d_cosim
* opabias_analog with the SAR (rtl/opabias_sar.sv through d_cosim, benches/sar_dcosim.sp).
* Bench: REXT an ideal 100 kOhm with 5 pF of pin capacitance; VREF an ideal 1.0 V; the
* 5 MHz clock; the eight columns held at 1.0 V by their own sources (so the VDD current
* excludes them); VDD ramps from 0 to {vdd} in {tramp}. t0 is the instant VDD first
* reaches 0.999 x 1.62 V; RST_N is released at t0 + {trel} (trel = 0 unless a row sets it:
* the port's window is t0 to t0 + 11 us). The run ends at t0 + 40 us, or 33 us after the
* release when that is later, so a late release still shows DONE and settles.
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
*   kick_mv     worst dip of REXT within 400 ns of a strobe's rising edge (D3)
*   settle_lsb  worst REXT residue at a strobe against its settled value, in LSB (D6):
*               REXT at each strobe's rising edge against the operating point of the
*               same circuit at that strobe's code (HALF off) and VDD, taken after the
*               transient with the SAR's outputs replaced by that code; the LSB is the
*               final REXT voltage over (76 + code + 1/2)
.include ../blocks/opabias_analog.sp
.include sar_dcosim.sp
.include codebits.sp

.param tramp = 1u
.param trel = 0
.param rext = 100k
.param t0 = {0.999 * 1.62 / vdd * tramp}
.param tstop = {t0 + max(40u, trel + 33u)}

* supply ramp; RST_N and CLK follow VDD (a 0/1 V level times VDD)
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vrel rel 0 PWL(0 0 {t0 + trel} 0 {t0 + trel + 1n} 1)
Brst rst_n 0 v = v(vdd) * v(rel)
* 5 MHz, rising edges at 0.1 us + k x 0.2 us
Vck ck1 0 PULSE(0 1 100n 1n 1n 99n 200n)
Bclk clk 0 v = v(vdd) * v(ck1)

* pin and reference
Rext rext 0 {rext}
Cext rext 0 5p
Vref vref 0 1.0
* columns at 1.0 V
Vc0 col0 0 1.0
Vc1 col1 0 1.0
Vc2 col2 0 1.0
Vc3 col3 0 1.0
Vc4 col4 0 1.0
Vc5 col5 0 1.0
Vc6 col6 0 1.0
Vc7 col7 0 1.0

Xdut vdd 0 rext vref cmp_clk a0 a1 a2 a3 a4 a5 a6 ahalf cmp_out
+ col0 col1 col2 col3 col4 col5 col6 col7 opabias_analog
Xsar vdd 0 clk rst_n cmp_out d0 d1 d2 d3 d4 d5 d6 half cmp_clk done range opabias_sar_ng

* The code reaches the analog top from the SAR, or, after the transient, from a forced
* code (fcode, fhin) for the operating points that give each strobe's settled REXT.
Vforce force 0 0
Vfcode fcode 0 0
Vfhin fhin 0 0
Xforce vdd 0 fcode fhin f0 f1 f2 f3 f4 f5 f6 fhalf codebits
Ba0 a0 0 v = v(force) > 0.5 ? v(f0) : v(d0)
Ba1 a1 0 v = v(force) > 0.5 ? v(f1) : v(d1)
Ba2 a2 0 v = v(force) > 0.5 ? v(f2) : v(d2)
Ba3 a3 0 v = v(force) > 0.5 ? v(f3) : v(d3)
Ba4 a4 0 v = v(force) > 0.5 ? v(f4) : v(d4)
Ba5 a5 0 v = v(force) > 0.5 ? v(f5) : v(d5)
Ba6 a6 0 v = v(force) > 0.5 ? v(f6) : v(d6)
Bah ahalf 0 v = v(force) > 0.5 ? v(fhalf) : v(half)

.save v(vdd) v(rext) v(rst_n) v(cmp_clk) v(done) v(range) v(half) i(vdd)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(xdut.itrim) v(xdut.vbnm)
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
let code = c[n-1]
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
let hend = v(half)[n-1]
let rend = v(range)[n-1]
let irext_ua = vrx / 100e3 * 1e6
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
  let tk4 = ts + 400n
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
.endc
.end
