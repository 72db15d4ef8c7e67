"""opabias_core layout: the reference core (beta multiplier, start-up, cascode bias, trim DAC).

Run by KLayout's Python (`$PYTHON_EXE layout/opabias_core.py OUT.gds`). Every device is
drawn from the kit's layers (sky130A.map); the wiring is this script's own straight runs.

Floorplan (y grows upwards; the bus of met3 trunks runs up the right side):

    +----------------------------------------------------------------+-----+
    | PMOS mirror units: the 7 x 75 common-centroid array in its ring |     |
    |   of dummies (77 x 9: full units at the row ends, one-gate units|     |
    |   below and above); a tap row in each gap; lvt, nwell           |     |
    +----------------------------------------------------------------+     |
    | PMOS cascodes on VBPC: 3 x 153 common-centroid array, a dummy   |  b  |
    |   at each end of each row; tap rows in the channels             |  u  |
    +----------------------------------------------------------------+  s  |
    | DAC switches (lvt) | bit-inverter PMOS | start-up pull-up MS2    |     |
    +----------------------------------------------------------------+     |
    |                                                 CSU (MIM 7 x 7)|     |
    | NMOS cascodes, bias diodes (lvt) | bit-inverter NMOS, MV4, MS4,  |     |
    |   MS1 (regular Vt) | MS3: SU's devices by the bus               |     |
    | MN1:MN2 = 1:8: 6 rows of 18 common-centroid cells of 8 fingers, |     |
    |   a two-finger dummy cell at each end of each row               |     |
    | RB 100 kOhm, one straight strip                                 |     |
    |            R1 6 kOhm, one straight strip                        |     |
    +----------------------------------------------------------------+-----+

Wiring: li1 and mcon make the contacts; met1 runs vertically from a contact to its track;
met2 tracks run horizontally, one for each net of a row or channel, out to the bus on the
right; met3 trunks of the bus join a net's tracks; met4 takes CSU's top plate to VDD. Ports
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

PORTS = ["VDD", "VSS", "D0", "D1", "D2", "D3", "D4", "D5", "D6", "HALF", "ITRIM", "VBP", "VBPC"]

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


def mcon_column(x, y0, y1):
    """mcons (pitch 0.36) centred on x along y0..y1 of an li strip; returns the outermost mcon edges."""
    count = max(1, int((y1 - y0 - 0.17) / 0.36 + 1e-6) + 1)
    first = (y0 + y1) / 2 - (count - 1) * 0.18
    for k in range(count):
        square(MCON, x, first + 0.36 * k, 0.17)
    return first - 0.085, first + 0.36 * (count - 1) + 0.085


def diff_contacts_column(x, y0, y1):
    """licons (pitch 0.34) centred on x over diffusion y0..y1, their li strip and mcons."""
    count = max(1, int((y1 - y0 - 0.08 - 0.17) / 0.34 + 1e-6) + 1)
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
    mcon_column(x, y0 + 0.04, y1 - 0.04)
    box(MET1, x - STUB_HALF, y0, x + STUB_HALF, y1)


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
# (100 fF of CSU against its load) has blank slots beside it and the shortest runs.
QUIET = ("VNC", "VNC2")


def channel(nets, su_last):
    """A channel's track order: VNC and VNC2 between VSS shields, SU with a blank slot
    (None) beside it, next to the devices (last in a lower channel, first in an upper)."""
    out, k = [], 0
    for net in nets:
        if net in QUIET:
            if not out or not out[-1].startswith("VSS~"):
                k += 1
                out.append(f"VSS~{k}")
            k += 1
            out += [net, f"VSS~{k}"]
        elif net != "SU":
            out.append(net)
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

# mirror groups: (middle net, drain net, gate net); sources on VDD except HALF's second unit
GROUPS = OrderedDict([
    ("MP1", ("P1M", "P1", "VBP")), ("MP2", ("P2M", "P2", "VBP")),
    ("MV1", ("VNCM", "VNC", "VBP")), ("MV3", ("VNC2M", "VNC2", "VBP")),
    ("MB1", ("XBM", "XB", "XB")), ("MUF", ("DPFM", "DPF", "VBP")),
    *[(f"MU{k}", (f"DP{k}M", f"DP{k}", "VBP")) for k in range(7)],
    ("MUH1", ("DPH1M", "DPH1", "VBP")), ("MUH2", ("DPHM", "DPH", "VBP")),
    ("DUMMY", ("VDD", "VDD", "VDD")),
])
SOURCE = defaultdict(lambda: "VDD", {"MUH2": "DPH1"})
BAND_A = ["VDD", "DPH1"] + [GROUPS[g][0] for g in GROUPS if g != "DUMMY"]
BAND_B = ["VBP", "VDD"] + channel([GROUPS[g][1] for g in GROUPS if g not in ("DUMMY", "MV1", "MV3")]
                                  + ["VNC2", "VNC"], True)[:-1]      # VNC on the top slot, nothing above


def spread(counts, cells):
    """Group names in order, each group's entries spread evenly over `cells` places; each
    group starts at its own phase, so that groups of equal size interleave."""
    phases = [(i + 1) / (len(counts) + 1) for i in range(len(counts))]
    order = sorted(((k + phases[i]) * cells / n, i, g) for i, (g, n) in enumerate(counts.items()) for k in range(n))
    return [g for _, _, g in order]


def common_centroid(rows, cols, fixed, pairs):
    """A rows x cols plan, point-symmetric about its centre: each entry of `pairs` (group:
    count of pairs) takes a cell and its mirror image; `fixed` gives cells by hand as
    {(r, c): group}, each with its mirror set too unless given."""
    plan = [[None] * cols for _ in range(rows)]
    for (r, c), g in fixed.items():
        plan[r][c] = g
    half = [(r, c) for r in range(rows) for c in range(cols) if (r, c) < (rows - 1 - r, cols - 1 - c)]
    free = [(r, c) for r, c in half if plan[r][c] is None and plan[rows - 1 - r][cols - 1 - c] is None]
    assert len(free) == sum(pairs.values()), (len(free), sum(pairs.values()))
    for (r, c), g in zip(free, spread(pairs, len(free))):
        plan[r][c] = plan[rows - 1 - r][cols - 1 - c] = g
    assert all(all(row) for row in plan)
    return plan


# 7 x 75 = 525 places: 523 units and two spare dummies at the far corners. MU0 sits on the
# centre; the odd units of MP1 and MP2 take the centre's two neighbours, HALF's two units
# the next two; every other group is in mirrored pairs.
MIRROR_ROWS, MIRROR_COLS = 7, 75
MIRROR_PLAN = common_centroid(MIRROR_ROWS, MIRROR_COLS, {
    (3, 37): "MU0", (3, 36): "MP1", (3, 38): "MP2", (3, 35): "MUH1", (3, 39): "MUH2",
    (0, 0): "DUMMY", (6, 74): "DUMMY",
}, OrderedDict([("MP1", 63), ("MP2", 63), ("MUF", 38), ("MB1", 24), ("MU6", 32), ("MU5", 16),
                ("MU4", 8), ("MV1", 4), ("MV3", 4), ("MU3", 4), ("MU2", 2), ("MU1", 1)]))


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
                tracks.add(row + "B", net, y + 2 * SD + UNIT_L + 0.6 + TRACK_PITCH * i,
                           x0 if net.startswith("VSS~") else None)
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
# 2. PMOS cascode array: pfet_01v8_lvt w=0.42 l=2 on VBPC
# ============================================================================
# A unit is a vertical strip 0.42 wide: source row, gate (l=2), drain row. The gate is one
# poly strip along the whole row, contacted at both ends. Sources drop to the channel
# below the row (the groups' drain nets of the mirror), drains rise to the channel above.
# Dummies at the ends of each row have source, gate and drain on VBPC.
CASC_W, CASC_L = 0.42, 2.0
CASC_H = 2 * SD + CASC_L
CASC_PITCH = 0.8
CASC_LANE = 0.21
CASC_ROWS, CASC_COLS = 3, 153
CASCODES = OrderedDict([
    ("MC1", ("P1", "NA")), ("MC2", ("P2", "VBP")), ("MCF", ("DPF", "DCF")),
    *[(f"MC{k}D", (f"DP{k}", f"DC{k}")) for k in range(7)],
    ("MCH", ("DPH", "DCH")), ("DUMMY", ("VBPC", "VBPC")),
])
CASC_S = [s for s, _ in CASCODES.values()]
CASC_D = [d for _, d in CASCODES.values()]
# 3 x 153 = 459 places: 458 cascodes and a spare dummy on the centre; the odd ones of MC1
# and MC2 beside it, then the single cascodes of bit 0 and of HALF.
CASC_PLAN = common_centroid(CASC_ROWS, CASC_COLS, {
    (1, 76): "DUMMY", (1, 75): "MC1", (1, 77): "MC2", (1, 74): "MC0D", (1, 78): "MCH",
}, OrderedDict([("MC1", 63), ("MC2", 63), ("MCF", 38), ("MC6D", 32), ("MC5D", 16), ("MC4D", 8),
                ("MC3D", 4), ("MC2D", 2), ("MC1D", 1)]))
CHANNEL_PITCH = 0.5


def cascode_array(x0, y0):
    """Channels and rows, bottom to top. Returns the top edge."""
    cols = CASC_COLS + 2
    x1 = x0 + (cols - 1) * CASC_PITCH + CASC_W
    y = y0 + 0.4
    lower = "c0S"
    for i, net in enumerate(CASC_S):
        tracks.add(lower, net, y + CHANNEL_PITCH * i)
    TAP_ROWS.append((x1 + 1.0, y + CHANNEL_PITCH * (len(CASC_S) - 1) / 2, True))
    y += CHANNEL_PITCH * len(CASC_S) + 0.2
    for r in range(CASC_ROWS):
        upper = f"c{r}D"
        yu = y + CASC_H + 0.55
        for i, net in enumerate(CASC_D):
            tracks.add(upper, net, yu + CHANNEL_PITCH * i)
        groups = ["DUMMY"] + CASC_PLAN[r] + ["DUMMY"]
        for c, group in enumerate(groups):
            x = x0 + c * CASC_PITCH
            s, d = CASCODES[group]
            box(DIFF, x, y, x + CASC_W, y + CASC_H)
            if c == 0:
                box(PSDM, x0 - 0.2, y - 0.15, x1 + 0.2, y + CASC_H + 0.15)
                box(LVTN, x0 - 0.3, y - 0.15, x1 + 0.3, y + CASC_H + 0.15)
            for yc, net, row, up in ((y + 0.145, s, lower, False), (y + CASC_H - 0.145, d, upper, True)):
                square(LICON, x + CASC_LANE, yc, 0.17)
                box(LI, x + 0.045, yc - 0.095, x + 0.375, yc + 0.095)
                square(MCON, x + CASC_LANE, yc, 0.17)
                tracks.drop(row, net, x + CASC_LANE, yc + (-0.145 if up else 0.145))
        xl, xr = x0 - 0.7, x0 + (cols - 1) * CASC_PITCH + CASC_W + 0.7
        box(POLY, xl, y + SD, xr, y + SD + CASC_L)
        for xc in (xl + 0.185, xr - 0.185):
            poly_contact(xc, y + SD + CASC_L / 2)
            tracks.drop(upper, "VBPC", xc, y + SD + CASC_L / 2)
        y = yu + CHANNEL_PITCH * len(CASC_D) + 0.2
        TAP_ROWS.append((x1 + 1.0, y - 0.1, True))
        if r + 1 < CASC_ROWS:
            lower = f"c{r + 1}S"
            for i, net in enumerate(CASC_S):
                tracks.add(lower, net, y + CHANNEL_PITCH * i)
            y += CHANNEL_PITCH * len(CASC_S) + 0.2
    return y


# ============================================================================
# 3. Rows of plain devices: horizontal diffusion, vertical gate fingers
# ============================================================================
# A device is a run of regions (contacted source/drain 0.29 long, or uncontacted 0.30
# between the gates of a series stack) and gates; its gates are joined by a poly bar above
# the diffusion, contacted in the bar's middle. Region stubs drop to the row's lower
# channel, the gate stub rises to its upper channel.
class Mos:
    def __init__(self, name, w, l, regions, gate, lvt=True):
        self.name, self.w, self.l, self.regions, self.gate, self.lvt = name, w, l, regions, gate, lvt

    @property
    def length(self):
        return sum(SD if net else 0.30 for net in self.regions) + self.l * (len(self.regions) - 1)


def fingers(n, source, drain):
    """Regions of an n-finger device with alternating source and drain."""
    return [source if k % 2 == 0 else drain for k in range(n + 1)]


def device_row(name, x0, y0, groups, pmos):
    """groups: lists of devices, each list under one threshold implant (lvt or not), 1.5 um
    apart. Returns the top edge."""
    lower = list(dict.fromkeys(net for group in groups for dev in group for net in dev.regions if net))
    upper = list(dict.fromkeys(dev.gate for group in groups for dev in group))
    if not pmos and "VSS" not in lower:
        lower.insert(0, "VSS")
    lower, upper = channel(lower, su_last=True), channel(upper, su_last=False)
    for i, net in enumerate(lower):
        if net:
            tracks.add(name + "S", net, y0 + 0.4 + CHANNEL_PITCH * i, x0 if net.startswith("VSS~") else None)
    yd = y0 + 0.4 + CHANNEL_PITCH * len(lower) + 0.25
    wmax = max(dev.w for group in groups for dev in group)
    yu = yd + wmax + 0.55 + 0.45
    for i, net in enumerate(upper):
        if net:
            tracks.add(name + "G", net, yu + CHANNEL_PITCH * i, x0 if net.startswith("VSS~") else None)
    x = x0
    for group in groups:
        gx0 = x
        for dev in group:
            dx = x
            gates = []
            for k, net in enumerate(dev.regions):
                size = SD if net else 0.30
                box(DIFF, dx, yd, dx + size, yd + dev.w)
                if net:
                    low, high = diff_contacts_column(dx + size / 2, yd, yd + dev.w)
                    box(MET1, dx + size / 2 - STUB_HALF, low - 0.06, dx + size / 2 + STUB_HALF, high + 0.06)
                    tracks.drop(name + "S", net, dx + size / 2, high + 0.06)
                dx += size
                if k + 1 < len(dev.regions):
                    box(DIFF, dx, yd, dx + dev.l, yd + dev.w)
                    box(POLY, dx, yd - 0.13, dx + dev.l, yd + dev.w + 0.12)
                    gates.append(dx)
                    dx += dev.l
            mid = (gates[0] + gates[-1] + dev.l) / 2
            bar0, bar1 = min(gates[0], mid - 0.165), max(gates[-1] + dev.l, mid + 0.165)
            box(POLY, bar0, yd + dev.w + 0.12, bar1, yd + dev.w + 0.5)
            poly_contact(mid, yd + dev.w + 0.335)
            tracks.drop(name + "G", dev.gate, mid, yd + dev.w + 0.335)
            x = dx + 0.6
        gx1 = x - 0.6
        if group[0].lvt:
            box(LVTN, gx0 - 0.18, yd - 0.18, gx1 + 0.18, yd + wmax + 0.18)
        x += 1.5
    box(PSDM if pmos else NSDM, x0 - 0.125, yd - 0.125, x - 2.1 + 0.125, yd + wmax + 0.125)
    TAP_ROWS.append((x - 2.1, yd - 0.645, pmos))      # under the diffusion, on the channel's side
    return yu + CHANNEL_PITCH * len(upper) + 0.2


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
    + [Mos("MS2", 0.42, 15.0, ["VDD", None, None, None, "SU"], "VNC", lvt=False)],
]
NMOS_ROW = [
    [Mos("MNC1", 5.0, 0.5, fingers(8, "NM1", "NA"), "VNC"), Mos("MNC2", 5.0, 0.5, fingers(8, "NM2", "X2"), "VNC"),
     Mos("MNC2B", 5.0, 0.5, fingers(8, "X2", "VBP"), "VNC2"),
     Mos("MV2", 0.42, 6.0, ["VSS", "VNC"], "VNC"),
     Mos("MB2", 0.42, 6.0, fingers(6, "VSS", "NB"), "VNC"), Mos("MB3", 0.42, 1.0, fingers(6, "NB", "VBPC"), "VNC2")],
    [Mos(f"INDB{t}", 0.42, 0.15, ["VSS", f"DB{t}"], b, lvt=False) for t, b in zip(TAGS, BITS)]
    + [Mos(f"INDD{t}", 0.42, 0.15, ["VSS", f"DD{t}"], f"DB{t}", lvt=False) for t in TAGS]
    + [Mos("MV4", 0.42, 12.0, ["VSS", "VNC2"], "VNC2", lvt=False), Mos("MS4", 0.42, 2.0, ["VSS", "VBPC"], "SU", lvt=False),
       Mos("MS1", 0.7, 1.0, ["VSS", "VBP"], "SU", lvt=False)],
    [Mos("MS3", 0.42, 6.0, ["VSS", "SU"], "VNC")],           # start-up: SU's devices at the right end, by the bus
]

# ============================================================================
# 4. MN1:MN2 = 1:8, nfet_01v8_lvt w=5 l=0.25 fingers
# ============================================================================
# A cell is 8 fingers (MN1: 12 cells, MN2: 96). 6 rows of 18 cells, point-symmetric: two
# MN1 cells a row, on diagonals, the rest MN2; a two-finger dummy cell (all on VSS) at each
# end of each row.
MN_CELLS = {"MN1": ("VSS", "NM1"), "MN2": ("NS", "NM2")}
MN1_AT = {0: (2, 11), 1: (5, 14), 2: (8, 17), 3: (0, 9), 4: (3, 12), 5: (6, 15)}


def mn_row(r):
    cells = [Mos("DUMMY", 5.0, 0.25, ["VSS"] * 3, "VSS")]
    for c in range(18):
        group = "MN1" if c in MN1_AT[r] else "MN2"
        cells.append(Mos(group, 5.0, 0.25, fingers(8, *MN_CELLS[group]), "NA"))
    cells.append(Mos("DUMMY", 5.0, 0.25, ["VSS"] * 3, "VSS"))
    return [cells]


# ============================================================================
# 5. res_high_po strips and the start-up MIM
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


def resistor_rows(x0, y0):
    """RB (XB to VBPC, w=0.35 l=100) and, below it, R1 (NS to VSS, w=1.41 l=25), each one
    straight strip as in the schematic: the kit's model adds a head and 0.25 um of length to
    each instance, so RB as four 25 um strips read 2.9% more (103.3 against 100.5 kOhm at
    tt) and R1 as two 4.6% more. Their ends rise on met1 to a channel above RB. Returns the
    top edge."""
    y1 = y0 + 1.2
    (r1_ns, r1_vss), _ = resistor(x0 + 40.0, y1, 1.41, 25.0)
    y2 = y1 + 0.905 + 0.84 + 0.635 + 0.5
    (rb_xb, rb_vbpc), _ = resistor(x0, y2, 0.35, 100.0)
    yt = y2 + 0.635 + 0.9
    for i, net in enumerate(["XB", "VBPC", "NS", "VSS"]):
        tracks.add("r", net, yt + CHANNEL_PITCH * i)
    for x, yc, net, half in ((rb_xb, y2, "XB", 0.145), (rb_vbpc, y2, "VBPC", 0.145),
                             (r1_ns, y1, "NS", 0.675), (r1_vss, y1, "VSS", 0.675)):
        tracks.drop("r", net, x, yc + half)
    return yt + CHANNEL_PITCH * 4 + 0.2


def mim(x1, y0):
    """cap_mim_m3_1 7 x 7 ending at x1: bottom plate (met3) on SU, reached by via2s left of
    the capm, towards the devices; top plate (met4) on VDD, run right on met4 to the VDD
    trunk. Returns (top edge, the met4 strap's y)."""
    x0, y1 = x1 - 7.0, y0 + 7.0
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
    return y1 + 0.2, y0 + 4.0


# ============================================================================
# The floorplan
# ============================================================================
X0 = 1.0
XRIGHT = X0 + (MIRROR_COLS + 1) * UNIT_PITCH_X + UNIT_W + 0.5     # the mirror array's right edge
XBUS = XRIGHT + 2.5
y = 0.0
y = resistor_rows(X0, y) + 0.6
nmos_bottom = y
for r in range(6):
    y = device_row(f"n{r}", X0, y, mn_row(r), pmos=False)
y = device_row("nr", X0, y, NMOS_ROW, pmos=False)
nmos_top = y
ycap_top, ycap_strap = mim(XBUS - 1.8, y + 0.5)   # CSU by the start-up devices, under the nwell
y = ycap_top + 0.6
nwell_bottom = y
y = device_row("pr", X0, y + 0.5, PMOS_ROW, pmos=True) + 0.5
y = cascode_array(X0 + 0.5, y) + 0.5
y = mirror_array(X0, y)
nwell_top = y + 1.0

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

# The bus: a met3 trunk for each net, left to right in this order (SU by the devices, the
# supplies, then by where each net starts); a column is shared by nets whose spans do not
# meet, and the start-up nodes keep the columns beside theirs blank.
spans = defaultdict(lambda: [1e9, -1e9])
for (row, net), (yt, xs) in tracks.lines.items():
    if xs:
        lo_hi = spans[base(net)]
        lo_hi[0], lo_hi[1] = min(lo_hi[0], yt), max(lo_hi[1], yt)
spans["VDD"][0] = min(spans["VDD"][0], ycap_strap)
TRUNK_PITCH = 0.7
columns = []          # for each column, the spans it holds (blank ones too)
trunk_x = {}


def fits(col, lo, hi):
    return col < 0 or col >= len(columns) or all(h + 1.5 < lo or hi + 1.5 < l for l, h in columns[col])


for net in sorted(spans, key=lambda n: (n != "SU", n not in ("VDD", "VSS"), spans[n][0], n)):
    lo, hi = spans[net]
    quiet = net in QUIET or net == "SU"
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

# CSU's top plate to the VDD trunk on met4
xv = trunk_x["VDD"]
box(MET4, XBUS - 4.0, ycap_strap - 0.5, xv + 0.25, ycap_strap + 0.5)
square(VIA3, xv, ycap_strap, 0.2)

# ports: a label on each port's trunk, at its top end
for port in PORTS:
    top.shapes(layout.layer(*MET3_LABEL)).insert(db.Text(port, db.Trans(nm(trunk_x[port]), nm(spans[port][1]))))

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/opabias_core.gds"
    layout.write(out)
    bbox = top.dbbox()
    print(f"opabias_core: {bbox.width():.1f} x {bbox.height():.1f} um = {bbox.width() * bbox.height():.0f} um2, "
          f"{len(columns)} bus columns, written to {out}")
