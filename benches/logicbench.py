# Logic testbench runner
import argparse
import concurrent.futures
import pathlib
import re
import resource
import sys
import threading
from dataclasses import dataclass, field

from benches import icarus, model, search

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE_FOLDER = ROOT / "tests" / "cases" / "logic"
BENCH = ROOT / "tb" / "maistep_logic_tb.sv"
TOP = "maistep_logic_tb"
WORKERS = 2


@dataclass(frozen=True)
class Case:
    name: str
    fit: str
    plusargs: dict


# Each case names its fit file in tests/cases/logic and the testbench's plusargs. An extreme case gives the
# band where the search must end and the range of its count's miss from 16 N.
CASES = (
    *(Case(f"lock_n{divide}", "nominal", {"case": "lock", "n": divide}) for divide in range(8, 16)),
    Case("inside_band0", "inside_band0",
         {"case": "lock", "n": 15, "extreme": 0, "miss_low": -31, "miss_high": -5}),
    Case("count_off_n8", "count_off_n8", {"case": "lock", "n": 8, "extreme": 31, "miss_low": 1, "miss_high": 1}),
    Case("beyond_band0", "beyond_band0", {"case": "beyond", "n": 15, "extreme": 0}),
    Case("bad_n", "nominal", {"case": "bad_n"}),
    Case("recal", "nominal", {"case": "recal", "n": 12, "new_n": 10}),
    Case("band_override", "nominal", {"case": "band_override", "n": 12, "band": 10}),
    Case("icp_override", "nominal", {"case": "icp_override", "n": 12, "icp": 3}),
    *(Case(f"stop_{stop}", "nominal", {"case": "ref_stop", "n": 15, "stop": stop})
      for stop in ("high", "low", "count", "read", "settle")),
    Case("runt", "nominal", {"case": "runt", "n": 12}),
    Case("reset", "nominal", {"case": "reset", "n": 12}),
    *(Case(f"decode_{cycles}", "nominal", {"case": "decode", "n": divide, "cycles": cycles})
      for divide in (15, 8) for cycles in (16 * divide - 1, 16 * divide, 16 * divide + 1)),
)

PATTERNS = {
    "check": re.compile(r"check (\w+) (?:pass|FAIL: (.*))"),
    "checks": re.compile(r"checks = (\d+) failed = (\d+)"),
    "count": re.compile(r"count (\d+) (\d+)"),
    "search": re.compile(r"search (\d+)"),
    "chosen": re.compile(r"chosen (\d+)"),
}

_log_lock = threading.Lock()


def log(text):
    with _log_lock:
        sys.stderr.write(f"logic: {text}\n")
        sys.stderr.flush()


@dataclass
class Search:
    divide: int
    counts: list = field(default_factory=list)
    chosen: int = None


@dataclass
class Result:
    name: str
    checks: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def failed(self):
        return [(name, reason) for name, reason in self.checks if reason is not None]

    @property
    def failures(self):
        return len(self.failed) + len(self.problems)

    def summary(self):
        lines = [f"{self.name}: {len(self.checks)} checks, {len(self.failed)} failed, "
                 f"{len(self.problems)} other problems"]
        lines += [f"{self.name}: check {name} FAIL: {reason}" for name, reason in self.failed]
        lines += [f"{self.name}: {problem}" for problem in self.problems]
        return lines


def parse_log(name, text):
    """Checks, tally problems and band searches of one run's log."""
    result = Result(name)
    searches = []
    tally = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        keyword = line.split(" ", 1)[0]
        if keyword not in PATTERNS:
            continue
        match = PATTERNS[keyword].fullmatch(line)
        if match is None:
            result.problems.append(f"line {number} unparsed: {line!r}")
            continue
        if keyword == "check":
            result.checks.append((match[1], match[2]))
        elif keyword == "checks":
            if tally is not None:
                result.problems.append(f"line {number}: a second tally")
            tally = (int(match[1]), int(match[2]))
        elif keyword == "search":
            searches.append(Search(int(match[1])))
        elif not searches or searches[-1].chosen is not None:
            result.problems.append(f"line {number}: {keyword} outside a search: {line!r}")
        elif keyword == "count":
            searches[-1].counts.append((int(match[1]), int(match[2])))
        else:
            searches[-1].chosen = int(match[1])

    # Hold the tally against the lines
    if tally is None:
        result.problems.append("no tally line: the run did not finish its checks")
    elif tally != (len(result.checks), len(result.failed)):
        result.problems.append(f"the tally says {tally[0]} checks and {tally[1]} failed, the log holds "
                               f"{len(result.checks)} and {len(result.failed)}")
    if not result.checks:
        result.problems.append("no checks")
    return result, searches


def compare_search(found):
    """Problems of one logged search against search.band_search run on the same counts."""
    problems = []
    counts = {}
    for band, value in found.counts:
        if band in counts:
            problems.append(f"band {band} counted twice")
        counts[band] = value
    if found.chosen is None:
        problems.append(f"the search for N = {found.divide} has no chosen band")
    if not counts:
        problems.append(f"the search for N = {found.divide} logged no counts")
        return problems

    missing = []

    def count_of(band):
        if band not in counts:
            missing.append(band)
            raise LookupError(band)
        return counts[band]

    try:
        band, asked = search.band_search(count_of, found.divide)
    except LookupError:
        return problems + [f"the rule needs band {missing[0]}, which the logic did not count"]
    except search.SearchError as error:
        return problems + [f"the rule refused the search: {error}"]
    order = [band for band, _ in found.counts]
    if order != list(asked):
        problems.append(f"the logic counted bands {order}, the rule {list(asked)}")
    if found.chosen is not None and found.chosen != band:
        problems.append(f"the logic chose band {found.chosen} at N = {found.divide}, the rule band {band}")
    return problems


def judge(name, text):
    result, searches = parse_log(name, text)
    for found in searches:
        result.problems += compare_search(found)
    return result


def sources():
    return [*model.MODEL_FILES, model.LOGIC, BENCH]


def run_case(image, folder, case):
    """One case in its own sub-folder; a crash, a bad fit file or a garbled log is a failure."""
    folder = pathlib.Path(folder) / case.name
    fit = CASE_FOLDER / f"{case.fit}.fit"

    # Refuse a bad fit file before the run
    try:
        model.read_fit(fit)
    except model.ModelError as error:
        result = Result(case.name)
        result.problems.append(f"fit file: {error}")
        return result

    # Keep what a crashed run logged
    plusargs = {**case.plusargs, "fit": fit}
    problems = []
    try:
        text = icarus.run(image, folder, case.name, plusargs)
    except icarus.IcarusError as error:
        problems.append(f"run failed: {error}")
        log_path = folder / f"{case.name}.log"
        text = log_path.read_text() if log_path.is_file() else ""
    result = judge(case.name, text)
    result.problems[:0] = problems
    return result


def run_cases(folder, cases=CASES, workers=WORKERS):
    """Build the testbench once, run every case and return (failures, summary lines)."""
    folder = pathlib.Path(folder)
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise ValueError("case names must differ")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Build once, then run the cases two at a time
    try:
        log(f"building {TOP} in {folder}")
        image = icarus.build(sources(), TOP, folder, "logic_tb")
    except icarus.IcarusError as error:
        log(f"build failed: {error}")
        return len(cases), [f"{case.name}: not run, the build failed: {error}" for case in cases]

    def one(case):
        log(f"{case.name}: running")
        result = run_case(image, folder, case)
        log(f"{case.name}: {len(result.checks)} checks, {result.failures} failures")
        return result

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one, cases))

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime
    failures = sum(result.failures for result in results)
    log(f"{len(results)} cases, {failures} failures, {cpu:.1f} s of CPU")
    lines = [line for result in results for line in result.summary()]
    return failures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the control logic testbench around the block models.")
    parser.add_argument("folder", nargs="?", default=ROOT / "build" / "logicbench", type=pathlib.Path)
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args(argv)
    cases = CASES
    if args.case:
        known = {case.name: case for case in CASES}
        unknown = [name for name in args.case if name not in known]
        if unknown:
            parser.error(f"unknown case {', '.join(unknown)}; the cases are {', '.join(known)}")
        cases = tuple(known[name] for name in args.case)
    failures, lines = run_cases(args.folder, cases)
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
