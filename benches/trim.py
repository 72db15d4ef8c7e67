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
  idac0_ua        the DAC's output at code 0, HALF off (its 76 base units)
  grp0_ua..grp6_ua  each binary group's current: the output at code 2^k less at code 0,
                  HALF off (the error-and-noise model's DAC parameters, at this draw)
  half_ua         the HALF unit: the output at the chosen code with HALF on less off
  confirm_pct     the whole top's operating point at the chosen code with HALF on
                  against itrim_ua, in %
  icol0_ua..icol7_ua  every column's current at that operating point (columns at 1.0 V)
  icol_worst_pct  the column furthest from 10 uA: its error in %, signed

The deck runs twice with one mismatch draw (signoff's header fixes the seed; the circuit
is the same in both runs, only the nodesets differ): pass 1 solves the whole top at code
51 and prints every node voltage; pass 2 gets a nodeset of each node of the top from it
and makes the figures, so each of its operating points starts at the sample's own levels
(HSPICE compatibility solves every operating point from scratch: from rough nodesets alone
some samples fell to gmin stepping at every HALF-on point). Nodes left out of the
nodesets: the comparator's (its latch is set by the deck's .ic for the strobes and its
idle state converges alone) and the DAC's nodes that follow the code (each group's
cascode drain C0..C6, CH and the bit inverters' outputs DB*, DD*), which a level from
code 51 would steer the wrong way at other codes. REXT and ITRIM at code 51 in pass 2
must equal pass 1's within 0.5 mV (a different draw moves REXT by 19 mV, one sigma).

Exits non-zero, with no figure, when ngspice fails or reports an error or a failed
analysis, a line is missing or unparsed, the two passes disagree, or a check of the deck
fails.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from command_deck import own_levels, run_pass, write_deck  # noqa: E402
ICOL_TARGET_UA = 10.0
# pass 2 against pass 1 at code 51, REXT and ITRIM: up to 33 uV apart where pass 1
# converged by Newton from the rough nodesets (its tolerance, reltol 1e-3), 0.00 uV where
# it went through gmin stepping (build/signoff/trim2.all); another draw moves REXT by
# 19 mV (sigma of G x I0 over the 30 samples)
SAME_DRAW_V = 0.5e-3


def fail(msg):
    print("trim: " + msg, file=sys.stderr)
    sys.exit(1)


def main():
    run_dir, deck_path = write_deck("trim", fail)

    # pass 1: the whole top at code 51, every node voltage; pass 2: the figures, every
    # operating point from the sample's own levels
    run_pass(run_dir, deck_path, "trim", 1, "", fail)
    op1, nodesets = own_levels(run_dir, "trim", fail)
    log_text = run_pass(run_dir, deck_path, "trim", 2, nodesets, fail)
    for node, vec in (("rext", "v51"), ("xdut.itrim", "itr51")):
        m = re.findall(r"^%s = (\S+)\s*$" % vec, log_text, re.M)
        try:
            v2 = float(m[0]) if len(m) == 1 else None
        except ValueError:
            v2 = None
        if v2 is None:
            fail("pass 2 printed no single line %s" % vec)
        if node not in op1 or abs(v2 - op1[node]) > SAME_DRAW_V:
            fail("%s at code 51: %.7f V in pass 2 against %s V in pass 1: not the same draw"
                 % (node, v2, op1.get(node)))
    gmin = len(re.findall(r"gmin stepping completed", log_text, re.I))

    def grab(name, n=1):
        m = re.findall(r"^%s = (.*)$" % name, log_text, re.M)
        if len(m) != 1:
            fail("%d lines %s in pass 2's log" % (len(m), name))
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
    grp = grab("grp_a", 7)
    idac0 = grab("idac0_a")[0]
    half = grab("half_a")[0]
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
    print("idac0_ua = %.6f" % (idac0 * 1e6))
    for k, g in enumerate(grp):
        print("grp%d_ua = %.6f" % (k, g * 1e6))
    print("half_ua = %.6f" % (half * 1e6))
    print("confirm_pct = %.4f" % ((v_conf / v_pred - 1.0) * 100))
    for k, i in enumerate(icol_ua):
        print("icol%d_ua = %.5f" % (k, i))
    print("icol_worst_pct = %.4f" % ((worst / ICOL_TARGET_UA - 1.0) * 100))
    print("* pass 2: %d operating points fell to gmin stepping" % gmin)


if __name__ == "__main__":
    main()
