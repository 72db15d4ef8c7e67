"""The corner reward and the corner selector of the buffer's sizing script.

Reward (the corner-pruning paper, RobustAnalog, section 3 and its reward): for one corner,
    r = sum over metrics of min(s (m - m*) / (m + m*), 0)
with s = +1 for a metric that must be at least m*, -1 for one that must be at most m*,
so that a metric on or better than its target adds 0 and one worse adds a negative
term, the ratio's own range giving each term at least -1. The corner passes once
r >= -0.02, and its reward is then R = 0.2; otherwise R = r.

The ratio is a measure of distance only for m > 0 (every target here is positive): a
metric at or below zero (a negative phase or gain margin, a headroom margin below zero)
scores -1, the ratio's own floor as m falls to 0 on an "at least" metric. A sizing that
could not be simulated at a corner scores -1 on every metric there.

Selector (section 3.4, task space pruning): the corners' metric vectors, each metric as
its signed ratio s (m - m*) / (m + m*) clipped to [-1, 1], are clustered by k-means
(scipy.cluster.vq.kmeans2, fixed seed); the worst corner of each cluster (lowest R,
then the name) and typical make the next training set. The corners are put in the
order of their names first, so the selection does not depend on the order given.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.cluster.vq import kmeans2

PASS_REWARD = 0.2
PASS_LEVEL = -0.02


@dataclass(frozen=True)
class Metric:
    name: str
    sense: str     # "min": at least the target; "max": at most
    target: float
    unit: str
    why: str

    @property
    def sign(self):
        return {"min": 1.0, "max": -1.0}[self.sense]


def term(metric, value):
    """The metric's signed ratio s (m - m*)/(m + m*), in [-1, 1]; -1 for m <= 0 on an
    "at least" metric. Raises ValueError on NaN, infinity or a negative "at most" value."""
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"metric {metric.name}: {value!r} is not a number")
    if math.isnan(value) or math.isinf(value):
        raise ValueError(f"metric {metric.name}: {value} is not a finite number")
    if metric.target <= 0:
        raise ValueError(f"metric {metric.name}: target {metric.target} must be positive")
    if value <= 0:
        if metric.sense == "min":
            return -1.0
        if value < 0:
            raise ValueError(f"metric {metric.name}: an 'at most' metric cannot be negative ({value})")
    return metric.sign * (value - metric.target) / (value + metric.target)


def check_vector(metrics, values):
    """values as {name: number} with exactly the metrics' names, or as a sequence of
    numbers in the metrics' order and of their number. Returns the mapping."""
    names = [metric.name for metric in metrics]
    if isinstance(values, dict):
        missing = [name for name in names if name not in values]
        extra = [name for name in values if name not in names]
        if missing:
            raise ValueError(f"metric missing: {', '.join(missing)}")
        if extra:
            raise ValueError(f"metric not in the table: {', '.join(map(str, extra))}")
        return values
    if isinstance(values, (list, tuple, np.ndarray)):
        if len(values) != len(names):
            raise ValueError(f"metric vector of length {len(values)}, not {len(names)} ({', '.join(names)})")
        return {name: (float(value) if isinstance(value, np.floating) else value) for name, value in zip(names, values)}
    raise ValueError(f"metric values must be a mapping or a sequence, not {type(values).__name__}")


def raw_reward(metrics, values):
    """r: the sum of the negative terms; None for a sizing that could not be simulated
    (values None) gives -len(metrics)."""
    if values is None:
        return -float(len(metrics))
    values = check_vector(metrics, values)
    return sum(min(term(metric, values[metric.name]), 0.0) for metric in metrics)


def reward(metrics, values):
    """R: 0.2 once r >= -0.02 (the corner passes), else r."""
    r = raw_reward(metrics, values)
    return PASS_REWARD if r >= PASS_LEVEL else r


def passes(metrics, values):
    return reward(metrics, values) == PASS_REWARD


def features(metrics, values):
    """The corner's point for k-means: each metric's signed ratio clipped to [-1, 1]."""
    if values is None:
        return np.full(len(metrics), -1.0)
    values = check_vector(metrics, values)
    return np.array([max(-1.0, min(1.0, term(metric, values[metric.name]))) for metric in metrics])


def select(metrics, results, k, typical, seed):
    """The next training set: typical and the worst corner of each of k clusters.

    results: {corner name: metric values (a mapping or a sequence, see check_vector) or
    None (not simulated)}. k-means runs on the
    corners in the order of their names with a fixed seed, so the order of results does
    not matter. Returns (sorted list of corner names, {corner: cluster label})."""
    if not results:
        raise ValueError("no corners to select from")
    names = sorted(results)
    points = np.array([features(metrics, results[name]) for name in names])
    if points.shape != (len(names), len(metrics)):
        raise ValueError(f"metric vectors of unequal length: {points.shape}")
    distinct = len({tuple(point) for point in points})
    k = max(1, min(k, distinct))
    if k == 1:
        labels = np.zeros(len(names), dtype=int)
    else:
        _, labels = kmeans2(points, k, minit="++", missing="raise", rng=np.random.default_rng(seed))
    rewards = {name: reward(metrics, results[name]) for name in names}
    chosen = {typical}
    for label in sorted(set(labels)):
        members = [name for name, own in zip(names, labels) if own == label]
        chosen.add(min(members, key=lambda name: (rewards[name], name)))
    return sorted(chosen), dict(zip(names, (int(label) for label in labels)))
