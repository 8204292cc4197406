"""edge_times and frequency: threshold crossings and ring frequency."""
import numpy as np
import pytest

from lapra.freq import edge_times, frequency


def irregular_times(t_end, lo, hi, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(lo, hi, size=int(2 * t_end / lo))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


def test_sine_123_4_mhz_irregular_sampling():
    f0 = 123.4e6
    t = irregular_times(60 / f0, 5e-12, 60e-12)
    v = 0.9 + 0.8 * np.sin(2 * np.pi * f0 * t + 0.3)
    assert frequency(t, v, 0.9) == pytest.approx(f0, rel=1e-3)


def test_skip_drops_a_slow_start():
    # two slow start-up periods (10 ns) then 2 ns periods: skip=2 ignores the start
    edges = np.concatenate(([0.0, 10e-9], 20e-9 + 2e-9 * np.arange(20)))
    t = np.sort(np.concatenate((edges - 0.1e-9, edges + 0.1e-9, edges + 0.5e-9)))
    v = np.tile([0.0, 1.8, 0.0], edges.size)
    assert frequency(t, v, 0.9, skip=2) == pytest.approx(500e6, rel=1e-9)
    assert frequency(t, v, 0.9, skip=0) < 400e6


def pulse_train():
    """Linear ramps: rises cross 0.9 V at 1, 11, 21 ns; falls at 4, 14, 24 ns."""
    t, v = [0.0], [0.0]
    for k in range(3):
        base = 10e-9 * k
        t += [base + 0.5e-9, base + 1.5e-9, base + 3.5e-9, base + 4.5e-9]
        v += [0.0, 1.8, 1.8, 0.0]
    return np.array(t), np.array(v)


def test_rising_and_falling_edges_differ():
    t, v = pulse_train()
    np.testing.assert_allclose(edge_times(t, v, 0.9, rising=True), [1e-9, 11e-9, 21e-9], rtol=1e-12)
    np.testing.assert_allclose(edge_times(t, v, 0.9, rising=False), [4e-9, 14e-9, 24e-9], rtol=1e-12)


def test_interpolation_off_midpoint():
    # threshold at a quarter of the ramp: crossing at a quarter of the sample interval
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 0.0])
    assert edge_times(t, v, 0.25)[0] == pytest.approx(0.25e-9)
    assert edge_times(t, v, 0.25, rising=False)[0] == pytest.approx(1.75e-9)


def test_touching_threshold_counts_once_each_way():
    t = np.arange(5) * 1e-9
    v = np.array([0.0, 0.9, 0.0, 0.9, 0.0])
    assert edge_times(t, v, 0.9).size == 2
    assert edge_times(t, v, 0.9, rising=False).size == 2


def test_fewer_than_three_rising_crossings_raises():
    t, v = pulse_train()
    with pytest.raises(ValueError):
        frequency(t, v, 0.9, skip=1)       # 2 crossings left
    with pytest.raises(ValueError):
        frequency(t, np.zeros_like(v), 0.9, skip=0)   # dead ring
    assert frequency(t, v, 0.9, skip=0) == pytest.approx(100e6)


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),                    # length mismatch
    ([0, 1, 1, 2], [0, 1, 0, 1]),           # repeated time
    ([0, 2, 1, 3], [0, 1, 0, 1]),           # time going back
    ([0, 1, 2, 3], [0, np.nan, 0, 1]),      # NaN
    ([], []),                               # empty
    ([0, 1, 2, 3], ["0", "x", "0", "1"]),   # non-numeric
])
def test_garbled_raises(t, v):
    with pytest.raises(ValueError):
        edge_times(t, v, 0.5)
    with pytest.raises(ValueError):
        frequency(t, v, 0.5, skip=0)


def test_bad_skip_or_threshold_raises():
    t, v = pulse_train()
    with pytest.raises(ValueError):
        frequency(t, v, 0.9, skip=-1)
    with pytest.raises(ValueError):
        frequency(t, v, 0.9, skip=1.5)
    with pytest.raises(ValueError):
        edge_times(t, v, float("nan"))
