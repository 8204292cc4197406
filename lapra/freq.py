"""Ring frequency from threshold crossings of a sampled waveform."""
import numpy as np

from ._check import waveform


def edge_times(t, v, threshold, rising=True):
    """Times (s) where v crosses threshold (V), linearly interpolated between samples.

    A sample at or above threshold is high. Rising: low -> high; falling: high -> low.
    t in s, strictly increasing. Returns an array of crossing times (may be empty).
    """
    t, v = waveform(t, v)
    if not np.isfinite(threshold):
        raise ValueError("threshold is not finite")
    high = v >= threshold
    k = np.flatnonzero(~high[:-1] & high[1:]) if rising else np.flatnonzero(high[:-1] & ~high[1:])
    frac = (threshold - v[k]) / (v[k + 1] - v[k])
    return t[k] + frac * (t[k + 1] - t[k])


def frequency(t, v, threshold, skip=2):
    """Frequency (Hz) from rising crossings of threshold (V).

    The first `skip` rising crossings (start-up) are dropped; of the rest, f = (n - 1) /
    (t_last - t_first): whole periods only. Raises ValueError when fewer than 3 rising
    crossings remain after skipping.
    """
    if int(skip) != skip or skip < 0:
        raise ValueError(f"skip must be a non-negative integer, got {skip}")
    edges = edge_times(t, v, threshold, rising=True)[int(skip):]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings after skipping {skip}; need >= 3")
    return (edges.size - 1) / (edges[-1] - edges[0])
