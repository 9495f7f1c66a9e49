# Measurement code tests
import numpy as np
import pytest

from benches import measure


def square(time, frequency, delay=0.0, high=0.7):
    phase = ((time - delay) * frequency) % 1.0
    return np.where(phase < 0.5, high, 0.0)


def ramp_clock(period, count, rise, delay=0.0, high=0.7, points=40):
    """Trapezoidal clock sampled finely, first rising edge centred at delay."""
    time = np.linspace(0, period * count, count * points + 1)
    phase = (time - delay + rise / 2) % period
    value = np.clip(phase / rise, 0, 1) * high
    value = np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / rise, 0, 1) * high, value)
    return time, value


def test_crossings_find_rising_and_falling_edges():
    print("checking edge times on a 1 GHz clock")
    time, value = ramp_clock(1e-9, 5, 50e-12, delay=0.2e-9)
    rising = measure.crossings(time, value, 0.35, "rise")
    falling = measure.crossings(time, value, 0.35, "fall")
    assert rising[:4] == pytest.approx([0.2e-9, 1.2e-9, 2.2e-9, 3.2e-9], abs=1e-13)
    assert falling[0] == pytest.approx(0.7e-9, abs=1e-13)


def test_crossings_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")


def test_phase_errors_sign_and_size():
    print("checking a late and an early feedback edge")
    ref = np.arange(10) * 4e-9
    late = ref + 200e-12
    times, errors = measure.phase_errors(ref, late)
    assert errors == pytest.approx(np.full(10, 200e-12))
    times, errors = measure.phase_errors(ref, ref - 30e-12)
    assert errors == pytest.approx(np.full(10, -30e-12))


def test_phase_errors_fail_without_pairs():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0.0, 4e-9, 8e-9], [20e-9])
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0.0], [0.0])


def test_residual_picks_the_worst_in_either_order():
    times = np.arange(6) * 4e-9
    for errors in ([1e-12, -7e-12, 3e-12, 0, 2e-12, 5e-12], [5e-12, 2e-12, 0, 3e-12, -7e-12, 1e-12]):
        assert measure.residual(times, errors, 0, 20e-9) == pytest.approx(7e-12)
    with pytest.raises(measure.MeasureError):
        measure.residual(times, [0] * 6, 30e-9, 40e-9)


def test_frequency_and_its_error():
    print("checking a 3.75 GHz clock and a 100 ppm offset")
    edges = np.arange(200) / 3.75e9
    assert measure.frequency(edges, 0, 1) == pytest.approx(3.75e9)
    assert measure.frequency_error_ppm(edges, 0, 1, 3.75e9) == pytest.approx(0, abs=1e-3)
    slow = np.arange(200) / (3.75e9 * (1 - 100e-6))
    assert measure.frequency_error_ppm(slow, 0, 1, 3.75e9) == pytest.approx(100, rel=1e-3)
    assert measure.frequency_error_ppm(edges, 0, 1, 1.875e9) == pytest.approx(1e6)
    with pytest.raises(measure.MeasureError):
        measure.frequency(edges[:2], 0, 1)


def test_peak_error_counts_only_after_the_first_zero_crossing():
    times = np.arange(6) * 4e-9
    errors = [200e-12, 90e-12, -40e-12, -25e-12, 10e-12, 2e-12]
    assert measure.peak_error(times, errors) == pytest.approx(40e-12)
    flipped = [-e for e in errors]
    assert measure.peak_error(times, flipped) == pytest.approx(40e-12)
    with pytest.raises(measure.MeasureError):
        measure.peak_error(times, [5e-12] * 6)


def test_settling_time_is_the_last_exit():
    times = np.arange(8) * 4e-9
    errors = [200e-12, 50e-12, 5e-12, -12e-12, 4e-12, 3e-12, 1e-12, 0]
    assert measure.settling_time(times, errors, 10e-12, 0.0) == pytest.approx(16e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, errors[:-1] + [20e-12], 10e-12, 0.0)


def test_average_power_of_a_known_waveform():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 2e-3, 4e-3)
    assert measure.average_power(time, current, 0.7, 0.6e-6, 1e-6) == pytest.approx(2.8e-3)
    assert measure.average_power(time, current, 0.7, 0, 0.4e-6) == pytest.approx(1.4e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 0.7, 2e-6, 3e-6)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time  v(ref)  v(fb)\n 0 0 0.7\n 1e-12 0.1 0.6\n")
    data = measure.read_wrdata(good, ["v(ref)", "v(fb)"])
    assert data["v(fb)"][1] == pytest.approx(0.6)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["v(ref)"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(good, ["v(out)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(ref)\n 0 0\n 1e-12 nope\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, ["v(ref)"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(ref)\n 0 0\n 1e-12\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short, ["v(ref)"])


def test_period_of_evenly_spaced_edges():
    edges = 1e-9 + 4.002e-9 * np.arange(5)
    assert measure.period(edges) == pytest.approx(4.002e-9, rel=1e-9)
    assert measure.period(edges[:2]) == pytest.approx(4.002e-9, rel=1e-9)


def test_period_rejects_too_few_or_unordered_edges():
    with pytest.raises(measure.MeasureError):
        measure.period([1e-9])
    with pytest.raises(measure.MeasureError):
        measure.period([5e-9, 1e-9, 9e-9])


def test_lock_time_is_the_last_exit_after_the_start():
    print("checking the lock time of a decaying phase error")
    ref = 100e-9 + 4e-9 * np.arange(300)
    error = 500e-12 * np.exp(-(ref - ref[0]) / 100e-9) * np.cos((ref - ref[0]) / 60e-9)
    fb = ref + error
    expected = ref[np.nonzero(np.abs(error) > 10e-12)[0][-1] + 1] - 20e-9
    assert measure.lock_time(20e-9, ref, fb, 10e-12, 200e-9) == pytest.approx(expected)
    late = fb.copy()
    late[-3] += 20e-12
    with pytest.raises(measure.MeasureError):
        measure.lock_time(20e-9, ref, late, 10e-12, 200e-9)


def test_lock_time_fails_on_a_missing_feedback_edge_or_an_early_start():
    ref = 100e-9 + 4e-9 * np.arange(300)
    with pytest.raises(measure.MeasureError):
        measure.lock_time(20e-9, ref, np.delete(ref, 290), 10e-12, 200e-9)
    with pytest.raises(measure.MeasureError):
        measure.lock_time(500e-9, ref, ref, 10e-12, 200e-9)


ALL_VECTORS = """time band0 vdd n.xring.nmn1#di vring#branch xring.n2 time
0 0.7 0.7 0.05 -0.006 0.1 0
1e-9 0.69 0.71 0.06 -0.007 0.4 1e-9
"""


def test_final_voltages_take_the_last_point_of_every_node(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text(ALL_VECTORS)
    voltages = measure.final_voltages(path)
    print(f"voltages: {voltages}")
    assert voltages == {"band0": 0.69, "vdd": 0.71, "xring.n2": 0.4}


def test_final_voltages_fail_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.final_voltages(tmp_path / "absent.txt")
    path = tmp_path / "state.txt"
    for text in (ALL_VECTORS.replace("0.4 1e-9", "0.4"), ALL_VECTORS.replace("0.69", "high"),
                 ALL_VECTORS.split("\n")[0] + "\n", ""):
        path.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.final_voltages(path)
