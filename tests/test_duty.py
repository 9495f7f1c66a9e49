# Duty bench tests
import types

import numpy as np
import pytest

from benches import duty, measure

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
        duty.read_wave(tmp_path, "seed00", 30e-9)
    (tmp_path / "seed00.txt").write_text("time v(clk_out)\n0 0.0\n1e-12 zero\n")
    with pytest.raises(measure.MeasureError):
        duty.read_wave(tmp_path, "seed00", 30e-9)
    (tmp_path / "seed00.txt").write_text("time v(clk_out)\n0 0.0\n1e-9 0.7\n")
    with pytest.raises(duty.DutyError):
        duty.read_wave(tmp_path, "seed00", 30e-9)


def test_duty_deck_holds_the_band_lines(tmp_path):
    print("band 3: band0 and band1 high through 1.3 kohm, the others low through 1 kohm, no kit buffer")
    corner = types.SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                                   folder=tmp_path)
    text = duty.duty_deck(corner, {"band": 3, "vring": 0.45}, 0.2, [("nominal", [])], 30e-9)
    assert "BUFx2_ASAP7_75t_R" not in text
    for bit, source, ohms in ((0, 0.7, 1340), (1, 0.7, 1340), (2, 0.0, 970), (4, 0.0, 970)):
        assert f"Vband{bit} band{bit}_source 0 DC {source}" in text
        assert f"Rband{bit} band{bit}_source band{bit} {ohms}" in text
