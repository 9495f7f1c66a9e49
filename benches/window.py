# Lock detector window from the logic
import pathlib
import re
import sys
from dataclasses import dataclass

from benches import icarus

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "maistep_ctrl.sv"
WINDOW_BENCH = ROOT / "tb" / "maistep_window_tb.sv"
WINDOW_TOP = "maistep_window_tb"
EVENT = re.compile(r"(reference|pump|gate_rise|gate_fall) (\d+)")
KINDS = ("reference", "pump", "gate_rise", "gate_fall")
# Icarus prints whole picoseconds, so equal windows agree exactly
TOLERANCE = 0.5e-12


class WindowError(Exception):
    pass


@dataclass(frozen=True)
class Window:
    """Gate timing in lock: rise after the reference edge that enables the pump, time open, and repeat."""
    rise_s: float
    high_s: float
    period_s: float


def log(text):
    sys.stderr.write(f"window: {text}\n")
    sys.stderr.flush()


def events(text):
    """Event times in seconds by kind, refusing any line that is not an event or the run's own."""
    found = {kind: [] for kind in KINDS}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("window:") or "$finish called" in line:
            continue
        match = EVENT.fullmatch(line)
        if match is None:
            raise WindowError(f"garbled line {line!r}")
        found[match.group(1)].append(int(match.group(2)) * 1e-12)
    return found


def timing(found):
    """The window's timing from the logic's events: the first gate rise after the pump's enable,
    counted from the last reference edge before it, and the length and repeat of the windows."""
    missing = [kind for kind in KINDS if not found.get(kind)]
    if missing:
        raise WindowError(f"no {', '.join(missing)} events")
    if len(found["pump"]) != 1:
        raise WindowError(f"the pump was enabled {len(found['pump'])} times")
    pump = found["pump"][0]
    before = [time for time in found["reference"] if time < pump]
    if not before:
        raise WindowError("no reference edge before the pump's enable")
    enabling = max(before)

    rises = sorted(time for time in found["gate_rise"] if time > pump)
    if len(rises) < 2:
        raise WindowError(f"{len(rises)} gate rises after the pump's enable, two needed")
    highs = []
    for rise in rises:
        falls = [time for time in found["gate_fall"] if time > rise]
        if falls:
            highs.append(min(falls) - rise)
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    for name, values in (("open time", highs), ("repeat", periods)):
        if max(values) - min(values) > TOLERANCE:
            raise WindowError(f"the windows' {name} varies from {min(values) * 1e9:.3f} to {max(values) * 1e9:.3f} ns")
    if not 0 < highs[0] < periods[0]:
        raise WindowError(f"the gate is open {highs[0] * 1e9:.3f} ns of a {periods[0] * 1e9:.3f} ns window")
    return Window(rises[0] - enabling, highs[0], periods[0])


def window(folder, divide=15, logic=LOGIC):
    """Run the logic through the release in Icarus and return its window timing."""
    folder = pathlib.Path(folder)
    log(f"building the window run in {folder}")
    image = icarus.build([logic, WINDOW_BENCH], WINDOW_TOP, folder, "window_tb")
    text = icarus.run(image, folder, "window", {"n": divide})
    result = timing(events(text))
    log(f"gate opens {result.rise_s * 1e9:.3f} ns after the enabling reference edge, for "
        f"{result.high_s * 1e9:.3f} ns of every {result.period_s * 1e9:.3f} ns")
    return result
