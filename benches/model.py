# Real-number model runs
import math
import pathlib
import re
import sys
import threading

import numpy as np

from benches import icarus

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_FILES = tuple(ROOT / "model" / f"{name}.sv" for name in (
    "maistep_fit_pkg", "maistep_bias", "maistep_dac", "maistep_pfd", "maistep_pump", "maistep_filter",
    "maistep_preset", "maistep_reg", "maistep_ring", "maistep_restore", "maistep_buffer", "maistep_divider",
    "maistep_ripple", "maistep_core"))
STEP_BENCH = ROOT / "tb" / "maistep_step_tb.sv"
LOCK_BENCH = ROOT / "tb" / "maistep_lock_tb.sv"
LOGIC = ROOT / "rtl" / "maistep_ctrl.sv"

FIT_KEYS = (
    "pfd_reset_s",
    *(f"pump_{side}_{code}_{term}" for side in ("up", "dn") for code in range(16) for term in ("a", "b")),
    "pump_leak_a",
    "filter_r", "filter_c1", "filter_c2",
    "preset_v", "preset_tau_s",
    "reg_offset_v", "reg_gain", "reg_wn", "reg_zeta",
    "ring_a0", "ring_a1", "ring_a2", "ring_b0", "ring_b1", "ring_b2",
    "restore_delay_s", "divider_delay_s",
)
# The models read values with the C scanf rules, so the file keeps to plain decimal numbers
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
EDGE_KINDS = ("ref", "fb", "lock")
SCALAR_KINDS = {"enable": float, "reg_en": float, "band": int, "icp": int, "status": int, "vc1": float}
SCALAR_FIELDS = {"vc1": 2}
STEP_KINDS = ("search",)

_images = {}
_images_lock = threading.Lock()


class ModelError(Exception):
    pass


def log(text):
    sys.stderr.write(f"model: {text}\n")
    sys.stderr.flush()


def write_fit(path, values):
    """Write the fit file, with every key once and every value finite."""
    missing = [key for key in FIT_KEYS if key not in values]
    unknown = sorted(set(values) - set(FIT_KEYS))
    if missing:
        raise ModelError(f"fit values missing: {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown fit values: {', '.join(unknown)}")
    lines = ["# Maistep model fit, SI units"]
    for key in FIT_KEYS:
        try:
            value = float(values[key])
        except (TypeError, ValueError):
            raise ModelError(f"fit value {key} is not a number: {values[key]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"fit value {key} is not finite: {value}")
        lines.append(f"{key} {value!r}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_fit(path):
    """Every value of a fit file, refusing a missing, unknown, repeated or garbled entry."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"missing fit file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or not NUMBER.fullmatch(fields[1]):
            raise ModelError(f"{path} line {number}: expected a name and a number: {line!r}")
        key, value = fields[0], float(fields[1])
        if key not in FIT_KEYS:
            raise ModelError(f"{path} line {number}: unknown fit value {key}")
        if key in values:
            raise ModelError(f"{path} line {number}: {key} is given twice")
        if not math.isfinite(value):
            raise ModelError(f"{path} line {number}: {key} is not finite")
        values[key] = value
    missing = [key for key in FIT_KEYS if key not in values]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return values


def read_edges(path):
    """Edge times as arrays by kind (ref, fb, lock) and the single-value lines as numbers.

    vc1 gives the pair (start, end). search gives the band steps as (times, bands).
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"missing edges file {path}")
    edges = {kind: [] for kind in EDGE_KINDS}
    steps = {kind: [] for kind in STEP_KINDS}
    result = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        kind, texts = fields[0], fields[1:]
        if kind in steps:
            if len(texts) != 2 or not NUMBER.fullmatch(texts[0]) or not re.fullmatch(r"[0-9]+", texts[1]):
                raise ModelError(f"{path} line {number}: garbled line {line!r}")
            steps[kind].append((float(texts[0]), int(texts[1])))
            continue
        count = SCALAR_FIELDS.get(kind, 1)
        if (kind not in edges and kind not in SCALAR_KINDS) or len(texts) != count \
                or not all(NUMBER.fullmatch(text) for text in texts):
            raise ModelError(f"{path} line {number}: garbled line {line!r}")
        if kind in edges:
            edges[kind].append(float(texts[0]))
            continue
        if kind in result:
            raise ModelError(f"{path} line {number}: {kind} is given twice")
        convert = SCALAR_KINDS[kind]
        try:
            values = tuple(convert(text) for text in texts)
        except ValueError:
            raise ModelError(f"{path} line {number}: garbled line {line!r}") from None
        result[kind] = values if count > 1 else values[0]
    if not result and not any(edges.values()) and not any(steps.values()):
        raise ModelError(f"{path} is empty")
    for kind, times in edges.items():
        times = np.array(times, dtype=float)
        if np.any(np.diff(times) <= 0):
            raise ModelError(f"{path}: the {kind} edges are not in time order")
        result[kind] = times
    for kind, pairs in steps.items():
        times = np.array([pair[0] for pair in pairs], dtype=float)
        if np.any(np.diff(times) <= 0):
            raise ModelError(f"{path}: the {kind} steps are not in time order")
        result[kind] = (times, np.array([pair[1] for pair in pairs], dtype=int))
    return result


def image(folder, bench):
    """The compiled testbench for this folder, built once."""
    folder = pathlib.Path(folder).resolve()
    key = (folder, bench)
    with _images_lock:
        if key not in _images:
            if bench == "step":
                sources, top = [*MODEL_FILES, STEP_BENCH], "maistep_step_tb"
            else:
                sources, top = [*MODEL_FILES, LOGIC, LOCK_BENCH], "maistep_lock_tb"
            log(f"building the {bench} testbench in {folder}")
            _images[key] = icarus.build(sources, top, folder, f"{bench}_tb")
        return _images[key]


def check_code(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
        raise ModelError(f"{name} must be a whole number from {low} to {high}, not {value!r}")


def nanoseconds(value):
    return f"{value * 1e9:.9f}"


def step_run(folder, fit_path, divide, band, icp, vctrl, vc1, release_s, stop_s, first_ref_s=None, pump_s=None,
             name="step"):
    """The core model from the lock point: the divider released at release_s, the reference from first_ref_s
    and the pump from pump_s where given.

    Returns the reference and feedback edges and vc1 at the start and at the stop.
    """
    folder = pathlib.Path(folder)
    fit_path = pathlib.Path(fit_path).resolve()
    check_code("N", divide, 8, 15)
    check_code("band", band, 0, 31)
    check_code("pump code", icp, 0, 15)
    read_fit(fit_path)
    if not 0 <= release_s < stop_s:
        raise ModelError(f"the release at {release_s} s must come before the stop at {stop_s} s")

    folder.mkdir(parents=True, exist_ok=True)
    edges_path = folder.resolve() / f"{name}.edges"
    edges_path.unlink(missing_ok=True)
    plusargs = {"fit": fit_path, "n": divide, "band": band, "icp": icp, "vctrl": f"{vctrl:.9f}",
                "vc1": f"{vc1:.9f}", "release_ns": nanoseconds(release_s), "stop_ns": nanoseconds(stop_s),
                "edges": edges_path}
    if first_ref_s is not None:
        plusargs["first_ref_ns"] = nanoseconds(first_ref_s)
    if pump_s is not None:
        plusargs["pump_ns"] = nanoseconds(pump_s)
    log(f"{name}: N = {divide}, band {band}, code {icp}, vctrl {vctrl * 1e3:.3f} mV, {stop_s * 1e9:.0f} ns")
    icarus.run(image(folder, "step"), folder, name, plusargs)

    edges = read_edges(edges_path)
    if "vc1" not in edges:
        raise ModelError(f"{edges_path} has no vc1 line")
    log(f"{name}: {edges['ref'].size} reference and {edges['fb'].size} feedback edges")
    return edges["ref"], edges["fb"], edges["vc1"][0], edges["vc1"][1]


def lock_run(folder, fit_path, divide, stop_s, name="lock"):
    """The core model around the control logic, from the enable write to stop_s."""
    folder = pathlib.Path(folder)
    fit_path = pathlib.Path(fit_path).resolve()
    check_code("N", divide, 8, 15)
    read_fit(fit_path)
    if not stop_s > 0:
        raise ModelError(f"the stop time must be positive, not {stop_s}")

    folder.mkdir(parents=True, exist_ok=True)
    edges_path = folder.resolve() / f"{name}.edges"
    edges_path.unlink(missing_ok=True)
    plusargs = {"fit": fit_path, "n": divide, "stop_ns": nanoseconds(stop_s), "edges": edges_path}
    log(f"{name}: N = {divide}, lock from enable, {stop_s * 1e6:.2f} us")
    icarus.run(image(folder, "lock"), folder, name, plusargs)

    edges = read_edges(edges_path)
    missing = [kind for kind in ("enable", "reg_en", "band", "icp", "status") if kind not in edges]
    if missing:
        raise ModelError(f"{edges_path} has no {', '.join(missing)} line")
    log(f"{name}: band {edges['band']}, code {edges['icp']}, status 0x{edges['status']:02x}, "
        f"{edges['lock'].size} lock rises")
    return {kind: edges[kind] for kind in ("enable", "reg_en", "ref", "fb", "lock", "band", "icp", "status")}
