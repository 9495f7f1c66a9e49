# Supply ripple through the loop
from dataclasses import dataclass

import numpy as np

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


def worst(values):
    """Ripple frequency and figure of the largest value in a {frequency: value} map."""
    if not values:
        raise SupplyError("no ripple frequency to pick from")
    for frequency, value in values.items():
        if not (np.isfinite(frequency) and np.isfinite(value)):
            raise SupplyError(f"value {value} at {frequency} Hz is not finite")
    frequency = max(values, key=lambda key: values[key])
    return frequency, values[frequency]


def rejection_db(vring, vdd):
    """Ripple on vring against ripple on vdd, in dB."""
    if abs(vdd) == 0 or not np.isfinite(abs(vring)) or not np.isfinite(abs(vdd)):
        raise SupplyError("a rejection needs a finite, non-zero supply ripple")
    if abs(vring) == 0:
        raise SupplyError("no ripple on vring")
    return float(20 * np.log10(abs(vring) / abs(vdd)))
