# Band search rule and ripple decode
import numpy as np

from benches import measure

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


def band_search(count_of, divide, bits=BAND_BITS, count_many=None):
    """Binary search for the band, then the nearer of the two final bands.

    count_of(band) returns the ring cycles counted in the window at the preset.
    A bit is kept while the ring, with that much more capacitance, still counts above 16 N.
    Returns (band, counts), counts holding every band that was measured.

    With count_many(bands), which counts a list of bands at once, each uncounted trial is
    counted together with the trials that can follow it, so the search takes three rounds.
    The rule and its result are the same either way.
    """
    target = target_count(divide)
    last = (1 << bits) - 1
    counts = {}

    def measured(band):
        if band not in counts:
            counts[band] = count_of(band)
        return counts[band]

    def ahead(bands):
        wanted = sorted({band for band in bands if 0 <= band <= last and band not in counts})
        if count_many is not None and len(wanted) > 1:
            counts.update(zip(wanted, count_many(wanted)))

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if trial not in counts:
            # Count this trial with both trials that can follow it
            if bit > 0:
                ahead([trial, trial | (1 << (bit - 1)), code | (1 << (bit - 1))])
            else:
                ahead([trial - 1, trial, trial + 1])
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
