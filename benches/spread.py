#!/usr/bin/env python3
"""make spread: the untrimmed spread before trim, and each device's saturation margin at the
trimmed code, over the specification's 40 corners.

At the 20 PVT corners (tt, ss, ff, sf, fs at 1.62 and 1.98 V, at -40 and 85 C), each with
resistors and capacitors both low and both high, and at tt (1.8 V, 27 C, typical passives)
for the ratios, runs:
  spread  benches/spread.sp (its header says what each figure is): I0, G x I0, the code
  op      the op bench, benches/op.py with benches/op.sp (design review D2, F2): the whole
          top at the trimmed code, HALF on; the least saturation margin, the device that
          has it, the code and the current into REXT there
each as its own job: one ngspice process at a time a job, one thread each, at most WORKERS
jobs at once, each job in a folder of its own under OUT (OUT/CORNER for spread,
OUT/CORNER/op for op), so no two running processes share a folder. A corner's header is the
kit's .lib section for the process with that passive extreme's files swapped in, as
signoff's corners are (sizing/corner.sp, filled by sizing/spice.py's header()).

The op bench is a command bench of signoff; here it gets what signoff would give it
(benches/command_deck.py reads these): $SIGNOFF_HEADER that corner's header, $SIGNOFF_NETLIST
the cells of signoff/opabias.toml's [library] as schematics (each blocks/CELL.sp with its
.include lines written in, as signoff writes its cell netlist), $SIGNOFF_DIR the job's
folder. The spread deck includes the same schematics. The row op_margin of signoff judges
the same bench on the extracted core at the five signoff corners; this run does not.

Writes RECORD (docs/spread-record.md by default): min and max of I0 and G x I0, their ratio to
tt, the implied code's range, the path from ITRIM into REXT at 1.62 V, 85 C, R and C low,
each corner's row, and the op bench's figures at each corner with the least margin over the
40 against the row op_margin's limit (read from signoff/opabias.toml). The record names the
run by its commit and UTC time.

Exits non-zero, writing no record, when a corner's spread or op run fails, prints an error,
or leaves a figure missing or unparsed.
"""
import argparse
import concurrent.futures
import datetime
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sizing.spice import Corner, header  # noqa: E402  (read only: the corner header)

FIGURES = ("i0_ua", "gi0_ua", "code", "code_lin")
OP_FIGURES = ("code", "irext_ua", "devices_n", "margin_mv")
CODE_MIN, CODE_MAX = 8, 119
CONFIG = os.path.join(ROOT, "signoff", "opabias.toml")
OP_ROW = "op_margin"
# the corners at which the record reports the path from ITRIM into REXT on its own
PATH_VDD, PATH_TEMP, PATH_PASSIVE = 1.62, 85, "low"
# ngspice's start-up file, as signoff writes it for sky130
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


def corners():
    found = [Corner("tt", "tt", 1.8, 27, "typical")]
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for vdd in (1.62, 1.98):
            for temp in (-40, 85):
                for passive in ("low", "high"):
                    name = "%s_%.2fV_%dC_rc%s" % (process, vdd, temp, passive)
                    found.append(Corner(name, process, vdd, temp, passive))
    return found


def deck_body():
    """benches/spread.sp with its title first and every .include made a whole path."""
    with open(os.path.join(ROOT, "benches", "spread.sp")) as f:
        lines = f.read().split("\n")

    def whole(line):
        m = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
        if not m:
            return line
        return ".include " + os.path.normpath(os.path.join(ROOT, "benches", m.group(1)))
    return lines[0], "\n".join(whole(l) for l in lines[1:])


def project():
    """signoff/opabias.toml's cells, their schematics' pattern and the op row's minimum."""
    with open(CONFIG, "rb") as f:
        config = tomllib.load(f)
    library = config.get("library", {})
    cells, pattern = library.get("cells"), library.get("schematic")
    rows = [r for r in config.get("spec", []) if r.get("name") == OP_ROW]
    if not cells or not pattern or len(rows) != 1 or "min" not in rows[0]:
        raise RuntimeError("%s: no [library] cells and schematic, or no row %s with a min"
                           % (os.path.relpath(CONFIG, ROOT), OP_ROW))
    return cells, pattern, float(rows[0]["min"])


def cell_netlist(cells, pattern):
    """The cells' schematics in one netlist, each .include written in once (by its whole
    path), as signoff's cell netlist is: write_deck() reads which subcircuits it defines."""
    seen = set()

    def text(path):
        path = os.path.normpath(path)
        if path in seen:
            return ""
        seen.add(path)
        out = []
        with open(path) as f:
            for line in f:
                m = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", line, re.I)
                if m:
                    out.append(text(os.path.join(os.path.dirname(path), m.group(1))))
                else:
                    out.append(line)
        return "".join(out).rstrip("\n") + "\n"
    parts = ["* The cells of signoff/opabias.toml as schematics (written by benches/spread.py)\n"]
    for cell in cells:
        parts.append("* %s\n" % cell + text(os.path.join(ROOT, pattern.format(cell=cell))))
    return "".join(parts)


def run(corner, out, kit, template, title, body):
    folder = os.path.join(out, corner.name)
    deck = os.path.join(folder, "spread.sp")
    with open(deck, "w") as f:
        f.write(title + "\n* " + corner.name + " (written by benches/spread.py)\n")
        f.write(header(template, corner, kit) + "\n" + body)
    log = os.path.join(folder, "spread.log")
    env = dict(os.environ, SPICE_USERINIT_DIR=out, OMP_NUM_THREADS="1")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT,
                            cwd=folder, env=env).returncode
    with open(log) as f:
        text = f.read()
    if rc != 0:
        raise RuntimeError("%s: ngspice exited %d; see %s" % (corner.name, rc, log))
    if re.search(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|DC solution failed|"
                 r"no convergence", text, re.M):
        raise RuntimeError("%s: ngspice reported an error; see %s" % (corner.name, log))
    figures = {}
    for name in FIGURES:
        found = re.findall(r"^%s = (\S+)\s*$" % name, text, re.M)
        if len(found) != 1:
            raise RuntimeError("%s: %d lines %s; see %s" % (corner.name, len(found), name, log))
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise RuntimeError("%s: unparsed %s = %s" % (corner.name, name, found[0]))
    return figures


def device_name(name):
    """m.xdut.xsnk.xpd.msky130_fd_pr__pfet_01v8_lvt -> xsnk.xpd: the schematic's instance."""
    m = re.match(r"^m\.xdut\.(.+?)(\.m?sky130_fd_pr__\w+)?$", name)
    return m.group(1) if m else name


def run_op(corner, out, kit, template, netlist):
    """benches/op.py at one corner, in OUT/CORNER/op, as signoff runs a command bench."""
    folder = os.path.join(out, corner.name, "op")
    head = os.path.join(folder, "header.spice")
    with open(head, "w") as f:
        f.write("* %s (written by benches/spread.py)\n" % corner.name)
        f.write(header(template, corner, kit) + "\n")
    env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=head, SIGNOFF_NETLIST=netlist,
               SPICE_USERINIT_DIR=out, OMP_NUM_THREADS="1")
    log, err = os.path.join(folder, "op.log"), os.path.join(folder, "op.err")
    with open(log, "w") as f, open(err, "w") as g:
        rc = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "op.py")],
                            stdout=f, stderr=g, cwd=ROOT, env=env).returncode
    with open(log) as f:
        text = f.read()
    with open(err) as f:
        said = f.read().strip().split("\n")[-1]
    if rc != 0:
        raise RuntimeError("%s: the op bench exited %d: %s; see %s" % (corner.name, rc, said, err))
    figures = {}
    for name in OP_FIGURES:
        found = re.findall(r"^%s = (\S+)\s*$" % name, text, re.M)
        if len(found) != 1:
            raise RuntimeError("%s: the op bench printed %d lines %s; see %s"
                               % (corner.name, len(found), name, log))
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise RuntimeError("%s: unparsed %s = %s" % (corner.name, name, found[0]))
    worst = re.findall(r"^\* worst: (\S+): (\S+) mV, (\w+)fet,", text, re.M)
    if len(worst) != 1:
        raise RuntimeError("%s: the op bench printed %d lines '* worst:'; see %s"
                           % (corner.name, len(worst), log))
    try:
        worst_mv = float(worst[0][1])
    except ValueError:
        raise RuntimeError("%s: unparsed '* worst:' margin %s" % (corner.name, worst[0][1]))
    if abs(worst_mv - figures["margin_mv"]) > 0.01:
        raise RuntimeError("%s: '* worst:' has %.2f mV, margin_mv %.2f; see %s"
                           % (corner.name, worst_mv, figures["margin_mv"], log))
    figures["device"] = "%s, %sfet" % (device_name(worst[0][0]), worst[0][2])
    return figures


def commit():
    """The short hash of HEAD, and whether tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise RuntimeError("git rev-parse --short HEAD failed: the run names no commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip(), bool(dirty)


def record(results, path, run_note, limit):
    tt_c, tt, tt_op = results[0]
    rest = results[1:]

    def span(key, table=1):
        values = [(r[table][key], r[0].name) for r in rest]
        return min(values), max(values)

    (i0_lo, i0_lo_c), (i0_hi, i0_hi_c) = span("i0_ua")
    (g_lo, g_lo_c), (g_hi, g_hi_c) = span("gi0_ua")
    (c_lo, c_lo_c), (c_hi, c_hi_c) = span("code")
    (m_lo, m_lo_c), (m_hi, m_hi_c) = span("margin_mv", 2)
    m_dev = {c.name: o["device"] for c, _, o in rest}[m_lo_c]
    under = [c.name for c, _, o in rest if o["margin_mv"] < limit]
    inside = all(CODE_MIN <= f["code"] <= CODE_MAX for _, f, _ in rest)
    met = not under
    path_rows = [(c, f) for c, f, _ in rest
                 if (c.vdd, c.temp, c.passive) == (PATH_VDD, PATH_TEMP, PATH_PASSIVE)]
    if len(path_rows) != 5:
        raise RuntimeError("the record found %d corners at 1.62 V, 85 C, R and C low, not 5"
                           % len(path_rows))
    path_line = ("G x I0 against I0 at 1.62 V, 85 C, R and C low: "
                 + ", ".join("%s %+.2f %%" % (c.process, 100 * (f["gi0_ua"] / f["i0_ua"] - 1))
                             for c, f in path_rows) + ".")
    summary = ("Least saturation margin over the 40 corners: %.2f mV at %s (%s), against the"
               " row %s's at least %g mV: %s; %d of the 40 corners under %g mV; %.2f mV at tt."
               % (m_lo, m_lo_c, m_dev, OP_ROW, limit, "met" if met else "NOT met", len(under),
                  limit, tt_op["margin_mv"]))
    lines = [
        "# Untrimmed spread before trim, and the saturation margin at the trimmed code",
        "",
        "Generated by `make spread` (benches/spread.py running benches/spread.sp, and the op",
        "bench benches/op.py with benches/op.sp); do not edit.",
        run_note,
        "",
        "Corners: the specification's 20 PVT corners (tt, ss, ff, sf, fs; 1.62 and 1.98 V;",
        "-40 and 85 C), each with resistors and capacitors both low (rclow) and both high",
        "(rchigh): 40 corners; tt is 1.8 V, 27 C, typical passives, for the ratios. Netlists:",
        "the blocks' schematics for both benches (opabias_core as its schematic, with the",
        "reference and the DAC; opabias_cmp, opabias_buf, opabias_sinks), not the drawn core's",
        "extraction. In signoff (`signoff run signoff/opabias.toml`) the rows spread_code and",
        "op_margin judge the same two benches on the extracted core at the five signoff corners.",
        "",
        "Not run here: mismatch (every figure is the nominal device at its corner); the drawn",
        "core's extraction; the SAR itself and the comparator's decisions (the code is the",
        "SAR's rule on the whole top's operating points with an ideal 1.0 V comparator);",
        "transients (operating points only: no supply ramp, no kickback); column drains other",
        "than 1.0 V.",
        "",
        "## Untrimmed spread (spread bench)",
        "",
        "The whole analog top without mismatch at each corner, operating points only: I0 is",
        "the DAC's output at code 51 with HALF off (ITRIM = I0), G x I0 the current into REXT",
        "(100 kOhm, ideal) at that code, and the code the SAR's rule ends at on the whole",
        "top's operating points with an ideal 1.0 V comparator (code_lin: 127 x 10 uA /",
        "(G x I0) - 76.5, the same from G x I0 alone).",
        "",
        "| figure | tt | min over the 40 (corner) | max over the 40 (corner) | min/tt | max/tt |",
        "|---|---|---|---|---|---|",
        "| I0 (uA) | %.3f | %.3f (%s) | %.3f (%s) | %.3f | %.3f |"
        % (tt["i0_ua"], i0_lo, i0_lo_c, i0_hi, i0_hi_c, i0_lo / tt["i0_ua"], i0_hi / tt["i0_ua"]),
        "| G x I0 (uA) | %.3f | %.3f (%s) | %.3f (%s) | %.3f | %.3f |"
        % (tt["gi0_ua"], g_lo, g_lo_c, g_hi, g_hi_c, g_lo / tt["gi0_ua"], g_hi / tt["gi0_ua"]),
        "| implied code | %d | %d (%s) | %d (%s) | | |" % (tt["code"], c_lo, c_lo_c, c_hi, c_hi_c),
        "",
        "Implied code within %d .. %d (at least 8 codes from either end) at every corner: %s."
        % (CODE_MIN, CODE_MAX, "yes" if inside else "NO"),
        "",
        "The path from ITRIM into REXT at 1.62 V, 85 C, resistors low: the record's run of",
        "2026-12-25 17:04 UTC had G x I0 4.5 % under I0 at tt there (13.585 against 14.221 uA;",
        "design notes, Spread bench). This run's G x I0 / I0 - 1 at code 51:",
        "",
        path_line,
        "",
        "| corner | process | VDD (V) | temp (C) | R and C | I0 (uA) | G x I0 (uA) | G x I0 / I0 - 1 (%) | code | code_lin |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c, f, _ in results:
        lines.append("| %s | %s | %.2f | %g | %s | %.3f | %.3f | %+.2f | %d | %.2f |"
                     % (c.name, c.process, c.vdd, c.temp, c.passive, f["i0_ua"], f["gi0_ua"],
                        100 * (f["gi0_ua"] / f["i0_ua"] - 1), f["code"], f["code_lin"]))
    lines += [
        "",
        "## Saturation margin at the trimmed code (op bench)",
        "",
        "benches/op.py (its header says what it judges and which devices its rules exclude),",
        "run outside signoff as signoff runs it: $SIGNOFF_HEADER the corner's header,",
        "$SIGNOFF_NETLIST the cells of signoff/opabias.toml's [library] as schematics,",
        "$SIGNOFF_DIR a folder of the run's own. The whole analog top, no mismatch, the columns",
        "at 1.0 V, the comparator idle, at the code the SAR's rule ends at at that corner, then",
        "HALF on. Least margin: the least |vds| - vdsat over the devices judged; device: the",
        "one that has it (the bench's '* worst:' line; instance path under the analog top);",
        "I into REXT: the current into REXT at the trimmed code with HALF on.",
        "",
        summary,
        "",
        "| corner | code | I into REXT (uA) | least margin (mV) | device | devices judged |",
        "|---|---|---|---|---|---|",
    ]
    for c, _, o in results:
        lines.append("| %s | %d | %.3f | %.2f | %s | %d |"
                     % (c.name, o["code"], o["irext_ua"], o["margin_mv"], o["device"],
                        o["devices_n"]))
    text = "\n".join(lines) + "\n"
    for needed in (path_line, summary):
        if needed not in text:
            raise RuntimeError("the record lost its line: %s" % needed)
    with open(path, "w") as f:
        f.write(text)
    return inside, path_line, summary


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--workers", type=int, default=8)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "spread"),
                    help="the run folders (build/spread by default)")
    ap.add_argument("--record", default=os.path.join(ROOT, "docs", "spread-record.md"),
                    help="the record to write (docs/spread-record.md by default)")
    args = ap.parse_args()
    if args.workers < 1:
        ap.error("--workers must be at least 1")
    try:
        cells, pattern, limit = project()
        rev, dirty = commit()
    except (RuntimeError, OSError, tomllib.TOMLDecodeError) as error:
        print("spread: %s" % error, file=sys.stderr)
        return 1
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    with open(os.path.join(ROOT, "sizing", "corner.sp")) as f:
        template = f.read()
    out = os.path.abspath(args.out)
    todo = corners()
    for c in todo:
        shutil.rmtree(os.path.join(out, c.name), ignore_errors=True)
        os.makedirs(os.path.join(out, c.name, "op"))
    with open(os.path.join(out, ".spiceinit"), "w") as f:
        f.write("\n".join(SPICEINIT) + "\n")
    netlist = os.path.join(out, "cells.spice")
    with open(netlist, "w") as f:
        f.write(cell_netlist(cells, pattern))
    title, body = deck_body()
    start = datetime.datetime.now(datetime.timezone.utc)
    began = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = [(pool.submit(run, c, out, kit, template, title, body),
                 pool.submit(run_op, c, out, kit, template, netlist)) for c in todo]
        try:
            # the first failure stops the run: the jobs not started are cancelled
            for job in concurrent.futures.as_completed([j for pair in jobs for j in pair]):
                job.result()
        except RuntimeError as error:
            for pair in jobs:
                for job in pair:
                    job.cancel()
            print("spread: %s; no record written" % error, file=sys.stderr)
            return 1
        results = [(c, s.result(), o.result()) for c, (s, o) in zip(todo, jobs)]
    minutes = (time.monotonic() - began) / 60
    ngspice = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = re.search(r"ngspice-\S+", ngspice)
    note = ("Run of commit %s%s, started %s UTC: %d spread and %d op bench jobs (%s), one"
            " ngspice process a job at a time on one thread, at most %d jobs at once; %.1f"
            " minutes." % (rev, " with uncommitted changes in the working tree" if dirty else "",
                          start.strftime("%Y-%m-%d %H:%M"), len(todo), len(todo),
                          version.group(0) if version else "ngspice", args.workers, minutes))
    try:
        inside, path_line, summary = record(results, args.record, note, limit)
    except RuntimeError as error:
        print("spread: %s; no record written" % error, file=sys.stderr)
        return 1
    for c, f, o in results:
        print("%-24s i0_ua = %8.4f  gi0_ua = %8.4f  code = %3d  code_lin = %7.2f  op: code = %3d"
              "  irext_ua = %7.3f  margin_mv = %8.2f  %s"
              % (c.name, f["i0_ua"], f["gi0_ua"], f["code"], f["code_lin"], o["code"],
                 o["irext_ua"], o["margin_mv"], o["device"]))
    print("spread: %s" % path_line)
    print("spread: %s" % summary)
    print("spread: wrote %s in %.1f minutes; implied code within %d .. %d at every corner: %s"
          % (args.record, minutes, CODE_MIN, CODE_MAX, "yes" if inside else "NO"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
