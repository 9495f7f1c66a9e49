# Loop equations
import numpy as np
from scipy import signal

from benches import search

REFERENCE_HZ = search.REFERENCE_HZ
PRESET = 0.45
X_ORIGIN = 0.45


class LoopError(Exception):
    pass


def ring_period(fit, vring, band):
    """Period of the ring from the bank equation of the fit."""
    x = vring - X_ORIGIN
    base = fit["ring_a0"] + fit["ring_a1"] * x + fit["ring_a2"] * x ** 2
    step = fit["ring_b0"] + fit["ring_b1"] * x + fit["ring_b2"] * x ** 2
    return base + step * band


def ring_gain(fit, vring, band):
    """Slope of the ring's frequency against vring (Hz/V)."""
    x = vring - X_ORIGIN
    slope = fit["ring_a1"] + 2 * fit["ring_a2"] * x + (fit["ring_b1"] + 2 * fit["ring_b2"] * x) * band
    return -slope / ring_period(fit, vring, band) ** 2


def vring_at(fit, vctrl):
    return fit["reg_gain"] * vctrl + fit["reg_offset_v"]


def searched_band(fit, divide):
    """Band that the search rule picks from counts of the bank equation at the preset."""
    vring = vring_at(fit, PRESET)

    def count(band):
        period = ring_period(fit, vring, band)
        if period <= 0:
            raise LoopError(f"the bank equation gives no positive period at band {band}")
        return int(np.floor(search.WINDOW_CYCLES / (REFERENCE_HZ * period)))

    band, _ = search.band_search(count, divide)
    return band


def lock_vctrl(fit, band, divide):
    """vctrl at which the bank equation gives N x 250 MHz in the band."""
    target = 1 / (divide * REFERENCE_HZ)
    x = np.polynomial.Polynomial([fit["ring_a0"] + fit["ring_b0"] * band - target,
                                  fit["ring_a1"] + fit["ring_b1"] * band,
                                  fit["ring_a2"] + fit["ring_b2"] * band])
    roots = [root.real for root in x.roots() if abs(root.imag) < 1e-12 and -0.3 < root.real < 0.3]
    if not roots:
        raise LoopError(f"no vring in reach gives N = {divide} in band {band}")
    vring = X_ORIGIN + min(roots, key=abs)
    return (vring - fit["reg_offset_v"]) / fit["reg_gain"]


def pump_current(currents, code, vctrl):
    """Mean of the up and down currents at the code, from (up_a, up_b, dn_a, dn_b) by code."""
    up_a, up_b, dn_a, dn_b = currents[code]
    return 0.5 * (up_a + up_b * (vctrl - PRESET) + dn_a + dn_b * (vctrl - PRESET))


def open_loop(frequency, icp, kvco, divide, r, c1, c2, reg_gain, reg_wn, reg_zeta, delay):
    """Open-loop gain of the sampled loop: pump, filter, regulator, ring and divider, with a pure delay.

    L(s) = Icp Kvco Z(s) Hreg(s) exp(-s delay) / (N s), with Z the filter's impedance and
    Hreg the regulator's second-order response from vctrl to vring.
    """
    tau_zero = r * c1
    tau_pole = r * c1 * c2 / (c1 + c2)
    numerator = np.polymul([icp * kvco * tau_zero, icp * kvco], [reg_gain * reg_wn ** 2])
    denominator = np.polymul([divide * (c1 + c2) * tau_pole, divide * (c1 + c2), 0, 0],
                             [1, 2 * reg_zeta * reg_wn, reg_wn ** 2])
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    _, response = signal.freqs(numerator, denominator, worN=omega)
    return response * np.exp(-1j * omega * delay)


def closed_loop_figures(frequency, gain):
    """-3 dB bandwidth (Hz) and peaking (dB) of L / (1 + L) on a rising frequency grid."""
    frequency = np.asarray(frequency, dtype=float)
    closed = np.abs(gain / (1 + gain))
    if frequency.size < 3 or not np.all(np.diff(frequency) > 0):
        raise LoopError("the frequency grid must rise")
    if closed[0] < 10 ** (-0.1 / 20):
        raise LoopError("the loop gain is too low at the first frequency to read a bandwidth")
    below = np.nonzero(closed < 1 / np.sqrt(2))[0]
    if below.size == 0:
        raise LoopError("the closed loop never falls by 3 dB on the grid")
    k = below[0]
    level = np.log10(1 / np.sqrt(2))
    fraction = (np.log10(closed[k - 1]) - level) / (np.log10(closed[k - 1]) - np.log10(closed[k]))
    bandwidth = 10 ** (np.log10(frequency[k - 1]) + fraction * (np.log10(frequency[k]) - np.log10(frequency[k - 1])))
    return float(bandwidth), float(20 * np.log10(max(closed.max(), 1.0)))
