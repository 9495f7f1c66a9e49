# Lock detector window tests
import pytest

from benches import window


def text(pump=10000, rises=(22000, 106000, 190000), high=64000, references=range(2000, 200000, 4000)):
    lines = ["window: N = 15"]
    lines += [f"reference {time}" for time in references]
    lines.append(f"pump {pump}")
    for rise in rises:
        lines += [f"gate_rise {rise}", f"gate_fall {rise + high}"]
    lines.append("window: done")
    return "\n".join(lines)


def test_timing_counts_from_the_reference_edge_before_the_pump():
    result = window.timing(window.events(text()))
    assert result.rise_s == pytest.approx(16e-9, abs=1e-15)
    assert result.high_s == pytest.approx(64e-9, abs=1e-15)
    assert result.period_s == pytest.approx(84e-9, abs=1e-15)


def test_timing_takes_a_later_pump_edge_into_account():
    result = window.timing(window.events(text(pump=14000)))
    assert result.rise_s == pytest.approx(12e-9, abs=1e-15)


def test_events_in_any_order_give_the_same_timing():
    lines = text().splitlines()
    assert window.timing(window.events("\n".join(reversed(lines)))) == window.timing(window.events(text()))


def test_unequal_windows_fail():
    with pytest.raises(window.WindowError, match="repeat"):
        window.timing(window.events(text(rises=(22000, 106000, 194000))))


def test_gate_rises_before_the_pump_are_ignored():
    result = window.timing(window.events(text(pump=30000, rises=(22000, 106000, 190000))))
    assert result.rise_s == pytest.approx(80e-9, abs=1e-15)


def test_garbled_line_fails():
    with pytest.raises(window.WindowError, match="garbled"):
        window.events(text() + "\ngate_rise 12.5")


def test_missing_pump_fails():
    lines = [line for line in text().splitlines() if not line.startswith("pump")]
    with pytest.raises(window.WindowError, match="pump"):
        window.timing(window.events("\n".join(lines)))


def test_one_window_is_not_enough():
    with pytest.raises(window.WindowError, match="two needed"):
        window.timing(window.events(text(rises=(22000,))))


def test_logic_run_gives_the_sequencer_timing(tmp_path):
    result = window.window(tmp_path)
    assert result.rise_s == pytest.approx(12e-9, abs=1e-15)
    assert result.high_s == pytest.approx(64e-9, abs=1e-15)
    assert result.period_s == pytest.approx(84e-9, abs=1e-15)
