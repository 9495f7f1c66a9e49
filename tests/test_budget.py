# Noise budget tests
from types import SimpleNamespace

import numpy as np
import pytest

from benches import budget as bench
from model import budget

CARRIER = 3.75e9
FREQUENCY = np.logspace(4, 9, 101)


def test_flat_phase_noise_integrates_to_known_jitter():
    level = 1e-12
    expected = np.sqrt(level * (budget.HIGH_HZ - budget.LOW_HZ)) / (2 * np.pi * CARRIER)
    result = budget.jitter_seconds(FREQUENCY, np.full(FREQUENCY.size, level), CARRIER)
    assert result == pytest.approx(expected, rel=1e-3)
    # Twice the density gives sqrt(2) more jitter, and half the carrier twice as much
    assert budget.jitter_seconds(FREQUENCY, np.full(FREQUENCY.size, 2 * level), CARRIER) == \
        pytest.approx(np.sqrt(2) * expected, rel=1e-3)
    assert budget.jitter_seconds(FREQUENCY, np.full(FREQUENCY.size, level), CARRIER / 2) == \
        pytest.approx(2 * expected, rel=1e-3)


def test_one_over_f_squared_integrates_to_known_jitter():
    # -100 dBc/Hz at 1 MHz, so S_phi = 2e-10 rad^2/Hz there
    density = 2e-10 * (1e6 / FREQUENCY) ** 2
    area = 2e-10 * 1e12 * (1 / budget.LOW_HZ - 1 / budget.HIGH_HZ)
    expected = np.sqrt(area) / (2 * np.pi * CARRIER)
    assert budget.jitter_seconds(FREQUENCY, density, CARRIER) == pytest.approx(expected, rel=2e-3)
    print(f"1/f^2 at -100 dBc/Hz at 1 MHz: {expected * 1e12:.3f} ps")


def test_root_sum_square_and_shares():
    flat = np.full(FREQUENCY.size, 1e-12)
    result = budget.shares(FREQUENCY, {"one": flat, "three": 9 * flat}, CARRIER)
    assert result["three"] == pytest.approx(3 * result["one"], rel=1e-6)
    assert result["total"] == pytest.approx(np.sqrt(10) * result["one"], rel=1e-6)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(budget.BudgetError):
        budget.jitter_seconds(np.logspace(6, 9, 31), np.ones(31), CARRIER)


def kicked_run(shift, kick_phase, period=1 / CARRIER, cycles=20, kick_cycle=5):
    reference = 1e-9 + period * np.arange(cycles)
    kick = reference[kick_cycle] + kick_phase * period
    kicked = reference + np.where(reference > kick, shift, 0.0)
    return reference, kicked, np.array([kick])


def test_kick_scaling_gives_phase_per_charge():
    period = 1 / CARRIER
    reference, kicked, kicks = kicked_run(-0.3e-12, 0.9)
    shifts, measured = budget.kick_shifts(reference, kicked, kicks)
    assert measured == pytest.approx(period, rel=1e-9)
    assert shifts[0] == pytest.approx(-0.3e-12, rel=1e-9)
    # An edge 0.3 ps early after 4 fC is a phase gain of 2 pi 0.3 ps / T per 4 fC
    isf = budget.sensitivity(shifts, measured, 4e-15)
    assert isf[0] == pytest.approx(2 * np.pi * 0.3e-12 / period / 4e-15, rel=1e-9)
    assert budget.kick_phases(reference, kicks)[0] == pytest.approx(0.9, abs=1e-9)


def test_late_edges_give_a_negative_sensitivity():
    reference, kicked, kicks = kicked_run(+0.3e-12, 0.4)
    shifts, period = budget.kick_shifts(reference, kicked, kicks)
    assert budget.sensitivity(shifts, period, 4e-15)[0] < 0
    # A negative charge flips the sign back
    assert budget.sensitivity(shifts, period, -4e-15)[0] > 0


def test_each_kick_is_read_against_the_one_before():
    period = 1 / CARRIER
    reference = 1e-9 + period * np.arange(30)
    kicks = reference[[5, 15]] + 0.5 * period
    kicked = reference + np.where(reference > kicks[0], 0.2e-12, 0) + np.where(reference > kicks[1], -0.5e-12, 0)
    shifts, _ = budget.kick_shifts(reference, kicked, kicks)
    assert shifts == pytest.approx([0.2e-12, -0.5e-12], rel=1e-9)


def test_kicks_too_close_together_fail():
    period = 1 / CARRIER
    reference = 1e-9 + period * np.arange(30)
    kicks = reference[[5, 6]] + 0.5 * period
    with pytest.raises(budget.BudgetError):
        budget.kick_shifts(reference, reference, kicks)


def test_unequal_edge_counts_fail():
    reference, kicked, kicks = kicked_run(0.1e-12, 0.5)
    with pytest.raises(budget.BudgetError):
        budget.kick_shifts(reference, kicked[:-1], kicks)


def test_white_ring_noise_follows_the_mean_square_sensitivity():
    frequency = np.array([1e6, 1e7])
    bias = np.arange(8) / 8
    isf_phases = np.arange(32) / 32
    isf = 1e12 * np.sin(2 * np.pi * isf_phases)
    white = np.full((8, 2), 1e-21)
    zero = np.zeros((8, 2))
    result_white, result_flicker = budget.ring_phase_noise(frequency, isf_phases, isf, bias,
                                                           {"device": (0.0, white, zero)})
    mean_square = np.mean(np.interp(bias, isf_phases, isf, period=1) ** 2)
    assert result_white == pytest.approx(mean_square * 1e-21 / (2 * np.pi * frequency) ** 2, rel=1e-9)
    assert np.all(result_flicker == 0)


def test_flicker_converts_only_through_the_cycle_mean():
    frequency = np.array([1e6])
    bias = np.arange(8) / 8
    isf_phases = np.arange(8) / 8
    flicker = np.full((8, 1), 1e-20)
    zero = np.zeros((8, 1))
    # A sensitivity with no mean converts a steady flicker source not at all
    odd = 1e12 * np.cos(2 * np.pi * isf_phases)
    _, result = budget.ring_phase_noise(frequency, isf_phases, odd, bias, {"device": (0.0, zero, flicker)})
    assert result[0] == pytest.approx(0, abs=1e-30)
    # A source on for half the cycle, where the sensitivity is positive, does convert
    half = np.where(np.cos(2 * np.pi * bias) > 0, 1e-20, 0)[:, None]
    _, result = budget.ring_phase_noise(frequency, isf_phases, odd, bias, {"device": (0.0, zero, half)})
    mean = np.mean(odd * np.sqrt(half[:, 0]))
    assert result[0] == pytest.approx(mean ** 2 / (2 * np.pi * 1e6) ** 2, rel=1e-9)


def test_pump_noise_is_gated_by_its_duty():
    assert budget.gated(1.0, 0.0, 0.01) == pytest.approx(0.01)
    assert budget.gated(0.0, 1.0, 0.01) == pytest.approx(1e-4)
    with pytest.raises(budget.BudgetError):
        budget.gated(1.0, 1.0, 0.0)


def test_transfers_at_low_and_high_offsets():
    frequency = np.array([1e3, 1e10])
    gain = np.array([1e6, 1e-6], dtype=complex)
    result = budget.transfers(frequency, gain, 15, 25e-6, 12e9, (1.0, 1e9, 0.8))
    # Inside the loop the pump sets the phase as N 2 pi / Icp; far outside the ring runs free
    assert result["pump"][0] == pytest.approx((15 * 2 * np.pi / 25e-6) ** 2, rel=1e-5)
    assert result["ring"][1] == pytest.approx(1, rel=1e-5)
    assert result["vring"][1] == pytest.approx((12e9 / 1e10) ** 2, rel=1e-5)


def test_spectra_file_round_trip(tmp_path):
    path = tmp_path / "spectra.txt"
    output = {"ring": np.full(FREQUENCY.size, 1e-12), "total": np.full(FREQUENCY.size, 2e-12)}
    budget.write_spectra(path, FREQUENCY, output, "estimate, corner tt")
    note, spectra = budget.read_spectra(path)
    assert note == "estimate, corner tt"
    assert spectra["total"] == pytest.approx(output["total"])


def test_missing_spectra_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_spectra(tmp_path / "absent.txt")


def test_garbled_spectra_file_fails(tmp_path):
    path = tmp_path / "spectra.txt"
    path.write_text("# estimate\n# frequency ring\n1e5 1e-12\n1e6 nan\n")
    with pytest.raises(budget.BudgetError):
        budget.read_spectra(path)
    path.write_text("# estimate\n# frequency ring\n1e5 1e-12\n1e6 x\n")
    with pytest.raises(budget.BudgetError):
        budget.read_spectra(path)
    path.write_text("# estimate\n# frequency ring\n1e5 1e-12 3\n")
    with pytest.raises(budget.BudgetError):
        budget.read_spectra(path)


def test_garbled_spectrum_fails():
    with pytest.raises(budget.BudgetError):
        budget.jitter_seconds(FREQUENCY, np.full(FREQUENCY.size - 1, 1e-12), CARRIER)
    with pytest.raises(budget.BudgetError):
        budget.jitter_seconds(FREQUENCY, -np.ones(FREQUENCY.size), CARRIER)
    with pytest.raises(budget.BudgetError):
        budget.jitter_seconds(FREQUENCY[::-1], np.ones(FREQUENCY.size), CARRIER)


def test_paired_kicks_cancel_the_square_term():
    period = 1 / CARRIER
    linear, square = -0.3e-12, 0.05e-12
    isf = budget.paired_sensitivity([linear + square], [-linear + square], period, 4e-15)
    assert isf[0] == pytest.approx(budget.sensitivity([linear], period, 4e-15)[0], rel=1e-9)
    # Swapping the two runs flips the sign
    swapped = budget.paired_sensitivity([-linear + square], [linear + square], period, 4e-15)
    assert swapped[0] == pytest.approx(-isf[0], rel=1e-9)
    with pytest.raises(budget.BudgetError):
        budget.paired_sensitivity([linear], [linear, linear], period, 4e-15)


def test_cycle_statistics_ignore_uneven_phases():
    # Crowd the samples into the positive half: the raw mean is biased, the cycle mean is not
    phases = np.concatenate([np.linspace(0, 0.5, 40, endpoint=False), np.linspace(0.5, 1, 10, endpoint=False)])
    values = np.sin(2 * np.pi * phases)
    assert np.mean(values) > 0.2
    mean, rms = budget.cycle_statistics(phases, values)
    assert mean == pytest.approx(0, abs=0.01)
    assert rms == pytest.approx(1 / np.sqrt(2), rel=0.02)


def block_noise_deck(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\nN{cell[8:]}1 a b b b nfet nfin=2\n.ends\n"
                               for cell in ("maistep_bias", "maistep_dac", "maistep_pump", "maistep_reg")))
    corner = SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=netlist, folder=tmp_path)
    point = {"code": 6, "vctrl": 0.4473, "vring": 0.4501, "current": 6.377e-3, "current_slope": 40.66e-3}
    return bench.blocks_noise_deck(corner, point, netlist)


def test_regulator_noise_run_carries_the_lock_point_load(tmp_path):
    print("block noise deck with the ring's load at band 3 and 450.1 mV")
    text, _ = block_noise_deck(tmp_path)
    load = [line for line in text.splitlines() if line.startswith("Bload")]
    assert load == ["Bload vring 0 I = 6.377000e-03 + 4.066000e-02 * (v(vring) - 0.450100)"]


def test_block_noise_run_keeps_each_device_flicker(tmp_path):
    print("pump and regulator runs list the flicker of their own devices")
    text, flicker = block_noise_deck(tmp_path)
    assert flicker["pump"] == ["onoise_n.xbias_pump.nbias1_1overf", "onoise_n.xdac.ndac1_1overf",
                               "onoise_n.xpump.npump1_1overf"]
    assert flicker["regulator"] == ["onoise_n.xbias_reg.nbias1_1overf", "onoise_n.xreg.nreg1_1overf"]
    lines = text.splitlines()
    regulator = lines.index("setplot noise3")
    assert lines[regulator - 1].startswith("noise v(vring) vvctrl_reg") and lines[regulator - 1].endswith(" 1")
    assert lines[regulator + 1] == ("wrdata regulator_noise.txt onoise_spectrum onoise_n.xbias_reg.nbias1_1overf "
                                    "onoise_n.xreg.nreg1_1overf")


def test_flicker_is_split_from_the_total():
    print("two devices of 1e-18 and 3e-18 V^2/Hz flicker under a total of 1e-17 V^2/Hz")
    frequency = np.logspace(4, 9, 51)
    table = {"frequency": frequency, "onoise_spectrum": np.full(51, np.sqrt(1e-17)),
             "one": np.full(51, 1e-9), "two": np.full(51, np.sqrt(3e-18))}
    white, flicker = bench.split_flicker(table, ["one", "two"])
    assert flicker == pytest.approx(np.full(bench.GRID.size, 4e-18), rel=1e-9)
    assert white == pytest.approx(np.full(bench.GRID.size, 6e-18), rel=1e-9)
    # Flicker above the total means a mislabelled column
    table["two"] = np.full(51, np.sqrt(2e-17))
    with pytest.raises(budget.BudgetError):
        bench.split_flicker(table, ["one", "two"])
    with pytest.raises(KeyError):
        bench.split_flicker(table, ["three"])


def noise_sources(size, scale=1.0):
    return {"pump_white": np.full(size, 4e-24 * scale), "pump_flicker": np.full(size, 1e-22 * scale),
            "vring_white": np.full(size, 2e-18 * scale), "vring_flicker": np.full(size, 3e-18 * scale),
            "vctrl": np.full(size, 5e-18 * scale)}


def test_output_noise_raises_only_the_flicker():
    print("flicker raised tenfold against the budget as it stands")
    size = 3
    gains = {"ring": np.full(size, 0.5), "vring": np.full(size, 2.0), "vctrl": np.full(size, 3.0),
             "pump": np.full(size, 7.0)}
    ring = (np.full(size, 1e-12), np.full(size, 2e-13))
    sources = noise_sources(size)
    duty = 0.02
    base = budget.output_noise(ring, sources, gains, duty)
    assert base["ring"] == pytest.approx(np.full(size, 1.2e-12 * 0.5))
    assert base["regulator"] == pytest.approx(np.full(size, 5e-18 * 2.0))
    assert base["resistor"] == pytest.approx(np.full(size, 5e-18 * 3.0))
    assert base["pump"] == pytest.approx(np.full(size, (duty * 4e-24 + duty ** 2 * 1e-22) * 7.0))

    raised = budget.output_noise(ring, sources, gains, duty, 10)
    assert raised["ring"] == pytest.approx(np.full(size, 3e-12 * 0.5))
    assert raised["regulator"] == pytest.approx(np.full(size, 32e-18 * 2.0))
    assert raised["resistor"] == pytest.approx(base["resistor"])
    assert raised["pump"] == pytest.approx(np.full(size, (duty * 4e-24 + duty ** 2 * 1e-21) * 7.0))

    # No flicker at all leaves the white parts alone
    white = budget.output_noise(ring, sources, gains, duty, 0)
    assert white["regulator"] == pytest.approx(np.full(size, 2e-18 * 2.0))
    with pytest.raises(budget.BudgetError):
        budget.output_noise(ring, sources, gains, duty, -1)
    del sources["vring_flicker"]
    with pytest.raises(KeyError):
        budget.output_noise(ring, sources, gains, duty)


def test_kick_run_holds_its_band_bits_and_steps_at_two_picoseconds(tmp_path):
    print("band 3: bits 0 and 1 tied to vdd_logic, three rings at 2 ps steps")
    corner = SimpleNamespace(vdd=0.7, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                             folder=tmp_path)
    point = {"band": 3, "vring": 0.4501}
    text, _ = bench.kick_deck(corner, point, bench.kick_times(1 / bench.CARRIER_HZ), 36e-9, (970, 1340))
    lines = text.splitlines()
    assert "BUFx2" not in text
    for line in ("Rband0 vdd_logic band0 1340", "Rband1 vdd_logic band1 1340", "Rband2 0 band2 970"):
        assert line in lines
    assert [line for line in lines if line.startswith("tran ")] == ["tran 2.000e-12 3.600000e-08 0 2.000e-12 uic"]
