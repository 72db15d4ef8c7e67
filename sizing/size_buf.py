#!/usr/bin/env python3
"""Size the column-bias buffer (opabias_buf) by variation-aware corner pruning.

The search (the corner-pruning paper, RobustAnalog, sections 3.2 and 3.4, with
differential evolution in place of its reinforcement-learning agent):
  1. train on typical: differential evolution (fixed seed) until a sizing passes every
     training corner;
  2. check that sizing at the full corner set (the specification's 20 PVT corners, each
     with resistors and capacitors both low and both high: 40);
  3. if a corner fails, cluster the 40 corners' metric vectors with k-means, take the
     worst corner of each cluster plus typical as the new training set, and go on from
     the last population; repeat until every corner passes.
The same differential evolution (same seed, population, generations and simulation
limit) then runs on all 40 corners at once, and both counts of simulations to the first
sizing that passes every corner are printed: the pruning's saving, measured.

One simulation is one sizing at one corner (an operating point, two ac sweeps and two
transients, measure.sp). An ngspice process holds one corner: it loads that corner's
models once and takes each new sizing by alterparam and reset. At most --workers
processes live at once, one thread each.

Writes everything under --run (build/sizing), and the record (docs/sizing-record.md).
"""

import argparse
import collections
import concurrent.futures
import datetime
import hashlib
import os
import shlex
import sys
import threading
import time
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

sys.path.insert(0, str(Path(__file__).resolve().parent))
from reward import Metric, passes, raw_reward, reward, select, term  # noqa: E402
from spice import Corner, CornerProcess, Knob, header, fill, parametrise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent

# ---- what the script may change: which device, which field, bounds, grid ----
# Every other size of blocks/opabias_buf.sp stays as drawn. The bounds hold the block's
# own sizes. The bias copies on VBP (XPBA/XPBB, 32 units; XPCA/XPCB, 16) are not knobs:
# their 48 units are the reference's VBP load, which the startup bench copies, and the
# sinks bench reads I0 as 127/32 of XPBB's current.
KNOBS = (
    #    name   devices           field   low   high  step  why
    Knob("nt",  ("XNT",),         "m",    2,    24,   1,    "tail: copies of the bias diode XNB (first-stage current, gm1, UGF)"),
    Knob("n6",  ("XN6",),         "m",    8,    80,   1,    "second-stage sink: copies of XNB (gm2, the output pole, most of the current)"),
    Knob("wp6", ("XP6",),         "w",    0.5,  12,   0.01, "second-stage PMOS finger (m=6, l=0.5): its Vsg against the load's (offset), gm2"),
    Knob("wnc", ("XNC1", "XNC2"), "w",    0.5,  10,   0.01, "cascode finger (m=4, l=0.5): the Ahuja path's conductance into X2"),
    Knob("cc",  ("XCC",),         "side", 10,   60,   0.1,  "Cc, square MIM side (about 2 fF/um^2): UGF = gm1/Cc"),
    Knob("lrd", ("XRDMP",),       "l",    2,    40,   0.1,  "damper resistor length (res_high_po w=0.69, about 0.5 kOhm/um)"),
    Knob("cd",  ("XCDMP",),       "side", 5,    30,   0.1,  "damper capacitor, square MIM side"),
)

# ---- what a sizing must meet at every corner ----
I0_TYPICAL_UA = 10.5  # the architecture's I0 at tt (budgets)
METRICS = (
    Metric("pm_deg", "min", 60, "deg", "the architecture's 60 deg at all 20 PVT corners (row phase_margin: 55)"),
    Metric("gm_db", "min", 15, "dB", "|T| at most 0.18 where its phase is -180 deg: closed-loop peaking there under 1.7 dB, and room for the undrawn layout's parasitics on D2 and X2 (the hand design's complex pair had 11 dB and peaked)"),
    Metric("t_settle_ns", "max", 50, "ns", "VBN's far end within 2 mV after the column step: the stretch row (row kickback_settling: 100 ns)"),
    Metric("vcn_settle_ns", "max", 50, "ns", "VCN's far end within 2 mV: the same stretch, the line the columns' cascodes hang on"),
    Metric("ibuf_ua", "max", 150, "uA", "the buffer's supply budget at typical; its current follows I0 (0.7x to 1.35x over the corners), so it is scaled to I0 = 10.5 uA at each corner"),
    Metric("offset_mv", "max", 0.5, "mV", "abs(VBN - VBNM): under the pair's random offset (about 1.3 mV sigma), so the systematic part never leads; 0.7 % of a sink's current at its gm/I of about 14 /V"),
    Metric("ramp_offset_uv", "max", 10, "uV", "the offset's change under a 20 mV/us supply ramp (the sinks bench's ramp_offset_uv): the hand design's 5 to 10 uV kept row strobe_residue at ff_cold (0.063 LSB, 100 us ramp); a first sizing at 15 to 30 uV read 0.175 LSB there"),
    Metric("margin_mv", "min", 50, "mV", "least abs(vds) - vdsat over the buffer's saturated devices: the architecture's headroom budget (D2)"),
)

# the figures measure.sp prints, in order
FIGURES = ("i0_ua", "ibuf_ua", "offset_mv", "margin_mv", "margin_list", "ugf_mhz", "pm_deg", "gm_db",
           "gm_bound", "t_settle_ns", "vcn_settle_ns", "kick_vbn_mv", "ramp_offset_uv")
MARGIN_DEVICES = ("XPBB", "XNT", "XN1", "XN2", "XNC1", "XNC2", "XPCB", "XP2", "XP6", "XN6")


def metrics_of(figures):
    """The metric vector of one simulation's figures (see METRICS)."""
    return {
        "pm_deg": figures["pm_deg"],
        "gm_db": figures["gm_db"],
        "t_settle_ns": figures["t_settle_ns"],
        "vcn_settle_ns": figures["vcn_settle_ns"],
        "ibuf_ua": figures["ibuf_ua"] * I0_TYPICAL_UA / figures["i0_ua"],
        "offset_mv": abs(figures["offset_mv"]),
        "ramp_offset_uv": figures["ramp_offset_uv"],
        "margin_mv": figures["margin_mv"],
    }


# ---- corners ----
TYPICAL = Corner("tt_1.80_27_typical", "tt", 1.8, 27, "typical")


def full_corners():
    """The specification's 20 PVT corners, each with res and cap both low and both high."""
    return [Corner(f"{p}_{v:.2f}_{t}_{rc}", p, v, t, rc)
            for p in ("tt", "ss", "ff", "sf", "fs") for v in (1.62, 1.98) for t in (-40, 85) for rc in ("low", "high")]


# ---- simulations ----

class LimitReached(Exception):
    pass


class Found(Exception):
    def __init__(self, sizing):
        super().__init__("a sizing passes every training corner")
        self.sizing = sizing


def snap(x):
    """A point of the search space as a sizing: (value, ...) on each knob's grid."""
    return tuple(knob.snap(float(value)) for knob, value in zip(KNOBS, x))


class Simulator:
    """At most `workers` ngspice processes, one thread and one run folder each. A process
    holds one corner: it loads that corner's models once (bench.sp with the corner's
    header, 0.4 s with the kit's continuous model files) and takes each new sizing by
    alterparam and reset (about 2 s a simulation). A worker stays on its corner while the
    batch has jobs there, and moves (a new process on the new corner) only when none are
    left, so a batch of one corner runs on every worker, and a batch of many corners loads
    each corner about once."""

    def __init__(self, run, workers):
        self.run = Path(run)
        self.workers = workers
        self.bench = (HERE / "bench.sp").read_text()
        self.measure = (HERE / "measure.sp").read_text()
        self.template = (HERE / "corner.sp").read_text()
        self.kit = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")
        self.buffer, self.block_sizes = parametrise((ROOT / "blocks/opabias_buf.sp").read_text(), KNOBS)
        self.slots = [None] * workers  # each worker's process (its corner is proc.corner)
        self.loads = 0

    def start(self, slot, corner):
        """A new process for `corner` in worker `slot`'s folder (the old one ends)."""
        if self.slots[slot] is not None:
            self.slots[slot].close()
            self.slots[slot] = None
        folder = self.run / f"worker{slot}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "corner.sp").write_text(header(self.template, corner, self.kit))
        (folder / "opabias_buf.sp").write_text(self.buffer)
        bench = fill(self.bench, {"RUN": str(folder.resolve()), "ROOT": str(ROOT)})
        self.slots[slot] = CornerProcess(corner, folder, bench, self.measure, FIGURES)
        self.loads += 1
        return self.slots[slot]

    def simulate(self, jobs):
        """jobs: [(corner, sizing)]. Returns {(corner name, sizing): (metrics or None,
        failure, figures)}. The result of a job does not depend on which worker ran it."""
        queues = {}
        for corner, sizing in jobs:
            queues.setdefault(corner, collections.deque()).append(sizing)
        lock = threading.Lock()
        failed = threading.Event()
        found = {}

        def take(slot):
            """The next job for this worker: its own corner first, else the corner with
            the most jobs left (then by name)."""
            with lock:
                own = self.slots[slot].corner if self.slots[slot] is not None else None
                if not queues.get(own):
                    left = [c for c in queues if queues[c]]
                    if not left:
                        return None
                    own = min(left, key=lambda c: (-len(queues[c]), c.name))
                return own, queues[own].popleft()

        def work(slot):
            while not failed.is_set() and (job := take(slot)) is not None:
                corner, sizing = job
                try:
                    proc = self.slots[slot]
                    if proc is None or proc.corner != corner:
                        proc = self.start(slot, corner)
                    result = proc.simulate({knob.param: value for knob, value in zip(KNOBS, sizing)})
                except Exception:
                    failed.set()  # the other workers stop after their current job
                    self.slots[slot] = None
                    raise
                found[(corner.name, sizing)] = (None if result.failed else metrics_of(result.figures),
                                                result.failed, result.figures)

        with concurrent.futures.ThreadPoolExecutor(max_workers=self.workers) as pool:
            for done in [pool.submit(work, slot) for slot in range(self.workers)]:
                done.result()
        return found

    def close(self):
        for proc in self.slots:
            if proc is not None:
                proc.close()


class Search:
    """One method's bookkeeping: its own cache and its own count of simulations."""

    def __init__(self, name, simulator, limit):
        self.name = name
        self.simulator = simulator
        self.limit = limit
        self.count = 0
        self.cache = {}   # (corner name, sizing): (metrics or None, failure, figures)
        self.log = []

    def results(self, sizings, corners):
        todo = sorted({(c, s) for s in sizings for c in corners if (c.name, s) not in self.cache},
                      key=lambda job: (job[0].name, job[1]))
        if self.count + len(todo) > self.limit:
            raise LimitReached(f"{self.name}: {len(todo)} more simulations would pass the limit of {self.limit}")
        self.cache.update(self.simulator.simulate(todo))
        self.count += len(todo)
        return {(c.name, s): self.cache[(c.name, s)][0] for s in sizings for c in corners}

    def de(self, corners, init, args, note, round_):
        """Differential evolution on `corners` until a sizing passes them all (Found), the
        generations run out (returns the last population) or the limit (LimitReached)."""
        last = {"population": None}
        bounds = [(knob.low, knob.high) for knob in KNOBS]

        def batch(_func, points):
            sizings = [snap(x) for x in points]
            results = self.results(sizings, corners)
            energies = []
            for sizing in sizings:
                rewards = [reward(METRICS, results[(c.name, sizing)]) for c in corners]
                energies.append(-float(np.mean(rewards)))
            self.log.append(f"{note}: {len(sizings)} sizings, best mean reward {-min(energies):+.4f}, "
                            f"{self.count} simulations so far")
            print(f"[{self.name}] {self.log[-1]}", flush=True)
            for sizing, energy in zip(sizings, energies):
                if all(passes(METRICS, results[(c.name, sizing)]) for c in corners):
                    raise Found(sizing)
            return energies

        def keep(intermediate_result):
            last["population"] = np.array(intermediate_result.population)
            return False

        try:
            result = differential_evolution(
                _unused, bounds, rng=args.seed + round_ - 1, popsize=args.popsize, maxiter=args.generations,
                tol=0, atol=0, init=init, polish=False, updating="deferred", workers=batch,
                callback=keep, integrality=[knob.integer for knob in KNOBS])
        except Found as found:
            population = last["population"]
            if population is None:
                population = np.array(init) if not isinstance(init, str) else None
            return found.sizing, population
        return None, np.array(result.population)


def _unused(x):
    raise AssertionError("the population is evaluated by the batch map")


def with_member(population, sizing):
    """The population with its last member replaced by the sizing found (a warm start)."""
    if population is None:
        return "latinhypercube"
    population = np.array(population, dtype=float)
    population[-1] = np.array(sizing, dtype=float)
    return population


# ---- the two methods ----

def pruned(simulator, args, corners):
    search = Search("pruned", simulator, args.limit)
    training = [TYPICAL]
    init = "latinhypercube"
    rounds = []
    try:
        for round_ in range(1, args.rounds + 1):
            names = ", ".join(c.name for c in training)
            sizing, population = search.de(training, init, args, f"round {round_} on {len(training)} corners", round_)
            if sizing is None:
                rounds.append((round_, names, "no sizing passed the training corners", search.count))
                init = population
                continue
            results = search.results([sizing], corners)
            per_corner = {c.name: results[(c.name, sizing)] for c in corners}
            failing = sorted(name for name, values in per_corner.items() if not passes(METRICS, values))
            detail = "; ".join(f"{name} ({worst_metric(per_corner[name])})" for name in failing)
            rounds.append((round_, names, f"{fmt_sizing(sizing)}: {len(failing)} of {len(corners)} corners fail"
                           + (f": {detail}" if failing else ""), search.count))
            print(f"[pruned] round {round_}: {rounds[-1][2]} ({search.count} simulations)", flush=True)
            if not failing:
                return search, sizing, rounds
            chosen, _ = select(METRICS, per_corner, args.k, TYPICAL.name, args.seed)
            by_name = {c.name: c for c in corners + [TYPICAL]}
            training = [by_name[name] for name in chosen]
            init = with_member(population, sizing)
    except LimitReached as stop:
        rounds.append(("-", "-", str(stop), search.count))
    return search, None, rounds


def full(simulator, args, corners):
    search = Search("full", simulator, args.limit)
    init = "latinhypercube"
    rounds = []
    try:
        for round_ in range(1, args.rounds + 1):
            sizing, population = search.de(corners, init, args, f"round {round_} on all {len(corners)} corners", round_)
            rounds.append((round_, "all", "passes every corner" if sizing else "none passes", search.count))
            if sizing is not None:
                return search, sizing, rounds
            init = population
    except LimitReached as stop:
        rounds.append(("-", "-", str(stop), search.count))
    return search, None, rounds


def worst_metric(values):
    """The metric furthest from its target, with its value, or why the simulation failed."""
    if values is None:
        return "not simulated: failed to converge"
    metric = min(METRICS, key=lambda m: term(m, values[m.name]))
    return f"{metric.name} {values[metric.name]:.3g}"


def fmt_sizing(sizing):
    return " ".join(f"{knob.name}={value:g}" for knob, value in zip(KNOBS, sizing))


# ---- the record ----

def write_record(path, args, command, started, wall, simulator, outcome, digests):
    (psearch, psizing, prounds), (fsearch, fsizing, frounds) = outcome["pruned"], outcome["full"]
    corners = outcome["corners"]
    lines = [
        "# Buffer sizing record",
        "",
        f"Generated by `sizing/size_buf.py` (`make size`); do not edit. Run of {started:%Y-%m-%d %H:%M} UTC: "
        f"`{command}` (run folder `{args.run}`): {wall / 60:.1f} min wall with {args.workers} ngspice processes at once, one thread "
        f"each ({simulator.loads} model loads). `make size` runs 8 at once by default (WORKERS=8); the "
        f"wall time above is this run's own.",
        "",
        "The method, the metrics and the knobs are described in the script and in the",
        "architecture's buffer section; every figure below comes from this run (schematic,",
        "the script's own bench: sizing/bench.sp and sizing/measure.sp).",
        "",
        "## Simulations to the first sizing that passes every corner",
        "",
        "| method | simulations | result |",
        "|---|---|---|",
        f"| corner pruning (typical, then the worst of {args.k} k-means clusters plus typical) | "
        f"{count_text(psearch, psizing)} | {fmt_sizing(psizing) if psizing else '-'} |",
        f"| all 40 corners at once | {count_text(fsearch, fsizing)} | {fmt_sizing(fsizing) if fsizing else '-'} |",
        "",
    ]
    if psizing and fsizing:
        lines += [f"Ratio: {fsearch.count / psearch.count:.2f} (all corners over pruned).", ""]
    elif psizing:
        lines += [f"Ratio: at least {fsearch.count / psearch.count:.2f} (all corners not reached).", ""]
    lines += [
        f"Both: differential evolution (best1bin), seed {args.seed}, population {args.popsize} x "
        f"{len(KNOBS)} knobs, {args.generations} generations a round, at most {args.rounds} rounds, "
        f"limit {args.limit} simulations each. One simulation is one sizing at one corner.",
        "",
        "### Rounds, corner pruning",
        "",
        "| round | training corners | outcome | simulations so far |",
        "|---|---|---|---|",
    ]
    lines += [f"| {r} | {names} | {what} | {count} |" for r, names, what, count in prounds]
    lines += ["", "### Rounds, all corners", "", "| round | training corners | outcome | simulations so far |",
              "|---|---|---|---|"]
    lines += [f"| {r} | {names} | {what} | {count} |" for r, names, what, count in frounds]
    lines += ["", "## Knobs", "", "| knob | devices | field | bounds | block at the run | chosen | why |",
              "|---|---|---|---|---|---|---|"]
    for i, knob in enumerate(KNOBS):
        chosen = f"{psizing[i]:g}" if psizing else "-"
        lines.append(f"| {knob.name} | {' '.join(knob.devices)} | {knob.field} | {knob.low:g} to {knob.high:g} "
                     f"(grid {knob.step:g}) | {simulator.block_sizes[knob.name]:g} | {chosen} | {knob.why} |")
    lines += ["", "## Targets", "", "| metric | target | why |", "|---|---|---|"]
    lines += [f"| {m.name} | {'at least' if m.sense == 'min' else 'at most'} {m.target:g} {m.unit} | {m.why} |"
              for m in METRICS]
    lines += ["", "A corner passes when r >= -0.02 (its reward is then 0.2); r is the sum of the",
              "metrics' negative terms min(s (m - m*)/(m + m*), 0).", ""]
    if psizing:
        names = [m.name for m in METRICS]
        lines += ["## The chosen sizing at every corner", "",
                  "ibuf_ua is scaled to I0 = 10.5 uA; ibuf raw and I0 are the corner's own. gm_db marked",
                  "(bound) is -|T| at 10 GHz, where the phase never reached -180 deg.", "",
                  "| corner | " + " | ".join(names) + " | least margin | ugf_mhz | ibuf raw | I0 uA | r | passes |",
                  "|---" * (len(names) + 7) + "|"]
        for corner in [TYPICAL] + corners:
            metrics, failed, figures = psearch.cache[(corner.name, psizing)]
            if metrics is None:
                lines.append(f"| {corner.name} | failed: {failed} |" + " |" * (len(names) + 5))
                continue
            cells = []
            for m in METRICS:
                text = f"{metrics[m.name]:.3f}" if m.name == "offset_mv" else f"{metrics[m.name]:.1f}"
                if m.name == "gm_db" and figures["gm_bound"]:
                    text += " (bound)"
                cells.append(text)
            least = MARGIN_DEVICES[int(np.argmin(figures["margin_list"]))]
            lines.append(f"| {corner.name} | " + " | ".join(cells) + f" | {least} | {figures['ugf_mhz']:.2f} | "
                         f"{figures['ibuf_ua']:.1f} | {figures['i0_ua']:.2f} | {raw_reward(METRICS, metrics):+.4f} | "
                         f"{'yes' if passes(METRICS, metrics) else 'no'} |")
        lines.append("")
        lines += ["## The chosen sizing over the corners", "", "| metric | target | worst | at |", "|---|---|---|---|"]
        rows = {c.name: psearch.cache[(c.name, psizing)][0] for c in corners}
        for m in METRICS:
            worst = min(rows, key=lambda name: (term(m, rows[name][m.name]), name))
            values = [rows[name][m.name] for name in rows]
            lines.append(f"| {m.name} | {'at least' if m.sense == 'min' else 'at most'} {m.target:g} {m.unit} | "
                         f"{rows[worst][m.name]:.3g} (range {min(values):.3g} to {max(values):.3g}) | {worst} |")
        lines.append("")
    lines += ["## Inputs", "", "The run read these files (sha256, first 12 hex digits); a record whose inputs no",
              "longer match is out of date.", ""]
    lines += [f"- `{name}` {digest}" for name, digest in digests]
    lines.append("")
    Path(path).write_text("\n".join(lines))


def input_digests():
    """sha256 (12 hex digits) of what the run read. The buffer counts as its circuit with
    the knobs' sizes as parameters and its comments left out, so that writing the chosen
    sizes and their reasons into the block keeps the record valid."""
    buffer, _ = parametrise((ROOT / "blocks/opabias_buf.sp").read_text(), KNOBS)
    circuit = "\n".join(line for line in buffer.split("\n")
                        if line.strip() and not line.startswith(("*", ".param")))
    digests = [("blocks/opabias_buf.sp (circuit, sizes of the knobs and comments left out)", circuit.encode())]
    for name in ["blocks/opabias_ref.sp", "blocks/opabias_sinks.sp", "sizing/bench.sp", "sizing/measure.sp",
                 "sizing/corner.sp", "sizing/size_buf.py", "sizing/reward.py", "sizing/spice.py"]:
        digests.append((name, (ROOT / name).read_bytes()))
    return [(name, hashlib.sha256(data).hexdigest()[:12]) for name, data in digests]


def count_text(search, sizing):
    return f"{search.count}" if sizing else f"not reached in {search.limit} ({search.count} run)"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--workers", type=int, default=8, help="ngspice processes at once (at most 8)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--popsize", type=int, default=2, help="population = popsize x knobs")
    parser.add_argument("--generations", type=int, default=8, help="generations a round")
    parser.add_argument("--rounds", type=int, default=20, help="rounds at most")
    parser.add_argument("--limit", type=int, default=2500, help="simulations at most, each method")
    parser.add_argument("--k", type=int, default=3, help="k-means clusters")
    parser.add_argument("--methods", default="pruned,full",
                        help="which searches run (design runs may leave one out; the record says so)")
    parser.add_argument("--run", default="build/sizing", help="run folder")
    parser.add_argument("--record", default="docs/sizing-record.md")
    args = parser.parse_args()
    if not 1 <= args.workers <= 8:
        parser.error("--workers: 1 to 8")
    command = "python3 sizing/size_buf.py " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    started = datetime.datetime.now(datetime.timezone.utc)
    t0 = time.monotonic()
    digests = input_digests()
    simulator = Simulator(args.run, args.workers)
    corners = full_corners()
    try:
        methods = args.methods.split(",")
        skipped = (Search("-", simulator, 0), None, [("-", "-", "not run (--methods)", 0)])
        outcome = {"corners": corners,
                   "pruned": pruned(simulator, args, corners) if "pruned" in methods else skipped,
                   "full": full(simulator, args, corners) if "full" in methods else skipped}
    finally:
        simulator.close()
    wall = time.monotonic() - t0
    (psearch, psizing, _), (fsearch, fsizing, _) = outcome["pruned"], outcome["full"]
    print(f"corner pruning: {count_text(psearch, psizing)} simulations to the first sizing that passes every corner")
    print(f"all 40 corners: {count_text(fsearch, fsizing)} simulations to the first sizing that passes every corner")
    if psizing:
        print(f"chosen: {fmt_sizing(psizing)}")
    if digests != input_digests():
        print("error: an input file changed during the run; no record written", file=sys.stderr)
        return 1
    write_record(args.record, args, command, started, wall, simulator, outcome, digests)
    print(f"record: {args.record} ({wall / 60:.1f} min)")
    return 0 if psizing else 1


if __name__ == "__main__":
    sys.exit(main())
