# Supply bench and model tests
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


@pytest.mark.parametrize("order", [(1e6, 3e6, 10e6), (10e6, 3e6, 1e6)])
def test_worst_frequency_in_both_orders(order):
    values = {1e6: 12e-12, 3e6: 31e-12, 10e6: 20e-12}
    picked = supply.worst({frequency: values[frequency] for frequency in order})
    assert picked == (3e6, 31e-12)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(supply.SupplyError):
        supply.worst({})
    with pytest.raises(supply.SupplyError):
        supply.worst({1e6: 1e-12, 3e6: float("nan")})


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
        bench.check_supply(2.5e-3)
    bench.check_supply(5e-3j)


def synthetic_ripple(frequency, stop, deviation, vring_ripple, output_swing, count_swing, ring_runs=True):
    """Waveforms of a 3.75 GHz ring on a rippled supply, with known modulation and delays."""
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    omega = 2 * np.pi * frequency
    vdd = 0.7 + 5e-3 * np.sin(omega * time)
    vring = 0.45 + vring_ripple * np.sin(omega * time)

    def phase(t):
        return CARRIER * t + deviation / omega * np.sin(omega * t)

    ring = 0.225 + 0.225 * np.sin(2 * np.pi * phase(time)) if ring_runs else np.full(time.size, 0.225)
    output = 20e-12 + output_swing * np.sin(omega * time)
    count = 30e-12 + count_swing * np.cos(omega * time)
    return {"time": time, "v(vdd)": vdd, "v(vring)": vring, "v(ring_out)": ring,
            "v(clk_out)": vdd / 2 + 0.35 * np.sin(2 * np.pi * phase(time - output)),
            "v(count_clk)": vdd / 2 + 0.35 * np.sin(2 * np.pi * phase(time - count))}


def test_ripple_figures_of_a_known_ring():
    print("checking rejection, deviation and delays of a synthetic ring at 20 MHz")
    wave = synthetic_ripple(20e6, 95e-9, 0.3e6, 50e-6, 0.2e-12, 0.3e-12)
    result = bench.ripple_figures(wave, 20e6, 45e-9, 95e-9)
    assert supply.rejection_db(result["vring"], result["vdd"]) == pytest.approx(-40.0, abs=0.05)
    assert result["carrier"] == pytest.approx(CARRIER, rel=1e-5)
    assert result["deviation"] / result["vdd"] * 5e-3 == pytest.approx(0.3e6 * 1j, rel=0.02)
    assert result["output"] / result["vdd"] * 5e-3 == pytest.approx(0.2e-12, rel=0.05)
    assert result["count"] / result["vdd"] * 5e-3 == pytest.approx(0.3e-12 * 1j, rel=0.05)


def test_ripple_figures_of_a_stopped_ring_fail():
    wave = synthetic_ripple(20e6, 95e-9, 0.3e6, 50e-6, 0.2e-12, 0.3e-12, ring_runs=False)
    with pytest.raises(bench.BenchError):
        bench.ripple_figures(wave, 20e6, 45e-9, 95e-9)


def test_ripple_figures_of_a_short_run_fail():
    wave = synthetic_ripple(20e6, 80e-9, 0.3e6, 50e-6, 0.2e-12, 0.3e-12)
    with pytest.raises(bench.BenchError):
        bench.ripple_figures(wave, 20e6, 45e-9, 95e-9)
