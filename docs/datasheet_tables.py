"""Fills the datasheet's tables from a signoff run: docs/datasheet.md between its markers.

    python docs/datasheet_tables.py [--run build/signoff/opabias] [--config ...]
        [--core-run build/signoff/opabias_core] [--core-config ...] [--check]

Reads the run's spec/values.csv (row, where, value, unit, netlist) and report.json (its
verdict and its time), and the rows' limits from signoff/opabias.toml and the file it
includes; the drawn core's own rows (table:core) likewise from the core's run of
signoff/opabias_core.toml. Rewrites only what lies between `<!-- table:NAME begin -->` and
`<!-- table:NAME end -->`. A missing marker, a row with no value that is not on
signoff/pending, or an unparsed line stops it with exit code 1; --check writes nothing
and exits 1 when the file differs from what it would write.

A run is named by its commit and its report's time only (run_stamp, which docs/plots.py
and model/yield.py use too), never by the folder it sits in:
  time    report.json's modification time, UTC (signoff's report has no date field)
  commit  `git rev-parse --short HEAD` of the checkout that holds the run folder (signoff
          writes it under the project's root, build/signoff/NAME), read when the
          generator runs: signoff leaves no commit in the run; a run folder in no checkout
          takes this script's own checkout. When report.json lists the run's inputs (a
          sha256 a file, its path from the project's root, which is the checkout's top,
          taken in its plain form: signoff writes "benches/../blocks/x.sp"),
          each file git tracks must equal
          that commit's, and each one git neither has at that commit nor ignores (a
          generated file, under build/) stops the script: the run was not made at that
          commit. Ignored inputs are not compared (their sources are). Uncommitted changes
          to tracked files at generation time are named beside the commit.
No git, no HEAD, or an input that differs stops the generator with exit code 1; it never
prints a placeholder for the commit.
"""
import argparse
import csv
import hashlib
import json
import posixpath
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path
from typing import NamedTuple

PENDING = Path("signoff/pending")
HERE = Path(__file__).resolve().parent  # this script's checkout: docs/ of the project
# The project's main rows; the specification's rows are every row of its locked file.
PROJECT = ["model_current_at_code", "trimmed_current_late_release", "calibration_time_late_release", "final_error",
           "strobe_residue", "column_current", "column_current_mismatch",
           "column_current_sigma", "spread_code", "op_margin", "cmp_offset_sigma",
           "cmp_decision", "dac_dnl_mismatch", "dac_half", "dac_drift", "column_compliance",
           "flow_setup_slack", "flow_hold_slack", "flow_drc", "flow_unrouted",
           "gate_level_failures", "logic_supply_current", "core_area",
           "trimmed_current_early_release", "calibration_time_early_release",
           "final_error_early_release", "supply_sensitivity_rext", "supply_sensitivity_columns"]
# The drawn core's own rows (signoff/opabias_core.toml): start-up from PD, settling, PD current.
CORE = ["startup_time_pd", "reference_settling", "pd_supply_current", "pd_supply_current_corners"]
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
        fail(f"{run}/spec/values.csv: missing (make its signoff run first)")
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


# ---- naming a run: its commit and its report's time ------------------------------------

class RunUnnamed(ValueError):
    """The run's commit or time cannot be determined."""


class RunStamp(NamedTuple):
    commit: str    # short hash, with " with uncommitted changes" when the checkout had any
    time: str      # report.json's time, "YYYY-MM-DD HH:MM UTC"
    verdict: str   # report.json's verdict (None when it has none)
    how: str       # how the commit was found and checked, in words

    @property
    def name(self):
        return f"commit {self.commit}, report of {self.time}"


def _git(where, *args, stdin=None):
    """git -C where ARGS: (exit code, stdout as bytes); (None, b"") when git is not there."""
    try:
        r = subprocess.run(["git", "-C", str(where), *args], input=stdin, capture_output=True)
    except OSError:
        return None, b""
    return r.returncode, r.stdout


def _blobs(top, names):
    """{name: sha256 of its file at HEAD, or None when HEAD has no such file}."""
    code, out = _git(top, "cat-file", "--batch",
                     stdin="".join(f"HEAD:{n}\n" for n in names).encode())
    if code != 0:
        raise RunUnnamed(f"{top}: git cat-file failed on HEAD's files")
    found, at = {}, 0
    for n in names:
        end = out.index(b"\n", at)
        head = out[at:end].split()
        at = end + 1
        found[n] = None  # "<name> missing", or not a file
        if len(head) == 3 and head[2].isdigit():  # "<sha> <type> <size>", then the object
            size = int(head[2])
            if head[1] == b"blob":
                found[n] = hashlib.sha256(out[at:at + size]).hexdigest()
            at += size + 1
    return found


def _few(names, shown=5):
    return ", ".join(names[:shown]) + (f" and {len(names) - shown} more"
                                       if len(names) > shown else "")


class NoCheckout(RunUnnamed):
    """No git checkout holds the folder (or git is not there)."""


def checkout(where):
    """(top folder, short hash of HEAD) of the git checkout that holds `where`; raises
    NoCheckout when there is none, RunUnnamed when it has no commit."""
    code, out = _git(where, "rev-parse", "--show-toplevel")
    if code != 0:
        raise NoCheckout(f"{where}: in no git checkout (or no git): the run's commit cannot "
                         "be determined")
    top = out.decode().strip()
    code, out = _git(top, "rev-parse", "--short", "HEAD")
    if code != 0 or not out.strip():
        raise RunUnnamed(f"{top}: git names no HEAD commit: the run's commit cannot be "
                         "determined")
    return top, out.decode().strip()


def changed(top):
    """Whether the checkout at `top` has uncommitted changes to tracked files."""
    code, out = _git(top, "status", "--porcelain", "--untracked-files=no")
    if code != 0:
        raise RunUnnamed(f"{top}: git status failed")
    return bool(out.strip())


def run_stamp(run):
    """The run in `run` (a signoff out folder) named by its commit and its report's time;
    see the header. Raises RunUnnamed."""
    run = Path(run).resolve()
    report = run / "report.json"
    if not report.is_file():
        raise RunUnnamed(f"{report}: missing (the run's record, which holds its time)")
    try:
        rep = json.loads(report.read_text())
    except ValueError as e:
        raise RunUnnamed(f"{report}: not JSON ({e})") from None
    if not isinstance(rep, dict):
        raise RunUnnamed(f"{report}: not a signoff report (no object)")
    when = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc)
    where = "the checkout that holds the run folder"
    try:
        top, commit = checkout(run)
    except NoCheckout:
        where = "the generator's own checkout (the run folder is in no git checkout)"
        try:
            top, commit = checkout(HERE)
        except RunUnnamed as e:
            raise RunUnnamed(f"{run}: in no git checkout, and {e}") from None
    how = f"read from git when this was generated: the HEAD of {where}"
    inputs = rep.get("inputs")
    if inputs is None:
        how += "; report.json lists no inputs to check it against"
    elif not isinstance(inputs, dict):
        raise RunUnnamed(f"{report}: its inputs are not a table of files")
    else:
        # signoff names an input as its deck reached it ("benches/../blocks/x.sp"): git
        # knows it by its plain path
        plain = {}
        for n, sha in inputs.items():
            key = posixpath.normpath(n)
            if plain.setdefault(key, sha) != sha:
                raise RunUnnamed(f"{report}: two sha256 for the input {key}")
        inputs = plain
        names = sorted(inputs)
        at_head = _blobs(top, names) if names else {}
        absent = [n for n in names if at_head[n] is None]
        code, out = _git(top, "check-ignore", "--stdin", stdin="".join(
            n + "\n" for n in absent).encode()) if absent else (1, b"")
        if code not in (0, 1):
            raise RunUnnamed(f"{top}: git check-ignore failed")
        ignored = set(out.decode().splitlines())
        differ = [n for n in names if at_head[n] is not None and at_head[n] != inputs[n]]
        untracked = [n for n in absent if n not in ignored]
        if differ or untracked:
            parts = ([f"{_few(differ)} differ"] if differ else []) + (
                [f"{_few(untracked)} not in it"] if untracked else [])
            raise RunUnnamed(f"{report}: the run was not made at commit {commit} ({where}): "
                             f"of its inputs, {'; '.join(parts)}")
        compared = len(names) - len(absent)
        how += (f"; the {compared} inputs of the run that git tracks (report.json's sha256 of "
                f"each) equal that commit's files"
                + (f", {len(ignored)} generated ones (ignored by git) not compared"
                   if ignored else ""))
    if changed(top):
        commit += " with uncommitted changes"
        how += "; the checkout had uncommitted changes to tracked files when this was generated"
    return RunStamp(commit, f"{when:%Y-%m-%d %H:%M} UTC", rep.get("verdict"), how)


def stamp_of(run):
    try:
        stamp = run_stamp(run)
    except RunUnnamed as e:
        fail(str(e))
    if stamp.verdict is None:
        fail(f"{run}/report.json: no verdict")
    return stamp


def run_line(run):
    stamp = stamp_of(run)
    return (f"Figures from the signoff run of commit {stamp.commit} (report of {stamp.time}, "
            f"verdict SIGNOFF {stamp.verdict}), generated by `docs/datasheet_tables.py`; the "
            f"commit was {stamp.how}. Min, typical and max are over the row's runs, typical "
            "being the tt value or the mean of the samples, and the margin is the worst run's "
            "distance to the limit.")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default="build/signoff/opabias", type=Path)
    ap.add_argument("--doc", default="docs/datasheet.md", type=Path)
    ap.add_argument("--config", default="signoff/opabias.toml", type=Path)
    ap.add_argument("--core-run", default="build/signoff/opabias_core", type=Path)
    ap.add_argument("--core-config", default="signoff/opabias_core.toml", type=Path)
    ap.add_argument("--check", action="store_true")
    args = ap.parse_args()
    all_specs, spec_rows = specs(args.config)
    vals = values(args.run)
    pending = {}
    for entry in PENDING.read_text().splitlines():
        m = re.match(r"opabias(?:_core)?:spec:(\S+)\s+(.*)", entry)
        if m:
            pending[m.group(1)] = m.group(2)
    blocks = {"run": run_line(args.run)}
    for block, names in (("electrical", spec_rows), ("project", PROJECT), ("drift", DRIFT)):
        for n in names:
            if n not in all_specs:
                fail(f"row {n}: not in {args.config}")
        blocks[block] = "\n".join([HEAD] + [line(n, all_specs[n], vals.get(n, []), pending)
                                            for n in names])
    core_specs, _ = specs(args.core_config)
    core_vals = values(args.core_run)
    core = stamp_of(args.core_run)
    for n in CORE:
        if n not in core_specs:
            fail(f"row {n}: not in {args.core_config}")
    blocks["core"] = "\n".join(
        [f"From the core's signoff run of commit {core.commit} (report of {core.time}, "
         f"verdict SIGNOFF {core.verdict}, `signoff run {args.core_config}`), the extracted "
         "core:", "", HEAD] + [line(n, core_specs[n], core_vals.get(n, []), pending) for n in CORE])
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
