# Noise budget equations
#
# Every figure here is an estimate. ngspice has no periodic noise analysis and its devices
# are silent in transient, so the ring's phase noise is built from a simulated impulse
# sensitivity and .noise at frozen bias points, after "A General Theory of Phase Noise in
# Electrical Oscillators" (Hajimiri and Lee), its sections on the impulse sensitivity
# function and on cyclostationary noise sources. Phase noise is carried as the
# single-sided spectrum S_phi in rad^2/Hz, and L(f) = S_phi / 2 for small angles.
import pathlib

import numpy as np

LOW_HZ = 100e3
HIGH_HZ = 125e6
INTEGRATION_POINTS = 4001
SOURCES = ("ring", "regulator", "resistor", "pump")


class BudgetError(Exception):
    pass


def _checked(frequency, values, name):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or values.shape != frequency.shape:
        raise BudgetError(f"{name}: frequency and spectrum must be equal arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise BudgetError(f"{name}: values that are not finite")
    if np.any(frequency <= 0) or not np.all(np.diff(frequency) > 0):
        raise BudgetError(f"{name}: frequencies must be positive and rising")
    if np.any(values < 0):
        raise BudgetError(f"{name}: a negative noise density")
    return frequency, values


def log_interpolate(frequency, values, at):
    """Spectrum at the given frequencies, straight between points on log-log axes."""
    frequency, values = _checked(frequency, values, "interpolation")
    at = np.asarray(at, dtype=float)
    if at.min() < frequency[0] * (1 - 1e-9) or at.max() > frequency[-1] * (1 + 1e-9):
        raise BudgetError(f"{at.min():.4g} to {at.max():.4g} Hz lies outside the spectrum's "
                          f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    # Zero stays zero, because a log can't carry it
    floor = np.where(values > 0, values, np.nan)
    result = np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor)))
    zero = np.interp(np.log(at), np.log(frequency), (values == 0).astype(float)) > 0
    return np.where(zero, 0.0, result)


def jitter_seconds(frequency, phase_psd, carrier_hz, low=LOW_HZ, high=HIGH_HZ):
    """RMS jitter of a carrier from its single-sided phase noise S_phi (rad^2/Hz), low to high."""
    if not carrier_hz > 0 or not 0 < low < high:
        raise BudgetError("the carrier and the band must be positive, with low below high")
    grid = np.logspace(np.log10(low), np.log10(high), INTEGRATION_POINTS)
    density = log_interpolate(frequency, phase_psd, grid)
    variance = np.trapezoid(density, grid)
    return float(np.sqrt(variance) / (2 * np.pi * carrier_hz))


def root_sum_square(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BudgetError("nothing finite to add")
    return float(np.sqrt(np.sum(values ** 2)))


# Impulse sensitivity

def kick_shifts(reference_edges, kicked_edges, kick_times, skip=1, count=3):
    """Edge time added by each kick, read from later edges against the unkicked run.

    For each kick, the mean of kicked minus reference edges over count edges, from the
    (skip + 1)th edge after the kick, less the same mean after the kick before it. The
    first edges after a kick are skipped, because the swing is still recovering there.
    """
    reference = np.asarray(reference_edges, dtype=float)
    kicked = np.asarray(kicked_edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if reference.ndim != 1 or reference.size < 3 or kicked.shape != reference.shape:
        raise BudgetError(f"{reference.size} reference and {kicked.size} kicked edges; equal counts of three "
                          "or more are needed")
    if kicks.ndim != 1 or kicks.size < 1 or not np.all(np.diff(kicks) > 0):
        raise BudgetError("kick times must rise")
    period = float(np.median(np.diff(reference)))
    if np.max(np.abs(kicked - reference)) > period / 4:
        raise BudgetError("a kicked edge lies a quarter period from its reference edge; the kick is too large")
    shifts, before = [], 0.0
    for k, time in enumerate(kicks):
        following = np.nonzero(reference > time)[0][skip:skip + count]
        limit = kicks[k + 1] if k + 1 < kicks.size else np.inf
        if following.size < count or reference[following[-1]] >= limit:
            raise BudgetError(f"kick {k} at {time * 1e9:.4f} ns: fewer than {skip + count} edges before the next kick "
                              "or the end")
        after = float(np.mean(kicked[following] - reference[following]))
        shifts.append(after - before)
        before = after
    return np.array(shifts), period


def kick_phases(reference_edges, kick_times):
    """Phase of each kick in the cycle, as a fraction after the last reference edge before it."""
    reference = np.asarray(reference_edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    period = float(np.median(np.diff(reference)))
    phases = []
    for time in kicks:
        earlier = reference[reference <= time]
        if earlier.size == 0:
            raise BudgetError(f"kick at {time * 1e9:.4f} ns lies before the first reference edge")
        phases.append(((time - earlier[-1]) / period) % 1.0)
    return np.array(phases)


def sensitivity(shifts, period, charge):
    """Phase gained per coulomb (rad/C) from each kick's edge shift.

    A late edge is a phase lag, so a positive shift gives a negative sensitivity. The
    normalised ISF of Hajimiri and Lee is this times the node's q_max.
    """
    if not period > 0 or charge == 0:
        raise BudgetError("the period must be positive and the charge non-zero")
    return -2 * np.pi * np.asarray(shifts, dtype=float) / (period * charge)


def paired_sensitivity(push_shifts, pull_shifts, period, charge):
    """Sensitivity from kicks of +charge and -charge at the same phases.

    Half their difference keeps the part of the shift that is linear in the charge.
    """
    push, pull = np.asarray(push_shifts, dtype=float), np.asarray(pull_shifts, dtype=float)
    if push.shape != pull.shape:
        raise BudgetError(f"{push.size} kicks of one sign and {pull.size} of the other")
    return sensitivity((push - pull) / 2, period, charge)


def periodic(phases, values, at):
    """Values around the cycle at the given phases, straight between the measured ones."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    return np.interp(np.asarray(at, dtype=float) % 1.0, phases[order], np.asarray(values, dtype=float)[order],
                     period=1.0)


def cycle_statistics(phases, values, points=3600):
    """Mean and rms over the cycle of the interpolated values, so that uneven kick phases carry no weight."""
    curve = periodic(phases, values, np.arange(points) / points)
    return float(np.mean(curve)), float(np.sqrt(np.mean(curve ** 2)))


def ring_phase_noise(frequency, isf_phases, isf, bias_phases, devices):
    """Free-running phase noise of the ring, white and flicker parts, in rad^2/Hz.

    devices maps a device to (shift, white, flicker): shift is the delay of its drain node
    behind the kicked node as a fraction of a cycle, and white and flicker are its noise
    current densities (A^2/Hz) at each bias point (rows) and frequency (columns). The
    bias points sample the cycle evenly, so a mean over them is a mean over the cycle.

    White noise: d(phi)/dt has density mean(h^2 S_w), with h the node's sensitivity.
    Flicker: only the cycle mean of h sqrt(S_f) converts it, one device at a time,
    because the devices' flicker sources are independent.
    """
    frequency = np.asarray(frequency, dtype=float)
    bias_phases = np.asarray(bias_phases, dtype=float)
    white_rate = np.zeros_like(frequency)
    flicker_rate = np.zeros_like(frequency)
    if not devices:
        raise BudgetError("no ring devices")
    for name, (shift, white, flicker) in devices.items():
        white, flicker = np.asarray(white, dtype=float), np.asarray(flicker, dtype=float)
        if white.shape != (bias_phases.size, frequency.size) or flicker.shape != white.shape:
            raise BudgetError(f"{name}: noise of shape {white.shape}, not {(bias_phases.size, frequency.size)}")
        if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(white + flicker)):
            raise BudgetError(f"{name}: negative or non-finite noise density")
        h = periodic(isf_phases, isf, bias_phases - shift)[:, None]
        white_rate += np.mean(h ** 2 * white, axis=0)
        flicker_rate += np.mean(h * np.sqrt(flicker), axis=0) ** 2
    omega = 2 * np.pi * frequency
    return white_rate / omega ** 2, flicker_rate / omega ** 2


# Loop transfers

def regulator_response(frequency, gain, natural, damping):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gain * natural ** 2 / (s ** 2 + 2 * damping * natural * s + natural ** 2)


def transfers(frequency, open_gain, divide, icp, ring_gain, regulator):
    """|H|^2 from each source to the output phase.

    ring: phase of the free-running ring (rad), high-passed by 1 / (1 + L).
    pump: current into vctrl (A), seen as a reference phase error of 2 pi i / Icp.
    vring: voltage at the ring's supply (V), through 2 pi Kvco / s and 1 / (1 + L).
    vctrl: voltage at vctrl with the pump open (V), through the regulator first.
    """
    frequency = np.asarray(frequency, dtype=float)
    open_gain = np.asarray(open_gain, dtype=complex)
    if open_gain.shape != frequency.shape:
        raise BudgetError("open-loop gain and frequency differ in shape")
    if not (icp > 0 and ring_gain > 0 and divide > 0):
        raise BudgetError("Icp, the ring's gain and N must be positive")
    closed = 1 / (1 + open_gain)
    oscillator = np.abs(ring_gain / frequency * closed) ** 2
    return {
        "ring": np.abs(closed) ** 2,
        "pump": np.abs(2 * np.pi / icp * divide * open_gain * closed) ** 2,
        "vring": oscillator,
        "vctrl": np.abs(regulator_response(frequency, *regulator)) ** 2 * oscillator,
    }


def gated(white, flicker, duty):
    """Noise of a source that reaches vctrl for a fraction duty of each reference cycle.

    White noise keeps duty of its density. Flicker is slow against the window, so it passes
    at the window's mean, duty^2.
    """
    if not 0 < duty <= 1:
        raise BudgetError(f"duty {duty} is outside 0 to 1")
    return duty * np.asarray(white, dtype=float) + duty ** 2 * np.asarray(flicker, dtype=float)


def output_noise(ring, sources, gains, duty, flicker_factor=1.0):
    """Output phase noise of each source (rad^2/Hz), every flicker density scaled by flicker_factor.

    ring is (white, flicker) of the free-running ring in rad^2/Hz. sources holds the pump's
    current, vring and vctrl densities, the first two as white and flicker parts. The filter
    resistor has no flicker. Each device's flicker is a source of its own in .noise, so a
    factor on its density scales its contribution at the output by the same factor.
    """
    if not flicker_factor >= 0:
        raise BudgetError(f"flicker factor {flicker_factor} is negative")
    white, flicker = ring
    return {
        "ring": (white + flicker_factor * flicker) * gains["ring"],
        "regulator": (sources["vring_white"] + flicker_factor * sources["vring_flicker"]) * gains["vring"],
        "resistor": sources["vctrl"] * gains["vctrl"],
        "pump": gated(sources["pump_white"], flicker_factor * sources["pump_flicker"], duty) * gains["pump"],
    }


def shares(frequency, output, carrier_hz):
    """Jitter in seconds of each source's output phase noise, and their root sum of squares."""
    result = {name: jitter_seconds(frequency, density, carrier_hz) for name, density in output.items()}
    result["total"] = root_sum_square(result.values())
    return result


# Spectra file

def write_spectra(path, frequency, output, note):
    names = list(output)
    table = np.column_stack([frequency] + [output[name] for name in names])
    header = f"{note}\nfrequency " + " ".join(names)
    np.savetxt(path, table, header=header, fmt="%.8e")


def read_spectra(path):
    """Note line and spectra by name from a file written by write_spectra."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if len(comments) < 2 or comments[-1].split()[:1] != ["frequency"]:
        raise BudgetError(f"{path}: no note and column header")
    names = comments[-1].split()
    if not rows:
        raise BudgetError(f"{path}: no data rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise BudgetError(f"{path}: unparsed data: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise BudgetError(f"{path}: rows do not match the {len(names)} columns of the header")
    spectra = {name: table[:, k] for k, name in enumerate(names)}
    for name in names[1:]:
        _checked(spectra["frequency"], spectra[name], f"{path}: {name}")
    return comments[0], spectra
