# Lock point fit tests
import concurrent.futures
import types

import numpy as np
import pytest

from benches import fit, search, sources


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


class RingPath(fit.LoopBench):
    """Tuning runs of a ring path on known lines, root at vctrl 0.4471 V."""

    def __init__(self):
        self.divide = 15
        self.target_hz = 3.75e9
        self.tuning = []
        self.operating_points = {}
        self.operating_point = {}
        self.pool = concurrent.futures.ThreadPoolExecutor(fit.WORKERS)

    def frequency(self, band, vctrl):
        vring = vctrl + 0.006
        frequency = 3.75e9 + 10e9 * (vring - 0.4531) + 20e9 * (vring - 0.4531) ** 2
        self.tuning.append((vctrl, frequency, 6.4e-3 + 30e-3 * (vring - 0.4531), vring))
        self.operating_points[vctrl] = {"vctrl": vctrl}
        return frequency


@pytest.mark.parametrize("guess, runs", [(0.4468, 2), (0.4430, 4), (0.4520, 4)])
def test_lock_point_starts_from_the_bank_estimate(guess, runs):
    print(f"estimate {guess * 1e3:.1f} mV, root 447.1 mV")
    bench = RingPath()
    lock = bench.lock_point(3, guess)
    assert lock.vctrl == pytest.approx(0.4471, abs=3e-6)
    assert lock.vring == pytest.approx(0.4531, abs=3e-6)
    assert lock.ring_gain == pytest.approx(10e9, rel=0.01)
    assert len(bench.tuning) == runs
    assert abs(bench.operating_point["vctrl"] - lock.vctrl) <= fit.LOCK_SPREAD


def test_lock_point_fails_far_from_the_estimate():
    with pytest.raises(search.SearchError):
        RingPath().lock_point(3, 0.30)


def bank_lock(corner, divide):
    return {"band": 3, "vctrl": 0.4465, "fit": {"name": "bank"}, "corner": corner}


def bank_bench(standins=()):
    bench = fit.LoopBench.__new__(fit.LoopBench)
    bench.corner = types.SimpleNamespace(netlist="cells.spice", folder="run")
    bench.divide = 15
    bench.standins = standins
    bench.cells = "cells_standin.sp" if standins else "cells.spice"
    return bench


def test_bank_point_takes_the_searched_band(monkeypatch):
    corners = []
    monkeypatch.setattr(fit.modelfit, "lock_point", lambda corner, divide: corners.append(corner) or
                        bank_lock(corner, divide))
    monkeypatch.setattr(fit.loop, "lock_vctrl", lambda values, band, divide: 0.4 + 0.001 * band)
    bench = bank_bench()
    assert bench.bank_point() == (3, 0.4465)
    assert bench.bank_point(3) == (3, 0.4465)
    assert bench.bank_point(7) == (7, pytest.approx(0.407))
    assert corners[0] is bench.corner

    # Run the bank on the stand-ins where there are any, and leave the corner alone
    bench = bank_bench(("ring",))
    bench.bank_point()
    assert corners[-1].netlist == "cells_standin.sp" and bench.corner.netlist == "cells.spice"


def settling_errors(last_outside):
    """Errors at 4 ns reference edges from 20 to 400 ns: 30 ps up to last_outside, 2 ps after it."""
    times = np.arange(20e-9, 400.5e-9, 4e-9)
    errors = np.where(times <= last_outside, 30e-12, 2e-12)
    return times, errors


def test_settled_time_of_a_known_step():
    times, errors = settling_errors(180e-9)
    value = fit.settled(times, errors, 360e-9, "test")
    print(f"settled {value * 1e9:.1f} ns after the first edge")
    assert value == pytest.approx(184e-9 - 20e-9, abs=1e-15)
    errors[times == 100e-9] = -30e-12
    assert fit.settled(times, errors, 360e-9, "test") == pytest.approx(164e-9, abs=1e-15)


def test_settled_time_inside_the_last_cycles_fails():
    times, errors = settling_errors(364e-9)
    with pytest.raises(fit.measure.MeasureError, match="last 10 reference cycles"):
        fit.settled(times, errors, 360e-9, "test")
    times, errors = settling_errors(500e-9)
    with pytest.raises(fit.measure.MeasureError):
        fit.settled(times, errors, 360e-9, "test")


def test_preset_entry_is_interpolated():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    worst = np.array([50, 30, 14, 6, 2]) * 1e-3
    value = fit.entry_time(time, worst, 10e-3)
    print(f"entered 10 mV at {value * 1e9:.3f} ns")
    assert value == pytest.approx(2.5e-9, abs=1e-15)

    # Take the last entry when the error leaves and comes back
    worst = np.array([50, 6, 14, 6, 2]) * 1e-3
    assert fit.entry_time(time, worst, 10e-3) == pytest.approx(2.5e-9, abs=1e-15)
    assert fit.entry_time(time, np.full(5, 1e-3), 10e-3) == 0.0


def test_preset_that_never_settles_fails():
    time = np.array([0, 1, 2]) * 1e-9
    with pytest.raises(fit.measure.MeasureError):
        fit.entry_time(time, np.array([50, 30, 12]) * 1e-3, 10e-3)


def test_static_bits_go_through_a_resistor():
    controls = {"reg_en": 1, "band0": 0, "pump_en": [(5e-9, 1)], "div_hold": [(0, 1), (20e-9, 0)],
                "gate": "PULSE(0 0.7 1 2e-11 2e-11 1 2)"}
    drive = fit.drive(controls, 0.7, tuple(controls))
    lines = drive.text.splitlines()
    assert f"Rreg_en reg_en_source reg_en {sources.HOLD_OHMS[1]}" in lines
    assert "Vband0 band0_source 0 DC 0.0" in lines
    assert not any(line.startswith(("Xreg_en", "Xband0")) for line in lines)
    assert "Xpump_en pump_en_drive vdd_logic 0 pump_en BUFx2_ASAP7_75t_R" in lines
    assert "Xgate gate_drive vdd_logic 0 gate BUFx2_ASAP7_75t_R" in lines
    assert drive.levels["reg_en"] == 0.7 and drive.levels["band0"] == 0.0

    # Start each buffer at the level of its source at 0 s
    assert drive.levels["div_hold"] == 0.7 and drive.levels["xdiv_hold.an"] == 0.0
    assert drive.levels["pump_en"] == 0.0 and drive.levels["xpump_en.an"] == 0.7
    referenced = drive.with_reference(1e-9, 0.7)
    assert referenced.levels["ref_in"] == 0 and referenced.levels["xref.an"] == 0.7
    assert "Xref ref_drive vdd_logic 0 ref_in BUFx2_ASAP7_75t_R" in referenced.text

    # Leave the buffers without start levels where the run alters their sources
    bare = fit.drive(controls, 0.7, tuple(controls), buffers_start=False)
    assert bare.levels == {"reg_en": 0.7, "band0": 0.0}
    assert bare.with_reference(1e-9, 0.7, buffer_start=False).levels == bare.levels
