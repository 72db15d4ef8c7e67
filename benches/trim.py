#!/usr/bin/env python3
"""trim: the trim of one mismatch sample, as a command bench of signoff.

Runs benches/trim.sp (its header says how each figure is measured) in one ngspice
process, so the DAC's 128-code sweeps, the path's gain, the comparator's trip point and
the whole top's operating points share the sample's one mismatch draw. This script puts
signoff's header and cell netlist into the deck, writes the levels above the cells
(opabias_core while it is not a cell, opabias_analog, the bench's codebits) beside it,
runs ngspice and prints the figures (a level is written only when the netlist does not
define it: once the core is a listed cell, schematic or extracted, it comes from there):

  itrim_ua        current into REXT at the chosen code with HALF on: the path's gain at
                  the chosen code times the DAC's output there with HALF (D7)
  code            the chosen code (the SAR's rule, HALF off)
  offset_mv       the comparator's trip point less 1.0 V, INP through the pin
  idac_ua         the DAC's output at the chosen code with HALF on (from the sweep)
  err_lsb         REXT with HALF on against the trip point, in the LSB just above the
                  code (D4)
  gi0_ua          current into REXT at code 51 with HALF off, where ITRIM is I0: the
                  sample's untrimmed current through the path, G x I0
  i0_ua           I0, the DAC's output at code 51
  dnl_lsb         the DAC's worst step against its mean step, HALF off, all 128 codes
  confirm_pct     the whole top's operating point at the chosen code with HALF on
                  against itrim_ua, in %
  icol0_ua..icol7_ua  every column's current at that operating point (columns at 1.0 V)
  icol_worst_pct  the column furthest from 10 uA: its error in %, signed

Exits non-zero, with no figure, when ngspice fails or reports an error or a failed
analysis, a line is missing or unparsed, or a check of the deck fails.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ICOL_TARGET_UA = 10.0


def fail(msg):
    print("trim: " + msg, file=sys.stderr)
    sys.exit(1)


def block_text(path):
    """A project file's text without its .include lines (the cells come from signoff)."""
    with open(os.path.join(ROOT, path)) as f:
        return "".join(l for l in f if not l.lower().startswith(".include"))


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            fail("%s is not set (run by signoff)" % key)
    run_dir = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    # The levels above the cells, each written only when the netlist does not define it:
    # opabias_core is a level while undrawn and a cell (schematic or extracted) once drawn.
    with open(netlist) as f:
        defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", f.read(), re.M | re.I))
    defined = {name.lower() for name in defined}
    levels = [path for name, path in (("opabias_core", "blocks/opabias_core.sp"),
                                      ("opabias_analog", "blocks/opabias_analog.sp"),
                                      ("codebits", "benches/codebits.sp"))
              if name not in defined]
    if "opabias_core" not in defined and not {"opabias_ref", "opabias_dac"} <= defined:
        fail("the netlist defines neither opabias_core nor opabias_ref and opabias_dac")
    with open(os.path.join(run_dir, "trim_blocks.spice"), "w") as f:
        f.write("".join(block_text(p) for p in levels))
    with open(os.path.join(ROOT, "benches", "trim.sp")) as f:
        deck = f.read()
    deck = deck.replace("$SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"])
    deck = deck.replace("$SIGNOFF_NETLIST", netlist)
    deck_path = os.path.join(run_dir, "trim.sp")
    with open(deck_path, "w") as f:
        f.write(deck)

    log_path = os.path.join(run_dir, "trim_ngspice.log")
    # no time-out here: signoff bounds the bench's run, and the deck's loops are counted
    with open(log_path, "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck_path], stdout=log,
                            stderr=subprocess.STDOUT, cwd=run_dir).returncode
    with open(log_path) as f:
        log_text = f.read()
    if rc != 0:
        fail("ngspice exited %d; see %s" % (rc, log_path))
    if re.search(r"^Error", log_text, re.M | re.I):
        fail("ngspice reported an error; see " + log_path)
    if re.search(r"DC solution failed|simulation\(s\) aborted|Timestep too small|"
                 r"source stepping failed|no convergence", log_text, re.I):
        fail("an analysis did not converge; see " + log_path)

    def grab(name, n=1):
        m = re.findall(r"^%s = (.*)$" % name, log_text, re.M)
        if len(m) != 1:
            fail("%d lines %s in %s" % (len(m), name, log_path))
        vals = m[0].split()
        if len(vals) != n:
            fail("unparsed line: %s = %s" % (name, m[0]))
        try:
            return [float(v) for v in vals]
        except ValueError:
            fail("unparsed line: %s = %s" % (name, m[0]))

    trip = grab("trip_v")[0]
    code = grab("code_n")[0]
    v_lo, v_hi = grab("rext_v", 2)
    itrim = grab("itrim_a")[0]
    v_conf = grab("confirm_v")[0]
    idac = grab("idac_a")[0]
    i0 = grab("i0_a")[0]
    v51 = grab("gi0_v")[0]
    dnl = grab("dnl_lsb")[0]
    icol = grab("icol_a", 8)
    if code != int(code) or not 0 <= code <= 127:
        fail("code %r is no 7-bit code" % code)
    lsb_v = v_hi - v_lo
    if lsb_v <= 0:
        fail("REXT does not rise by one code at code %d" % code)
    if itrim <= 0 or v_conf <= 0 or min(icol) <= 0:
        fail("a current is not positive: itrim %g, REXT %g V, columns %s"
             % (itrim, v_conf, icol))

    v_pred = itrim * 100e3
    icol_ua = [i * 1e6 for i in icol]
    worst = max(icol_ua, key=lambda i: abs(i - ICOL_TARGET_UA))
    print("itrim_ua = %.5f" % (itrim * 1e6))
    print("code = %d" % code)
    print("offset_mv = %.4f" % ((trip - 1.0) * 1e3))
    print("idac_ua = %.5f" % (idac * 1e6))
    print("err_lsb = %.4f" % ((v_pred - trip) / lsb_v))
    print("gi0_ua = %.5f" % (v51 / 100e3 * 1e6))
    print("i0_ua = %.5f" % (i0 * 1e6))
    print("dnl_lsb = %.4f" % dnl)
    print("confirm_pct = %.4f" % ((v_conf / v_pred - 1.0) * 100))
    for k, i in enumerate(icol_ua):
        print("icol%d_ua = %.5f" % (k, i))
    print("icol_worst_pct = %.4f" % ((worst / ICOL_TARGET_UA - 1.0) * 100))


if __name__ == "__main__":
    main()
