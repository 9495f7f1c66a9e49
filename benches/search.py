# Band search rule and ripple decode
import numpy as np

from benches import measure

BAND_BITS = 5
REFERENCE_HZ = 250e6
WINDOW_CYCLES = 16

# Pump code by the four upper band bits; Icp = 4 uA x (code + 1)
# Each entry holds Icp Kvco / N at the plan's 24 uA x 3.7 per volt, from the ring's
# Kvco/f over 0.40 to 0.50 V at tt: code = round(88.8 uA / (Kvco/f) / 4 uA) - 1.
DEFAULT_ICP_TABLE = (7, 7, 6, 6, 6, 6, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5)


class SearchError(Exception):
    pass


def target_count(divide):
    if not 8 <= divide <= 15:
        raise SearchError(f"N = {divide} is outside 8 to 15")
    return WINDOW_CYCLES * divide


def band_search(count_of, divide, bits=BAND_BITS):
    """Binary search for the band, then the nearer of the two final bands.

    count_of(band) returns the ring cycles counted in the window at the preset.
    A bit is kept while the ring, with that much more capacitance, still counts above 16 N.
    Returns (band, counts), counts holding every band that was measured.
    """
    target = target_count(divide)
    counts = {}

    def measured(band):
        if band not in counts:
            counts[band] = count_of(band)
        return counts[band]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if measured(trial) > target:
            code = trial
    last = (1 << bits) - 1
    if code < last:
        slower = code + 1
        if abs(measured(slower) - target) < abs(measured(code) - target):
            code = slower
    else:
        measured(code)
    return code, counts


def pump_code(band, table=DEFAULT_ICP_TABLE):
    if not 0 <= band < 1 << BAND_BITS:
        raise SearchError(f"band {band} is outside 0 to 31")
    if len(table) != 16 or any(not 0 <= code <= 15 for code in table):
        raise SearchError("the pump table needs 16 codes of 0 to 15")
    return table[band >> 1]


def ripple_count(time, q0, q1, q2, opened, read, level):
    """Cycles counted by the ripple: 8 per falling q2 after the clear, plus q2 q1 q0 at the read."""
    time = np.asarray(time)
    bits = [np.asarray(q) > level for q in (q0, q1, q2)]
    after = time > opened
    cleared = np.nonzero(after & ~bits[0] & ~bits[1] & ~bits[2])[0]
    if cleared.size == 0:
        raise SearchError("the ripple never cleared after the gate opened")
    start = time[cleared[0]]
    if start >= read:
        raise SearchError("the ripple cleared only after the read")
    falls = measure.crossings(time, q2, level, "fall")
    wraps = int(np.count_nonzero((falls > start) & (falls <= read)))
    at_read = int(np.searchsorted(time, read))
    if at_read >= time.size:
        raise SearchError("the read lies after the end of the run")
    state = sum(int(bits[k][at_read]) << k for k in range(3))
    return 8 * wraps + state


def secant(function, first, second, tolerance, limit):
    """Root of function by the secant method, from two guesses, in at most limit evaluations."""
    points = [(first, function(first)), (second, function(second))]
    for _ in range(limit - 2):
        (x0, y0), (x1, y1) = points[-2], points[-1]
        if abs(x1 - x0) < tolerance:
            return x1, points
        if y1 == y0:
            raise SearchError("flat function: the secant cannot move")
        x2 = x1 - y1 * (x1 - x0) / (y1 - y0)
        points.append((x2, function(x2)))
    (x0, _), (x1, _) = points[-2], points[-1]
    if abs(x1 - x0) < tolerance:
        return x1, points
    raise SearchError(f"no convergence in {limit} evaluations: {points}")
