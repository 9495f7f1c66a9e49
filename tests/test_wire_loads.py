# Wire-load comparison tests
import pytest

from benches import wire_loads

LIMITS = """
[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 8
max = 20
unit = "MHz"

[[spec]]
name = "spur"
figure = "spur.spur_dbc"
max = -35
unit = "dBc"

[[spec]]
name = "overlap"
figure = "bands.overlap_pct"
min = 25
unit = "%"
stretch = true
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def values_csv(rows):
    return "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,schematic\n" for row, where, value in rows)


def test_worst_is_the_least_margin_in_both_orders():
    print("checking the worst pick of a two-sided row")
    limits = {"min": 8, "max": 20, "unit": "MHz", "stretch": False}
    points = [("tt", 19.0), ("ss_hot", 9.5)]
    assert wire_loads.worst(limits, points) == ("tt", 19.0, pytest.approx(1.0))
    assert wire_loads.worst(limits, points[::-1]) == ("tt", 19.0, pytest.approx(1.0))


def test_margin_sign_on_each_side():
    limits = {"min": 25, "max": None, "unit": "%", "stretch": False}
    assert wire_loads.margin(limits, 30) == pytest.approx(5)
    assert wire_loads.margin(limits, 20) == pytest.approx(-5)
    limits = {"min": None, "max": -35, "unit": "dBc", "stretch": False}
    assert wire_loads.margin(limits, -45) == pytest.approx(10)
    assert wire_loads.margin(limits, -30) == pytest.approx(-5)


def test_compare_gives_the_change_in_margin(tmp_path):
    print("checking the table of two runs")
    limits = write(tmp_path, "limits.toml", LIMITS)
    base = write(tmp_path, "base.csv", values_csv([("bandwidth", "tt", 15.0), ("bandwidth", "ff_cold", 10.0),
                                                   ("spur", "tt", -50.0)]))
    doubled = write(tmp_path, "doubled.csv", values_csv([("bandwidth", "tt", 14.0), ("bandwidth", "ff_cold", 9.0),
                                                         ("spur", "tt", -33.0)]))
    lines = wire_loads.compare(wire_loads.read_rows(limits), wire_loads.read_values(base),
                               wire_loads.read_values(doubled))
    by_row = {line["row"]: line for line in lines}
    assert by_row["bandwidth"]["base"][2] == pytest.approx(2.0)
    assert by_row["bandwidth"]["change"] == pytest.approx(-1.0)
    assert by_row["spur"]["change"] == pytest.approx(-17.0)
    assert by_row["overlap"]["base"] is None and by_row["overlap"]["change"] is None
    text = wire_loads.table(lines, "0.15 fF", "0.3 fF")
    assert "-33 (tt) fails" in text
    assert "overlap (stretch)" in text and "not measured" in text


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(wire_loads.CompareError):
        wire_loads.read_values(tmp_path / "absent.csv")
    garbled = write(tmp_path, "garbled.csv", values_csv([("bandwidth", "tt", "fast")]))
    with pytest.raises(wire_loads.CompareError):
        wire_loads.read_values(garbled)
    wrong = write(tmp_path, "wrong.csv", "name,value\nbandwidth,1\n")
    with pytest.raises(wire_loads.CompareError):
        wire_loads.read_values(wrong)
    with pytest.raises(wire_loads.CompareError):
        wire_loads.read_rows(write(tmp_path, "bad.toml", "[[spec]]\nname = 'x'\n"))
    assert wire_loads.main([str(tmp_path / "none.toml"), "a.csv", "b.csv"]) == 1
