# Area estimate from the schematic
import argparse
import math
import pathlib
import re
import sys
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "spice"
PATTERN = "maistep_*.sp"
TOP = "maistep_core"

# ASAP7 design rule manual, Table 3.3.1 (FIN.S.1) and Table 3.4.1 (GATE.S.1, GATE.W.1)
FIN_PITCH_NM = 27.0
GATE_PITCH_NM = 54.0
GATE_LENGTH_NM = 20.0
FINGER_FINS = 8

MOS_DENSITY_FF_UM2 = 10.0
MOM_DENSITY_FF_UM2 = 2.0
SUPPLY_NETS = ("vdd", "vring")
GROUND_NET = "vss"

SHEET_OHMS = 500.0
RESISTOR_WIDTH_UM = 0.1
RESISTOR_OVERHEAD = 2.0

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
NUMBER = r"(\d+\.?\d*|\.\d+)(?:[eE]([+-]?\d+))?(meg|[tgkmunpf])?"
VALUE = re.compile(NUMBER, re.IGNORECASE)
SCALED = re.compile(r"\{\s*([^\s*{}]+)\s*\*\s*(cscale|rscale)\s*\}", re.IGNORECASE)
WIRE = re.compile(r"\{\s*cwire\s*\}", re.IGNORECASE)
MODEL = re.compile(r"[np]mos_\w+", re.IGNORECASE)


class AreaError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    wire_loads: int = 0


def log(text):
    sys.stderr.write(f"area: {text}\n")
    sys.stderr.flush()


def number(text, where):
    """A SPICE number with its scale suffix (20n, 1.8n, 23.5k)."""
    match = VALUE.fullmatch(text)
    if not match:
        raise AreaError(f"{where}: {text!r} is not a number")
    mantissa, exponent, suffix = match.groups()
    return float(mantissa) * 10.0 ** int(exponent or 0) * SCALES[(suffix or "").lower()]


def scaled(text, spread, where):
    """The nominal value of {VALUE*cscale} or {VALUE*rscale}."""
    match = SCALED.fullmatch(text)
    if not match or match.group(2).lower() != spread:
        raise AreaError(f"{where}: value {text!r} is not written as {{VALUE*{spread}}}")
    return number(match.group(1), where)


def logical_lines(path):
    """(line number, text) of each statement, with comments dropped and + continuations joined."""
    lines = []
    for count, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise AreaError(f"{path}:{count}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((count, text))
    return lines


def transistor(fields, where):
    """(nfin, length in nm) of N<name> d g s b model nfin=K l=L."""
    if len(fields) != 8 or not MODEL.fullmatch(fields[5]):
        raise AreaError(f"{where}: expected N<name> d g s b model nfin=K l=L")
    parameters = {}
    for text in fields[6:]:
        key, _, value = text.partition("=")
        if not value or key.lower() not in ("nfin", "l") or key.lower() in parameters:
            raise AreaError(f"{where}: unexpected parameter {text!r}")
        parameters[key.lower()] = value
    if not re.fullmatch(r"\d+", parameters["nfin"]) or int(parameters["nfin"]) < 1:
        raise AreaError(f"{where}: nfin must be a whole number of at least 1, not {parameters['nfin']!r}")
    length = number(parameters["l"], where) * 1e9
    if length < GATE_LENGTH_NM - 1e-6:
        raise AreaError(f"{where}: l = {parameters['l']} is shorter than the kit's {GATE_LENGTH_NM:g} nm gate")
    return int(parameters["nfin"]), length


def read_cell(path):
    """The one subcircuit of a cell file, with its transistors, capacitors, resistors and instances."""
    if not path.is_file():
        raise AreaError(f"missing cell file {path}")
    cell = None
    ended = False
    for count, text in logical_lines(path):
        where = f"{path.name}:{count}"
        fields = text.split()
        keyword = fields[0].lower()
        if ended:
            raise AreaError(f"{where}: text after .ends, but a cell file holds one subcircuit")
        if keyword == ".subckt":
            if cell is not None or len(fields) < 2:
                raise AreaError(f"{where}: a second or empty .subckt")
            cell = Cell(fields[1], fields[2:])
            continue
        if cell is None:
            raise AreaError(f"{where}: {fields[0]} outside a subcircuit")
        if keyword == ".ends":
            ended = True
        elif keyword[0] == "n":
            nfin, length = transistor(fields, where)
            cell.transistors.append((fields[0], nfin, length))
        elif keyword[0] == "c":
            if len(fields) != 4:
                raise AreaError(f"{where}: expected C<name> a b {{VALUE*cscale}}")
            if WIRE.fullmatch(fields[3]):
                cell.wire_loads += 1
            else:
                cell.capacitors.append((fields[0], fields[1], fields[2], scaled(fields[3], "cscale", where)))
        elif keyword[0] == "r":
            if len(fields) != 4:
                raise AreaError(f"{where}: expected R<name> a b {{VALUE*rscale}}")
            cell.resistors.append((fields[0], scaled(fields[3], "rscale", where)))
        elif keyword[0] == "x":
            if len(fields) < 3:
                raise AreaError(f"{where}: an instance without nodes or subcircuit")
            cell.instances.append((fields[-1], len(fields) - 2, where))
        else:
            raise AreaError(f"{where}: unrecognised line {text!r}")
    if cell is None or not ended:
        raise AreaError(f"{path}: no complete .subckt ... .ends")
    if path.name != f"{cell.name}.sp":
        raise AreaError(f"{path}: holds {cell.name}, so it should be named {cell.name}.sp")
    return cell


def read_cells(folder, pattern=PATTERN):
    paths = sorted(pathlib.Path(folder).glob(pattern))
    if not paths:
        raise AreaError(f"no cell files {pattern} in {folder}")
    cells = {}
    for path in paths:
        cell = read_cell(path)
        cells[cell.name] = cell
    log(f"read {len(cells)} cells from {folder}")
    return cells


def instance_counts(cells, top):
    """How many times each cell is placed under top, top itself once."""
    if top not in cells:
        raise AreaError(f"no cell file for the top cell {top}")
    counts = {}

    # Walk down the hierarchy
    def place(name, times, path):
        if name in path:
            raise AreaError(f"{name} instantiates itself through {' / '.join(path)}")
        counts[name] = counts.get(name, 0) + times
        for child, nodes, where in cells[name].instances:
            if child not in cells:
                raise AreaError(f"{where}: no cell file for {child}")
            if nodes != len(cells[child].ports):
                raise AreaError(f"{where}: {nodes} nodes on {child}, which has {len(cells[child].ports)} ports")
            place(child, times, path + (name,))

    place(top, 1, ())
    unused = sorted(set(cells) - set(counts))
    if unused:
        raise AreaError(f"cells not placed under {top}: {', '.join(unused)}")
    return counts


def transistor_area_um2(nfin, length_nm):
    """First-estimate footprint of one transistor.

    Fins are split into fingers of at most FINGER_FINS. A length above the drawn gate is made
    of gates in series. The row is two fin pitches taller than its fins, and one gate pitch
    is added for the diffusion break shared with the next device.
    """
    series = math.ceil(round(length_nm / GATE_LENGTH_NM, 6))
    fingers = math.ceil(nfin / FINGER_FINS)
    height = (math.ceil(nfin / fingers) + 2) * FIN_PITCH_NM
    width = (fingers * series + 1) * GATE_PITCH_NM
    return height * width * 1e-6


def capacitor_kind(first, second):
    """MOS for a decoupling capacitor from a supply to ground, MOM for every other."""
    nets = {first.lower(), second.lower()}
    return "MOS" if GROUND_NET in nets and nets & set(SUPPLY_NETS) else "MOM"


def capacitor_area_um2(farads, kind):
    density = MOS_DENSITY_FF_UM2 if kind == "MOS" else MOM_DENSITY_FF_UM2
    return farads / (density * 1e-15)


def resistor_area_um2(ohms):
    squares = ohms / SHEET_OHMS
    return squares * RESISTOR_WIDTH_UM ** 2 * RESISTOR_OVERHEAD


def block_rows(cells, counts):
    """One row per cell, with its own elements counted once for every placement."""
    rows = []
    for name in sorted(counts):
        cell, times = cells[name], counts[name]
        capacitors = {"MOS": [0.0, 0.0], "MOM": [0.0, 0.0]}
        for _, first, second, farads in cell.capacitors:
            kind = capacitor_kind(first, second)
            capacitors[kind][0] += times * farads
            capacitors[kind][1] += times * capacitor_area_um2(farads, kind)
        row = {
            "block": name, "instances": times,
            "transistors": times * len(cell.transistors),
            "fins": times * sum(nfin for _, nfin, _ in cell.transistors),
            "device_um2": times * sum(transistor_area_um2(nfin, length) for _, nfin, length in cell.transistors),
            "resistors": times * len(cell.resistors),
            "resistor_um2": times * sum(resistor_area_um2(ohms) for _, ohms in cell.resistors),
            "capacitors": times * len(cell.capacitors),
            "capacitor_um2": capacitors["MOS"][1] + capacitors["MOM"][1],
            "by_kind": capacitors,
            "wire_loads": times * cell.wire_loads,
        }
        row["total_um2"] = row["device_um2"] + row["resistor_um2"] + row["capacitor_um2"]
        if row["transistors"] or row["resistors"] or row["capacitors"]:
            rows.append(row)
        log(f"{name} x{times}: {row['transistors']} transistors, {row['fins']} fins, "
            f"{row['total_um2']:.1f} um^2")
    return rows


def totals(rows, logic_um2):
    keys = ("transistors", "fins", "device_um2", "resistors", "resistor_um2", "capacitors", "capacitor_um2",
            "wire_loads", "total_um2")
    total = {key: sum(row[key] for row in rows) for key in keys}
    if logic_um2 is not None:
        total["total_um2"] += logic_um2
    return total


def largest_capacitor(cells, counts):
    """(cell, name, farads, kind, area of all placements) of the capacitor that takes the most area."""
    found = []
    for name, times in counts.items():
        for element, first, second, farads in cells[name].capacitors:
            kind = capacitor_kind(first, second)
            found.append((name, element, farads, kind, times * capacitor_area_um2(farads, kind)))
    return max(found, key=lambda item: item[4]) if found else None


def area(value):
    return f"{value:,.1f}" if value < 100 else f"{value:,.0f}"


def report(rows, total, largest, logic_um2, logic_run, folder, top):
    """The Markdown page."""
    logic_text = f"the logic's routed core area from {logic_run}" if logic_um2 is not None \
        else "no figure for the logic"
    several = [f"{row['instances']} copies of {row['block']}" for row in rows if row["instances"] > 1]
    repeated = f", so the counts include {' and '.join(several)}" if several else ""
    lines = [
        f"Generated by `python3 -m benches.area` from the schematic cells {folder}/{PATTERN} under {top}, with "
        f"{logic_text}. Every other figure is an estimate from the schematic, not from a layout.",
        "",
        "# Maistep area estimate",
        "",
        "No analog layout of Maistep exists yet, so its area is estimated from the hand-written subcircuits. Each "
        f"element is counted once for every time {top} places its cell{repeated}. A cell that places others "
        "has a row of its own devices only. The control logic is added as the core area of its own placed and "
        "routed block.",
        "",
        "| Block | Instances | Transistors | Fins | Device area (um^2) | Resistor area (um^2) | "
        "Capacitor area (um^2) | Total (um^2) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['block']} | {row['instances']} | {row['transistors']} | {row['fins']} | "
                     f"{area(row['device_um2'])} | {area(row['resistor_um2'])} | {area(row['capacitor_um2'])} | "
                     f"{area(row['total_um2'])} |")
    logic_cell = f"{area(logic_um2)} ({logic_run})" if logic_um2 is not None else "not given"
    lines += [
        f"| maistep_ctrl (routed logic) | 1 | | | | | | {logic_cell} |",
        f"| Total | | {total['transistors']} | {total['fins']} | {area(total['device_um2'])} | "
        f"{area(total['resistor_um2'])} | {area(total['capacitor_um2'])} | {area(total['total_um2'])} |",
        "",
        f"The total is {total['total_um2'] * 1e-6:.3f} mm^2"
        + (", without the logic." if logic_um2 is None else ", with the logic."),
    ]
    if largest is not None:
        cell, element, farads, kind, um2 = largest
        lines[-1] += (f" Capacitor {element} of {cell} ({farads * 1e12:.4g} pF, {kind}) alone takes "
                      f"{um2:,.0f} um^2, {um2 / total['total_um2'] * 100:.0f} % of it.")
    lines += [
        "",
        "## Capacitors",
        "",
        "| Block | Kind | Capacitance (pF) | Area (um^2) |",
        "|---|---|---|---|",
    ]
    for row in rows:
        for kind in ("MOS", "MOM"):
            farads, um2 = row["by_kind"][kind]
            if farads:
                lines.append(f"| {row['block']} | {kind} | {farads * 1e12:,.2f} | {area(um2)} |")
    lines += [
        "",
        "## Estimating rules",
        "",
        f"Transistor footprints use the kit's fin pitch of {FIN_PITCH_NM:g} nm and gate pitch of "
        f"{GATE_PITCH_NM:g} nm (ASAP7 Design Rule Manual, section 3.3, rule FIN.S.1, and section 3.4, rule "
        f"GATE.S.1). The kit draws a single gate length of {GATE_LENGTH_NM:g} nm (rule GATE.W.1), so a longer "
        f"device is taken as gates in series, rounded up (l = 30 nm as two gates, l = 100 nm as five). A device "
        f"is split into fingers of at most {FINGER_FINS} fins. Its footprint is the fins per finger plus two, "
        "in fin pitches, by the number of gates plus one, in gate pitches. The extra gate pitch stands for the "
        "diffusion break that separates it from its neighbour (section 3.5, rule ACTIVE.S.2A). Wells, taps, "
        "guard rings and routing are not included.",
        "",
        "The kit has no capacitor or resistor devices, so the following densities are assumptions, not kit "
        "figures:",
        "",
        f"- A capacitor from a supply ({' or '.join(SUPPLY_NETS)}) to {GROUND_NET} is a thin-oxide MOS "
        f"capacitor at {MOS_DENSITY_FF_UM2:g} fF/um^2. The models' 1 nm EOT over the 70 nm gate perimeter of "
        "a fin gives about 33 fF/um^2 under a dense array of gates, and the lower figure leaves room for the "
        "inversion layer, fin cuts, taps and array edges.",
        f"- Every other capacitor, the loop filter's included, is a MOM capacitor at "
        f"{MOM_DENSITY_FF_UM2:g} fF/um^2, because it needs a linear, low-leakage dielectric or has no plate at "
        "a supply.",
        f"- A resistor is {RESISTOR_WIDTH_UM:g} um wide at {SHEET_OHMS:g} ohm per square, with its body area "
        "doubled for the heads and spacing.",
        "",
        f"The {total['wire_loads']} wire-load capacitors ({{cwire}}) stand in for the wiring and are not devices, "
        "so they are left out. Values are nominal, with cscale and rscale at 1.",
        "",
        "You regenerate this page with `make area`. It fails on a cell file that it cannot read, on an element "
        f"it does not recognise, and on a cell that {top} does not place.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Maistep area estimate from the schematic cells")
    parser.add_argument("output", type=pathlib.Path, help="Markdown file to write")
    parser.add_argument("--cells", type=pathlib.Path, default=CELLS, help="folder of the maistep_*.sp cells")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--logic-um2", type=float, help="the logic's routed core area (flow.core_area_um2)")
    parser.add_argument("--logic-run", help="the run that gave --logic-um2")
    parser.add_argument("--no-logic", action="store_true", help="leave the logic's area out")
    args = parser.parse_args(argv)

    # Check the logic's figure
    if args.no_logic and (args.logic_um2 is not None or args.logic_run):
        parser.error("--no-logic goes without --logic-um2 and --logic-run")
    if not args.no_logic and (args.logic_um2 is None or not args.logic_run):
        parser.error("give the logic's area with --logic-um2 VALUE --logic-run NAME, or pass --no-logic")
    if args.logic_um2 is not None and not (math.isfinite(args.logic_um2) and args.logic_um2 > 0):
        parser.error(f"--logic-um2 must be a positive area, not {args.logic_um2}")

    # Read and count the cells
    try:
        cells = read_cells(args.cells)
        counts = instance_counts(cells, args.top)
        rows = block_rows(cells, counts)
    except (AreaError, OSError) as error:
        log(f"error: {error}")
        return 1
    # Write the page
    total = totals(rows, args.logic_um2)
    try:
        shown = args.cells.resolve().relative_to(ROOT)
    except ValueError:
        shown = args.cells
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(report(rows, total, largest_capacitor(cells, counts), args.logic_um2, args.logic_run,
                                   shown, args.top))
    log(f"total {total['total_um2']:,.0f} um^2 ({total['total_um2'] * 1e-6:.4f} mm^2), written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
