# Control logic runs
import os
import pathlib
import re
import sys

from benches import icarus, logicbench, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "maistep_ctrl.sv"
RESET_BENCH = ROOT / "tb" / "maistep_reset_tb.sv"
RESET_TOP = "maistep_reset_tb"
UNKNOWN_LINE = re.compile(r"unknown_outputs = (\d+)")


class LogicError(Exception):
    pass


def log(text):
    sys.stderr.write(f"logic: {text}\n")
    sys.stderr.flush()


def run_folder():
    """The sign-off run folder when there is one, else build/logic."""
    folder = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(folder) if folder else ROOT / "build" / "logic"


def unknown_outputs(text):
    """The count on the reset test's final line, refusing a missing, repeated or garbled one."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("unknown_outputs")]
    if not lines:
        raise LogicError("the reset test printed no unknown_outputs line")
    if len(lines) > 1:
        raise LogicError(f"the reset test printed {len(lines)} unknown_outputs lines")
    match = UNKNOWN_LINE.fullmatch(lines[0])
    if match is None:
        raise LogicError(f"garbled line {lines[0]!r}")
    return int(match.group(1))


def reset_test(folder, logic=LOGIC):
    """Build and run the reset test around LOGIC and return the unknown output bits."""
    folder = pathlib.Path(folder)
    log(f"building the reset test in {folder}")
    image = icarus.build([logic, RESET_BENCH], RESET_TOP, folder, "reset_tb")
    log("running the reset test")
    text = icarus.run(image, folder, "reset")
    for line in text.splitlines():
        if line.startswith(("reset test:", "unknown:")):
            log(line)
    return unknown_outputs(text)


def main():
    folder = run_folder()
    try:
        unknown = reset_test(folder / "reset")
        failures, lines = logicbench.run_cases(folder / "cases")
    except (icarus.IcarusError, LogicError, model.ModelError) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        log(line)
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
