# Band search and lock search rules
import numpy as np

BAND_BITS = 5
REFERENCE_HZ = 250e6
WINDOW_CYCLES = 16

# Pump code by the four upper band bits, for Icp = 4 uA x (code + 1). The entries were set
# from the model's bandwidth and peaking at the three corners, with the detector's gain near
# zero phase error, which is 8 to 10 % above the pump's DC current.
DEFAULT_ICP_TABLE = (6, 6, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5)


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
    last = (1 << bits) - 1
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


def fitted_root(points):
    """Root of the straight line fitted through (x, y) points."""
    points = np.array(list(points), dtype=float)
    if points.ndim != 2 or points.shape[0] < 2 or points.shape[1] != 2 or not np.all(np.isfinite(points)):
        raise SearchError("a root needs two or more finite (x, y) points")
    if np.ptp(points[:, 0]) == 0:
        raise SearchError("every point has the same x")
    if np.ptp(points[:, 1]) == 0:
        raise SearchError("flat line: no root")
    slope, offset = np.polyfit(points[:, 0], points[:, 1], 1)
    return float(-offset / slope)


def lock_root(error_of, guess, spread, rounds, evaluate=map, first_reach=None):
    """Root of error_of near guess from pairs of runs spread either side of it.

    Each round runs guess - spread and guess + spread and takes the root of the line
    through them, until the root lies within that span, or within first_reach of the
    first estimate where that is given. evaluate(error_of, points) may run the pair side
    by side. Returns the root and every (point, error) that was run.
    """
    if not spread > 0 or rounds < 1 or (first_reach is not None and not first_reach >= spread):
        raise SearchError("the lock search needs a positive spread, a first reach of at least the spread "
                          "and one or more rounds")
    runs = []
    reach = spread if first_reach is None else first_reach
    for _ in range(rounds):
        trial = (guess - spread, guess + spread)
        points = list(zip(trial, evaluate(error_of, trial)))
        runs += points
        value = fitted_root(points)
        if abs(value - guess) <= reach:
            return value, runs
        guess = value
        reach = spread
    raise SearchError(f"the root did not fall within {spread * 1e3:.2f} mV of its estimate in {rounds} rounds, "
                      f"last {value * 1e3:.3f} mV")
