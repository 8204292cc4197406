"""tuning: fmin, fmax, range, bow_pct and fabs of f(vin)."""
import numpy as np
import pytest

from lapra.tuning import tuning

VIN = np.linspace(0.9, 1.5, 13)


def quadratic(c):
    """400 MHz at 0.9 V falling 500 MHz/V, plus c (v - 0.9)(v - 1.5): bow = 0.09 |c|."""
    return 400e6 - 500e6 * (VIN - 0.9) + c * (VIN - 0.9) * (VIN - 1.5)


@pytest.mark.parametrize("c", [20e6, -20e6])
def test_known_quadratic(c):
    r = tuning(VIN, quadratic(c))
    assert r["fmax"] == pytest.approx(400e6)
    assert r["fmin"] == pytest.approx(100e6)
    assert r["range"] == pytest.approx(300e6)
    assert r["bow_pct"] == pytest.approx(100 * 0.09 * 20e6 / 300e6, rel=1e-9)   # 0.6 %
    assert r["fabs"] == pytest.approx(400e6)


def test_straight_line_has_no_bow():
    assert tuning(VIN, quadratic(0.0))["bow_pct"] == pytest.approx(0.0, abs=1e-9)


def test_decreasing_vin_order_gives_same_figures():
    a = tuning(VIN, quadratic(20e6))
    b = tuning(VIN[::-1], quadratic(20e6)[::-1])
    for key in a:
        assert b[key] == pytest.approx(a[key])


@pytest.mark.parametrize("first, second", [(3, 9), (9, 3)])
def test_bow_takes_largest_deviation_either_order(first, second):
    f = quadratic(0.0)
    f[first] += 0.5e6
    f[second] -= 1.2e6
    assert tuning(VIN, f)["bow_pct"] == pytest.approx(100 * 1.2e6 / 300e6)


def test_fabs_includes_out_of_range_runs():
    assert tuning(VIN, quadratic(0.0), f_out=[900e6])["fabs"] == pytest.approx(900e6)
    assert tuning(VIN, quadratic(0.0), f_out=900e6)["fabs"] == pytest.approx(900e6)
    assert tuning(VIN, quadratic(0.0), f_out=[50e6])["fabs"] == pytest.approx(400e6)
    f = quadratic(0.0)
    f[2] = 450e6   # a hump inside the range is the largest in-range frequency
    assert tuning(VIN, f)["fabs"] == pytest.approx(450e6)


@pytest.mark.parametrize("vin, f", [
    ([0.9, 1.2], [400e6, 250e6]),                       # fewer than 3 points
    ([0.9, 1.2, 1.5], [400e6, 250e6]),                  # length mismatch
    ([0.9, 1.5, 1.2], [400e6, 100e6, 250e6]),           # vin not monotonic
    ([0.9, 0.9, 1.5], [400e6, 400e6, 100e6]),           # repeated vin
    ([0.9, 1.2, 1.5], [400e6, np.nan, 100e6]),          # NaN
    ([0.9, 1.2, 1.5], [100e6, 250e6, 400e6]),           # rises with vin (sign swapped)
    ([0.9, 1.2, 1.3, 1.5], [400e6, 450e6, 200e6, 100e6]),  # first step rises
    ([0.9, 1.2, 1.3, 1.5], [400e6, 250e6, 100e6, 100e6]),  # last step flat (dead end)
    ([], []),                                           # empty
])
def test_bad_input_raises(vin, f):
    with pytest.raises(ValueError):
        tuning(vin, f)


def test_nan_in_out_of_range_run_raises():
    with pytest.raises(ValueError):
        tuning(VIN, quadratic(0.0), f_out=[np.nan])
