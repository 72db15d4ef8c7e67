#!/usr/bin/env python3
"""Join the extracted core's parallel unit devices into one instance each.

    python3 layout/merge_units.py build/extracted/opabias_core.spice OUT.spice

Magic extracts the drawn core (`signoff extract signoff/opabias_core.toml opabias_core`)
as 2,800 separate transistors: every mirror unit, cascode and dummy of the arrays is its
own instance. Transistors of one model and size whose four terminals sit on the same nets
(drain and source either way round) are one device drawn as N units; this script writes
them as one instance with m=N mult=N, which is how the schematic writes a group. The
kit's mismatch divides by sqrt(l*w*mult), so the joined group draws the mismatch of its
summed area, as a group of the schematic does. Every capacitor, resistor and MIM that
Magic extracted is copied unchanged, so the netlist keeps all of the extracted
capacitance; only the run time of a transient changes (about 2,800 transistors to about
120).

Exits non-zero on a line it cannot read.
"""
import sys
from collections import OrderedDict

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
       "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")
SIZE = ("ad", "as", "pd", "ps")


def fail(msg):
    print("merge_units: " + msg, file=sys.stderr)
    sys.exit(1)


SCALE = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
         ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


def number(text):
    """A SPICE number: 2.02186k is 2021.86."""
    low = text.lower()
    for suffix, scale in SCALE:
        if low.endswith(suffix):
            return float(low[:-len(suffix)]) * scale
    return float(low)


def parse_mos(line):
    """X d g s b model key=value ... -> (name, d, g, s, b, model, params)."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS:
        return None
    params = OrderedDict()
    for word in words[6:]:
        key, eq, value = word.partition("=")
        if not eq:
            fail("a parameter without a value: " + line.strip())
        try:
            params[key] = number(value)
        except ValueError:
            fail("a parameter that is not a number: " + line.strip())
    for key in ("w", "l") + SIZE:
        if key not in params:
            fail("a transistor without %s: %s" % (key, line.strip()))
    if set(params) - set(("w", "l") + SIZE):
        fail("a transistor parameter this script does not join: " + line.strip())
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def main():
    if len(sys.argv) != 3:
        fail("usage: merge_units.py EXTRACTED.spice OUT.spice")
    with open(sys.argv[1]) as f:
        lines = f.read().splitlines()
    if any(line.startswith("+") for line in lines):
        fail("continuation lines are not read")

    groups = OrderedDict()   # (model, w, l, g, b, {d, s}) -> [d, s, count, sums of SIZE]
    head, tail = [], []
    seen_mos = False
    for line in lines:
        mos = parse_mos(line) if line[:1] in "Xx" else None
        if mos is None:
            (tail if seen_mos else head).append(line)
            continue
        seen_mos = True
        _, d, g, s, b, model, p = mos
        key = (model, p["w"], p["l"], g, b, frozenset((d, s)))
        if key not in groups:
            groups[key] = [d, s, 0] + [0.0] * len(SIZE)
        entry = groups[key]
        same = (d, s) == (entry[0], entry[1])
        sizes = [p["ad"], p["as"], p["pd"], p["ps"]] if same or d == s else \
                [p["as"], p["ad"], p["ps"], p["pd"]]
        entry[2] += 1
        for k in range(len(SIZE)):
            entry[3 + k] += sizes[k]
    if not groups:
        fail("no transistor found in " + sys.argv[1])

    out = head[:]
    out.insert(1, "* parallel unit transistors joined by layout/merge_units.py (generated)")
    for n, (key, entry) in enumerate(groups.items()):
        model, w, l, g, b, _ = key
        d, s, count = entry[0], entry[1], entry[2]
        ad, as_, pd, ps = (v / count for v in entry[3:])
        out.append("XM%d %s %s %s %s %s w=%g l=%g m=%d mult=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g"
                   % (n, d, g, s, b, model, w, l, count, count, ad, as_, pd, ps))
    out += tail
    with open(sys.argv[2], "w") as f:
        f.write("\n".join(out) + "\n")
    print("merge_units: %d transistors joined into %d instances"
          % (sum(e[2] for e in groups.values()), len(groups)))


if __name__ == "__main__":
    main()
