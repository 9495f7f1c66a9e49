# Bench progress
import argparse
import pathlib
import re
import subprocess
import sys
import time

POLL_SECONDS = 3.0
FOLLOWED = ("command.log", "post.log", "run.log")
# Bench logs sit at spec/BENCH/POINT, and a fault's at faults/NAME/run/spec/BENCH/POINT. Only these
# places are read, because a walk of the whole run folder (flow results included) costs CPU every poll.
PLACES = ("spec/*/*", "faults/*/run/spec/*/*")

# ngspice's own lines in run.log are model warnings and banners; the decks echo "bench: ..." lines
DECK_LINE = re.compile(r"^[a-z_]+: |.*\b(error|Error|ERROR)\b|.*timestep too small")


class FollowError(Exception):
    pass


class LogFollower:
    """New whole lines of the bench logs below a run folder, each log read from where it was left."""

    def __init__(self, folder, started):
        self.folder = pathlib.Path(folder)
        self.started = started
        self.files = {}

    def lines(self):
        found = []
        if not self.folder.is_dir():
            return found
        paths = [path for place in PLACES for name in FOLLOWED for path in self.folder.glob(f"{place}/{name}")]
        for path in sorted(paths):
            try:
                status = path.stat()
            except FileNotFoundError:
                continue

            # Skip logs left by an earlier run, and start again on a log written anew
            key = str(path)
            inode, offset, partial = self.files.get(key, (None, 0, b""))
            if inode != status.st_ino:
                if status.st_mtime < self.started:
                    continue
                inode, offset, partial = status.st_ino, 0, b""
            if status.st_size < offset:
                offset, partial = 0, b""
            with open(path, "rb") as handle:
                handle.seek(offset)
                data = handle.read()
            offset += len(data)
            *complete, partial = (partial + data).split(b"\n")
            self.files[key] = (inode, offset, partial)

            point = path.parent.relative_to(self.folder)
            for raw in complete:
                text = raw.decode(errors="replace").rstrip()
                if text and (path.name != "run.log" or DECK_LINE.match(text)):
                    found.append(f"[{point}] {text}")
        return found


def follow(folder, command, poll=POLL_SECONDS, out=sys.stdout):
    """Run command, print what its bench logs below folder gain while it runs, and return its exit code."""
    if not command:
        raise FollowError("no command to run")
    started = time.time() - 1
    follower = LogFollower(folder, started)
    try:
        process = subprocess.Popen(command)
    except OSError as error:
        raise FollowError(f"cannot start {command[0]}: {error}") from error

    # Stop the command too where printing fails, so that no run is left behind
    try:
        while True:
            finished = process.poll() is not None
            for line in follower.lines():
                print(line, file=out, flush=True)
            if finished:
                return process.returncode
            time.sleep(poll)
    finally:
        if process.poll() is None:
            process.terminate()
            process.wait()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a sign-off command and print its benches' progress")
    parser.add_argument("folder", help="the run folder that the command writes (its --out)")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the command, after --")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    try:
        return follow(args.folder, command)
    except FollowError as error:
        print(f"follow: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
