"""valid_us: first valid, settled code after enable."""
import pytest

from lapra.startup import valid_us

T_EN = 101e-9                                   # en rose 1 ns after a clk_s rising edge


def run(valid, d, t_first=0.0):
    """Samples at clk_s falling edges every 200 ns from 100 ns + t_first."""
    return [(t_first + 100e-9 + 200e-9 * k, v, x) for k, (v, x) in enumerate(zip(valid, d))]


SETTLED = [500, 501, 499, 500, 500, 501]


def test_valid_on_settled_code():
    s = run([0, 0, 0, 0, 1, 1, 1, 1, 1], [0, 300, 480, 499] + [500, 501, 499, 500, 500])
    # rise at sample 4: t = 900 ns, en at 101 ns
    assert valid_us(s, T_EN) == pytest.approx(0.799, rel=1e-9)


def test_unsettled_code_at_rise_raises():
    s = run([0, 0, 0, 1, 1, 1, 1, 1], [0, 300, 480, 497] + [500, 501, 499, 500])
    with pytest.raises(ValueError, match="unsettled"):
        valid_us(s, T_EN)


def test_band_edge_is_inclusive():
    last = [500, 500, 500, 500]
    assert valid_us(run([0, 1, 1, 1, 1, 1], [0, 502] + last), T_EN) == pytest.approx(0.199)
    assert valid_us(run([0, 1, 1, 1, 1, 1], [0, 498] + last), T_EN) == pytest.approx(0.199)
    with pytest.raises(ValueError, match="unsettled"):
        valid_us(run([0, 1, 1, 1, 1, 1], [0, 502.5] + last), T_EN)
    with pytest.raises(ValueError, match="unsettled"):
        valid_us(run([0, 1, 1, 1, 1, 1], [0, 497.5] + last), T_EN)


def test_later_valid_code_off_band_raises():
    # D at the rise is in band, one later valid D is 4 steps off: a wrong code marked valid
    s = run([0, 0, 1, 1, 1, 1, 1, 1, 1], [0, 300, 500, 504, 500, 500, 501, 499, 500])
    with pytest.raises(ValueError, match="left the settled band"):
        valid_us(s, T_EN)
    # the same excursion while valid is low again (en dropped) is not a valid code
    s = run([0, 0, 1, 0, 1, 1, 1, 1, 1], [0, 300, 500, 504, 500, 500, 501, 499, 500])
    assert valid_us(s, T_EN) == pytest.approx((100e-9 + 2 * 200e-9 - T_EN) * 1e6)


def test_stale_valid_before_en_is_ignored():
    # valid high before en (a previous burst), cleared, then rising again
    s = run([1, 1, 0, 0, 0, 1, 1, 1, 1, 1], [500, 500, 0, 100, 400] + [500, 500, 501, 499, 500],
            t_first=-400e-9)
    assert valid_us(s, T_EN) == pytest.approx((-300e-9 + 5 * 200e-9 - T_EN) * 1e6)


def test_rise_before_en_is_not_counted():
    # a 0 -> 1 of valid before en (previous burst) is not the rise; the one after en is
    s = run([0, 1, 0, 0, 0, 1, 1, 1, 1, 1], [0, 300, 0, 100, 400] + [500, 500, 501, 499, 500],
            t_first=-400e-9)
    assert valid_us(s, T_EN) == pytest.approx((-300e-9 + 5 * 200e-9 - T_EN) * 1e6)


def test_never_rises_raises():
    with pytest.raises(ValueError, match="never rises"):
        valid_us(run([0] * 9, [0, 300] + SETTLED + [500]), T_EN)
    # high across en with no low sample after en: no rise after en
    with pytest.raises(ValueError, match="never rises"):
        valid_us(run([1] * 8, [500] * 8, t_first=-400e-9), T_EN)


def test_fewer_than_four_samples_after_rise_raises():
    with pytest.raises(ValueError):
        valid_us(run([0, 0, 1, 1, 1, 1], [0, 300, 500, 500, 500, 500]), T_EN)
    assert valid_us(run([0, 0, 1, 1, 1, 1, 1], [0, 300, 500, 500, 500, 500, 500]), T_EN) \
        == pytest.approx(0.399)


def test_last_four_unsettled_raises():
    with pytest.raises(ValueError):
        valid_us(run([0, 1, 1, 1, 1, 1], [0, 500, 490, 500, 510, 500]), T_EN)


@pytest.mark.parametrize("samples", [
    [],                                                             # empty
    [(0.1e-6, 0, 0), (0.3e-6, 1)],                                  # short row
    [(0.1e-6, 0, 0, 0), (0.3e-6, 1, 500, 0)],                       # long rows
    run([0, 1, 1, 1, 1, 1], [0, 500, float("nan"), 500, 500, 500]),  # NaN
    run([0, 2, 1, 1, 1, 1], [0, 500, 500, 500, 500, 500]),          # valid not 0/1
    [(0.3e-6, 0, 0)] + run([1, 1, 1, 1, 1], [500] * 5)[::-1],       # times not increasing
    [("x", 0, 0), (0.3e-6, 1, 500)],                                # non-numeric
])
def test_garbled_raises(samples):
    with pytest.raises(ValueError):
        valid_us(samples, T_EN)


# recovery_us: from a step of the input to the first code that stays settled
from lapra.startup import recovery_us  # noqa: E402

T_STEP = 902e-9


def rec(d, valid=None):
    """Records at clk_s falling edges 1000 ns + 200 k ns (all after the step at 902 ns)."""
    valid = valid or [1] * len(d)
    return [(1000e-9 + 200e-9 * k, v, x) for k, (v, x) in enumerate(zip(valid, d))]


def test_recovery_first_window_settled():
    # the window holding the step reads between the levels; the next one is settled
    assert recovery_us(rec([300, 500, 501, 499, 500]), T_STEP) == pytest.approx(0.298)


def test_recovery_picks_the_last_excursion_in_either_order():
    # an excursion late (k = 3) counts, whichever side of the mean it lies
    assert recovery_us(rec([300, 500, 510, 500, 500, 500, 500]), T_STEP) == pytest.approx(0.698)
    assert recovery_us(rec([300, 500, 490, 500, 500, 500, 500]), T_STEP) == pytest.approx(0.698)
    assert recovery_us(rec([300, 490, 500, 500, 500, 500, 500]), T_STEP) == pytest.approx(0.498)


def test_recovery_rejects_bad_input():
    with pytest.raises(ValueError, match="need >= 4"):
        recovery_us(rec([300, 500, 500]), T_STEP)
    with pytest.raises(ValueError, match="not valid"):
        recovery_us(rec([300, 500, 500, 500, 500], valid=[1, 0, 1, 1, 1]), T_STEP)
    with pytest.raises(ValueError, match="not settled"):
        recovery_us(rec([300, 500, 500, 500, 510]), T_STEP)
    with pytest.raises(ValueError):
        recovery_us([(1e-6, 1, float("nan"))] * 5, T_STEP)
