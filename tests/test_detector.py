# Detector gain tests
import pathlib
import re

import numpy as np
import pytest

from benches import detector

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "detector"
PS = 1e-12
OFFSETS = np.array([0, 1, -1, 2, -2, 4, -4, 10, -10, 20, -20, 0]) * PS


def linear_charges(offsets=OFFSETS, up=24e-6, dn=24e-6, centre=-20e-18):
    """Charge a cycle of an ideal detector and pump with separate up and dn currents."""
    offsets = np.asarray(offsets, dtype=float)
    return centre + np.where(offsets > 0, up * offsets, dn * offsets)


def dead_charges(offsets=OFFSETS, current=24e-6, width=3 * PS, centre=-20e-18):
    """Charge a cycle of a detector that pumps nothing within width / 2 of zero."""
    offsets = np.asarray(offsets, dtype=float)
    return centre + current * np.sign(offsets) * np.maximum(np.abs(offsets) - width / 2, 0)


def raw_text(offsets, charges, ran=6.5e-8, **changes):
    """The deck's file for offsets and charges, with any column of the third cycle changed."""
    lines = [" ".join(detector.COLUMNS)]
    for k, (offset, charge) in enumerate(zip(offsets, charges)):
        start = 1.7e-8 + 4e-9 * k
        row = dict(cycle=4 + k, lag_s=offset, start_s=start, stop_s=start + 4e-9, ran_s=ran, charge_c=charge)
        if k == 2:
            row.update(changes)
        lines.append(" ".join(str(row[name]) for name in detector.COLUMNS))
    return "\n".join(lines) + "\n"


def test_a_linear_detector_has_full_gain_near_zero():
    charges = linear_charges(up=25e-6, dn=23e-6)
    side_gains = detector.gains(OFFSETS, charges)
    print(f"up {side_gains['up']}, dn {side_gains['dn']}")
    assert side_gains["up"] == pytest.approx((25e-6, 25e-6))
    assert side_gains["dn"] == pytest.approx((23e-6, 23e-6))
    assert detector.lower_side(side_gains)[0] == pytest.approx(100)


def test_a_dead_zone_is_measured():
    charges = dead_charges(width=2 * PS)
    percent, _ = detector.lower_side(detector.gains(OFFSETS, charges))
    print(f"2 ps dead zone: {percent:.1f} %")
    # Over 0 to 2 ps the charge is 0, 0 and 24 aC, so the slope is half the current
    assert percent == pytest.approx(50)


def test_a_halved_near_gain_is_caught():
    charges = linear_charges()
    near = np.abs(OFFSETS) <= 2 * PS
    charges[near] = -20e-18 + 12e-6 * OFFSETS[near]
    percent, _ = detector.lower_side(detector.gains(OFFSETS, charges))
    print(f"half gain near zero: {percent:.1f} %")
    assert percent == pytest.approx(50)


def test_the_lower_side_is_taken_in_either_order():
    charges = linear_charges()
    lower_up = charges.copy()
    lower_up[OFFSETS == 2 * PS] -= 12e-18
    lower_dn = charges.copy()
    lower_dn[OFFSETS == -2 * PS] += 24e-18
    for case, side in ((lower_up, "up"), (lower_dn, "dn")):
        percent, found = detector.lower_side(detector.gains(OFFSETS, case))
        print(f"{side} side lowered: {percent:.1f} % on the {found} side")
        assert found == side
    assert detector.lower_side({"up": (12.0, 24.0), "dn": (18.0, 24.0)}) == (50.0, "up")
    assert detector.lower_side({"up": (18.0, 24.0), "dn": (12.0, 24.0)}) == (50.0, "dn")


def test_near_ratio_takes_both_sides_together():
    charges = linear_charges(up=25e-6, dn=23e-6)
    near = np.abs(OFFSETS) <= 2 * PS
    charges[near] = -20e-18 + np.where(OFFSETS[near] > 0, 27.5e-6, 25.3e-6) * OFFSETS[near]
    ratio = detector.near_ratio(detector.gains(OFFSETS, charges))
    print(f"near ratio {ratio:.4f}")
    assert ratio == pytest.approx(1.1)
    assert detector.near_ratio({"up": (12.0, 24.0), "dn": (36.0, 24.0)}) == pytest.approx(1.0)


def test_near_ratio_of_a_dead_zone_fails():
    with pytest.raises(detector.DetectorError, match="no gain within"):
        detector.near_ratio(detector.gains(OFFSETS, dead_charges(width=5 * PS)))


def test_a_swapped_sign_fails():
    with pytest.raises(detector.DetectorError, match="does not rise"):
        detector.gains(OFFSETS, -linear_charges())


def test_a_swapped_edge_on_one_side_fails():
    # A dn side that pumps up as fb moves early must not pass as gain
    charges = linear_charges()
    charges[OFFSETS < 0] = -20e-18 - 24e-6 * OFFSETS[OFFSETS < 0]
    with pytest.raises(detector.DetectorError, match="dn side"):
        detector.gains(OFFSETS, charges)


def test_the_deck_file_is_read(tmp_path):
    path = tmp_path / detector.RAW
    path.write_text(raw_text(OFFSETS, linear_charges()))
    offsets, charges = detector.read_raw(path)
    assert offsets == pytest.approx(OFFSETS)
    assert charges == pytest.approx(linear_charges())
    assert detector.repeat_error(offsets, charges) == pytest.approx(0)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "no header"),
    ("cycle lag_s charge_c\n4 0 1e-17\n", "no header"),
    (" ".join(detector.COLUMNS) + "\n", "no measured cycles"),
    (" ".join(detector.COLUMNS) + "\n4 0 1.7e-8 2.1e-8 6.5e-8\n", "5 fields"),
    (" ".join(detector.COLUMNS) + "\n4 0 1.7e-8 2.1e-8 6.5e-8 abc\n", "unparsed"),
    (" ".join(detector.COLUMNS) + "\n4 0 1.7e-8 2.1e-8 6.5e-8 nan\n", "not finite"),
])
def test_a_missing_or_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / detector.RAW
    if text is not None:
        path.write_text(text)
    with pytest.raises(detector.DetectorError, match=message):
        detector.read_raw(path)


def test_a_short_run_or_failed_measure_fails(tmp_path):
    path = tmp_path / detector.RAW
    path.write_text(raw_text(OFFSETS, linear_charges(), ran=2.5e-8))
    with pytest.raises(detector.DetectorError, match="run stopped"):
        detector.read_raw(path)
    path.write_text(raw_text(OFFSETS, linear_charges(), charge_c=1))
    with pytest.raises(detector.DetectorError, match="failed charge measure"):
        detector.read_raw(path)


def test_missing_offsets_fail():
    chosen = np.abs(OFFSETS) < 10 * PS
    with pytest.raises(detector.DetectorError, match="fewer than two offsets"):
        detector.gains(OFFSETS[chosen], linear_charges()[chosen])
    with pytest.raises(detector.DetectorError, match="two zero-phase cycles"):
        detector.repeat_error(OFFSETS[:-1], linear_charges()[:-1])


def test_post_script_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / detector.RAW).write_text(raw_text(OFFSETS, dead_charges(width=4 * PS)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert detector.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(figures)
    assert float(figures["gain_near_zero_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(figures["up_gain_ua"]) == pytest.approx(24)


def test_post_script_fails_on_drift(tmp_path, monkeypatch):
    charges = linear_charges()
    charges[-1] += 24e-18
    (tmp_path / detector.RAW).write_text(raw_text(OFFSETS, charges))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert detector.main() == 1


@pytest.mark.parametrize("name, low, high", [("clean_tt.txt", 105, 110), ("no_reset_delay_tt.txt", -1, 1)])
def test_recorded_runs(name, low, high):
    offsets, charges = detector.read_raw(CASES / name)
    percent, side = detector.lower_side(detector.gains(offsets, charges))
    print(f"{name}: {percent:.2f} % on the {side} side")
    assert low <= percent <= high


DECK = pathlib.Path(detector.__file__).resolve().parent / "detector.sp"


def deck_lags(text):
    """The deck's lags in seconds, lag1 first."""
    line = re.search(r"^\.param\s+lag1=.*$", text, re.M)
    if line is None:
        raise ValueError("no lag parameters in the deck")
    values = dict(re.findall(r"\blag(\d+)=(-?[0-9.]+)p?", line.group(0)))
    return [float(values[str(k)]) * (PS if values[str(k)] != "0" else 0) for k in range(1, len(values) + 1)]


def check_schedule(text):
    """The deck's warm-up count, after checking that its fb source rises at lag 0 in every
    warm-up cycle and then at each of its lags in turn, one cycle each."""
    warm = re.search(r"^\.param\s.*\bwarm=(\d+)", text, re.M)
    source = re.search(r"^Vfb fb_source 0 PWL\((.*?)\)\s*$", text, re.M | re.S)
    if warm is None or source is None:
        raise ValueError("no warm parameter or fb source in the deck")
    warm = int(warm.group(1))
    count = len(deck_lags(text))
    rises = [(int(cycle), lag) for cycle, lag in re.findall(r"\{rise\((\d+),(\w+)\)-edge/2\}", source.group(1))]
    expected = [(cycle, "0") for cycle in range(warm)] + [(warm + k, f"lag{k + 1}") for k in range(count)]
    if rises != expected:
        raise ValueError(f"fb rises {rises}, {expected} expected for warm = {warm}")
    if f"let lags = vector({count})" not in text or f"while k < {count}" not in text:
        raise ValueError(f"the control script does not measure {count} lags")
    return warm


def test_the_deck_schedules_every_lag_once_after_the_warm_up():
    warm = check_schedule(DECK.read_text())
    print(f"warm-up of {warm} cycles, then {len(deck_lags(DECK.read_text()))} lags")
    assert warm >= 1


def test_the_deck_holds_every_lag_of_the_figures():
    lags = np.array(deck_lags(DECK.read_text()))
    print(f"lags in ps: {', '.join(f'{lag / PS:g}' for lag in lags)}")
    for lag in (0, 1, -1, 2, -2, 10, -10, 20, -20):
        assert np.any(np.isclose(lags, lag * PS, rtol=0, atol=1e-15))
    # Zero runs first and last for the drift check
    assert lags[0] == 0 and lags[-1] == 0


@pytest.mark.parametrize("old, new", [
    ("warm=1", "warm=2"),
    ("{rise(3,lag3)-edge/2}", "{rise(4,lag3)-edge/2}"),
    ("{rise(2,lag2)-edge/2}", "{rise(2,lag3)-edge/2}"),
    ("Vfb fb_source", "Vfb2 fb_source"),
    ("while k < 10", "while k < 12"),
])
def test_a_garbled_deck_schedule_fails(old, new):
    text = DECK.read_text()
    assert old in text
    with pytest.raises(ValueError):
        check_schedule(text.replace(old, new))
