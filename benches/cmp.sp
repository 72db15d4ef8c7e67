cmp: opabias_cmp trip point, decision time, idle current and kick
* How the figures are measured
* - VREF is an ideal 1.0 V. INP comes from Vin (DC, set by the search) and Vstep (steps
*   for the decision-time run) through the pin, Rpin = 100 kOhm with Cpin = 5 pF at INP,
*   or, with Rpin set to 1 Ohm, straight from the source (ideal).
* - Trip point: a binary search, one strobe a trial. Each trial is its own transient
*   from the operating point (CLK low, everything settled, OUT = 0 by .ic): CLK high
*   from 100 ns to 300 ns, OUT read at 500 ns, 200 ns after CLK falls, as the SAR reads
*   it. OUT = 1 moves the upper bound down, OUT = 0 the lower bound up; 9 halvings of
*   1.0 V -12 mV .. +12 mV leave 0.05 mV. The figure is the mean of v(INP) at the CLK
*   rising edge of the last trials on either side, minus 1.0 V: offset_mv with the pin,
*   offset_ideal_mv with the ideal source. Every trial must have decided within the
*   strobe (LA and LB apart by VDD/2 at 295 ns) and the search must end inside its
*   range, or the run fails. The comparator returns to the same precharged state
*   after every strobe (P, X/Y, LA/LB at VDD, gates back on their inputs), so a strobe
*   from the operating point is the SAR's strobe.
* - pin_shift_mv: |offset_mv - offset_ideal_mv|, the pin's impedance against an ideal
*   source (design review D3: within 0.5 mV).
* - kick_mv: with the pin, over the trials of the search, the deepest fall of v(INP)
*   within 400 ns after the CLK rising edge, below its value at the edge.
* - t_dec_ns: ideal source, around the ideal-source trip point, strobes every 3.2 us as
*   the SAR strobes (so INN recovers between them): 5 mV under (OUT = 0), 1 mV over
*   (OUT rises), 5 mV over (OUT = 1), 1 mV under (OUT falls). The worse of the two from
*   CLK rising through VDD/2 to OUT through VDD/2; OUT is checked before and after
*   each of the two test strobes.
* - iq_na: mean VDD current with CLK low, 2.0 us to 2.95 us after the last strobe of that
*   run falls (the circuit has settled), from the transient.
* - cin_ff: the comparator's capacitance on INP while CLK is low (it adds to the pin's
*   5 pF in the REXT time constant, D6): ideal source, INP stepped by 10 mV in 1 ns at
*   20 ns, before the first strobe; the charge into the INP port (through Vim, 0 V),
*   integrated from 10 ns to 95 ns, over the 10 mV.
* - Time step at most 0.2 ns: with 2 to 5 ns steps the latch's regeneration is not
*   resolved and decisions come out wrong (a spurious 1 mV hysteresis); 0.05 ns moves
*   the trip points by less than the search's resolution. About 30 s a corner.
* Any check that fails prints its reason, no figure is printed, and the run exits 1.

.include ../blocks/opabias_cmp.sp

Vdd vdd 0 {vdd}
Vref vref 0 1.0
Vin vin 0 1.0
Vstep ramp vin PWL(0 0 1 0)
Rpin ramp inp 100k
Cpin inp 0 5p
* 0 V: the current into the comparator's INP alone (cin_ff)
Vim inp inpd 0
Vclk clk 0 PULSE(0 {vdd} 100n 1n 1n 199n 3.2u)

Xdut vdd 0 inpd vref clk out opabias_cmp
* the SR latch has a symmetric, metastable operating point with both inputs high: start it at 0
.ic v(out)=0

.control
set num_threads=1
save v(vdd) v(inp) v(out) v(clk) i(vdd) i(vim) v(xdut.la) v(xdut.lb)
let bad = 0
let trip = vector(2)
let kick = 0
let cin = 0

* ---- trip point: binary search with the pin (ip = 0), then with the ideal source ----
let ip = 0
while ip < 2
  if ip = 1
    alter rpin = 1
  end
  let lo = 0.988
  let hi = 1.012
  let vlo = 0
  let vhi = 0
  let it = 0
  while it < 9
    let vm = (lo + hi) / 2
    alter vin = $&vm
    tran 0.1n 0.52u 0 0.2n
    let vdd0 = -99
    meas tran vdd0 find v(vdd) at=50n
    let vh = 0.5 * vdd0
    let o = -99
    let la = -99
    let lb = -99
    let ve = -99
    meas tran o find v(out) at=500n
    meas tran la find v(xdut.la) at=295n
    meas tran lb find v(xdut.lb) at=295n
    meas tran ve find v(inp) at=100.5n
    if vdd0 < -9 | o < -9 | la < -9 | lb < -9 | ve < -9
      echo cmp: a measure of trial $&it did not fire
      let bad = 1
    end
    if abs(la - lb) < vh
      echo cmp: trial $&it at $&vm V did not decide within the strobe
      let bad = 1
    end
    if ip = 0
      let vmin = -99
      meas tran vmin min v(inp) from=100.5n to=500.5n
      if vmin < -9
        echo cmp: the kick measure did not fire
        let bad = 1
      end
      if ve - vmin > kick
        let kick = ve - vmin
      end
    end
    if o > vh
      let hi = vm
      let vhi = ve
    else
      let lo = vm
      let vlo = ve
    end
    let it = it + 1
  end
  if vlo = 0 | vhi = 0
    echo cmp: the trip point lies outside 1.0 V +-12 mV
    let bad = 1
  end
  let trip[ip] = (vlo + vhi) / 2
  let ip = ip + 1
end

* ---- capacitance on INP while CLK is low: ideal source (Rpin is 1 Ohm), a 10 mV step
* at 20 ns, before the first strobe ----
alter @vstep[pwl] = [ 0 0 20e-9 0 21e-9 10e-3 1 10e-3 ]
tran 0.1n 95n 0 0.2n
let qin = -1
let q0 = -1
let vi0 = -99
let vi1 = -99
meas tran qin integ i(vim) from=10n to=95n
meas tran q0 integ i(vim) from=10n to=19n
meas tran vi0 find v(inp) at=19n
meas tran vi1 find v(inp) at=90n
if qin = -1 | q0 = -1 | vi0 < -9 | vi1 < -9
  echo cmp: a measure of the capacitance run did not fire
  let bad = 1
end
* the step must have reached INP whole, the charge must be a capacitor's (positive),
* and the port must be quiet before the step (a settled operating point)
if abs(vi1 - vi0 - 10e-3) > 0.1e-3 | qin <= 0 | abs(q0) > 0.01 * abs(qin)
  echo cmp: capacitance run: no 10 mV step on INP, no charge in, or INP not quiet before it
  let bad = 1
end
let cin = qin / (vi1 - vi0)

* ---- decision time with 1 mV overdrive around the ideal-source trip point ----
* Rpin is still 1 Ohm: ideal source. Strobes at 0.1, 3.3, 6.5 and 9.7 us; the steps
* fall half-way between them.
let vc = trip[1]
alter vin = $&vc
alter @vstep[pwl] = [ 0 -5e-3 1.7e-6 -5e-3 1.71e-6 1e-3 4.9e-6 1e-3 4.91e-6 5e-3 8.1e-6 5e-3 8.11e-6 -1e-3 13e-6 -1e-3 ]
tran 0.1n 12.86u 0 0.2n
let vdd0 = -99
meas tran vdd0 find v(vdd) at=50n
let vh = 0.5 * vdd0
let o1 = -99
let o2 = -99
let o3 = -99
let o4 = -99
let tdr = -1
let tdf = -1
let iavg = 1
meas tran o1 find v(out) at=3.2u
meas tran o2 find v(out) at=6.4u
meas tran o3 find v(out) at=9.6u
meas tran o4 find v(out) at=12.8u
meas tran tdr trig v(clk) val=$&vh rise=2 targ v(out) val=$&vh rise=1
meas tran tdf trig v(clk) val=$&vh rise=4 targ v(out) val=$&vh fall=1
meas tran iavg avg i(vdd) from=11.9u to=12.85u
if vdd0 < -9 | o1 < -9 | o2 < -9 | o3 < -9 | o4 < -9 | iavg > 0.5
  echo cmp: a measure of the decision-time run did not fire
  let bad = 1
end
if o1 > vh | o2 < vh | o3 < vh | o4 > vh
  echo cmp: decision-time run: OUT was not 0 then 1 then 1 then 0 after the four strobes
  let bad = 1
end
if tdr <= 0 | tdf <= 0
  echo cmp: decision-time run: OUT did not switch on the 1 mV strobes
  let bad = 1
end
let tdec = tdr
if tdf > tdr
  let tdec = tdf
end
if cin <= 0
  echo cmp: the capacitance on INP was not measured
  let bad = 1
end

if bad > 0
  echo cmp: a check failed: no figures
  quit 1
end
let offset_mv = (trip[0] - 1.0) * 1000
let offset_ideal_mv = (trip[1] - 1.0) * 1000
let t_dec_ns = tdec * 1e9
let iq_na = -iavg * 1e9
let kick_mv = kick * 1000
* D3: the trip point with the pin's impedance against the ideal-source one
let pin_shift_mv = abs(offset_mv - offset_ideal_mv)
let cin_ff = cin * 1e15
echo offset_mv = $&offset_mv
echo offset_ideal_mv = $&offset_ideal_mv
echo t_dec_ns = $&t_dec_ns
echo iq_na = $&iq_na
echo kick_mv = $&kick_mv
echo pin_shift_mv = $&pin_shift_mv
echo cin_ff = $&cin_ff
quit 0
.endc
.end
