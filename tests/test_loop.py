# Loop equation tests
import numpy as np
import pytest

from model import loop

FREQUENCY = np.logspace(5, 10, 20001)

# Bank with a period of 250 ps + 10 ps a band at 0.45 V, 20 % faster a volt
BANK = {"ring_a0": 250e-12, "ring_a1": -50e-12, "ring_a2": 0.0,
        "ring_b0": 10e-12, "ring_b1": -2e-12, "ring_b2": 0.0,
        "reg_gain": 1.0, "reg_offset_v": 0.005}


def test_first_order_loop_has_its_crossover_as_bandwidth():
    print("checking a first-order loop at 10 MHz")
    gain = 10e6 / (1j * FREQUENCY)
    bandwidth, peaking = loop.closed_loop_figures(FREQUENCY, gain)
    assert bandwidth == pytest.approx(10e6, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-9)


def test_lower_phase_margin_peaks_more():
    fast = loop.open_loop(FREQUENCY, 32e-6, 10e9, 15, 2.5e3, 50e-12, 0.8e-12, 1.0, 1e11, 0.7, 0.0)
    late = loop.open_loop(FREQUENCY, 32e-6, 10e9, 15, 2.5e3, 50e-12, 0.8e-12, 1.0, 1e11, 0.7, 10e-9)
    assert loop.closed_loop_figures(FREQUENCY, late)[1] > loop.closed_loop_figures(FREQUENCY, fast)[1] + 0.5


def test_open_loop_matches_the_filter_by_hand():
    print("checking the open loop at 5 MHz against the hand formula")
    f = np.array([5e6])
    s = 2j * np.pi * f
    r, c1, c2 = 2.5e3, 50e-12, 0.8e-12
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    expected = 32e-6 * 10e9 * impedance / (15 * s)
    gain = loop.open_loop(f, 32e-6, 10e9, 15, r, c1, c2, 1.0, 1e12, 0.7, 0.0)
    assert gain[0] == pytest.approx(expected[0], rel=1e-3)
    delayed = loop.open_loop(f, 32e-6, 10e9, 15, r, c1, c2, 1.0, 1e12, 0.7, 2e-9)
    assert np.angle(delayed[0] / gain[0]) == pytest.approx(-2 * np.pi * 5e6 * 2e-9, rel=1e-6)


def test_closed_loop_figures_reject_bad_grids():
    with pytest.raises(loop.LoopError):
        loop.closed_loop_figures(FREQUENCY[::-1], 10e6 / (1j * FREQUENCY[::-1]))
    with pytest.raises(loop.LoopError):
        loop.closed_loop_figures(FREQUENCY, 1e3 / (1j * FREQUENCY))
    with pytest.raises(loop.LoopError):
        loop.closed_loop_figures(FREQUENCY[:100], 1e12 / (1j * FREQUENCY[:100]))


def test_bank_equation_gain_is_positive_and_known():
    period = loop.ring_period(BANK, 0.45, 2)
    assert period == pytest.approx(270e-12)
    assert loop.ring_gain(BANK, 0.45, 2) == pytest.approx((50e-12 + 2 * 2e-12) / period ** 2, rel=1e-9)


def test_band_and_lock_point_follow_the_bank():
    print("searching the bank for N = 15 and N = 12")
    # At the preset vring of 0.455 V band 1 counts 246 and band 2 counts 237, the nearer of 240
    assert loop.searched_band(BANK, 15) == 2
    vctrl = loop.lock_vctrl(BANK, 2, 15)
    assert loop.ring_period(BANK, loop.vring_at(BANK, vctrl), 2) == pytest.approx(1 / 3.75e9, rel=1e-9)
    assert loop.searched_band(BANK, 12) > loop.searched_band(BANK, 15)
    with pytest.raises(loop.LoopError):
        loop.lock_vctrl(BANK, 31, 15)


def test_pump_current_is_the_mean_of_up_and_down():
    currents = {5: (24e-6, 10e-6, 26e-6, -10e-6)}
    assert loop.pump_current(currents, 5, 0.45) == pytest.approx(25e-6)
    assert loop.pump_current(currents, 5, 0.50) == pytest.approx(25e-6)
