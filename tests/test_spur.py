# Spur bench tests
import types

import numpy as np
import pytest
import scipy.optimize

from benches import blocks, measure, spice, spur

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


PHASE_TEXT = ("charge_a = -1.48e-16\ncharge_b = 8.46e-17\nslope = 2.9e-05\nsteps = 2\nphase = 1.09e-12\n"
              "charge_final = -5.1e-18\nphase_step0 = 1.2e-12\ncharge_step0 = 9.7e-18\nphase_step1 = 1.09e-12\n"
              "charge_step1 = -2.0e-18\nphase_step2 = 0\ncharge_step2 = 0\nphase_step3 = 0\ncharge_step3 = 0\n")


def write_run(folder, phase_text=None, wave_text=None):
    if phase_text is None:
        phase_text = PHASE_TEXT
    if wave_text is None:
        wave_text = "time v(vctrl) v(vc1) v(vring)\n0 0.447 0.447 0.450\n1e-12 0.447 0.447 0.450\n"
    (folder / "spur_phase.txt").write_text(phase_text)
    (folder / "spur.txt").write_text(wave_text)


def test_read_run(tmp_path):
    write_run(tmp_path)
    phase, wave = spur.read_run(tmp_path)
    assert phase["phase"] == pytest.approx(1.09e-12)
    assert phase["steps"] == 2 and phase["charge_step1"] == pytest.approx(-2.0e-18)
    assert wave["v(vring)"] == pytest.approx([0.45, 0.45])


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(blocks.FitError):
        spur.read_run(tmp_path)
    write_run(tmp_path, phase_text="charge_a = -1.48e-16\nslope = 2.9e-05\n")
    with pytest.raises(blocks.FitError):
        spur.read_run(tmp_path)
    write_run(tmp_path, phase_text=PHASE_TEXT.replace("charge_step3 = 0\n", ""))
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


def placed(steps=1, **changes):
    phase = {"charge_a": -1.5e-16, "charge_b": 0.9e-16, "slope": 3e-5, "steps": steps, "phase": 1e-12,
             "charge_final": 1e-18}
    for step in range(spur.SEARCH_STEPS):
        phase[f"phase_step{step}"] = 1e-12 if step < steps else 0.0
        phase[f"charge_step{step}"] = 1e-18 if step < steps else 0.0
    phase.update(changes)
    return phase


def test_a_phase_left_off_balance_fails():
    print("0.5 ps is the limit: 1 ps left over, a falling slope, no bracket, a garbled step count")
    time, value = ripple(cycles=spur.measured_window(spur.SEARCH_STEPS)[1] + 1, points=300)
    wave = {"time": time + spur.FIRST_EDGE, "v(vctrl)": value, "v(vring)": value}
    lock = {"kvco": 12e9}
    for phase in (placed(charge_final=3e-17), placed(charge_final=-3e-17), placed(slope=-3e-5, charge_final=0.0),
                  placed(charge_a=1e-17), placed(charge_b=-1e-17), placed(steps=0), placed(steps=1.5),
                  placed(steps=spur.SEARCH_STEPS + 1)):
        with pytest.raises(spur.SpurError):
            spur.spur_figures(phase, wave, lock)
    # Just inside the tolerance passes
    spur.spur_figures(placed(charge_final=0.49e-12 * 3e-5), wave, lock)


def test_spur_figures_of_a_steady_ripple():
    print("0.1 mV at 250 MHz and 0.1 mV at 500 MHz on vring, 12 GHz/V")
    time, value = ripple(cycles=spur.measured_window(1)[1] + 1, amplitudes=(0.1e-3, 0.1e-3), points=300)
    wave = {"time": time + spur.FIRST_EDGE, "v(vctrl)": value, "v(vring)": value}
    worst = spur.spur_figures(placed(), wave, {"kvco": 12e9})
    assert worst == pytest.approx(20 * np.log10(12e9 * 0.1e-3 / 250e6 / 2), abs=0.05)
    # After four search steps the measured cycles lie past the end of this run
    with pytest.raises(spur.SpurError):
        spur.spur_figures(placed(steps=spur.SEARCH_STEPS), wave, {"kvco": 12e9})


def test_measured_window_follows_the_search():
    assert spur.measured_window(1) == (15, 19)
    assert spur.measured_window(2) == (19, 23)
    assert spur.measured_window(spur.SEARCH_STEPS)[1] - spur.measured_window(1)[1] == \
        (spur.SEARCH_STEPS - 1) * (spur.SEARCH_SETTLE + spur.SEARCH_WINDOW)


# Placement on a stand-in charge

VDD = 0.7
WEIGHT_SPAN = 15e-12
OFFSET_SPAN = (20e-12, 40e-12)


def charge_weight(slope, curve, offset):
    """PWL current weight around a reference edge that makes the charge a cycle slope d + curve d^2 + offset.

    fb's high time starts at its phase d, so the charge changes at -weight(d) as fb moves late.
    The ramp alone gives slope d + curve d^2 - slope span - curve span^2 while fb's edge lies on it.
    """
    level = (offset + slope * WEIGHT_SPAN + curve * WEIGHT_SPAN ** 2) / (OFFSET_SPAN[1] - OFFSET_SPAN[0])
    time = np.linspace(-2 * WEIGHT_SPAN, OFFSET_SPAN[1] + 5e-12, 301)
    weight = np.where(np.abs(time) <= WEIGHT_SPAN, -(slope + 2 * curve * time), 0.0)
    weight += np.where((time >= OFFSET_SPAN[0]) & (time < OFFSET_SPAN[1]), level, 0.0)
    return time, weight


def stand_in_charge(weight, phase):
    """Charge of one cycle with fb's 20 ps edges on the same PWL weight, by numerical integration."""
    time = np.linspace(-60e-12, 60e-12, 120001)
    rise = np.clip((time - phase + spur.EDGE / 2) / spur.EDGE, 0, 1)
    return np.trapezoid(rise * np.interp(time, *weight, left=0.0, right=0.0), time)


def stand_in_deck(weight, stop):
    """ref and fb as in the spur bench, and a current into vsense_ctrl of fb times a weight around each ref edge."""
    points = []
    for cycle in range(int(stop / spur.PERIOD) + 2):
        edge = spur.FIRST_EDGE + cycle * spur.PERIOD
        points += [f"{edge + t:.9e} {w:.9e}" for t, w in zip(*weight)]
    lines = [
        "* Stand-in charge for the placement search",
        f"Vref ref_in 0 PULSE(0 {VDD} {spur.FIRST_EDGE - spur.EDGE / 2:.6e} {spur.EDGE} {spur.EDGE} "
        f"{spur.PERIOD / 2 - spur.EDGE:.6e} {spur.PERIOD:.6e})",
        f"Vfb fb_in 0 PULSE(0 {VDD} {spur.FIRST_EDGE + spur.TRIAL_PHASES[0] - spur.EDGE / 2:.6e} {spur.EDGE} "
        f"{spur.EDGE} {spur.PERIOD / 2 - spur.EDGE:.6e} {spur.PERIOD:.6e})",
        "Vweight weight 0 PWL(0 0 " + " ".join(points) + ")",
        f"Bcharge 0 sense I = v(fb_in) / {VDD} * v(weight)",
        "Vsense_ctrl sense 0 0",
        "Vsense_c1 idle 0 0",
        "Ridle idle 0 1k",
        spur.charge_integrator(),
        ".option method=trap",
        f".tran 0.5p {stop:.6e} 0 0.5p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *spur.placement_control(VDD),
        "wrdata spur.txt v(ref_in) v(fb_in) v(weight) i(vsense_ctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def place_on_stand_in(tmp_path, slope, curve, offset):
    weight = charge_weight(slope, curve, offset)
    stop = spur.anchor(spur.measured_window(spur.SEARCH_STEPS)[1]) + spur.PERIOD / 8
    spice.run(stand_in_deck(weight, stop), tmp_path, "stand_in", spur.anchor(spur.measured_window(1)[1]),
              "spur.txt")
    phase = blocks.read_print(tmp_path / "spur_phase.txt", spur.phase_names())
    root = scipy.optimize.brentq(lambda d: stand_in_charge(weight, d), -4e-12, 4e-12, xtol=1e-16)
    return phase, root, weight


def test_placement_on_a_straight_charge_line_takes_one_step(tmp_path):
    print("charge 25 aC/ps with its root near +1.3 ps: the first step lands on it")
    phase, root, weight = place_on_stand_in(tmp_path, 25e-6, 0.0, -30e-18)
    assert phase["charge_a"] == pytest.approx(stand_in_charge(weight, -4e-12), abs=0.2e-18)
    assert phase["charge_b"] == pytest.approx(stand_in_charge(weight, 4e-12), abs=0.2e-18)
    assert 1.2e-12 < root < 1.4e-12
    assert phase["steps"] == 1
    assert phase["phase"] == pytest.approx(root, abs=0.05e-12)
    assert abs(phase["charge_final"] / phase["slope"]) < 0.05e-12


def test_placement_on_a_curved_charge_line_converges(tmp_path):
    print("charge 31 aC/ps at -4 ps and 9 aC/ps at +4 ps, as the detector's gain bends near zero")
    phase, root, weight = place_on_stand_in(tmp_path, 20e-6, -1.4e6, 10e-18)
    secant = -4e-12 - phase["charge_a"] * 8e-12 / (phase["charge_b"] - phase["charge_a"])
    # One secant step alone would miss by more than the tolerance
    assert abs(stand_in_charge(weight, secant) / phase["slope"]) > spur.PHASE_TOLERANCE
    assert phase["phase_step0"] == pytest.approx(secant, abs=0.01e-12)
    assert 1 < phase["steps"] <= spur.SEARCH_STEPS
    assert abs(stand_in_charge(weight, phase["phase"])) <= spur.SEARCH_ACCEPT * phase["slope"]
    assert phase["charge_final"] == pytest.approx(stand_in_charge(weight, phase["phase"]), abs=0.2e-18)
    assert phase["phase"] == pytest.approx(root, abs=spur.PHASE_TOLERANCE)
    # The measured cycles follow the last step
    wave = measure.read_wrdata(tmp_path / "spur.txt", ["v(fb_in)"])
    assert wave["time"][-1] >= spur.anchor(spur.measured_window(int(phase["steps"]))[1])
    assert wave["time"][-1] < spur.anchor(spur.measured_window(int(phase["steps"]))[1] + 1)


def test_placement_the_other_way_round(tmp_path):
    print("the same bend mirrored: 9 aC/ps at -4 ps and 31 aC/ps at +4 ps")
    phase, root, _ = place_on_stand_in(tmp_path, 20e-6, 1.4e6, -10e-18)
    assert phase["steps"] > 1
    assert abs(phase["charge_final"]) <= spur.SEARCH_ACCEPT * phase["slope"]
    assert phase["phase"] == pytest.approx(root, abs=spur.PHASE_TOLERANCE)


def test_repeat_error_ignores_changes_under_the_floor():
    print("a ripple of 0.5 uV that halves each cycle, against one of 1 mV")
    time = np.linspace(0, 4 * PERIOD, 4001)
    fading = 0.45 + 0.5e-6 * 0.5 ** (time / PERIOD) * np.sin(2 * np.pi * time / PERIOD)
    assert spur.repeat_error(time, fading, 0.0, 4, range(1, 3)) == 0.0
    strong = 0.45 + 1e-3 * 0.5 ** (time / PERIOD) * np.sin(2 * np.pi * time / PERIOD)
    assert spur.repeat_error(time, strong, 0.0, 4, range(1, 3)) > 0.3


# Static control lines

def test_static_lines_through_the_buffer_resistance():
    print("reg_en high and icp1 low: a source and its resistor each")
    text = spur.held({"reg_en": 1, "icp1": 0}, 0.7)
    assert text.splitlines() == ["Vreg_en reg_en_source 0 DC 0.7", "Rreg_en reg_en_source reg_en 1340",
                                 "Cw_reg_en reg_en 0 {cwire}",
                                 "Vicp1 icp1_source 0 DC 0.0", "Ricp1 icp1_source icp1 970", "Cw_icp1 icp1 0 {cwire}"]


def test_a_switching_or_garbled_line_is_not_held():
    for value in ([(1e-9, 1)], "PULSE(0 0.7 1n 20p 20p 2n 4n)", 2, -1, 0.5):
        print(f"pump_en = {value!r}")
        with pytest.raises(spur.SpurError):
            spur.held({"pump_en": value}, 0.7)


def test_spur_deck_buffers_only_the_switching_lines(tmp_path):
    print("band 3 at tt: pump_en, ref and fb through kit buffers, the rest held")
    corner = types.SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                                   folder=tmp_path)
    lock = {"band": 3, "vctrl": 0.447, "vring": 0.45, "current": 6.4e-3, "current_slope": 0.04}
    text, stop = spur.spur_deck(corner, lock)
    buffers = sorted(line.split()[0] for line in text.splitlines() if "BUFx2_ASAP7_75t_R" in line)
    assert buffers == ["Xfb", "Xpump_en", "Xref"]
    assert "Rreg_en reg_en_source reg_en 1340" in text
    assert "Rpreset_en preset_en_source preset_en 970" in text
    assert f".tran 5.000e-13 {stop:.6e} 0 2.000e-11 uic" in text
    assert "chgtol=1e-18" in text and "reltol=0.0001" in text
