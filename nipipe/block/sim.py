# ---------------------------------------------------------------------------
# sim.py  Icarus run of the cla8 testbench on a netlist
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

NETLIST   = "designs/cla8/cla8_gates.v"
HOLD      = "designs/cla8/cla8_hold.v"
BENCH     = "designs/cla8/tb/cla8_tb.v"
MODELS    = "cells"
OUT       = "build/cla8-sim"
BENCH_TOP = "cla8_tb"
HOLD_TOP  = "cla8_hold"

# min, typ and max of the specify triples are the ff, tt and ss corners
SELECTIONS = {"min": "ff", "typ": "tt", "max": "ss"}


class InputError(Exception):
    pass


# ---------------------------------------------------------------------------
# Judge
# ---------------------------------------------------------------------------
def judge(text, pairs):
    """Reason why a bench log fails, or None when it passes.

    The rule is signoff's: the last line is BENCH PASS and no line says
    BENCH FAIL. The pair count must also be exactly the exhaustive one."""
    lines = [line.rstrip() for line in (text or "").splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if not lines:
        return "empty log"

    failing = [line for line in lines if "BENCH FAIL" in line]
    if failing:
        return f"{len(failing)} line(s) say BENCH FAIL, the first: {failing[0]}"
    errors = [line for line in lines if line.startswith(("ERROR:", "FATAL:"))]
    if errors:
        return f"simulator error: {errors[0]}"
    if lines[-1] != "BENCH PASS":
        return f"last line is not BENCH PASS: {lines[-1]}"

    counts = [match.group(1) for line in lines if (match := re.fullmatch(r"pairs checked (\d+)", line))]
    if len(counts) != 1:
        return f"{len(counts)} 'pairs checked' lines, expected one"
    if int(counts[0]) != pairs:
        return f"pairs checked {counts[0]}, expected {pairs}"
    return None


def judge_log(path, pairs):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return f"no log {path}"
    except (OSError, UnicodeDecodeError) as error:
        return f"log {path} is unreadable: {error}"
    return judge(text, pairs)


def printed(text, pattern):
    for line in text.splitlines():
        if match := re.fullmatch(pattern, line.strip()):
            return match.group(1)
    return None


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def readable(path, what):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise InputError(f"no {what} {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{what} {path} is unreadable: {error}") from None


def netlist_width(text, path):
    match = re.search(r"\binput\s+(?:wire\s+)?\[\s*(\d+)\s*:\s*0\s*\]\s*A\b", text)
    if not match:
        raise InputError(f"no input [N:0] A in {path}; give --width")
    return int(match.group(1)) + 1


def netlist_latency(text, path):
    match = re.search(r"^//.*\blatency (\d+) cycles?\b", text, re.MULTILINE)
    if not match:
        raise InputError(f"no latency in the header of {path}; give --latency")
    return int(match.group(1))


def selections(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in SELECTIONS]
    if not names or unknown:
        raise InputError(f"delay selection {text!r}; choose from {', '.join(SELECTIONS)}")
    return names


def gather(args):
    netlist = Path(args.netlist)
    text = readable(netlist, "netlist")
    readable(Path(args.bench), "bench")
    if args.hold is not None:
        readable(Path(args.hold), "hold monitor")
    models = sorted(Path(args.models).glob("*.v"))
    if not models:
        raise InputError(f"no cell models (*.v) in {args.models}")
    for model in models:
        readable(model, "cell model")

    width = args.width if args.width is not None else netlist_width(text, netlist)
    latency = args.latency if args.latency is not None else netlist_latency(text, netlist)
    if not 1 <= width <= 15 or latency < 0:
        raise InputError(f"width {width} must lie from 1 to 15 and latency {latency} must not be negative")
    return models, width, latency


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def build_command(args, models, width, latency, selection, image):
    command = ["iverilog", "-g2012", "-gspecify", f"-T{selection}", "-o", str(image),
               f"-P{BENCH_TOP}.WIDTH={width}", f"-P{BENCH_TOP}.LATENCY={latency}", "-s", BENCH_TOP]
    if args.hold is not None:
        command += ["-s", HOLD_TOP]
    command += [str(model) for model in models] + [args.netlist, args.bench]
    if args.hold is not None:
        command.append(args.hold)
    return command


def run_one(args, models, width, latency, selection, out):
    image = out / f"cla8_{selection}.vvp"
    log = out / f"cla8_{selection}.log"
    built = subprocess.run(build_command(args, models, width, latency, selection, image),
                           capture_output=True, text=True)
    (out / f"cla8_{selection}.build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        errors = [line for line in (built.stdout + built.stderr).splitlines() if "error" in line.lower()]
        raise InputError(f"iverilog could not build the {selection} run: "
                         f"{errors[0] if errors else f'exit {built.returncode}'}")

    # stderr joins the log so that a simulator message counts as a line
    plusargs = [f"+period_ns={args.period_ns}"]
    if args.settle_pct is not None:
        plusargs.append(f"+settle_pct={args.settle_pct}")
    start = time.monotonic()
    with log.open("w") as stream:
        done = subprocess.run(["vvp", "-n", str(image), *plusargs], stdout=stream,
                              stderr=subprocess.STDOUT, text=True)
    seconds = time.monotonic() - start

    reason = judge_log(log, 1 << (2 * width))
    if reason is None and done.returncode != 0:
        reason = f"vvp exit {done.returncode}"
    text = log.read_text() if log.is_file() else ""
    return reason, text, seconds, log


def run(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipipe.block.sim",
                                     description="Run the cla8 testbench in Icarus on a netlist.")
    parser.add_argument("--netlist", default=str(ROOT / NETLIST))
    parser.add_argument("--hold", default=str(ROOT / HOLD), help="hold monitor, a second root")
    parser.add_argument("--no-hold", dest="hold", action="store_const", const=None,
                        help="run without the hold monitor (behavioural RTL)")
    parser.add_argument("--bench", default=str(ROOT / BENCH))
    parser.add_argument("--models", default=str(ROOT / MODELS), help="folder of the cells' Verilog models")
    parser.add_argument("--width", type=int, default=None, help="default: the width of port A")
    parser.add_argument("--latency", type=int, default=None, help="default: the netlist header's")
    parser.add_argument("-T", dest="delays", default="typ",
                        help="comma-separated delay selections: min (ff), typ (tt), max (ss)")
    parser.add_argument("--period-ns", type=float, default=1.0)
    parser.add_argument("--settle-pct", type=float, default=None,
                        help="latest output move, percent of the period after a rising edge")
    parser.add_argument("--out", default=str(ROOT / OUT))
    parser.add_argument("--jobs", type=int, default=None, help="runs side by side, default one per selection")
    args = parser.parse_args(argv)

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"cla8 sim: {tool} is not on PATH", file=sys.stderr)
            return 2
    try:
        names = selections(args.delays)
        models, width, latency = gather(args)
    except InputError as error:
        print(f"cla8 sim: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # one vvp process per delay selection, side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs or len(names))) as pool:
        futures = {selection: pool.submit(run_one, args, models, width, latency, selection, out)
                   for selection in names}
    failed = []
    for selection in names:
        corner = SELECTIONS[selection]
        try:
            reason, text, seconds, log = futures[selection].result()
        except InputError as error:
            print(f"cla8 sim: {error}", file=sys.stderr)
            return 2
        if reason is None:
            moved = printed(text, r"latest output move (\S+) ns after an edge")
            print(f"{selection} ({corner}): {1 << (2 * width)} pairs checked, latency {latency} cycles, "
                  f"last output move {moved} ns after the edge, {seconds:.1f} s", flush=True)
        else:
            print(f"{selection} ({corner}): FAIL {reason} ({seconds:.1f} s, log {log})", flush=True)
            failed.append(selection)

    if failed:
        print(f"cla8 sim: failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
