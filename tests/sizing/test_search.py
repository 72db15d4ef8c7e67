"""The search itself, on a toy circuit in place of ngspice: the corner set, the limit on
simulations, the pruned search reaching a sizing that passes every corner and the search
on all corners stopping at its limit, each the same way twice (fixed seeds)."""
import argparse
import itertools

import pytest

import size_buf
from reward import passes
from size_buf import KNOBS, METRICS, TYPICAL, LimitReached, Search, full_corners, pruned, full


def test_the_corner_set_is_the_20_pvt_corners_with_both_extremes():
    corners = full_corners()
    assert len(corners) == 40 and len({c.name for c in corners}) == 40
    assert {(c.process, c.vdd, c.temp, c.passive) for c in corners} == set(itertools.product(
        ("tt", "ss", "ff", "sf", "fs"), (1.62, 1.98), (-40, 85), ("low", "high")))
    assert TYPICAL.name not in {c.name for c in corners}


class Toy:
    """Metrics as simple functions of the sizing, harder at hot corners with low resistors
    (more current) and at cold ones (slower): a few corners bind, as in the real circuit."""

    def __init__(self):
        self.runs = 0

    def simulate(self, jobs):
        out = {}
        for corner, sizing in jobs:
            self.runs += 1
            k = dict(zip((knob.name for knob in KNOBS), sizing))
            hot = 1.35 if corner.temp > 30 and corner.passive == "low" else 1.0
            cold = 1.2 if corner.temp < 0 else 1.0
            metrics = {
                "pm_deg": 30 + k["cc"] / cold - 0.3 * k["nt"], "gm_db": 10 + k["lrd"] / 2,
                "t_settle_ns": 0.0, "vcn_settle_ns": 25.0, "ibuf_ua": 2.5 * (k["nt"] + k["n6"]),
                "offset_mv": 0.05 + 0.6 * abs(k["wp6"] - 4) * hot**3, "ramp_offset_uv": 5.0,
                "margin_mv": 150 - 9 * k["nt"] * hot**3}
            out[(corner.name, sizing)] = (metrics, "", {})
        return out


ARGS = argparse.Namespace(seed=1, popsize=2, generations=8, rounds=20, limit=5000, k=3)


def test_the_limit_stops_before_simulating():
    toy = Toy()
    search = Search("t", toy, limit=50)
    sizing = size_buf.snap([knob.low for knob in KNOBS])
    search.results([sizing], full_corners())
    assert search.count == 40
    with pytest.raises(LimitReached, match="would pass the limit of 50"):
        search.results([size_buf.snap([knob.high for knob in KNOBS])], full_corners())
    assert search.count == 40 and toy.runs == 40


def test_pruning_reaches_a_sizing_that_passes_every_corner_the_same_way_twice():
    corners = full_corners()
    search, sizing, rounds = pruned(Toy(), ARGS, corners)
    assert sizing is not None, rounds
    assert all(passes(METRICS, search.cache[(c.name, sizing)][0]) for c in corners)
    assert len(rounds) == 2 and rounds[1][1] != TYPICAL.name  # typical alone, then a selection
    again = pruned(Toy(), ARGS, corners)
    assert (again[0].count, again[1]) == (search.count, sizing)


def test_all_corners_at_once_stops_at_the_limit_the_same_way_twice():
    args = argparse.Namespace(**dict(vars(ARGS), limit=1500))
    search, sizing, rounds = full(Toy(), args, full_corners())
    assert sizing is None and search.count == 1120  # two generations of 14 x 40; a third passes 1500
    assert "would pass the limit of 1500" in rounds[-1][2]
    again = full(Toy(), args, full_corners())
    assert (again[0].count, again[1]) == (1120, None)
