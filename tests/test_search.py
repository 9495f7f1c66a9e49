# Band search and ripple decode tests
import numpy as np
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


def test_search_counts_ahead_in_three_rounds():
    count = ring_counts(350, 0.03)
    for divide in range(8, 16):
        rounds = []

        def count_many(bands):
            rounds.append(list(bands))
            return [count(band) for band in bands]

        alone, _ = search.band_search(count, divide)
        band, counts = search.band_search(count, divide, count_many=count_many)
        print(f"N = {divide}: band {band} in rounds {rounds}")
        assert band == alone
        assert len(rounds) <= 3 and all(len(bands) <= 3 for bands in rounds)
        assert all(counts[b] == count(b) for b in counts)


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


def ripple_waves(edges, before=5, opened=10.0, period=1.0, step=0.01):
    """q0 q1 q2 of an up-counter: 'before' counts, a clear at opened, then 'edges' counted edges."""
    time = np.arange(0, opened + (edges + 20) * period, step)
    value = np.where(time < opened, before, 0)
    counted = np.floor((time - opened - 0.5 * period) / period) + 1
    value = np.where(time >= opened + 0.5 * period, np.minimum(counted, edges), value).astype(int)
    bits = [0.7 * ((value >> k) & 1) for k in range(3)]
    return time, bits, opened + (edges + 5) * period


@pytest.mark.parametrize("edges", [240, 241, 239, 7, 8])
def test_ripple_count_decodes_an_up_counter(edges):
    print(f"decoding {edges} edges")
    time, bits, read = ripple_waves(edges)
    assert search.ripple_count(time, *bits, opened=10.0, read=read, level=0.35) == edges


def test_ripple_count_ignores_the_fall_made_by_the_clear():
    time, bits, read = ripple_waves(241, before=6)
    assert search.ripple_count(time, *bits, opened=10.0, read=read, level=0.35) == 241


def test_ripple_count_fails_without_a_clear():
    time = np.arange(0, 50, 0.01)
    high = np.full(time.size, 0.7)
    with pytest.raises(search.SearchError):
        search.ripple_count(time, high, high, high, opened=10.0, read=40.0, level=0.35)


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
