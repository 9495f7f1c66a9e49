# ngspice runs for the benches
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = ("BUFx2_ASAP7_75t_R",)
LEVELS = ("maistep_divider", "maistep_core")


class SimulationError(Exception):
    pass


class OperatingPointError(SimulationError):
    pass


class Corner:
    """The corner that the sign-off tool hands to a command bench."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.name = environ.get("SIGNOFF_CORNER", "unknown")
        self.vdd = float(environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing file {path}")


def kit_cells(folder, names=KIT_CELLS):
    """Copy the named kit cells from the kit's schematic netlist, as N-prefixed devices.

    The schematic view is taken because the extracted view's femtofarad-scale parasitics
    force tiny time steps next to XSPICE stand-ins.
    """
    source = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.cdl"
    if not source.is_file():
        raise SimulationError(f"missing kit netlist {source}")
    lines, keep = [], False
    for line in source.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            keep = line.split()[1] in names
        if keep:
            if re.match(r"M\w*\s", line):
                line = "N" + re.sub(r"\s[wW]=\S+", "", line)
            lines.append(line)
        if line.lower().startswith(".ends"):
            keep = False
    found = {line.split()[1] for line in lines if line.lower().startswith(".subckt")}
    absent = set(names) - found
    if absent:
        raise SimulationError("kit cells not found: " + ", ".join(sorted(absent)))
    path = pathlib.Path(folder) / "kit_cells.sp"
    path.write_text("* Kit cells, N-prefixed copy\n" + "\n".join(lines) + "\n")
    return path


def cells_with_standins(netlist, folder, standins):
    """The cell netlist with the named blocks replaced by their behavioural stand-ins."""
    text = pathlib.Path(netlist).read_text()
    for name in standins:
        block = re.compile(rf"^\.subckt\s+maistep_{name}\b.*?^\.ends\b[^\n]*\n", re.S | re.M | re.I)
        text, count = block.subn("", text)
        if count == 0 and name != "divider":
            raise SimulationError(f"no subcircuit maistep_{name} in {netlist}")
        standin = ROOT / "benches/standin" / f"maistep_{name}.sp"
        if not standin.is_file():
            raise SimulationError(f"no stand-in {standin}")
        text += "\n" + standin.read_text()
    path = pathlib.Path(folder) / "cells_standin.sp"
    path.write_text(text)
    return path


def includes(corner, cells, standins=()):
    """Include lines for a deck: corner, cells, kit cells and the levels above the leaf blocks."""
    lines = [f".include {corner.header}", f".include {cells}", f".include {corner.folder / 'kit_cells.sp'}"]
    for level in LEVELS:
        if level.removeprefix("maistep_") in standins:
            continue
        lines.append(f".include {ROOT / 'spice' / (level + '.sp')}")
    return "\n".join(lines)


def run(deck_text, folder, name, stop_time=None, data=None):
    """Run one deck in batch mode; fail on an error, an early stop or a short data file."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if re.search(r"op failed|operating point could not be simulated", text, re.I):
        raise OperatingPointError(f"{deck}: no operating point; see {log}")
    if result.returncode != 0:
        raise SimulationError(f"{deck} exited with {result.returncode}; see {log}")
    for pattern in (r"timestep too small", r"^\s*Error", r"aborted", r"no such vector"):
        match = re.search(pattern, text, re.I | re.M)
        if match:
            raise SimulationError(f"{deck}: '{match.group(0).strip()}' in {log}")
    if data is not None and stop_time is not None:
        path = folder / data
        if not path.is_file():
            raise SimulationError(f"{deck} wrote no {data}")
        last = path.read_text().rstrip().rsplit("\n", 1)[-1].split()
        try:
            end = float(last[0])
        except (IndexError, ValueError):
            raise SimulationError(f"{path}: unreadable last line")
        if end < stop_time * (1 - 1e-6):
            raise SimulationError(f"{deck} stopped at {end:.4g} s of {stop_time:.4g} s")
    return text


CORE_INSTANCES = ("xbias", "xdac", "xpfd", "xpump", "xfilter", "xpreset", "xreg", "xring", "xrestore_out",
                  "xbuffer", "xrestore_count", "xdivider", "xripple")
CORE_NETS = ("ibias", "vctrl", "vc1", "vring", "ring_out", "clk_full", "count_clk")


def operating_point(path):
    """Node voltages of an ngspice 'print all' listing that name nets of maistep_core."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if not match:
            continue
        name = match.group(1).lower()
        if "#" in name:
            continue
        if name in CORE_NETS or name.split(".")[0] in CORE_INSTANCES:
            values[name] = float(match.group(2))
    if "vctrl" not in values:
        raise SimulationError(f"{path}: no operating point of vctrl")
    return values
