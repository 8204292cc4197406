"""Loop gain by Middlebrook's double injection, and its phase margin.

T is the return ratio with the loop's inversion included: a negative-feedback loop has T
positive real at low frequency, and PM = 180 deg + arg T at the unity-gain frequency.
"""
import numpy as np

from ._check import finite


def loop_gain(tv, ti):
    """T = (Tv Ti - 1) / (Tv + Ti + 2) from the voltage and current injection ratios.

    Equivalent to 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti). Complex arrays, equal length.
    """
    tv, ti = finite("tv", np.asarray(tv, complex)), finite("ti", np.asarray(ti, complex))
    if tv.size != ti.size:
        raise ValueError(f"tv and ti differ in length ({tv.size} vs {ti.size})")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(f, T):
    """(pm_deg, ugf_hz) of loop gain T (complex) sampled at frequencies f (Hz, increasing).

    ugf: the first fall of |T| through 1, log|T| interpolated linearly in log f.
    Phase: arg T unwrapped from the lowest frequency, interpolated linearly in log f at ugf.
    pm_deg = 180 + arg T(ugf) in degrees.
    Raises ValueError on NaN, |T| < 1 at the lowest frequency, |T| never falling through 1,
    or Re T <= 0 at the lowest frequency (positive feedback: no margin to give).
    """
    f = finite("f", f)
    T = finite("T", np.asarray(T, complex))
    if f.size != T.size or f.size < 2:
        raise ValueError(f"f and T: lengths {f.size} and {T.size}; need equal and >= 2")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("f must be positive and strictly increasing")
    mag = np.log(np.abs(T))
    if mag[0] < 0:
        raise ValueError("|T| starts below 1")
    if T[0].real <= 0:
        raise ValueError("Re T <= 0 at the lowest frequency: positive feedback")
    below = np.flatnonzero((mag[:-1] >= 0) & (mag[1:] < 0))
    if below.size == 0:
        raise ValueError("|T| never crosses 1")
    k = below[0]
    x = mag[k] / (mag[k] - mag[k + 1])
    lf = np.log(f)
    ugf = np.exp(lf[k] + x * (lf[k + 1] - lf[k]))
    phase = np.degrees(np.unwrap(np.angle(T)))
    return 180.0 + phase[k] + x * (phase[k + 1] - phase[k]), ugf
