"""Fills the datasheet's tables from a signoff run: docs/datasheet.md between its markers.

    python docs/datasheet_tables.py [--run build/signoff/opabias] [--config ...] [--check]

Reads the run's spec/values.csv (row, where, value, unit, netlist) and report.json (its
verdict and date), and the rows' limits from signoff/opabias.toml and the file it
includes. Rewrites only what lies between `<!-- table:NAME begin -->` and
`<!-- table:NAME end -->`. A missing marker, a row with no value that is not on
signoff/pending, or an unparsed line stops it with exit code 1; --check writes nothing
and exits 1 when the file differs from what it would write.
"""
import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

PENDING = Path("signoff/pending")
# The project's main rows; the specification's rows are every row of its locked file.
PROJECT = ["model_current_at_code", "trimmed_current_late_release", "calibration_time_late_release", "final_error",
           "strobe_residue", "column_current", "column_current_mismatch",
           "column_current_sigma", "spread_code", "op_margin", "cmp_offset_sigma",
           "cmp_decision", "dac_dnl_mismatch", "dac_half", "dac_drift", "column_compliance",
           "flow_setup_slack", "flow_hold_slack", "flow_drc", "flow_unrouted",
           "gate_level_failures", "logic_supply_current", "core_area"]
DRIFT = ["drift_code", "drift_current_27", "drift_current_cold", "drift_current_hot",
         "drift_cold", "drift_hot", "drift_tc"]
HEAD = ("| row | limit | min | typical | max | unit | over | worst at | margin |\n"
        "|---|---|---|---|---|---|---|---|---|")


def fail(text):
    sys.exit(f"datasheet_tables: {text}")


def specs(config):
    """Every [[spec]] of the configuration and its included limits, by name (each marked
    no_corners when its bench simulates no corner); the locked rows."""
    top = tomllib.loads(config.read_text())
    locked = tomllib.loads(Path(top["include"]).read_text()).get("spec", [])
    cornerless = {b["name"] for b in top.get("bench", []) if "no_corners" in b}
    rows = {r["name"]: dict(r, no_corners=r["figure"].split(".")[0] in cornerless)
            for r in locked + top.get("spec", [])}
    return rows, [r["name"] for r in locked]


def values(run):
    rows = {}
    if not (run / "spec" / "values.csv").is_file():
        fail(f"{run}/spec/values.csv: missing (run signoff run signoff/opabias.toml first)")
    with open(run / "spec" / "values.csv", newline="") as f:
        reader = csv.reader(f)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            fail(f"{run}/spec/values.csv: not the header row,where,value,unit,netlist")
        for n, rec in enumerate(reader, 2):
            try:
                rows.setdefault(rec[0], []).append((rec[1], float(rec[2])))
            except (IndexError, ValueError):
                fail(f"{run}/spec/values.csv:{n}: unparsed line {rec}")
    return rows


def num(v):
    return f"{v:.4g}"


def limit(spec):
    lo, hi = spec.get("min"), spec.get("max")
    text = (f"{num(lo)} to {num(hi)}" if lo is not None and hi is not None else
            f"at least {num(lo)}" if lo is not None else
            f"at most {num(hi)}" if hi is not None else "none (printed only)")
    if "statistic" in spec:
        text = f"{spec['statistic']} {text}"
    return text + (" (stretch)" if spec.get("stretch") and (lo, hi) != (None, None) else "")


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def over(spec, vals):
    if spec.get("no_corners"):
        return "a bench that simulates no corner (run at each corner's name, the same figure in each)"
    if vals and vals[0][0].split()[0] not in CORNERS:
        return vals[0][0]
    if "samples" in spec:
        return (f"{spec['samples']} samples at tt" if "statistic" not in spec else
                f"{spec['statistic']} of {spec['samples']} samples at tt")
    corners = list(dict.fromkeys(w.split()[0] for w, _ in vals))
    params = {}
    for w, _ in vals:
        for p in w.split()[1:]:
            k, _, v = p.partition("=")
            if v not in params.setdefault(k, []):
                params[k].append(v)
    text = "five corners" if len(corners) == 5 else ", ".join(corners)
    return "; ".join([text] + [f"{k} {', '.join(v)}" for k, v in params.items()])


def expected(spec):
    """How many values the row's runs give: its samples, or its corners times its `at`."""
    if "samples" in spec:
        return 1 if "statistic" in spec else spec["samples"]
    n = len(spec.get("corners", range(5)))
    for v in spec.get("at", {}).values():
        n *= len(v) if isinstance(v, list) else 1
    return n


def margin(spec, v):
    m = [v - spec["min"]] if "min" in spec else []
    return min(m + ([spec["max"] - v] if "max" in spec else []), default=None)


def short(about):
    """The row's words up to its first comma outside brackets."""
    depth = 0
    for i, ch in enumerate(about):
        depth += (ch == "(") - (ch == ")")
        if ch == "," and depth == 0:
            return about[:i]
    return about


def line(name, spec, vals, pending):
    about = short(spec.get("about", ""))
    if not vals:
        if name not in pending:
            fail(f"row {name}: no value in the run and not on {PENDING}")
        return f"| {name} | {limit(spec)} | | not measured: pending ({pending[name][:60]}...) | | {spec.get('unit', '')} | | | |"
    runs = len({w for w, _ in vals})
    if runs != expected(spec) and name not in pending:
        fail(f"row {name}: values from {runs} runs, not {expected(spec)}")
    nums = [v for _, v in vals]
    tt = [v for w, v in vals if w.split()[0] == "tt"]
    if len(nums) == 1 or "samples" in spec:
        typ_text = num(sum(nums) / len(nums))
    elif not tt:
        fail(f"row {name}: no value at tt")
    else:
        typ_text = " to ".join(dict.fromkeys((num(min(tt)), num(max(tt)))))
    graded = [(margin(spec, v), w, v) for w, v in vals]
    if spec.get("no_corners"):
        graded = [(m, "", v) for m, w, v in graded]
    if graded[0][0] is None:
        worst, mtext = "", ""
    else:
        m, w, v = min(graded, key=lambda g: g[0])
        worst, mtext = w, (num(m) if m >= 0 else f"**missed by {num(-m)}**")
    label = f"{name} ({about})" if about else name
    part = f" ({runs} of {expected(spec)} runs)" if runs != expected(spec) else ""
    return (f"| {label} | {limit(spec)} | {num(min(nums))} | {typ_text} | {num(max(nums))} | "
            f"{spec.get('unit', '')} | {over(spec, vals)}{part} | {worst} | {mtext} |")


def run_line(run):
    report = run / "report.json"
    try:
        verdict = json.loads(report.read_text())["verdict"]
    except (OSError, ValueError, KeyError) as e:
        fail(f"{report}: no verdict ({e})")
    when = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc)
    git = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"],
                         capture_output=True, text=True)
    commit = f", checkout at commit {git.stdout.strip()}" if git.returncode == 0 else ""
    if commit and subprocess.run(["git", "-C", str(run), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True).stdout.strip():
        commit += " with uncommitted changes"
    return (f"Figures from the signoff run in `{run}` (report of {when:%Y-%m-%d %H:%M} UTC, "
            f"verdict SIGNOFF {verdict}{commit}), generated by `docs/datasheet_tables.py`; "
            "min, typical and max are over the row's runs, typical being the tt value or the "
            "mean of the samples, and the margin is the worst run's distance to the limit.")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default="build/signoff/opabias", type=Path)
    ap.add_argument("--doc", default="docs/datasheet.md", type=Path)
    ap.add_argument("--config", default="signoff/opabias.toml", type=Path)
    ap.add_argument("--check", action="store_true")
    args = ap.parse_args()
    all_specs, spec_rows = specs(args.config)
    vals = values(args.run)
    pending = {}
    for entry in PENDING.read_text().splitlines():
        m = re.match(r"opabias:spec:(\S+)\s+(.*)", entry)
        if m:
            pending[m.group(1)] = m.group(2)
    blocks = {"run": run_line(args.run)}
    for block, names in (("electrical", spec_rows), ("project", PROJECT), ("drift", DRIFT)):
        for n in names:
            if n not in all_specs:
                fail(f"row {n}: not in {args.config}")
        blocks[block] = "\n".join([HEAD] + [line(n, all_specs[n], vals.get(n, []), pending)
                                            for n in names])
    old = args.doc.read_text()
    new = old
    for block, body in blocks.items():
        pattern = re.compile(rf"(<!-- table:{block} begin -->\n).*?(<!-- table:{block} end -->)", re.S)
        if not pattern.search(new):
            fail(f"{args.doc}: no markers for table:{block}")
        new = pattern.sub(lambda m: m.group(1) + body + "\n" + m.group(2), new)
    if args.check:
        sys.exit(0 if new == old else f"datasheet_tables: {args.doc} differs from the run's tables")
    args.doc.write_text(new)


if __name__ == "__main__":
    main()
