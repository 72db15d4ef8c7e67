"""The reward: known answers, the 0.2 once r >= -0.02, and garbled input."""
import math

import numpy as np
import pytest

from reward import Metric, PASS_REWARD, passes, raw_reward, reward, term

PM = Metric("pm_deg", "min", 60, "deg", "")
SETTLE = Metric("t_settle_ns", "max", 50, "ns", "")
METRICS = (PM, SETTLE)


def at_least_with_term(target, r):
    """The value of an 'at least' metric whose term is r (r <= 0): (m - t)/(m + t) = r."""
    return target * (1 + r) / (1 - r)


def test_on_target_gives_zero_and_passes():
    assert term(PM, 60) == 0
    assert term(SETTLE, 50) == 0
    assert raw_reward(METRICS, {"pm_deg": 60, "t_settle_ns": 50}) == 0
    assert reward(METRICS, {"pm_deg": 60, "t_settle_ns": 50}) == PASS_REWARD


def test_better_than_target_adds_nothing():
    # 90 deg against 60: (90 - 60)/(90 + 60) = +0.2, capped at 0; 10 ns against 50: +0.667, capped
    assert term(PM, 90) == pytest.approx(0.2)
    assert term(SETTLE, 10) == pytest.approx(40 / 60)
    assert raw_reward(METRICS, {"pm_deg": 90, "t_settle_ns": 10}) == 0


def test_worse_than_target_known_values():
    # 50 deg against 60: (50 - 60)/110; 75 ns against at most 50: (50 - 75)/125 = -0.2
    values = {"pm_deg": 50, "t_settle_ns": 75}
    assert term(PM, 50) == pytest.approx(-10 / 110)
    assert term(SETTLE, 75) == pytest.approx(-0.2)
    assert raw_reward(METRICS, values) == pytest.approx(-10 / 110 - 0.2)
    assert reward(METRICS, values) == pytest.approx(-10 / 110 - 0.2)
    assert not passes(METRICS, values)


def test_pass_once_r_at_least_minus_002():
    just_in = {"pm_deg": at_least_with_term(60, -0.0199), "t_settle_ns": 0}
    just_out = {"pm_deg": at_least_with_term(60, -0.0201), "t_settle_ns": 0}
    assert raw_reward(METRICS, just_in) == pytest.approx(-0.0199)
    assert reward(METRICS, just_in) == PASS_REWARD
    # exactly on the edge: at most 49, 51 reads (49 - 51)/(51 + 49) = -0.02
    edge = (Metric("x", "max", 49, "", ""),)
    assert raw_reward(edge, {"x": 51}) == -0.02
    assert reward(edge, {"x": 51}) == PASS_REWARD
    assert reward(METRICS, just_out) == pytest.approx(-0.0201)
    # two small misses add up: -0.015 each makes -0.03, a fail
    two = {"pm_deg": at_least_with_term(60, -0.015), "t_settle_ns": 50 * 1.015 / 0.985}
    assert raw_reward(METRICS, two) == pytest.approx(-0.03)
    assert not passes(METRICS, two)


def test_zero_or_negative_on_an_at_least_metric_is_the_floor():
    assert term(PM, 0) == -1
    assert term(PM, -20) == -1  # the ratio itself would read +7 here
    assert raw_reward(METRICS, {"pm_deg": -20, "t_settle_ns": 0}) == -1


def test_a_failed_simulation_scores_minus_one_a_metric():
    assert raw_reward(METRICS, None) == -2
    assert reward(METRICS, None) == -2


def test_vector_in_the_metrics_order():
    assert raw_reward(METRICS, [50, 75]) == pytest.approx(-10 / 110 - 0.2)
    assert raw_reward(METRICS, np.array([60.0, 50.0])) == 0


@pytest.mark.parametrize("values, message", [
    ({"pm_deg": math.nan, "t_settle_ns": 10}, "not a finite number"),
    ({"pm_deg": 70, "t_settle_ns": math.inf}, "not a finite number"),
    ({"pm_deg": 70}, "metric missing: t_settle_ns"),
    ({"pm_deg": 70, "t_settle_ns": 10, "gain_db": 60}, "not in the table: gain_db"),
    ([70], "vector of length 1, not 2"),
    ([70, 10, 3], "vector of length 3, not 2"),
    ({"pm_deg": "70", "t_settle_ns": 10}, "is not a number"),
    ({"pm_deg": 70, "t_settle_ns": -1}, "cannot be negative"),
    ("70 10", "mapping or a sequence"),
])
def test_garbled_input_raises(values, message):
    with pytest.raises(ValueError, match=message):
        reward(METRICS, values)
