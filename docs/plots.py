"""The datasheet's curves, from signoff's run folders: docs/plots/*.png and their README.

    python docs/plots.py [--run DIR ...] [--out docs/plots]

Each --run is a signoff out folder (default build/signoff/opabias); a file is taken from
the first run that has it, and each plot names the run it came from (at its foot and in
docs/plots/README.md, which this script writes) by the run's commit and its report's time
only (docs/datasheet_tables.py's run_stamp: the commit is git's HEAD of the checkout that
holds the run, read when this script runs and checked against the inputs that report.json
lists; the time is report.json's, UTC). The waveforms are what the benches write into
their run folders (cal_wave.txt, kick_wave.txt, ac_loop.txt, drift_curve.txt); the figures
come from the run's spec/values.csv and the spread bench's log. A missing file, row or
unparsed line, or a run whose commit cannot be determined, stops the script with exit
code 1.
"""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_tables import RunUnnamed, run_stamp  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SIZE = (6.4, 4.0)  # inches at 100 dpi: 640 x 400


class Missing(Exception):
    pass


class Runs:
    """The run folders, searched in order; remembers which run gave each plot its data."""

    def __init__(self, dirs):
        self.dirs = [Path(d) for d in dirs]
        self.used = []

    def file(self, rel):
        for d in self.dirs:
            if (d / rel).is_file():
                self.used.append(d)
                return d / rel
        raise Missing(f"{rel}: in none of the runs {', '.join(map(str, self.dirs))}")

    def values(self, row, wheres):
        """{where: value} of a row of spec/values.csv, from the first run that has it at
        every one of wheres."""
        for d in self.dirs:
            path = d / "spec" / "values.csv"
            if path.is_file():
                found = dict(read_values(path).get(row, []))
                if all(w in found for w in wheres):
                    self.used.append(d)
                    return found
        raise Missing(f"row {row} at {', '.join(wheres)}: in no spec/values.csv of the runs")

    def take(self):
        used, self.used = self.used, []
        return list(dict.fromkeys(used))


def read_values(path):
    rows = {}
    with open(path, newline="") as f:
        reader = csv.reader(f)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise Missing(f"{path}: not the header row,where,value,unit,netlist")
        for n, rec in enumerate(reader, 2):
            try:
                rows.setdefault(rec[0], []).append((rec[1], float(rec[2])))
            except (IndexError, ValueError):
                raise Missing(f"{path}:{n}: unparsed line {rec}")
    return rows


def read_table(path, columns):
    """A wrdata file with vector names (set wr_singlescale wr_vecnames): a dict of lists."""
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns:
        raise Missing(f"{path}:1: header {lines[:1]} is not {columns}")
    data = {c: [] for c in columns}
    for n, line in enumerate(lines[1:], 2):
        parts = line.split()
        try:
            if len(parts) != len(columns):
                raise ValueError
            for c, p in zip(columns, parts):
                data[c].append(float(p))
        except ValueError:
            raise Missing(f"{path}:{n}: unparsed line {line!r}")
    if len(data[columns[0]]) < 2:
        raise Missing(f"{path}: fewer than two points")
    return data


def log_figure(path, name):
    for line in path.read_text().splitlines():
        if line.startswith(name + " = "):
            try:
                return float(line.split("=", 1)[1])
            except ValueError:
                raise Missing(f"{path}: unparsed figure line {line!r}")
    raise Missing(f"{path}: no line '{name} = number'")


def finish(fig, path, runs, stamps):
    """Saves the plot with its runs named at its foot (stamps: run folder -> RunStamp);
    returns those names."""
    names = [stamps[d].name for d in runs]
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.text(0.01, 0.01, "run: " + "; ".join(names), fontsize=6, color="0.4")
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return names


def plot_cal(runs):
    rel = "spec/cal/tt_tramp_1u/cal_wave.txt"
    w = read_table(runs.file(rel), ["time", "v(vdd)", "v(rext)", "cwave", "v(cmp_clk)", "v(done)"])
    t = [x * 1e6 for x in w["time"]]
    vdd = w["v(vdd)"]
    strobes = [t[i] for i in range(1, len(t))
               if w["v(cmp_clk)"][i - 1] < 0.5 * vdd[i] <= w["v(cmp_clk)"][i]]
    done = [t[i] for i in range(1, len(t)) if w["v(done)"][i - 1] < 0.5 * vdd[i] <= w["v(done)"][i]]
    if len(strobes) != 7 or len(done) != 1:
        raise Missing(f"{rel}: {len(strobes)} strobes and {len(done)} DONE edges, not 7 and 1")
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    a.plot(t, vdd, label="VDD")
    a.plot(t, w["v(rext)"], label="REXT")
    a.axhline(1.0, color="0.5", ls=":", lw=0.8, label="VREF")
    a.set_ylabel("V")
    a.legend(loc="lower right", fontsize=7)
    b.step(t, w["cwave"], where="post", color="C2", label="code")
    for s in strobes:
        b.axvline(s, color="0.6", lw=0.6)
    b.axvline(done[0], color="C3", lw=1.2, label=f"DONE {done[0]:.2f} us")
    b.set_ylabel("code")
    b.set_xlabel("time (us); grey lines: strobes")
    b.legend(loc="lower right", fontsize=7)
    a.set_title("Calibration at tt, 1 us supply ramp (cal bench)", fontsize=9)
    return fig, "calibration.png", "the calibration transient at tt (VDD, REXT, code, strobes, DONE)"


def plot_corners(runs):
    ramps = ("1u", "100u")
    trimmed = runs.values("trimmed_current", [f"{c} tramp={r}" for c in CORNERS for r in ramps])
    gi0 = [log_figure(runs.file(f"spec/spread/{c}/run.log"), "gi0_ua") for c in CORNERS]
    fig, ax = plt.subplots(figsize=SIZE)
    x = range(len(CORNERS))
    ax.axhspan(9.6, 10.4, color="C2", alpha=0.12, label="trimmed_current: 9.6 to 10.4 uA")
    ax.plot(x, gi0, "o", color="C1", label="untrimmed: G x I0 at code 51 (spread)")
    for ramp, mark in zip(ramps, "s^"):
        y = [trimmed[f"{c} tramp={ramp}"] for c in CORNERS]
        ax.plot(x, y, mark, color="C0", mfc="none", label=f"trimmed (cal), {ramp[:-1]} us ramp")
    ax.set_xticks(list(x), CORNERS)
    ax.set_ylabel("current into REXT (uA)")
    ax.set_title("Trimmed against untrimmed current, five corners", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    return fig, "trimmed-vs-untrimmed.png", "trimmed (both ramps) against untrimmed current over the five corners"


def plot_kick(runs):
    rel = "spec/kick/tt/kick_wave.txt"
    w = read_table(runs.file(rel), ["time", "v(xs.vbn_8)", "v(xs.vcn_8)", "v(col)"])
    t, col = w["time"], w["v(col)"]
    edges = [i for i in range(1, len(t)) if (col[i - 1] - 1.0) * (col[i] - 1.0) < 0]
    if len(edges) != 2:
        raise Missing(f"{rel}: {len(edges)} column steps, not 2")
    fig, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE)
    for ax, i, name in zip(axes, edges, ("drains 0.5 to 1.5 V", "drains 1.5 to 0.5 V")):
        j0 = max(0, i - 200)
        span = [k for k in range(j0, len(t)) if t[k] <= t[i] + 150e-9]
        for key, label in (("v(xs.vbn_8)", "VBN"), ("v(xs.vcn_8)", "VCN")):
            ref = w[key][j0]
            ax.plot([(t[k] - t[i]) * 1e9 for k in span], [(w[key][k] - ref) * 1e3 for k in span],
                    label=f"{label} far end")
        ax.axhspan(-2, 2, color="C2", alpha=0.12)
        ax.set_title(name, fontsize=8)
        ax.set_xlabel("ns after the step")
    axes[0].set_ylabel("change from before the step (mV)")
    axes[0].legend(fontsize=7)
    fig.suptitle("Kick response at tt (kick bench; band: +-2 mV)", fontsize=9)
    return fig, "kick.png", "the kick response of VBN and VCN (far ends) at tt"


def plot_loop(runs):
    rel = "spec/ac/tt/ac_loop.txt"
    w = read_table(runs.file(rel), ["frequency", "tdb", "tph"])
    f, g, p = w["frequency"], w["tdb"], w["tph"]
    log = runs.file("spec/ac/tt/run.log")
    pm, fu = log_figure(log, "pm_deg"), log_figure(log, "ugf_mhz") * 1e6
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    a.semilogx(f, g)
    a.axhline(0, color="0.5", lw=0.6)
    a.set_ylabel("|T| (dB)")
    b.semilogx(f, p, color="C1")
    b.axhline(-180, color="0.5", lw=0.6)
    b.axvline(fu, color="C3", lw=0.8)
    b.annotate(f"phase margin {pm:.1f} deg at {fu / 1e6:.2f} MHz (pm_deg, ugf_mhz)", (fu, pm - 180),
               xytext=(0.03, 0.15), textcoords="axes fraction", fontsize=7,
               arrowprops={"arrowstyle": "->", "lw": 0.6})
    b.set_ylabel("phase of T (deg)")
    b.set_xlabel("frequency (Hz)")
    a.set_title("Buffer loop gain at tt with the line load (ac bench)", fontsize=9)
    return fig, "loop-gain.png", "the buffer's loop gain at tt, phase margin marked"


def plot_drift(runs):
    rel = "spec/drift/tt/drift_curve.txt"
    w = read_table(runs.file(rel), ["temp-sweep", "irx"])
    i27 = log_figure(runs.file("spec/drift/tt/run.log"), "irext27_ua")
    code = log_figure(runs.file("spec/drift/tt/run.log"), "code")
    fig, ax = plt.subplots(figsize=SIZE)
    ax.axhspan(9.6, 10.4, color="C2", alpha=0.12, label="9.6 to 10.4 uA")
    ax.plot(w["temp-sweep"], [x * 1e6 for x in w["irx"]], "o-", ms=3,
            label=f"code {code:.0f} held, trimmed at 27 C")
    ax.plot([27], [i27], "s", color="C3", label=f"at trim: {i27:.3f} uA")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("current into REXT (uA)")
    ax.set_title("Trimmed current against temperature at tt, code held (drift bench)", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    return fig, "drift.png", "the trimmed current from -40 to 85 C, trimmed at 27 C, code held"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", action="append", help="signoff out folder (repeatable)")
    ap.add_argument("--out", default="docs/plots")
    args = ap.parse_args()
    runs = Runs(args.run or ["build/signoff/opabias"])
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:  # every run named before any plot is written
        stamps = {d: run_stamp(d) for d in runs.dirs}
    except RunUnnamed as e:
        sys.exit(f"plots: {e}")
    made, used = [], {}
    try:
        for plot in (plot_cal, plot_corners, plot_kick, plot_loop, plot_drift):
            fig, name, what = plot(runs)
            taken = runs.take()
            used.update(dict.fromkeys(taken))
            made.append((name, what, finish(fig, out / name, taken, stamps)))
    except (Missing, OSError) as e:
        sys.exit(f"plots: {e}")
    (out / "README.md").write_text(readme(made, [stamps[d] for d in used]))


def readme(made, stamps):
    """docs/plots/README.md: each plot with the runs it came from (made: name, what, run
    names), then how the commit of each run used (stamps) was found."""
    lines = ["# The datasheet's plots", "",
             "Generated by `docs/plots.py` (`make plots`); do not edit. Each plot names, at its",
             "foot and below, the signoff run its data came from: the run's commit and the time",
             "of its report (report.json, UTC).", ""]
    for name, what, names in made:
        lines.append(f"- `{name}`: {what}. Run: {'; '.join(names)}.")
    lines += [""] + [f"The run of {st.name}: its commit was {st.how}." for st in
                     dict((st.name, st) for st in stamps).values()]
    lines += ["", "Not made here: the drawn core is `docs/opabias_core.png` (`make layout-png`),",
              "the yield histogram `docs/yield-histogram.png` (`make yield`).", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    main()
