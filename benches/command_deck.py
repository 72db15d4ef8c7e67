"""The part that the command benches (trim.py, op.py, model.py) share: their decks, made ready
to run, and the two passes of a deck that starts from its own operating point.

signoff runs a command bench with $SIGNOFF_HEADER (the corner's models, temperature,
supply and mismatch seed), $SIGNOFF_NETLIST (the listed cells: schematic, or the drawn
core's extraction) and $SIGNOFF_DIR (the run's folder). write_deck() writes the levels
above the cells that the netlist does not define (opabias_core while it is not a cell,
opabias_analog, the benches' codebits) into NAME_blocks.spice, and benches/NAME.sp, with
the header and netlist filled in, into the run's folder. own_levels() and run_pass() run
a deck twice with one mismatch draw: pass 1 solves the whole top once and prints every node
voltage, pass 2 gets a nodeset of each of the top's nodes from it (see trim.py's header for
why: under HSPICE compatibility each operating point is solved from scratch). Imports only
the standard library.
"""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = (("opabias_core", "blocks/opabias_core.sp"),
          ("opabias_analog", "blocks/opabias_analog.sp"),
          ("codebits", "benches/codebits.sp"))


# Nodes not steered in pass 2: the comparator's (its latch is set by the deck and its idle
# state converges alone) and the DAC's nodes that follow the code (each group's cascode
# drain C0..C6, CH and the bit inverters' outputs DB*, DD*), which a level from one code
# would steer the wrong way at another; in the core's schematic or extracted names.
UNSTEERED = re.compile(r"^xdut\.xcmp\.|xdac[._](c[0-6h]|d[bd][0-6h])$")
# Nodes that follow the code in a deck whose comparator stays idle (CMP_CLK low): the DAC's,
# and the bench's own code source and bit nodes (codebits instance XB). Every other node,
# the comparator's and REXT among them, is steered: at ff_cold, with the comparator's nodes
# left free, every operating point fell to gmin stepping (design notes, the model bench).
CODE_NODES = re.compile(r"xdac[._](c[0-6h]|d[bd][0-6h])$|^(d[0-6]|half|code|hin)$|^xb\.")


def steer_top(node):
    """The trim bench's pass 2 steers the top's nodes but the UNSTEERED."""
    return node.startswith("xdut.") and not UNSTEERED.search(node)


def steer_idle(node):
    """A deck with the comparator idle steers every node but the CODE_NODES."""
    return not CODE_NODES.search(node)


def block_text(path):
    """A project file's text without its .include lines (the cells come from signoff)."""
    with open(os.path.join(ROOT, path)) as f:
        return "".join(l for l in f if not l.lower().startswith(".include"))


def write_deck(name, fail, parts=()):
    """Returns (run folder, deck path); calls fail(message) when something is missing.

    Each of parts (a bench file's name, e.g. "cal_top") is written into the run's folder as
    PART.sp without its .include lines and with $ROOT filled in, for the deck to include.
    A bench of signoff's own (a plain deck with no $SIGNOFF_HEADER, such as cmp) gets the
    header, the netlist and the levels in place of its .include lines."""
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
    for part in parts:
        with open(os.path.join(run_dir, part + ".sp"), "w") as f:
            f.write(block_text("benches/%s.sp" % part).replace("$ROOT", ROOT))
    with open(os.path.join(ROOT, "benches", name + ".sp")) as f:
        deck = f.read()
    if "$SIGNOFF_HEADER" not in deck:
        title, body = deck.split("\n", 1)
        body = "".join(l + "\n" for l in body.split("\n") if not l.lower().startswith(".include"))
        deck = "%s\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.include %s_blocks.spice\n%s" % (
            title, name, body)
    deck = deck.replace("$SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"])
    deck = deck.replace("$SIGNOFF_NETLIST", netlist)
    deck_path = os.path.join(run_dir, name + ".sp")
    with open(deck_path, "w") as f:
        f.write(deck)
    return run_dir, deck_path


def run_ngspice(run_dir, deck_path, log_name, n, fail):
    """Runs pass n of the deck in the run's folder; returns its log's text and path.

    ngspice's output goes to NAME_ngspice_N.log and its notes and errors (stderr) to
    NAME_ngspice_N.err: in one file a note can land inside a printed line. The text
    returned is the output followed by the notes. Fails on a non-zero exit, an error line,
    or an analysis that did not converge. No time-out here: signoff bounds the bench's
    run, and the decks' loops are counted.
    """
    log_path = os.path.join(run_dir, "%s_ngspice_%d.log" % (log_name, n))
    err_path = log_path[:-4] + ".err"
    with open(log_path, "w") as log, open(err_path, "w") as err:
        rc = subprocess.run(["ngspice", "-b", deck_path], stdout=log,
                            stderr=err, cwd=run_dir).returncode
    with open(log_path) as f, open(err_path) as g:
        text = f.read() + "\n" + g.read()
    if rc != 0:
        fail("ngspice exited %d in pass %d; see %s" % (rc, n, log_path))
    if re.search(r"^\s*(Error|Fatal)\b|error:", text, re.M | re.I):
        fail("ngspice reported an error in pass %d; see %s" % (n, log_path))
    if re.search(r"DC solution failed|simulation\(s\) aborted|Timestep too small|"
                 r"source stepping failed|no convergence", text, re.I):
        fail("an analysis did not converge in pass %d; see %s" % (n, log_path))
    return text, log_path


def run_pass(run_dir, deck_path, name, n, nodesets, fail):
    """Writes NAME_pass.spice (the vector NAME_pass = n, then pass 2's nodesets), runs pass n
    of the deck and returns its log's text. Pass 1 must end by echoing 'NAME: pass 1
    written' after printing every node voltage into NAME_op1.txt."""
    with open(os.path.join(run_dir, name + "_pass.spice"), "w") as f:
        f.write("* written by benches/command_deck.py: pass %d\n%s.control\nlet %s_pass = %d\n.endc\n"
                % (n, nodesets, name, n))
    text, log_path = run_ngspice(run_dir, deck_path, name, n, fail)
    if n == 1 and ("%s: pass 1 written" % name) not in text:
        fail("pass 1 did not finish; see " + log_path)
    return text


def own_levels(run_dir, name, fail, steer=steer_top):
    """Pass 1's node voltages (NAME_op1.txt) and, from them, pass 2's nodesets: every node
    that steer(node) picks (by default the top's, xdut, but the UNSTEERED). Returns
    (levels, nodeset text)."""
    levels = {}
    with open(os.path.join(run_dir, name + "_op1.txt")) as f:
        for line in f:
            m = re.match(r"^\s*(\S+) = (\S+)\s*$", line)
            if not m:
                fail("unparsed line in %s_op1.txt: %s" % (name, line.strip()))
            levels[m[1]] = float(m[2])
    picked = {n: v for n, v in levels.items() if "#" not in n and steer(n)}
    if "rext" not in levels or len(picked) < 20:
        fail("pass 1 printed %d nodes to steer and %s REXT"
             % (len(picked), "a" if "rext" in levels else "no"))
    return levels, "".join(".nodeset v(%s)=%.10g\n" % nv for nv in sorted(picked.items()))
