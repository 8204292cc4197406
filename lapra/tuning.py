"""Tuning-curve figures: frequency against input voltage.

Frequency falls as vin rises, so fmin is at the highest vin and fmax at the lowest.
"""
import numpy as np

from ._check import finite


def tuning(vin, f, f_out=()):
    """Figures of the tuning curve f(vin).

    vin: in-range inputs (V), strictly monotonic (either order); f: frequency (Hz) at each.
    f_out: frequencies (Hz) of runs outside the input range (e.g. vin = 0), used for fabs only.
    Returns a dict, frequencies in Hz:
      fmin = f at the highest vin, fmax = f at the lowest vin, range = fmax - fmin,
      bow_pct = max |f - chord| / |fmax - fmin| x 100, the chord being the straight line
                through the two end points (% of full scale),
      fabs = the largest frequency over f and f_out.
    Raises ValueError on fewer than 3 points, unequal lengths, non-monotonic vin, NaN, or an
    end step (first or last) or the whole span in which f does not fall as vin rises.
    """
    vin, f = finite("vin", vin), finite("f", f)
    f_out = np.atleast_1d(f_out)
    f_out = finite("f_out", f_out) if f_out.size else np.array([])
    if vin.size != f.size:
        raise ValueError(f"vin and f differ in length ({vin.size} vs {f.size})")
    if vin.size < 3:
        raise ValueError(f"{vin.size} points; need >= 3")
    if np.all(np.diff(vin) < 0):
        vin, f = vin[::-1], f[::-1]
    if not np.all(np.diff(vin) > 0):
        raise ValueError("vin is not strictly monotonic")
    if not (f[1] < f[0] and f[-1] < f[-2] and f[-1] < f[0]):
        raise ValueError("frequency does not fall with vin at the ends")
    fmax, fmin = f[0], f[-1]
    chord = fmax + (fmin - fmax) * (vin - vin[0]) / (vin[-1] - vin[0])
    return {
        "fmin": fmin,
        "fmax": fmax,
        "range": fmax - fmin,
        "bow_pct": 100.0 * np.max(np.abs(f - chord)) / abs(fmax - fmin),
        "fabs": max(np.max(f), np.max(f_out, initial=-np.inf)),
    }
