# Supply bench and model tests
import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches import measure, supply as bench
from model import supply

# Loop of the tt corner at N = 15, near the model bench's figures
SETTINGS = supply.Loop(icp=28e-6, ring_gain=11.6e9, divide=15, r=2.5e3, c1=50e-12, c2=0.8e-12, reg_gain=0.97,
                       reg_wn=2 * np.pi * 170e6, reg_zeta=0.85, delay=2e-9)
CARRIER = 3.75e9


def test_frequency_modulation_well_outside_the_loop_passes_whole():
    print("checking a 1 MHz deviation at 100 MHz against the free-running ring")
    frequency = 100e6
    deviation = 1e6
    free = 2 * deviation / (2 * np.pi * frequency * CARRIER)
    output = supply.peak_to_peak([supply.ring_path(deviation, frequency, CARRIER, SETTINGS)])
    assert output == pytest.approx(free, rel=0.05)


def test_frequency_modulation_well_inside_the_loop_is_suppressed_as_a_type_two_loop():
    print("checking a 1 MHz deviation at 10 kHz against N (C1 + C2) w / (Icp Kvco Hreg)")
    frequency = 10e3
    deviation = 1e6
    expected = (2 * deviation * SETTINGS.divide * (SETTINGS.c1 + SETTINGS.c2) * 2 * np.pi * frequency
                / (CARRIER * SETTINGS.icp * SETTINGS.ring_gain * SETTINGS.reg_gain))
    output = supply.peak_to_peak([supply.ring_path(deviation, frequency, CARRIER, SETTINGS)])
    assert output == pytest.approx(expected, rel=0.02)
    assert output < 0.01 * 2 * deviation / (2 * np.pi * frequency * CARRIER)


def test_ring_time_sign_puts_a_fast_ring_early():
    frequency = 1e6
    time = np.linspace(0, 1 / frequency, 1001)
    deviation = 2e6
    phase = np.cumsum(np.full(time.size, deviation) * np.cos(2 * np.pi * frequency * time)) * (time[1] - time[0])
    expected_peak = -phase.max() / CARRIER
    error = supply.ring_time(deviation, frequency, CARRIER)
    at_quarter = np.real(error * np.exp(2j * np.pi * frequency * 0.25 / frequency))
    assert at_quarter == pytest.approx(expected_peak, rel=0.01)


def test_feedback_delay_passes_inside_the_loop_with_its_sign_turned():
    print("checking a feedback delay at 10 kHz and 1 GHz")
    inside = supply.feedback_path(1e-12, 10e3, SETTINGS)[0]
    outside = supply.feedback_path(1e-12, 1e9, SETTINGS)[0]
    assert inside.real == pytest.approx(-1e-12, rel=0.01)
    assert abs(outside) < 0.01e-12


def test_known_phases_add_as_phasors_and_the_rest_by_magnitude():
    assert supply.peak_to_peak([1e-12, -1e-12]) == pytest.approx(0.0, abs=1e-20)
    assert supply.peak_to_peak([1e-12], [1j * 1e-12, -2e-12]) == pytest.approx(8e-12)


def test_pump_charge_becomes_a_delay():
    assert supply.pump_delay(24e-18, 24e-6) == pytest.approx(1e-12)
    with pytest.raises(supply.SupplyError):
        supply.pump_delay(24e-18, 0.0)


def ring_weight(frequency):
    """The ring path's weight |1 / (1 + L)| / f, which peaks near the loop's crossover."""
    frequency = np.asarray(frequency, dtype=float)
    return np.abs(supply.high_pass(SETTINGS.open_loop(frequency))) / frequency


def test_worst_frequency_finds_a_peak_between_grid_points():
    print("checking the peak of |1 / (1 + L)| / f on a grid of 6 points a decade against a fine sweep")
    fine = np.logspace(6, 8, 20001)
    truth = fine[np.argmax(ring_weight(fine))]
    peak = ring_weight(truth)
    coarse = np.logspace(6, 8, 13)
    assert np.min(np.abs(np.log(coarse / truth))) > 0.1
    frequency, value = supply.worst_frequency(coarse, ring_weight(coarse))
    assert frequency == pytest.approx(truth, rel=0.01)
    assert value == pytest.approx(peak, rel=0.002)
    assert peak - value < 0.25 * (peak - ring_weight(coarse).max())


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_frequency_takes_the_higher_of_two_unequal_peaks_in_either_order(reverse):
    frequency = np.logspace(6, 8, 41)
    low = 3e-12 * np.exp(-np.log(frequency / 4.1e6) ** 2 / 0.1)
    high = 5e-12 * np.exp(-np.log(frequency / 37e6) ** 2 / 0.1)
    for first, second, expected in ((low, high, 37e6), (high * 0.5, low, 4.1e6)):
        value = first + second
        if reverse:
            picked = supply.worst_frequency(frequency[::-1], value[::-1])
        else:
            picked = supply.worst_frequency(frequency, value)
        assert picked[0] == pytest.approx(expected, rel=0.02)
        assert picked[1] == pytest.approx(value.max(), rel=0.02)


def test_worst_frequency_at_the_end_of_the_grid_stays_there():
    frequency = np.logspace(6, 8, 21)
    assert supply.worst_frequency(frequency, 1 / frequency) == (pytest.approx(1e6), pytest.approx(1e-6))
    assert supply.worst_frequency(frequency, frequency)[0] == pytest.approx(1e8)


def test_worst_frequency_of_a_garbled_grid_fails():
    frequency = np.logspace(6, 8, 21)
    value = ring_weight(frequency)
    broken = value.copy()
    broken[4] = np.nan
    for bad_frequency, bad_value in ((frequency, broken), (frequency[:2], value[:2]), (frequency, value[:-1]),
                                     (np.concatenate([frequency[:5], frequency[4:-1]]), value),
                                     (-frequency, value)):
        with pytest.raises(supply.SupplyError):
            supply.worst_frequency(bad_frequency, bad_value)


def test_one_pole_fit_recovers_a_known_delay_response():
    print("checking the one-pole fit of a restorer-like delay at the five tones")
    tones = np.array(bench.TONES)
    high, step, pole = 0.037e-9, -0.015e-9, 16e6
    response = supply.one_pole(tones, high, step, pole)
    fitted = supply.fit_one_pole(tones, response)
    assert fitted[0] == pytest.approx(high, rel=1e-4)
    assert fitted[1] == pytest.approx(step, rel=1e-4)
    assert fitted[2] == pytest.approx(pole, rel=1e-4)
    assert supply.one_pole(0.0, *fitted) == pytest.approx(high + step, rel=1e-4)


def test_one_pole_fit_of_nothing_or_nan_fails():
    with pytest.raises(supply.SupplyError):
        supply.fit_one_pole([10e6, 30e6], [0.0, 0.0])
    with pytest.raises(supply.SupplyError):
        supply.fit_one_pole([10e6, 30e6], [1e-12, np.nan])
    with pytest.raises(supply.SupplyError):
        supply.fit_one_pole([10e6], [1e-12])


def test_direct_response_is_what_vring_does_not_explain():
    print("checking the direct response's even and odd parts against a known response at five tones")
    tones = np.array(bench.TONES)
    rejection = 1e-3 * (1.5 + 1j * tones / 12e6)
    truth = (-39e6, -4.5e6, -1.8e6, 0.6e6)
    deviation = SETTINGS.ring_gain * rejection + supply.direct_at(tones, truth)
    fitted = supply.direct_response(tones, deviation, rejection, SETTINGS.ring_gain)
    assert fitted == pytest.approx(truth, rel=1e-6, abs=1e-3)
    assert supply.direct_at(0.0, fitted) == pytest.approx(-39e6)
    assert supply.direct_at(90e6, fitted).imag == pytest.approx(-1.8e6 * 0.9 + 0.6e6 * 0.729)
    with pytest.raises(supply.SupplyError):
        supply.direct_response(tones[:2], deviation[:2], rejection[:2], SETTINGS.ring_gain)
    with pytest.raises(supply.SupplyError):
        supply.direct_response(tones, deviation[:4], rejection, SETTINGS.ring_gain)
    with pytest.raises(supply.SupplyError):
        supply.direct_response(np.full(5, 10e6), deviation, rejection, SETTINGS.ring_gain)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_error_keeps_the_worst_difference_in_either_order(order):
    model = np.array([2.0, 1.1, 0.5])[::order] * 1e-12
    measured = np.array([2.1, 1.0, 0.8])[::order] * 1e-12
    assert supply.fit_error(model, measured, 2.5e-12, 0.15) == pytest.approx(-0.3e-12)
    with pytest.raises(supply.SupplyError):
        supply.fit_error(model, measured, 2.5e-12, 0.10)


def test_fit_error_of_garbled_values_fails():
    with pytest.raises(supply.SupplyError):
        supply.fit_error([1e-12, np.nan], [1e-12, 1e-12], 1e-12, 0.1)
    with pytest.raises(supply.SupplyError):
        supply.fit_error([1e-12], [1e-12, 1e-12], 1e-12, 0.1)
    with pytest.raises(supply.SupplyError):
        supply.fit_error([1e-12], [1e-12], 0.0, 0.1)


def test_paths_scale_with_the_ripple_and_keep_their_routes():
    known, linear = supply.paths(100e6, 5e-3, 2e6 / 5e-3, 0.04e-9, 0.0, 0.0, 0.0, 0.002e-9, CARRIER, SETTINGS)
    assert known["restorer and buffer"] == pytest.approx(0.2e-12)
    assert abs(known["ring"]) == pytest.approx(2e6 / (2 * np.pi * 100e6 * CARRIER), rel=0.05)
    assert abs(linear["pump"]) < 0.1 * 0.01e-12
    inside = supply.paths(10e3, 5e-3, 0.0, 0.0, 0.04e-9, 0.0, 0.0, 0.0, CARRIER, SETTINGS)[0]["count restorer"]
    assert inside.real == pytest.approx(-0.2e-12, rel=0.01)


def test_rejection_of_a_known_ratio_and_of_no_supply_ripple():
    assert supply.rejection_db(0.05e-3, 5e-3j) == pytest.approx(-40.0)
    with pytest.raises(supply.SupplyError):
        supply.rejection_db(1e-3, 0.0)


def test_phasor_of_a_known_sine_with_drift():
    print("checking the phasor of 3 mV at 20 MHz, 60 degrees, on a slope")
    frequency = 20e6
    time = np.linspace(0, 100e-9, 20001)
    value = 0.45 + 1e3 * time + 3e-3 * np.cos(2 * np.pi * frequency * time + np.pi / 3)
    mean, swing = bench.phasor(time, value, frequency, 25e-9, 75e-9)
    assert abs(swing) == pytest.approx(3e-3, rel=1e-3)
    assert np.angle(swing) == pytest.approx(np.pi / 3, abs=1e-3)
    assert mean == pytest.approx(0.45 + 1e3 * 50e-9, rel=1e-4)


def test_phasor_needs_a_whole_period_and_finite_points():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(bench.BenchError):
        bench.phasor(time, np.sin(time), 10e6, 0, 50e-9)
    broken = np.sin(time)
    broken[500] = np.nan
    with pytest.raises(bench.BenchError):
        bench.phasor(time, broken, 10e6, 0, 100e-9)


def test_deviation_of_a_modulated_ring_from_its_edges():
    print("checking 2 MHz of deviation at 50 MHz on a 3.75 GHz ring, read from edges")
    frequency = 50e6
    deviation = 2e6
    time = np.linspace(0, 60e-9, 600001)
    phase = CARRIER * time + deviation / (2 * np.pi * frequency) * np.sin(2 * np.pi * frequency * time)
    wave = np.sin(2 * np.pi * phase)
    edges = measure.crossings(time, wave, 0.0, "rise")
    carrier, swing = bench.frequency_deviation(edges, frequency, 10e-9, 50e-9)
    assert carrier == pytest.approx(CARRIER, rel=1e-5)
    assert abs(swing) == pytest.approx(deviation, rel=0.02)
    assert np.angle(swing) == pytest.approx(0.0, abs=0.05)


def test_edge_delays_keep_one_branch_and_see_the_modulation():
    period = 266.7e-12
    sources = np.arange(200) * period
    delays = 260e-12 + 10e-12 * np.sin(np.arange(200) / 10)
    edges, measured = bench.edge_delays(sources, sources + delays, period)
    assert np.ptp(measured) == pytest.approx(np.ptp(delays), rel=1e-6)
    assert np.allclose(measured - measured.mean(), delays - delays.mean(), atol=1e-18)


def test_edge_delays_without_edges_fail():
    with pytest.raises(bench.BenchError):
        bench.edge_delays(np.array([1e-9]), np.array([2e-9]), 1e-9)
    with pytest.raises(bench.BenchError):
        bench.edge_delays(np.array([1e-9, 2e-9]), np.array([0.5e-9]), 1e-9)


def test_instantaneous_period_of_unordered_edges_fails():
    with pytest.raises(bench.BenchError):
        bench.instantaneous_period(np.array([1e-9, 3e-9, 2e-9]))


def test_garbled_ripple_file_fails(tmp_path):
    path = tmp_path / "ripple.txt"
    path.write_text("time v(vdd) v(vring)\n0 0.7 0.45\n1e-9 0.7 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(vdd)", "v(vring)"])
    missing = tmp_path / "absent.txt"
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(missing, ["v(vdd)"])


def test_wrong_supply_ripple_fails():
    with pytest.raises(bench.BenchError):
        bench.check_supply(2.5e-3, 10e6)
    bench.check_supply(5e-3j, 10e6)


def test_tone_source_sums_to_the_specified_ripple():
    print("checking the tones of the ring run: each of 10 mV pk-pk, the sum within 25 mV pk-pk")
    lines = bench.tone_source(0.7).splitlines()
    assert len(lines) == len(bench.TONES)
    assert lines[0].split()[1] == "vdd" and lines[-1].split()[2] == "0"
    time = np.linspace(0, bench.RING_WINDOW, 100001)
    total = np.zeros_like(time)
    for line in lines:
        offset, amplitude, frequency, _, _, phase = (float(v) for v in line[line.index("(") + 1:-1].split())
        assert amplitude == pytest.approx(bench.RIPPLE_PP / 2)
        total += offset + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase))
    assert np.mean(total) == pytest.approx(0.7, abs=1e-6)
    assert 2.4 * bench.RIPPLE_PP < np.ptp(total) < 2.5 * bench.RIPPLE_PP
    assert all(round(f / 10e6) % 2 == 1 and f * bench.RING_WINDOW == pytest.approx(round(f / 10e6))
               for f in bench.TONES)


def test_phasors_of_several_tones_with_drift():
    print("checking the five tones' phasors on a slope over one 100 ns window")
    time = np.linspace(0, 150e-9, 30001)
    amplitudes = np.array([1.0, 2.0, 0.5, 3.0, 1.5]) * 1e-3
    phases = np.radians([10, -70, 135, 0, 95])
    value = 0.45 + 2e3 * time
    for frequency, amplitude, phase in zip(bench.TONES, amplitudes, phases):
        value = value + amplitude * np.cos(2 * np.pi * frequency * time + phase)
    mean, swing = bench.phasors(time, value, bench.TONES, 45e-9, 145e-9)
    assert np.abs(swing) == pytest.approx(amplitudes, rel=1e-3)
    assert np.angle(swing) == pytest.approx(phases, abs=1e-3)
    assert mean == pytest.approx(0.45 + 2e3 * 95e-9, rel=1e-4)


def test_phasors_with_a_repeated_tone_fail():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(bench.BenchError):
        bench.phasors(time, np.sin(time), [10e6, 10e6], 0, 100e-9)


def test_interpolated_response_and_frequencies_outside_the_sweep():
    frequency = np.logspace(6, 8, 201)
    response = np.log10(frequency) * (1 + 2j)
    assert bench.interpolate(frequency, response, [31.6e6])[0] == pytest.approx(np.log10(31.6e6) * (1 + 2j))
    with pytest.raises(bench.BenchError):
        bench.interpolate(frequency, response, [0.5e6])
    with pytest.raises(bench.BenchError):
        bench.interpolate(frequency, response, [150e6])


def test_rejection_sweep_of_wrong_length_or_garbled_fails(tmp_path):
    start, stop, points = bench.SWEEP
    frequency = np.logspace(np.log10(start), np.log10(stop), int(round(points * np.log10(stop / start))) + 1)
    path = tmp_path / "rejection.txt"
    rows = "\n".join(f"{f:.12e} {-1e-3:.6e} {2e-3:.6e}" for f in frequency)
    path.write_text("frequency rejection_real rejection_imag\n" + rows + "\n")
    read, response = bench.read_rejection(path)
    assert read.size == frequency.size and response[3] == pytest.approx(-1e-3 + 2e-3j)
    path.write_text("frequency rejection_real rejection_imag\n" + "\n".join(rows.splitlines()[:-1]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_rejection(path)
    path.write_text("frequency rejection_real\n" + rows + "\n")
    with pytest.raises(measure.MeasureError):
        bench.read_rejection(path)


def synthetic_ripple(stop, deviation, vring_ripple, output_swing, count_swing, ring_runs=True):
    """Waveforms of a 3.75 GHz ring on a supply carrying the five tones, each path with known responses.

    Every response is a list by tone, for a tone of RIPPLE_PP in phase with sin(w t + phase).
    """
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    vdd = np.full(time.size, 0.7)
    vring = np.full(time.size, 0.45)
    phase = CARRIER * time
    output = np.full(time.size, 20e-12)
    count = np.full(time.size, 30e-12)
    for k, (frequency, degrees) in enumerate(zip(bench.TONES, bench.TONE_PHASES)):
        omega = 2 * np.pi * frequency
        angle = omega * time + np.radians(degrees)
        vdd = vdd + bench.RIPPLE_PP / 2 * np.sin(angle)
        vring = vring + vring_ripple[k] * np.sin(angle)
        phase = phase - deviation[k] / omega * np.cos(angle)
        output = output + output_swing[k] * np.sin(angle)
        count = count + count_swing[k] * np.cos(angle)

    def phase_at(delay):
        return np.interp(time - delay, time, phase)

    ring = 0.225 + 0.225 * np.sin(2 * np.pi * phase) if ring_runs else np.full(time.size, 0.225)
    return {"time": time, "v(vdd)": vdd, "v(vring)": vring, "v(ring_out)": ring,
            "v(clk_out)": vdd / 2 + 0.35 * np.sin(2 * np.pi * phase_at(output)),
            "v(count_clk)": vdd / 2 + 0.35 * np.sin(2 * np.pi * phase_at(count))}


def test_ripple_figures_of_a_known_ring():
    print("checking rejection, deviation and delays at every tone of a synthetic ring")
    deviation = [0.10e6, 0.05e6, 0.08e6, 0.12e6, 0.2e6]
    vring_ripple = [20e-6, 40e-6, 60e-6, 80e-6, 100e-6]
    output_swing = [0.10e-12, 0.08e-12, 0.07e-12, 0.07e-12, 0.06e-12]
    count_swing = [0.12e-12, 0.10e-12, 0.09e-12, 0.08e-12, 0.08e-12]
    wave = synthetic_ripple(145e-9, deviation, vring_ripple, output_swing, count_swing)
    result = bench.ripple_figures(wave, bench.TONES, 45e-9, 145e-9)
    assert result["carrier"] == pytest.approx(CARRIER, rel=1e-5)
    for k, frequency in enumerate(bench.TONES):
        tone = result["tones"][frequency]
        amplitude = bench.RIPPLE_PP / 2
        assert supply.rejection_db(tone["vring"], tone["vdd"]) == pytest.approx(
            20 * np.log10(vring_ripple[k] / amplitude), abs=0.05)
        assert tone["deviation"] / tone["vdd"] * amplitude == pytest.approx(deviation[k], rel=0.03)
        assert tone["output"] / tone["vdd"] * amplitude == pytest.approx(output_swing[k], rel=0.05)
        assert tone["count"] / tone["vdd"] * amplitude == pytest.approx(1j * count_swing[k], rel=0.05)


def test_ripple_figures_of_a_stopped_ring_fail():
    wave = synthetic_ripple(145e-9, [0.1e6] * 5, [20e-6] * 5, [0.1e-12] * 5, [0.1e-12] * 5, ring_runs=False)
    with pytest.raises(bench.BenchError):
        bench.ripple_figures(wave, bench.TONES, 45e-9, 145e-9)


def test_ripple_figures_of_a_short_run_fail():
    wave = synthetic_ripple(120e-9, [0.1e6] * 5, [20e-6] * 5, [0.1e-12] * 5, [0.1e-12] * 5)
    with pytest.raises(bench.BenchError):
        bench.ripple_figures(wave, bench.TONES, 45e-9, 145e-9)


def tone_run(rejection, direct, output, count, spoil=1.0):
    """A ring run whose five tones follow the fitted response exactly, the 10 MHz deviation times spoil."""
    tones = {}
    for k, frequency in enumerate(bench.TONES):
        vdd = 5e-3 * np.exp(1j * (0.3 * k - 1.2))
        deviation = SETTINGS.ring_gain * rejection(frequency) + direct
        tones[frequency] = {"vdd": vdd, "vring": rejection(frequency) * vdd,
                            "deviation": deviation * vdd * (spoil if frequency == 10e6 else 1.0),
                            "output": supply.one_pole(frequency, *output) * vdd,
                            "count": supply.one_pole(frequency, *count) * vdd}
    return {"carrier": CARRIER, "vring_mean": 0.45, "tones": tones}


@pytest.mark.parametrize("spoil", [1.0, 2.0, 0.5])
def test_fitted_response_meets_its_own_tones_and_a_spoiled_tone_fails(spoil):
    print(f"checking the fit against tones that follow it, the 10 MHz deviation times {spoil}")

    def rejection(frequency):
        return 1.5e-3 * (1 + 1j * np.asarray(frequency) / 12e6)

    grid = np.logspace(6, 8, 201)
    lock = {"ring_gain": SETTINGS.ring_gain}
    output, count = (55e-12, -79e-12, 15e6), (63e-12, -79e-12, 15e6)
    run = tone_run(rejection, -68e6, output, count, spoil)
    response = bench.fitted_response(lock, run, grid, rejection(grid))
    sensitivities = (0.3e-12 / 1e-3, -4e-12, -6e-12)
    tone, model = [], []
    for k, frequency in enumerate(bench.TONES):
        tone.append(supply.peak_to_peak(*(part.values() for part in bench.tone_paths(
            k, response, CARRIER, SETTINGS, sensitivities))))
        model.append(supply.peak_to_peak(*(part.values() for part in bench.model_paths(
            frequency, response["rejection"][k], response, lock, CARRIER, SETTINGS, sensitivities))))
    figure = max(tone)
    if spoil == 1.0:
        assert supply.direct_at(3e6, response["direct"]) == pytest.approx(-68e6, rel=1e-3)
        assert response["output"][2] == pytest.approx(15e6, rel=1e-3)
        assert abs(supply.fit_error(model, tone, figure, bench.FIT_TOLERANCE)) < 1e-3 * figure
    else:
        with pytest.raises(supply.SupplyError):
            supply.fit_error(model, tone, figure, bench.FIT_TOLERANCE)


@pytest.mark.parametrize("order", [1, -1])
def test_figure_keeps_the_larger_of_the_fitted_peak_and_the_tones(order):
    tones = np.array([0.77, 0.59, 0.50, 0.48, 0.49])[::order] * 1e-12
    loudest = bench.TONES[int(np.argmax(tones))]
    assert bench.figure(10.5e6, 0.73e-12, tones) == (loudest, pytest.approx(0.77e-12))
    assert bench.figure(3.57e6, 2.95e-12, tones) == (3.57e6, 2.95e-12)
    with pytest.raises(bench.BenchError):
        bench.figure(3.57e6, 2.95e-12, tones[:4])
    broken = tones.copy()
    broken[2] = np.nan
    with pytest.raises(bench.BenchError):
        bench.figure(3.57e6, 2.95e-12, broken)


# Decks and the divider's delay

LOCK = {"band": 3, "vctrl": 0.448, "vring": 0.451, "code": 6}
OHMS = (970, 1340)


def deck_corner(tmp_path):
    return SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                           folder=tmp_path)


def test_static_bits_are_held_to_their_rails():
    print("a high bit to vdd_logic through 1340 ohm, a low bit to ground through 970 ohm")
    assert bench.held({"band0": 1, "band2": 0}, OHMS).splitlines() == ["Rband0 vdd_logic band0 1340",
                                                                       "Rband2 0 band2 970"]


def test_ring_run_holds_its_bits_on_the_rippled_logic_supply(tmp_path):
    print("band 3 at the lock point: bits 0 and 1 and reg_en tied to vdd_logic, which follows vdd")
    text, _ = bench.ring_deck(deck_corner(tmp_path), LOCK, OHMS, 70e-9, 3e-12)
    lines = text.splitlines()
    assert "Vlogic vdd_logic vdd 0" in lines
    assert "BUFx2" not in text
    for line in ("Rreg_en vdd_logic reg_en 1340", "Rband0 vdd_logic band0 1340", "Rband1 vdd_logic band1 1340",
                 "Rband2 0 band2 970", "Rband3 0 band3 970", "Rband4 0 band4 970"):
        assert line in lines


def tone_value(text, time):
    """Sum of the deck's sine sources at one time, from their SIN lines."""
    total = 0.0
    for match in re.finditer(r"SIN\((\S+) (\S+) (\S+) 0 0 (\S+)\)", text):
        offset, amplitude, frequency, phase = (float(value) for value in match.groups())
        total += offset + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase))
    return total


def test_the_window_carries_the_tones_on_from_the_wait():
    print("vdd of the window at 0 to 3 ns against vdd of the wait at 70 to 73 ns")
    wait = bench.tone_source(0.7)
    window = bench.tone_source(0.7, 70e-9)
    for time in np.linspace(0, 3e-9, 7):
        assert tone_value(window, time) == pytest.approx(tone_value(wait, 70e-9 + time), abs=1e-9)
    # A shift of half a 10 MHz period must not leave the tones where they were
    assert abs(tone_value(bench.tone_source(0.7, 50e-9), 0) - tone_value(wait, 0)) > 1e-3


def test_the_wait_keeps_every_node_and_the_window_starts_from_it(tmp_path):
    text, saves = bench.ring_deck(deck_corner(tmp_path), LOCK, OHMS, 70e-9, 3e-12)
    assert "tran 3.000e-12 7.000000e-08 6.998800e-08 3.000e-12" in text.splitlines()
    assert f"wrdata {bench.SETTLE_STATE} all" in text.splitlines()
    assert ".ic v(ring_out)=0.225500 v(xring.n2)=0" in text.splitlines()
    text, saves = bench.ring_deck(deck_corner(tmp_path), LOCK, OHMS, 100e-9, 2e-12, {"ring_out": 0.1, "xring.n2": 0.4},
                                  70e-9)
    lines = text.splitlines()
    assert ".ic v(ring_out)=0.1 v(xring.n2)=0.4" in lines
    assert "tran 2.000e-12 1.000000e-07 0 2.000e-12" in lines
    assert "wrdata ripple.txt " + " ".join(saves) in lines


def test_the_settled_state_leaves_out_sources_and_branches(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text("time vdd vdd_logic tone1 hold ring_out vring vctrl clk_out count_clk xring.n2 vsense#branch "
                    "n.xring.nln3#di time\n"
                    "6.999e-08 0.70 0.70 0.001 0.448 0.10 0.45 0.448 0.7 0.0 0.30 0.001 0.2 6.999e-08\n"
                    "7.000e-08 0.71 0.71 0.002 0.448 0.12 0.46 0.449 0.6 0.1 0.31 0.001 0.2 7.000e-08\n")
    state, vdd = bench.settled_state(path)
    print(f"state: {state}, vdd {vdd}")
    assert state == {"ring_out": 0.12, "vring": 0.46, "vctrl": 0.449, "clk_out": 0.6, "count_clk": 0.1,
                     "xring.n2": 0.31}
    assert vdd == 0.71


def test_the_window_must_start_where_the_wait_ended():
    state = {"ring_out": 0.12, "vring": 0.46, "vctrl": 0.449, "clk_out": 0.6, "count_clk": 0.1}
    wave = {f"v({name})": np.array([value, 0.0]) for name, value in state.items()}
    wave["v(vdd)"] = np.array([0.705, 0.7])
    bench.check_start(wave, state, 0.705, 0.7)
    for name, moved in (("v(ring_out)", 0.2), ("v(vdd)", 0.695)):
        shifted = dict(wave)
        shifted[name] = np.array([moved, 0.0])
        with pytest.raises(bench.BenchError):
            bench.check_start(shifted, state, 0.705, 0.7)


def test_a_missing_or_garbled_state_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.settled_state(tmp_path / "none.txt")
    path = tmp_path / "state.txt"
    path.write_text("time vdd vring\n7e-08 0.7 0.45\n")
    with pytest.raises(bench.BenchError):
        bench.settled_state(path)
    header = "time vdd ring_out vring vctrl clk_out count_clk\n"
    path.write_text(header + "7e-08 0.7 0.1 nan 0.45 0.7 0\n")
    with pytest.raises(bench.BenchError):
        bench.settled_state(path)
    path.write_text(header + "7e-08 0.7 0.1 0.45\n")
    with pytest.raises(bench.BenchError):
        bench.settled_state(path)


def test_detector_run_keeps_buffers_on_its_switching_clocks_only(tmp_path):
    print("code 6: icp1 and icp2 high, ref and fb through kit buffers, step set by the truncation error")
    text, _ = bench.detector_deck(deck_corner(tmp_path), 6, 0.448, (0.695, 0.705), 2e-9, 9e-9, OHMS)
    lines = text.splitlines()
    buffers = [line.split()[0] for line in lines if "BUFx2" in line]
    assert buffers == ["Xref", "Xfb"]
    for line in ("Rpump_en vdd_logic pump_en 1340", "Ricp0 0 icp0 970", "Ricp1 vdd_logic icp1 1340",
                 "Ricp2 vdd_logic icp2 1340", "Ricp3 0 icp3 970"):
        assert line in lines
    runs = [line for line in lines if line.startswith("tran ")]
    assert runs == ["tran 1.000e-12 9.000000e-09 0 2.000e-11 uic"] * 2
    assert any(line.startswith(".option") and "chgtol=1e-18" in line and "trtol=1 " in line for line in lines)


def divider_wave(fb_rises, step=0.2e-12, stop=2.8e-9):
    """Ideal 3.75 GHz clock and an fb that rises at the given times, 1 ps edges."""
    time = np.arange(0, stop, step)
    period = 1 / 3.75e9
    clock = np.where((time - period / 2) % period < period / 2, 0.7, 0.0)
    fb = np.zeros_like(time)
    for rise in fb_rises:
        fb = np.maximum(fb, np.clip((time - rise) / 1e-12 + 0.5, 0, 1) * 0.7 * (time < rise + 0.2e-9))
    return {"time": time, "v(clk)": clock, "v(fb)": fb}


def test_divider_delay_skips_the_start_up_edge():
    print("fb 21.7 ps after the clock edge at 2.267 ns, and a start-up edge at 2 ps that must not count")
    clock_edge = 0.5 / 3.75e9 + 8 / 3.75e9
    wave = divider_wave([2e-12, clock_edge + 21.7e-12])
    assert bench.divider_delay(wave, 0.7, 0.7) == pytest.approx(21.7e-12, abs=0.3e-12)


def test_divider_without_a_counted_edge_fails():
    print("fb rises only at the start-up")
    with pytest.raises(bench.BenchError):
        bench.divider_delay(divider_wave([2e-12]), 0.7, 0.7)


def test_pump_fit_gives_each_line_at_the_preset():
    print("up 30 uA + 10 uA/V and dn 28 uA - 5 uA/V about 0.45 V")
    vctrl = np.linspace(0.40, 0.50, 11)
    up = 30e-6 + 10e-6 * (vctrl - 0.45)
    dn = 28e-6 - 5e-6 * (vctrl - 0.45)
    fit = bench.pump_fit(vctrl, up, vctrl, dn)
    assert fit == pytest.approx((30e-6, 10e-6, 28e-6, -5e-6), rel=1e-6)
    assert bench.pump_fit(vctrl, dn, vctrl, up) == pytest.approx((28e-6, -5e-6, 30e-6, 10e-6), rel=1e-6)


@pytest.mark.parametrize("spoil", ["sweep", "sign", "bend"])
def test_pump_fit_of_a_spoiled_sweep_fails(spoil):
    print(f"pump sweep spoiled by its {spoil}")
    vctrl = np.linspace(0.40, 0.50, 11)
    up = 30e-6 + 10e-6 * (vctrl - 0.45)
    dn = np.full(11, 28e-6)
    dn_vctrl = vctrl.copy()
    if spoil == "sweep":
        dn_vctrl = dn_vctrl[::-1]
    elif spoil == "sign":
        dn = -dn
    else:
        up[5] *= 1.2
    with pytest.raises(bench.BenchError):
        bench.pump_fit(vctrl, up, dn_vctrl, dn)


def test_buffer_resistance_from_the_test_current():
    print("10 uA drops the high output by 13.4 mV and lifts the low output by 9.7 mV")
    idle = {"v(high)": 0.7, "v(low)": 1e-7}
    loaded = {"v(high)": 0.7 - 13.4e-3, "v(low)": 1e-7 + 9.7e-3}
    assert bench.output_ohms(idle, loaded) == pytest.approx((970, 1340), rel=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_buffer_resistance_of_swapped_or_dead_outputs_fails(swap):
    print("the loaded and idle points swapped, or an output that does not move")
    idle = {"v(high)": 0.7, "v(low)": 0.0}
    loaded = {"v(high)": 0.7 - 13.4e-3, "v(low)": 9.7e-3}
    with pytest.raises(bench.BenchError):
        if swap:
            bench.output_ohms(loaded, idle)
        else:
            bench.output_ohms(idle, idle)
