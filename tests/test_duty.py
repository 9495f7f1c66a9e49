# Duty bench tests
import types

import numpy as np
import pytest
import scipy.optimize

from benches import blocks, duty, measure, spice

PERIOD = 1 / 3.75e9


def pulse_train(high_fraction, cycles=60, rise=20e-12, fall=30e-12, vdd=0.7, seed=2):
    """Trapezoidal clock on an uneven grid; time above vdd / 2 is high_fraction of the period."""
    generator = np.random.default_rng(seed)
    time = np.sort(np.concatenate([[0.0, cycles * PERIOD], generator.uniform(0, cycles * PERIOD, cycles * 150)]))
    phase = (time % PERIOD) / PERIOD * PERIOD
    high = high_fraction * PERIOD
    # Rise centred at 0, fall centred at high, each linear through vdd / 2
    value = np.clip(0.5 + phase / rise, 0, 1)
    value = np.where(phase > high - fall, np.clip(0.5 - (phase - high) / fall, 0, 1), value)
    value = np.where(phase > PERIOD - rise / 2, np.clip(0.5 - (PERIOD - phase) / rise, 0, 1), value)
    return time, vdd * value


def test_duty_of_a_known_pulse_train():
    print("40 % and 25 % clocks at 3.75 GHz with unequal edges")
    time, value = pulse_train(0.40)
    percent, period = duty.duty_cycle(time, value, 0.35, 1e-9)
    assert percent == pytest.approx(40.0, abs=0.05)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    time, value = pulse_train(0.25)
    assert duty.duty_cycle(time, value, 0.35, 1e-9)[0] == pytest.approx(25.0, abs=0.05)


def test_duty_of_an_inverted_train_is_the_complement():
    time, value = pulse_train(0.40)
    assert duty.duty_cycle(time, 0.7 - value, 0.35, 1e-9)[0] == pytest.approx(60.0, abs=0.05)


def test_duty_window():
    time, value = pulse_train(0.45)
    first = duty.duty_cycle(time, value, 0.35, 1e-9, 8e-9)
    assert first[0] == pytest.approx(45.0, abs=0.05)
    with pytest.raises(duty.DutyError):
        duty.duty_cycle(time, value, 0.35, 1e-9, 1.2e-9)


def test_duty_rejects_a_glitch():
    time, value = pulse_train(0.50)
    glitch = (time > 5 * PERIOD + 0.2 * PERIOD) & (time < 5 * PERIOD + 0.25 * PERIOD)
    with pytest.raises(duty.DutyError):
        duty.duty_cycle(time, np.where(glitch, 0.0, value), 0.35, 0.0)


def test_spread_in_either_order():
    print("the worst of unequal duty cycles, both ways round")
    assert duty.spread([49.0, 53.0, 50.0]) == (49.0, 53.0, 3.0)
    assert duty.spread([50.0, 53.0, 49.0]) == (49.0, 53.0, 3.0)
    assert duty.spread([47.0, 51.0])[2] == pytest.approx(3.0)
    assert duty.spread([51.0, 47.0])[2] == pytest.approx(3.0)
    with pytest.raises(duty.DutyError):
        duty.spread([])
    with pytest.raises(duty.DutyError):
        duty.spread([50.0, np.nan])


NETLIST = """* cells
.subckt maistep_ring vring vss vdd band0 band1 band2 band3 band4 out
Nmn1 n2 out vss vss nmos_slvt nfin=780 l=30n $ ring
Cf1 out vss {142f*cscale}
.ends maistep_ring
.subckt maistep_restore vdd vss in out
Nmn1 mid bias vss vss nmos_slvt nfin=3 l=20n
Nmp1 mid bias vdd vdd pmos_slvt nfin=4 l=20n
.ends maistep_restore
.subckt maistep_buffer vdd vss in out
Nmn2 out mid vss vss nmos_slvt nfin=8 l=20n
.ends maistep_buffer
"""


def test_mismatch_devices_by_instance(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    devices = duty.mismatch_devices(path)
    assert devices == [("n.xring.nmn1", 780), ("n.xrestore_out.nmn1", 3), ("n.xrestore_out.nmp1", 4),
                       ("n.xbuffer.nmn2", 8), ("n.xrestore_count.nmn1", 3), ("n.xrestore_count.nmp1", 4)]


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(duty.DutyError):
        duty.mismatch_devices(tmp_path / "absent.spice")
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("nfin=8", "fins=8"))
    with pytest.raises(duty.DutyError):
        duty.mismatch_devices(path)
    path.write_text(NETLIST.replace("maistep_buffer", "maistep_driver"))
    with pytest.raises(duty.DutyError):
        duty.mismatch_devices(path)


def test_offsets_scale_as_one_over_root_nfin():
    print("sigma_vt1 15 mV: 7.5 mV at 4 fins, 3.75 mV at 16")
    devices = [(f"n.x.n{k}", 4) for k in range(4000)] + [(f"n.y.n{k}", 16) for k in range(4000)]
    offsets = np.array([value for _, value in duty.draw_offsets(devices, 0.015, 0)])
    assert np.std(offsets[:4000]) == pytest.approx(0.0075, rel=0.05)
    assert np.std(offsets[4000:]) == pytest.approx(0.00375, rel=0.05)
    assert abs(np.mean(offsets[:4000])) < 0.0075 * 4 / np.sqrt(4000)


def test_seeds_are_fixed_and_distinct():
    devices = [("n.xring.nmn1", 780), ("n.xbuffer.nmn1", 3)]
    assert duty.draw_offsets(devices, 0.015, 7) == duty.draw_offsets(devices, 0.015, 7)
    assert duty.draw_offsets(devices, 0.015, 7) != duty.draw_offsets(devices, 0.015, 8)
    with pytest.raises(duty.DutyError):
        duty.draw_offsets(devices, 0.0, 7)


def test_a_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        duty.read_wave(tmp_path, "seed00", 30e-9, ("v(clk_out)",))
    (tmp_path / "seed00.txt").write_text("time v(clk_out)\n0 0.0\n1e-12 zero\n")
    with pytest.raises(measure.MeasureError):
        duty.read_wave(tmp_path, "seed00", 30e-9, ("v(clk_out)",))
    (tmp_path / "seed00.txt").write_text("time v(clk_out)\n0 0.0\n1e-9 0.7\n")
    with pytest.raises(duty.DutyError):
        duty.read_wave(tmp_path, "seed00", 30e-9, ("v(clk_out)",))


def test_duty_deck_holds_the_band_lines(tmp_path):
    print("band 3: band0 and band1 high through 1.3 kohm, the others low through 1 kohm, no kit buffer")
    corner = types.SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                                   folder=tmp_path)
    text = duty.duty_deck(corner, {"band": 3, "vring": 0.45}, {"ring_out": 0.2}, [("nominal", [])], PERIOD)
    assert "BUFx2_ASAP7_75t_R" not in text
    for bit, source, ohms in ((0, 0.7, 1340), (1, 0.7, 1340), (2, 0.0, 970), (4, 0.0, 970)):
        assert f"Vband{bit} band{bit}_source 0 DC {source}" in text
        assert f"Rband{bit} band{bit}_source band{bit} {ohms}" in text


def test_seed_runs_start_from_the_carried_state(tmp_path):
    print("every carried node in one .ic line, two kicks a run, and the kick zeroed before each run")
    corner = types.SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                                   folder=tmp_path)
    state = {"ring_out": 0.21, "xring.b1_4": 0.096, "xrestore_out.bias": 0.341}
    runs = [("nominal", []), ("seed00", [("n.xring.nmn1", 1e-3)])]
    text = duty.duty_deck(corner, {"band": 3, "vring": 0.45}, state, runs, PERIOD)
    assert ".ic v(ring_out)=0.21 v(xrestore_out.bias)=0.341 v(xring.b1_4)=0.096" in text
    assert text.count("\ntran ") == 2
    assert text.count("alter @ikick[pulse] = [ 0 0 1") == 2
    assert text.count("resume") == 2 * duty.KICKS
    assert "alter @n.xring.nmn1[delvtrand] = 1.000000e-03" in text


def test_settling_run_writes_its_last_window(tmp_path):
    corner = types.SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                                   folder=tmp_path)
    text = duty.settle_deck(corner, {"band": 3, "vring": 0.45}, 0.207, 60e-9, 15e-9)
    assert ".ic v(ring_out)=0.207000" in text
    assert "tran 3.000e-12 6.000000e-08 4.500000e-08 3.000e-12" in text
    assert "wrdata settle.txt all" in text


def test_first_kick_gain_follows_cscale(tmp_path):
    print("the gain scales with cscale and the time constant with rscale times cscale")
    corner = types.SimpleNamespace(vdd=0.735, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                                   folder=tmp_path)
    text = duty.duty_deck(corner, {"band": 8, "vring": 0.45}, {"ring_out": 0.2}, [("nominal", [])], PERIOD, 0.8, 0.8)
    assert f"let first_gain = {duty.BIAS_GAIN * 0.8:.6e}" in text
    decay = np.exp((duty.kick_schedule(PERIOD)[0][1][1] - duty.kick_schedule(PERIOD)[0][0][1]) / (duty.BIAS_TAU * 0.64))
    assert f"pull1 * {decay:.6f}" in text
    assert "when v(xrestore_out.mid)=0.3675 rise=1" in text


def test_kick_schedule():
    print("two probes of three whole cycles each, then a window of at least 20 cycles")
    probes, start, stop = duty.kick_schedule(PERIOD)
    assert len(probes) == duty.KICKS
    for (first, last), (following, _) in zip(probes, probes[1:] + [(start, None)]):
        assert last - first > (duty.KICK_CYCLES + 1) * PERIOD * 1.01
        assert following > last + duty.KICK_DELAY + 2 * duty.KICK_EDGE + duty.KICK_WIDTH
    assert (stop - start) / (PERIOD * 1.01) >= duty.MIN_CYCLES


STATE = """time band0 band0_source vdd xring.n2 ring_out xrestore_out.bias clk_out n.xring.nmn1#dint vring#branch
0 0.7 0.7 0.7 0.1 0.2 0.33 0.0 0.05 -0.006
1e-9 0.7 0.7 0.7 0.4 0.25 0.34 0.7 0.06 -0.007
"""


def test_state_is_the_last_point_of_every_node(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text(STATE)
    state = duty.read_state(path)
    assert state == {"band0": 0.7, "xring.n2": 0.4, "ring_out": 0.25, "xrestore_out.bias": 0.34, "clk_out": 0.7}


def test_a_missing_or_garbled_state_fails(tmp_path):
    with pytest.raises(duty.DutyError):
        duty.read_state(tmp_path / "absent.txt")
    path = tmp_path / "settle.txt"
    path.write_text(STATE.replace("0.25 0.34", "0.25"))
    with pytest.raises(duty.DutyError):
        duty.read_state(path)
    path.write_text(STATE.replace("0.34 0.7 0.06", "0.34 high 0.06"))
    with pytest.raises(duty.DutyError):
        duty.read_state(path)
    path.write_text(STATE.split("\n")[0] + "\n")
    with pytest.raises(duty.DutyError):
        duty.read_state(path)
    path.write_text(STATE.replace("ring_out", "ring_in"))
    with pytest.raises(duty.DutyError):
        duty.read_state(path)


def pulled_wave(pull, cycles=12, points=200):
    """mid as a square wave with its mean pull on the bias integrated in v(pull)."""
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    mid = np.where((time / PERIOD) % 1 < 0.5, 0.7, 0.0)
    return {"time": time, "v(xrestore_out.mid)": mid, "v(pull)": pull * time + 1e-4 * np.sin(2 * np.pi * time / PERIOD)}


def test_window_pull_of_a_known_wave():
    for pull in (2e-3, -0.5e-3):
        assert duty.window_pull(pulled_wave(pull), 0.35, 0.1 * PERIOD) == pytest.approx(pull, abs=1e-9)
    with pytest.raises(duty.DutyError):
        duty.window_pull(pulled_wave(1e-3), 0.35, 11.5 * PERIOD)


def test_kick_record_must_match_the_wave():
    wave = pulled_wave(1e-3, cycles=12)
    probes = [(0.5 * PERIOD, 5.2 * PERIOD), (5.5 * PERIOD, 10.2 * PERIOD)]
    kicks = {}
    for index, (start, _) in enumerate(probes):
        first = np.ceil(start / PERIOD) * PERIOD
        kicks.update({f"edge_a{index}": first, f"edge_b{index}": first + duty.KICK_CYCLES * PERIOD,
                      f"pull{index}": 1e-3})
    duty.check_kicks("seed00", wave, kicks, probes, 0.35)
    with pytest.raises(duty.DutyError):
        duty.check_kicks("seed00", wave, {**kicks, "pull1": 1.01e-3}, probes, 0.35)
    with pytest.raises(duty.DutyError):
        duty.check_kicks("seed00", wave, {**kicks, "edge_b0": kicks["edge_b0"] + PERIOD}, probes, 0.35)
    with pytest.raises(duty.DutyError):
        duty.check_kicks("seed00", wave, {**kicks, "edge_a1": kicks["edge_a1"] + 2e-12}, probes, 0.35)


# Stand-in restorer: a sine ring_out through Cc onto the bias, a tanh slicer into mid, and Rf
RING_MEAN, RING_SWING = 0.225, 0.2
COUPLING, GATE, FEEDBACK = 100e-15, 35e-15, 200e3
TRIP, SOFTNESS = 0.33, 0.004


def stand_in_bias():
    """Bias at which the slicer's mean output equals the bias, with the swing coupled through Cc and the gate."""
    swing = RING_SWING * COUPLING / (COUPLING + GATE)
    phase = np.linspace(0, 2 * np.pi, 20001)[:-1]

    def pull(bias):
        return np.mean(0.35 * (1 - np.tanh((bias + swing * np.sin(phase) - TRIP) / SOFTNESS))) - bias

    return scipy.optimize.brentq(pull, 0.25, 0.45, xtol=1e-9)


def stand_in_deck(start_bias, gain):
    saves = ("v(xrestore_out.mid)", "v(pull)", "v(xrestore_out.bias)")
    lines = [
        "* Stand-in restorer for the bias kicks",
        f"Vring ring_out 0 SIN({RING_MEAN} {RING_SWING} {1 / PERIOD:.6e})",
        ".subckt stand_in_restore in",
        f"Cc in bias {COUPLING:.3e}",
        f"Cgate bias 0 {GATE:.3e}",
        f"Rf bias mid {FEEDBACK:.3e}",
        f"Bslice mid 0 V = 0.35 * (1 - tanh((v(bias) - {TRIP}) / {SOFTNESS}))",
        ".ends stand_in_restore",
        "Xrestore_out ring_out stand_in_restore",
        *duty.kick_elements(),
        f".ic v(xrestore_out.bias)={start_bias:.6f}",
        ".option method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *duty.run_control([("stand_in", [])], PERIOD, 0.35, gain, duty.BIAS_TAU, saves, 1e-12),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves


@pytest.mark.parametrize("offset, gain", [(8e-3, 1.0), (-5e-3, 1.0), (8e-3, 1.4), (-5e-3, 0.75)])
def test_kicks_settle_a_stand_in_bias(tmp_path, offset, gain):
    settled = stand_in_bias()
    print(f"stand-in bias settles at {settled * 1e3:.2f} mV and starts {offset * 1e3:+.0f} mV from it, "
          f"first kick at {gain} times the bench's gain")
    text, saves = stand_in_deck(settled + offset, gain * duty.BIAS_GAIN)
    _, start, stop = duty.kick_schedule(PERIOD)
    spice.run(text, tmp_path, "stand_in", stop, "stand_in.txt")
    wave = measure.read_wrdata(tmp_path / "stand_in.txt", list(saves))
    kicks = blocks.read_print(tmp_path / "stand_in_kicks.txt", duty.kick_names())
    probes, _, _ = duty.kick_schedule(PERIOD)
    duty.check_kicks("stand_in", wave, kicks, probes, 0.35)

    # The first pull opposes the offset, and the kicks leave under 2 % of it
    first = kicks["pull0"]
    assert first * offset < 0 and abs(first) > 0.5 * abs(offset)
    residual = duty.window_pull(wave, 0.35, start)
    print(f"pull {first * 1e3:+.3f} then {kicks['pull1'] * 1e3:+.3f} mV at the kicks, {residual * 1e3:+.4f} mV over "
          f"the window")
    assert abs(residual) < 0.02 * abs(first)
    chosen = wave["time"] > start
    bias = np.trapezoid(wave["v(xrestore_out.bias)"][chosen], wave["time"][chosen]) / (stop - start)
    assert bias == pytest.approx(settled, abs=0.3e-3)
