# Band coverage and overlap
import os
import pathlib
import sys

import numpy as np

from benches import search

RAW = "bands_raw.txt"
TABLE = "bands_table.txt"
COLUMNS = ("vctrl_v", "band", "cycles", "frequency_hz", "first_hz", "second_hz", "vring_first_v", "vring_second_v",
           "bits_ok", "spare_s", "ran_s", "stop_s")
WINDOW = (0.40, 0.45, 0.50)
PRESET = 0.45
BANDS = 1 << search.BAND_BITS
DIVIDES = range(8, 16)
# cal_fail limit of the logic, reset value, as a fraction of 16 N
CALIBRATION_LIMIT = 0.13
MIN_CYCLES = 4
# A band is settled when the two halves of its window agree within 0.1 % in frequency and
# 0.3 mV in vring, which is about 0.1 % of frequency at the ring's gain.
SETTLED = 1e-3
VRING_SETTLED = 0.3e-3


class BandsError(Exception):
    pass


def log(text):
    sys.stderr.write(f"bands: {text}\n")
    sys.stderr.flush()


def read_raw(path):
    """Frequencies by band and vctrl from the deck's file, each checked for a whole, settled run.

    Returns an array of shape (32, 3) in Hz, the columns at vctrl 0.40, 0.45 and 0.50 V, and
    the largest disagreement of the halves of a window as a fraction of frequency.
    """
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BandsError(f"cannot read {path}: {error}") from error
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise BandsError(f"{path}: no header line of the bands deck")
    frequencies = np.full((BANDS, len(WINDOW)), np.nan)
    worst = 0.0
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise BandsError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        try:
            row = dict(zip(COLUMNS, (float(field) for field in fields)))
        except ValueError as error:
            raise BandsError(f"{path}:{number}: unparsed value: {error}") from error
        if not all(np.isfinite(value) for value in row.values()):
            raise BandsError(f"{path}:{number}: a value is not finite")
        where = f"{path}:{number}: band {row['band']:g} at {row['vctrl_v']:g} V"

        # Check the run and the window
        matches = [k for k, vctrl in enumerate(WINDOW) if abs(row["vctrl_v"] - vctrl) < 1e-6]
        band = int(row["band"])
        if not matches or band != row["band"] or not 0 <= band < BANDS:
            raise BandsError(f"{where}: not a band and voltage of the bench")
        column = matches[0]
        if row["ran_s"] < row["stop_s"] * (1 - 1e-6):
            raise BandsError(f"{where}: the run stopped at {row['ran_s'] * 1e9:.3f} ns of {row['stop_s'] * 1e9:.3f} ns")
        if row["bits_ok"] != 1:
            raise BandsError(f"{where}: a band bit was off its rail in the window")
        if row["cycles"] < MIN_CYCLES:
            raise BandsError(f"{where}: {row['cycles']:g} whole cycles in the window, {MIN_CYCLES} needed")
        if row["spare_s"] < 0:
            raise BandsError(f"{where}: the last edge lies after the band's slot")
        if min(row["frequency_hz"], row["first_hz"], row["second_hz"]) <= 0:
            raise BandsError(f"{where}: a failed measurement")
        if not np.isnan(frequencies[band, column]):
            raise BandsError(f"{where}: measured twice")

        # Check that the ring and the regulator had settled
        drift = abs(row["second_hz"] / row["first_hz"] - 1)
        if drift > SETTLED:
            raise BandsError(f"{where}: not settled, {row['first_hz'] / 1e9:.5f} GHz then "
                             f"{row['second_hz'] / 1e9:.5f} GHz")
        if abs(row["vring_second_v"] - row["vring_first_v"]) > VRING_SETTLED:
            raise BandsError(f"{where}: vring not settled, {row['vring_first_v'] * 1e3:.3f} mV then "
                             f"{row['vring_second_v'] * 1e3:.3f} mV")
        worst = max(worst, drift)
        frequencies[band, column] = row["frequency_hz"]
    missing = np.argwhere(np.isnan(frequencies))
    if missing.size:
        band, column = missing[0]
        raise BandsError(f"{path}: {len(missing)} of {frequencies.size} frequencies missing, "
                         f"first band {band} at {WINDOW[column]:g} V")
    return frequencies, worst


def spans(frequencies):
    """Lowest and highest frequency of each band over the window; each band must rise with vctrl."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 2 or frequencies.shape[1] != len(WINDOW) or frequencies.shape[0] < 1:
        raise BandsError(f"a band table of shape {frequencies.shape}, (bands, {len(WINDOW)}) expected")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise BandsError("a band table needs positive finite frequencies")
    falling = np.nonzero(np.any(np.diff(frequencies, axis=1) <= 0, axis=1))[0]
    if falling.size:
        raise BandsError(f"band {falling[0]} does not rise with vctrl")
    return frequencies[:, 0], frequencies[:, -1]


def cover_margin(target, frequencies):
    """Margin of a target to the nearer edge of its best band, in % of that band's span.

    Returns (margin, band, refused). The best band is the one with the largest margin, and
    the margin is negative where the target lies outside every band.

    A target that lies more than 13 % from every band's preset frequency is refused: the
    search ends at an extreme band, and the logic sets cal_fail and holds the loop open. For
    such a target the margin is the lower of its margin in the best band and its acceptance
    margin, which is the distance from the target to the nearer 13 % limit of the band whose
    preset frequency lies nearest, as a negative % of that band's span. The count's
    quantisation is left out, because one count is at most 0.8 % of 16 N.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    low, high = spans(frequencies)
    span = high - low
    margins = 100 * np.minimum(target - low, high - target) / span
    best = int(np.argmax(margins))
    margin = float(margins[best])

    # Refuse what the logic refuses
    preset = frequencies[:, WINDOW.index(PRESET)]
    misses = np.abs(preset - target) / target
    nearest = int(np.argmin(misses))
    refused = bool(misses[nearest] > CALIBRATION_LIMIT)
    if refused:
        if preset[nearest] < target:
            limit = preset[nearest] / (1 - CALIBRATION_LIMIT)
        else:
            limit = preset[nearest] / (1 + CALIBRATION_LIMIT)
        acceptance = -100 * abs(target - limit) / span[nearest]
        if acceptance < margin:
            margin, best = acceptance, nearest
    return margin, best, refused


def overlaps(frequencies):
    """Overlap of each pair of adjacent bands in % of the narrower span; negative for a gap."""
    low, high = spans(frequencies)
    if low.size < 2:
        raise BandsError("an overlap needs two or more bands")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return 100 * shared / narrower


def write_table(path, frequencies):
    low, high = spans(frequencies)
    lines = ["band  f_0.40V_GHz  f_0.45V_GHz  f_0.50V_GHz  span_pct"]
    for band, row in enumerate(np.asarray(frequencies)):
        span = 100 * (high[band] - low[band]) / row[WINDOW.index(PRESET)]
        lines.append(f"{band:4d}  {row[0] / 1e9:11.5f}  {row[1] / 1e9:11.5f}  {row[2] / 1e9:11.5f}  {span:8.2f}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequencies, drift = read_raw(folder / RAW)
        log(f"96 frequencies read, every window settled within {100 * drift:.3f} %")
        write_table(folder / TABLE, frequencies)
        log(f"band 0 spans {frequencies[0, 0] / 1e9:.4f} to {frequencies[0, -1] / 1e9:.4f} GHz, band 31 "
            f"{frequencies[-1, 0] / 1e9:.4f} to {frequencies[-1, -1] / 1e9:.4f} GHz")

        figures = []
        for divide in DIVIDES:
            target = divide * search.REFERENCE_HZ
            margin, band, refused = cover_margin(target, frequencies)
            state = ", refused by the calibration limit" if refused else ""
            log(f"N = {divide}: {target / 1e9:.2f} GHz, margin {margin:+.2f} % in band {band}{state}")
            figures.append(("cover_margin_pct", margin))
        pairs = overlaps(frequencies)
        worst = int(np.argmin(pairs))
        log(f"least overlap {pairs[worst]:.2f} % between bands {worst} and {worst + 1}")
        figures += [("overlap_pct", value) for value in pairs]
    except BandsError as error:
        print(f"bands: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
