# Block fits for the real-number model
import concurrent.futures
import copy
import pathlib
import resource
import sys
import threading

import numpy as np
import scipy.optimize

from benches import detector, measure, search, spice
from benches.sources import EDGE, PERIOD, bits, driven, hold_at, held, log

WORKERS = 3
PRESET = 0.45
DETECTOR_STEP = 1e-12
# The detector's latches stall the default reltol at their reset, as in the loop bench
DETECTOR_RELTOL = 1e-4
# The widths depend on the time since the last edge pair, so the pairs are a reference
# period apart. The first pair only sets the latches, so it may come early.
DETECTOR_FIRST = 1e-9
DETECTOR_SPACING = PERIOD
DETECTOR_TAIL = 0.4e-9
LATE_FEEDBACK = 100e-12
LATE_TOLERANCE = 10e-12
# Each sweep starts one step early and drops that point, because where the operating point
# fails ngspice falls back to a transient, whose end can lie far from the DC solution.
PUMP_SWEEP = (0.39, 0.50, 0.01)
PUMP_FIRST = 0.40
PUMP_POINTS = 11
# A point this far off its line is a failed solution, not a bend: the up current at code 15,
# rscale 0.8 and ss_hot bends 1.6 % as it runs out of headroom at 0.50 V.
PUMP_STRAIGHT = 0.05
PUMP_CODE = 5
# Each band's run lasts RING_RUN_CYCLES of a rough period: band 0 at 0.45 V a little slower
# than tt, growing 7 % a band and as 1 / vring. A corner up to 1.3 times slower still gives
# the cycles that are measured.
RING_ROUGH_PERIOD = 270e-12
RING_ROUGH_STEP = 0.07
RING_RUN_CYCLES = 20
# Each band's step is a bound on its period over RING_POINTS. The bound is band 0 at 0.45 V
# as fast as ff_cold, growing 3.5 % a band and as 1 / vring. Trap reads the ring slow by about
# the square of the step, 0.05 % at 70 steps a cycle. Steps of 4 ps stalled trap at the band
# bits' gates and 5.4 ps at the ring's own nodes, so no step is longer than RING_LONGEST_STEP.
RING_FAST_PERIOD = 200e-12
RING_FAST_STEP = 0.035
RING_POINTS = 70
RING_LONGEST_STEP = 3e-12
RING_SKIP = 1e-9
RING_SKIP_CYCLES = 4
RING_CYCLES = 10
RING_SETTLED = 0.005
# The end bands run first, on the rough period. The bands between them then run for
# RING_INNER_CYCLES of the period on the line through the ends, which the bank equation
# follows within about 1 % (its check band). The start-up and the measured cycles need 16.
RING_INNER_CYCLES = 18
REGULATOR_SWEEP = (1e6, 3e9, 20)

# Hold every fit to WORKERS ngspice runs at once, even when several fits run side by side
RUNS = threading.BoundedSemaphore(WORKERS)


class FitError(Exception):
    pass


def simulate(text, folder, name, stop_time=None, data=None):
    with RUNS:
        return spice.run(text, folder, name, stop_time, data)


def workspace(corner, name):
    """The corner with its run folder moved to a sub-folder of its own, holding the kit cells."""
    local = copy.copy(corner)
    local.folder = corner.folder / name
    local.folder.mkdir(parents=True, exist_ok=True)
    # Clear the data of an earlier run, so that a sweep that writes nothing can't be read
    for stale in local.folder.glob("*.txt"):
        stale.unlink()
    spice.kit_cells(local.folder)
    return local


def deck(corner, title, body, analysis, control, options="klu method=trap"):
    vdd = corner.vdd
    return "\n".join([
        f"* {title}",
        spice.includes(corner, corner.netlist),
        f"Vsupply vdd 0 {vdd}",
        f"Vlogic vdd_logic 0 {vdd}",
        body,
        f".option {options}",
        analysis,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *control,
        ".endc",
        ".end",
        "",
    ])


def read_print(path, names):
    """Values of an ngspice print listing of single values, by name."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        try:
            values[parts[0].strip().lower()] = float(parts[1])
        except ValueError as error:
            raise FitError(f"{path}: unparsed value in '{line.strip()}'") from error
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise FitError(f"{path}: no value of " + ", ".join(missing))
    return {name: values[name.lower()] for name in names}


def parallel(function, values):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(function, values))


# Detector reset pulse

def pulse_width(time, value, level, after):
    """Width at level of the first pulse that rises after the given time."""
    rises = measure.crossings(time, value, level, "rise")
    rises = rises[rises > after]
    if rises.size == 0:
        raise FitError(f"no pulse rises after {after * 1e9:.3f} ns")
    falls = measure.crossings(time, value, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise FitError(f"the pulse that rises at {rises[0] * 1e9:.3f} ns never falls")
    return float(falls[0] - rises[0])


def detector_widths(wave, level, after, suffix=""):
    """Widths of the up and dn pulses that start after the given time."""
    return (pulse_width(wave["time"], wave[f"v(up{suffix})"], level, after),
            pulse_width(wave["time"], wave[f"v(dn{suffix})"], level, after))


def detector_reset(corner):
    """Reset pulse of the detector, with ref and fb rising together, and a run with fb 100 ps late.

    Each detector drives a pump, its DAC and bias at code 5 into an ideal vctrl, so up, upb,
    dn and dnb carry the switch gates of the core. The run starts from uic, because ngspice
    finds no operating point of the detector at ff_cold, and the first edge pair puts the
    latches in a known state before the second is measured.
    """
    local = workspace(corner, "detector")
    vdd = corner.vdd
    first, second = DETECTOR_FIRST, DETECTOR_FIRST + DETECTOR_SPACING
    stop = second + DETECTOR_TAIL

    def clock(delay):
        return (f"PULSE(0 {vdd} {delay - EDGE / 2:.6e} {EDGE} {EDGE} {DETECTOR_SPACING / 2 - EDGE:.6e} "
                f"{DETECTOR_SPACING:.6e})")

    clocks = {"ref_same": clock(first), "fb_same": clock(first), "ref_late": clock(first),
              "fb_late": clock(first + LATE_FEEDBACK)}
    levels = {"reg_en": 1, "pump_en": 1, **bits("icp", PUMP_CODE, 4)}
    body = [driven(clocks, vdd, tuple(clocks)), *held(levels, vdd), f"Vvctrl vctrl 0 DC {PRESET}"]

    # Load each detector with its own pump
    for case in ("same", "late"):
        body += [
            f"Xpfd_{case} vdd 0 ref_{case} fb_{case} up_{case} upb_{case} dn_{case} dnb_{case} maistep_pfd",
            f"Xbias_{case} vdd 0 reg_en ibias_{case} maistep_bias",
            f"Xdac_{case} vdd 0 pump_en ibias_{case} icp0 icp1 icp2 icp3 isrc_{case} isnk_{case} maistep_dac",
            f"Xpump_{case} vdd 0 pump_en up_{case} upb_{case} dn_{case} dnb_{case} isrc_{case} isnk_{case} vctrl "
            "maistep_pump",
        ]
    saves = ["v(ref_same)", "v(fb_same)", "v(up_same)", "v(dn_same)", "v(ref_late)", "v(fb_late)", "v(up_late)",
             "v(dn_late)"]
    text = deck(local, "Detector reset pulse", "\n".join(body),
                f".tran {DETECTOR_STEP:.3e} {stop:.6e} 0 {DETECTOR_STEP:.3e} uic",
                ["save " + " ".join(saves), "run", "wrdata detector.txt " + " ".join(saves)],
                options=f"klu method=trap reltol={DETECTOR_RELTOL}")
    log(f"detector: run, edge pairs at {first * 1e9:.1f} and {second * 1e9:.1f} ns")
    simulate(text, local.folder, "detector", stop, "detector.txt")
    wave = measure.read_wrdata(local.folder / "detector.txt", saves)
    return detector_figures(wave, vdd / 2, second - DETECTOR_SPACING / 4)


DETECTOR_DECK = pathlib.Path(__file__).resolve().parent / "detector.sp"
DETECTOR_PULSES = "detector_pulses.txt"


def detector_gain(corner):
    """Detector-and-pump gain near zero phase error, and the reset pulse, from the detector bench's deck.

    The deck is run as it stands, so that the model's loop gain near lock and the detector_gain
    row come from the same circuit and the same lags. Returns near_ratio, the gain within 2 ps
    of zero over the gain at 10 to 20 ps with both sides together, and the reset pulse widths
    of deck_reset.
    """
    local = workspace(corner, "detector_gain")
    for name in (detector.RAW, DETECTOR_PULSES):
        (local.folder / name).unlink(missing_ok=True)
    try:
        title, body = DETECTOR_DECK.read_text().split("\n", 1)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read the detector deck {DETECTOR_DECK}: {error}") from error
    simulate("\n".join([title, spice.includes(local, local.netlist), body]), local.folder, "detector_gain")
    try:
        rows = detector.read_rows(local.folder / detector.RAW)
        offsets = np.array([row["lag_s"] for row in rows])
        charges = np.array([row["charge_c"] for row in rows])
        ratio = detector.near_ratio(detector.gains(offsets, charges))
    except detector.DetectorError as error:
        raise FitError(f"detector gain: {error}") from error
    log(f"detector: gain near zero {ratio * 100:.1f} % of the gain at 10 to 20 ps")
    wave = measure.read_wrdata(local.folder / DETECTOR_PULSES, ["v(up)", "v(dn)"])
    widths = deck_reset(wave, corner.vdd / 2, offsets, np.array([row["start_s"] for row in rows]))
    return {"near_ratio": ratio, **widths}


def deck_reset(wave, level, offsets, starts):
    """Reset pulse widths of the detector deck's first zero-lag cycle, which follows one other edge pair
    a reference period earlier, as in detector_reset.

    The cycles at the largest lag on each side must show up less dn equal to that lag within
    LATE_TOLERANCE, or the pulses are swapped or lost.
    """
    offsets = np.asarray(offsets, dtype=float)
    starts = np.asarray(starts, dtype=float)
    zeros = np.nonzero(offsets == 0)[0]
    if zeros.size == 0 or offsets.shape != starts.shape:
        raise FitError("detector: no zero-lag cycle to measure the reset pulse")
    up, dn = detector_widths(wave, level, starts[zeros[0]])
    for k in (int(np.argmax(offsets)), int(np.argmin(offsets))):
        late_up, late_dn = detector_widths(wave, level, starts[k])
        if abs(late_up - late_dn - offsets[k]) > LATE_TOLERANCE:
            raise FitError(f"detector: with fb {offsets[k] * 1e12:+.0f} ps late, up is "
                           f"{(late_up - late_dn) * 1e12:+.1f} ps wider than dn")
    log(f"detector: reset pulse up {up * 1e12:.2f} ps, dn {dn * 1e12:.2f} ps at zero lag")
    return {"pfd_up_s": up, "pfd_dn_s": dn, "pfd_reset_s": (up + dn) / 2}


def detector_figures(wave, level, after):
    """Reset pulse widths of the aligned pair, checked against the pair with fb 100 ps late."""
    up, dn = detector_widths(wave, level, after, "_same")
    late_up, late_dn = detector_widths(wave, level, after, "_late")
    difference = late_up - late_dn
    log(f"detector: up {up * 1e12:.2f} ps, dn {dn * 1e12:.2f} ps; fb 100 ps late gives up {late_up * 1e12:.2f} ps, "
        f"dn {late_dn * 1e12:.2f} ps")
    if abs(difference - LATE_FEEDBACK) > LATE_TOLERANCE:
        raise FitError(f"detector: with fb 100 ps late, up is {difference * 1e12:.1f} ps wider than dn, "
                       "not 100 ps within 10 ps")
    return {"pfd_up_s": up, "pfd_dn_s": dn, "pfd_reset_s": (up + dn) / 2, "pfd_late_up_s": late_up,
            "pfd_late_dn_s": late_dn}


# Pump currents

def line_fit(vctrl, current, centre=PRESET):
    """Current as a + b (vctrl - centre) by least squares; returns (a, b)."""
    vctrl = np.asarray(vctrl, dtype=float)
    current = np.asarray(current, dtype=float)
    if vctrl.shape != current.shape or vctrl.ndim != 1 or vctrl.size < 2:
        raise FitError("a line fit needs equal arrays of two or more points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(current))):
        raise FitError("a line fit needs finite values")
    if np.ptp(vctrl) == 0:
        raise FitError("every point has the same vctrl")
    slope, offset = np.polyfit(vctrl - centre, current, 1)
    return float(offset), float(slope)


def worst_mismatch(sweeps):
    """Largest up/down mismatch in % of their mean, with its sign and where it lies.

    sweeps maps (rscale, code) to (vctrl, up, dn) arrays. Returns (percent, rscale, code, vctrl).
    """
    worst = None
    for (rscale, code), (vctrl, up, dn) in sweeps.items():
        up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
        mean = (up + dn) / 2
        if np.any(mean <= 0):
            raise FitError(f"rscale {rscale}, code {code}: pump current is not positive")
        mismatch = 100 * (up - dn) / mean
        k = int(np.argmax(np.abs(mismatch)))
        if worst is None or abs(mismatch[k]) > abs(worst[0]):
            worst = (float(mismatch[k]), rscale, code, float(np.asarray(vctrl)[k]))
    if worst is None:
        raise FitError("no pump sweeps")
    return worst


def pump_deck(corner, rscale, codes):
    """One deck of sweeps of vctrl, up and then dn held on, for each code; rscale None keeps the corner's own."""
    vdd = corner.vdd
    controls = {"reg_en": 1, "pump_en": 1, **bits("icp", 0, 4), "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    if codes == ():
        controls["pump_en"] = 0
    body = "\n".join([
        *held(controls, vdd),
        "Xbias vdd 0 reg_en ibias maistep_bias",
        "Xdac vdd 0 pump_en ibias icp0 icp1 icp2 icp3 isrc isnk maistep_dac",
        "Xpump vdd 0 pump_en up upb dn dnb isrc isnk vctrl maistep_pump",
        f"Vvctrl vctrl 0 DC {PRESET}",
    ])
    start, stop, step = PUMP_SWEEP
    sweep = f"dc vvctrl {start} {stop + step / 2:.4f} {step}"
    # Fall back to 10 ns of transient where the operating point fails, as it does for a few
    # codes at ff_cold, and not to the default 10 us in 100 ns steps.
    control = ["save i(vvctrl)", "optran 1 1 1 10p 10n 0"]
    if rscale is not None:
        control += [f"alterparam rscale = {rscale}", "reset"]
    if codes == ():
        control += [sweep, "wrdata leak.txt i(vvctrl)"]
    for code in codes:
        for k in range(4):
            control += hold_at(f"icp{k}", (code >> k) & 1, vdd)
        for name, (up, upb, dn, dnb) in (("up", (1, 0, 0, 1)), ("dn", (0, 1, 1, 0))):
            for node, level in zip(("up", "upb", "dn", "dnb"), (up, upb, dn, dnb)):
                control += hold_at(node, level, vdd)
            control += [sweep, f"wrdata {name}_code{code}.txt i(vvctrl)"]
    title = "Pump leakage" if codes == () else f"Pump currents, rscale {rscale}"
    return deck(corner, title, body, "", control, "klu")


def pump_sweep(path):
    """vctrl and the current into its source over the fitted range of one sweep."""
    table = measure.read_wrdata(path, ["i(vvctrl)"], "v-sweep")
    kept = table["v-sweep"] > PUMP_FIRST - PUMP_SWEEP[2] / 2
    if np.count_nonzero(kept) != PUMP_POINTS:
        raise FitError(f"{path}: {np.count_nonzero(kept)} points from {PUMP_FIRST} V, {PUMP_POINTS} expected")
    return table["v-sweep"][kept], table["i(vvctrl)"][kept]


def straightness(vctrl, current, centre=PRESET):
    """Largest distance of a point from the fitted line, as a fraction of the current at centre."""
    offset, slope = line_fit(vctrl, current, centre)
    fitted = offset + slope * (np.asarray(vctrl, dtype=float) - centre)
    return float(np.max(np.abs(np.asarray(current) - fitted)) / abs(offset))


def code_sweeps(folder, code):
    """vctrl with the up current and vctrl with the down current at one code, both positive into vctrl."""
    vctrl, up = pump_sweep(folder / f"up_code{code}.txt")
    dn_vctrl, dn = pump_sweep(folder / f"dn_code{code}.txt")
    # A current into vctrl flows into the source's positive node
    return vctrl, up, dn_vctrl, -dn


def pump_lines(vctrl, up, dn_vctrl, dn, where):
    """Lines of the up and down currents, (up_a, up_b, dn_a, dn_b), and the larger distance of a point from them.

    Both sweeps must share vctrl, flow into vctrl and lie within PUMP_STRAIGHT of their lines.
    """
    if not np.array_equal(vctrl, dn_vctrl):
        raise FitError(f"pump: {where}: up and dn sweeps differ")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise FitError(f"pump: {where}: a current flows the wrong way")
    bend = 0.0
    for name, current in (("up", up), ("dn", dn)):
        distance = straightness(vctrl, current)
        if distance > PUMP_STRAIGHT:
            raise FitError(f"pump: {where}: the {name} current lies {100 * distance:.1f} % off its line")
        bend = max(bend, distance)
    return line_fit(vctrl, up) + line_fit(vctrl, dn), bend


def pump_currents(corner, rscales=(0.8, 1.0, 1.2), figures=None):
    """Up and down currents against vctrl at every code and rscale, and the leakage with the pump off.

    Returns ({rscale: {code: (up_a, up_b, dn_a, dn_b)}}, leak), each current as
    a + b (vctrl - 0.45) in amperes, the leakage positive when it raises vctrl. A figures
    dict, where given, receives the worst up/down mismatch and the largest distance of a
    point from its line, both in %.
    """
    if not rscales:
        raise FitError("no rscale to sweep")
    codes = tuple(range(16))

    def sweep(rscale):
        local = workspace(corner, "pump_leak" if rscale is None else f"pump_rscale{rscale:g}")
        name = "leak" if rscale is None else f"rscale {rscale:g}"
        log(f"pump: run, {name}")
        simulate(pump_deck(local, rscale, () if rscale is None else codes), local.folder, "pump")
        if rscale is None:
            vctrl, current = pump_sweep(local.folder / "leak.txt")
            return float(current[np.argmin(np.abs(vctrl - PRESET))])
        result = {code: code_sweeps(local.folder, code) for code in codes}
        log(f"pump: rscale {rscale:g} done, code 15 up {result[15][1][5] * 1e6:.2f} uA")
        return result

    results = parallel(sweep, (None, *rscales))
    leak = results[0]

    # Fit every sweep and check that it is straight
    fits, sweeps, bend = {}, {}, 0.0
    for rscale, result in zip(rscales, results[1:]):
        fits[rscale] = {}
        for code, (vctrl, up, dn_vctrl, dn) in result.items():
            fits[rscale][code], distance = pump_lines(vctrl, up, dn_vctrl, dn, f"rscale {rscale:g}, code {code}")
            bend = max(bend, distance)
            sweeps[(rscale, code)] = (vctrl, up, dn)
    log(f"pump: every current within {100 * bend:.2f} % of its line")
    worst = worst_mismatch(sweeps)
    log(f"pump: leakage into vctrl {leak * 1e9:.3f} nA; worst mismatch {worst[0]:+.2f} % "
        f"at rscale {worst[1]:g}, code {worst[2]}, vctrl {worst[3]:.3f} V")
    if figures is not None:
        figures.update(pump_mismatch_pct=worst[0], pump_line_error_pct=100 * bend)
    return fits, leak


# Ring bank

def ring_period(time, value, level, skip, skip_cycles=RING_SKIP_CYCLES, cycles=RING_CYCLES, settled=RING_SETTLED):
    """Mean period of the rising crossings, from the first and last edges used.

    The edges before skip and the skip_cycles edges after it are start-up. The run must then
    hold the given number of whole cycles, and the mean periods of the first and second half
    of them must agree within the settled fraction.
    """
    edges = measure.crossings(time, value, level, "rise")
    edges = edges[edges > skip][skip_cycles:]
    if edges.size < cycles + 1:
        raise FitError(f"only {max(edges.size - 1, 0)} cycles after the start-up, {cycles} needed")
    half = edges.size // 2
    first = (edges[half] - edges[0]) / half
    second = (edges[-1] - edges[half]) / (edges.size - 1 - half)
    if abs(second / first - 1) > settled:
        raise FitError(f"the period still moves: {first * 1e12:.2f} ps, then {second * 1e12:.2f} ps")
    return float((edges[-1] - edges[0]) / (edges.size - 1)), float(edges[0]), float(edges[-1])


def mean_current(time, current, start, stop):
    time = np.asarray(time, dtype=float)
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise FitError(f"fewer than 2 points between {start:.4g} and {stop:.4g} s")
    span = time[chosen]
    return float(np.trapezoid(np.asarray(current)[chosen], span) / (span[-1] - span[0]))


def bank_fit(vrings, bands, periods, centre=PRESET):
    """Period = A + B band at each vring, then A and B as quadratics in x = vring - centre.

    periods[i][j] is the period at vrings[i] and bands[j]. Returns (a0, a1, a2, b0, b1, b2).
    """
    vrings = np.asarray(vrings, dtype=float)
    bands = np.asarray(bands, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (vrings.size, bands.size):
        raise FitError(f"periods of shape {periods.shape} for {vrings.size} voltages and {bands.size} bands")
    if vrings.size < 3 or np.unique(vrings).size != vrings.size:
        raise FitError("the bank fit needs three or more distinct voltages")
    if np.unique(bands).size < 2:
        raise FitError("the bank fit needs two or more distinct bands")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise FitError("the bank fit needs positive finite periods")
    design = np.column_stack([np.ones_like(bands), bands])
    offsets, slopes = np.linalg.lstsq(design, periods.T, rcond=None)[0]
    x = vrings - centre
    a2, a1, a0 = np.polyfit(x, offsets, 2)
    b2, b1, b0 = np.polyfit(x, slopes, 2)
    return tuple(float(value) for value in (a0, a1, a2, b0, b1, b2))


def bank_period(coefficients, vring, band, centre=PRESET):
    a0, a1, a2, b0, b1, b2 = coefficients
    x = np.asarray(vring, dtype=float) - centre
    return (a0 + a1 * x + a2 * x ** 2) + (b0 + b1 * x + b2 * x ** 2) * np.asarray(band, dtype=float)


def bank_error_pct(coefficients, vring, band, period):
    """Error of the bank equation in % of the measured period."""
    if not period > 0:
        raise FitError("a measured period must be positive")
    return float(100 * (bank_period(coefficients, vring, band) / period - 1))


def ring_stop(vring, band):
    rough = RING_ROUGH_PERIOD * (1 + RING_ROUGH_STEP * band) * PRESET / vring
    return round(RING_SKIP + RING_RUN_CYCLES * rough, 12)


def inner_stops(vring, ends, bands):
    """Stops of the bands between two measured end bands, from the line in band through their periods.

    ends maps the two end bands to their periods. No stop is longer than the rough one.
    """
    if len(ends) != 2:
        raise FitError("the inner runs need exactly two end bands")
    (low, low_period), (high, high_period) = sorted(ends.items())
    if not (low_period > 0 and high_period > 0):
        raise FitError("the end bands need positive periods")
    stops = {}
    for band in bands:
        if not low < band < high:
            raise FitError(f"band {band} does not lie between the end bands {low} and {high}")
        period = low_period + (high_period - low_period) * (band - low) / (high - low)
        stops[band] = min(round(RING_SKIP + RING_INNER_CYCLES * period, 12), ring_stop(vring, band))
    return stops


def ring_step(vring, band):
    fast = RING_FAST_PERIOD * (1 + RING_FAST_STEP * band) * PRESET / vring
    return round(min(fast / RING_POINTS, RING_LONGEST_STEP), 14)


def ring_deck(corner, vring, bands, stops=None):
    """Runs of the ring at each band in turn, each to its stop (the rough stop where none is given)."""
    stops = stops or {band: ring_stop(vring, band) for band in bands}
    vdd = corner.vdd
    body = "\n".join([
        *held(bits("band", bands[0], 5), vdd),
        f"Vring vring 0 DC {vring}",
        "Xring vring 0 vdd band0 band1 band2 band3 band4 ring_out maistep_ring",
        "Xrestore_out vdd 0 ring_out clk_full maistep_restore",
        "Xbuffer vdd 0 clk_full clk_out maistep_buffer",
        "Clane clk_out 0 10f",
        "Xrestore_count vdd 0 ring_out count_clk maistep_restore",
        # Kick the output so that the three stages do not rise together from 0 V
        f".ic v(ring_out)={vring}",
    ])
    control = ["save v(ring_out) i(vring)"]
    for band in bands:
        for k in range(5):
            control += hold_at(f"band{k}", (band >> k) & 1, vdd)
        step = ring_step(vring, band)
        control += [f"tran {step:.3e} {stops[band]:.6e} 0 {step:.3e} uic",
                    f"wrdata band{band}.txt v(ring_out) i(vring)", "destroy all"]
    return deck(corner, f"Ring bank at vring {vring} V", body, "", control)


def ring_bank(corner, bands=(0, 6, 16, 31), check=21, vrings=(0.40, 0.45, 0.50)):
    """Ring period against band and vring as a bank equation, with the ring loaded as in the core.

    Returns a dict of ring_a0 to ring_b2, for a period in seconds, with check_error_pct (the
    bank equation's error at the check band in % by vring), and periods and currents (the
    ring's period and mean supply current by (band, vring)).
    """
    if check in bands:
        raise FitError(f"check band {check} is also a fit band")
    measured = tuple(bands) + (check,)
    for band in measured:
        if not 0 <= band < 1 << search.BAND_BITS:
            raise FitError(f"band {band} is outside 0 to 31")

    ends = (min(measured), max(measured))
    inner = tuple(band for band in measured if band not in ends)

    def read(local, vring, band, stop):
        wave = measure.read_wrdata(local.folder / f"band{band}.txt", ["v(ring_out)", "i(vring)"])
        if wave["time"][-1] < stop * (1 - 1e-6):
            raise FitError(f"ring: band {band} at {vring:.3f} V stopped at {wave['time'][-1] * 1e9:.3f} ns")
        try:
            period, first, last = ring_period(wave["time"], wave["v(ring_out)"], vring / 2, RING_SKIP)
        except FitError as error:
            raise FitError(f"ring: band {band} at {vring:.3f} V: {error}") from error
        current = -mean_current(wave["time"], wave["i(vring)"], first, last)
        log(f"ring: {vring:.3f} V band {band}: {1e-9 / period:.4f} GHz, {current * 1e3:.3f} mA")
        return period, current

    def run(vring):
        local = workspace(corner, f"ring_{vring * 1e3:.0f}mV")

        # Run the end bands on the rough period
        log(f"ring: run at {vring:.3f} V, end bands {ends[0]} and {ends[1]}")
        stops = {band: ring_stop(vring, band) for band in ends}
        simulate(ring_deck(local, vring, ends, stops), local.folder, "ring")
        points = {band: read(local, vring, band, stops[band]) for band in ends}
        if not inner:
            return points

        # Run the bands between them on the line through their periods
        stops = inner_stops(vring, {band: points[band][0] for band in ends}, inner)
        log(f"ring: run at {vring:.3f} V, bands " +
            ", ".join(f"{band} to {stops[band] * 1e9:.2f} ns" for band in inner))
        simulate(ring_deck(local, vring, inner, stops), local.folder, "ring_inner")
        points.update({band: read(local, vring, band, stops[band]) for band in inner})
        return points

    results = parallel(run, vrings)

    # Fit the bank and check it at the check band
    periods = [[result[band][0] for band in bands] for result in results]
    coefficients = bank_fit(vrings, bands, periods)
    errors = {}
    for vring, result in zip(vrings, results):
        errors[vring] = bank_error_pct(coefficients, vring, check, result[check][0])
        log(f"ring: check band {check} at {vring:.3f} V, bank equation off by {errors[vring]:+.3f} %")
    names = ("ring_a0", "ring_a1", "ring_a2", "ring_b0", "ring_b1", "ring_b2")
    fit = dict(zip(names, coefficients))
    fit["check_error_pct"] = errors
    fit["periods"] = {(band, vring): result[band][0] for vring, result in zip(vrings, results) for band in measured}
    fit["currents"] = {(band, vring): result[band][1] for vring, result in zip(vrings, results) for band in measured}
    return fit


# Regulator response

def second_order(frequency, gain, natural, damping):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gain * natural ** 2 / (s ** 2 + 2 * damping * natural * s + natural ** 2)


def bandwidth(frequency, response):
    """First frequency at which the response falls 3 dB below its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(response)))
    if frequency.size < 2 or level.shape != frequency.shape:
        raise FitError("a bandwidth needs equal arrays of two or more points")
    drop = level - level[0] + 10 * np.log10(2)
    below = np.nonzero(drop < 0)[0]
    if below.size == 0:
        raise FitError(f"the response stays within 3 dB up to {frequency[-1] / 1e6:.0f} MHz")
    k = below[0]
    fraction = drop[k - 1] / (drop[k - 1] - drop[k])
    log_frequency = np.log10(frequency)
    return float(10 ** (log_frequency[k - 1] + fraction * (log_frequency[k] - log_frequency[k - 1])))


def second_order_fit(frequency, response):
    """G, wn and zeta of G wn^2 / (s^2 + 2 zeta wn s + wn^2), fitted to a complex response."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 4 or response.shape != frequency.shape:
        raise FitError("a second-order fit needs equal arrays of four or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise FitError("a second-order fit needs finite values")
    gain = abs(response[0])
    natural = 2 * np.pi * bandwidth(frequency, response)

    def residual(parameters):
        error = second_order(frequency, parameters[0], np.exp(parameters[1]), parameters[2]) - response
        return np.concatenate([error.real, error.imag])

    result = scipy.optimize.least_squares(residual, [gain, np.log(natural), 0.7],
                                          bounds=([0, -np.inf, 1e-3], [np.inf, np.inf, 10]), x_scale="jac")
    if not result.success:
        raise FitError(f"the second-order fit did not converge: {result.message}")
    return float(result.x[0]), float(np.exp(result.x[1])), float(result.x[2])


def fit_error_db(frequency, response, gain, natural, damping, limit):
    """Largest magnitude error in dB of the fitted response up to limit."""
    frequency = np.asarray(frequency, dtype=float)
    chosen = frequency <= limit
    if not np.any(chosen):
        raise FitError(f"no point at or below {limit / 1e6:.1f} MHz")
    fitted = second_order(frequency[chosen], gain, natural, damping)
    error = 20 * np.log10(np.abs(fitted)) - 20 * np.log10(np.abs(np.asarray(response)[chosen]))
    return float(np.max(np.abs(error)))


def regulator_response(corner, vctrl, load_current, load_slope):
    """Offset and closed-loop response from vctrl to vring, with a load that follows vring.

    Returns reg_offset_v (vring - vctrl at the given vctrl), reg_gain, reg_line_v (the intercept
    of vring = reg_gain vctrl + reg_line_v through that point, which the model takes),
    reg_wn (rad/s), reg_zeta, bandwidth_hz (the -3 dB bandwidth read from the data) and
    fit_error_db (the fit's worst error up to it).
    """
    local = workspace(corner, "regulator")
    start, stop, points = REGULATOR_SWEEP
    body = "\n".join([
        driven({"reg_en": 1}, corner.vdd, ("reg_en",)),
        "Xbias vdd 0 reg_en ibias maistep_bias",
        "Xreg vdd 0 reg_en ibias vctrl vring maistep_reg",
        f"Vvctrl vctrl 0 DC {vctrl} AC 1",
        f"Bload vring 0 I = {load_current:.6e} + {load_slope:.6e} * (v(vring) - {vctrl})",
    ])
    control = [
        "op",
        "print v(vring) v(vctrl) > regulator_op.txt",
        f"ac dec {points} {start:.3e} {stop:.3e}",
        "let response_real = real(v(vring))",
        "let response_imag = imag(v(vring))",
        "wrdata regulator_ac.txt response_real response_imag",
    ]
    log(f"regulator: run at vctrl {vctrl:.3f} V, load {load_current * 1e3:.3f} mA and "
        f"{load_slope * 1e3:.2f} mA/V")
    simulate(deck(local, "Regulator response", body, "", control), local.folder, "regulator")

    operating = read_print(local.folder / "regulator_op.txt", ["v(vring)", "v(vctrl)"])
    offset = operating["v(vring)"] - operating["v(vctrl)"]
    table = measure.read_wrdata(local.folder / "regulator_ac.txt", ["response_real", "response_imag"], "frequency")
    frequency = table["frequency"]
    response = table["response_real"] + 1j * table["response_imag"]
    expected = int(np.floor(points * np.log10(stop / start) + 1e-6)) + 1
    if frequency.size != expected or not np.isclose(frequency[0], start):
        raise FitError(f"regulator: {frequency.size} frequencies from {frequency[0]:.4g} Hz, "
                       f"{expected} from {start:.4g} Hz expected")

    gain, natural, damping = second_order_fit(frequency, response)
    corner_frequency = bandwidth(frequency, response)
    error = fit_error_db(frequency, response, gain, natural, damping, corner_frequency)
    log(f"regulator: offset {offset * 1e3:.2f} mV, gain {gain:.4f}, fn {natural / 2 / np.pi / 1e6:.1f} MHz, "
        f"zeta {damping:.3f}, bandwidth {corner_frequency / 1e6:.1f} MHz, fit within {error:.3f} dB")
    return {"reg_offset_v": offset, "reg_gain": gain, "reg_line_v": operating["v(vring)"] - gain * operating["v(vctrl)"],
            "reg_wn": natural, "reg_zeta": damping,
            "bandwidth_hz": corner_frequency, "fit_error_db": error}


# Bench

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(figures, name, function, *args):
    start = child_seconds()
    result = function(*args)
    figures[f"{name}_cpu_s"] = child_seconds() - start
    log(f"{name}: {figures[f'{name}_cpu_s']:.1f} s of CPU")
    return result


def main():
    try:
        corner = spice.Corner()
        log(f"corner {corner.name}")
        figures = {}
        figures.update(timed(figures, "detector", detector_reset, corner))

        fits, leak = timed(figures, "pump", pump_currents, corner, (0.8, 1.0, 1.2), figures)
        for rscale, table in fits.items():
            for code, values in table.items():
                for name, value in zip(("up_a", "up_b", "dn_a", "dn_b"), values):
                    figures[f"pump_{name}_r{rscale * 100:03.0f}_code{code:02d}"] = value
        figures["pump_leak_a"] = leak

        bank = timed(figures, "ring", ring_bank, corner)
        figures.update({name: value for name, value in bank.items() if name.startswith("ring_")})
        for vring, error in bank["check_error_pct"].items():
            figures[f"ring_check_error_pct_{vring * 1e3:.0f}mv"] = error
        for band, vring in sorted(bank["periods"], key=lambda key: (key[1], key[0])):
            label = f"{vring * 1e3:.0f}mv_band{band:02d}"
            figures[f"ring_period_s_{label}"] = bank["periods"][(band, vring)]
            figures[f"ring_current_a_{label}"] = bank["currents"][(band, vring)]

        # Load the regulator with the ring at band 16
        currents = bank["currents"]
        slope = (currents[(16, 0.50)] - currents[(16, 0.40)]) / 0.10
        regulator = timed(figures, "regulator", regulator_response, corner, PRESET, currents[(16, PRESET)], slope)
        figures.update({name if name.startswith("reg_") else f"reg_{name}": value
                        for name, value in regulator.items()})
    except (spice.SimulationError, measure.MeasureError, FitError) as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1
    figures["blocks_cpu_s"] = sum(value for name, value in figures.items() if name.endswith("_cpu_s"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
