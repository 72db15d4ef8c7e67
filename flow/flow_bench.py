#!/usr/bin/env python3
"""flow_bench: the SAR through the OpenROAD flow, and its gate-level and reset tests.

Runs flow/flow.sh into a fresh folder ($SIGNOFF_DIR/flow under signoff, else
build/flow/bench), reads the flow's reports, runs three Icarus benches and prints one
`name = number` line a figure:

  drc_violations      detailed route's DRC count (its metrics, checked against its report)
  unrouted_nets       signal nets with no routed wire (flow/final_figures.tcl)
  setup_slack_ns      worst setup slack at slow, routed, OpenRCX parasitics
  hold_slack_ns       worst hold slack at fast, routed, OpenRCX parasitics
  logic_idd_ua        supply current at typ once DONE holds the code (clk at 5 MHz)
  gl_failures         tests/rtl/tb_opabias_sar.sv on the routed netlist
  reset_unknown_rtl   tests/rtl/tb_opabias_sar_reset.sv on the RTL: output bits X or Z
  reset_unknown_gl    the same on the routed netlist
  reset_wrong_rtl, reset_wrong_gl   output bits known but off their reset value
  flow_wall_s         the flow's wall time, for the CI budget (no row)

The netlist runs use the kit's cell models, functional views (FUNCTIONAL), with a
0.1 ns clock-to-output on the flops (UNIT_DELAY=#0.1) so that no edge races its own
clock. Exits 1 when the flow fails, a report is missing, or a line can't be parsed.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RTL = ROOT / "rtl/opabias_sar.sv"
TB = ROOT / "tests/rtl/tb_opabias_sar.sv"
TB_RESET = ROOT / "tests/rtl/tb_opabias_sar_reset.sv"
SIM_TIMEOUT = 300  # s, each Icarus run (the netlist bench takes about 5 s)


def fail(why):
    print(f"flow_bench: {why}")
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text()


def figure_lines(text, names, source):
    """The `name = number` lines of a report, every one of names present."""
    found = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(hits) != 1:
            fail(f"{source}: {len(hits)} lines '{name} = ...'")
        try:
            found[name] = float(hits[0])
        except ValueError:
            fail(f"{source}: '{name} = {hits[0]}' is no number")
    return found


def icarus(name, out, sources, top, defines, figures):
    """Build and run one bench; its figures and its closing line must be there."""
    vvp = out / f"{name}.vvp"
    log = out / f"{name}.log"
    cmd = ["iverilog", "-g2012", "-I", str(ROOT / "tests/rtl"), *defines, "-o", str(vvp),
           "-s", top, *map(str, sources)]
    build = subprocess.run(cmd, capture_output=True, text=True)
    (out / f"{name}_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        fail(f"{name}: iverilog exited {build.returncode}\n{build.stderr[-2000:]}")
    try:
        run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                             timeout=SIM_TIMEOUT)
    except subprocess.TimeoutExpired:
        fail(f"{name}: vvp ran out of its {SIM_TIMEOUT} s")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"{name}: vvp exited {run.returncode}")
    if not re.search(r"^\d+ passed, \d+ failed$", run.stdout, re.M):
        fail(f"{name}: no closing line in {log}")
    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"# {name}: {line}")
    return figure_lines(run.stdout, figures, str(log))


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build/flow/bench"
    if work.exists():
        shutil.rmtree(work)  # every figure comes from this run
    work.mkdir(parents=True)

    if subprocess.run(["sh", str(ROOT / "flow/flow.sh"), str(work)]).returncode != 0:
        fail("the flow failed")
    where = "sky130hd/opabias_sar/base"
    logs, reports, results = (work / d / where for d in ("logs", "reports", "results"))

    # Detailed route: its metric, and as many violations in its report.
    try:
        drc = json.loads(read(logs / "5_2_route.json"))["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError) as err:
        fail(f"5_2_route.json: no DRC count ({err})")
    listed = len(re.findall(r"^\s*violation type", read(reports / "5_route_drc.rpt"), re.M))
    if listed != drc:
        fail(f"detailed route: metrics say {drc} violations, its report lists {listed}")

    flow = figure_lines(read(reports / "6_figures.rpt"),
                        ["setup_slack_ns", "hold_slack_ns", "unrouted_nets", "logic_idd_ua"],
                        "6_figures.rpt")
    wall = figure_lines(read(work / "flow_time.txt"), ["flow_wall_s"], "flow_time.txt")

    netlist = results / "6_final.v"
    read(netlist)
    cells = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]
    for path in cells:
        read(path)
    gl = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]
    sim = work / "sim"
    sim.mkdir()
    gate = icarus("gl_bench", sim, [*cells, netlist, TB], "tb_opabias_sar", gl, ["failures"])
    reset_rtl = icarus("reset_rtl", sim, [RTL, TB_RESET], "tb_opabias_sar_reset", [],
                       ["reset_unknown", "reset_wrong"])
    reset_gl = icarus("reset_gl", sim, [*cells, netlist, TB_RESET], "tb_opabias_sar_reset",
                      gl, ["reset_unknown", "reset_wrong"])

    print(f"drc_violations = {drc}")
    print(f"unrouted_nets = {flow['unrouted_nets']:.0f}")
    print(f"setup_slack_ns = {flow['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {flow['hold_slack_ns']:.4f}")
    print(f"logic_idd_ua = {flow['logic_idd_ua']:.4f}")
    print(f"gl_failures = {gate['failures']:.0f}")
    print(f"reset_unknown_rtl = {reset_rtl['reset_unknown']:.0f}")
    print(f"reset_unknown_gl = {reset_gl['reset_unknown']:.0f}")
    print(f"reset_wrong_rtl = {reset_rtl['reset_wrong']:.0f}")
    print(f"reset_wrong_gl = {reset_gl['reset_wrong']:.0f}")
    print(f"flow_wall_s = {wall['flow_wall_s']:.0f}")


if __name__ == "__main__":
    main()
