# Lock point and ring load tests
import pytest

from benches import blocks, modelfit

BANDS = (0, 6, 16, 21, 31)
VRINGS = (0.40, 0.45, 0.50)


def bank_currents(current):
    return {"currents": {(band, vring): current(band, vring) for band in BANDS for vring in VRINGS}}


def test_ring_load_of_a_known_bank():
    print("ring current 6.4 mA + 40 mA/V (vring - 0.45) + 100 mA/V^2 (vring - 0.45)^2 + 1 uA a band")
    bank = bank_currents(lambda band, vring: 6.4e-3 + 40e-3 * (vring - 0.45) + 100e-3 * (vring - 0.45) ** 2
                         + 1e-6 * band)
    current, slope = modelfit.ring_load(bank, 3, 0.46)
    assert current == pytest.approx(6.4e-3 + 40e-3 * 0.01 + 100e-3 * 1e-4 + 3e-6, rel=1e-9)
    assert slope == pytest.approx(40e-3 + 2 * 100e-3 * 0.01, rel=1e-9)


def test_ring_load_between_two_vrings_and_two_bands():
    print("ring current straight in vring and band, read at band 11 and 0.425 V")
    bank = bank_currents(lambda band, vring: 5e-3 + 60e-3 * (vring - 0.40) + 0.1e-3 * band)
    current, slope = modelfit.ring_load(bank, 11, 0.425)
    assert current == pytest.approx(5e-3 + 60e-3 * 0.025 + 1.1e-3, rel=1e-9)
    assert slope == pytest.approx(60e-3, rel=1e-9)
    # Take the nearer band's weight the right way round
    lower, _ = modelfit.ring_load(bank, 7, 0.425)
    upper, _ = modelfit.ring_load(bank, 15, 0.425)
    assert upper - lower == pytest.approx(0.8e-3, rel=1e-9)


@pytest.mark.parametrize("band, vring", [(-1, 0.45), (32, 0.45), (3, 0.399), (3, 0.501)])
def test_ring_load_outside_the_bank_fails(band, vring):
    print(f"band {band} at {vring:.3f} V must fail")
    bank = bank_currents(lambda band, vring: 6e-3)
    with pytest.raises(blocks.FitError):
        modelfit.ring_load(bank, band, vring)


def test_ring_load_of_short_or_garbled_runs_fails():
    bank = bank_currents(lambda band, vring: 6e-3)
    short = {"currents": {key: value for key, value in bank["currents"].items() if key[1] != 0.50}}
    with pytest.raises(blocks.FitError):
        modelfit.ring_load(short, 3, 0.45)
    missing = {"currents": {key: value for key, value in bank["currents"].items() if key != (6, 0.45)}}
    with pytest.raises(blocks.FitError):
        modelfit.ring_load(missing, 3, 0.45)
    garbled = {"currents": {**bank["currents"], (6, 0.45): float("nan")}}
    with pytest.raises(blocks.FitError):
        modelfit.ring_load(garbled, 3, 0.45)


def fake_blocks(monkeypatch, calls):
    """Bank of 250 ps + 5 ps a band at 0.45 V, and a regulator of gain 1 and 5 mV intercept."""
    bank = bank_currents(lambda band, vring: 6e-3 + 40e-3 * (vring - 0.45) - 0.1e-3 * band)
    bank.update({"ring_a0": 250e-12, "ring_a1": -500e-12, "ring_a2": 0.0,
                 "ring_b0": 5e-12, "ring_b1": -2e-12, "ring_b2": 0.0,
                 "check_error_pct": {0.40: 0.1, 0.45: -0.2, 0.50: 0.0}})

    def ring_bank(corner, **options):
        calls["bank"] = options
        return bank

    def regulator_response(corner, vctrl, current, slope):
        calls["regulator"] = (vctrl, current, slope)
        return {"reg_gain": 1.0, "reg_line_v": 0.005, "reg_offset_v": 0.005, "reg_wn": 1e9, "reg_zeta": 0.7}

    monkeypatch.setattr(blocks, "ring_bank", ring_bank)
    monkeypatch.setattr(blocks, "regulator_response", regulator_response)
    return bank


def test_lock_point_loads_the_ring_at_its_band_and_vring(monkeypatch):
    print("lock point of a made-up bank at N = 15")
    calls = {}
    bank = fake_blocks(monkeypatch, calls)
    lock = modelfit.lock_point(None, 15, bands=(0, 6, 16), check=3)
    assert calls["bank"] == {"bands": (0, 6, 16), "check": 3}

    # Fit the regulator with band 16's load at the preset
    vctrl, current, slope = calls["regulator"]
    assert vctrl == pytest.approx(0.45)
    assert current == pytest.approx(6e-3 - 1.6e-3)
    assert slope == pytest.approx(40e-3)

    # Check the band, the frequency and the ring load at the lock point
    assert lock["band"] == 4
    assert lock["vring"] == pytest.approx(lock["vctrl"] + 0.005)
    period = 250e-12 - 500e-12 * (lock["vring"] - 0.45) + (5e-12 - 2e-12 * (lock["vring"] - 0.45)) * 4
    assert 1 / period == pytest.approx(3.75e9, rel=1e-9)
    assert lock["current"] == pytest.approx(6e-3 + 40e-3 * (lock["vring"] - 0.45) - 0.4e-3, rel=1e-9)
    assert lock["current_slope"] == pytest.approx(40e-3, rel=1e-9)
    assert lock["current"] != pytest.approx(bank["currents"][(0, 0.45)], rel=1e-3)
    assert lock["fit"]["reg_offset_v"] == 0.005 and lock["fit"]["reg_wn"] == 1e9


def test_loop_response_scales_the_pump_by_the_near_gain(monkeypatch):
    currents = []
    monkeypatch.setattr(modelfit.loop, "searched_band", lambda values, divide: 3)
    monkeypatch.setattr(modelfit.loop, "lock_vctrl", lambda values, band, divide: 0.45)
    monkeypatch.setattr(modelfit.loop, "vring_at", lambda values, vctrl: 0.452)
    monkeypatch.setattr(modelfit.loop, "ring_gain", lambda values, vring, band: 10e9)
    monkeypatch.setattr(modelfit.loop, "pump_current", lambda table, code, vctrl: table)

    def open_loop(frequency, icp, *rest):
        currents.append(icp)
        return rest

    monkeypatch.setattr(modelfit.loop, "open_loop", open_loop)
    monkeypatch.setattr(modelfit.loop, "closed_loop_figures", lambda frequency, gain: (15e6, 1.0))
    values = {"reg_gain": 1.0, "reg_wn": 1e9, "reg_zeta": 0.7}
    by_rscale = {0.8: 30e-6, 1.0: 24e-6, 1.2: 20e-6}
    modelfit.loop_response(values, by_rscale, 15, near_gain=1.1)
    print(f"pump currents into the loop: {currents}")
    assert currents == pytest.approx([33e-6] * 3 + [26.4e-6] * 3 + [22e-6] * 3)
    currents.clear()
    modelfit.loop_response(values, by_rscale, 15)
    assert currents == pytest.approx([30e-6] * 3 + [24e-6] * 3 + [20e-6] * 3)
