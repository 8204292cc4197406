"""Start-up: time from enable to the first valid, settled code."""
import numpy as np

BAND_STEPS = 2  # settled: within +-2 tap steps (about 1 LSB) of the final mean


def valid_us(samples, t_en, band=BAND_STEPS):
    """Time (us) from en's rise to the first valid code.

    samples: (time s, valid 0/1, d_raw steps) at each clk_s falling edge, times increasing.
    t_en: time (s) en rose. The valid rise is the first sample after t_en with valid = 1 whose
    previous sample has valid = 0. The final mean is the mean d_raw of the last four samples.
    Every code marked valid must be settled: the D at the rise, and every later D while valid
    stays high, must lie within +-band of it, else ValueError (valid rose on an unsettled code,
    or a valid code left the band). valid_us = time of the rise minus t_en, in us.
    Raises ValueError if valid never rises after en, fewer than four samples follow the rise,
    or the last four d_raw do not lie within +-band of their own mean.
    """
    try:
        s = np.array(samples, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError("samples: expected (time, valid, d_raw) rows of numbers") from err
    if s.ndim != 2 or s.shape[1] != 3 or s.shape[0] < 2:
        raise ValueError("samples: expected >= 2 rows of (time, valid, d_raw)")
    if not (np.all(np.isfinite(s)) and np.isfinite(t_en)):
        raise ValueError("samples or t_en: NaN or infinite value")
    t, valid, d = s.T
    if np.any(np.diff(t) <= 0):
        raise ValueError("sample times are not strictly increasing")
    if not np.all((valid == 0) | (valid == 1)):
        raise ValueError("valid must be 0 or 1")
    rises = np.flatnonzero((valid[1:] == 1) & (valid[:-1] == 0) & (t[1:] > t_en)) + 1
    if rises.size == 0:
        raise ValueError("valid never rises after en")
    r = rises[0]
    if s.shape[0] - 1 - r < 4:
        raise ValueError(f"{s.shape[0] - 1 - r} samples after valid's rise; need >= 4")
    outside = np.abs(d - d[-4:].mean()) > band
    if np.any(outside[-4:]):
        raise ValueError(f"d_raw has not settled by the last four samples: {d[-4:]}")
    if outside[r]:
        raise ValueError(f"valid rose on an unsettled code: D = {d[r]} at t = {t[r]} s, "
                         f"settled mean {d[-4:].mean()} +- {band}")
    late = np.flatnonzero(outside[r:] & (valid[r:] == 1))
    if late.size:
        k = r + late[0]
        raise ValueError(f"a valid code left the settled band: D = {d[k]} at t = {t[k]} s, "
                         f"settled mean {d[-4:].mean()} +- {band}")
    return (t[r] - t_en) * 1e6


def recovery_us(samples, t_step, band=BAND_STEPS):
    """Time (us) from a step of the input (t_step, s) to the record of the first valid code from
    which every later valid code lies within +-band tap steps of the settled mean (the mean of
    the last four d_raw). samples as for valid_us. Raises ValueError if fewer than four valid
    samples follow the step, a valid code is missing after it, or the last four disagree.
    """
    try:
        s = np.array(samples, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError("samples: expected (time, valid, d_raw) rows of numbers") from err
    if s.ndim != 2 or s.shape[1] != 3:
        raise ValueError("samples: expected rows of (time, valid, d_raw)")
    if not (np.all(np.isfinite(s)) and np.isfinite(t_step)):
        raise ValueError("samples or t_step: NaN or infinite value")
    t, valid, d = s[s[:, 0] > t_step].T
    if t.size < 4:
        raise ValueError(f"{t.size} samples after the step; need >= 4")
    if np.any(np.diff(t) <= 0):
        raise ValueError("sample times are not strictly increasing")
    if not np.all(valid == 1):
        raise ValueError("a code after the step is not valid")
    mean = d[-4:].mean()
    outside = np.abs(d - mean) > band
    if np.any(outside[-4:]):
        raise ValueError(f"d_raw has not settled by the last four samples: {d[-4:]}")
    late = np.flatnonzero(outside)
    first = late[-1] + 1 if late.size else 0
    return (t[first] - t_step) * 1e6
