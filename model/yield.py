#!/usr/bin/env python3
"""yield: the trim yield of opabias, and what its columns get, from seeded draws of the
error-and-noise model.

Reads a signoff run folder of signoff/opabias.toml (make yield's YIELD_RUN):
  spec/model/<corner>/model_params.txt   the model bench's parameters at each of the five
                                         corners (the corner's nominal die)
  spec/trim/tt_sample_N/command.log      the trim bench's 30 mismatch samples at tt
                                         (N = 1..30): the mismatch sigmas
  report.json                            the run's record (its verdict; its time: the
                                         file's)
Every file, figure and line must be there and parse: a missing corner, sample, figure or
an unparsed line stops the script with its name; none is skipped. The run is named by its
commit and its report's time only (docs/datasheet_tables.py's run_stamp: the commit is
git's HEAD of the checkout that holds the run folder, read when this script runs and
checked against the inputs report.json lists); a run whose commit cannot be determined
stops the script.

Mismatch sigmas, from the 30 samples (sample standard deviation, n - 1):
  I0           sigma / mean of i0_ua
  G            sigma / mean of gi0_ua / i0_ua (the path gain at code 51)
  idac0, grp_k, HALF   sigma / mean of each over the sample's own i0_ua (its error with
               the sample's I0 taken out, which I0's own sigma carries)
  offset       sigma of offset_mv, in mV, added to the corner's systematic offset
  columns      each sample's columns against its own current into REXT at the operating
               point where the bench measures them (the whole top at the chosen code, HALF
               on: itrim_ua x (1 + confirm_pct / 100)),
                   e_k = icol_k_ua / (itrim_ua x (1 + confirm_pct / 100)) - 1,  k = 0..7;
               sigma_col = the sample standard deviation of all 8 x 30 e_k about their mean
               (divisor 8 x 30 - 1). Their mean, the columns' systematic offset
               at tt, is printed and not drawn.
Each draw, in this order, from random.Random(seed + i) for corner i of CORNERS: I0, idac0,
grp0..grp6, HALF, G, offset (each a normal draw of its sigma), seven decisions' noise
(normal, cmp_noise_mv rms each), REXT (uniform within +-0.1 %), then the eight columns'
e_0..e_7 (normal, sigma_col each, independent). The mismatch sigmas are taken at tt and
applied, relative, at every corner.

The current into REXT after trim is the model's (opabias_model.trimmed); each column gets
    I_col,k = I_rext x (1 + e_k),
and every error is against VREF / REXT's nominal value (10 uA), in %.

Writes the record (markdown, generated) and the histogram PNG. Every draw is counted;
each outside +-2 % is listed (outside +-4 % is a miss of the trimmed_current row), and
each column outside +-4 % (a miss of the column_current row).
"""
import argparse
import math
import os
import random
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import opabias_model as om  # noqa: E402

ROOT = om.ROOT
sys.path.insert(0, os.path.join(ROOT, "docs"))
from datasheet_tables import RunUnnamed, changed, checkout, run_stamp  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LIMITS_PCT = (4.0, 2.0, 1.0)  # the row, the stretch row, and a tighter look
LISTED_PCT = 2.0              # every draw outside this is listed
COLUMNS = 8                   # COL0..COL7
COL_LIMITS_PCT = (1.0, 2.0, 4.0)  # +-4 %: the column_current row
COL_LISTED_PCT = 4.0          # every column outside this is listed
SEED = 1
DRAWS = 1000
SAMPLES = 30
REXT_TOL = 1e-3               # REXT 100 kOhm +-0.1 %: uniform over the tolerance
COLUMN_FIGURES = tuple("icol%d_ua" % k for k in range(COLUMNS))
SAMPLE_FIGURES = (("i0_ua", "gi0_ua", "offset_mv", "idac0_ua") + om.GROUPS
                  + ("half_ua", "itrim_ua", "code", "confirm_pct") + COLUMN_FIGURES)


def fail(msg):
    print("yield: " + msg, file=sys.stderr)
    sys.exit(1)


# ---- reading the run -------------------------------------------------------------------

def read_corners(run):
    params = {}
    for c in CORNERS:
        path = os.path.join(run, "spec", "model", c, "model_params.txt")
        if not os.path.isfile(path):
            raise ValueError("%s: missing (the model bench's parameters at %s)" % (path, c))
        params[c] = om.read_params(path)
    return params


def read_samples(run, n):
    samples = []
    for k in range(1, n + 1):
        path = os.path.join(run, "spec", "trim", "tt_sample_%d" % k, "command.log")
        if not os.path.isfile(path):
            raise ValueError("%s: missing (trim sample %d of %d)" % (path, k, n))
        samples.append(om.read_figures(path, SAMPLE_FIGURES))
    return samples


def run_info(run):
    """The run named by its commit and its report's time (run_stamp), and the commit this
    script, the model and the RTL it reads were taken from (ROOT's checkout)."""
    stamp = run_stamp(run)
    try:
        top, here = checkout(ROOT)
        if changed(top):
            here += " with uncommitted changes"
    except RunUnnamed as e:
        raise RunUnnamed("the generator's own commit: %s" % e) from None
    return stamp, here


# ---- sigmas and draws ------------------------------------------------------------------

def rel_sigma(values):
    return statistics.stdev(values) / statistics.fmean(values)


def sigmas(samples):
    """{name: (sigma, what it is)} from the trim samples (see the header)."""
    if len(samples) < 2:
        raise ValueError("%d trim samples: a sigma needs two or more" % len(samples))
    i0 = [s["i0_ua"] for s in samples]
    out = {
        "i0_rel": (rel_sigma(i0), "sigma/mean of i0_ua"),
        "g_rel": (rel_sigma([s["gi0_ua"] / s["i0_ua"] for s in samples]),
                  "sigma/mean of gi0_ua / i0_ua"),
        "idac0_rel": (rel_sigma([s["idac0_ua"] / s["i0_ua"] for s in samples]),
                      "sigma/mean of idac0_ua / i0_ua"),
    }
    for k in range(om.NBITS):
        g = om.GROUPS[k]
        out["grp%d_rel" % k] = (rel_sigma([s[g] / s["i0_ua"] for s in samples]),
                                "sigma/mean of %s / i0_ua" % g)
    out["half_rel"] = (rel_sigma([s["half_ua"] / s["i0_ua"] for s in samples]),
                       "sigma/mean of half_ua / i0_ua")
    out["offset_mv"] = (statistics.stdev([s["offset_mv"] for s in samples]),
                        "sigma of offset_mv (mV)")
    sigma_col, mean_col = column_sigma(samples)
    out["col_rel"] = (sigma_col, "sigma of icol_k_ua / (itrim_ua x (1 + confirm_pct / 100)) "
                      "- 1 over the %d samples' %d columns (%d values; their mean %+.4f %%, "
                      "not drawn)" % (len(samples), COLUMNS, COLUMNS * len(samples),
                                      100 * mean_col))
    return out


def column_errors(sample):
    """e_k of one trim sample, k = 0..7: each column against the sample's own current into
    REXT where the bench measures the columns, I_rext = itrim_ua x (1 + confirm_pct / 100)."""
    i_rext = sample["itrim_ua"] * (1.0 + sample["confirm_pct"] / 100.0)
    if not i_rext > 0:
        raise ValueError("itrim_ua x (1 + confirm_pct / 100) = %g uA is not positive" % i_rext)
    e = []
    for name in COLUMN_FIGURES:
        if not sample[name] > 0:
            raise ValueError("%s = %g uA is not positive" % (name, sample[name]))
        e.append(sample[name] / i_rext - 1.0)
    return e


def column_sigma(samples):
    """(sigma_col, mean): the sample standard deviation of every column's e_k over every
    sample, about their mean, and that mean."""
    e = []
    for n, s in enumerate(samples, 1):
        try:
            e += column_errors(s)
        except ValueError as err:
            raise ValueError("trim sample %d: %s" % (n, err)) from None
    if len(e) < 2:
        raise ValueError("%d column values: a sigma needs two or more" % len(e))
    return statistics.stdev(e), statistics.fmean(e)


def column_currents(i_rext_ua, col_rel):
    """I_col,k = I_rext x (1 + e_k), k = 0..7, in uA."""
    if len(col_rel) != COLUMNS:
        raise ValueError("%d column errors, not %d" % (len(col_rel), COLUMNS))
    if not i_rext_ua > 0:
        raise ValueError("the current into REXT, %g uA, is not positive" % i_rext_ua)
    return tuple(i_rext_ua * (1.0 + e) for e in col_rel)


def target_ua(p):
    """What every current is held to: VREF / REXT's nominal value (10 uA), in uA."""
    return p["vref_v"] / p["rext_ohm"] * 1e6


def error_pct(i_ua, target):
    return (i_ua / target - 1.0) * 100.0


def within(errors_pct, limit_pct):
    """How many of the errors lie within +-limit_pct (on the bound counts as within)."""
    if not limit_pct >= 0:
        raise ValueError("a bound of %r %%: it must be zero or more" % (limit_pct,))
    return sum(abs(e) <= limit_pct for e in errors_pct)


def make_draw(rng, sig, noise_mv):
    """One die and one search's noise, in the header's order."""
    g = rng.gauss
    return {
        "i0_rel": g(0.0, sig["i0_rel"][0]),
        "idac0_rel": g(0.0, sig["idac0_rel"][0]),
        "grp_rel": tuple(g(0.0, sig["grp%d_rel" % k][0]) for k in range(om.NBITS)),
        "half_rel": g(0.0, sig["half_rel"][0]),
        "g_rel": g(0.0, sig["g_rel"][0]),
        "offset_mv": g(0.0, sig["offset_mv"][0]),
        "noise_mv": tuple(g(0.0, noise_mv) for _ in range(om.NBITS)),
        "rext_rel": rng.uniform(-REXT_TOL, REXT_TOL),
        "col_rel": tuple(g(0.0, sig["col_rel"][0]) for _ in range(COLUMNS)),
    }


def run_corner(p, consts, sig, seed, draws):
    """`draws` trims at one corner: each the current into REXT, its code, and the eight
    columns' currents and errors."""
    rng = random.Random(seed)
    rows = []
    for n in range(draws):
        d = make_draw(rng, sig, p["cmp_noise_mv"])
        r = om.trimmed(p, consts, d)
        icol = column_currents(r.irext_ua, d["col_rel"])
        rows.append({"n": n, "draw": d, "code": r.code, "range": r.range,
                     "i_ua": r.irext_ua, "err": r.err_pct, "icol_ua": icol,
                     "col_err": tuple(error_pct(i, target_ua(p)) for i in icol)})
    return rows


# ---- the record ------------------------------------------------------------------------

def pct(x):
    return "%.1f %%" % (100.0 * x)


def draw_text(d, p):
    return ("I0 %+.3f %%, idac0 %+.3f %%, groups %s %%, HALF %+.2f %%, G %+.3f %%, offset "
            "%+.3f mV (with the corner's %+.3f: %+.3f), noise %s mV, REXT %+.4f %%"
            % (100 * d["i0_rel"], 100 * d["idac0_rel"],
               " ".join("%+.2f" % (100 * e) for e in d["grp_rel"]), 100 * d["half_rel"],
               100 * d["g_rel"], d["offset_mv"], p["cmp_offset_mv"],
               d["offset_mv"] + p["cmp_offset_mv"],
               " ".join("%+.2f" % v for v in d["noise_mv"]), 100 * d["rext_rel"]))


def record(info, params, sig, samples, results, consts, seed, draws, png_name):
    stamp, here = info
    L = []
    w = L.append
    w("# opabias trim-yield record")
    w("")
    w("Generated by `model/yield.py` (`make yield`); do not edit by hand. Run: the signoff "
      "run of %s (verdict %s; the report's time is report.json's file time, UTC). Its commit "
      "was %s. The model (`model/opabias_model.py`), this script and the SAR's timing "
      "(`rtl/opabias_sar.sv`) were read from %s."
      % (stamp.name, stamp.verdict, stamp.how,
         "the same commit" if here == stamp.commit else "commit " + here))
    w("")
    w("%d seeded draws of the error-and-noise model (`model/opabias_model.py`) at each of "
      "the five corners; corner i of %s draws from Python's random.Random(%d + i). Each "
      "draw is one die (mismatch of I0, the DAC's base units, groups and HALF, the path "
      "gain G, the comparator's offset), one search's noise (one value a decision), one "
      "REXT (uniform within +-0.1 %%) and the mismatch of the eight columns against the "
      "current into REXT. The SAR's timing is read from rtl/opabias_sar.sv: "
      "wait %d cycles, %d cycles a bit, strobe at cycle %d, done at cycle %d."
      % (draws, ", ".join(CORNERS), seed, consts["WaitCycles"], consts["cycles_per_bit"],
         consts["StrobePhase"], consts["EndCycle"]))
    w("")
    w("## Mismatch sigmas")
    w("")
    w("From the trim bench's %d mismatch samples at tt (`spec/trim/tt_sample_1..%d/"
      "command.log` of the run; each figure as that bench defines it), sample "
      "standard deviations, applied, relative, at every corner. The base units, groups "
      "and HALF are taken over each sample's own I0, whose sigma I0's draw carries. "
      "Noise: each corner's cmp_noise_mv (the model bench's `.noise` run), one draw a "
      "decision." % (len(samples), len(samples)))
    w("")
    w("| draw | sigma | from |")
    w("|---|---|---|")
    for name, (s, src) in sig.items():
        w("| %s | %s | %s |" % (name, ("%.3f mV" % s) if name == "offset_mv" else
                                 ("%.4f %%" % (100 * s)), src))
    w("")
    sigma_col, mean_col = column_sigma(samples)
    w("Columns (col_rel): the trim bench prints each sample's eight column currents "
      "(icol0_ua..icol7_ua) at the whole top's operating point at the chosen code with HALF "
      "on, where the current into REXT is itrim_ua x (1 + confirm_pct / 100) (confirm_pct: "
      "that operating point against itrim_ua). Each column's e_k = icol_k_ua / (itrim_ua x "
      "(1 + confirm_pct / 100)) - 1 is its own mismatch against the current into REXT of "
      "its sample; sigma_col = %.4f %% is the sample standard deviation of the %d values "
      "about their mean (divisor n - 1 = %d), each draw's e_0..e_7 are drawn "
      "independently with it, mean zero. Their mean, %+.4f %%, is the columns' systematic "
      "offset at tt and is not drawn (each corner's own is the cal bench's column_current "
      "row). The fraction of columns within a bound depends on sigma_col alone, not on how "
      "the columns of one die correlate (they share the replica and the REXT mirror); "
      "a figure for a whole die (all eight within) would, and is not given."
      % (100 * sigma_col, COLUMNS * len(samples), COLUMNS * len(samples) - 1,
         100 * mean_col))
    w("")
    w("## Corners' nominal parameters")
    w("")
    w("The model bench's `spec/model/<corner>/model_params.txt`; the noiseless prediction "
      "(no mismatch, no noise, REXT nominal) is the model's code and error at that corner.")
    w("")
    w("| corner | I0 uA | G at I0 | offset mV | noise mV | tau_pin us | tau_line us | "
      "predicted code | predicted error |")
    w("|---|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        p = params[c]
        pr = om.predict(p, consts)
        w("| %s | %.3f | %.4f | %+.3f | %.3f | %.3f | %.3f | %d | %+.3f %% |"
          % (c, p["i0_ua"], om.gain(p, p["i0_ua"]), p["cmp_offset_mv"], p["cmp_noise_mv"],
             p["tau_pin_us"], p["tau_line_us"], pr.code, pr.err_pct))
    w("")
    w("## Yield")
    w("")
    w("Error: the current into REXT after trim (HALF on) against VREF / 100 kOhm, in %. "
      "Within +-4 % is the trimmed_current row, +-2 % the stretch row.")
    w("")
    w("| corner | within +-4 % | within +-2 % | within +-1 % | mean | sigma | min | max | "
      "RANGE |")
    w("|---|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        e = [r["err"] for r in results[c]]
        w("| %s | %s | %s | %s | %+.3f %% | %.3f %% | %+.3f %% | %+.3f %% | %d |"
          % ((c,) + tuple(count(within(e, lim), len(e)) for lim in LIMITS_PCT)
             + (statistics.fmean(e), statistics.stdev(e), min(e), max(e),
                sum(r["range"] for r in results[c]))))
    w("")
    w("## What the columns get")
    w("")
    w("Each draw's eight columns, I_col,k = I_rext x (1 + e_k), against VREF / 100 kOhm "
      "(10 uA), in %%: %d columns at each corner (%d draws of 8). Within +-4 %% is the "
      "column_current row. Beside them, the current into REXT within +-1 %% (the table "
      "above)." % (COLUMNS * draws, draws))
    w("")
    w("| corner | REXT within +-1 % | columns within +-1 % | columns within +-2 % | "
      "columns within +-4 % | mean | sigma | min | max |")
    w("|---|---|---|---|---|---|---|---|---|")
    for c in CORNERS:
        e = [r["err"] for r in results[c]]
        ec = [x for r in results[c] for x in r["col_err"]]
        w("| %s | %s | %s | %+.3f %% | %.3f %% | %+.3f %% | %+.3f %% |"
          % ((c, count(within(e, 1.0), len(e)))
             + (" | ".join(count(within(ec, lim), len(ec)) for lim in COL_LIMITS_PCT),)
             + (statistics.fmean(ec), statistics.stdev(ec), min(ec), max(ec))))
    w("")
    w("![The error's distribution at the five corners: REXT and the columns](%s)" % png_name)
    w("")
    ic = [error_pct(s[name], target_ua(params["tt"]))
          for s in samples for name in COLUMN_FIGURES]
    w("For comparison, the trim bench's own %d samples at tt: itrim_ua mean %.4f uA, "
      "sigma/mean %.4f %%; code %d to %d; its %d columns %+.3f to %+.3f %% off 10 uA, "
      "sigma/mean of icol0_ua %.4f %% (the column_current_sigma row's figure)."
      % (len(samples), statistics.fmean([s["itrim_ua"] for s in samples]),
         100 * rel_sigma([s["itrim_ua"] for s in samples]),
         min(s["code"] for s in samples), max(s["code"] for s in samples),
         len(ic), min(ic), max(ic), 100 * rel_sigma([s["icol0_ua"] for s in samples])))
    w("")
    w("## Final code")
    w("")
    w("| corner | min | max | draws per code |")
    w("|---|---|---|---|")
    for c in CORNERS:
        codes = [r["code"] for r in results[c]]
        hist = " ".join("%d:%d" % (k, codes.count(k)) for k in range(min(codes), max(codes) + 1))
        w("| %s | %d | %d | %s |" % (c, min(codes), max(codes), hist))
    w("")
    w("## Worst draw at each corner")
    w("")
    for c in CORNERS:
        r = max(results[c], key=lambda r: abs(r["err"]))
        w("- %s, draw %d: error %+.3f %% (%.4f uA), code %d%s. %s."
          % (c, r["n"], r["err"], r["i_ua"], r["code"], ", RANGE" if r["range"] else "",
             draw_text(r["draw"], params[c])))
    w("")
    w("## Worst column at each corner")
    w("")
    for c in CORNERS:
        r, k = max(((r, k) for r in results[c] for k in range(COLUMNS)),
                   key=lambda rk: abs(rk[0]["col_err"][rk[1]]))
        w("- %s, %s." % (c, column_text(r, k)))
    w("")
    w("## Draws outside +-%g %%" % LISTED_PCT)
    w("")
    w("Every draw outside +-%g %% (outside +-4 %% it misses the trimmed_current row), none "
      "left out." % LISTED_PCT)
    w("")
    listed = 0
    for c in CORNERS:
        for r in results[c]:
            if abs(r["err"]) > LISTED_PCT:
                listed += 1
                w("- %s, draw %d: error %+.3f %%, code %d%s%s. %s."
                  % (c, r["n"], r["err"], r["code"], ", RANGE" if r["range"] else "",
                     ", misses the row" if abs(r["err"]) > 4.0 else "",
                     draw_text(r["draw"], params[c])))
    if not listed:
        w("None, at any corner.")
    w("")
    w("## Columns outside +-%g %%" % COL_LISTED_PCT)
    w("")
    w("Every column outside +-%g %% (it misses the column_current row), none left out."
      % COL_LISTED_PCT)
    w("")
    listed = 0
    for c in CORNERS:
        for r in results[c]:
            for k in range(COLUMNS):
                if abs(r["col_err"][k]) > COL_LISTED_PCT:
                    listed += 1
                    w("- %s, %s." % (c, column_text(r, k)))
    if not listed:
        w("None, at any corner.")
    w("")
    return "\n".join(L)


def count(k, n):
    return "%d of %d (%s)" % (k, n, pct(k / n))


def column_text(r, k):
    return ("COL%d of draw %d: error %+.3f %% (%.4f uA), from REXT's %+.3f %% (%.4f uA) and "
            "the column's own e_%d = %+.3f %%"
            % (k, r["n"], r["col_err"][k], r["icol_ua"][k], r["err"], r["i_ua"], k,
               100 * r["draw"]["col_rel"][k]))


def plot(results, path, run_label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rext = {c: [r["err"] for r in results[c]] for c in CORNERS}
    cols = {c: [x for r in results[c] for x in r["col_err"]] for c in CORNERS}
    e_all = [x for c in CORNERS for x in rext[c] + cols[c]]
    lo = min(-4.5, math.floor(min(e_all) * 10) / 10)
    hi = max(4.5, math.ceil(max(e_all) * 10) / 10)
    bins = [lo + 0.1 * k for k in range(int(round((hi - lo) / 0.1)) + 1)]
    fig, axes = plt.subplots(1, 2, sharex=True, figsize=(9.6, 3.6), dpi=100)
    for ax, data, what, per in ((axes[0], rext, "current into REXT", "draws"),
                                (axes[1], cols, "column currents (COL0..COL7)", "columns")):
        for c in CORNERS:
            ax.hist(data[c], bins=bins, histtype="step", label=c)
        for x, ls in ((-4, "-"), (4, "-"), (-2, "--"), (2, "--"), (-1, ":"), (1, ":")):
            ax.axvline(x, color="grey", lw=0.8, ls=ls)
        ax.set_xlabel("%s: error against 10 uA (%%)" % what)
        ax.set_ylabel("%s per 0.1 %%" % per)
        ax.legend(fontsize=7)
    fig.suptitle("opabias model, %d draws a corner (8 columns each); run of %s"
                 % (len(results[CORNERS[0]]), run_label), fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "opabias"))
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "yield-record.md"))
    ap.add_argument("--png", default=os.path.join(ROOT, "docs", "yield-histogram.png"))
    ap.add_argument("--draws", type=int, default=DRAWS)
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--seed", type=int, default=SEED)
    a = ap.parse_args(argv)
    run = os.path.abspath(a.run)
    if not os.path.isdir(run):
        fail("%s: no run folder (a signoff run of signoff/opabias.toml, YIELD_RUN)" % run)
    if a.draws < 2 or a.samples < 2:
        fail("--draws and --samples must be 2 or more")
    try:
        info = run_info(run)
        params = read_corners(run)
        samples = read_samples(run, a.samples)
        sig = sigmas(samples)
        consts = om.read_sar_constants()
    except (OSError, ValueError) as e:  # run_stamp's RunUnnamed is a ValueError
        fail(str(e))
    results = {c: run_corner(params[c], consts, sig, a.seed + i, a.draws)
               for i, c in enumerate(CORNERS)}
    png_name = os.path.basename(a.png)
    text = record(info, params, sig, samples, results, consts, a.seed, a.draws, png_name)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    os.makedirs(os.path.dirname(os.path.abspath(a.png)), exist_ok=True)
    plot(results, a.png, info[0].name)
    with open(a.out, "w") as f:
        f.write(text)
    for c in CORNERS:
        e = [r["err"] for r in results[c]]
        ec = [x for r in results[c] for x in r["col_err"]]
        print("%-8s REXT within +-4 %%: %4d  +-2 %%: %4d  +-1 %%: %4d  of %d; mean %+.3f %%, "
              "sigma %.3f %%" % ((c,) + tuple(within(e, lim) for lim in LIMITS_PCT)
                                 + (len(e), statistics.fmean(e), statistics.stdev(e))))
        print("%-8s columns within +-1 %%: %5d  +-2 %%: %5d  +-4 %%: %5d  of %d; sigma %.3f %%"
              % ((c,) + tuple(within(ec, lim) for lim in COL_LIMITS_PCT)
                 + (len(ec), statistics.stdev(ec))))
    print("yield: wrote %s and %s" % (a.out, a.png))


if __name__ == "__main__":
    main()
