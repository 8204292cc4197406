"""average_current: mean supply current magnitude over an interval."""
import numpy as np
import pytest

from lapra.current import average_current


def test_negative_supply_current_gives_positive_magnitude():
    t = np.linspace(0, 1e-6, 11)
    assert average_current(t, np.full(11, -1.2e-3), 0.2e-6, 0.8e-6) == pytest.approx(1.2e-3)
    assert average_current(t, np.full(11, 1.2e-3), 0.2e-6, 0.8e-6) == pytest.approx(1.2e-3)


def test_ramp_with_interpolated_end_points():
    # i = -t (A, t in s), samples at 0, 0.1, ... 1: mean over [0.25, 0.75] is 0.5 exactly;
    # dropping the partial end intervals would give 0.5 over [0.3, 0.7] but the wrong width.
    t = np.linspace(0.0, 1.0, 11)
    assert average_current(t, -t, 0.25, 0.75) == pytest.approx(0.5, rel=1e-12)
    assert average_current(t, -t, 0.0, 0.25) == pytest.approx(0.125, rel=1e-12)


def test_half_duty_pulse_averages_to_half():
    # -2 mA for the first half of a 1 us window, 0 after: 1 mA, not 2 and not 0.5
    t = np.array([0.0, 0.5e-6, 0.5e-6 + 1e-12, 1e-6])
    i = np.array([-2e-3, -2e-3, 0.0, 0.0])
    assert average_current(t, i, 0.0, 1e-6) == pytest.approx(1e-3, rel=1e-5)


def test_interval_on_irregular_samples():
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate(([0.0, 2e-6], rng.uniform(0, 2e-6, 500))))
    i = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * t / 1e-6))   # whole sine periods average out
    assert average_current(t, i, 0.3e-6, 1.3e-6) == pytest.approx(1e-3, rel=1e-4)


@pytest.mark.parametrize("t0, t1", [
    (-0.1, 0.5),     # starts before the data
    (0.5, 1.1),      # ends after the data
    (0.5, 0.5),      # empty
    (0.6, 0.4),      # reversed
    (np.nan, 0.5),
])
def test_interval_outside_or_empty_raises(t0, t1):
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        average_current(t, -t, t0, t1)


@pytest.mark.parametrize("t, i", [
    ([0, 1, 2], [1, 2]),              # length mismatch
    ([0, 1, 1], [1, 2, 3]),           # repeated time
    ([0, 1, 2], [1, np.nan, 3]),      # NaN
    ([], []),                         # empty
])
def test_garbled_waveform_raises(t, i):
    with pytest.raises(ValueError):
        average_current(t, i, 0.1, 0.9)
