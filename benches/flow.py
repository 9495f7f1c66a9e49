# Logic flow run
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CORNER_SCRIPT = ROOT / "flow" / "corner_timing.tcl"
DESIGN = "maistep_ctrl"
STAGES = ["synth", "floorplan_to_place", "cts", "route", "finish"]

# Results of floorplan_to_place that the stock make rules expect under their stage names, as
# (copy, source). The placement comes from the timing repair that ends the session.
PLACE_COPIES = [("2_floorplan.odb", "2_4_floorplan_pdn.odb"), ("2_floorplan.sdc", "2_1_floorplan.sdc"),
                ("3_place.odb", "3_6_place_repair_timing.odb"), ("3_place.sdc", "2_1_floorplan.sdc")]
PLACE_LOGS = ["2_1_floorplan.log", "3_3_place_gp.log"]
CORNER_LIBRARIES = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
CORES = "2"
TIME_UNITS = {"ps": 1e-3, "ns": 1.0}

UNIT_LINE = re.compile(r"\s*time\s+1(\w+)\s*")
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")
CHECK_WARNING = re.compile(r"Warning: There (?:is|are) (\d+) (.*)")
ERROR_LINE = re.compile(r"\[ERROR [A-Z]+-\d+\].*|Error: .*")


class FlowError(Exception):
    pass


def log(text):
    sys.stderr.write(f"flow: {text}\n")
    sys.stderr.flush()


def work_folder():
    """The sign-off run folder when there is one, else build/flow."""
    folder = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(folder) / "flow" if folder else ROOT / "build" / "flow"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return value


def corner_slacks(text):
    """Worst setup and hold slack in ns from one corner's timing report."""
    units = [match.group(1) for match in map(UNIT_LINE.fullmatch, text.splitlines()) if match]
    if len(units) != 1 or units[0] not in TIME_UNITS:
        raise FlowError(f"expected one time unit of ps or ns in the report, found {units}")
    scale = TIME_UNITS[units[0]]

    # Refuse errors and endpoints left without a clock or a constraint
    errors = [match.group(0) for match in map(ERROR_LINE.match, text.splitlines()) if match]
    if errors:
        raise FlowError("the timing run reports " + "; ".join(errors))
    warnings = [match.group(0) for match in map(CHECK_WARNING.match, text.splitlines()) if match]
    if warnings:
        raise FlowError("check_setup: " + "; ".join(warnings))

    slacks = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in slacks:
            raise FlowError(f"the report gives worst slack {kind} twice")
        slacks[kind] = number(value, f"worst slack {kind}") * scale
    missing = {"max", "min"} - slacks.keys()
    if missing:
        raise FlowError(f"the report gives no worst slack {' or '.join(sorted(missing))}")
    return slacks["max"], slacks["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over the corners' reports, as {corner: text}."""
    if set(reports) != set(CORNER_LIBRARIES):
        raise FlowError(f"expected reports of corners {sorted(CORNER_LIBRARIES)}, got {sorted(reports)}")
    pairs = [corner_slacks(text) for text in reports.values()]
    return min(setup for setup, _ in pairs), min(hold for _, hold in pairs)


def metric(text, key, what):
    """One number from a metrics file of the flow."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{what}: garbled metrics ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{what}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{what}: {key} is {value!r}, not a number")
    return number(str(value), key)


def route_violations(text):
    """Routing DRC violations left by the detailed router."""
    value = metric(text, "detailedroute__route__drc_errors", "detailed route")
    if value < 0 or value != int(value):
        raise FlowError(f"detailed route: {value} is not a count")
    return int(value)


def areas(text):
    """Core area and standard-cell area in um2 from the final report's metrics."""
    core = metric(text, "finish__design__core__area", "final report")
    cells = metric(text, "finish__design__instance__area__stdcell", "final report")
    if core <= 0 or cells <= 0 or cells > core:
        raise FlowError(f"final report: implausible areas, core {core} and cells {cells}")
    return core, cells


def flow_variables(work):
    return [f"DESIGN_CONFIG={CONFIG}", f"MAISTEP_ROOT={ROOT}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}", f"FLOW_HOME={FLOW_HOME}"]


def make(target, work, log_file):
    """Run one make target of the stock flow, appending its output to log_file."""
    command = ["make", "-C", str(FLOW_HOME), *flow_variables(work), target]
    with open(log_file, "a") as stream:
        stream.write(f"\n$ {' '.join(command)}\n")
        stream.flush()
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env={**os.environ, "TMPDIR": "/tmp"})
    if result.returncode != 0:
        raise FlowError(f"make {target} failed with code {result.returncode}, see {log_file}")


def platform_variable(name, work):
    """The value the flow's make files give one variable."""
    command = ["make", "-s", "-C", str(FLOW_HOME), *flow_variables(work), f"print-{name}"]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name}: ")]
    if result.returncode != 0 or len(lines) != 1:
        raise FlowError(f"make print-{name} failed: {result.stderr.strip() or result.stdout.strip()}")
    value = lines[0][len(f"{name}: "):].split()
    if not value:
        raise FlowError(f"{name} is empty")
    return value


def corner_report(corner, results, work):
    """Time the routed logic with one corner's libraries alone and return the report."""
    libraries = platform_variable(CORNER_LIBRARIES[corner], work)
    report_file = work / f"timing_{corner}.rpt"
    environment = {**os.environ, "CORNER_NAME": corner, "CORNER_LIBS": " ".join(libraries),
                   "FINAL_ODB": str(results / "6_final.odb"), "FINAL_SPEF": str(results / "6_final.spef"),
                   "FLOW_SDC": str(SDC)}
    if shutil.which("openroad") is None:
        raise FlowError("openroad not found")
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", CORES, str(CORNER_SCRIPT)]
    with open(report_file, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed with code {result.returncode}, see {report_file}")
    return report_file.read_text()


def hand_over_placement(results):
    """Copy the placement session's results to the names that the later stages read.

    The copies keep their sources' times, so that make takes the chain up to 3_place as built
    and does not run the floorplan and placement steps again one by one.
    """
    for copy, source in PLACE_COPIES:
        if not (results / source).is_file():
            raise FlowError(f"floorplan_to_place left no {source}")
        shutil.copy2(results / source, results / copy)


def check_single_placement(logs):
    """Refuse a run in which make went back and placed the design again step by step."""
    rerun = [name for name in PLACE_LOGS if (logs / name).exists()]
    if rerun:
        raise FlowError(f"placement ran again step by step ({', '.join(rerun)})")


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def main():
    work = work_folder()
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    log_file = work / "flow.log"
    try:
        if shutil.which("make") is None:
            raise FlowError("make not found")

        # Start from an empty run folder
        for name in ("results", "logs", "reports", "objects"):
            shutil.rmtree(work / name, ignore_errors=True)
        for report in work.glob("timing_*.rpt"):
            report.unlink()
        work.mkdir(parents=True, exist_ok=True)
        log_file.write_text("")

        # Run the stock flow stage by stage
        start = time.monotonic()
        for stage in STAGES:
            log(f"{stage} ...")
            make(stage, work, log_file)
            if stage == "floorplan_to_place":
                hand_over_placement(results)
            log(f"{stage} done at {(time.monotonic() - start) / 60:.1f} min")
        check_single_placement(logs)

        # Time each corner on its own
        # The flow's final report loads both corners in one session. The figures are read instead from
        # 6_final.odb and 6_final.spef with one corner's libraries at a time, and the worse corner is kept.
        reports = {}
        for corner in CORNER_LIBRARIES:
            log(f"timing at the {corner} corner")
            reports[corner] = corner_report(corner, results, work)
        setup, hold = worst_slacks(reports)
        for corner, text in reports.items():
            corner_setup, corner_hold = corner_slacks(text)
            log(f"{corner}: setup {corner_setup:.3f} ns, hold {corner_hold:.3f} ns")

        # Route and area
        violations = route_violations(read_file(logs / "5_2_route.json"))
        final = read_file(logs / "6_report.json")
        core, cells = areas(final)
        count = metric(final, "finish__design__instance__count__stdcell", "final report")
        log(f"{int(count)} cells, {(time.monotonic() - start) / 60:.1f} min in all")
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    print(f"core_area_um2 = {core:.2f}")
    print(f"cell_area_um2 = {cells:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
