# ---------------------------------------------------------------------------
# char_profile.py  Where one characterisation session spends its time
# ---------------------------------------------------------------------------
# Characterises one cell at one corner with every ngspice command timed by
# kind, and counts the time points of every transient. With --plain it only
# times whole sessions, one corner after the other, with nothing wrapped.
# With --commit the characteriser of that commit is exported and profiled
# instead of the working tree's. Run it on one idle core:
#
#     taskset -c 0 .venv/bin/python doc/studies/char_profile.py npp_dor4_1 tt_025C_1v80 [--commit C]
#     taskset -c 1 .venv/bin/python doc/studies/char_profile.py npp_dor4_1 \
#         ss_075C_1v80,tt_025C_1v80,ff_000C_1v80 --commit 7485c21 --plain
import argparse
import collections
import io
import subprocess
import sys
import tarfile
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def kind_of(line):
    word = line.split()[0] if line.split() else ""
    if word in ("tran", "op", "reset", "alter", "alterparam", "meas", "echo", "destroy", "source"):
        return word
    return "other"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--commit", help="profile the characteriser of this commit")
    parser.add_argument("--plain", action="store_true", help="time whole sessions only")
    args = parser.parse_args()
    if args.commit:
        source = tempfile.mkdtemp(prefix="nipipe_profile_")
        archive = subprocess.run(["git", "archive", args.commit, "nipipe"], cwd=ROOT, check=True,
                                 capture_output=True).stdout
        tarfile.open(fileobj=io.BytesIO(archive)).extractall(source)
        sys.path.insert(0, source)
    from nipipe.char import run, spice

    source = "working tree" if not args.commit else f"commit {args.commit}"
    if args.plain:
        count, total = 0, 0.0
        for corner in args.corner.split(","):
            began = time.perf_counter()
            model = run.characterise(args.cell, corner, ROOT)
            seconds = time.perf_counter() - began
            count, total = count + model.transients, total + seconds
            print(f"{args.cell} {corner} ({source}): {model.transients} transients, {seconds:.1f} s, "
                  f"{seconds / model.transients * 1e3:.1f} ms a transient", flush=True)
        print(f"all: {count} transients, {total:.1f} s, {total / count * 1e3:.1f} ms a transient")
        return

    seconds = collections.Counter()
    points = []
    calls = collections.Counter()
    command = spice.Session.command

    # each line is sent and answered alone, so every kind gets its own time
    def timed(self, lines):
        output = []
        for line in lines:
            began = time.perf_counter()
            output += command(self, [line])
            kind = kind_of(line)
            seconds[kind] += time.perf_counter() - began
            calls[kind] += 1
            if kind == "tran":
                answer = command(self, ["let points = length(time)", "echo @@points $&points"])
                points.extend(float(text.split()[1]) for text in answer if text.startswith("@@points "))
        return output

    start = spice.Session.__init__

    def starting(self, *positional, **named):
        began = time.perf_counter()
        start(self, *positional, **named)
        seconds["process start"] += time.perf_counter() - began

    spice.Session.command = timed
    spice.Session.__init__ = starting

    began, cpu = time.perf_counter(), time.process_time()
    model = run.characterise(args.cell, args.corner, ROOT)
    wall = time.perf_counter() - began
    python = time.process_time() - cpu
    print(f"{args.cell} {args.corner} ({source}): {model.transients} transients, {wall:.1f} s wall, "
          f"{wall / model.transients * 1e3:.1f} ms a transient, Python {python:.1f} s of CPU")
    # the deck is sourced inside the start, so it is not counted twice
    seconds["process start"] -= seconds["source"]
    seconds["deck and models read (source)"] = seconds.pop("source")
    for kind, value in seconds.most_common():
        print(f"  {kind:24s} {value:8.2f} s {100 * value / wall:5.1f}%  {calls[kind]:6d} commands")
    if points:
        print(f"  time points a transient: mean {sum(points) / len(points):.0f}, "
              f"least {min(points):.0f}, most {max(points):.0f}")

if __name__ == "__main__":
    main()
