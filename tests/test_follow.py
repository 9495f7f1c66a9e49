# Bench progress tests
import io
import os
import sys
import time

import pytest

from benches import follow

WRITER = """
import pathlib, sys, time
folder = pathlib.Path(sys.argv[1])
(folder / "spec" / "loop" / "tt").mkdir(parents=True)
log = folder / "spec" / "loop" / "tt" / "command.log"
deck = folder / "spec" / "ripple" / "tt"
deck.mkdir(parents=True)
with open(log, "w") as handle:
    handle.write("fit: first step\\n")
    handle.flush()
    time.sleep(0.3)
    handle.write("fit: second ")
    handle.flush()
    time.sleep(0.3)
    handle.write("step\\n")
(deck / "run.log").write_text("Note: No compatibility mode selected!\\n"
                              "unrecognized parameter (version) - ignored\\n"
                              "ripple: transient to 112.2 ns\\n"
                              "Error: measure edge failed\\n")
sys.exit(int(sys.argv[2]))
"""


def run(tmp_path, code):
    out = io.StringIO()
    status = follow.follow(tmp_path, [sys.executable, "-c", WRITER, str(tmp_path), str(code)], poll=0.05, out=out)
    return status, out.getvalue().splitlines()


def test_lines_in_order_and_exit_code(tmp_path):
    status, lines = run(tmp_path, 3)
    assert status == 3
    assert lines[:2] == ["[spec/loop/tt] fit: first step", "[spec/loop/tt] fit: second step"]


def test_deck_log_keeps_bench_lines_and_errors(tmp_path):
    status, lines = run(tmp_path, 0)
    assert status == 0
    deck = [line for line in lines if line.startswith("[spec/ripple/tt]")]
    assert deck == ["[spec/ripple/tt] ripple: transient to 112.2 ns", "[spec/ripple/tt] Error: measure edge failed"]


def test_old_log_is_skipped(tmp_path):
    old = tmp_path / "spec" / "duty" / "tt"
    old.mkdir(parents=True)
    (old / "command.log").write_text("duty: from the last run\n")
    past = time.time() - 3600
    os.utime(old / "command.log", (past, past))
    out = io.StringIO()
    status = follow.follow(tmp_path, [sys.executable, "-c", "pass"], poll=0.05, out=out)
    assert status == 0
    assert "last run" not in out.getvalue()


def test_missing_command_fails(tmp_path):
    with pytest.raises(follow.FollowError):
        follow.follow(tmp_path, ["no-such-command-here"])
    with pytest.raises(follow.FollowError):
        follow.follow(tmp_path, [])
    assert follow.main([str(tmp_path), "--", "no-such-command-here"]) == 2


def test_command_stopped_when_printing_fails(tmp_path):
    class Closed(io.StringIO):
        def write(self, text):
            raise BrokenPipeError("closed")

    pid_file = tmp_path / "pid"
    script = (f"import os, pathlib, time; p = pathlib.Path({str(tmp_path)!r}) / 'spec' / 'loop' / 'tt'; "
              f"p.mkdir(parents=True); "
              f"pathlib.Path({str(pid_file)!r}).write_text(str(os.getpid())); "
              f"(p / 'command.log').write_text('bench: started\\n'); time.sleep(30)")
    with pytest.raises(BrokenPipeError):
        follow.follow(tmp_path, [sys.executable, "-c", script], poll=0.05, out=Closed())
    with pytest.raises(ProcessLookupError):
        os.kill(int(pid_file.read_text()), 0)


def test_fault_log_is_followed(tmp_path):
    point = tmp_path / "faults" / "pump_mirror_ratio" / "run" / "spec" / "model" / "ss_hot"
    script = (f"import pathlib; p = pathlib.Path({str(point)!r}); p.mkdir(parents=True); "
              f"(p / 'command.log').write_text('fit: corner ss_hot\\n')")
    out = io.StringIO()
    assert follow.follow(tmp_path, [sys.executable, "-c", script], poll=0.05, out=out) == 0
    assert out.getvalue().splitlines() == ["[faults/pump_mirror_ratio/run/spec/model/ss_hot] fit: corner ss_hot"]
