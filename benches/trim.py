#!/usr/bin/env python3
"""trim: the trim search of one mismatch sample, as a command bench of signoff.

One ngspice run holds the whole analog top (opabias_analog: core, comparator, buffer,
sinks) with REXT an ideal 100 kOhm with 5 pF (the resistor's far end on a source that is
0 V except while the trip point is found), so every figure below shares the sample's one
mismatch draw:

  1. the comparator's trip point, with INP on the REXT pin through its 100 kOhm and
     5 pF: the code is held at 64 and the REXT pin is moved by the resistor's far-end
     source; each trial is one short transient from the operating point with one
     200 ns strobe, OUT read 300 ns after the strobe's rising edge, and a bisection of
     the REXT level from 990 to 1010 mV down to 0.02 mV (the two ends are checked
     first: OUT 0 at the low end, 1 at the high end). The trip point is REXT at the
     strobe's rising edge, midway between the last trial that gave 0 and the last
     that gave 1.
  2. the SAR's rule (rtl/opabias_sar.sv) on the static trim path: for bits 6..0 the
     trial bit is set on the held code and the operating point taken with HALF off;
     the bit is kept when REXT is below the trip point (OUT = 0); then HALF on.
     Only the codes the search visits are simulated: a DC sweep of all 128 codes
     of the whole top needs gmin stepping at every point (about 0.4 s each), which
     30 samples in CI cannot afford; the DAC's own 128-code sweep is the dac bench.

Prints itrim_ua (current into REXT at the chosen code with HALF on, D7), code,
offset_mv (trip point less 1.0 V), idac_ua (the DAC's output at that code, HALF on,
from the drop across the master's 10 Ohm strap), err_lsb (REXT at the chosen code with
HALF on against the trip point, in the LSB just above the code, D4), and gi0_ua (REXT
current at code 51 with HALF off, where ITRIM is I0: the sample's untrimmed current
through the path, G x I0).
Exits non-zero when ngspice fails, a file or a figure is missing, or a check fails
(every measure and every operating point's reading starts from a sentinel and is
checked: a failed meas or op would otherwise leave the previous value).
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def fail(msg):
    print("trim: " + msg, file=sys.stderr)
    print("trim: " + msg)
    sys.exit(1)


def block_text(name):
    """A project block's text without its .include lines (the cells come from signoff)."""
    with open(os.path.join(ROOT, "blocks", name)) as f:
        return "".join(l for l in f if not l.lower().startswith(".include"))


def bench_text(name):
    with open(os.path.join(ROOT, "benches", name)) as f:
        return f.read()


DECK = """trim sample deck (written by benches/trim.py)
.include {header}
.include {netlist}
{core}
{analog}
{codebits}
Vdd vdd 0 {{vdd}}
Xdut vdd 0 rext vref cmpclk d0 d1 d2 d3 d4 d5 d6 half cmpout
+ col0 col1 col2 col3 col4 col5 col6 col7 opabias_analog
Rext rext rsrc 100k
Cext rext 0 5p
Vsrc rsrc 0 0
Vref vref 0 1.0
* one strobe at 200 ns in a transient; 0 in the DC sweeps
Vclk cmpclk 0 PULSE(0 {{vdd}} 200n 1n 1n 199n 10u)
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
* the comparator's SR latch has a metastable operating point: start it at OUT = 0
.ic v(cmpout)=0
.control
set num_threads=1
* the search's state is made before the first analysis, in the constants plot, so
* every later plot reads and updates the same vectors
* (no vector may share a node's name: after an analysis the node's vector would be
* the one a let writes; hence scode, not code)
let v64 = 0
let vh = 0
let lo = 0.990
let hi = 1.010
let lev = 0
let vs = 0
let vlo = 0
let vhi = 0
let trip = 0
let k = 0
let bad = 0
let scode = 0
let w = 64
let trial = 0
let vend = 0
let iend = 0
let va = 0
let vb = 0
let cl = 0
let gi0 = 0
* sentinels: a meas that does not fire, or an operating point that does not converge,
* leaves a vector's old value; each read starts from nofire and is checked
let nofire = 1e30
let vin = 0
let vout = 0
let vr = 0
* 1. REXT at code 64, HALF off, with the far end of REXT at 0 V
alter vcode dc = 64
op
let v64 = nofire
let v64 = v(rext)
let vh = 0.5 * v(vdd)
if v64 >= nofire
  echo trim: the operating point at code 64 did not converge
  let bad = 1
end
* 2. the trip point: the two ends of the window first, then the bisection
while k < 12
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
  tran 1n 0.6u 0 0.2n
  let vin = nofire
  let vout = nofire
  meas tran vin find v(rext) at=200n
  meas tran vout find v(cmpout) at=500n
  if vin >= nofire | vout >= nofire
    echo trim: a measure of trial $&k did not fire
    let bad = 1
  end
  if k = 0
    if vout > vh
      echo trim: OUT is 1 at the low end of the window
      let bad = 1
    end
    let vlo = vin
  else
    if k = 1
      if vout < vh
        echo trim: OUT is 0 at the high end of the window
        let bad = 1
      end
      let vhi = vin
    else
      if vout > vh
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
alter vsrc dc = 0
* 3. the SAR's rule on the static path: trial bit on the held code, HALF off; the bit is
*    kept when REXT is below the trip point (the comparator's OUT = 0)
while w >= 1
  let trial = scode + w
  alter vcode dc = $&trial
  op
  let vr = nofire
  let vr = v(rext)
  if vr >= nofire
    echo trim: the operating point at trial code $&trial did not converge
    let bad = 1
  end
  if vr < trip
    let scode = trial
  end
  let w = w / 2
end
* 4. the chosen code with HALF on: REXT and the DAC's output
alter vhin dc = 1
alter vcode dc = $&scode
op
let vend = nofire
let iend = nofire
let vend = v(rext)
let iend = (v(xdut.itrim) - v(xdut.vbnm)) / 10
if vend >= nofire | iend >= nofire
  echo trim: the operating point at the chosen code with HALF did not converge
  let bad = 1
end
alter vhin dc = 0
* 5. the local LSB (HALF off): the step above the chosen code, or below it at 127
let cl = scode
if scode > 126
  let cl = 126
end
alter vcode dc = $&cl
op
let va = nofire
let va = v(rext)
let cl = cl + 1
alter vcode dc = $&cl
op
let vb = nofire
let vb = v(rext)
* 6. the untrimmed current through the path: code 51, where ITRIM is I0
alter vcode dc = 51
op
let gi0 = nofire
let gi0 = v(rext)
if va >= nofire | vb >= nofire | gi0 >= nofire
  echo trim: an operating point of the LSB or of code 51 did not converge
  let bad = 1
end
echo trip_v = $&trip
echo code_n = $&scode
echo vend_v = $&vend
echo idac_a = $&iend
echo lsb_v = $&va $&vb
echo gi0_v = $&gi0
if bad > 0
  quit 1
end
.endc
.end
"""


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            fail("%s is not set (run by signoff)" % key)
    run_dir = os.environ["SIGNOFF_DIR"]
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"],
                       core=block_text("opabias_core.sp"),
                       analog=block_text("opabias_analog.sp"),
                       codebits=bench_text("codebits.sp"),
                       dir=run_dir)
    deck_path = os.path.join(run_dir, "trim.sp")
    with open(deck_path, "w") as f:
        f.write(deck)
    log_path = os.path.join(run_dir, "trim_ngspice.log")
    try:
        with open(log_path, "w") as log:
            rc = subprocess.run(["ngspice", "-b", deck_path], stdout=log,
                                stderr=subprocess.STDOUT, cwd=run_dir,
                                timeout=1200).returncode
    except subprocess.TimeoutExpired:
        fail("ngspice timed out; see " + log_path)
    with open(log_path) as f:
        log_text = f.read()
    if rc != 0:
        fail("ngspice exited %d; see %s" % (rc, log_path))
    if re.search(r"^Error", log_text, re.M):
        fail("ngspice reported an error; see " + log_path)
    if re.search(r"DC solution failed|simulation\(s\) aborted|Timestep too small",
                 log_text):
        fail("an analysis did not converge; see " + log_path)
    def grab(name, n=1):
        m = re.search(r"^%s = (.+)$" % name, log_text, re.M)
        if not m:
            fail("no %s in %s" % (name, log_path))
        vals = m.group(1).split()
        if len(vals) != n:
            fail("unparsed line: %r" % m.group(0))
        try:
            return [float(v) for v in vals]
        except ValueError:
            fail("unparsed line: %r" % m.group(0))

    trip = grab("trip_v")[0]
    code = int(round(grab("code_n")[0]))
    v_end = grab("vend_v")[0]
    idac_ua = grab("idac_a")[0] * 1e6
    v_a, v_b = grab("lsb_v", 2)
    gi0_ua = grab("gi0_v")[0] / 100e3 * 1e6
    lsb_v = v_b - v_a
    if lsb_v <= 0:
        fail("the REXT voltage does not rise by one code at code %d" % code)
    itrim_ua = v_end / 100e3 * 1e6
    err_lsb = (v_end - trip) / lsb_v
    print("itrim_ua = %.5f" % itrim_ua)
    print("code = %d" % code)
    print("offset_mv = %.4f" % ((trip - 1.0) * 1e3))
    print("idac_ua = %.5f" % idac_ua)
    print("err_lsb = %.4f" % err_lsb)
    print("gi0_ua = %.5f" % gi0_ua)


if __name__ == "__main__":
    main()
