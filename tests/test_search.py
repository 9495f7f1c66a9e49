# Band search and lock search tests
import pytest

from benches import search


def ring_counts(fastest, step):
    """Counts that fall by a fixed ratio per band, like a binary-weighted bank."""
    return lambda band: int(round(fastest / (1 + step * band)))


def test_search_lands_on_the_nearer_band():
    print("searching a bank of 32 bands for N = 15")
    count = ring_counts(350, 0.03)
    band, counts = search.band_search(count, 15)
    errors = {b: abs(count(b) - 240) for b in range(32)}
    assert errors[band] == min(errors.values())
    assert len(counts) <= 6


def test_search_keeps_the_faster_band_when_it_is_nearer():
    # band 10 counts 241 and band 11 counts 236: 241 is nearer
    table = {b: 300 - 6 * b if b <= 10 else 247 - b for b in range(32)}
    table[10], table[11] = 241, 236
    band, _ = search.band_search(lambda b: table[b], 15)
    assert band == 10
    table[10], table[11] = 246, 239
    band, _ = search.band_search(lambda b: table[b], 15)
    assert band == 11


def test_search_ends_at_the_extremes():
    band, _ = search.band_search(lambda b: 100, 15)
    assert band == 0
    band, _ = search.band_search(lambda b: 500, 8)
    assert band == 31


def test_search_refuses_a_bad_n():
    with pytest.raises(search.SearchError):
        search.band_search(lambda b: 200, 16)
    with pytest.raises(search.SearchError):
        search.target_count(7)


def test_pump_code_uses_the_upper_band_bits():
    table = tuple(range(16))
    assert search.pump_code(31, table) == 15
    assert search.pump_code(6, table) == 3
    assert search.pump_code(7, table) == 3
    with pytest.raises(search.SearchError):
        search.pump_code(32, table)
    with pytest.raises(search.SearchError):
        search.pump_code(3, (5,) * 15)


def test_fitted_root_of_a_known_line():
    root = search.fitted_root([(0.45, 3.0 * (0.45 - 0.4612)), (0.46, 3.0 * (0.46 - 0.4612))])
    assert root == pytest.approx(0.4612, abs=1e-9)
    falling = search.fitted_root([(0.44, 0.02), (0.45, 0.0), (0.46, -0.02)])
    assert falling == pytest.approx(0.45, abs=1e-9)


def test_fitted_root_fails_on_bad_points():
    with pytest.raises(search.SearchError):
        search.fitted_root([(0.45, 1.0)])
    with pytest.raises(search.SearchError):
        search.fitted_root([(0.45, 1.0), (0.45, 2.0)])
    with pytest.raises(search.SearchError):
        search.fitted_root([(0.45, 1.0), (0.46, 1.0)])
    with pytest.raises(search.SearchError):
        search.fitted_root([(0.45, float("nan")), (0.46, 1.0)])


def ring_error(root, gain=3.0, bend=0.0):
    """Frequency error of a ring with its root at root, gain per volt and a bend in 1 / V."""
    return lambda vctrl: gain * (vctrl - root) * (1 + bend * (vctrl - root))


def test_lock_root_inside_the_first_span():
    print("root 0.4473 V, estimate 0.4470 V, spread 1 mV")
    value, runs = search.lock_root(ring_error(0.4473), 0.4470, 1e-3, 3)
    assert value == pytest.approx(0.4473, abs=1e-9)
    assert [point for point, _ in runs] == pytest.approx([0.4460, 0.4480])


def test_lock_root_moves_the_span_to_a_far_root():
    print("root 0.4512 V, estimate 0.4450 V, bent line")
    calls = []

    def pairs(function, points):
        calls.append(tuple(points))
        return [function(point) for point in points]

    value, runs = search.lock_root(ring_error(0.4512, bend=2.0), 0.4450, 1e-3, 3, pairs)
    print(f"rounds {calls}, root {value * 1e3:.4f} mV")
    assert len(calls) == 2 and len(runs) == 4
    assert calls[0] == pytest.approx((0.4440, 0.4460))
    assert abs(calls[1][0] + 1e-3 - value) <= 1e-3
    # The bend leaves the root of the last chord within 2 uV
    assert value == pytest.approx(0.4512, abs=2e-6)


@pytest.mark.parametrize("root, pairs", [(0.4482, 1), (0.4458, 1), (0.4486, 2), (0.4454, 2)])
def test_lock_root_keeps_a_first_root_within_its_reach(root, pairs):
    print(f"root {root * 1e3:.1f} mV, estimate 447.0 mV, spread 1 mV, first reach 1.41 mV")
    value, runs = search.lock_root(ring_error(root), 0.4470, 1e-3, 3, first_reach=1.41e-3)
    assert value == pytest.approx(root, abs=1e-9)
    assert len(runs) == 2 * pairs


def test_lock_root_reach_needs_the_spread():
    with pytest.raises(search.SearchError):
        search.lock_root(ring_error(0.4471), 0.4470, 1e-3, 3, first_reach=0.5e-3)


def test_lock_root_follows_a_falling_error():
    value, _ = search.lock_root(ring_error(0.4531, gain=-3.0), 0.4525, 1e-3, 3)
    assert value == pytest.approx(0.4531, abs=1e-9)


def test_lock_root_fails_when_it_never_settles():
    # A root that moves with each round never falls inside the span
    shift = iter(range(100))

    def error(vctrl):
        return vctrl - 0.40 - 0.01 * next(shift)

    with pytest.raises(search.SearchError, match="did not fall within"):
        search.lock_root(error, 0.45, 1e-3, 3)
    with pytest.raises(search.SearchError):
        search.lock_root(ring_error(0.45), 0.45, 0.0, 3)
    with pytest.raises(search.SearchError):
        search.lock_root(lambda vctrl: 1.0, 0.45, 1e-3, 3)
    with pytest.raises(search.SearchError):
        search.lock_root(lambda vctrl: float("nan"), 0.45, 1e-3, 3)
