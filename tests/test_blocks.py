# Block fit tests
import numpy as np
import pytest

from benches import blocks, measure, sources

BANK = (228e-12, -620e-12, 2.5e-9, 13.7e-12, -64e-12, 283e-12)
VRINGS = (0.40, 0.45, 0.50)
BANDS = (0, 6, 16, 31)


def pulse(time, start, width, high=0.7, edge=10e-12):
    """Trapezoid pulse whose crossings at high / 2 are start and start + width."""
    rise = np.clip((time - start) / edge + 0.5, 0, 1)
    fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
    return high * (rise - fall)


def clock(time, period, delay=0.0, high=0.7, edge=10e-12):
    phase = (time - delay) % period
    value = np.clip(phase / edge + 0.5, 0, 1) - np.clip((phase - period / 2) / edge + 0.5, 0, 1)
    return high * np.where(time < delay - edge, 0, value)


def detector_wave(up, dn, late_up, late_dn):
    time = np.arange(0, 6e-9, 0.5e-12)
    wave = {"time": time}
    for suffix, widths in (("_same", (up, dn)), ("_late", (late_up, late_dn))):
        # An early pulse pair that the measurement must skip
        wave[f"v(up{suffix})"] = pulse(time, 1e-9, 300e-12) + pulse(time, 5.05e-9, widths[0])
        wave[f"v(dn{suffix})"] = pulse(time, 1e-9, 20e-12) + pulse(time, 5.05e-9 + widths[0] - widths[1], widths[1])
    return wave


def test_pulse_width_skips_earlier_pulses():
    time = np.arange(0, 3e-9, 1e-12)
    value = pulse(time, 0.5e-9, 200e-12) + pulse(time, 2e-9, 53e-12)
    assert blocks.pulse_width(time, value, 0.35, 1e-9) == pytest.approx(53e-12, abs=0.1e-12)
    assert blocks.pulse_width(time, value, 0.35, 0) == pytest.approx(200e-12, abs=0.1e-12)


def test_pulse_width_fails_without_a_whole_pulse():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(blocks.FitError):
        blocks.pulse_width(time, pulse(time, 0.5e-9, 200e-12), 0.35, 1e-9)
    with pytest.raises(blocks.FitError):
        blocks.pulse_width(time, pulse(time, 2.9e-9, 500e-12), 0.35, 1e-9)


def test_detector_widths_keep_up_and_dn_apart():
    print("measuring a 150 ps up pulse and a 50 ps dn pulse")
    figures = blocks.detector_figures(detector_wave(48e-12, 58e-12, 150e-12, 50e-12), 0.35, 4e-9)
    assert figures["pfd_up_s"] == pytest.approx(48e-12, abs=0.1e-12)
    assert figures["pfd_dn_s"] == pytest.approx(58e-12, abs=0.1e-12)
    assert figures["pfd_reset_s"] == pytest.approx(53e-12, abs=0.1e-12)
    assert figures["pfd_late_up_s"] == pytest.approx(150e-12, abs=0.1e-12)
    assert figures["pfd_late_dn_s"] == pytest.approx(50e-12, abs=0.1e-12)


def test_detector_check_catches_a_swapped_or_missing_delay():
    for late_up, late_dn in ((50e-12, 150e-12), (50e-12, 50e-12), (165e-12, 50e-12)):
        with pytest.raises(blocks.FitError):
            blocks.detector_figures(detector_wave(50e-12, 50e-12, late_up, late_dn), 0.35, 4e-9)


def deck_pulses(up, dn, lag=20e-12, swap=False):
    """up and dn of the detector deck: a warm-up pair, then lags 0, +lag and -lag, 4 ns apart."""
    time = np.arange(0, 14e-9, 0.5e-12)
    wave = {"time": time, "v(up)": pulse(time, 1e-9, 300e-12), "v(dn)": pulse(time, 1e-9, 20e-12)}
    for edge, offset in zip((5e-9, 9e-9, 13e-9), (0.0, lag, -lag)):
        late = max(offset, 0.0) if not swap else max(-offset, 0.0)
        early = max(-offset, 0.0) if not swap else max(offset, 0.0)
        wave["v(up)"] = wave["v(up)"] + pulse(time, edge + early, up + late)
        wave["v(dn)"] = wave["v(dn)"] + pulse(time, edge + late, dn + early)
    return wave


def test_deck_reset_takes_the_first_zero_lag_cycle():
    print("reset widths of 51 and 55 ps after a wider warm-up pulse")
    offsets, starts = np.array([0, 20e-12, -20e-12]), np.array([4e-9, 8e-9, 12e-9])
    widths = blocks.deck_reset(deck_pulses(51e-12, 55e-12), 0.35, offsets, starts)
    assert widths["pfd_up_s"] == pytest.approx(51e-12, abs=0.1e-12)
    assert widths["pfd_dn_s"] == pytest.approx(55e-12, abs=0.1e-12)
    assert widths["pfd_reset_s"] == pytest.approx(53e-12, abs=0.1e-12)


def test_deck_reset_catches_swapped_pulses_or_no_zero_cycle():
    offsets, starts = np.array([0, 20e-12, -20e-12]), np.array([4e-9, 8e-9, 12e-9])
    with pytest.raises(blocks.FitError):
        blocks.deck_reset(deck_pulses(50e-12, 50e-12, swap=True), 0.35, offsets, starts)
    with pytest.raises(blocks.FitError):
        blocks.deck_reset(deck_pulses(50e-12, 50e-12), 0.35, np.array([1e-12, 20e-12, -20e-12]), starts)
    with pytest.raises(blocks.FitError):
        blocks.deck_reset(deck_pulses(50e-12, 50e-12), 0.35, offsets, starts[:2])


def test_line_fit_gets_the_sign_of_the_slope():
    vctrl = np.linspace(0.40, 0.50, 11)
    for slope in (-3e-6, 5e-6):
        offset, fitted = blocks.line_fit(vctrl, 24e-6 + slope * (vctrl - 0.45))
        assert offset == pytest.approx(24e-6, rel=1e-9)
        assert fitted == pytest.approx(slope, rel=1e-6)


def test_line_fit_rejects_bad_input():
    with pytest.raises(blocks.FitError):
        blocks.line_fit([0.45], [1e-6])
    with pytest.raises(blocks.FitError):
        blocks.line_fit([0.45, 0.45], [1e-6, 2e-6])
    with pytest.raises(blocks.FitError):
        blocks.line_fit([0.40, 0.50], [1e-6, np.nan])


def test_worst_mismatch_in_either_order():
    vctrl = np.array([0.40, 0.45, 0.50])
    small = (vctrl, np.array([20e-6, 20e-6, 20e-6]), np.array([20e-6, 20.2e-6, 20e-6]))
    large = (vctrl, np.array([63e-6, 64e-6, 66e-6]), np.array([64e-6, 64e-6, 62e-6]))
    for order in ([(1.0, 0), (1.2, 15)], [(1.2, 15), (1.0, 0)]):
        sweeps = {key: small if key[1] == 0 else large for key in order}
        percent, rscale, code, at = blocks.worst_mismatch(sweeps)
        assert percent == pytest.approx(100 * 4 / 64)
        assert (rscale, code, at) == (1.2, 15, 0.50)
    negative = (vctrl, np.array([20e-6, 18e-6, 20e-6]), np.array([20e-6, 20e-6, 20e-6]))
    assert blocks.worst_mismatch({(1.0, 0): negative})[0] == pytest.approx(-100 * 2 / 19)
    with pytest.raises(blocks.FitError):
        blocks.worst_mismatch({})


def test_pump_sweep_drops_the_lead_point(tmp_path):
    vctrl = np.round(np.arange(0.39, 0.505, 0.01), 3)
    current = 24e-6 + 2e-6 * (vctrl - 0.45)
    current[0] = 0.9e-6
    path = tmp_path / "up_code5.txt"
    path.write_text(" v-sweep i(vvctrl)\n" + "".join(f" {v:.3f} {i:.6e}\n" for v, i in zip(vctrl, current)))
    kept, measured = blocks.pump_sweep(path)
    assert kept == pytest.approx(vctrl[1:])
    assert measured == pytest.approx(current[1:])
    # A sweep that stopped short of 0.50 V fails
    path.write_text(" v-sweep i(vvctrl)\n" + "".join(f" {v:.3f} {i:.6e}\n" for v, i in zip(vctrl[:-1], current)))
    with pytest.raises(blocks.FitError):
        blocks.pump_sweep(path)


def test_straightness_finds_a_point_off_its_line():
    vctrl = np.linspace(0.40, 0.50, 11)
    current = 20e-6 - 1e-6 * (vctrl - 0.45)
    assert blocks.straightness(vctrl, current) < 1e-9
    small, large = current.copy(), current.copy()
    small[0] *= 1.05
    large[0] *= 1.10
    assert 0.03 < blocks.straightness(vctrl, small) < 0.05
    assert blocks.straightness(vctrl, large) == pytest.approx(2 * blocks.straightness(vctrl, small), rel=0.05)


def bank_periods(coefficients, vrings, bands):
    return [[blocks.bank_period(coefficients, vring, band) for band in bands] for vring in vrings]


def test_bank_fit_recovers_its_coefficients():
    print("fitting a bank equation to periods made from it")
    fitted = blocks.bank_fit(VRINGS, BANDS, bank_periods(BANK, VRINGS, BANDS))
    assert fitted == pytest.approx(BANK, rel=1e-6)
    assert blocks.bank_period(fitted, 0.45, 16) == pytest.approx(228e-12 + 16 * 13.7e-12)


def test_bank_check_error_is_reported_in_percent():
    model = blocks.bank_period(BANK, 0.40, 21)
    assert blocks.bank_error_pct(BANK, 0.40, 21, model / 1.01) == pytest.approx(1.0, rel=1e-9)
    assert blocks.bank_error_pct(BANK, 0.40, 21, model / 0.98) == pytest.approx(-2.0, rel=1e-9)
    with pytest.raises(blocks.FitError):
        blocks.bank_error_pct(BANK, 0.40, 21, 0.0)


def test_bank_fit_averages_a_bent_bank():
    # A bow at band 16 moves the line's fit at every voltage, and the check band sees it
    periods = np.array(bank_periods(BANK, VRINGS, BANDS))
    periods[:, 2] *= 1.01
    fitted = blocks.bank_fit(VRINGS, BANDS, periods)
    assert fitted != pytest.approx(BANK, rel=1e-3)
    assert abs(blocks.bank_error_pct(fitted, 0.45, 21, blocks.bank_period(BANK, 0.45, 21))) > 0.1


def test_bank_fit_rejects_bad_input():
    periods = bank_periods(BANK, VRINGS, BANDS)
    with pytest.raises(blocks.FitError):
        blocks.bank_fit(VRINGS[:2], BANDS, periods[:2])
    with pytest.raises(blocks.FitError):
        blocks.bank_fit(VRINGS, BANDS, np.array(periods)[:, :3])
    with pytest.raises(blocks.FitError):
        blocks.bank_fit((0.40, 0.45, 0.45), BANDS, periods)
    periods[1][2] = np.nan
    with pytest.raises(blocks.FitError):
        blocks.bank_fit(VRINGS, BANDS, periods)


def test_ring_period_skips_the_start_up():
    print("measuring a 442 ps clock after a slower start")
    period = 442e-12
    time = np.arange(0, 15e-9, 1e-12)
    start = clock(time, 2 * period)
    value = np.where(time < 1.5e-9, start, clock(time, period, delay=1.5e-9 + 0.3e-12))
    measured, first, last = blocks.ring_period(time, value, 0.35, 1e-9)
    assert measured == pytest.approx(period, rel=1e-4)
    assert first > 1.5e-9 and last < 15e-9


def test_ring_period_fails_on_few_or_moving_cycles():
    time = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(blocks.FitError):
        blocks.ring_period(time, clock(time, 442e-12), 0.35, 1e-9)
    # A period that stretches 2 % over the run has not settled
    time = np.arange(0, 20e-9, 1e-12)
    stretched = clock(time * (1 - 0.02 * time / 20e-9), 442e-12)
    with pytest.raises(blocks.FitError):
        blocks.ring_period(time, stretched, 0.35, 1e-9)


def test_ring_runs_hold_the_cycles_of_a_slower_corner():
    for vring in (0.40, 0.45, 0.50):
        for band in (0, 6, 16, 21, 31):
            rough = blocks.RING_ROUGH_PERIOD * (1 + blocks.RING_ROUGH_STEP * band) * 0.45 / vring
            edges = np.arange(0, blocks.ring_stop(vring, band), 1.3 * rough)
            used = edges[edges > blocks.RING_SKIP][blocks.RING_SKIP_CYCLES:]
            assert used.size >= blocks.RING_CYCLES + 1


def test_inner_stops_follow_the_line_through_the_end_bands():
    print("predicting the stops of bands 6, 16 and 21 from bands 0 and 31")
    ends = {31: 651.6e-12, 0: 228.5e-12}
    stops = blocks.inner_stops(0.45, ends, (6, 16, 21))
    for band, stop in stops.items():
        period = 228.5e-12 + (651.6e-12 - 228.5e-12) * band / 31
        assert stop == pytest.approx(blocks.RING_SKIP + blocks.RING_INNER_CYCLES * period, rel=1e-9)
    assert stops[6] < stops[16] < stops[21]


def test_inner_runs_hold_the_cycles_of_a_ring_off_its_line():
    # A ring 10 % slower than the line still gives the measured cycles after its start-up
    for vring in VRINGS:
        stops = blocks.inner_stops(vring, {0: 228e-12, 31: 652e-12}, (6, 16, 21))
        for band, stop in stops.items():
            period = 1.1 * (228e-12 + (652e-12 - 228e-12) * band / 31)
            edges = np.arange(0.9 * period, stop, period)
            used = edges[edges > blocks.RING_SKIP][blocks.RING_SKIP_CYCLES:]
            assert used.size >= blocks.RING_CYCLES + 1


def test_inner_stops_never_pass_the_rough_stop():
    stops = blocks.inner_stops(0.45, {0: 2e-9, 31: 3e-9}, (16,))
    assert stops[16] == blocks.ring_stop(0.45, 16)


def test_inner_stops_refuse_bands_outside_the_ends_and_bad_periods():
    with pytest.raises(blocks.FitError):
        blocks.inner_stops(0.45, {0: 228e-12, 16: 442e-12}, (21,))
    with pytest.raises(blocks.FitError):
        blocks.inner_stops(0.45, {0: 228e-12, 16: 442e-12}, (0,))
    with pytest.raises(blocks.FitError):
        blocks.inner_stops(0.45, {0: 228e-12, 16: float("nan")}, (6,))
    with pytest.raises(blocks.FitError):
        blocks.inner_stops(0.45, {0: 228e-12}, (6,))


def test_ring_step_holds_its_points_at_the_fastest_corner():
    # Periods of the ff_cold bank runs, by (vring, band)
    fastest = {(0.40, 0): 233.8e-12, (0.40, 31): 575.8e-12, (0.45, 0): 201.7e-12, (0.45, 16): 333.7e-12,
               (0.50, 0): 181.1e-12, (0.50, 6): 219.8e-12, (0.50, 16): 287.1e-12, (0.50, 21): 321.2e-12,
               (0.50, 31): 390.2e-12}
    print("steps a cycle at ff_cold: " + ", ".join(
        f"{period / blocks.ring_step(vring, band):.0f}" for (vring, band), period in fastest.items()))
    for (vring, band), period in fastest.items():
        step = blocks.ring_step(vring, band)
        assert period / step >= blocks.RING_POINTS
        assert step <= blocks.RING_LONGEST_STEP
    assert blocks.ring_step(0.50, 0) < blocks.ring_step(0.45, 0) < blocks.ring_step(0.40, 31)
    assert blocks.ring_step(0.40, 31) == blocks.RING_LONGEST_STEP


class Corner:
    vdd = 0.7
    header = netlist = "cells.sp"
    folder = blocks.pathlib.Path("run")


def test_ring_deck_drives_each_band_through_its_resistor():
    print("checking the ring deck at bands 0 and 21")
    text = blocks.ring_deck(Corner(), 0.45, (0, 21))
    lines = text.splitlines()
    assert "BUFx2_ASAP7_75t_R" not in text
    # The deck starts at band 0, then band 21 sets bits 0, 2 and 4
    assert f"Rband0 band0_source band0 {sources.HOLD_OHMS[0]}" in lines
    assert "Vband4 band4_source 0 DC 0.0" in lines
    tail = lines[lines.index("destroy all"):]
    for bit, high in zip(range(5), (1, 0, 1, 0, 1)):
        assert f"alter vband{bit} dc = {0.7 * high}" in tail
        assert f"alter rband{bit} = {sources.HOLD_OHMS[int(high)]}" in tail
    runs = [line for line in lines if line.startswith("tran ")]
    assert len(runs) == 2
    step, stop = (float(value) for value in runs[1].split()[1:3])
    assert step == pytest.approx(blocks.ring_step(0.45, 21), rel=1e-3)
    assert stop == pytest.approx(blocks.ring_stop(0.45, 21), rel=1e-6)
    assert runs[1].split()[4] == runs[1].split()[1] and runs[1].endswith(" uic")


def test_ring_deck_runs_each_band_to_its_given_stop():
    text = blocks.ring_deck(Corner(), 0.45, (6, 16), {6: 6.5e-9, 16: 8.9e-9})
    stops = [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]
    assert stops == pytest.approx([6.5e-9, 8.9e-9], rel=1e-9)


def test_pump_deck_holds_every_line_at_its_level():
    print("checking the held lines of the pump deck at code 5")
    lines = blocks.pump_deck(Corner(), 1.0, (5,)).splitlines()
    assert not any("BUFx2_ASAP7_75t_R" in line for line in lines)
    assert f"Rpump_en pump_en_source pump_en {sources.HOLD_OHMS[1]}" in lines
    assert f"Rup up_source up {sources.HOLD_OHMS[0]}" in lines

    # The dn sweep must hold dn and upb high, up and dnb low
    dn = lines.index("wrdata dn_code5.txt i(vvctrl)")
    up = lines.index("wrdata up_code5.txt i(vvctrl)")
    between = lines[up:dn]
    for node, level in (("up", 0), ("upb", 1), ("dn", 1), ("dnb", 0)):
        assert f"alter v{node} dc = {0.7 * level}" in between
        assert f"alter r{node} = {sources.HOLD_OHMS[level]}" in between
    assert "alter vicp1 dc = 0.0" in lines and f"alter ricp2 = {sources.HOLD_OHMS[1]}" in lines


def test_mean_current_over_a_window():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 2e-9, 1.0, 6.4e-3)
    assert blocks.mean_current(time, current, 2e-9, 10e-9) == pytest.approx(6.4e-3)
    with pytest.raises(blocks.FitError):
        blocks.mean_current(time, current, 11e-9, 12e-9)


FREQUENCY = 10 ** np.arange(6, np.log10(3e9), 1 / 20)


def test_second_order_fit_recovers_gain_frequency_and_damping():
    print("fitting a second-order response with wn = 2 pi 173 MHz")
    natural = 2 * np.pi * 173e6
    response = blocks.second_order(FREQUENCY, 0.97, natural, 0.85)
    gain, fitted, damping = blocks.second_order_fit(FREQUENCY, response)
    assert gain == pytest.approx(0.97, rel=1e-4)
    assert fitted == pytest.approx(natural, rel=1e-4)
    assert damping == pytest.approx(0.85, rel=1e-4)
    # The same fit on a response twice as fast must find twice the frequency
    faster = blocks.second_order_fit(FREQUENCY, blocks.second_order(FREQUENCY, 0.97, 2 * natural, 0.85))
    assert faster[1] == pytest.approx(2 * natural, rel=1e-4)


def test_fit_error_catches_a_factor_of_two_in_wn():
    natural = 2 * np.pi * 173e6
    response = blocks.second_order(FREQUENCY, 0.97, natural, 0.85)
    limit = blocks.bandwidth(FREQUENCY, response)
    assert blocks.fit_error_db(FREQUENCY, response, 0.97, natural, 0.85, limit) < 1e-9
    assert blocks.fit_error_db(FREQUENCY, response, 0.97, 2 * natural, 0.85, limit) > 1.0
    assert blocks.fit_error_db(FREQUENCY, response, 0.97, natural / 2, 0.85, limit) > 1.0


def test_bandwidth_of_a_known_response():
    natural, damping = 2 * np.pi * 100e6, 0.6
    frequency = 10 ** np.arange(6, 9.5, 1 / 200)
    term = 1 - 2 * damping ** 2
    exact = natural / (2 * np.pi) * np.sqrt(term + np.sqrt(term ** 2 + 1))
    assert blocks.bandwidth(frequency, blocks.second_order(frequency, 0.95, natural, damping)) == \
        pytest.approx(exact, rel=2e-3)
    with pytest.raises(blocks.FitError):
        blocks.bandwidth(frequency[:100], blocks.second_order(frequency[:100], 0.95, natural, damping))


def test_second_order_fit_rejects_bad_input():
    response = blocks.second_order(FREQUENCY, 0.97, 1e9, 0.85)
    with pytest.raises(blocks.FitError):
        blocks.second_order_fit(FREQUENCY[:3], response[:3])
    with pytest.raises(blocks.FitError):
        blocks.second_order_fit(FREQUENCY, response[:-1])
    response[5] = np.nan
    with pytest.raises(blocks.FitError):
        blocks.second_order_fit(FREQUENCY, response)


def test_sweep_table_and_print_fail_on_bad_files(tmp_path):
    good = tmp_path / "up_code7.txt"
    good.write_text(" v-sweep  i(vvctrl)\n 0.40 3.2e-05\n 0.45 3.2e-05\n")
    table = measure.read_wrdata(good, ["i(vvctrl)"], "v-sweep")
    assert table["i(vvctrl)"] == pytest.approx([3.2e-5, 3.2e-5])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep  i(vvctrl)\n 0.40 3.2e-05\n 0.45 nonsense\n")
    short = tmp_path / "short.txt"
    short.write_text(" v-sweep  i(vvctrl)\n 0.40 3.2e-05\n 0.45\n")
    infinite = tmp_path / "infinite.txt"
    infinite.write_text(" v-sweep  i(vvctrl)\n 0.40 3.2e-05\n 0.45 inf\n")
    for path, scale, names in ((tmp_path / "missing.txt", "v-sweep", []), (good, "time", []),
                               (good, "v-sweep", ["i(vring)"]), (garbled, "v-sweep", []),
                               (short, "v-sweep", []), (infinite, "v-sweep", [])):
        with pytest.raises(measure.MeasureError):
            measure.read_wrdata(path, names, scale)

    listing = tmp_path / "regulator_op.txt"
    listing.write_text("v(vring) = 4.526e-01\nv(vctrl) = 4.500000e-01\n")
    assert blocks.read_print(listing, ["v(vring)", "v(vctrl)"])["v(vring)"] == pytest.approx(0.4526)
    with pytest.raises(blocks.FitError):
        blocks.read_print(listing, ["v(vring)", "v(ibias)"])
    listing.write_text("v(vring) = 4.5x\n")
    with pytest.raises(blocks.FitError):
        blocks.read_print(listing, ["v(vring)"])
    with pytest.raises(blocks.FitError):
        blocks.read_print(tmp_path / "absent.txt", ["v(vring)"])
