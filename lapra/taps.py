"""Tap intervals of the ten-phase ring, and their spread."""
import numpy as np

from ._check import finite


def tap_intervals(edges, periods=20):
    """Mean interval (s) between consecutive taps, over `periods` ring periods.

    edges: ten arrays of rising-edge times (s), tap k at phase k x 36 deg (k = 0..9).
    Period j runs from t0's edge j to its edge j + 1; in it each tap k = 1..9 must rise once, in
    order. Interval k (k = 0..8) is t_(k+1) - t_k; interval 9 is t0's next edge - t9.
    Returns ten means. Raises ValueError on a count other than ten, fewer than periods + 1 edges
    of t0, or a tap that does not rise exactly once, in order, within a period.
    """
    if len(edges) != 10:
        raise ValueError(f"expected ten taps' edges, got {len(edges)}")
    e = [finite(f"t{k}", np.atleast_1d(x)) for k, x in enumerate(edges)]
    e0 = e[0]
    if e0.size < periods + 1:
        raise ValueError(f"t0 has {e0.size} edges; need {periods + 1}")
    sums = np.zeros(10)
    for j in range(periods):
        a, b = e0[j], e0[j + 1]
        times = [a]
        for k in range(1, 10):
            inside = e[k][(e[k] > a) & (e[k] < b)]
            if inside.size != 1:
                raise ValueError(f"tap {k} rises {inside.size} times in period {j}")
            times.append(inside[0])
        times.append(b)
        d = np.diff(times)
        if np.any(d <= 0):
            raise ValueError(f"taps out of order in period {j}")
        sums += d
    return sums / periods


def spread_pct(intervals):
    """Largest departure of the intervals from their mean, in % of the mean."""
    d = finite("intervals", intervals)
    mean = d.mean()
    if mean <= 0:
        raise ValueError("intervals must be positive")
    return 100.0 * np.max(np.abs(d - mean)) / mean
