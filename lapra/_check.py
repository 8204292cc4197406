"""Input checks shared by the measurement modules (all raise ValueError)."""
import numpy as np


def finite(name, values):
    """values as a 1-D float (or complex) array, non-empty and free of NaN and infinity."""
    arr = np.asarray(values)
    if arr.dtype.kind not in "iufc":
        try:
            arr = arr.astype(float)
        except (TypeError, ValueError) as err:
            raise ValueError(f"{name}: non-numeric data") from err
    if arr.dtype.kind != "c":
        arr = arr.astype(float)
    if arr.ndim != 1 or arr.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D sequence")
    if not np.all(np.isfinite(arr)):
        raise ValueError(f"{name}: NaN or infinite value")
    return arr


def waveform(x, y, xname="t", yname="v"):
    """(x, y) as arrays of equal length >= 2, x strictly increasing."""
    x, y = finite(xname, x), finite(yname, y)
    if x.size != y.size:
        raise ValueError(f"{xname} and {yname} differ in length ({x.size} vs {y.size})")
    if x.size < 2:
        raise ValueError(f"{xname}: fewer than 2 samples")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{xname}: not strictly increasing")
    return x, y
