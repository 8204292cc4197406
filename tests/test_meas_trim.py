"""Two-point trim, INL and monotonicity of the staircase."""
import numpy as np
import pytest

from lapra.trim import STAIRCASE_IDEAL, calibrate, code, inl_lsb, nonmonotonic_steps

GAIN, OFFSET = 0.5, 600.0          # codes per step, steps


def d_at(c):
    """Raw difference (steps) whose exact code is c under GAIN, OFFSET: D falls as code rises."""
    return OFFSET - np.asarray(c, float) / GAIN


def windows(c, n=8):
    """n windows at code c, with zero-mean noise of +-1 step."""
    return d_at(c) + np.resize([1.0, -1.0], n)


def test_calibrate_recovers_gain_and_offset():
    gain, offset = calibrate(windows(8), windows(248))
    assert gain == pytest.approx(GAIN, rel=1e-12)
    assert offset == pytest.approx(OFFSET, rel=1e-12)


def test_calibrate_uses_the_mean_of_all_windows():
    lo = windows(8, 12)
    lo[0] += 12.0                  # one outlier moves the mean by 1 step
    hi = windows(248, 9)           # 9 windows of +-1: mean is 1/9 step high
    gain, offset = calibrate(lo, hi)
    assert gain == pytest.approx(240 / (d_at(8) + 1 - (d_at(248) + 1 / 9)), rel=1e-12)
    assert offset == pytest.approx(d_at(8) + 1 + 8 / gain, rel=1e-12)


def test_trimmed_staircase_hits_ideal_codes():
    gain, offset = calibrate(windows(8), windows(248))
    np.testing.assert_array_equal(code(d_at(STAIRCASE_IDEAL), gain, offset), STAIRCASE_IDEAL)


def test_code_rounds_and_clips():
    assert code(d_at(8.45), GAIN, OFFSET) == 8
    assert code(d_at(8.55), GAIN, OFFSET) == 9
    assert code(d_at(8.5), GAIN, OFFSET) == 9           # half up
    assert code(d_at(-40), GAIN, OFFSET) == 0           # input below range clips at 0
    assert code(d_at(400), GAIN, OFFSET) == 255         # input above range clips at 255
    assert code(d_at(0.2), GAIN, OFFSET) == 0
    assert isinstance(code(d_at(8), GAIN, OFFSET), int)


def test_code_falls_as_d_rises():
    assert code(500.0, GAIN, OFFSET) > code(510.0, GAIN, OFFSET)


@pytest.mark.parametrize("lo, hi", [
    (windows(8, 7), windows(248)),        # 7 windows at the low end
    (windows(8), windows(248, 7)),        # 7 windows at the high end
    (windows(248), windows(8)),           # ends swapped: D8 < D248
    (windows(8), windows(8)),             # equal: D8 == D248
    (np.full(8, np.nan), windows(248)),   # NaN
    ([], windows(248)),                   # empty
])
def test_calibrate_bad_input_raises(lo, hi):
    with pytest.raises(ValueError):
        calibrate(lo, hi)


@pytest.mark.parametrize("d, gain, offset", [
    (np.nan, GAIN, OFFSET), ([], GAIN, OFFSET), (500.0, -0.5, OFFSET),
    (500.0, 0.0, OFFSET), (500.0, np.nan, OFFSET), (500.0, GAIN, np.inf),
])
def test_code_bad_input_raises(d, gain, offset):
    with pytest.raises(ValueError):
        code(d, gain, offset)


@pytest.mark.parametrize("up, down", [(3, 11), (11, 3)])
def test_inl_takes_worst_either_order(up, down):
    codes = STAIRCASE_IDEAL.copy()
    codes[up] += 3
    codes[down] -= 2
    assert inl_lsb(codes) == 3
    codes = STAIRCASE_IDEAL.copy()
    codes[up] -= 3
    codes[down] += 2
    assert inl_lsb(codes) == 3


def test_inl_perfect_staircase_is_zero():
    assert inl_lsb(STAIRCASE_IDEAL) == 0
    assert inl_lsb([10, 20], [11, 18]) == 2


@pytest.mark.parametrize("codes, ideal", [
    (STAIRCASE_IDEAL[:15], STAIRCASE_IDEAL),  # length mismatch
    ([], []),                                 # empty
    ([8, np.nan], [8, 24]),                   # NaN
])
def test_inl_bad_input_raises(codes, ideal):
    with pytest.raises(ValueError):
        inl_lsb(codes, ideal)


@pytest.mark.parametrize("k", [2, 12])
def test_one_flat_step(k):
    codes = STAIRCASE_IDEAL.copy()
    codes[k + 1] = codes[k]
    assert nonmonotonic_steps(codes) == 1


@pytest.mark.parametrize("k", [2, 12])
def test_one_step_down(k):
    codes = STAIRCASE_IDEAL.copy()
    codes[k + 1] = codes[k] - 3
    assert nonmonotonic_steps(codes) == 1


def test_monotonic_and_falling_staircases():
    assert nonmonotonic_steps(STAIRCASE_IDEAL) == 0
    assert nonmonotonic_steps(STAIRCASE_IDEAL[::-1]) == 15


@pytest.mark.parametrize("codes", [[], [8], [8, np.nan, 40]])
def test_nonmonotonic_bad_input_raises(codes):
    with pytest.raises(ValueError):
        nonmonotonic_steps(codes)
