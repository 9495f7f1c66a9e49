# Spur bench tests
import numpy as np
import pytest

from benches import blocks, measure, spur

PERIOD = 4e-9


def ripple(cycles=4, amplitudes=(1e-3, 0.0, 0.2e-3), drift=0.0, points=700, seed=1):
    """vring at 0.45 V with harmonics of 250 MHz on an uneven time grid, and a slow drift."""
    generator = np.random.default_rng(seed)
    time = np.sort(np.concatenate([[0.0, cycles * PERIOD], generator.uniform(0, cycles * PERIOD, cycles * points)]))
    value = 0.45 + drift * time
    for k, amplitude in enumerate(amplitudes, start=1):
        value = value + amplitude * np.sin(2 * np.pi * k * time / PERIOD + 0.3 * k)
    return time, value


def test_harmonics_of_a_known_ripple():
    print("reading 1 mV at 250 MHz and 0.2 mV at 750 MHz")
    time, value = ripple()
    amplitudes = spur.harmonic_amplitudes(time, value, 0.0, 4, range(1, 5))
    assert amplitudes == pytest.approx([1e-3, 0.0, 0.2e-3, 0.0], abs=5e-6)


def test_harmonics_ignore_a_slow_drift():
    print("a 20 uV-a-cycle ramp under the ripple")
    time, value = ripple(drift=20e-6 / PERIOD)
    amplitudes = spur.harmonic_amplitudes(time, value, 0.0, 4, range(1, 4))
    assert amplitudes == pytest.approx([1e-3, 0.0, 0.2e-3], abs=5e-6)


def test_harmonics_need_the_window_inside_the_run():
    time, value = ripple(cycles=2)
    with pytest.raises(spur.SpurError):
        spur.harmonic_amplitudes(time, value, 0.0, 3, range(1, 3))
    with pytest.raises(spur.SpurError):
        spur.harmonic_amplitudes(time, value[:-1], 0.0, 1, range(1, 3))
    with pytest.raises(spur.SpurError):
        spur.harmonic_amplitudes(time, np.where(time > 1e-9, np.nan, value), 0.0, 2, range(1, 3))


def test_fm_sidebands_of_a_known_sine():
    print("1 mV on 10 GHz/V: beta 0.04 at 250 MHz, 0.02 at 500 MHz")
    levels = spur.sidebands_dbc([1e-3, 1e-3], [1, 2], 10e9)
    assert levels == pytest.approx([20 * np.log10(0.02), 20 * np.log10(0.01)], abs=1e-9)
    assert levels[0] == pytest.approx(-33.98, abs=0.01)


def test_fm_sidebands_from_a_waveform():
    time, value = ripple(amplitudes=(0.5e-3, 0.25e-3))
    amplitudes = spur.harmonic_amplitudes(time, value, 0.0, 4, [1, 2])
    levels = spur.sidebands_dbc(amplitudes, [1, 2], 12e9)
    assert levels == pytest.approx([20 * np.log10(12e9 * 0.5e-3 / 250e6 / 2),
                                    20 * np.log10(12e9 * 0.25e-3 / 500e6 / 2)], abs=0.01)


def test_fm_sidebands_reject_bad_input():
    with pytest.raises(spur.SpurError):
        spur.sidebands_dbc([1e-3], [1], -10e9)
    with pytest.raises(spur.SpurError):
        spur.sidebands_dbc([1e-3, 1e-3], [1], 10e9)
    with pytest.raises(spur.SpurError):
        spur.sidebands_dbc([-1e-3], [1], 10e9)


def test_worst_sideband_in_either_order():
    print("the largest of -60, -41 and -50 dBc, both ways round")
    assert spur.worst_sideband([-60.0, -41.0, -50.0], [1, 2, 3]) == (-41.0, 2)
    assert spur.worst_sideband([-50.0, -41.0, -60.0], [3, 2, 1]) == (-41.0, 2)
    assert spur.worst_sideband([-41.0, -60.0], [1, 2]) == (-41.0, 1)
    assert spur.worst_sideband([-60.0, -41.0], [1, 2]) == (-41.0, 2)
    with pytest.raises(spur.SpurError):
        spur.worst_sideband([-41.0, np.nan], [1, 2])
    with pytest.raises(spur.SpurError):
        spur.worst_sideband([], [])


def test_repeat_error_catches_a_growing_ripple():
    time, value = ripple()
    assert spur.repeat_error(time, value, 0.0, 4, range(1, 4)) < 0.01
    growing = 0.45 + (1 + time / PERIOD) * 1e-3 * np.sin(2 * np.pi * time / PERIOD)
    assert spur.repeat_error(time, growing, 0.0, 4, range(1, 4)) > 0.3


def shared_lock(monkeypatch, ring_hz_at):
    """Shared lock point of a straight bank, and ring runs that give ring_hz_at(vring)."""
    fit = {"ring_a0": 1 / 3.75e9, "ring_a1": -1e-12 / 1.4e-3, "ring_a2": 0.0, "ring_b0": 0.0, "ring_b1": 0.0,
           "ring_b2": 0.0, "reg_gain": 0.98, "reg_offset_v": 0.010}
    currents = {(band, vring): 6e-3 + 40e-3 * (vring - 0.45) + 0.1e-3 * band
                for band in (0, 6, 16, 21, 31) for vring in (0.40, 0.45, 0.50)}
    lock = {"bank": {"currents": currents}, "fit": fit, "band": 3, "vring": 0.45, "vctrl": 0.44 / 0.98}
    monkeypatch.setattr(spur.modelfit, "lock_point", lambda corner, divide: lock)
    runs = []

    def ring_run(corner, band, vring, name):
        runs.append(vring)
        return ring_hz_at(vring), 6.2e-3

    monkeypatch.setattr(spur, "ring_run", ring_run)
    return runs


def test_lock_point_corrects_vring_on_the_ring(monkeypatch):
    print("ring 0.5 % slow of the bank equation at 0.45 V, 11 GHz/V")
    runs = shared_lock(monkeypatch, lambda vring: 3.75e9 * 0.995 + 11e9 * (vring - 0.45))
    lock = spur.lock_point(None)
    assert len(runs) >= 2 and runs[0] == 0.45
    assert 3.75e9 * 0.995 + 11e9 * (lock["vring"] - 0.45) == pytest.approx(3.75e9, rel=spur.LOCK_TOLERANCE)
    assert lock["vring"] > 0.45
    assert lock["vctrl"] == pytest.approx((lock["vring"] - 0.010) / 0.98, rel=1e-12)

    # Take the current from the ring run and its slope from the bank
    assert lock["current"] == 6.2e-3
    assert lock["current_slope"] == pytest.approx(40e-3, rel=1e-9)
    assert lock["band"] == 3 and lock["divide"] == spur.DIVIDE


def test_lock_point_fails_when_the_ring_does_not_follow(monkeypatch):
    print("ring stuck 2 % slow")
    shared_lock(monkeypatch, lambda vring: 3.75e9 * 0.98)
    with pytest.raises(spur.SpurError):
        spur.lock_point(None)


def write_run(folder, phase_text=None, wave_text=None):
    if phase_text is None:
        phase_text = ("charge_a = -1.48e-16\ncharge_b = 8.46e-17\nslope = 2.9e-05\nphase = 1.09e-12\n"
                      "charge_final = -5.1e-18\n")
    if wave_text is None:
        wave_text = "time v(vctrl) v(vc1) v(vring)\n0 0.447 0.447 0.450\n1e-12 0.447 0.447 0.450\n"
    (folder / "spur_phase.txt").write_text(phase_text)
    (folder / "spur.txt").write_text(wave_text)


def test_read_run(tmp_path):
    write_run(tmp_path)
    phase, wave = spur.read_run(tmp_path)
    assert phase["phase"] == pytest.approx(1.09e-12)
    assert wave["v(vring)"] == pytest.approx([0.45, 0.45])


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(blocks.FitError):
        spur.read_run(tmp_path)
    write_run(tmp_path, phase_text="charge_a = -1.48e-16\nslope = 2.9e-05\n")
    with pytest.raises(blocks.FitError):
        spur.read_run(tmp_path)
    write_run(tmp_path, phase_text="charge_a = -1.48e-16\ncharge_b = x\n")
    with pytest.raises(blocks.FitError):
        spur.read_run(tmp_path)
    write_run(tmp_path, wave_text="time v(vctrl) v(vc1) v(vring)\n0 0.447 0.447\n")
    with pytest.raises(measure.MeasureError):
        spur.read_run(tmp_path)
    write_run(tmp_path, wave_text="time v(vctrl) v(vc1)\n0 0.447 0.447\n")
    with pytest.raises(measure.MeasureError):
        spur.read_run(tmp_path)
    (tmp_path / "spur.txt").unlink()
    with pytest.raises(measure.MeasureError):
        spur.read_run(tmp_path)


def test_a_phase_left_off_balance_fails():
    time, value = ripple()
    wave = {"time": time, "v(vctrl)": value, "v(vring)": value}
    lock = {"kvco": 12e9}
    phase = {"charge_a": -1.5e-16, "charge_b": 0.9e-16, "slope": 3e-5, "phase": 1e-12, "charge_final": 3e-17}
    with pytest.raises(spur.SpurError):
        spur.spur_figures(phase, wave, lock)
    phase.update(slope=-3e-5, charge_final=0.0)
    with pytest.raises(spur.SpurError):
        spur.spur_figures(phase, wave, lock)


def test_spur_figures_of_a_steady_ripple():
    print("0.1 mV at 250 MHz and 0.1 mV at 500 MHz on vring, 12 GHz/V")
    time, value = ripple(cycles=spur.MEASURED[1] + 1, amplitudes=(0.1e-3, 0.1e-3), points=300)
    wave = {"time": time + spur.FIRST_EDGE, "v(vctrl)": value, "v(vring)": value}
    phase = {"charge_a": -1.5e-16, "charge_b": 0.9e-16, "slope": 3e-5, "phase": 1e-12, "charge_final": 1e-18}
    worst = spur.spur_figures(phase, wave, {"kvco": 12e9})
    assert worst == pytest.approx(20 * np.log10(12e9 * 0.1e-3 / 250e6 / 2), abs=0.05)


def test_repeat_error_ignores_changes_under_the_floor():
    print("a ripple of 0.5 uV that halves each cycle, against one of 1 mV")
    time = np.linspace(0, 4 * PERIOD, 4001)
    fading = 0.45 + 0.5e-6 * 0.5 ** (time / PERIOD) * np.sin(2 * np.pi * time / PERIOD)
    assert spur.repeat_error(time, fading, 0.0, 4, range(1, 3)) == 0.0
    strong = 0.45 + 1e-3 * 0.5 ** (time / PERIOD) * np.sin(2 * np.pi * time / PERIOD)
    assert spur.repeat_error(time, strong, 0.0, 4, range(1, 3)) > 0.3
