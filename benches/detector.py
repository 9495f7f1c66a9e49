# Detector gain near zero phase error
import os
import pathlib
import sys

import numpy as np

RAW = "detector_raw.txt"
COLUMNS = ("cycle", "lag_s", "start_s", "stop_s", "ran_s", "charge_c")
NEAR = 2e-12
FAR = (10e-12, 20e-12)
# A whole cycle at the largest pump current (64 uA for 4 ns) carries 0.26 pC, so any charge
# of 1 pC or more is the deck's mark of a failed measure.
CHARGE_LIMIT = 1e-12
# The zero-phase cycle runs first and last, and the two must agree within this much phase
# at the far gain, or the bias and pump were still settling.
REPEAT_TOLERANCE = 0.3e-12


class DetectorError(Exception):
    pass


def log(text):
    sys.stderr.write(f"detector: {text}\n")
    sys.stderr.flush()


def read_raw(path):
    """Offsets and charges of the measured cycles, in the order run, checked for a whole run."""
    rows = read_rows(path)
    return np.array([row["lag_s"] for row in rows]), np.array([row["charge_c"] for row in rows])


def read_rows(path):
    """Every measured cycle as a dict of the deck's columns, in the order run, checked for a whole run."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise DetectorError(f"cannot read {path}: {error}") from error
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise DetectorError(f"{path}: no header line of the detector deck")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise DetectorError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        try:
            row = dict(zip(COLUMNS, (float(field) for field in fields)))
        except ValueError as error:
            raise DetectorError(f"{path}:{number}: unparsed value: {error}") from error
        if not all(np.isfinite(value) for value in row.values()):
            raise DetectorError(f"{path}:{number}: a value is not finite")
        if row["stop_s"] > row["ran_s"] * (1 + 1e-9):
            raise DetectorError(f"{path}:{number}: the run stopped at {row['ran_s'] * 1e9:.3f} ns, before the "
                                f"cycle's end at {row['stop_s'] * 1e9:.3f} ns")
        if abs(row["charge_c"]) >= CHARGE_LIMIT:
            raise DetectorError(f"{path}:{number}: failed charge measure in cycle {row['cycle']:g}")
        rows.append(row)
    if not rows:
        raise DetectorError(f"{path}: no measured cycles")
    return rows


def repeat_error(offsets, charges):
    """Charge of the last zero-phase cycle minus the first."""
    zeros = np.nonzero(np.asarray(offsets) == 0)[0]
    if zeros.size < 2:
        raise DetectorError("two zero-phase cycles are needed, the first and the last")
    return float(charges[zeros[-1]] - charges[zeros[0]])


def slope(offsets, charges, low, high):
    """Least-squares slope of charge against offset over low <= offset <= high.

    A repeated offset counts once, at its mean charge, so that it does not outweigh the others.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    chosen = (offsets >= low - 1e-15) & (offsets <= high + 1e-15)
    points = np.unique(offsets[chosen])
    if points.size < 2:
        raise DetectorError(f"fewer than two offsets from {low * 1e12:+.0f} to {high * 1e12:+.0f} ps")
    means = [np.mean(charges[chosen][offsets[chosen] == point]) for point in points]
    return float(np.polyfit(points, means, 1)[0])


def gains(offsets, charges, near=NEAR, far=FAR):
    """Near and far slopes on each side of zero, in A (C/s).

    Returns {"up": (near, far), "dn": (near, far)}. Each far slope must be positive, so a
    detector whose charge falls as fb moves late fails here.
    """
    result = {
        "up": (slope(offsets, charges, 0, near), slope(offsets, charges, far[0], far[1])),
        "dn": (slope(offsets, charges, -near, 0), slope(offsets, charges, -far[1], -far[0])),
    }
    for side, (_, far_slope) in result.items():
        if not far_slope > 0:
            raise DetectorError(f"the {side} side's charge does not rise as fb moves late "
                                f"({far_slope * 1e6:.3g} uA)")
    return result


def near_ratio(side_gains):
    """Near gain over far gain with both sides taken together, the small-signal gain in lock over the DC gain."""
    near = side_gains["up"][0] + side_gains["dn"][0]
    far = side_gains["up"][1] + side_gains["dn"][1]
    if not near > 0:
        raise DetectorError(f"no gain within {NEAR * 1e12:.0f} ps of zero ({near * 1e6:.3g} uA on both sides)")
    return near / far


def lower_side(side_gains):
    """The side with the lower near gain as % of its own far gain; returns (percent, side)."""
    worst = None
    for side, (near_slope, far_slope) in side_gains.items():
        percent = 100 * near_slope / far_slope
        if worst is None or percent < worst[0]:
            worst = (percent, side)
    if worst is None:
        raise DetectorError("no side to compare")
    return worst


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        offsets, charges = read_raw(folder / RAW)
        log(f"{offsets.size} cycles read")
        for offset, charge in zip(offsets, charges):
            log(f"fb {offset * 1e12:+6.1f} ps: {charge * 1e18:+10.2f} aC")

        # Check the settling over the run
        side_gains = gains(offsets, charges)
        far_mean = (side_gains["up"][1] + side_gains["dn"][1]) / 2
        drift = repeat_error(offsets, charges) / far_mean
        log(f"zero-phase charge moved {drift * 1e12:+.3f} ps over the run")
        if abs(drift) > REPEAT_TOLERANCE:
            raise DetectorError(f"the zero-phase charge moved {drift * 1e12:+.3f} ps of phase over the run")

        # Compare the gains near zero with those far from it
        for side, (near_slope, far_slope) in side_gains.items():
            log(f"{side} side: {near_slope * 1e6:.2f} uA within 2 ps, {far_slope * 1e6:.2f} uA from 10 to 20 ps "
                f"({100 * near_slope / far_slope:.1f} %)")
        percent, side = lower_side(side_gains)
        log(f"lower gain near zero on the {side} side")
    except DetectorError as error:
        print(f"detector: error: {error}", file=sys.stderr)
        return 1
    print(f"gain_near_zero_pct = {percent:.4f}")
    print(f"up_gain_ua = {side_gains['up'][1] * 1e6:.4f}")
    print(f"dn_gain_ua = {side_gains['dn'][1] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
