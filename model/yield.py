#!/usr/bin/env python3
"""yield: the trim yield of opabias from seeded draws of the error-and-noise model.

Reads a signoff run folder of signoff/opabias.toml (make yield's YIELD_RUN):
  spec/model/<corner>/model_params.txt   the model bench's parameters at each of the five
                                         corners (the corner's nominal die)
  spec/trim/tt_sample_N/command.log      the trim bench's 30 mismatch samples at tt
                                         (N = 1..30): the mismatch sigmas
  report.json                            the run's record (its date: the file's time)
Every file, figure and line must be there and parse: a missing corner, sample, figure or
an unparsed line stops the script with its name; none is skipped.

Mismatch sigmas, from the 30 samples (sample standard deviation, n - 1):
  I0           sigma / mean of i0_ua
  G            sigma / mean of gi0_ua / i0_ua (the path gain at code 51)
  idac0, grp_k, HALF   sigma / mean of each over the sample's own i0_ua (its error with
               the sample's I0 taken out, which I0's own sigma carries)
  offset       sigma of offset_mv, in mV, added to the corner's systematic offset
Each draw, in this order, from random.Random(seed + i) for corner i of CORNERS: I0, idac0,
grp0..grp6, HALF, G, offset (each a normal draw of its sigma), seven decisions' noise
(normal, cmp_noise_mv rms each), REXT (uniform within +-0.1 %). The mismatch sigmas are
taken at tt and applied, relative, at every corner.

Writes the record (markdown, generated) and the histogram PNG. Every draw is counted;
each outside +-2 % is listed (outside +-4 % is a miss of the trimmed_current row).
"""
import argparse
import datetime
import json
import math
import os
import random
import statistics
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import opabias_model as om  # noqa: E402

ROOT = om.ROOT
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LIMITS_PCT = (4.0, 2.0, 1.0)  # the row, the stretch row, and a tighter look
LISTED_PCT = 2.0              # every draw outside this is listed
SEED = 1
DRAWS = 1000
SAMPLES = 30
REXT_TOL = 1e-3               # REXT 100 kOhm +-0.1 %: uniform over the tolerance
SAMPLE_FIGURES = (("i0_ua", "gi0_ua", "offset_mv", "idac0_ua") + om.GROUPS
                  + ("half_ua", "itrim_ua", "code"))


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
    """The run's date (report.json's modification time, UTC; signoff's report has no date
    field) and its commit if report.json names one."""
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise ValueError("%s: missing (the run's record)" % path)
    with open(path) as f:
        try:
            rep = json.load(f)
        except json.JSONDecodeError as e:
            raise ValueError("%s: not JSON (%s)" % (path, e)) from None
    when = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    commit = None
    if isinstance(rep, dict):
        for key in ("commit", "git_commit", "revision"):
            if isinstance(rep.get(key), str):
                commit = rep[key]
    return {"date": when.strftime("%Y-%m-%d %H:%M UTC"), "commit": commit,
            "verdict": rep.get("verdict") if isinstance(rep, dict) else None}


def head_commit(where=ROOT):
    """The HEAD of the checkout that holds `where` (the repository where this script ran, or
    the run folder's own), and whether its tree was clean."""
    try:
        sha = subprocess.run(["git", "-C", where, "rev-parse", "--short=12", "HEAD"],
                             capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", where, "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not found (no git)"
    return sha + (" with uncommitted changes" if dirty else "")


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
    return out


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
    }


def run_corner(p, consts, sig, seed, draws):
    rng = random.Random(seed)
    rows = []
    for n in range(draws):
        d = make_draw(rng, sig, p["cmp_noise_mv"])
        r = om.trimmed(p, consts, d)
        rows.append({"n": n, "draw": d, "code": r.code, "range": r.range,
                     "i_ua": r.irext_ua, "err": r.err_pct})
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


def record(run, info, params, sig, samples, results, consts, seed, draws, png_name):
    L = []
    w = L.append
    w("# opabias trim-yield record")
    w("")
    w("Generated by `model/yield.py` (`make yield`); do not edit by hand. Run folder "
      "`%s`, its report.json of %s (the file's time; verdict %s); commit of the run: %s "
      "(the checkout that holds the run folder). Repository where the record was made: %s."
      % (os.path.abspath(run), info["date"], info["verdict"],
         info["commit"] or head_commit(os.path.abspath(run)), head_commit()))
    w("")
    w("%d seeded draws of the error-and-noise model (`model/opabias_model.py`) at each of "
      "the five corners; corner i of %s draws from Python's random.Random(%d + i). Each "
      "draw is one die (mismatch of I0, the DAC's base units, groups and HALF, the path "
      "gain G, the comparator's offset), one search's noise (one value a decision) and one "
      "REXT (uniform within +-0.1 %%). The SAR's timing is read from rtl/opabias_sar.sv: "
      "wait %d cycles, %d cycles a bit, strobe at cycle %d, done at cycle %d."
      % (draws, ", ".join(CORNERS), seed, consts["WaitCycles"], consts["cycles_per_bit"],
         consts["StrobePhase"], consts["EndCycle"]))
    w("")
    w("## Mismatch sigmas")
    w("")
    w("From the trim bench's %d mismatch samples at tt (`spec/trim/tt_sample_1..%d/"
      "command.log` of the run folder; each figure as that bench defines it), sample "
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
        y = [sum(abs(x) <= lim for x in e) for lim in LIMITS_PCT]
        w("| %s | %s | %s | %s | %+.3f %% | %.3f %% | %+.3f %% | %+.3f %% | %d |"
          % ((c,) + tuple("%d of %d (%s)" % (k, len(e), pct(k / len(e))) for k in y)
             + (statistics.fmean(e), statistics.stdev(e), min(e), max(e),
                sum(r["range"] for r in results[c]))))
    w("")
    w("![The error's distribution at the five corners](%s)" % png_name)
    w("")
    w("For comparison, the trim bench's own %d samples at tt: itrim_ua mean %.4f uA, "
      "sigma/mean %.4f %%; code %d to %d."
      % (len(samples), statistics.fmean([s["itrim_ua"] for s in samples]),
         100 * rel_sigma([s["itrim_ua"] for s in samples]),
         min(s["code"] for s in samples), max(s["code"] for s in samples)))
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
    return "\n".join(L)


def plot(results, path, run_label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    e_all = [r["err"] for c in CORNERS for r in results[c]]
    lo = min(-4.5, math.floor(min(e_all) * 10) / 10)
    hi = max(4.5, math.ceil(max(e_all) * 10) / 10)
    bins = [lo + 0.1 * k for k in range(int(round((hi - lo) / 0.1)) + 1)]
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for c in CORNERS:
        ax.hist([r["err"] for r in results[c]], bins=bins, histtype="step", label=c)
    for x, ls in ((-4, "-"), (4, "-"), (-2, "--"), (2, "--")):
        ax.axvline(x, color="grey", lw=0.8, ls=ls)
    ax.set_xlabel("trimmed current error against 10 uA (%)")
    ax.set_ylabel("draws per 0.1 %")
    ax.set_title("opabias model, %d draws a corner; %s" % (len(results[CORNERS[0]]), run_label),
                 fontsize=8)
    ax.legend(fontsize=7)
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
    except (OSError, ValueError) as e:
        fail(str(e))
    results = {c: run_corner(params[c], consts, sig, a.seed + i, a.draws)
               for i, c in enumerate(CORNERS)}
    png_name = os.path.basename(a.png)
    text = record(run, info, params, sig, samples, results, consts, a.seed, a.draws, png_name)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    os.makedirs(os.path.dirname(os.path.abspath(a.png)), exist_ok=True)
    plot(results, a.png, "run %s of %s" % (os.path.relpath(run, ROOT), info["date"]))
    with open(a.out, "w") as f:
        f.write(text)
    for c in CORNERS:
        e = [r["err"] for r in results[c]]
        print("%-8s within +-4 %%: %4d  +-2 %%: %4d  +-1 %%: %4d  of %d; mean %+.3f %%, "
              "sigma %.3f %%" % ((c,) + tuple(sum(abs(x) <= lim for x in e) for lim in LIMITS_PCT)
                                 + (len(e), statistics.fmean(e), statistics.stdev(e))))
    print("yield: wrote %s and %s" % (a.out, a.png))


if __name__ == "__main__":
    main()
