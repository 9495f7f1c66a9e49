# Model fit and model runs
import concurrent.futures
import math
import os

import numpy as np

from benches import blocks, icarus, measure, model, search
from benches.sources import PERIOD, log
from model import loop

RSCALES = (0.8, 1.0, 1.2)
CSCALES = (0.8, 1.0, 1.2)
DIVIDES = tuple(range(8, 16))
FILTER_R = 2.5e3
FILTER_C1 = 50e-12
# C2 with the regulator's input, which the filter's own 0.798 pF leaves room for
FILTER_C2 = 0.8e-12
GRID = np.logspace(5, 9.7, 6000)
LOCK_TOLERANCE = 10e-12
LOCK_HOLD = 300e-9
# Every N locks by 1.3 us at every corner, so a run to 2.5 us can show any lock time up to
# 2.2 us with its 300 ns hold, past the row's 2 us.
LOCK_STOP = 2.5e-6
LOCK_WORKERS = 2
PRESET_TOLERANCE = 10e-3
# Fixed delays in the feedback path only shift the detector's static offset, which
# the loop cancels, so the model leaves them out.
UNFITTED_DELAYS = {"restore_delay_s": 0.0, "divider_delay_s": 0.0}
ERRORS = (loop.LoopError, icarus.IcarusError, model.ModelError, blocks.FitError)


def corner_scale(name, environ=os.environ):
    value = environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def pump_keys(currents, leakage):
    values = {"pump_leak_a": leakage}
    for code, (up_a, up_b, dn_a, dn_b) in currents.items():
        values.update({f"pump_up_{code}_a": up_a, f"pump_up_{code}_b": up_b,
                       f"pump_dn_{code}_a": dn_a, f"pump_dn_{code}_b": dn_b})
    return values


def filter_keys(rscale, cscale):
    return {"filter_r": FILTER_R * rscale, "filter_c1": FILTER_C1 * cscale, "filter_c2": FILTER_C2 * cscale}


def preset_keys(preset):
    """Preset as an exponential from 0 V that reaches 10 mV of its end in the measured settling time."""
    final = preset["preset_final_mv"] * 1e-3
    tau = preset["preset_settle_ns"] * 1e-9 / math.log(final / PRESET_TOLERANCE)
    return {"preset_v": final, "preset_tau_s": tau}


def block_keys(detector, currents, leakage, regulator):
    """Fit values of the detector, pump, filter and regulator at the corner's own rscale and cscale."""
    values = {"pfd_reset_s": detector["pfd_reset_s"]}
    values.update(pump_keys(currents, leakage))
    values.update(filter_keys(corner_scale("rscale"), corner_scale("cscale")))
    values.update({name: regulator[name] for name in ("reg_gain", "reg_wn", "reg_zeta")})
    # The model's regulator is the line through the fitted point, not vctrl plus the offset there
    values["reg_offset_v"] = regulator["reg_line_v"]
    values.update(UNFITTED_DELAYS)
    return values


def ring_keys(bank):
    return {name: bank[name] for name in ("ring_a0", "ring_a1", "ring_a2", "ring_b0", "ring_b1", "ring_b2")}


def local_ring_keys(lock, target_hz):
    """Bank equation that is the lock point's straight line, f = f0 + K (vring - vring0), to second order in the period."""
    x_lock = lock.vring - loop.X_ORIGIN
    a1_local = -lock.ring_gain / target_hz ** 2
    a2 = lock.ring_gain ** 2 / target_hz ** 3
    return {"ring_a0": 1 / target_hz - a1_local * x_lock + a2 * x_lock ** 2,
            "ring_a1": a1_local - 2 * a2 * x_lock, "ring_a2": a2,
            "ring_b0": 0.0, "ring_b1": 0.0, "ring_b2": 0.0}


def ring_load(bank, band, vring):
    """Ring supply current (A) and its slope against vring (A/V) at a band and vring inside the bank runs.

    The current is interpolated between the measured bands at each vring of the runs, then
    taken from a quadratic in vring.
    """
    currents = bank["currents"]
    bands = sorted({key[0] for key in currents})
    vrings = sorted({key[1] for key in currents})
    if len(bands) < 2 or len(vrings) < 3:
        raise blocks.FitError("the bank runs hold too few bands or vrings for the ring current")
    if len(currents) != len(bands) * len(vrings) or not np.all(np.isfinite(list(currents.values()))):
        raise blocks.FitError("the bank runs lack a current or hold one that is not finite")
    if not bands[0] <= band <= bands[-1]:
        raise blocks.FitError(f"band {band} is outside the bank runs' bands {bands[0]} to {bands[-1]}")
    if not vrings[0] <= vring <= vrings[-1]:
        raise blocks.FitError(f"vring {vring:.4f} V is outside the bank runs' {vrings[0]:.3f} to {vrings[-1]:.3f} V")
    at_band = [np.interp(band, bands, [currents[(measured, level)] for measured in bands]) for level in vrings]
    coefficients = np.polyfit(vrings, at_band, 2)
    return float(np.polyval(coefficients, vring)), float(np.polyval(np.polyder(coefficients), vring))


def lock_point(corner, divide, **bank_runs):
    """Lock point at N from the bank equation and the regulator's fit, as the logic's search finds it.

    Returns the bank, the regulator fit, the fit values, band, pump code, vctrl, vring, the
    ring gain (Hz/V of vring) and the ring load (current and slope) at that band and vring.
    """
    bank = blocks.ring_bank(corner, **bank_runs)
    low, middle, high = (bank["currents"][(16, vring)] for vring in (0.40, 0.45, 0.50))
    regulator = blocks.regulator_response(corner, loop.PRESET, middle, (high - low) / 0.10)
    fit = ring_keys(bank)
    fit.update({name: regulator[name] for name in ("reg_gain", "reg_wn", "reg_zeta")})
    fit["reg_offset_v"] = regulator["reg_line_v"]

    # Search the band and solve for vring in it
    band = loop.searched_band(fit, divide)
    vctrl = loop.lock_vctrl(fit, band, divide)
    vring = loop.vring_at(fit, vctrl)
    current, slope = ring_load(bank, band, vring)
    lock = {"bank": bank, "regulator": regulator, "fit": fit, "divide": divide, "band": band,
            "code": search.pump_code(band), "vctrl": vctrl, "vring": vring,
            "ring_gain": loop.ring_gain(fit, vring, band), "current": current, "current_slope": slope}
    check = max(abs(error) for error in bank["check_error_pct"].values())
    log(f"lock point at N = {divide}: band {band}, code {lock['code']}, vctrl {vctrl * 1e3:.3f} mV, "
        f"vring {vring * 1e3:.3f} mV, ring gain {lock['ring_gain'] / 1e9:.3f} GHz/V, ring load "
        f"{current * 1e3:.3f} mA and {slope * 1e3:.2f} mA/V, bank equation within {check:.2f} % at the check band")
    return lock


def corner_fit(bench):
    """Every block fit of the model at the bench's corner, as fit-file values, with the pump by rscale."""
    corner = bench.corner
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        # Take the reset pulse from the gain run too, which repeats the reset run's first two edge pairs
        detector = pool.submit(blocks.detector_gain, corner)
        pumps = pool.submit(blocks.pump_currents, corner, RSCALES)
        preset = pool.submit(bench.preset)
        bank = blocks.ring_bank(corner)
        low, middle, high = (bank["currents"][(16, vring)] for vring in (0.40, 0.45, 0.50))
        regulator = blocks.regulator_response(corner, loop.PRESET, middle, (high - low) / 0.10)
        by_rscale, leakage = pumps.result()
        detector, preset = detector.result(), preset.result()
    near_gain = detector["near_ratio"]
    values = block_keys(detector, by_rscale[corner_scale("rscale")], leakage, regulator)
    values.update(preset_keys(preset))
    values.update(ring_keys(bank))
    figures = {
        "pfd_reset_ps": detector["pfd_reset_s"] * 1e12,
        "near_gain_pct": near_gain * 100,
        "preset_settle_ns": preset["preset_settle_ns"],
        "reg_offset_mv": regulator["reg_offset_v"] * 1e3,
        "reg_bw_mhz": regulator["bandwidth_hz"] / 1e6,
        "ring_check_error_pct": max(abs(error) for error in bank["check_error_pct"].values()),
    }
    return values, by_rscale, near_gain, figures


def loop_response(values, by_rscale, divide, near_gain=1.0):
    """Bandwidth and peaking at N for every rscale and cscale, with the band and code that the logic would pick.

    The pump's DC current is scaled by near_gain, the detector-and-pump gain near zero phase
    error over its gain far from it, because that gain sets the loop in lock.
    """
    band = loop.searched_band(values, divide)
    code = search.pump_code(band)
    vctrl = loop.lock_vctrl(values, band, divide)
    # The ring's gain against vring, because open_loop carries the regulator's gain itself
    kvco = loop.ring_gain(values, loop.vring_at(values, vctrl), band)
    results = []
    for rscale in RSCALES:
        icp = loop.pump_current(by_rscale[rscale], code, vctrl) * near_gain
        for cscale in CSCALES:
            gain = loop.open_loop(GRID, icp, kvco, divide, FILTER_R * rscale, FILTER_C1 * cscale,
                                  FILTER_C2 * cscale, values["reg_gain"], values["reg_wn"], values["reg_zeta"],
                                  PERIOD / 2)
            bandwidth, peaking = loop.closed_loop_figures(GRID, gain)
            results.append((rscale, cscale, bandwidth, peaking))
    log(f"N = {divide}: band {band}, code {code}, lock at {vctrl * 1e3:.1f} mV, ring gain {kvco / 1e9:.2f} GHz/V, "
        f"bandwidth {min(r[2] for r in results) / 1e6:.1f} to {max(r[2] for r in results) / 1e6:.1f} MHz, "
        f"peaking up to {max(r[3] for r in results):.2f} dB")
    return band, code, vctrl, results


def lock_time(folder, fit_path, divide):
    """Lock from enable in the model around the real logic: reg_en to the last exit from 10 ps."""
    run = model.lock_run(folder / f"lock_n{divide}", fit_path, divide, LOCK_STOP)
    value = measure.lock_time(run["reg_en"], run["ref"], run["fb"], LOCK_TOLERANCE, LOCK_HOLD)
    log(f"N = {divide}: lock in {value * 1e6:.3f} us, band {run['band']}, code {run['icp']}")
    return value


def model_bench(bench):
    """Fit the blocks, write the fit, and give bandwidth, peaking and lock time at every N."""
    folder = bench.corner.folder
    values, by_rscale, near_gain, figures = corner_fit(bench)
    fit_path = folder / "model_fit.txt"
    model.write_fit(fit_path, values)
    log(f"fit written to {fit_path}")
    bandwidths, peakings = [], []
    for divide in DIVIDES:
        _, _, _, results = loop_response(values, by_rscale, divide, near_gain)
        bandwidths += [result[2] / 1e6 for result in results]
        peakings += [result[3] for result in results]
    with concurrent.futures.ThreadPoolExecutor(LOCK_WORKERS) as pool:
        lock_times = list(pool.map(lambda divide: lock_time(folder, fit_path, divide), DIVIDES))
    return figures, {"bw_mhz": bandwidths, "peaking_db": peakings, "lock_us": [t * 1e6 for t in lock_times]}


def step_fit(bench, lock):
    """Fit values for the model's settling run: the blocks at the corner and the lock point's ring."""
    corner = bench.corner
    rscale = corner_scale("rscale")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        detector = pool.submit(blocks.detector_reset, corner)
        pumps = pool.submit(blocks.pump_currents, corner, (rscale,))
        regulator = blocks.regulator_response(corner, lock.vctrl, lock.current, lock.current_slope)
        by_rscale, leakage = pumps.result()
        detector = detector.result()
    values = block_keys(detector, by_rscale[rscale], leakage, regulator)
    # Give the preset its nominal values, because the settling run keeps it off
    values.update(preset_v=loop.PRESET, preset_tau_s=10e-9)
    # Start the model's ring at the transistor run's vring, so both start at N x 250 MHz
    values["reg_offset_v"] = lock.vring - values["reg_gain"] * lock.vctrl
    values.update(local_ring_keys(lock, bench.target_hz))
    return values


def step_response(bench, band, code, lock, release, phase_step, stop):
    """The model's settling run, started as the transistor settling run: held reference, then the step.

    Returns the start error in ppm and the pumped phase errors.
    """
    folder = bench.corner.folder / "model_step"
    folder.mkdir(exist_ok=True)
    fit_path = folder / "step_fit.txt"
    model.write_fit(fit_path, step_fit(bench, lock))
    held_stop = release + 6.5 * PERIOD
    _, feedback, _, _ = model.step_run(folder, fit_path, bench.divide, band, code, lock.vctrl, lock.vctrl,
                                       release, held_stop)
    feedback = feedback[feedback > release]
    if feedback.size < 6:
        raise measure.MeasureError("model: fewer than six feedback edges with the reference held")
    start_ppm = (PERIOD / measure.period(feedback[1:6]) - 1) * 1e6
    first_ref = feedback[1] - phase_step - PERIOD
    ref_edges, fb_edges, _, _ = model.step_run(folder, fit_path, bench.divide, band, code, lock.vctrl, lock.vctrl,
                                               release, stop, first_ref_s=first_ref, pump_s=first_ref + 1e-9)
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    pumped = times > first_ref + PERIOD / 2
    log(f"model settling run: start {start_ppm:+.0f} ppm, first error {errors[pumped][0] * 1e12:.1f} ps")
    return start_ppm, times[pumped], errors[pumped]
