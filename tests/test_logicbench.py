# Logic testbench runner tests
import pytest

from benches import icarus, logicbench

# Counts of 300 - 6 band at N = 15 (240): the search keeps 8 and 9, and band 10 counts exactly 240
BANK_ORDER = (16, 8, 12, 10, 9)
BANK_BAND = 10


def bank_log(order=BANK_ORDER, chosen=BANK_BAND, divide=15):
    lines = [f"search {divide}"]
    lines += [f"count {band} {300 - 6 * band}" for band in order]
    lines.append(f"chosen {chosen}")
    return lines


def tally(*lines, checks=None, failed=None):
    check_lines = [line for line in lines if line.startswith("check ")]
    checks = len(check_lines) if checks is None else checks
    failed = sum("FAIL:" in line for line in check_lines) if failed is None else failed
    return "\n".join([*lines, f"checks = {checks} failed = {failed}", "tb.sv:1: $finish called at 5 (1fs)"])


def test_clean_log_has_no_failures():
    print("two passing checks and a matching tally")
    result = logicbench.judge("clean", tally("case lock, N 12", "check lock pass", "check status pass"))
    assert result.failures == 0
    assert result.checks == [("lock", None), ("status", None)]


def test_fail_line_counts_once_with_its_reason():
    result = logicbench.judge("fail", tally("check lock pass", "check vc1_hold FAIL: vc1 moved by 20.00 mV"))
    print(result.summary())
    assert result.failures == 1
    assert result.failed == [("vc1_hold", "vc1 moved by 20.00 mV")]
    assert "fail: check vc1_hold FAIL: vc1 moved by 20.00 mV" in result.summary()


@pytest.mark.parametrize("text, problem", [
    ("check lock pass\ncheck status pass", "no tally"),
    ("check lock pass\ncheck status pass\nchecks = 2 failed = 0\nchecks = 2 failed = 0", "second tally"),
    ("", "no tally"),
])
def test_missing_or_repeated_tally_fails(text, problem):
    result = logicbench.judge("tally", text)
    print(result.problems)
    assert any(problem in line for line in result.problems)
    assert result.failures >= 1


def test_tally_must_match_the_check_lines():
    print("a tally that hides a failed check")
    result = logicbench.judge("hidden", tally("check lock FAIL: no lock", "check status pass", failed=0))
    assert result.failures == 2
    result = logicbench.judge("short", tally("check lock pass", checks=3))
    assert result.failures == 1


@pytest.mark.parametrize("line", [
    "check lock passed",
    "check lock FAIL",
    "check lock fail: no lock",
    "checks = two failed = 0",
    "count 16 -1",
    "count 16",
    "search fifteen",
])
def test_garbled_lines_fail(line):
    lines = ["check lock pass", "search 15", "count 8 252", "chosen 8"] if line.startswith(("count", "search")) \
        else ["check lock pass"]
    result = logicbench.judge("garbled", tally(*lines, line))
    print(result.problems)
    assert any("unparsed" in problem for problem in result.problems)


def test_search_matching_the_rule_passes():
    print(f"bank 300 - 6 band at N = 15: bands {BANK_ORDER}, band {BANK_BAND}")
    result = logicbench.judge("bank", tally("check lock pass", *bank_log()))
    assert result.failures == 0


@pytest.mark.parametrize("chosen", [9, 11])
def test_band_mismatch_fails(chosen):
    result = logicbench.judge("mismatch", tally("check lock pass", *bank_log(chosen=chosen)))
    print(result.problems)
    assert result.failures == 1
    assert f"the logic chose band {chosen} at N = 15, the rule band {BANK_BAND}" in result.problems


def test_search_path_must_follow_the_rule():
    print("the same counts in another order, and a band the rule never asks for")
    result = logicbench.judge("order", tally("check lock pass", *bank_log(order=(16, 8, 10, 12, 9))))
    assert result.failures == 1 and "counted bands" in result.problems[0]
    result = logicbench.judge("extra", tally("check lock pass", *bank_log(order=(*BANK_ORDER, 11))))
    assert result.failures == 1 and "counted bands" in result.problems[0]


def test_uncounted_band_and_repeats_fail():
    result = logicbench.judge("missing", tally("check lock pass", *bank_log(order=(16, 8, 12, 10))))
    print(result.problems)
    assert result.problems == ["the rule needs band 9, which the logic did not count"]
    result = logicbench.judge("twice", tally("check lock pass", *bank_log(order=(16, 8, 8, 12, 10, 9))))
    assert "band 8 counted twice" in result.problems


def test_search_needs_a_chosen_band_and_counts_inside_it():
    lines = bank_log()[:-1]
    result = logicbench.judge("open", tally("check lock pass", *lines))
    assert "the search for N = 15 has no chosen band" in result.problems
    result = logicbench.judge("stray", tally("check lock pass", *bank_log(), "count 3 200"))
    assert any("outside a search" in problem for problem in result.problems)


def test_crashed_run_is_a_failure(tmp_path):
    print("a case whose image is missing")
    case = logicbench.Case("crash", "nominal", {"case": "bad_n"})
    result = logicbench.run_case(tmp_path / "absent.vvp", tmp_path, case)
    print(result.summary())
    assert result.failures >= 2
    assert result.problems[0].startswith("run failed: missing image")


def test_missing_fit_file_is_a_failure(tmp_path):
    case = logicbench.Case("nofit", "absent", {"case": "bad_n"})
    result = logicbench.run_case(tmp_path / "absent.vvp", tmp_path, case)
    assert result.failures == 1 and "missing fit file" in result.problems[0]


def test_build_failure_fails_every_case(tmp_path, monkeypatch):
    def refuse(*args, **kwargs):
        raise icarus.IcarusError("iverilog failed")
    monkeypatch.setattr(icarus, "build", refuse)
    cases = logicbench.CASES[:3]
    failures, lines = logicbench.run_cases(tmp_path, cases)
    assert failures == 3 and all("build failed" in line for line in lines)


def test_case_table_names_existing_fits():
    names = [case.name for case in logicbench.CASES]
    assert len(names) == len(set(names)) == 28
    for case in logicbench.CASES:
        assert (logicbench.CASE_FOLDER / f"{case.fit}.fit").is_file()


def test_bad_n_case_through_icarus(tmp_path):
    print("the bad_n case on the logic and the models")
    case = next(case for case in logicbench.CASES if case.name == "bad_n")
    failures, lines = logicbench.run_cases(tmp_path, (case,))
    print("\n".join(lines))
    assert failures == 0
    assert lines[0].startswith("bad_n: 8 checks, 0 failed")
    log = (tmp_path / "bad_n" / "bad_n.log").read_text()
    assert "check refuse_7 pass" in log and "check refuse_16 pass" in log
