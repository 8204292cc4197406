"""Tap intervals and spread: known answers, order, and bad inputs."""
import numpy as np
import pytest

from lapra.taps import spread_pct, tap_intervals

T = 1.6e-9  # ring period, s


def ring(periods=25, shift=None):
    """Rising edges of ten taps, tap k at k x T/10, tap `shift[0]` moved by shift[1] s."""
    edges = []
    for k in range(10):
        e = np.arange(periods) * T + k * T / 10 + 0.3e-9
        if shift and shift[0] == k:
            e = e + shift[1]
        edges.append(e)
    return edges


def test_even_ring_has_equal_intervals():
    d = tap_intervals(ring())
    assert np.allclose(d, T / 10)
    assert spread_pct(d) == pytest.approx(0.0, abs=1e-9)


def test_one_late_tap_known_spread():
    # tap 3 late by 16 ps (10 % of a 160 ps step): interval 2 grows 10 %, interval 3 shrinks 10 %
    d = tap_intervals(ring(shift=(3, 16e-12)))
    assert d[2] == pytest.approx(T / 10 * 1.1)
    assert d[3] == pytest.approx(T / 10 * 0.9)
    assert spread_pct(d) == pytest.approx(10.0, rel=1e-6)


def test_spread_picks_the_worst_in_either_order():
    a = [1.0, 1.0, 1.2, 1.0, 0.95, 1.0, 1.0, 1.0, 1.0, 1.0]
    worst = 100 * 0.185 / 1.015
    assert spread_pct(a) == pytest.approx(worst)
    assert spread_pct(a[::-1]) == pytest.approx(worst)
    b = [1.0, 1.0, 0.8, 1.0, 1.05, 1.0, 1.0, 1.0, 1.0, 1.0]
    assert spread_pct(b) == pytest.approx(100 * 0.185 / 0.985)
    assert spread_pct(b[::-1]) == pytest.approx(100 * 0.185 / 0.985)


def test_swapped_taps_raise():
    e = ring()
    e[4], e[5] = e[5], e[4]
    with pytest.raises(ValueError, match="out of order"):
        tap_intervals(e)


def test_missing_edge_raises():
    e = ring()
    e[7] = np.delete(e[7], 3)
    with pytest.raises(ValueError, match="tap 7 rises 0 times"):
        tap_intervals(e)


def test_too_few_periods_and_bad_input_raise():
    with pytest.raises(ValueError, match="t0 has"):
        tap_intervals(ring(periods=10))
    with pytest.raises(ValueError, match="ten taps"):
        tap_intervals(ring()[:9])
    e = ring()
    e[2] = np.array([np.nan])
    with pytest.raises(ValueError):
        tap_intervals(e)
    with pytest.raises(ValueError):
        spread_pct([])
