"""The part that the command benches (trim.py, op.py) share: their deck, made ready to run.

signoff runs a command bench with $SIGNOFF_HEADER (the corner's models, temperature,
supply and mismatch seed), $SIGNOFF_NETLIST (the listed cells: schematic, or the drawn
core's extraction) and $SIGNOFF_DIR (the run's folder). write_deck() writes the levels
above the cells that the netlist does not define (opabias_core while it is not a cell,
opabias_analog, the benches' codebits) into NAME_blocks.spice, and benches/NAME.sp, with
the header and netlist filled in, into the run's folder. Imports only the standard
library.
"""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = (("opabias_core", "blocks/opabias_core.sp"),
          ("opabias_analog", "blocks/opabias_analog.sp"),
          ("codebits", "benches/codebits.sp"))


def block_text(path):
    """A project file's text without its .include lines (the cells come from signoff)."""
    with open(os.path.join(ROOT, path)) as f:
        return "".join(l for l in f if not l.lower().startswith(".include"))


def write_deck(name, fail):
    """Returns (run folder, deck path); calls fail(message) when something is missing."""
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            fail("%s is not set (run by signoff)" % key)
    run_dir = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as f:
        defined = {n.lower() for n in re.findall(r"^\s*\.subckt\s+(\S+)", f.read(), re.M | re.I)}
    if "opabias_core" not in defined and not {"opabias_ref", "opabias_dac"} <= defined:
        fail("the netlist defines neither opabias_core nor opabias_ref and opabias_dac")
    with open(os.path.join(run_dir, name + "_blocks.spice"), "w") as f:
        f.write("".join(block_text(path) for level, path in LEVELS if level not in defined))
    with open(os.path.join(ROOT, "benches", name + ".sp")) as f:
        deck = f.read()
    deck = deck.replace("$SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"])
    deck = deck.replace("$SIGNOFF_NETLIST", netlist)
    deck_path = os.path.join(run_dir, name + ".sp")
    with open(deck_path, "w") as f:
        f.write(deck)
    return run_dir, deck_path


def run_ngspice(run_dir, deck_path, log_name, n, fail):
    """Runs pass n of the deck in the run's folder; returns its log's text and path.

    Fails on a non-zero exit, an error line, or an analysis that did not converge. No
    time-out here: signoff bounds the bench's run, and the decks' loops are counted.
    """
    log_path = os.path.join(run_dir, "%s_ngspice_%d.log" % (log_name, n))
    with open(log_path, "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck_path], stdout=log,
                            stderr=subprocess.STDOUT, cwd=run_dir).returncode
    with open(log_path) as f:
        text = f.read()
    if rc != 0:
        fail("ngspice exited %d in pass %d; see %s" % (rc, n, log_path))
    if re.search(r"^\s*(Error|Fatal)\b|error:", text, re.M | re.I):
        fail("ngspice reported an error in pass %d; see %s" % (n, log_path))
    if re.search(r"DC solution failed|simulation\(s\) aborted|Timestep too small|"
                 r"source stepping failed|no convergence", text, re.I):
        fail("an analysis did not converge in pass %d; see %s" % (n, log_path))
    return text, log_path
