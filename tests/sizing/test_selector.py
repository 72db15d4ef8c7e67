"""The corner selector: known clusters, order of the corners, garbled input."""
import math

import pytest

from reward import Metric, features, select

METRICS = (Metric("pm_deg", "min", 60, "deg", ""), Metric("t_settle_ns", "max", 50, "ns", ""),
           Metric("ibuf_ua", "max", 150, "uA", ""))
TYPICAL = "typical"

# Three groups by the pattern of their misses: phase margin short, settling slow, current
# high. Within each, the corner with the lowest reward is known.
GROUPS = {
    "pm_a": [40, 10, 100], "pm_b": [45, 10, 100], "pm_c": [50, 10, 100],          # worst: pm_a
    "slow_a": [80, 120, 100], "slow_b": [80, 90, 100], "slow_c": [80, 70, 100],  # worst: slow_a
    "hot_a": [80, 10, 190], "hot_b": [80, 10, 260], "hot_c": [80, 10, 170],      # worst: hot_b
}


def test_known_clusters_give_the_worst_of_each_and_typical():
    chosen, labels = select(METRICS, GROUPS, k=3, typical=TYPICAL, seed=1)
    assert chosen == sorted(["pm_a", "slow_a", "hot_b", TYPICAL])
    for group in ("pm", "slow", "hot"):
        assert len({labels[f"{group}_{x}"] for x in "abc"}) == 1
    assert len(set(labels.values())) == 3


def test_order_of_the_corners_does_not_change_the_selection():
    forward = dict(GROUPS)
    backward = dict(reversed(list(GROUPS.items())))
    assert select(METRICS, forward, 3, TYPICAL, 1)[0] == select(METRICS, backward, 3, TYPICAL, 1)[0]


@pytest.mark.parametrize("first, second", [("x_worse", "x_better"), ("x_better", "x_worse")])
def test_unequal_corners_in_both_orders(first, second):
    corners = {"x_worse": [50, 10, 100], "x_better": [55, 10, 100]}
    ordered = {first: corners[first], second: corners[second]}
    chosen, _ = select(METRICS, ordered, k=1, typical=TYPICAL, seed=1)
    assert chosen == sorted(["x_worse", TYPICAL])


def test_equal_rewards_are_split_by_name():
    corners = {"b": [50, 10, 100], "a": [50, 10, 100]}
    assert select(METRICS, corners, 2, TYPICAL, 1)[0] == ["a", TYPICAL]


def test_a_failed_simulation_is_a_corner_of_its_own():
    corners = dict(GROUPS, dead=None)
    chosen, labels = select(METRICS, corners, 4, TYPICAL, 1)
    assert "dead" in chosen
    assert list(features(METRICS, None)) == [-1, -1, -1]


@pytest.mark.parametrize("bad, message", [
    ({"pm_a": [40, 10, math.nan]}, "not a finite number"),
    ({"pm_a": [40, 10]}, "vector of length 2, not 3"),
    ({"pm_a": {"pm_deg": 40, "t_settle_ns": 10}}, "metric missing: ibuf_ua"),
])
def test_garbled_input_raises(bad, message):
    with pytest.raises(ValueError, match=message):
        select(METRICS, dict(GROUPS, **bad), 3, TYPICAL, 1)


def test_no_corners_raises():
    with pytest.raises(ValueError, match="no corners"):
        select(METRICS, {}, 3, TYPICAL, 1)
