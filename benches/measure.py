# Edge and power measurements
import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames, whose first column is scale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: no '{scale}' header line")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed data: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of the header")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    if not np.all(np.diff(table[:, 0]) >= 0):
        raise MeasureError(f"{path}: {scale} is not monotonic")
    columns = {name.lower(): table[:, k] for k, name in enumerate(header)}
    result = {scale: columns[scale]}
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name}")
        result[name] = columns[name.lower()]
    return result


def final_voltages(path):
    """Every node voltage at the last point of an ngspice wrdata file of all vectors, by its name in the header.

    Branch currents and the device models' inner nodes, whose names hold '#', are left out, and
    so is the time vector, which a wrdata of all vectors writes again after its first column.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    names = [name.lower() for name in header[1:] if "#" not in name and name.lower() != "time"]
    wave = read_wrdata(path, names)
    return {name: float(wave[name][-1]) for name in names}


def crossings(time, value, level, edge):
    """Times at which value crosses level, interpolated, for edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    below, above = value[:-1], value[1:]
    if edge == "rise":
        index = np.nonzero((below < 0) & (above >= 0))[0]
    else:
        index = np.nonzero((below >= 0) & (above < 0))[0]
    fraction = below[index] / (below[index] - above[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges):
    """Feedback edge minus the nearest reference edge, at each reference edge that has a feedback edge.

    Returns (reference times, errors); a positive error is a late feedback edge.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasureError("too few edges to pair")
    half = 0.5 * np.median(np.diff(ref_edges))
    times, errors = [], []
    for edge in fb_edges:
        k = int(np.argmin(np.abs(ref_edges - edge)))
        if abs(edge - ref_edges[k]) < half:
            times.append(ref_edges[k])
            errors.append(edge - ref_edges[k])
    if not times:
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return np.array(times), np.array(errors)


def residual(times, errors, start, stop):
    """Largest absolute error at the reference edges from start to stop."""
    times = np.asarray(times)
    errors = np.asarray(errors)
    chosen = (times >= start) & (times <= stop)
    if not np.any(chosen):
        raise MeasureError(f"no paired edge between {start:.4g} and {stop:.4g} s")
    return float(np.max(np.abs(errors[chosen])))


def frequency(edges, start, stop):
    """Mean frequency of the rising edges from start to stop: whole cycles over their span."""
    edges = np.asarray(edges)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"fewer than 3 edges between {start:.4g} and {stop:.4g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def period(edges):
    """Mean period of a run of edges: their span over the cycles between them."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a period needs two or more edges")
    if not np.all(np.diff(edges) > 0):
        raise MeasureError("edges are not in rising order")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def frequency_error_ppm(edges, start, stop, target):
    """Absolute frequency error against target, in ppm."""
    if target <= 0:
        raise MeasureError("target frequency must be positive")
    return abs(frequency(edges, start, stop) / target - 1.0) * 1e6


def peak_error(times, errors):
    """Largest absolute error after the error first crosses zero."""
    errors = np.asarray(errors)
    if errors.size < 2:
        raise MeasureError("too few errors")
    sign = np.sign(errors)
    flips = np.nonzero(sign[1:] * sign[0] <= 0)[0]
    if flips.size == 0:
        raise MeasureError("the error never crosses zero")
    return float(np.max(np.abs(errors[flips[0] + 1:])))


def settling_time(times, errors, tolerance, start):
    """Time from start until the error stays within tolerance."""
    times = np.asarray(times)
    errors = np.asarray(errors)
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == errors.size - 1:
        raise MeasureError("the error is still outside the tolerance at the end")
    return float(times[last + 1] - start)


def lock_time(start, ref_edges, fb_edges, tolerance, hold):
    """Time from start to the last exit of the phase error from tolerance.

    Every reference edge of the last hold seconds must have its feedback edge within
    tolerance, so a loop that is still slipping or pulling in fails.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    times, errors = phase_errors(ref_edges, fb_edges)
    tail = ref_edges[ref_edges >= ref_edges[-1] - hold]
    held = times[times >= tail[0]]
    if tail.size < 2 or held.size != tail.size or np.any(np.abs(errors[times >= tail[0]]) > tolerance):
        raise MeasureError(f"the phase error is not within {tolerance * 1e12:.3g} ps over the last "
                           f"{hold * 1e9:.0f} ns")
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    first = outside[-1] + 1 if outside.size else 0
    if times[first] < start:
        raise MeasureError("the error is within tolerance before the start")
    return float(times[first] - start)


def average_power(time, current, voltage, start, stop):
    """Mean of voltage times current from start to stop, by the trapezoidal rule."""
    time = np.asarray(time)
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError(f"fewer than 2 points between {start:.4g} and {stop:.4g} s")
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    power = voltage[chosen] * np.asarray(current)[chosen]
    span = time[chosen]
    return float(np.trapezoid(power, span) / (span[-1] - span[0]))
