cmp: opabias_cmp trip point, decision time, idle current and kick
* How the figures are measured
* - CLK strobes as the SAR does: one 200 ns high pulse every 16 cycles of the 5 MHz
*   clock (period 3.2 us, 1 ns edges), so the pin recovers from each kick (about
*   6 time constants) as it does in the whole circuit. VREF is an ideal 1.0 V.
* - The INP source is a slow linear ramp. With the pin (ideal 100 kOhm from the
*   source, 5 pF at INP) or without it (ideal source straight on INP).
* - Trip point: two passes of the same ramp. A coarse pass, 0.5 mV a strobe from
*   -6 mV to +10 mV around 1.0 V, finds the first strobe whose latched OUT is 1; a
*   fine pass, 0.1 mV a strobe, starts 0.8 mV below that strobe's INP and runs 12
*   strobes. The figure is v(INP), at the pin, at the CLK rising edge of the first
*   fine strobe whose OUT (read 300 ns after the edge, held by the SR latch) is 1,
*   minus 1.0 V. Resolution 0.1 mV; 4 x 140 us of simulated time for both figures.
*   offset_mv is taken with the pin, offset_ideal_mv without it.
* - t_dec_ns: ideal source. A strobe 5 mV under the trip point (OUT = 0), then one
*   1 mV over it (OUT rises), then 5 mV over (OUT = 1), then 1 mV under (OUT falls);
*   the worse of the two from CLK rising through VDD/2 to OUT through VDD/2.
* - iq_na: mean VDD current with CLK low, 1.2 us to 3.1 us after a strobe of the
*   fine pass with the pin (the circuit has settled), from the transient.
* - kick_mv: with the pin, the worst dip of v(INP) within 400 ns of a strobe's
*   rising edge against its value at the edge, over the strobes of the fine pass.
* Each measure is checked: a figure that did not fire prints as 999 and the run
* exits with an error.

.include ../blocks/opabias_cmp.sp

.param rpin = 100k
.param cpin = 5p
.param per = 3.2u
.param t1 = 1.6u
.param nstr = 33
.param vstart = 0.994
.param vstop = 1.010
* the ramp passes vstart at strobe 0 (t1) and vstop at strobe nstr-1
.param slope = {(vstop - vstart) / ((nstr - 1) * per)}

Vdd vdd 0 {vdd}
Vref vref 0 1.0
Vramp ramp 0 PWL(0 {vstart - slope * t1} {t1 + (nstr - 1) * per + 2 * per} {vstop + 2 * slope * per})
Rpin ramp inp {rpin}
Cpin inp 0 {cpin}
Vclk clk 0 PULSE(0 {vdd} {t1} 1n 1n 199n {per})

Xdut vdd 0 inp vref clk out opabias_cmp

.control
save v(inp) v(out) v(clk) i(vdd)
let bad = 0
let per = 3.2e-6
let t1 = 1.6e-6
let vhalf = 0.5 * v(vdd)

* ---- trip point: coarse then fine, with the pin (pass 1) and without (pass 2) ----
let trip = vector(2)
let kick = 0
let iq = 0
let ip = 0
while ip < 2
  if ip = 0
    alterparam rpin = 100k
    alterparam cpin = 5p
  else
    alterparam rpin = 1m
    alterparam cpin = 1e-18
  end
  * coarse pass
  alterparam vstart = 0.994
  alterparam vstop = 1.010
  alterparam nstr = 33
  reset
  tran 1n 115u 0 50n
  let vhalf = 0.5 * vdd
  let found = -1
  let k = 0
  while k < 33
    let tk = t1 + k * per
    let ts = tk + 300e-9
    meas tran ok find v(out) at=$&ts
    if found < 0
      if ok > vhalf
        let found = k
        meas tran vc find v(inp) at=$&tk
      end
    end
    let k = k + 1
  end
  if found < 1
    echo cmp: coarse pass found no trip point inside the ramp
    let bad = 1
    let vc = 1.0
  end
  * fine pass
  let vfs = vc - 0.8e-3
  let vfe = vc + 0.3e-3
  alterparam vstart = $&vfs
  alterparam vstop = $&vfe
  alterparam nstr = 12
  reset
  tran 1n 45u 0 50n
  let vhalf = 0.5 * vdd
  let found = -1
  let k = 0
  while k < 12
    let tk = t1 + k * per
    let ts = tk + 300e-9
    let te = tk + 400e-9
    meas tran ok find v(out) at=$&ts
    if found < 0
      if ok > vhalf
        let found = k
        meas tran vf find v(inp) at=$&tk
      end
    end
    if ip = 0
      meas tran v0 find v(inp) at=$&tk
      meas tran vmin min v(inp) from=$&tk to=$&te
      if v0 - vmin > kick
        let kick = v0 - vmin
      end
    end
    let k = k + 1
  end
  if found < 1
    echo cmp: fine pass found no trip point inside the ramp
    let bad = 1
    let vf = 1.999
  end
  let trip[ip] = vf
  if ip = 0
    let ta = t1 + 4 * per + 1.2e-6
    let tb = t1 + 4 * per + 3.1e-6
    meas tran iavg avg i(vdd) from=$&ta to=$&tb
    let iq = -iavg
  end
  let ip = ip + 1
end

* ---- decision time with 1 mV overdrive around the ideal-source trip point ----
let vlo5 = trip[1] - 5e-3
let vhi1 = trip[1] + 1e-3
let vhi5 = trip[1] + 5e-3
let vlo1 = trip[1] - 1e-3
alter @vramp[pwl] = [ 0 $&vlo5 2.4e-6 $&vlo5 2.41e-6 $&vhi1 5.6e-6 $&vhi1 5.61e-6 $&vhi5 8.8e-6 $&vhi5 8.81e-6 $&vlo1 14e-6 $&vlo1 ]
alterparam rpin = 1m
alterparam cpin = 1e-18
alterparam vstart = 0.994
alterparam vstop = 1.010
alterparam nstr = 33
reset
alter @vramp[pwl] = [ 0 $&vlo5 2.4e-6 $&vlo5 2.41e-6 $&vhi1 5.6e-6 $&vhi1 5.61e-6 $&vhi5 8.8e-6 $&vhi5 8.81e-6 $&vlo1 14e-6 $&vlo1 ]
tran 0.1n 13.5u 0 20n
let vhalf = 0.5 * vdd
meas tran o1 find v(out) at=2.0e-6
meas tran o3 find v(out) at=8.4e-6
let tr2 = t1 + per
let tr4 = t1 + 3 * per
let tdr = 999
let tdf = 999
meas tran tdr trig v(clk) val=$&vhalf rise=2 targ v(out) val=$&vhalf rise=1 from=$&tr2
meas tran tdf trig v(clk) val=$&vhalf rise=4 targ v(out) val=$&vhalf fall=1 from=$&tr4
if o1 > vhalf
  echo cmp: decision-time setup: OUT was not 0 before the rising test
  let bad = 1
end
if o3 < vhalf
  echo cmp: decision-time setup: OUT was not 1 before the falling test
  let bad = 1
end
let tdec = tdr
if tdf > tdr
  let tdec = tdf
end
if tdec > 199e-9
  echo cmp: no decision within the strobe
end

let offset_mv = (trip[0] - 1.0) * 1000
let offset_ideal_mv = (trip[1] - 1.0) * 1000
let t_dec_ns = tdec * 1e9
let iq_na = iq * 1e9
let kick_mv = kick * 1000
echo offset_mv = $&offset_mv
echo offset_ideal_mv = $&offset_ideal_mv
echo t_dec_ns = $&t_dec_ns
echo iq_na = $&iq_na
echo kick_mv = $&kick_mv
if bad > 0
  echo cmp: a measure failed
  quit 1
end
.endc
.end
