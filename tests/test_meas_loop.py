"""loop_gain (double injection) and phase_margin."""
import numpy as np
import pytest

from lapra.loop import loop_gain, phase_margin

F = np.logspace(1, 10, 9 * 20 + 1)     # 10 Hz ... 10 GHz, 20 points a decade


def one_pole(a0, p1):
    return a0 / (1 + 1j * F / p1)


def two_pole(a0, p1, p2):
    return a0 / ((1 + 1j * F / p1) * (1 + 1j * F / p2))


def test_single_pole_analytic():
    a0, p1 = 1000.0, 10e3
    ugf = p1 * np.sqrt(a0**2 - 1)
    pm, f_u = phase_margin(F, one_pole(a0, p1))
    assert f_u == pytest.approx(ugf, rel=0.01)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(ugf / p1)), abs=0.5)   # ~90 deg


def test_two_pole_analytic():
    a0, p1, p2 = 1000.0, 20e3, 25e6
    # |T| = 1: (1 + x/p1^2)(1 + x/p2^2) = a0^2 with x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2
    ugf = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm_exact = 180 - np.degrees(np.arctan(ugf / p1) + np.arctan(ugf / p2))
    pm, f_u = phase_margin(F, two_pole(a0, p1, p2))
    assert 30 < pm_exact < 70                 # a margin well away from 90 deg
    assert f_u == pytest.approx(ugf, rel=0.01)
    assert pm == pytest.approx(pm_exact, abs=0.5)


def test_three_poles_unwrap_past_minus_180():
    # phase passes -180 deg before |T| = 1: a negative margin, not 360 minus it
    T = 1e4 / (1 + 1j * F / 1e3) ** 3
    pm, f_u = phase_margin(F, T)
    ugf = 1e3 * np.sqrt(1e4 ** (2 / 3) - 1)
    assert f_u == pytest.approx(ugf, rel=0.01)
    assert pm == pytest.approx(180 - 3 * np.degrees(np.arctan(ugf / 1e3)), abs=0.5)
    assert pm < 0


def test_double_injection_recovers_T():
    # with r = Zs/Zl at the injection point: 1 + Tv = (1 + T)(1 + r), 1 + Ti = (1 + T)(1 + 1/r)
    T = two_pole(1000.0, 20e3, 25e6)
    r = 0.3 * (1 + 1j * F / 1e6)
    tv = (1 + T) * (1 + r) - 1
    ti = (1 + T) * (1 + 1 / r) - 1
    np.testing.assert_allclose(loop_gain(tv, ti), T, rtol=1e-9)
    np.testing.assert_allclose(loop_gain(ti, tv), T, rtol=1e-9)
    assert not np.allclose(tv, T, rtol=0.1)     # each ratio alone is not T


def test_sign_swapped_loop_raises():
    with pytest.raises(ValueError):
        phase_margin(F, -one_pole(1000.0, 10e3))


def test_never_crosses_or_starts_below_one_raises():
    with pytest.raises(ValueError):
        phase_margin(F, np.full(F.size, 10.0 + 0j))        # never crosses
    with pytest.raises(ValueError):
        phase_margin(F, one_pole(0.5, 10e3))               # starts below 1


@pytest.mark.parametrize("f, T", [
    (F[:-1], one_pole(1000.0, 10e3)),                                          # lengths differ
    (F, np.where(F > 1e6, np.nan, one_pole(1000.0, 10e3))),                    # NaN
    (F[::-1], one_pole(1000.0, 10e3)),                                         # f decreasing
    (np.concatenate(([0.0], F[1:])), one_pole(1000.0, 10e3)),                  # f = 0
    ([], []),                                                                  # empty
])
def test_garbled_raises(f, T):
    with pytest.raises(ValueError):
        phase_margin(f, T)


def test_loop_gain_garbled_raises():
    with pytest.raises(ValueError):
        loop_gain([1 + 1j, 2], [1 + 1j])
    with pytest.raises(ValueError):
        loop_gain([np.nan + 0j], [1 + 0j])
    with pytest.raises(ValueError):
        loop_gain([], [])
