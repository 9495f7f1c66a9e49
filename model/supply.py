# Supply ripple through the loop
from dataclasses import dataclass

import numpy as np
import scipy.optimize

from model import loop


class SupplyError(Exception):
    pass


@dataclass
class Loop:
    """The corner's loop at its lock point: pump current, ring gain from vring, filter and regulator fit."""
    icp: float
    ring_gain: float
    divide: int
    r: float
    c1: float
    c2: float
    reg_gain: float
    reg_wn: float
    reg_zeta: float
    delay: float

    def open_loop(self, frequency):
        return loop.open_loop(np.atleast_1d(frequency), self.icp, self.ring_gain, self.divide, self.r, self.c1,
                              self.c2, self.reg_gain, self.reg_wn, self.reg_zeta, self.delay)


def _finite(name, value):
    value = np.asarray(value)
    if not np.all(np.isfinite(value)):
        raise SupplyError(f"{name} is not finite")
    return value


def _samples(what, least, *arrays):
    """The arrays, which must be one-dimensional, of one length of least or more, and finite."""
    first = arrays[0]
    if first.ndim != 1 or any(array.shape != first.shape for array in arrays) or first.size < least:
        raise SupplyError(f"{what} needs equal one-dimensional arrays of {least} or more points")
    for array in arrays:
        _finite(what, array)
    return arrays


def high_pass(gain):
    """Error transfer 1 / (1 + L): what the loop leaves of a disturbance at the ring."""
    return 1 / (1 + _finite("the open-loop gain", gain))


def low_pass(gain):
    """Closed-loop transfer L / (1 + L): what reaches the output of a disturbance at the detector."""
    gain = _finite("the open-loop gain", gain)
    return gain / (1 + gain)


def ring_time(deviation, frequency, carrier):
    """Edge time error of the free-running ring for a frequency deviation phasor (Hz) at the ripple frequency.

    The ring's phase in cycles is the integral of the deviation, and a ring ahead in
    phase puts its edges early: e = -deviation / (j w f0).
    """
    frequency = _finite("the ripple frequency", frequency)
    if np.any(frequency <= 0) or not carrier > 0:
        raise SupplyError("the ripple and carrier frequencies must be positive")
    return -_finite("the frequency deviation", deviation) / (2j * np.pi * frequency * carrier)


def ring_path(deviation, frequency, carrier, settings):
    """Output time error phasor (s) of the ring's frequency modulation, high-passed by the loop."""
    return ring_time(deviation, frequency, carrier) * high_pass(settings.open_loop(frequency))


def feedback_path(delay, frequency, settings):
    """Output time error phasor (s) of a delay in the feedback path, low-passed and of opposite sign."""
    return -_finite("the feedback delay", delay) * low_pass(settings.open_loop(frequency))


def output_path(delay):
    """Output time error phasor (s) of a delay after the ring, which the loop never sees."""
    return _finite("the output delay", delay) * np.ones(1)


def pump_delay(charge, icp):
    """Feedback delay that gives the same pumped charge per reference cycle (C / A = s)."""
    if not icp > 0:
        raise SupplyError("the pump current must be positive")
    return _finite("the pumped charge", charge) / icp


def peak_to_peak(coherent, linear=()):
    """Peak-to-peak output jitter (s): paths of known phase summed as phasors, the rest by magnitude."""
    coherent = [complex(_finite("a path", np.asarray(value).ravel()[0])) for value in coherent]
    linear = [abs(complex(_finite("a path", np.asarray(value).ravel()[0]))) for value in linear]
    if not coherent and not linear:
        raise SupplyError("no path to sum")
    return 2 * (abs(sum(coherent)) + sum(linear))


def worst_frequency(frequency, value):
    """Frequency and value of the peak of a response sampled on a grid, found between the grid points.

    A parabola in log frequency through the largest sample and its two neighbours places the
    peak. A largest sample at either end of the grid is returned as it is.
    """
    frequency, value = _samples("a worst frequency", 3, np.asarray(frequency, dtype=float),
                                np.asarray(value, dtype=float))
    if np.any(frequency <= 0):
        raise SupplyError("the ripple frequencies must be positive")
    order = np.argsort(frequency)
    frequency, value = frequency[order], value[order]
    if np.any(np.diff(frequency) <= 0):
        raise SupplyError("a ripple frequency is repeated")
    k = int(np.argmax(value))
    if k == 0 or k == frequency.size - 1:
        return float(frequency[k]), float(value[k])

    # Fit the parabola about the largest sample
    x = np.log(frequency[k - 1:k + 2]) - np.log(frequency[k])
    coefficients = np.polyfit(x, value[k - 1:k + 2], 2)
    curve, slope, _ = coefficients
    if curve >= 0:
        return float(frequency[k]), float(value[k])
    peak = float(np.clip(-slope / (2 * curve), x[0], x[2]))
    level = float(np.polyval(coefficients, peak))
    return float(frequency[k] * np.exp(peak)), max(level, float(value[k]))


def one_pole(frequency, high, step, pole):
    """Response high + step / (1 + j f / pole): a path that partly follows vdd at low frequency."""
    return high + step / (1 + 1j * np.asarray(frequency, dtype=float) / pole)


def fit_one_pole(frequency, response, lowest=1e6, highest=1e9):
    """Real high, step and pole (Hz) of one_pole fitted to complex responses, the pole held in reach."""
    frequency, response = _samples("a one-pole fit", 2, np.asarray(frequency, dtype=float),
                                   np.asarray(response, dtype=complex))
    scale = float(np.max(np.abs(response)))
    if scale == 0:
        raise SupplyError("a one-pole fit needs a response that is not zero")

    def residual(parameters):
        error = (one_pole(frequency, parameters[0], parameters[1], np.exp(parameters[2])) - response / scale)
        return np.concatenate([error.real, error.imag])

    order = np.argsort(frequency)
    high = response[order[-1]].real / scale
    start = [high, response[order[0]].real / scale - high, np.log(np.sqrt(lowest * highest))]
    result = scipy.optimize.least_squares(residual, start, bounds=([-np.inf, -np.inf, np.log(lowest)],
                                                                   [np.inf, np.inf, np.log(highest)]))
    if not result.success:
        raise SupplyError(f"the one-pole fit did not converge: {result.message}")
    return float(result.x[0] * scale), float(result.x[1] * scale), float(np.exp(result.x[2]))


def direct_response(frequency, deviation, rejection, ring_gain, scale=100e6):
    """Ring deviation per volt of vdd that does not pass through vring (Hz/V), fitted to the runs.

    The fit is a0 + a2 (f / scale)^2 + j (b1 f / scale + b3 (f / scale)^3), even in its real part and
    odd in its imaginary part as every real response is, so it flattens towards DC. deviation and
    rejection are per volt of vdd at the frequencies. Returns (a0, a2, b1, b3).
    """
    frequency = _finite("the ripple frequency", np.atleast_1d(np.asarray(frequency, dtype=float)))
    deviation = _finite("the frequency deviation", np.atleast_1d(np.asarray(deviation, dtype=complex)))
    rejection = _finite("the rejection", np.atleast_1d(np.asarray(rejection, dtype=complex)))
    if not (frequency.shape == deviation.shape == rejection.shape) or frequency.size < 3:
        raise SupplyError("the direct response needs equal arrays of three or more frequencies")
    if np.unique(frequency).size != frequency.size or np.any(frequency <= 0):
        raise SupplyError("the direct response needs distinct positive frequencies")
    rest = deviation - ring_gain * rejection
    x = frequency / scale
    even = np.linalg.lstsq(np.column_stack([np.ones_like(x), x ** 2]), rest.real, rcond=None)[0]
    odd = np.linalg.lstsq(np.column_stack([x, x ** 3]), rest.imag, rcond=None)[0]
    return float(even[0]), float(even[1]), float(odd[0]), float(odd[1])


def direct_at(frequency, coefficients, scale=100e6):
    """The fitted direct response (Hz/V) at any frequency."""
    a0, a2, b1, b3 = coefficients
    x = np.asarray(frequency, dtype=float) / scale
    return a0 + a2 * x ** 2 + 1j * (b1 * x + b3 * x ** 3)


def paths(frequency, amplitude, deviation, output, count, divider, detector, pump, carrier, settings):
    """Output time error phasors (s) of every path at one ripple frequency, for a ripple of the amplitude (V).

    Every response is per volt of vdd, referred to the phase of vdd. The first map holds the
    paths of known phase, the second those measured from supply steps.
    """
    known = {
        "ring": ring_path(deviation * amplitude, frequency, carrier, settings)[0],
        "restorer and buffer": output_path(output * amplitude)[0],
        "count restorer": feedback_path(count * amplitude, frequency, settings)[0],
    }
    linear = {
        "divider": feedback_path(divider * amplitude, frequency, settings)[0],
        "detector": feedback_path(detector * amplitude, frequency, settings)[0],
        "pump": feedback_path(pump * amplitude, frequency, settings)[0],
    }
    return known, linear


def fit_error(model, measured, figure, tolerance):
    """Worst difference (s) of the fitted response from the transistor anchors; fails beyond tolerance x figure."""
    model = _finite("the fitted jitter", np.asarray(model, dtype=float))
    measured = _finite("the transistor jitter", np.asarray(measured, dtype=float))
    if model.shape != measured.shape or model.size == 0:
        raise SupplyError("the fitted and transistor values must be equal arrays")
    if not figure > 0:
        raise SupplyError("the figure must be positive")
    difference = model - measured
    worst = float(difference[np.argmax(np.abs(difference))])
    if abs(worst) > tolerance * figure:
        raise SupplyError(f"the fitted response misses a transistor point by {worst * 1e12:+.3f} ps, more than "
                          f"{tolerance * 100:.0f} % of the {figure * 1e12:.3f} ps figure")
    return worst


def rejection_db(vring, vdd):
    """Ripple on vring against ripple on vdd, in dB."""
    if abs(vdd) == 0 or not np.isfinite(abs(vring)) or not np.isfinite(abs(vdd)):
        raise SupplyError("a rejection needs a finite, non-zero supply ripple")
    if abs(vring) == 0:
        raise SupplyError("no ripple on vring")
    return float(20 * np.log10(abs(vring) / abs(vdd)))
