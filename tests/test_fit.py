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
        self.end_states = {}
        self.start_state = {}
        self.pool = concurrent.futures.ThreadPoolExecutor(fit.WORKERS)

    def frequency(self, band, vctrl):
        vring = vctrl + 0.006
        frequency = 3.75e9 + 10e9 * (vring - 0.4531) + 20e9 * (vring - 0.4531) ** 2
        self.tuning.append((vctrl, frequency, 6.4e-3 + 30e-3 * (vring - 0.4531), vring))
        self.end_states[vctrl] = {"xreg.vd": vctrl, "xring.n2": vctrl}
        return frequency


@pytest.mark.parametrize("guess, runs", [(0.4468, 2), (0.4459, 2), (0.4483, 2), (0.4456, 4), (0.4430, 4), (0.4520, 4)])
def test_lock_point_starts_from_the_bank_estimate(guess, runs):
    print(f"estimate {guess * 1e3:.1f} mV, root 447.1 mV")
    bench = RingPath()
    lock = bench.lock_point(3, guess)
    assert lock.vctrl == pytest.approx(0.4471, abs=3e-6)
    assert lock.vring == pytest.approx(0.4531, abs=3e-6)
    assert lock.ring_gain == pytest.approx(10e9, rel=0.01)
    assert len(bench.tuning) == runs
    assert abs(bench.start_state["xreg.vd"] - lock.vctrl) <= fit.LOCK_SPREAD


def test_start_state_comes_from_the_runs_nearest_the_root():
    bench = RingPath()
    lock = bench.lock_point(3, 0.4430)
    nearest = min(bench.end_states, key=lambda vctrl: abs(vctrl - lock.vctrl))
    print(f"root {lock.vctrl * 1e3:.3f} mV, nearest run {nearest * 1e3:.3f} mV")
    assert bench.start_state["xring.n2"] == nearest
    assert bench.start_state["xreg.vd"] == pytest.approx(lock.vctrl, abs=1e-12)
    assert abs(nearest - 0.4471) < 1e-3 < abs(0.4430 + fit.LOCK_SPREAD - 0.4471)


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


CELLS = """* two cells
.subckt maistep_restore vdd vss in out
Cc in bias {100f*cscale} $ coupling
Rf bias mid {200k*rscale}
Nmn1 mid bias vss vss nmos_slvt nfin=3 l=20n
Nmn2 out mid vss vss nmos_slvt nfin=4 l=20n
Cw_mid mid 0 {cwire}
.ends maistep_restore
.subckt maistep_other a b
Rx a inner 1k
.ends maistep_other
"""


def test_inner_nets_leave_out_ports_and_ground():
    print("listing the inner nets of a restorer")
    assert fit.inner_nets(CELLS, "maistep_restore") == ["bias", "mid"]
    assert fit.inner_nets(CELLS, "maistep_other") == ["inner"]


def test_inner_nets_of_a_missing_or_open_cell_fail():
    with pytest.raises(fit.spice.SimulationError):
        fit.inner_nets(CELLS, "maistep_ring")
    with pytest.raises(fit.spice.SimulationError):
        fit.inner_nets(CELLS.replace(".ends maistep_other", ""), "maistep_other")


def test_ring_state_covers_every_ring_path_instance(monkeypatch):
    monkeypatch.setattr(fit, "inner_nets", lambda netlist, cell: ["inner"])
    nodes = fit.ring_state_nodes("")
    instances = {node.split(".")[0] for node in nodes if "." in node}
    assert instances == {"xbias", "xpreset", "xreg", "xring", "xrestore_out", "xbuffer", "xrestore_count",
                         "xripple"}
    assert {"ibias", "ring_out", "clk_full", "count_clk"} <= set(nodes)
    assert not {"vctrl", "vc1", "vring"} & set(nodes)


def test_start_state_interpolates_the_dc_nodes_alone():
    print("interpolating the regulator between runs at 446 and 448 mV")
    states = {0.446: {"xreg.vd": 0.50, "xring.n2": 0.10, "ibias": 0.30},
              0.448: {"xreg.vd": 0.52, "xring.n2": 0.40, "ibias": 0.31},
              0.460: {"xreg.vd": 0.70, "xring.n2": 0.20, "ibias": 0.40}}
    state = fit.start_state(states, 0.4465)
    assert state["xreg.vd"] == pytest.approx(0.505, abs=1e-12)
    assert state["ibias"] == pytest.approx(0.3025, abs=1e-12)
    assert state["xring.n2"] == 0.10
    state = fit.start_state(states, 0.4475)
    assert state["xreg.vd"] == pytest.approx(0.515, abs=1e-12)
    assert state["xring.n2"] == 0.40

    # Extrapolate a little past the pair, and take a single run as it is
    assert fit.start_state(states, 0.4455)["xreg.vd"] == pytest.approx(0.495, abs=1e-12)
    assert fit.start_state({0.446: states[0.446]}, 0.447) == states[0.446]
    with pytest.raises(search.SearchError):
        fit.start_state({}, 0.447)


PUMP_CELLS = """.subckt maistep_dac vdd vss en ibias icp0 icp1 icp2 icp3 isrc isnk
Nm1 isrc pd vdd vdd pmos_slvt nfin=2 l=20n
.ends maistep_dac
.subckt maistep_pump vdd vss en up upb dn dnb isrc isnk vctrl
Nm2 vctrl up ps vdd pmos_slvt nfin=2 l=20n
.ends maistep_pump
"""


def test_pump_rest_takes_the_last_point_and_starts_the_bias_alone():
    print("reading the pump's rest state from a known run")
    bench = fit.LoopBench.__new__(fit.LoopBench)
    bench.corner = types.SimpleNamespace(vdd=0.7, folder="run")
    bench.divide = 15
    bench.netlist = PUMP_CELLS
    bench.start_state = {"ibias": 0.31, "xbias.sx": 0.2, "xring.n2": 0.4, "xreg.vd": 0.41}
    calls = []

    def simulate(name, title, body, ic, stop, step, saves, **options):
        calls.append((ic, saves, options["top"]))
        return {save: np.array([0.0, 0.1 * (index + 1)]) for index, save in enumerate(saves)}

    bench.simulate = simulate
    state = bench.pump_rest(3, 0.447)
    ic, saves, top = calls[0]
    assert ic == {"ibias": 0.31, "xbias.sx": 0.2}
    assert saves == ["v(isrc)", "v(isnk)", "v(xdac.pd)", "v(xpump.ps)"]
    assert state == {"isrc": 0.1, "isnk": 0.2, "xdac.pd": pytest.approx(0.3), "xpump.ps": 0.4}
    assert "Vctrl vctrl 0 0.447" in top and "Vupb upb 0 0.7" in top


def tuning_bench(folder, end_text):
    """A bench whose tuning run writes end_text as its last point and a 3.75 GHz clock."""
    bench = fit.LoopBench.__new__(fit.LoopBench)
    bench.corner = types.SimpleNamespace(vdd=0.7, folder=folder)
    bench.divide = 15
    bench.state_nodes = ["ibias", "xring.n2"]
    bench.end_states = {}
    bench.tuning = []
    bench.has_operating_point = False

    def simulate(name, title, body, ic, stop, step, saves, **options):
        if end_text is not None:
            (folder / f"{name}.end").write_text(end_text)
        time = np.arange(0, 30e-9, 2e-12)
        clock = np.where(np.sin(2 * np.pi * 3.75e9 * time) > 0, 0.7, 0.0)
        return {"time": time, "v(clk_out)": clock, "i(vring_sense)": np.full(time.size, 6e-3),
                "v(vring)": np.full(time.size, 0.45)}

    bench.simulate = simulate
    return bench


def test_tuning_run_keeps_its_last_point(tmp_path):
    print("keeping the ring path's last point from a tuning run")
    bench = tuning_bench(tmp_path, "v(ibias)[last] = 3.1e-01\nv(xring.n2)[last] = 4.2e-01\n")
    value = bench.frequency(3, 0.447)
    assert value == pytest.approx(3.75e9, rel=1e-4)
    assert bench.end_states[0.447] == {"ibias": 0.31, "xring.n2": 0.42}


@pytest.mark.parametrize("text", [None, "v(ibias)[last] = 3.1e-01\n",
                                  "v(ibias)[last] = 3.1e-01\nv(xring.n2)[last] = x\n"])
def test_tuning_run_without_a_whole_last_point_fails(tmp_path, text):
    with pytest.raises(fit.blocks.FitError):
        tuning_bench(tmp_path, text).frequency(3, 0.447)
