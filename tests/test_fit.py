# Lock point fit tests
import pytest

from benches import fit, search


def tuning_points(offset=0.006):
    """Ring path on known lines: vring = vctrl + offset, f = 3.75 GHz + 10 GHz/V (vring - 0.456 V)."""
    points = []
    for vctrl in (0.44, 0.45, 0.4498, 0.4502, 0.46):
        vring = vctrl + offset
        frequency = 3.75e9 + 10e9 * (vring - 0.456)
        current = 6.4e-3 + 30e-3 * (vring - 0.456)
        points.append((vctrl, frequency, current, vring))
    return points


def test_lock_point_is_fitted_against_vring():
    print("fitting the ring path on known lines")
    lock = fit.LockPoint.fitted(0.45, tuning_points())
    assert lock.vring == pytest.approx(0.456, abs=1e-9)
    assert lock.gain == pytest.approx(10e9, rel=1e-6)
    assert lock.ring_gain == pytest.approx(10e9, rel=1e-6)
    assert lock.current == pytest.approx(6.4e-3, rel=1e-6)
    assert lock.current_slope == pytest.approx(30e-3, rel=1e-6)


def test_lock_point_follows_the_sign_of_the_offset():
    lock = fit.LockPoint.fitted(0.45, tuning_points(offset=-0.004))
    assert lock.vring == pytest.approx(0.446, abs=1e-9)


def test_lock_point_needs_spread_and_a_rising_gain():
    with pytest.raises(search.SearchError):
        fit.LockPoint.fitted(0.45, tuning_points()[:1])
    with pytest.raises(search.SearchError):
        fit.LockPoint.fitted(0.30, tuning_points())
    falling = [(vctrl, 7.5e9 - frequency, current, vring) for vctrl, frequency, current, vring in tuning_points()]
    with pytest.raises(search.SearchError):
        fit.LockPoint.fitted(0.45, falling)
