#!/usr/bin/env python3
"""model: the error-and-noise model against the transistors, as a command bench of signoff.

At the corner signoff gives (no mismatch), this bench simulates the blocks that give the
model its parameters, feeds the model (model/opabias_model.py) and compares its trimmed
current and final code with the whole circuit's own calibration in the same run. Nothing
is read from another bench or run. In $SIGNOFF_DIR, one ngspice process at a time:

  1. benches/model_path.sp, two passes (its header says why): the whole top's
     operating points at the 128 codes, HALF off, and at code 64 with HALF. From them:
       idac0_ua, grp0_ua..grp6_ua  the DAC's base (code 0) and each binary group's current:
                 the least-squares fit of ITRIM over the 128 codes to idac0 + sum of the
                 set bits' groups (with every code once, each group is the mean ITRIM of
                 the codes that hold its bit less the mean of those that don't)
       half_ua   ITRIM at code 64 with HALF less without
       gain_a, gain_b  the path's gain G = I(REXT) / ITRIM, a least-squares line in ITRIM
                 (uA) over the codes that put REXT within +-20 % of VREF (gain_fit says
                 why not all 128)
       i0_ua     ITRIM at code 51 (76 + 51 = 127 units: I0)
  2. benches/model_settle.sp: tau_line_us (the trim path, pin held) and tau_pin_us (the pin,
     at the code whose REXT from step 1 lies nearest VREF).
  3. benches/cmp.sp (the comparator bench, run here at this corner): cmp_offset_mv, its trip
     point through the pin less VREF.
  4. benches/model_noise.sp: cmp_noise_mv, the comparator's input-referred noise for one
     decision (.noise).
  5. benches/model_top.sp: the whole circuit calibrating itself (SAR in d_cosim, 1 us ramp,
     release at t0): the transistors' final code and current into REXT.

The parameters are written to model_params.txt (the model's input format). The model's
prediction is noiseless (a transient has no noise). Figures:
  err_pct      |I_model - I_transistors| / I_transistors x 100 (row model_current)
  code_diff    |code_model - code_transistors| (row model_code)
  err_at_code_pct  |I_model(code_transistors, HALF on) - I_transistors| / I_transistors x 100:
               the model's transfer at the code the transistors hold, which neither
               search forces (both loops hold their own current within half an LSB of
               10 uA, so err_pct alone says little of the model's transfer; row
               model_current_at_code)
  err_signed_pct, code_model, code_top, irext_model_ua, irext_top_ua,
  irext_model_at_code_ua, and the parameters
  fit_resid_pct  the worst residual of the DAC's group fit over the 128 codes, % of ITRIM
  gain_codes_n   how many codes the path gain's line was fitted over

Exits non-zero, with no figure, when ngspice fails or reports an error or a failed
analysis, or a line is missing or unparsed.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from command_deck import own_levels, run_ngspice, run_pass, steer_idle, write_deck  # noqa: E402

VREF_V = 1.0
REXT_OHM = 100e3
TCLK_US = 0.2
GAIN_WINDOW = 0.2   # the path gain's fit: codes with REXT within +-20 % of VREF


def fail(msg):
    print("model: " + msg, file=sys.stderr)
    sys.exit(1)


def grab(text, name, where):
    """The one number printed as 'name = value' in a log."""
    m = re.findall(r"^%s = (\S+)\s*$" % re.escape(name), text, re.M)
    if len(m) != 1:
        fail("%d lines %s in %s" % (len(m), name, where))
    try:
        return float(m[0])
    except ValueError:
        fail("unparsed line in %s: %s = %s" % (where, name, m[0]))


def read_codes(text, where):
    """The lines 'path_row = code ITRIM(A) REXT(V)' of model_path's log, codes 0 to 127."""
    rows = {}
    for line in re.findall(r"^path_row = (.*)$", text, re.M):
        try:
            code, i, v = (float(x) for x in line.split())
        except ValueError:
            fail("unparsed line in %s: path_row = %s" % (where, line))
        if code != int(code) or int(code) in rows:
            fail("unparsed or repeated line in %s: path_row = %s" % (where, line))
        rows[int(code)] = (i, v)
    if sorted(rows) != list(range(128)):
        fail("%s holds %d of the 128 codes" % (where, len(rows)))
    return [rows[c][0] for c in range(128)], [rows[c][1] for c in range(128)]


def dac_fit(itrim):
    """idac0 and the seven groups, least squares over the 128 codes (all in A), and the
    worst residual relative to ITRIM."""
    grp = []
    for k in range(7):
        on = [i for c, i in enumerate(itrim) if c >> k & 1]
        off = [i for c, i in enumerate(itrim) if not c >> k & 1]
        grp.append(sum(on) / len(on) - sum(off) / len(off))
    idac0 = sum(itrim) / 128 - sum(grp) / 2
    resid = max(abs(i - idac0 - sum(g for k, g in enumerate(grp) if c >> k & 1)) / i
                for c, i in enumerate(itrim))
    return idac0, grp, resid


def gain_fit(itrim, vrext):
    """G = I(REXT) / ITRIM as a least-squares line in ITRIM (uA) over the codes that put
    REXT within GAIN_WINDOW of VREF, where the comparator's decisions are close and the
    trim ends: (a, b, how many codes). Far above VREF the REXT mirror runs out of headroom
    (at the hot corners code 127 would need more than VDD on REXT) and G falls; those
    codes are decided by a wide margin and never held."""
    pts = [(i * 1e6, v / REXT_OHM / i) for v, i in zip(vrext, itrim)
           if abs(v / VREF_V - 1) <= GAIN_WINDOW]
    if len(pts) < 3:
        fail("%d codes put REXT within %g %% of VREF: no line to fit" % (len(pts), GAIN_WINDOW * 100))
    n = len(pts)
    mx, my = sum(x for x, _ in pts) / n, sum(y for _, y in pts) / n
    b = sum((x - mx) * (y - my) for x, y in pts) / sum((x - mx) ** 2 for x, _ in pts)
    return my - b * mx, b, n


def main():
    p = {"vref_v": VREF_V, "rext_ohm": REXT_OHM, "tclk_us": TCLK_US}

    # 1. the DAC over its codes and the path's gain
    run_dir, deck = write_deck("model_path", fail)
    run_pass(run_dir, deck, "model_path", 1, "", fail)
    _, nodesets = own_levels(run_dir, "model_path", fail, steer_idle)
    text = run_pass(run_dir, deck, "model_path", 2, nodesets, fail)
    itrim, vrext = read_codes(text, "model_path's log")
    idac0, grp, resid = dac_fit(itrim)
    p["i0_ua"] = itrim[51] * 1e6
    p["idac0_ua"] = idac0 * 1e6
    for k, g in enumerate(grp):
        p["grp%d_ua" % k] = g * 1e6
    p["half_ua"] = (grab(text, "half64_a", "model_path's log") - itrim[64]) * 1e6
    p["gain_a"], p["gain_b"], gain_n = gain_fit(itrim, vrext)

    # 2. settling of the path and of the pin (the pin at the code whose REXT is nearest VREF)
    pincode = min(range(128), key=lambda c: abs(vrext[c] - VREF_V))
    run_dir, deck = write_deck("model_settle", fail)
    with open(os.path.join(run_dir, "model_settle_code.spice"), "w") as f:
        f.write("* written by benches/model.py: the code whose REXT lies nearest VREF\n"
                ".control\nlet pincode = %d\n.endc\n" % pincode)
    text, log = run_ngspice(run_dir, deck, "model_settle", 1, fail)
    p["tau_line_us"] = grab(text, "tau_line_us", log)
    p["tau_pin_us"] = grab(text, "tau_pin_us", log)

    # 3. the comparator's offset through the pin (its own bench at this corner)
    run_dir, deck = write_deck("cmp", fail)
    text, log = run_ngspice(run_dir, deck, "cmp", 1, fail)
    p["cmp_offset_mv"] = grab(text, "offset_mv", log)

    # 4. the comparator's noise
    run_dir, deck = write_deck("model_noise", fail)
    text, log = run_ngspice(run_dir, deck, "model_noise", 1, fail)
    p["cmp_noise_mv"] = grab(text, "cmp_noise_mv", log)
    rnoise = [grab(text, "onoise_total_r.xdut.xr%d.rbody" % k, log) for k in (1, 2, 3, 4)]
    if min(rnoise) <= 0:
        fail("a res_high_po of the reference filter makes no noise: %s V" % rnoise)

    params_path = os.path.join(run_dir, "model_params.txt")
    with open(params_path, "w") as f:
        f.write("# written by benches/model.py: the error-and-noise model's parameters from this run's\n"
                "# block simulations\n# corner = %s\n" % os.environ.get("SIGNOFF_CORNER", "?"))
        for name, value in p.items():
            f.write("%s = %.9g\n" % (name, value))

    # 5. the transistors' own calibration
    run_dir, deck = write_deck("model_top", fail, parts=("sar_dcosim", "cal_top"))
    text, log = run_ngspice(run_dir, deck, "model_top", 1, fail)
    code_top = grab(text, "code", log)
    irext_top = grab(text, "irext_ua", log)
    if code_top != int(code_top) or not 0 <= code_top <= 127 or irext_top <= 0:
        fail("the whole top ended at code %r with %r uA" % (code_top, irext_top))

    # the model, noiseless, on those parameters
    import opabias_model
    params = opabias_model.read_params(params_path)
    pred = opabias_model.predict(params)
    err = (pred.irext_ua / irext_top - 1.0) * 100
    # the model's transfer at the transistors' own final code: both searches hold their
    # current within half an LSB of VREF / REXT, so err_pct is mostly set by the loops;
    # this figure is not
    at_code = opabias_model.i_rext(params, int(code_top), 1)
    err_code = (at_code / irext_top - 1.0) * 100
    print("err_pct = %.4f" % abs(err))
    print("err_at_code_pct = %.4f" % abs(err_code))
    print("irext_model_at_code_ua = %.5f" % at_code)
    print("code_diff = %d" % abs(pred.code - int(code_top)))
    print("err_signed_pct = %.4f" % err)
    print("code_model = %d" % pred.code)
    print("code_top = %d" % int(code_top))
    print("irext_model_ua = %.5f" % pred.irext_ua)
    print("irext_top_ua = %.5f" % irext_top)
    print("fit_resid_pct = %.4f" % (resid * 100))
    print("gain_codes_n = %d" % gain_n)
    for name, value in p.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
