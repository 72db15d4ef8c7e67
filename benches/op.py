#!/usr/bin/env python3
"""op: the saturation margin of every MOS of the whole circuit at the trimmed code.

A command bench of signoff (design review D2). Runs benches/op.sp twice in ngspice, in
$SIGNOFF_DIR: pass 1 writes the expanded netlist (every MOS with its nets, as ngspice
flattened it); pass 2 solves the whole top at the corner's trimmed code with HALF on and
prints vds and vdsat of every MOS instance of that netlist. The devices are chosen by
rules on their nets and type, not by instance names, so the same rules pick the same
devices from the schematic core (xdut.xcore.xref.xmp1b ...) and from its extraction
(xdut.xcore.xm18 ..., nets named like the schematic's with '.' as '_').

Figures:
  code        the trimmed code found in this run
  irext_ua    the current into REXT there, HALF on
  devices_n   how many MOS were judged
  margin_mv   the least |vds| - vdsat over the MOS judged, in mV (negative: in triode).
              The drain is the end the current leaves by (the sign of ngspice's vds, which
              is in the device's own polarity): extraction does not keep which diffusion
              the schematic called the drain.
  A comment line "* worst: NAME: margin, type and nets" names the device with the least
  margin (its nets say which schematic device an extracted one is), four lines "* next:"
  the four after it; every device's margin, and each excluded device with its rule, is
  written to op_devices.txt.

Every MOS under the top (xdut) is judged but those a rule below excludes (one reason a
rule). Nets are read with the core's inner hierarchy flattened ('xref.p2m' and
'xref_p2m' are one name).
  stack      its drain is a stack's middle node (a net that is the channel terminal of
             exactly two MOS of one model with one gate net, and no gate): the source-side
             part of a series-stacked long device is in triode by design; the stack is
             checked at its drain-side device. The reference's VBPC stack (MLB in its
             linear region under the cascode MCB, one gate) is such a stack
  dummy      drain and source on one net: a drawn dummy, no current
  switch     a PMOS with a channel terminal on the DAC's output ITRIM or on VSS: the DAC's
             steering switches (in triode when on, off when steered away) and the fixed
             group's always-on switch (in triode by design)
  logic      its gate on a bit input (D0..D6, HALF) or on the output of a device so gated:
             the DAC's bit inverters, logic at the rails
  startup    its gate or a channel terminal on the reference's start-up node SU: MS1,
             MS4 and MS5 (off once the loop runs), MS3 (holds SU low, in triode by
             design), the top of the pull-up chain MS2 (starved by design; the rest of
             the chain is stack)
  comparator under xdut.xcmp (its own block, not extracted): idle with CLK low, its
             switches on at no drop, its logic at the rails, its latch precharged
  vx         an NMOS with its gate on VCN and its source on VSS (the sinks' XVB): in its
             linear region by design, its drop sets the sinks' Vds
  powerdown  its gate on VSS or on the reference's PDB: the core's power-down input is
             tied to VSS in the analog top, so its inverter, the pull-ups and pull-downs
             that hold the lines in power-down (off) and the start-up chain's PD switch
             (on, at no drop) sit at the rails

Exits non-zero, with no figure, when ngspice fails or reports an error or a failed
analysis, a device or line is missing or unparsed, or the listing holds no MOS.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from command_deck import run_ngspice, write_deck  # noqa: E402
BITS = {"d0", "d1", "d2", "d3", "d4", "d5", "d6", "half"}


def fail(msg):
    print("op: " + msg, file=sys.stderr)
    sys.exit(1)


def run_pass(run_dir, deck_path, n, devices):
    """Writes op_devices.spice for pass n, runs ngspice and returns its log's text."""
    with open(os.path.join(run_dir, "op_devices.spice"), "w") as f:
        f.write("* written by benches/op.py: pass %d\n.control\nlet op_pass = %d\n" % (n, n))
        f.write("set m_all = (\n" + "".join("+ %s\n" % d for d in devices) + "+ )\n.endc\n")
    return run_ngspice(run_dir, deck_path, "op", n, fail)


def net(name):
    """A net's name with the core's inner hierarchy flattened (schematic or extracted)."""
    if name.startswith("xdut.xcore."):
        return "xdut.xcore." + name[len("xdut.xcore."):].replace(".", "_")
    return name


def read_listing(path):
    """Every MOS of the expanded netlist: name -> (type, model, drain, gate, source, bulk)."""
    mos = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", line)
            if not m:
                continue
            name = m[1]
            model = re.search(r"(sky130_fd_pr__([np])fet_\w+)$", name)
            if not model:
                fail("MOS %s of unknown model in %s" % (name, path))
            mos[name] = (model[2], model[1]) + tuple(net(n) for n in m.groups()[1:5])
    return mos


def main():
    run_dir, deck_path = write_deck("op", fail)

    # pass 1: the expanded netlist
    text, log1 = run_pass(run_dir, deck_path, 1, [])
    if "op: listing written" not in text:
        fail("pass 1 wrote no listing; see " + log1)
    mos = read_listing(os.path.join(run_dir, "op_listing.txt"))
    mos = {k: v for k, v in mos.items() if k.startswith("m.xdut.")}
    if not mos:
        fail("no MOS under xdut in op_listing.txt")

    # pass 2: the operating point and every device's vds and vdsat
    text, log2 = run_pass(run_dir, deck_path, 2, sorted(mos))
    read = {}
    for m in re.finditer(r"^dev (\S+) (\S+) (\S+)\s*$", text, re.M):
        try:
            read[m[1]] = (float(m[2]), float(m[3]))
        except ValueError:
            fail("unparsed line: " + m[0])
    missing = set(mos) - set(read)
    if missing or any(abs(v) >= 1e29 for vals in read.values() for v in vals):
        fail("%d devices not read (%s); see %s" % (len(missing), " ".join(sorted(missing)[:3]), log2))

    def grab(name):
        m = re.findall(r"^%s = (\S+)\s*$" % name, text, re.M)
        if len(m) != 1:
            fail("%d lines %s in %s" % (len(m), name, log2))
        try:
            return float(m[0])
        except ValueError:
            fail("unparsed line: %s = %s" % (name, m[0]))

    code = grab("code_n")
    irext = grab("irext_a")
    if grab("read_n") != len(mos):
        fail("the deck read %d devices of %d; see %s" % (grab("read_n"), len(mos), log2))

    # each device oriented by its current: drain = the end the current leaves by
    dev = {}
    for name, (kind, model, d, g, s, b) in mos.items():
        vds, vdsat = read[name]
        if vds < 0:
            d, s = s, d
        dev[name] = dict(kind=kind, model=model, d=d, g=g, s=s, margin=abs(vds) - vdsat,
                         vds=vds, vdsat=vdsat)

    # the nets the rules read
    channel = {}
    gates = set()
    for name, x in dev.items():
        gates.add(x["g"])
        for n in {x["d"], x["s"]}:
            channel.setdefault(n, []).append(name)
    middle = set()
    for n, names in channel.items():
        if len(names) == 2 and n not in gates:
            a, b = (dev[k] for k in names)
            if a["model"] == b["model"] and a["g"] == b["g"]:
                middle.add(n)
    logic_out = {x["d"] for x in dev.values() if x["g"] in BITS} - {"vdd", "0"}
    logic_in = BITS | logic_out
    su = "xdut.xcore.xref_su"
    pdb = "xdut.xcore.xref_pdb"
    for n in (su, pdb):
        if n not in channel and n not in gates:
            fail("the reference's node %s is not in the netlist" % n)

    def rule(name, x):
        if name.startswith("m.xdut.xcmp."):
            return "comparator"
        if x["d"] == x["s"]:
            return "dummy"
        if x["d"] in middle:
            return "stack"
        if x["kind"] == "p" and {x["d"], x["s"]} & {"xdut.itrim", "0"}:
            return "switch"
        if x["g"] in logic_in:
            return "logic"
        if su in (x["g"], x["d"], x["s"]):
            return "startup"
        if x["kind"] == "n" and x["g"] == "xdut.vcn" and x["s"] == "0":
            return "vx"
        if x["g"] in ("0", pdb) or pdb in (x["d"], x["s"]):
            return "powerdown"
        return ""

    judged = []
    with open(os.path.join(run_dir, "op_devices.txt"), "w") as f:
        f.write("# device  margin_mv  vds  vdsat  drain gate source  excluded-by\n")
        for name in sorted(dev):
            x = dev[name]
            why = rule(name, x)
            if not why:
                judged.append(name)
            f.write("%s %.2f %.6g %.6g %s %s %s %s\n" % (name, x["margin"] * 1e3, x["vds"],
                    x["vdsat"], x["d"], x["g"], x["s"], why or "judged"))
    if not judged:
        fail("no device is judged")
    worst = min(judged, key=lambda k: dev[k]["margin"])
    if code != int(code) or not 0 <= code <= 127:
        fail("code %r is no 7-bit code" % code)
    print("code = %d" % code)
    print("irext_ua = %.5f" % (irext * 1e6))
    print("devices_n = %d" % len(judged))
    print("margin_mv = %.2f" % (dev[worst]["margin"] * 1e3))
    # an extracted device's name says nothing: each line names its nets too
    for k, name in enumerate(sorted(judged, key=lambda k: dev[k]["margin"])[:5]):
        x = dev[name]
        print("* %s %s: %.2f mV, %sfet, drain %s, gate %s, source %s" % (
            "worst:" if k == 0 else "next: ", name, x["margin"] * 1e3, x["kind"], x["d"], x["g"], x["s"]))


if __name__ == "__main__":
    main()
