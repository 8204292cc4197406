"""Average supply current over a time interval."""
import numpy as np

from ._check import waveform


def average_current(t, i, t0, t1):
    """|integral of i dt over [t0, t1]| / (t1 - t0), in A (t in s, i in A).

    Trapezoid rule over the samples inside the interval, with i interpolated linearly at t0
    and t1. Returns a positive magnitude: ngspice gives a supply's current as negative.
    Raises ValueError unless t[0] <= t0 < t1 <= t[-1].
    """
    t, i = waveform(t, i, "t", "i")
    if not (np.isfinite(t0) and np.isfinite(t1) and t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"interval [{t0}, {t1}] is empty or not inside [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    iss = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    charge = np.sum(0.5 * (iss[1:] + iss[:-1]) * np.diff(ts))
    return abs(charge) / (t1 - t0)
