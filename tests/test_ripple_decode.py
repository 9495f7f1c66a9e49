# Ripple bench measurement
import pathlib

import numpy as np
import pytest

from benches import icarus, ripple_decode

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ripple.sp"
VDD = 0.7
STEP = 2e-12
PERIOD = 200e-12
OPENED = 8.03e-9
CLOSED = OPENED + ripple_decode.WINDOW
READ = CLOSED + ripple_decode.READ_DELAY
STOP = READ + 0.2e-9
# Clock edges sit between samples, so that no crossing lands on a sample
FIRST_EDGE = 0.101e-9
SYNC_DELAY = 40e-12
RIPPLE_DELAY = 30e-12


def wave(time, initial, changes):
    """A 0/VDD wave from an initial level and (time, level) changes, with 10 ps linear edges."""
    points, values, level = [0.0], [VDD * initial], initial
    for at, new in sorted(changes):
        if new == level:
            continue
        points += [at - 5e-12, at + 5e-12]
        values += [VDD * level, VDD * new]
        level = new
    points.append(time[-1] + 1e-9)
    values.append(VDD * level)
    return np.interp(time, points, values)


def ripple_wave(initial=(1, 0, 1), extra_q2_fall=None, swap=False):
    """A known recording: ring, gate, the synchroniser's first stage and an ideal up-counting ripple.

    Returns (waves, ring cycles over the window). The ripple counts the edges from the one that
    took the gate's rise up to the one before the edge that took its fall, after clearing.
    """
    time = np.arange(0, STOP, STEP)
    clock_rises = np.arange(FIRST_EDGE, STOP, PERIOD)
    clock = wave(time, 0, [(t, 1) for t in clock_rises] + [(t + PERIOD / 2, 0) for t in clock_rises])
    gate = wave(time, 0, [(OPENED, 1), (CLOSED, 0)])
    start = clock_rises[clock_rises > OPENED][0]
    stop = clock_rises[clock_rises > CLOSED][0]
    first_stage = wave(time, 0, [(start + SYNC_DELAY, 1), (stop + SYNC_DELAY, 0)])
    counted = clock_rises[(clock_rises > start + PERIOD) & (clock_rises <= stop + PERIOD)]
    cycles = int(np.count_nonzero((clock_rises >= start) & (clock_rises < stop)))
    assert counted.size == cycles

    # Clear a cycle after the gate was taken, then count up
    clear = start + PERIOD / 2
    gated = wave(time, 0, [(t, 1) for t in counted] + [(t + PERIOD / 2, 0) for t in counted])
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(count_clk)": clock, "v(gate)": gate, "v(xripple.gate1)": first_stage,
             "v(xripple.cclk)": gated}
    for index in range(3):
        changes = [(clear, 0)]
        changes += [(edge + RIPPLE_DELAY * (index + 1), (number >> index) & 1)
                    for number, edge in enumerate(counted, start=1)]
        waves[f"v(q{index})"] = wave(time, initial[index], changes)
    if swap:
        waves["v(q0)"], waves["v(q1)"] = waves["v(q1)"], waves["v(q0)"]
    if extra_q2_fall is not None:
        # A runt pulse on a low q2 adds one fall
        runt = np.abs(time - extra_q2_fall) < 20e-12
        waves["v(q2)"] = np.where(runt, VDD, waves["v(q2)"])
    return waves, cycles


def write(folder, waves, names=ripple_decode.SIGNALS, split=CLOSED + 1e-9):
    """Write the record as the deck does, a window run up to split and a hold run from its last point."""
    columns = ["time", *names]
    table = np.column_stack([waves[name] for name in columns])
    last = int(np.searchsorted(table[:, 0], split, side="right")) - 1
    hold = table[last:].copy()
    hold[:, 0] -= hold[0, 0]
    for name, part in ((ripple_decode.DATA, table[:last + 1]), (ripple_decode.HOLD_DATA, hold)):
        with open(folder / name, "w") as handle:
            handle.write(" ".join(columns) + "\n")
            np.savetxt(handle, part, fmt="%.9e")
    return folder / ripple_decode.DATA


def test_known_window_counts_exactly(tmp_path):
    waves, cycles = ripple_wave()
    print(f"known window: {cycles} ring cycles")
    found, opened, closed, frequency = ripple_decode.ring_cycles(
        waves["time"], waves["v(count_clk)"], waves["v(gate)"], waves["v(xripple.gate1)"], VDD / 2)
    assert found == cycles == 320
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-6)
    counted = ripple_decode.logic_count(waves["time"], waves["v(q0)"], waves["v(q1)"], waves["v(q2)"],
                                        opened, closed + ripple_decode.READ_DELAY, VDD)
    assert counted == cycles


def test_clear_of_a_high_q2_is_not_counted():
    waves, cycles = ripple_wave(initial=(1, 1, 1))
    opened, closed = ripple_decode.gate_window(waves["time"], waves["v(gate)"], VDD / 2)
    counted = ripple_decode.logic_count(waves["time"], waves["v(q0)"], waves["v(q1)"], waves["v(q2)"],
                                        opened, closed + ripple_decode.READ_DELAY, VDD)
    assert counted == cycles


def test_extra_q2_fall_is_a_miscount():
    waves, cycles = ripple_wave(extra_q2_fall=CLOSED + 10e-9)
    opened, closed = ripple_decode.gate_window(waves["time"], waves["v(gate)"], VDD / 2)
    counted = ripple_decode.logic_count(waves["time"], waves["v(q0)"], waves["v(q1)"], waves["v(q2)"],
                                        opened, closed + ripple_decode.READ_DELAY, VDD)
    assert counted == cycles + 8


def test_swapped_q2_edges_miscount():
    waves, cycles = ripple_wave()
    opened, closed = ripple_decode.gate_window(waves["time"], waves["v(gate)"], VDD / 2)
    counted = ripple_decode.logic_count(waves["time"], waves["v(q0)"], waves["v(q1)"], VDD - waves["v(q2)"],
                                        opened, closed + ripple_decode.READ_DELAY, VDD)
    assert counted != cycles


def test_swapped_gate_edges_fail():
    waves, _ = ripple_wave()
    with pytest.raises(ripple_decode.RippleError):
        ripple_decode.ring_cycles(waves["time"], waves["v(count_clk)"], VDD - waves["v(gate)"],
                                  waves["v(xripple.gate1)"], VDD / 2)


def test_late_synchroniser_fails():
    waves, _ = ripple_wave()
    late = np.interp(waves["time"] - 3 * PERIOD, waves["time"], waves["v(xripple.gate1)"])
    with pytest.raises(ripple_decode.RippleError):
        ripple_decode.ring_cycles(waves["time"], waves["v(count_clk)"], waves["v(gate)"], late, VDD / 2)


def test_mid_rail_bit_fails():
    waves, _ = ripple_wave()
    waves["v(q1)"] = np.full_like(waves["time"], VDD / 2)
    with pytest.raises(ripple_decode.RippleError):
        ripple_decode.logic_count(waves["time"], waves["v(q0)"], waves["v(q1)"], waves["v(q2)"],
                                  OPENED, READ, VDD)


def test_truncation_keeps_the_first_cycles():
    waves, _ = ripple_wave(initial=(1, 0, 1))
    bits = [waves[f"v(q{index})"] for index in range(3)]
    initial, events = ripple_decode.truncated_edges(waves["time"], waves["v(xripple.cclk)"], bits, OPENED, 129, VDD)
    assert initial == [1, 0, 1]
    changes = [sum(1 for _, bit, _ in events if bit == index) for index in range(3)]
    assert changes == [1 + 129, 64, 1 + 32]
    levels = list(initial)
    for _, bit, value in events:
        levels[bit] = value
    assert levels == [1, 0, 0]
    assert [offset for offset, _, _ in events] == sorted(offset for offset, _, _ in events)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ripple_decode.RippleError):
        ripple_decode.figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / ripple_decode.DATA).write_text("time v(gate)\n0 0.1\n1e-12 garbled\n")
    with pytest.raises(ripple_decode.RippleError):
        ripple_decode.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    waves, _ = ripple_wave()
    write(tmp_path, waves, ripple_decode.SIGNALS[:-1])
    with pytest.raises(ripple_decode.RippleError):
        ripple_decode.figures(tmp_path)


def test_join_restores_the_record(tmp_path):
    waves, _ = ripple_wave()
    write(tmp_path, waves)
    window = ripple_decode.measure.read_wrdata(tmp_path / ripple_decode.DATA, ripple_decode.SIGNALS)
    hold = ripple_decode.measure.read_wrdata(tmp_path / ripple_decode.HOLD_DATA, ripple_decode.SIGNALS)
    print(f"join: window {window['time'].size} points, hold {hold['time'].size} points")
    assert window["time"][-1] < READ < window["time"][-1] + hold["time"][-1]
    joined = ripple_decode.join_runs(window, hold, VDD)
    assert joined["time"].size == waves["time"].size
    for name in ("time", *ripple_decode.SIGNALS):
        assert np.allclose(joined[name], waves[name], rtol=0, atol=1e-15 if name == "time" else 1e-9)


def test_hold_that_does_not_start_at_the_window_end_fails(tmp_path):
    waves, _ = ripple_wave()
    write(tmp_path, waves)
    window = ripple_decode.measure.read_wrdata(tmp_path / ripple_decode.DATA, ripple_decode.SIGNALS)
    hold = ripple_decode.measure.read_wrdata(tmp_path / ripple_decode.HOLD_DATA, ripple_decode.SIGNALS)
    hold["v(q1)"] = VDD - hold["v(q1)"]
    with pytest.raises(ripple_decode.RippleError):
        ripple_decode.join_runs(window, hold, VDD)
    hold["v(q1)"] = VDD - hold["v(q1)"]
    hold["time"] = hold["time"] + 1e-12
    with pytest.raises(ripple_decode.RippleError):
        ripple_decode.join_runs(window, hold, VDD)


def test_missing_hold_file_fails(tmp_path):
    waves, _ = ripple_wave()
    write(tmp_path, waves)
    (tmp_path / ripple_decode.HOLD_DATA).unlink()
    with pytest.raises(ripple_decode.RippleError):
        ripple_decode.figures(tmp_path)


def test_garbled_hold_file_fails(tmp_path):
    waves, _ = ripple_wave()
    write(tmp_path, waves)
    path = tmp_path / ripple_decode.HOLD_DATA
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(ripple_decode.RippleError):
        ripple_decode.figures(tmp_path)


def test_q2_fall_in_the_hold_is_a_miscount(tmp_path):
    waves, cycles = ripple_wave(extra_q2_fall=CLOSED + 10e-9)
    write(tmp_path, waves)
    results = ripple_decode.figures(tmp_path)
    assert results[0] == ("count_error", 8, results[0][2])


def test_replay_count_line():
    assert ripple_decode.replay_count("replay: gate opened\nreplay: count = 241\n") == 241
    with pytest.raises(ripple_decode.RippleError):
        ripple_decode.replay_count("replay: gate opened\n")
    with pytest.raises(ripple_decode.RippleError):
        ripple_decode.replay_count("replay: count = x1\n")


def test_decode_by_the_logic(tmp_path):
    waves, cycles = ripple_wave(initial=(1, 1, 1))
    write(tmp_path, waves)
    results = ripple_decode.figures(tmp_path)
    print("\n".join(f"{name} = {value} ({about})" for name, value, about in results))
    assert [value for name, value, _ in results if name == "count_error"] == [0] * 7
    assert [name for name, _, _ in results].count("ring_ghz") == 1

    # A swapped pair of bits must show in the decode
    waves, _ = ripple_wave(initial=(0, 0, 0), swap=True)
    image = icarus.build([ripple_decode.LOGIC, ripple_decode.REPLAY_BENCH], ripple_decode.REPLAY_TOP, tmp_path, "swap")
    bits = [waves[f"v(q{index})"] for index in range(3)]
    wrong = 0
    for target in (127, 128, 129):
        try:
            initial, events = ripple_decode.truncated_edges(waves["time"], waves["v(xripple.cclk)"], bits, OPENED,
                                                            target, VDD)
        except ripple_decode.RippleError:
            wrong += 1
            continue
        wrong += ripple_decode.decode(image, tmp_path, initial, events, 8, target) != target
    assert wrong == 3
