# Band coverage and overlap tests
import pathlib
import re

import numpy as np
import pytest

from benches import bands

GHZ = 1e9


def table(*rows):
    """Band table in Hz from rows of GHz at vctrl 0.40, 0.45 and 0.50 V."""
    return np.array(rows, dtype=float) * GHZ


def bank(fastest=4.0, step=0.06, spread=0.14):
    """32 bands falling by a fixed ratio, each spread about its preset frequency."""
    preset = fastest / (1 + step) ** np.arange(32)
    return np.column_stack([preset * (1 - spread), preset, preset * (1 + spread)]) * GHZ


def raw_text(frequencies, **changes):
    """The deck's file for a band table, with any column of band 5 at 0.45 V changed."""
    lines = [" ".join(bands.COLUMNS)]
    for column, vctrl in enumerate(bands.WINDOW):
        for band in range(32):
            frequency = frequencies[band, column]
            row = dict(vctrl_v=vctrl, band=band, cycles=5, frequency_hz=frequency, first_hz=frequency,
                       second_hz=frequency, vring_first_v=vctrl + 0.003, vring_second_v=vctrl + 0.003, bits_ok=1,
                       spare_s=1e-10, ran_s=2.1e-7, stop_s=2.1e-7)
            if band == 5 and vctrl == 0.45:
                row.update(changes)
            lines.append(" ".join(str(row[name]) for name in bands.COLUMNS))
    return "\n".join(lines) + "\n"


def test_margin_and_overlap_of_a_known_table():
    print("two bands: 3.0 to 4.0 GHz and 2.6 to 3.4 GHz")
    frequencies = table((3.0, 3.5, 4.0), (2.6, 3.0, 3.4))
    margin, band, refused = bands.cover_margin(3.75 * GHZ, frequencies)
    assert (band, refused) == (0, False)
    assert margin == pytest.approx(25.0)
    margin, band, refused = bands.cover_margin(2.8 * GHZ, frequencies)
    assert (band, refused) == (1, False)
    assert margin == pytest.approx(25.0)
    assert bands.overlaps(frequencies) == pytest.approx([50.0])


def test_a_target_outside_every_band_is_negative():
    frequencies = table((3.0, 3.5, 4.0), (2.6, 3.0, 3.4))
    margin, band, refused = bands.cover_margin(4.2 * GHZ, frequencies)
    print(f"4.2 GHz: {margin:.3f} % in band {band}, refused {refused}")
    assert band == 0 and refused
    assert margin == pytest.approx(-20.0)

    # 2.5 GHz is 12.5 % of a span below band 1, but 20 % from its preset frequency
    margin, band, refused = bands.cover_margin(2.5 * GHZ, frequencies)
    limit = 3.0 / (1 + bands.CALIBRATION_LIMIT)
    assert band == 1 and refused
    assert margin == pytest.approx(-100 * (limit - 2.5) / 0.8)


def test_a_gap_gives_a_negative_overlap():
    frequencies = table((3.0, 3.5, 4.0), (2.5, 2.7, 2.9))
    assert bands.overlaps(frequencies) == pytest.approx([-25.0])


def test_the_best_band_and_the_worst_overlap_in_both_orders():
    # 3.3 GHz lies 10 % into the first band's span and 40 % into the second's
    frequencies = table((3.2, 3.7, 4.2), (2.9, 3.3, 3.9), (2.7, 3.0, 3.1))
    for ordered in (frequencies, frequencies[::-1]):
        margin, band, _ = bands.cover_margin(3.3 * GHZ, ordered)
        pairs = bands.overlaps(ordered)
        print(f"margin {margin:.2f} % in band {band}, overlaps {np.round(pairs, 2)}")
        assert margin == pytest.approx(40.0)
        assert np.allclose(ordered[band], frequencies[1])
        assert pairs.min() == pytest.approx(50.0)
        assert pairs.max() == pytest.approx(70.0)


def test_a_target_that_the_logic_refuses_is_uncovered():
    # Inside the band's span, but 14.7 % from its preset frequency
    frequencies = table((3.0, 3.2, 4.0), (2.6, 2.8, 3.2))
    margin, band, refused = bands.cover_margin(3.75 * GHZ, frequencies)
    limit = 3.2 / (1 - bands.CALIBRATION_LIMIT)
    print(f"3.75 GHz against a preset of 3.2 GHz: {margin:.3f} %, limit {limit:.4f} GHz")
    assert band == 0 and refused
    assert margin == pytest.approx(-100 * (3.75 - limit) / 1.0)

    # 12.8 % from the preset is accepted and keeps its margin in the span
    frequencies = table((3.0, 3.27, 4.0), (2.6, 2.8, 3.2))
    margin, band, refused = bands.cover_margin(3.75 * GHZ, frequencies)
    assert band == 0 and not refused
    assert margin == pytest.approx(25.0)

    # Below the slowest band the limit lies on the other side, and the span's margin is lower
    frequencies = table((2.4, 2.6, 2.8), (2.2, 2.4, 2.7))
    margin, band, refused = bands.cover_margin(2.0 * GHZ, frequencies)
    assert band == 1 and refused
    assert margin == pytest.approx(-40.0)

    # Inside the slowest band's span, but 16.7 % below its preset frequency
    frequencies = table((2.4, 2.6, 2.8), (2.0, 2.45, 2.7))
    margin, band, refused = bands.cover_margin(2.1 * GHZ, frequencies)
    limit = 2.45 / (1 + bands.CALIBRATION_LIMIT)
    assert band == 1 and refused
    assert margin == pytest.approx(-100 * (limit - 2.1) / 0.7)


def test_a_band_that_does_not_rise_fails():
    with pytest.raises(bands.BandsError):
        bands.cover_margin(3.5 * GHZ, table((3.0, 3.5, 3.4)))
    with pytest.raises(bands.BandsError):
        bands.overlaps(table((3.0, 3.5, 4.0), (2.6, 2.6, 3.0)))


def test_the_deck_file_is_read_back(tmp_path):
    frequencies = bank()
    path = tmp_path / bands.RAW
    path.write_text(raw_text(frequencies))
    read, drift = bands.read_raw(path)
    assert np.allclose(read, frequencies)
    assert drift == 0
    for divide in bands.DIVIDES:
        margin, _, refused = bands.cover_margin(divide * 250e6, read)
        assert not refused and 0 < margin <= 50


@pytest.mark.parametrize("changes, message", [
    ({"second_hz": 2.0e9 * 1.002}, "not settled"),
    ({"vring_second_v": 0.4535}, "vring not settled"),
    ({"ran_s": 1.5e-7}, "stopped"),
    ({"bits_ok": 0}, "band bit"),
    ({"cycles": 3}, "whole cycles"),
    ({"spare_s": -1e-11}, "after the band's slot"),
    ({"band": 6}, "measured twice"),
    ({"frequency_hz": "nan"}, "not finite"),
    ({"frequency_hz": "2.0E+09x"}, "unparsed"),
])
def test_a_bad_row_fails(tmp_path, changes, message):
    frequencies = bank()
    frequencies[5, 1] = 2.0e9
    path = tmp_path / bands.RAW
    path.write_text(raw_text(frequencies, **changes))
    with pytest.raises(bands.BandsError, match=message):
        bands.read_raw(path)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(bands.BandsError, match="cannot read"):
        bands.read_raw(tmp_path / "absent.txt")
    path = tmp_path / bands.RAW
    text = raw_text(bank())
    path.write_text(text.split("\n", 1)[1])
    with pytest.raises(bands.BandsError, match="header"):
        bands.read_raw(path)
    path.write_text("\n".join(text.splitlines()[:-1]) + "\n")
    with pytest.raises(bands.BandsError, match="missing"):
        bands.read_raw(path)
    path.write_text(text.replace("0.45 7 5", "0.45 7", 1))
    with pytest.raises(bands.BandsError, match="fields"):
        bands.read_raw(path)


def test_the_post_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / bands.RAW).write_text(raw_text(bank()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bands.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("cover_margin_pct = ") for line in lines) == 8
    assert sum(line.startswith("overlap_pct = ") for line in lines) == 31
    assert (tmp_path / bands.TABLE).read_text().count("\n") == 33


def test_the_post_script_fails_without_its_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bands.main() == 1
    assert capsys.readouterr().out == ""


def deck_text():
    return (pathlib.Path(__file__).resolve().parents[1] / "benches" / "bands.sp").read_text()


def deck_values(name):
    """Numbers of a `let` or `compose ... values` line of the bands deck, SI suffixes read."""
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.search(rf"^\s*(?:let {name} =|compose {name} values)\s+(.+)$", deck_text(), re.M)
    assert match, f"no {name} in the bands deck"
    values = []
    for word in match.group(1).split():
        number = re.fullmatch(r"([-+0-9.e]+)([pnu]?)", word)
        assert number, f"{name}: unread value {word}"
        values.append(float(number.group(1)) * scale.get(number.group(2), 1))
    return values


def test_the_deck_window_holds_enough_whole_cycles():
    # The first edge can come up to a period after the window opens, and the deck drops a quarter
    periods = deck_values("window_periods")[0]
    print(f"window of {periods} periods")
    assert np.floor(periods - 1 - 0.25) >= bands.MIN_CYCLES

    # Placed from the wait's last edge, the window opens at most a period before its first edge
    cycles = deck_values("window_cycles")[0]
    print(f"placed window of {cycles} periods after its first edge")
    assert np.floor(cycles - 0.25) >= bands.MIN_CYCLES


def test_every_band_change_of_the_deck_is_one_switch_with_a_wait():
    order = [int(value) for value in deck_values("band_order")]
    wait_on = deck_values("wait_on")[0]
    wait_off = deck_values("wait_off")
    print(f"order {order}, waits {wait_on} s on and {wait_off} s off")
    assert sorted(order) == list(range(32))
    for old, new in zip(order[:-1], order[1:]):
        change = old ^ new
        assert change & (change - 1) == 0, f"band {old} to {new} moves more than one switch"
        if new > old:
            assert wait_on > 0
        else:
            assert old - new < len(wait_off) and wait_off[old - new] > 0, f"no wait after band {old} to {new}"


def test_the_deck_steps_one_run_per_control_voltage():
    assert deck_values("vctrl_values") == pytest.approx(list(bands.WINDOW))
    steps = deck_values("first_step")
    most = deck_values("step_most")[0]
    spare = deck_values("spare")[0]
    print(f"band 0 steps {steps} s, every step up to {most} s, window estimates {spare} times")
    assert len(steps) == len(bands.WINDOW)
    assert all(0 < step <= 5e-12 for step in steps)
    assert max(steps) <= most <= 16e-12
    assert 1 <= deck_values("settle_factor")[0] <= 1.5
    assert all(50 <= count for count in deck_values("cycle_steps"))
    assert spare >= 1


def test_the_deck_drops_only_the_bias_nodes_once_the_bias_is_held():
    text = deck_text()
    nodes = re.search(r"^set state_nodes = \((.+)\)$", text, re.M).group(1).split()
    skipped = [int(count) for count in re.findall(r"let bias_record\[0\] = (\d+)", text)]
    bias = [node for node in nodes if node.startswith("xbias.")]
    print(f"{len(nodes)} nodes carried, the first {skipped} dropped once the bias is held: {bias}")
    assert len(skipped) == 1 and skipped[0] == len(bias) > 0
    assert nodes[:skipped[0]] == bias

    # Check that the bias's nodes are held only while the bias runs
    branch = re.search(r"^\.if \(bias_cell == 1\)\n(\.ic .+?)^\.endif", text, re.M | re.S)
    assert branch, "no start values of the bias in a bias_cell branch"
    assert sorted(re.findall(r"v\((xbias\.\w+)\)", branch.group(1))) == sorted(bias)
    assert len(re.findall(r"v\(xbias\.", text)) == len(bias)


def test_the_deck_sums_each_band_run_from_zero():
    # Start both sums at zero, because a run that stops early shows only in ran_s
    assert re.search(r"^\s*let ran_parts = vector\(2\) \* 0$", deck_text(), re.M)
