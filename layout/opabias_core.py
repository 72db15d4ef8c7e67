"""opabias_core layout: the reference core (beta multiplier, DAC bias diode, cascode biases,
start-up, power-down, trim DAC).

Run by KLayout's Python (`$PYTHON_EXE layout/opabias_core.py OUT.gds`). Every device is
drawn from the kit's layers (sky130A.map); the wiring is this script's own straight runs.
The schematic is blocks/opabias_core.sp (opabias_ref + opabias_dac).

Floorplan (y grows upwards; every block ends at the right, by the bus of met3 trunks that
runs up the right side):

    +----------------------------------------------------------------------+-----+
    |  PMOS mirror units (two pfet_01v8_lvt w=0.84 l=12 in series): the    |     |
    |  7 x 67 common-centroid array of the DAC's bias diode MD (254) and   |     |
    |  the DAC's groups (76 + 127 + HALF) in its ring of dummies; a tap    |     |
    |  row in each gap                                                     |     |
    +----------------------------------------------------------------------+     |
    |  PMOS cascodes on VBPC, fingers sharing drains (w=0.84 l=1; MCkD     |     |
    |  is DAC bit k's): MC4D..MC0D MCH MCB | MC6D MC5D | MCF MC2D MV1C;    |  b  |
    |  MC1 (P1 to NA, w=0.42 l=2): 32 fingers across 4 strips, by MP1      |  u  |
    +----------------------------------------------------------------------+     |
    |  MP1:MP2 (w=4.45 l=8, 24 fingers each): 4 interdigitated rows,       |     |
    |  ABAB over BABA, a dummy finger at each end, MP2's drains tied to    |     |
    |  the gate bar                                                        |     |
    |         MV1:MV3 (w=3.36 l=8) in common centroid, MLB | PD inverter   |     |
    |         PMOS, pull-ups PU1-3                                         |     |
    |  DAC switches (lvt) | bit-inverter PMOS | MS2P, MS2 (SU by the bus)  |     |
    +----------------------------------------------------------------------+     |
    |                                                      CSU (MIM 7 x 7) |     |
    |       MV2 | bit-inverter NMOS, PD inverter NMOS, pull-downs, MV4 |   |     |
    |       SU's devices by the bus: MS4, MS5, MS1, PN1 (regular Vt), MS3  |     |
    |        NMOS cascodes (l=1): MNC3, MNC2 (half), MNC3B (w=2), MB3      |     |
    |                   NMOS cascodes: MNC1, MNC2 (half), MNC2B (w=2)      |     |
    |       MN1:MN2:MN3:MB2 = 12:96:24:1 cells of 8 fingers (w=5 l=0.25),  |     |
    |       7 rows of 19, point-symmetric about MB2; a two-finger dummy    |     |
    |       cell at each end of each row                                   |     |
    |                                     R1 6.2 kOhm, one straight strip  |     |
    +----------------------------------------------------------------------+-----+

Wiring: li1 and mcon make the contacts; met1 runs vertically from a contact to its track;
met2 tracks run horizontally, one for each net of a row or channel, out to the bus on the
right; met3 trunks of the bus join a net's tracks; met4 takes CSU's top plate to PDB. Ports
are labelled on their trunks. Nwell taps (VDD) and substrate taps (VSS) are strips down
the left side, tied by the supply tracks that cross them.
"""
import sys
from collections import defaultdict, OrderedDict

import klayout.db as db

# ---- layers (layer, datatype), from sky130A.map ----
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, POLYRES, LICON, NPC = (66, 20), (66, 13), (66, 44), (95, 20)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, RPM = (93, 44), (94, 20), (125, 44), (86, 20)
MET3_LABEL = (70, 5)

PORTS = ["VDD", "VSS", "D0", "D1", "D2", "D3", "D4", "D5", "D6", "HALF", "ITRIM", "VBP", "VBPC", "PD", "VBPR"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("opabias_core")


def nm(value):
    """um to database units, on the kit's 5 nm grid."""
    return int(round(value * 200)) * 5


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ---- contacts and wires ----
TRACK_W = 0.26      # met2 track, and met1 stub: a via1 with 0.055 around it
STUB_HALF = 0.13
CHANNEL_PITCH = 0.5  # tracks of a channel


def mcon_column(x, y0, y1):
    """mcons (pitch 0.36) centred on x along y0..y1 of an li strip; returns the outermost mcon edges."""
    count = max(1, int((y1 - y0 - 0.17) / 0.36 + 1e-6) + 1)
    first = (y0 + y1) / 2 - (count - 1) * 0.18
    for k in range(count):
        square(MCON, x, first + 0.36 * k, 0.17)
    return first - 0.085, first + 0.36 * (count - 1) + 0.085


def diff_contacts_column(x, y0, y1):
    """licons (pitch 0.34) centred on x over diffusion y0..y1, their li strip and mcons; the
    li strip stays inside the diffusion, clear of a gate contact just above it."""
    count = max(1, int((y1 - y0 - 0.33) / 0.34 + 1e-6) + 1)
    first = (y0 + y1) / 2 - (count - 1) * 0.17
    for k in range(count):
        square(LICON, x, first + 0.34 * k, 0.17)
    li0, li1 = first - 0.085 - 0.08, first + 0.34 * (count - 1) + 0.085 + 0.08
    box(LI, x - 0.085, li0, x + 0.085, li1)
    return mcon_column(x, li0, li1)


def poly_contact(x, y):
    """licon on poly at (x, y) with its npc, li pad, mcon and met1 pad."""
    square(LICON, x, y, 0.17)
    square(NPC, x, y, 0.37)
    box(LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    square(MCON, x, y, 0.17)
    box(MET1, x - STUB_HALF, y - 0.2, x + STUB_HALF, y + 0.2)


def base(net):
    """A shield track is named NET~k: it belongs to NET's trunk."""
    return net.split("~")[0]


class Tracks:
    """Horizontal met2 tracks, one for each (row, net); each is run out to its net's trunk."""

    def __init__(self):
        self.lines = OrderedDict()   # (row, net) -> [y, xs]

    def add(self, row, net, y, shield_from=None):
        """A track; a shield (VSS~k) has no contact and starts at shield_from."""
        self.lines.setdefault((row, net), [y, [] if shield_from is None else [shield_from]])

    def drop(self, row, net, x, y_from):
        """A met1 stub from a contact at (x, y_from) to the track, and a via1 onto it."""
        y, xs = self.lines[(row, net)]
        box(MET1, x - STUB_HALF, min(y_from, y - 0.165), x + STUB_HALF, max(y_from, y + 0.165))
        square(VIA1, x, y, 0.15)
        xs.append(x)

    def land(self, row, net, x):
        """A via1 from met1 already at (x, track) onto the track."""
        y, xs = self.lines[(row, net)]
        square(VIA1, x, y, 0.15)
        xs.append(x)


tracks = Tracks()


# ---- taps ----
def tap_strip(x, y0, y1, nwell):
    """A vertical tap strip (n+ in the nwell for VDD, p+ on the substrate for VSS); x is its centre."""
    box(TAP, x - 0.205, y0, x + 0.205, y1)
    box(NSDM if nwell else PSDM, x - 0.33, y0 - 0.125, x + 0.33, y1 + 0.125)
    count = int((y1 - y0 - 0.24 - 0.17) / 0.34) + 1
    for k in range(count):
        square(LICON, x, y0 + 0.12 + 0.085 + 0.34 * k, 0.17)
    box(LI, x - 0.085, y0 + 0.04, x + 0.085, y1 - 0.04)
    low, high = mcon_column(x, y0 + 0.04, y1 - 0.04)
    box(MET1, x - STUB_HALF, min(y0, low - 0.06), x + STUB_HALF, max(y1, high + 0.06))


def tap_row(x0, x1, yc, nwell):
    """A horizontal tap row 0.41 wide on li only (the stubs cross it on met1), joining the
    left strip; its implant is 0.15 wider than the tap on each side."""
    box(TAP, x0, yc - 0.205, x1, yc + 0.205)
    box(NSDM if nwell else PSDM, x0 - 0.15, yc - 0.355, x1 + 0.15, yc + 0.355)
    count = int((x1 - x0 - 0.24 - 0.17) / 0.34) + 1
    for k in range(1, count):                # the first place is the strip's own column
        square(LICON, x0 + 0.12 + 0.085 + 0.34 * k, yc, 0.17)
    box(LI, x0 + 0.04, yc - 0.085, x0 + 0.12 + 0.17 + 0.34 * (count - 1) + 0.08, yc + 0.085)


TAP_ROWS = []         # (x1, yc, nwell): drawn from the left strip once its place is known


# The start-up nodes are kept quiet (see the design notes, Layout of the core): VNC and VNC2
# run between VSS shields, so that nothing that follows VDD or VBP couples into them; SU
# (100 fF of CSU against its load) has blank slots beside it and the shortest runs. P1, the
# reference's fast inner node (MP1's drain, MC1's source), is kept light: a few hundred fF
# there make the loop ring after start-up (design notes), so its tracks have a blank slot
# beside them and its trunk blank columns.
QUIET = ("VNC", "VNC2")
LIGHT = ("SU", "P1")


def channel(nets, su_last):
    """A channel's track order: VNC and VNC2 between VSS shields; SU with a blank slot
    (None) beside it, next to the devices (last in a lower channel, first in an upper); P1
    first, with a blank slot after it."""
    out, k = [], 0
    for net in nets:
        if net in QUIET:
            if not out or not out[-1].startswith("VSS~"):
                k += 1
                out.append(f"VSS~{k}")
            k += 1
            out += [net, f"VSS~{k}"]
        elif net not in LIGHT:
            out.append(net)
    if "P1" in nets:
        out = ["P1", None] + out
    if "SU" in nets:
        out = out + [None, "SU"] if su_last else ["SU", None] + out
    return out


# ============================================================================
# 1. PMOS mirror array: one unit, two pfet_01v8_lvt w=0.84 l=12 in series
# ============================================================================
# The unit is a vertical strip of diffusion 0.84 wide: source row, gate A (l=12), middle
# row, gate B (l=12), drain row. Both gates are one poly shape, joined by a bridge left of
# the middle row, with one contact on the bridge's side. Over gate A run the tracks of
# the sources and of the groups' middle nets (band A), over gate B those of the drains
# and gates (band B). Each unit drops a stub from each contact row to its net's track:
# lane 1 (x 0.205) for source and drain, lane 2 (x 0.635) for the middle row, lane G
# (x -0.315) for the gate contact, placed on its track.
UNIT_W, UNIT_L = 0.84, 12.0
SD = 0.29                                   # contacted source/drain row
UNIT_H = 3 * SD + 2 * UNIT_L                # 24.87
UNIT_PITCH_X, ROW_GAP = 1.7, 1.01          # a tap row in each gap (latch-up: n-tap within 15 um)
UNIT_PITCH_Y = UNIT_H + ROW_GAP
HALF_H = 2 * SD + UNIT_L                    # one-gate dummy unit, 12.58
LANE1, LANE2, LANEG = 0.205, 0.635, -0.325
TRACK_PITCH = 0.55

# mirror groups: (middle net, drain net, gate net); sources on VDD except HALF's second unit.
# MD is the DAC's bias diode (XMDA/XMDB): drain and gate on VBP.
GROUPS = OrderedDict([
    ("MD", ("DM", "VBP", "VBP")), ("MUF", ("DPFM", "DPF", "VBP")),
    *[(f"MU{k}", (f"DP{k}M", f"DP{k}", "VBP")) for k in range(7)],
    ("MUH1", ("DPH1M", "DPH1", "VBP")), ("MUH2", ("DPHM", "DPH", "VBP")),
    ("DUMMY", ("VDD", "VDD", "VDD")),
])
SOURCE = defaultdict(lambda: "VDD", {"MUH2": "DPH1"})
BAND_A = ["VDD", "DPH1"] + [GROUPS[g][0] for g in GROUPS if g != "DUMMY"]
BAND_B = list(dict.fromkeys(["VBP", "VDD"] + [GROUPS[g][1] for g in GROUPS if g != "DUMMY"]))


def spread(counts, cells):
    """Group names in order, each group's entries spread evenly over `cells` places; each
    group starts at its own phase, so that groups of equal size interleave."""
    phases = [(i + 1) / (len(counts) + 1) for i in range(len(counts))]
    order = sorted(((k + phases[i]) * cells / n, i, g) for i, (g, n) in enumerate(counts.items()) for k in range(n))
    return [g for _, _, g in order]


def common_centroid(rows, cols, fixed, pairs):
    """A rows x cols plan, point-symmetric about its centre: each entry of `pairs` (group:
    count of pairs) takes a cell and its mirror image; `fixed` gives cells by hand as
    {(r, c): group}, each with its mirror set to the same group unless given."""
    plan = [[None] * cols for _ in range(rows)]
    for (r, c), g in fixed.items():
        plan[r][c] = g
    for (r, c), g in fixed.items():
        if (rows - 1 - r, cols - 1 - c) not in fixed:
            plan[rows - 1 - r][cols - 1 - c] = g
    half = [(r, c) for r in range(rows) for c in range(cols) if (r, c) < (rows - 1 - r, cols - 1 - c)]
    free = [(r, c) for r, c in half if plan[r][c] is None and plan[rows - 1 - r][cols - 1 - c] is None]
    assert len(free) == sum(pairs.values()), (len(free), sum(pairs.values()))
    for (r, c), g in zip(free, spread(pairs, len(free))):
        plan[r][c] = plan[rows - 1 - r][cols - 1 - c] = g
    assert all(all(row) for row in plan)
    return plan


# 7 x 67 = 469 places: 459 units and ten spare dummies at the ends of rows 0, 3 and 6.
# MU0 sits on the centre, HALF's two units on its two neighbours; every other group,
# the bias diode MD (127 pairs) among them, is in mirrored pairs.
MIRROR_ROWS, MIRROR_COLS = 7, 67
MIRROR_PLAN = common_centroid(MIRROR_ROWS, MIRROR_COLS, {
    (3, 33): "MU0", (3, 32): "MUH1", (3, 34): "MUH2",
    (0, 0): "DUMMY", (0, 1): "DUMMY", (0, 65): "DUMMY", (0, 66): "DUMMY", (3, 0): "DUMMY",
}, OrderedDict([("MD", 127), ("MUF", 38), ("MU6", 32), ("MU5", 16), ("MU4", 8), ("MU3", 4),
                ("MU2", 2), ("MU1", 1)]))


def mirror_unit(x, y, row, group, half=False):
    """One unit with its diffusion's bottom-left corner at (x, y), wired to the row's tracks.
    half: the one-gate dummy of the top and bottom rows (source, gate, drain, all on VDD)."""
    height = HALF_H if half else UNIT_H
    box(DIFF, x, y, x + UNIT_W, y + height)
    gates = [(y + SD, y + SD + UNIT_L)] if half else [(y + SD, y + SD + UNIT_L), (y + 2 * SD + UNIT_L, y + height - SD)]
    for g0, g1 in gates:
        box(POLY, x - 0.49, g0, x + UNIT_W + 0.13, g1)
    if not half:
        box(POLY, x - 0.49, y + SD + UNIT_L, x - 0.075, y + 2 * SD + UNIT_L)   # bridge
    rows = [y + 0.06 + 0.085, y + height - 0.06 - 0.085] if half else \
        [y + 0.145, y + SD + UNIT_L + 0.145, y + height - 0.145]
    for yc in rows:                          # contact rows: two licons, one li strip
        for xc in (x + LANE1, x + LANE2):
            square(LICON, xc, yc, 0.17)
        box(LI, x + 0.04, yc - 0.085, x + 0.80, yc + 0.085)
    if half:
        s, d, g = "VDD", "VDD", "VDD"
        square(MCON, x + LANE1, rows[0], 0.17)
        tracks.drop(row, s, x + LANE1, rows[0] - 0.145)
        square(MCON, x + LANE2, rows[1], 0.17)
        tracks.drop(row, d, x + LANE2, rows[1] + 0.145)
        yg = tracks.lines[(row, g)][0]
        poly_contact(x + LANEG, yg)
        tracks.land(row, g, x + LANEG)
        return
    middle, drain, gate = GROUPS[group]
    square(MCON, x + LANE1, rows[0], 0.17)
    tracks.drop(row + "A", SOURCE[group], x + LANE1, rows[0] - 0.145)
    square(MCON, x + LANE2, rows[1], 0.17)
    tracks.drop(row + "A", middle, x + LANE2, rows[1] + 0.145)
    square(MCON, x + LANE1, rows[2], 0.17)
    tracks.drop(row + "B", drain, x + LANE1, rows[2] + 0.145)
    yg = tracks.lines[(row + "B", gate)][0]
    poly_contact(x + LANEG, yg)
    tracks.land(row + "B", gate, x + LANEG)


def mirror_array(x0, y0):
    """Rows of units, bottom to top: one-gate dummies, 7 rows of the plan with a dummy at
    each end, one-gate dummies; a tap row in each gap. Returns the top edge."""
    cols = MIRROR_COLS + 2
    x1 = x0 + (cols - 1) * UNIT_PITCH_X + UNIT_W
    rows = [("mb", HALF_H)] + [(f"m{r}", UNIT_H) for r in range(MIRROR_ROWS)] + [("mt", HALF_H)]
    y = y0
    for n, (row, height) in enumerate(rows):
        if height == HALF_H:
            tracks.add(row, "VDD", y + SD + UNIT_L / 2)
            groups = ["DUMMY"] * cols
        else:
            for i, net in enumerate(BAND_A):
                tracks.add(row + "A", net, y + SD + 0.6 + TRACK_PITCH * i)
            for i, net in enumerate(BAND_B):
                tracks.add(row + "B", net, y + 2 * SD + UNIT_L + 0.6 + TRACK_PITCH * i)
            groups = ["DUMMY"] + MIRROR_PLAN[n - 1] + ["DUMMY"]
        for c, group in enumerate(groups):
            mirror_unit(x0 + c * UNIT_PITCH_X, y, row, group, half=height == HALF_H)
        box(PSDM, x0 - 0.2, y - 0.15, x1 + 0.2, y + height + 0.15)
        box(LVTN, x0 - 0.7, y - 0.15, x1 + 0.33, y + height + 0.15)
        y += height
        if n + 1 < len(rows):
            TAP_ROWS.append((x1 + 0.5, y + 0.505, True))
            y += ROW_GAP
    return y


# ============================================================================
# 2. Rows of plain devices: horizontal diffusion, vertical gate fingers
# ============================================================================
# A device is a run of regions (contacted source/drain 0.29 long, or uncontacted 0.30
# between the gates of a series stack) and gates; its gates are joined by a poly bar above
# the diffusion, one bar for each run of fingers on one gate net (a dummy finger at the
# end of a matched row has its own, on the supply), contacted in the bar's middle. Region
# stubs drop to the row's lower channel, gate stubs rise to its upper channel. A device of
# narrow units may be drawn as strips of diffusion stacked STRIP_GAP apart, all crossed by
# the same fingers and contacted in the same columns: a finger is then one unit a strip.
STRIP_GAP = 0.3


class Mos:
    """regions: a net for each source/drain region (None: uncontacted); gate: one net, or one
    for each finger. diode: a region between two fingers on its own net is tied up to their
    bar on the spot (a diode's drain) rather than run to the lower channel. strips: the
    diffusion's strips, each w wide; short: fingers left off the end of the bottom strip
    (their poly starts above it)."""
    def __init__(self, name, w, l, regions, gate, lvt=True, diode=False, strips=1, short=0):
        self.name, self.w, self.l, self.regions, self.lvt = name, w, l, regions, lvt
        self.strips, self.short = strips, short
        self.gates = list(gate) if isinstance(gate, list) else [gate] * (len(regions) - 1)
        assert len(self.gates) == len(regions) - 1, name
        self.tied = {k for k in range(1, len(regions) - 1)
                     if diode and regions[k] == self.gates[k - 1] == self.gates[k]}

    def dropped(self):
        """The nets of the regions that run to the lower channel."""
        return [net for k, net in enumerate(self.regions) if net and k not in self.tied]

    @property
    def units(self):
        return self.strips * len(self.gates) - self.short

    @property
    def height(self):
        return self.strips * self.w + (self.strips - 1) * STRIP_GAP

    def strips_at(self, yd, k, gate=False):
        """The bottom edges of the strips under region k (or under finger k)."""
        first = 0 if k + gate < len(self.regions) - self.short else 1
        return [yd + s * (self.w + STRIP_GAP) for s in range(first, self.strips)]

    @property
    def length(self):
        return sum(SD if net else 0.30 for net in self.regions) + self.l * (len(self.regions) - 1)


def fingers(n, source, drain):
    """Regions of an n-finger device with alternating source and drain."""
    return [source if k % 2 == 0 else drain for k in range(n + 1)]


def row_length(groups):
    """The length of a row of device groups, as device_row draws it."""
    return sum(sum(dev.length + 0.6 for dev in group) - 0.6 for group in groups) + 1.5 * (len(groups) - 1)


def device_row(name, x0, y0, groups, pmos):
    """groups: lists of devices, each list under one threshold implant (lvt or not), 1.5 um
    apart. Returns the top edge."""
    lower = list(dict.fromkeys(net for group in groups for dev in group for net in dev.dropped()))
    upper = list(dict.fromkeys(g for group in groups for dev in group for g in dev.gates))
    if not pmos and "VSS" not in lower:
        lower.insert(0, "VSS")
    lower, upper = channel(lower, su_last=True), channel(upper, su_last=False)
    for i, net in enumerate(lower):
        if net:
            tracks.add(name + "S", net, y0 + 0.4 + CHANNEL_PITCH * i, x0 if net.startswith("VSS~") else None)
    yd = y0 + 0.4 + CHANNEL_PITCH * len(lower) + 0.25
    wmax = max(dev.height for group in groups for dev in group)
    yu = yd + wmax + 0.55 + 0.45
    for i, net in enumerate(upper):
        if net:
            tracks.add(name + "G", net, yu + CHANNEL_PITCH * i, x0 if net.startswith("VSS~") else None)
    x = x0
    for group in groups:
        gx0 = x
        for dev in group:
            dx = x
            gates, ties = [], []
            ybar = yd + dev.height + 0.335          # the gate bar's contacts
            for k, net in enumerate(dev.regions):
                size = SD if net else 0.30
                strips = dev.strips_at(yd, k)
                for ys in strips:
                    box(DIFF, dx, ys, dx + size, ys + dev.w)
                if net:
                    xc = dx + size / 2
                    ends = [diff_contacts_column(xc, ys, ys + dev.w) for ys in strips]
                    low, high = ends[0][0], ends[-1][1]
                    box(MET1, xc - STUB_HALF, low - 0.06, xc + STUB_HALF, high + 0.06)
                    if k in dev.tied:            # up to a contact on the bar above
                        box(MET1, xc - STUB_HALF, high, xc + STUB_HALF, ybar)
                        ties.append(xc)
                    else:
                        tracks.drop(name + "S", net, xc, high + 0.06)
                dx += size
                if k + 1 < len(dev.regions):
                    strips = dev.strips_at(yd, k, gate=True)
                    for ys in strips:
                        box(DIFF, dx, ys, dx + dev.l, ys + dev.w)
                    box(POLY, dx, strips[0] - 0.13, dx + dev.l, yd + dev.height + 0.12)
                    gates.append(dx)
                    dx += dev.l
            k, mids = 0, []
            while k < len(gates):                # a bar for each run of fingers on one gate net
                j = k
                while j + 1 < len(gates) and dev.gates[j + 1] == dev.gates[k]:
                    j += 1
                mid = (gates[k] + gates[j] + dev.l) / 2
                bar0, bar1 = min(gates[k], mid - 0.165), max(gates[j] + dev.l, mid + 0.165)
                box(POLY, bar0, yd + dev.height + 0.12, bar1, yd + dev.height + 0.5)
                poly_contact(mid, ybar)
                tracks.drop(name + "G", dev.gates[k], mid, ybar)
                mids.append(mid)
                k = j + 1
            for xc in ties:                      # the diode's drains on the bar
                if all(abs(xc - xm) > 0.5 for xm in mids):
                    poly_contact(xc, ybar)
            x = dx + 0.6
        gx1 = x - 0.6
        if group[0].lvt:
            box(LVTN, gx0 - 0.18, yd - 0.18, gx1 + 0.18, yd + wmax + 0.18)
        x += 1.5
    box(PSDM if pmos else NSDM, x0 - 0.125, yd - 0.125, x - 2.1 + 0.125, yd + wmax + 0.125)
    TAP_ROWS.append((x - 2.1, yd - 0.645, pmos))      # under the diffusion, on the channel's side
    return yu + CHANNEL_PITCH * len(upper) + 0.2


# ---- 2a. The PMOS cascodes on VBPC, pfet_01v8_lvt (MCkD: the DAC's bit k; MCF, MCH its fixed
# and half groups). A cascode's drain is a p+ diffusion in VDD's well on a node held against
# VSS (a DAC group's C node, switched onto ITRIM; NA; VNC), and a rising supply injects its
# junction capacitance times dVDD/dt there. So each group is one run of fingers with its
# sources at the ends, and every drain is one contact column shared by two units: half a
# unit's contact row a unit (a group of one keeps its own). Grouped by nets, not matched: a
# cascode's mismatch barely moves its group's current.
# MC1 (P1 to NA, w=0.42 l=2, 127 units) is 32 fingers across four strips, the bottom strip a
# finger short, in a row of its own next to MP1:MP2: P1's sources in one channel, with a
# blank track beside them. Above it three rows of w=0.84 l=1: MCF, MC2D and MV1C (VNC at
# the end by the bus, between VSS shields); MC6D and MC5D; the small groups and MCB, the
# VBPC diode (its inner drains tied to the bar).
PCASC = dict(w=0.84, l=1.0, gate="VBPC")
MC1_ROW = [[Mos("MC1", 0.42, 2.0, fingers(32, "P1", "NA"), "VBPC", strips=4, short=1)]]
PCASC_ROWS = [
    [[Mos("MCF", regions=fingers(76, "DPF", "DCF"), **PCASC),
      Mos("MC2D", regions=fingers(4, "DP2", "DC2"), **PCASC),
      Mos("MV1C", regions=fingers(16, "VNCP", "VNC"), **PCASC)]],
    [[Mos("MC6D", regions=fingers(64, "DP6", "DC6"), **PCASC),
      Mos("MC5D", regions=fingers(32, "DP5", "DC5"), **PCASC)]],
    [[Mos("MC4D", regions=fingers(16, "DP4", "DC4"), **PCASC),
      Mos("MC3D", regions=fingers(8, "DP3", "DC3"), **PCASC),
      Mos("MC1D", regions=fingers(2, "DP1", "DC1"), **PCASC),
      Mos("MC0D", regions=fingers(1, "DP0", "DC0"), **PCASC),
      Mos("MCH", regions=fingers(1, "DPH", "DCH"), **PCASC),
      Mos("MCB", regions=fingers(11, "Q", "VBPC"), diode=True, **PCASC)]],
]
PCASC_UNITS = {"MC1": 127, "MV1C": 16, "MCB": 11, "MCF": 76, "MCH": 1,   # the schematic's m
               **{f"MC{k}D": 2 ** k for k in range(7)}}
assert {dev.name: dev.units for row in [MC1_ROW] + PCASC_ROWS for group in row for dev in group} == PCASC_UNITS


# ---- 2b. MP1:MP2, the reference's own mirror on VBPR: pfet_01v8_lvt w=4.45 l=8, 24 fingers
# each. A pair of fingers shares its drain (P1 for MP1, VBPR for MP2, the diode) between
# two VDD sources; each row is six pairs, alternating, with a dummy finger (gate on VDD) at
# each end, and the next row starts with the other device: ABABAB over BABABA, so both have
# one centroid. All working gates are on VBPR, one bar; MP2's drains (the diode) are tied
# up to it on the spot, so P1's tracks have only VDD beside them (P1 is kept light).
MP_ROWS = 4
MP_DRAIN = {"A": "P1", "B": "VBPR"}


def mp_row(r):
    pairs = "AB" * 3 if r % 2 == 0 else "BA" * 3
    regions = ["VDD", "VDD"]
    for p in pairs:
        regions += [MP_DRAIN[p], "VDD"]
    regions.append("VDD")
    gates = ["VDD"] + ["VBPR"] * (2 * len(pairs)) + ["VDD"]
    return [[Mos("MP", 4.45, 8.0, regions, gates, diode=True)]]


# ---- 2c. MV1:MV3 = 4:2 fingers (w=3.36 l=8 on VBPR) in one diffusion, VNCP VNC2 VNCP (common
# centroid), a dummy finger at each end; MLB (VBPC's linear device); the PD inverter's PMOS
# and the pull-ups on the three PMOS gate lines.
PV_ROW = [
    [Mos("MV", 3.36, 8.0, ["VDD", "VDD", "VNCP", "VDD", "VNC2", "VDD", "VNCP", "VDD", "VDD"],
         ["VDD"] + ["VBPR"] * 6 + ["VDD"]),
     Mos("MLB", 0.42, 4.5, ["VDD", "Q"], "VBPC")],
    [Mos("IPDP", 0.84, 0.15, ["VDD", "PDB"], "PD", lvt=False),
     Mos("PU1", 0.42, 0.15, ["VDD", "VBPR"], "PDB", lvt=False),
     Mos("PU2", 0.84, 0.15, ["VDD", "VBP"], "PDB", lvt=False),
     Mos("PU3", 0.42, 0.15, ["VDD", "VBPC"], "PDB", lvt=False)],
]

# ---- 2d. The DAC's switches (lvt), the bit inverters' PMOS, and MS2 (four w=0.42 l=15 in
# series, gate VNC) under its power-down switch MS2P; MS2's SU end by the bus.
BITS = [f"D{k}" for k in range(7)] + ["HALF"]
TAGS = [str(k) for k in range(7)] + ["H"]
SWITCH = dict(w=0.42, l=0.35)
SWITCH_FINGERS = [1, 1, 1, 1, 2, 4, 8, 1]          # bits 0..6, HALF
PMOS_ROW = [
    [Mos("MSF", regions=fingers(8, "DCF", "ITRIM"), gate="VSS", **SWITCH)]
    + [Mos(f"MT{t}", regions=fingers(n, f"DC{t}", "ITRIM"), gate=f"DB{t}", **SWITCH) for t, n in zip(TAGS, SWITCH_FINGERS)]
    + [Mos(f"MD{t}", regions=fingers(n, f"DC{t}", "VSS"), gate=f"DD{t}", **SWITCH) for t, n in zip(TAGS, SWITCH_FINGERS)],
    [Mos(f"IPDB{t}", 0.84, 0.15, ["VDD", f"DB{t}"], b, lvt=False) for t, b in zip(TAGS, BITS)]
    + [Mos(f"IPDD{t}", 0.84, 0.15, ["VDD", f"DD{t}"], f"DB{t}", lvt=False) for t in TAGS]
    + [Mos("MS2P", 0.42, 0.15, ["VDD", "S0"], "PD", lvt=False),
       Mos("MS2", 0.42, 15.0, ["S0", None, None, None, "SU"], "VNC", lvt=False)],
]

# ---- 2e. NMOS: VNC's diode MV2 (lvt); the bit inverters' NMOS, the PD inverter's NMOS, the
# pull-downs on NA and VNC, VNC2's diode MV4, then SU's devices (MS4, MS5, MS1, the pull-down
# PN1; MS3, lvt) at the right end, by the bus.
NMOS_ROW = [
    [Mos("MV2", 0.84, 2.0, ["VSS", "VNC"], "VNC")],
    [Mos(f"INDB{t}", 0.42, 0.15, ["VSS", f"DB{t}"], b, lvt=False) for t, b in zip(TAGS, BITS)]
    + [Mos(f"INDD{t}", 0.42, 0.15, ["VSS", f"DD{t}"], f"DB{t}", lvt=False) for t in TAGS]
    + [Mos("IPDN", 0.42, 0.15, ["VSS", "PDB"], "PD", lvt=False),
       Mos("PN2", 0.42, 0.15, ["VSS", "NA"], "PD", lvt=False),
       Mos("PN3", 0.42, 0.15, ["VSS", "VNC"], "PD", lvt=False),
       Mos("MV4", 0.42, 12.0, ["VSS", "VNC2"], "VNC2", lvt=False),
       Mos("MS4", 0.42, 2.0, ["VSS", "VBPC"], "SU", lvt=False),
       Mos("MS5", 0.7, 1.0, ["VSS", "VBP"], "SU", lvt=False),
       Mos("MS1", 0.42, 1.0, ["VSS", "VBPR"], "SU", lvt=False),
       Mos("PN1", 0.42, 0.15, ["VSS", "SU"], "PD", lvt=False)],
    [Mos("MS3", 0.42, 6.0, ["VSS", "SU"], "VNC")],
]

# ---- 2f. NMOS cascodes, nfet_01v8_lvt l=1: on VNC, w=10, MNC1 (8 fingers), MNC2 (64, half
# in each row), MNC3 (16) and MB3 (1); the narrow second cascodes on VNC2, w=2, MNC2B (4)
# above MNC2 and MNC3B (8) above MNC3.
NCASC, NCASC2 = dict(w=10.0, l=1.0), dict(w=2.0, l=1.0)
NCASC_ROWS = [
    [[Mos("MNC1", regions=fingers(8, "NM1", "NA"), gate="VNC", **NCASC),
      Mos("MNC2", regions=fingers(32, "NM2", "X2"), gate="VNC", **NCASC),
      Mos("MNC2B", regions=fingers(4, "X2", "VBPR"), gate="VNC2", **NCASC2)]],
    [[Mos("MNC3", regions=fingers(16, "NM3", "X3"), gate="VNC", **NCASC),
      Mos("MNC2", regions=fingers(32, "NM2", "X2"), gate="VNC", **NCASC),
      Mos("MNC3B", regions=fingers(8, "X3", "VBP"), gate="VNC2", **NCASC2),
      Mos("MB3", regions=["NB", "VBPC"], gate="VNC", **NCASC)]],
]

# ============================================================================
# 3. MN1:MN2:MN3:MB2, nfet_01v8_lvt w=5 l=0.25 fingers
# ============================================================================
# A cell is 8 fingers (MN1: 12 cells, MN2: 96, MN3: 24, MB2: 1). 7 rows of 19 cells,
# point-symmetric about MB2 on the centre, every other group in mirrored pairs; a
# two-finger dummy cell (all on VSS) at each end of each row.
MN_CELLS = {"MN1": ("VSS", "NM1"), "MN2": ("NS", "NM2"), "MN3": ("VSS", "NM3"), "MB2": ("VSS", "NB")}
MN_ROWS, MN_COLS = 7, 19
MN_PLAN = common_centroid(MN_ROWS, MN_COLS, {(3, 9): "MB2"},
                          OrderedDict([("MN2", 48), ("MN3", 12), ("MN1", 6)]))


def mn_row(r):
    cells = [Mos("DUMMY", 5.0, 0.25, ["VSS"] * 3, "VSS")]
    for group in MN_PLAN[r]:
        cells.append(Mos(group, 5.0, 0.25, fingers(8, *MN_CELLS[group]), "NA"))
    cells.append(Mos("DUMMY", 5.0, 0.25, ["VSS"] * 3, "VSS"))
    return [cells]


# ============================================================================
# 4. R1 (res_high_po) and the start-up MIM
# ============================================================================
def resistor(x, yc, width, length):
    """A horizontal res_high_po strip: body `length` long between heads 2.08 long, each with
    slot licons 0.19 x 2.0 (two in a 1.41 strip). Returns the heads' centres."""
    x1 = x + length + 2 * 2.08
    box(POLY, x, yc - width / 2, x1, yc + width / 2)
    box(POLYRES, x + 2.08, yc - width / 2, x1 - 2.08, yc + width / 2)
    box(NPC, x - 0.095, yc - width / 2 - 0.095, x1 + 0.095, yc + width / 2 + 0.095)
    rpm_half = max(width / 2 + 0.2, 0.635)
    box(RPM, x - 0.2, yc - rpm_half, x1 + 0.2, yc + rpm_half)
    box(PSDM, x - 0.3, yc - rpm_half - 0.1, x1 + 0.3, yc + rpm_half + 0.1)
    slots = [0.0] if width < 1 else [-0.355, 0.355]
    heads = []
    for h0, h1 in ((x, x + 2.08), (x1 - 2.08, x1)):
        inner = h1 if h0 == x else h0
        s0, s1 = (inner - 2.0, inner) if h0 == x else (inner, inner + 2.0)
        for dy in slots:
            box(LICON, s0, yc + dy - 0.095, s1, yc + dy + 0.095)
        l0, l1 = (h0, h1 + 0.08) if h0 == x else (h0 - 0.08, h1)
        box(LI, l0, yc - width / 2, l1, yc + width / 2)
        rows = [0.0] if width < 1 else [-0.54, -0.18, 0.18, 0.54]
        centre = (s0 + s1) / 2
        for dy in rows:
            for k in range(6):
                square(MCON, centre + 0.36 * (k - 2.5), yc + dy, 0.17)
        half = max(width / 2 - 0.03, 0.145)
        box(MET1, centre - 1.05, yc - half, centre + 1.05, yc + half)
        heads.append(centre)
    return heads, x1


def resistor_row(x1, y0):
    """R1 (NS to VSS, w=1.41 l=26) ending at x1, one straight strip as in the schematic: the
    kit's model adds a head and 0.25 um of length to each instance, so R1 drawn as two strips
    read 4.6% more. Its ends rise on met1 to a channel above it. Returns the top edge."""
    y1 = y0 + 1.2
    (r1_ns, r1_vss), _ = resistor(x1 - 26.0 - 2 * 2.08, y1, 1.41, 26.0)
    yt = y1 + 0.905 + 0.9
    for i, net in enumerate(["NS", "VSS"]):
        tracks.add("r", net, yt + CHANNEL_PITCH * i)
    for x, net in ((r1_ns, "NS"), (r1_vss, "VSS")):
        tracks.drop("r", net, x, y1 + 0.675)
    return yt + CHANNEL_PITCH * 2 + 0.2


CAP_SIDE = 7.0


def mim(x1, y0):
    """cap_mim_m3_1 7 x 7 ending at x1: bottom plate (met3) on SU, reached by via2s left of
    the capm, towards the devices; top plate (met4) on PDB, run right on met4 to the PDB
    trunk. Returns the met4 strap's y."""
    x0, y1 = x1 - CAP_SIDE, y0 + CAP_SIDE
    box(CAPM, x0, y0, x1, y1)
    box(MET3, x0 - 1.4, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    box(MET4, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    for i in range(8):
        for j in range(8):
            square(VIA3, x0 + 0.7 + 0.8 * i, y0 + 0.7 + 0.8 * j, 0.2)
    ysu = y0 + 0.5
    for k in range(2):
        square(VIA2, x0 - 0.6 - 0.4 * k, ysu, 0.2)
    box(MET2, x0 - 1.2, ysu - 0.18, x0 - 0.3, ysu + 0.18)
    tracks.add("cap", "SU", ysu, shield_from=x0 - 1.0)
    return y0 + 4.0


# ============================================================================
# The floorplan, bottom to top
# ============================================================================
# Every block ends at XEND, by the bus, so that its tracks run out to the bus no farther
# than they must; the widest block starts at X0.
MIRROR_WIDTH = (MIRROR_COLS + 1) * UNIT_PITCH_X + UNIT_W
ROWS = [mn_row(0), *NCASC_ROWS, NMOS_ROW, PMOS_ROW, PV_ROW, mp_row(0), MC1_ROW, *PCASC_ROWS]
X0 = 1.0
XEND = X0 + max([MIRROR_WIDTH] + [row_length(groups) for groups in ROWS])
XRIGHT = XEND + 0.5
XBUS = XRIGHT + 2.5


def row_at_end(name, y0, groups, pmos):
    """A row of plain devices ending at XEND."""
    return device_row(name, XEND - row_length(groups), y0, groups, pmos)


# NMOS, on the substrate: R1, the MN array, the cascode rows, the row of small devices
y = 0.0
y = resistor_row(XEND - 20.0, y) + 0.6
nmos_bottom = y
for r in range(MN_ROWS):
    y = row_at_end(f"n{r}", y, mn_row(r), pmos=False)
for r, groups in enumerate(NCASC_ROWS):
    y = row_at_end(f"nc{r}", y, groups, pmos=False)
y = row_at_end("nr", y, NMOS_ROW, pmos=False)
nmos_top = y
ycap = y + 0.5                              # CSU by the start-up devices, under the nwell
y = ycap + CAP_SIDE + 0.8
nwell_bottom = y                            # PMOS, in one nwell: the rows, the arrays
y = row_at_end("pr", y + 0.5, PMOS_ROW, pmos=True)
y = row_at_end("pv", y, PV_ROW, pmos=True)
for r in range(MP_ROWS):
    y = row_at_end(f"p{r}", y, mp_row(r), pmos=True)
y = row_at_end("c1", y, MC1_ROW, pmos=True)          # MC1 by MP1, the two ends of P1
for r, groups in enumerate(PCASC_ROWS):
    y = row_at_end(f"pc{r}", y, groups, pmos=True)
y = mirror_array(XEND - MIRROR_WIDTH, y + 0.5)
nwell_top = y + 1.0
ycap_strap = mim(XBUS - 1.8, ycap)

# taps: nwell (VDD) and substrate (VSS) strips down the left side, tied by the supply tracks
XTAP = X0 - 1.8
tap_strip(XTAP, nwell_bottom + 0.5, nwell_top - 0.5, nwell=True)
tap_strip(XTAP, nmos_bottom, nmos_top, nwell=False)
for x1, yc, nwell in TAP_ROWS:
    tap_row(XTAP - 0.205, x1, yc, nwell)
for (row, net), (yt, xs) in tracks.lines.items():
    if net == "VDD" and nwell_bottom < yt < nwell_top or net == "VSS" and nmos_bottom < yt < nmos_top:
        tracks.land(row, net, XTAP)
box(NWELL, XTAP - 0.6, nwell_bottom, XRIGHT + 0.5, nwell_top)

# The bus: a met3 trunk for each net, left to right in this order (SU by the devices, PDB
# next to it for CSU's strap, the supplies, then by where each net starts); a column is
# shared by nets whose spans do not meet, and the quiet and light nets (VNC, VNC2, SU,
# P1) keep the columns beside theirs blank.
spans = defaultdict(lambda: [1e9, -1e9])
for (row, net), (yt, xs) in tracks.lines.items():
    if xs:
        lo_hi = spans[base(net)]
        lo_hi[0], lo_hi[1] = min(lo_hi[0], yt), max(lo_hi[1], yt)
spans["PDB"][0] = min(spans["PDB"][0], ycap_strap)
spans["PDB"][1] = max(spans["PDB"][1], ycap_strap)
TRUNK_PITCH = 0.7
columns = []          # for each column, the spans it holds (blank ones too)
trunk_x = {}


def fits(col, lo, hi):
    return col < 0 or col >= len(columns) or all(h + 1.5 < lo or hi + 1.5 < l for l, h in columns[col])


for net in sorted(spans, key=lambda n: (n != "SU", n != "PDB", n not in ("VDD", "VSS"), spans[n][0], n)):
    lo, hi = spans[net]
    quiet = net in QUIET or net in LIGHT
    col = next(c for c in range(len(columns) + 3) if fits(c, lo, hi) and (not quiet or fits(c - 1, lo, hi) and fits(c + 1, lo, hi)))
    for c in ([col - 1, col, col + 1] if quiet else [col]):
        if c >= 0:
            while len(columns) <= c:
                columns.append([])
            columns[c].append((lo, hi))
    trunk_x[net] = XBUS + TRUNK_PITCH * col
    box(MET3, trunk_x[net] - 0.2, lo - 0.3, trunk_x[net] + 0.2, hi + 0.3)
for (row, net), (yt, xs) in tracks.lines.items():
    if not xs:
        continue
    xt = trunk_x[base(net)]
    box(MET2, min(xs) - 0.2, yt - TRACK_W / 2, xt + 0.2, yt + TRACK_W / 2)
    box(MET2, xt - 0.2, yt - 0.18, xt + 0.2, yt + 0.18)
    square(VIA2, xt, yt, 0.2)

# CSU's top plate to the PDB trunk on met4
xp = trunk_x["PDB"]
box(MET4, XBUS - 4.0, ycap_strap - 0.5, xp + 0.25, ycap_strap + 0.5)
square(VIA3, xp, ycap_strap, 0.2)

# ports: a label on each port's trunk, at its top end
for port in PORTS:
    top.shapes(layout.layer(*MET3_LABEL)).insert(db.Text(port, db.Trans(nm(trunk_x[port]), nm(spans[port][1]))))

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/opabias_core.gds"
    layout.write(out)
    bbox = top.dbbox()
    print(f"opabias_core: {bbox.width():.1f} x {bbox.height():.1f} um = {bbox.width() * bbox.height():.0f} um2, "
          f"{len(columns)} bus columns, written to {out}")
