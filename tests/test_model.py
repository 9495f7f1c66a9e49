# Real-number model tests
import math
import re

import numpy as np
import pytest
from scipy import integrate

from benches import icarus, model

REF_PERIOD = 4e-9
C1 = 50e-12
C2 = 0.8e-12


def fit_values(**changes):
    """A fit with distinct up and down currents at every code and a ring that depends on vring and band."""
    values = {
        "pfd_reset_s": 50e-12, "pump_leak_a": 0.0,
        "filter_r": 2.5e3, "filter_c1": C1, "filter_c2": C2,
        "preset_v": 0.45, "preset_tau_s": 5e-9,
        "reg_offset_v": 0.0, "reg_gain": 1.0, "reg_wn": 2 * math.pi * 150e6, "reg_zeta": 0.8,
        "ring_a0": 250e-12, "ring_a1": -200e-12, "ring_a2": 400e-12,
        "ring_b0": 5e-12, "ring_b1": -4e-12, "ring_b2": 10e-12,
        "restore_delay_s": 20e-12, "divider_delay_s": 30e-12,
    }
    for code in range(16):
        values.update({f"pump_up_{code}_a": 4e-6 * (code + 1), f"pump_up_{code}_b": 0.0,
                       f"pump_dn_{code}_a": 3e-6 * (code + 1), f"pump_dn_{code}_b": 0.0})
    values.update(changes)
    return values


def ring_period(values, vring, band):
    x = vring - 0.45
    return (values["ring_a0"] + values["ring_a1"] * x + values["ring_a2"] * x ** 2
            + (values["ring_b0"] + values["ring_b1"] * x + values["ring_b2"] * x ** 2) * band)


def vc1_after(vctrl, vc1, current, time, resistance=2.5e3):
    """vc1 after a constant current into vctrl, from the filter's exact solution."""
    tau = resistance * C1 * C2 / (C1 + C2)
    charge = C1 * vc1 + C2 * vctrl + current * time
    difference = current * tau / C2 + (vctrl - vc1 - current * tau / C2) * math.exp(-time / tau)
    return (charge - C2 * difference) / (C1 + C2)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def write(tmp_path, values, name="fit.txt"):
    path = tmp_path / name
    model.write_fit(path, values)
    return path


@pytest.mark.parametrize("vctrl", [0.42, 0.49])
@pytest.mark.parametrize("band", [2, 27])
def test_feedback_period_is_n_ring_periods(folder, tmp_path, vctrl, band):
    print(f"ring at vctrl {vctrl} V, band {band}, reference held")
    values = fit_values()
    _, fb, _, _ = model.step_run(folder, write(tmp_path, values), 11, band, 0, vctrl, vctrl, 2e-9, 80e-9)
    assert fb.size >= 10
    expected = 11 * ring_period(values, vctrl, band)
    assert np.diff(fb) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("divide", [8, 15])
def test_divider_counts_n_after_two_hold_cycles(folder, tmp_path, divide):
    print(f"divider at N = {divide}")
    values = fit_values()
    release = 10.05e-9
    _, fb, _, _ = model.step_run(folder, write(tmp_path, values), divide, 0, 0, 0.45, 0.45, release, 60e-9)
    period = values["ring_a0"]
    assert np.diff(fb) == pytest.approx(divide * period, rel=1e-6)

    # The ring rises at odd half periods, and fb rises N + 2 clock edges after the first one past the release
    clocks = (np.arange(400) + 0.5) * period + values["restore_delay_s"]
    first = np.nonzero(clocks > release)[0][0]
    assert fb[0] == pytest.approx(clocks[first + divide + 2] + values["divider_delay_s"], abs=2e-15)


def test_filter_ramps_up_with_the_pump_held_up(folder, tmp_path):
    print("pump held up: reference running, divider held")
    values = fit_values()
    pump, stop = 10e-9, 110e-9
    ref, fb, start, end = model.step_run(folder, write(tmp_path, values), 12, 4, 5, 0.45, 0.45, stop - 1e-9, stop,
                                         first_ref_s=5e-9, pump_s=pump)
    assert fb.size == 0 and ref[0] == pytest.approx(5e-9)
    current = values["pump_up_5_a"]
    assert start == pytest.approx(0.45)
    assert end - start == pytest.approx(vc1_after(0.45, 0.45, current, stop - pump) - 0.45, rel=1e-6)
    assert (end - start) / (stop - pump) == pytest.approx(current / (C1 + C2), rel=0.05)


def test_filter_falls_with_the_pump_held_down(folder, tmp_path):
    print("pump held down: reference held, divider running")
    values = fit_values()
    pump, stop = 15e-9, 115e-9
    ref, fb, start, end = model.step_run(folder, write(tmp_path, values), 12, 4, 5, 0.45, 0.45, 2e-9, stop,
                                         pump_s=pump)
    assert ref.size == 0 and 2e-9 < fb[0] < pump
    current = -values["pump_dn_5_a"]
    assert end - start == pytest.approx(vc1_after(0.45, 0.45, current, stop - pump) - 0.45, rel=1e-6)
    assert end < start


def test_detector_reset_pulse_sets_the_charge_of_aligned_edges(folder, tmp_path):
    print("reference on the feedback edges: the pump runs only for the reset pulse")
    values = fit_values(ring_a0=400e-12, ring_a1=0.0, ring_a2=0.0, ring_b0=0.0, ring_b1=0.0, ring_b2=0.0,
                        filter_r=100.0, pfd_reset_s=60e-12)
    path = write(tmp_path, values)
    _, held, _, _ = model.step_run(folder, path, 10, 0, 9, 0.45, 0.45, 2e-9, 12e-9)
    first_ref = held[0]
    pump = first_ref + 1e-9
    stop = pump + 20 * REF_PERIOD + 2e-9
    ref, fb, start, end = model.step_run(folder, path, 10, 0, 9, 0.45, 0.45, 2e-9, stop, first_ref_s=first_ref,
                                         pump_s=pump)
    assert fb[:5] == pytest.approx(ref[:5], abs=2e-15)
    pairs = np.count_nonzero((ref > pump) & (ref < stop - 1e-9))
    assert pairs == 20
    charge = pairs * (values["pump_up_9_a"] - values["pump_dn_9_a"]) * values["pfd_reset_s"]
    assert end - start == pytest.approx(charge / (C1 + C2), rel=0.01)


def test_regulator_settles_to_gain_and_offset(folder, tmp_path):
    print("regulator from vctrl 0.40 V after the filter shares its charge")
    values = fit_values(reg_gain=0.9, reg_offset_v=0.02, ring_a2=0.0, ring_b2=0.0)
    _, fb, _, _ = model.step_run(folder, write(tmp_path, values), 10, 0, 0, 0.40, 0.46, 1e-9, 100e-9)
    shared = (C1 * 0.46 + C2 * 0.40) / (C1 + C2)
    vring = 0.9 * shared + 0.02
    late = fb[fb > 50e-9]
    assert late.size >= 10
    measured_x = (np.mean(np.diff(late)) / 10 - values["ring_a0"]) / values["ring_a1"]
    assert measured_x + 0.45 == pytest.approx(vring, abs=5e-5)


def test_pump_leaks_into_vctrl_while_disabled(folder, tmp_path):
    print("pump disabled with 5 nA of leakage")
    values = fit_values(pump_leak_a=5e-9)
    _, _, start, end = model.step_run(folder, write(tmp_path, values), 12, 4, 5, 0.45, 0.45, 99e-9, 100e-9)
    assert end - start == pytest.approx(vc1_after(0.45, 0.45, 5e-9, 100e-9) - 0.45, rel=1e-6)


@pytest.mark.parametrize("direction", ["up", "down"])
def test_pump_current_follows_vctrl_with_the_mean_slope(folder, tmp_path, direction):
    print(f"pump held {direction}, with a slope that differs by code")
    values = fit_values()
    for code in range(16):
        for side, mean in (("up", 3.0), ("dn", 1.5)):
            values[f"pump_{side}_{code}_b"] = values[f"pump_{side}_{code}_a"] * (mean + 0.4 * (code - 7.5))
    pump, stop = 15e-9, 215e-9
    if direction == "up":
        timing = dict(release_s=stop - 1e-9, first_ref_s=5e-9)
        current, slope = values["pump_up_5_a"], 3.0
    else:
        timing = dict(release_s=2e-9)
        current, slope = -values["pump_dn_5_a"], 1.5
    _, _, start, end = model.step_run(folder, write(tmp_path, values), 12, 4, 5, 0.45, 0.45, stop_s=stop,
                                      pump_s=pump, **timing)

    def filter_nodes(_, state):
        vctrl, vc1 = state
        flowing = (vctrl - vc1) / 2.5e3
        return [(current * (1 + slope * (vctrl - 0.45)) - flowing) / C2, flowing / C1]

    solution = integrate.solve_ivp(filter_nodes, (0, stop - pump), [0.45, 0.45], method="Radau", rtol=1e-10,
                                   atol=1e-12)
    assert end - start == pytest.approx(solution.y[1, -1] - 0.45, rel=2e-3)


RIPPLE_BENCH = """`timescale 1ps/1fs
module ripple_tb;
  logic clk = 1'b0;
  logic gate = 1'b0;
  logic q0, q1, q2;
  maistep_ripple ripple (0.7, 0.0, clk, gate, q0, q1, q2);
  always #(250.0) clk = ~clk;
  always @(q0) $display("q0 %0d %.1f", q0, $realtime);
  initial begin
    #(1100.0) gate = 1'b1;
    #(500.0 * OPEN) gate = 1'b0;
    #(40000.0) $display("count %0d %.1f", {q2, q1, q0}, $realtime);
    gate = 1'b1;
    #(1000.0) $display("count %0d %.1f", {q2, q1, q0}, $realtime);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("cycles", [13, 14])
def test_ripple_counts_the_cycles_of_the_open_gate(tmp_path, cycles):
    print(f"ripple with the gate open for {cycles} clock cycles")
    bench = tmp_path / "ripple_tb.sv"
    bench.write_text(RIPPLE_BENCH.replace("OPEN", str(cycles)))
    image = icarus.build([model.MODEL_FILES[0], model.ROOT / "model/maistep_ripple.sv", bench], "ripple_tb",
                         tmp_path, "ripple")
    lines = [line.split() for line in icarus.run(image, tmp_path, "ripple").splitlines()]
    counts = [(int(line[1]), float(line[2])) for line in lines if line[0] == "count"]
    toggles = [float(line[2]) for line in lines if line[0] == "q0" and float(line[2]) > 0]

    # The gate rises at 1100 ps, the clock at 250 ps + k 500 ps
    assert toggles[0] == pytest.approx(2250.0)
    assert counts[0][0] == cycles % 8
    assert counts[1][0] == 0


REGULATOR_BENCH = """`timescale 1ps/1fs
module regulator_tb;
  logic en = 1'b1;
  real vctrl = 0.40;
  real vring;
  maistep_reg regulator (0.7, 0.0, en, 10.0e-6, vctrl, vring);
  initial begin
    regulator.preload(0.40);
    #(10002.5) vctrl = 0.45;
    repeat (80) #(250.0) $display("vring %.1f %.12f", $realtime, vring);
    en = 1'b0;
    repeat (40) #(250.0) $display("vring %.1f %.12f", $realtime, vring);
    $finish;
  end
endmodule
"""


def second_order_step(time, wn, zeta):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2), for zeta below 1."""
    damped = wn * math.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * wn * time) * (np.cos(damped * time) + zeta * wn / damped * np.sin(damped * time))


def test_regulator_follows_the_second_order_response(tmp_path):
    print("regulator: vctrl steps from 0.40 to 0.45 V, then the enable falls")
    values = fit_values(reg_gain=0.9, reg_offset_v=0.02, reg_wn=2 * math.pi * 120e6, reg_zeta=0.6)
    bench = tmp_path / "regulator_tb.sv"
    bench.write_text(REGULATOR_BENCH)
    image = icarus.build([model.MODEL_FILES[0], model.ROOT / "model/maistep_reg.sv", bench], "regulator_tb",
                         tmp_path, "regulator")
    text = icarus.run(image, tmp_path, "regulator", {"fit": write(tmp_path, values)})
    samples = np.array([[float(field) for field in line.split()[1:]] for line in text.splitlines()
                        if line.startswith("vring")])
    time, vring = samples[:, 0] * 1e-12, samples[:, 1]

    # The step is sampled on the next 5 ps tick, and vring is updated on every tick
    wn, zeta = values["reg_wn"], values["reg_zeta"]
    ticks = time - 2.5e-12
    rising = np.arange(time.size) < 80
    low, high = 0.9 * 0.40 + 0.02, 0.9 * 0.45 + 0.02
    expected = low + (high - low) * second_order_step(ticks[rising] - 10.005e-9, wn, zeta)
    assert vring[rising] == pytest.approx(expected, abs=1e-9)
    assert vring[rising][-1] == pytest.approx(high, abs=1e-4)

    # Disabled, vring falls to 0 V through the same response
    falling = ~rising
    start = ticks[rising][-1] + 5e-12
    expected = vring[rising][-1] * (1 - second_order_step(ticks[falling] - start, wn, zeta))
    assert vring[falling] == pytest.approx(expected, abs=2e-4)


PRESET_BENCH = """`timescale 1ps/1fs
module preset_tb;
  logic bias_en = 1'b0;
  logic en = 1'b1;
  real ibias, vctrl, vc1, force_vctrl, force_vc1;
  logic forced;
  maistep_bias bias (0.7, 0.0, bias_en, ibias);
  maistep_preset preset (0.7, 0.0, en, ibias, vctrl, vc1, forced, force_vctrl, force_vc1);
  maistep_filter filter (vctrl, vc1, 0.0, 0.0, forced, force_vctrl, force_vc1);
  initial begin
    filter.preload(0.20, 0.10);
    #(1005.0) $display("nodes %.1f %.12f %.12f", $realtime, vctrl, vc1);
    bias_en = 1'b1;
    #(5.0);
    repeat (10) #(4000.0) $display("nodes %.1f %.12f %.12f", $realtime, vctrl, vc1);
    bias_en = 1'b0;
    #(50000.0) $display("nodes %.1f %.12f %.12f", $realtime, vctrl, vc1);
    $finish;
  end
endmodule
"""


def test_preset_forces_both_nodes_only_while_enabled_and_biased(tmp_path):
    print("preset: enabled without bias, then with bias, then the bias is removed")
    values = fit_values(preset_v=0.45, preset_tau_s=8e-9)
    bench = tmp_path / "preset_tb.sv"
    bench.write_text(PRESET_BENCH)
    sources = [model.MODEL_FILES[0], *(model.ROOT / f"model/maistep_{name}.sv" for name in ("bias", "preset", "filter")),
               bench]
    image = icarus.build(sources, "preset_tb", tmp_path, "preset")
    text = icarus.run(image, tmp_path, "preset", {"fit": write(tmp_path, values)})
    samples = np.array([[float(field) for field in line.split()[1:]] for line in text.splitlines()
                        if line.startswith("nodes")])
    time, vctrl, vc1 = samples[:, 0] * 1e-12, samples[:, 1], samples[:, 2]

    # Without bias the nodes only share their charge, published every 10 ps
    assert vc1[0] == pytest.approx(vc1_after(0.20, 0.10, 0.0, 1e-9), abs=1e-9)
    assert vctrl[0] - vc1[0] > 0.05

    # With bias both nodes settle to preset_v with preset_tau_s from their own start, updated every 10 ps
    decay = np.exp(-np.floor((time[1:11] - 1.005e-9) / 10e-12) * 10e-12 / 8e-9)
    assert vctrl[1:11] == pytest.approx(0.45 + (vctrl[0] - 0.45) * decay, abs=1e-6)
    assert vc1[1:11] == pytest.approx(0.45 + (vc1[0] - 0.45) * decay, abs=1e-6)

    # Without bias again, they only share their charge
    shared = (C1 * vc1[10] + C2 * vctrl[10]) / (C1 + C2)
    assert vctrl[-1] == pytest.approx(shared, abs=1e-9)
    assert vc1[-1] == pytest.approx(shared, abs=1e-9)


def test_lock_run_locks_around_the_logic(folder, tmp_path):
    print("lock from enable at N = 12 with the control logic and a matched pump")
    values = fit_values(**{f"pump_dn_{code}_a": 4e-6 * (code + 1) for code in range(16)})
    run = model.lock_run(folder, write(tmp_path, values), 12, 2e-6)
    assert set(run) == {"enable", "reg_en", "ref", "fb", "lock", "band", "icp", "status"}

    # The enable lands on a reference edge, and reg_en follows it
    assert np.min(np.abs(run["ref"] - run["enable"])) < 1e-15
    assert run["enable"] <= run["reg_en"] < run["enable"] + 10 * REF_PERIOD
    assert np.diff(run["ref"]) == pytest.approx(REF_PERIOD, rel=1e-9)

    # Bands 16 and 17 bracket 3 GHz at 0.45 V
    assert run["band"] in (16, 17)
    assert run["status"] & 0x09 == 0x09
    assert run["lock"].size >= 1
    late = run["fb"][run["fb"] > 1.5e-6]
    nearest = run["ref"][np.searchsorted(run["ref"], late - REF_PERIOD / 2)]
    assert np.max(np.abs(late - nearest)) < 10e-12


def fails_with(message, folder, tmp_path, fit_path, **changes):
    """The bench stops with a FATAL line that carries message."""
    with pytest.raises(icarus.IcarusError):
        run_bench(folder, tmp_path, fit_path, **changes)
    fatal = [line for line in (tmp_path / "bench.log").read_text().splitlines() if line.startswith("FATAL")]
    assert fatal and re.search(message, fatal[0]), fatal


def run_bench(folder, tmp_path, fit_path, **changes):
    plusargs = {"fit": fit_path, "n": 10, "band": 0, "icp": 0, "vctrl": 0.45, "vc1": 0.45, "release_ns": 1,
                "stop_ns": 5, "edges": tmp_path / "edges.txt"}
    plusargs.update(changes)
    plusargs = {key: value for key, value in plusargs.items() if value is not None}
    return icarus.run(model.image(folder, "step"), tmp_path, "bench", plusargs)


def test_bench_runs_with_a_good_fit(folder, tmp_path):
    text = run_bench(folder, tmp_path, write(tmp_path, fit_values()))
    assert "stopped at 5.000 ns" in text


@pytest.mark.parametrize("damage, message", [
    ("missing key", "has no reg_zeta"),
    ("garbled line", "line 3: expected a name and a value"),
    ("bad number", "0.8x is not a number"),
    ("repeated key", "filter_r is given twice"),
    ("missing file", "cannot open fit file"),
])
def test_models_refuse_a_bad_fit_file(folder, tmp_path, damage, message):
    print(f"fit file with a {damage}")
    path = write(tmp_path, fit_values())
    lines = path.read_text().splitlines()
    if damage == "missing key":
        lines = [line for line in lines if not line.startswith("reg_zeta ")]
    elif damage == "garbled line":
        lines[2] = lines[2] + " 1.0"
    elif damage == "bad number":
        lines = [line.replace("reg_zeta 0.8", "reg_zeta 0.8x") for line in lines]
    elif damage == "repeated key":
        lines.append("filter_r 100.0")
    path.write_text("\n".join(lines) + "\n")
    if damage == "missing file":
        path.unlink()
    fails_with(message, folder, tmp_path, path)


@pytest.mark.parametrize("changes, message", [
    ({"n": 16}, "n=16 is outside 8 to 15"),
    ({"n": 9.5}, "n=9.5 is not a whole number"),
    ({"band": 32}, "band=32 is outside"),
    ({"vctrl": "0.45V"}, "vctrl=0.45V is not a number"),
    ({"stop_ns": None}, "missing \\+stop_ns"),
    ({"edges": None}, "missing \\+edges"),
])
def test_bench_refuses_a_bad_setting(folder, tmp_path, changes, message):
    print(f"step testbench with {changes}")
    fails_with(message, folder, tmp_path, write(tmp_path, fit_values()), **changes)


def test_fit_file_round_trip(tmp_path):
    values = fit_values()
    assert model.read_fit(write(tmp_path, values)) == values
    assert len(model.FIT_KEYS) == len(values) == 83


@pytest.mark.parametrize("damage, message", [
    ("missing key", "lacks reg_wn"),
    ("unknown key", "unknown fit value ring_a3"),
    ("garbled line", "expected a name and a number"),
    ("bad number", "expected a name and a number"),
    ("repeated key", "given twice"),
    ("missing file", "missing fit file"),
])
def test_read_fit_refuses_a_bad_file(tmp_path, damage, message):
    path = write(tmp_path, fit_values())
    lines = path.read_text().splitlines()
    if damage == "missing key":
        lines = [line for line in lines if not line.startswith("reg_wn ")]
    elif damage == "unknown key":
        lines.append("ring_a3 1e-12")
    elif damage == "garbled line":
        lines.append("ring_a0")
    elif damage == "bad number":
        lines = [line.replace("filter_r 2500.0", "filter_r 2.5k") for line in lines]
    elif damage == "repeated key":
        lines.append(lines[-1])
    path.write_text("\n".join(lines) + "\n")
    if damage == "missing file":
        path = tmp_path / "absent.txt"
    with pytest.raises(model.ModelError, match=message):
        model.read_fit(path)


@pytest.mark.parametrize("changes, message", [
    ({"reg_wn": None}, "missing: reg_wn"),
    ({"ring_a3": 1e-12}, "unknown fit values: ring_a3"),
    ({"filter_c1": float("nan")}, "filter_c1 is not finite"),
    ({"filter_c2": float("inf")}, "filter_c2 is not finite"),
    ({"preset_v": "high"}, "preset_v is not a number"),
])
def test_write_fit_refuses_bad_values(tmp_path, changes, message):
    values = fit_values(**changes)
    values = {key: value for key, value in values.items() if value is not None}
    with pytest.raises(model.ModelError, match=message):
        model.write_fit(tmp_path / "fit.txt", values)
    assert not (tmp_path / "fit.txt").exists()


def test_read_edges_sorts_kinds(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("enable 5e-08\nref 1e-09\nfb 1.5e-09\nref 5e-09\nlock 2e-06\nband 12\nvc1 0.45 0.4512\n")
    edges = model.read_edges(path)
    assert edges["ref"] == pytest.approx([1e-9, 5e-9])
    assert edges["fb"] == pytest.approx([1.5e-9])
    assert edges["lock"] == pytest.approx([2e-6])
    assert edges["enable"] == pytest.approx(5e-8)
    assert edges["band"] == 12
    assert edges["vc1"] == pytest.approx((0.45, 0.4512))


@pytest.mark.parametrize("text, message", [
    ("ref 1e-09\nfb\n", "garbled"),
    ("ref 1e-09\nfb 2e-09 3e-09\n", "garbled"),
    ("ref one\n", "garbled"),
    ("edge 1e-09\n", "garbled"),
    ("band 12.5\n", "garbled"),
    ("vc1 0.45\n", "garbled"),
    ("band 3\nband 4\n", "given twice"),
    ("ref 2e-09\nref 1e-09\n", "not in time order"),
    ("", "empty"),
    ("\n\n", "empty"),
    (None, "missing edges file"),
])
def test_read_edges_refuses_a_bad_file(tmp_path, text, message):
    path = tmp_path / "edges.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_edges(path)


def test_read_edges_gives_the_band_steps(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("search 1e-12 16\nref 4e-09\nsearch 2.5e-07 24\nsearch 5e-07 20\nband 20\n")
    edges = model.read_edges(path)
    times, bands = edges["search"]
    assert times == pytest.approx([1e-12, 2.5e-7, 5e-7])
    assert bands.tolist() == [16, 24, 20]
    assert edges["band"] == 20
    assert edges["ref"] == pytest.approx([4e-9])

    # A file without steps gives none
    path.write_text("ref 1e-09\n")
    times, bands = model.read_edges(path)["search"]
    assert times.size == 0 and bands.size == 0


@pytest.mark.parametrize("text, message", [
    ("search 1e-09\n", "garbled"),
    ("search 1e-09 16 17\n", "garbled"),
    ("search 1e-09 16.5\n", "garbled"),
    ("search 1e-09 x\n", "garbled"),
    ("search soon 16\n", "garbled"),
    ("search 2e-09 16\nsearch 1e-09 8\n", "not in time order"),
    ("search 1e-09 16\nsearch 1e-09 8\n", "not in time order"),
])
def test_read_edges_refuses_bad_band_steps(tmp_path, text, message):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_edges(path)


def test_lock_run_logs_the_band_search(folder, tmp_path):
    print("lock from enable at N = 12, reading the band steps of the search")
    values = fit_values(**{f"pump_dn_{code}_a": 4e-6 * (code + 1) for code in range(16)})
    run = model.lock_run(folder, write(tmp_path, values), 12, 2e-6, name="search")
    times, bands = model.read_edges(folder / "search.edges")["search"]

    # The logic's reset band first, then the search after the enable, ending at the band read back
    assert bands[0] == 16 and times[0] < run["enable"]
    assert np.all(times[1:] > run["enable"])
    assert np.all(np.diff(bands) != 0)
    assert bands[-1] == run["band"]
    assert times[-1] < run["lock"][0]


def test_step_run_refuses_bad_settings(folder, tmp_path):
    path = write(tmp_path, fit_values())
    with pytest.raises(model.ModelError, match="N must be"):
        model.step_run(folder, path, 16, 0, 0, 0.45, 0.45, 1e-9, 5e-9)
    with pytest.raises(model.ModelError, match="band must be"):
        model.step_run(folder, path, 10, 32, 0, 0.45, 0.45, 1e-9, 5e-9)
    with pytest.raises(model.ModelError, match="before the stop"):
        model.step_run(folder, path, 10, 0, 0, 0.45, 0.45, 5e-9, 5e-9)
    with pytest.raises(model.ModelError, match="missing fit file"):
        model.step_run(folder, tmp_path / "absent.txt", 10, 0, 0, 0.45, 0.45, 1e-9, 5e-9)
