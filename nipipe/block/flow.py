# ---------------------------------------------------------------------------
# flow.py  OpenROAD flow of a generated block
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
PLATFORM = ROOT / "flow" / "npp"
KIT_PLATFORM = "platforms/sky130hd"
KLAYOUT_FILES = ("sky130hd.lyt", "sky130hd.lyp")
RESULTS = Path("results") / "npp"
DENSITY_ABOVE = 0.15
DENSITY_MAX = 0.95


class FlowError(RuntimeError):
    pass


class SetupError(FlowError):
    pass


@dataclass
class Step:
    name: str
    targets: tuple = ()
    script: str = None
    log: str = None


# The stock resize and clock tree stages would buffer, resize and clone cells,
# so each is replaced by an own script that writes the same result.
STEPS = (
    Step("synthesis", ("synth",)),
    Step("floorplan", ("do-floorplan",)),
    Step("global placement", ("do-3_1_place_gp_skip_io", "do-3_2_place_iop", "do-3_3_place_gp")),
    Step("placement check", script="resize.tcl", log="3_4_place_resized"),
    Step("detailed placement", ("do-3_5_place_dp", "do-3_place", "do-3_place.sdc")),
    Step("clocks", script="cts.tcl", log="4_1_cts"),
    Step("clock result", ("do-4_cts",)),
    Step("routing", ("do-route",)),
    Step("finishing", ("do-finish",)),
    Step("GDS merge", ("do-gds",)),
)

VIOLATIONS = re.compile(r"Number of violations = (\d+)")


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
def percent(util):
    if not 0 < util < 1:
        raise SetupError(f"utilisation {util} is not between 0 and 1")
    return round(util * 100)


def density(util):
    return round(min(util + DENSITY_ABOVE, DENSITY_MAX), 2)


def cores():
    return len(os.sched_getaffinity(0))


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise SetupError("FLOW_HOME is not set")
    home = Path(home)
    if not (home / "Makefile").is_file():
        raise SetupError(f"no OpenROAD-flow-scripts Makefile in {home}")
    return home


def settings(block, util, work, threads, root=ROOT):
    config = root / "designs" / block / "config.mk"
    if not config.is_file():
        raise SetupError(f"no flow configuration {config}")
    return [
        f"DESIGN_CONFIG={config}",
        f"WORK_HOME={work}",
        f"CORE_UTILIZATION={percent(util)}",
        f"PLACE_DENSITY={density(util)}",
        f"NUM_CORES={threads}",
    ]


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------
# Under `make -j` the caller's MAKEFLAGS would run the targets of one step side
# by side, though each reads the result of the one before.
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def _make(home, variables, targets, log):
    environment = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    command = ["make", "-j1", "-C", str(home), "--no-print-directory", *variables, *targets]
    log.write(f"$ {' '.join(command)}\n")
    log.flush()
    run = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                         env=environment)
    return run.returncode


def _tail(path, lines=20):
    text = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def prepare(home, work):
    if work.exists():
        shutil.rmtree(work)
    tech = work / "tech"
    tech.mkdir(parents=True)
    for name in KLAYOUT_FILES:
        source = home / KIT_PLATFORM / name
        if not source.is_file():
            raise SetupError(f"missing {source}")
        shutil.copyfile(source, tech / name)


def route_violations(log):
    found = VIOLATIONS.findall(Path(log).read_text(errors="replace")) if Path(log).is_file() else []
    if not found:
        raise FlowError(f"no violation count in {log}")
    return int(found[-1])


def run(block, util, root=ROOT, out=None, threads=None, steps=STEPS, echo=print):
    home = flow_home()
    out = Path(out) if out else root / "build" / block
    work = out / f"util_{percent(util)}"
    variables = settings(block, util, work, threads or cores(), root)
    prepare(home, work)

    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        for step in steps:
            echo(f"flow {block}: {step.name}")
            if step.script:
                targets = ["run", f"RUN_SCRIPT={PLATFORM / step.script}", f"RUN_LOG_NAME_STEM={step.log}"]
            else:
                targets = list(step.targets)
            if _make(home, variables, targets, log):
                raise FlowError(f"{step.name} failed; the end of {log_path}:\n{_tail(log_path)}")

    results = work / RESULTS / block / "base"
    for suffix in ("odb", "gds", "def"):
        final = results / f"6_final.{suffix}"
        if not final.is_file():
            raise FlowError(f"the flow wrote no {final}")
        shutil.copyfile(final, out / f"{block}.{suffix}")
    violations = route_violations(work / "logs" / "npp" / block / "base" / "5_2_route.log")
    echo(f"flow {block}: {violations} detailed-route violations; results in {out}")
    return work


# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------
def run_signoff(block, root=ROOT, echo=print):
    config = f"signoff/{block}.toml"
    if not (root / config).is_file():
        raise SetupError(f"no sign-off configuration {config}")
    command = ["signoff", "run", config]
    try:
        process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, text=True)
    except FileNotFoundError:
        raise SetupError("signoff is not on the path") from None
    last = ""
    for line in process.stdout:
        echo(line.rstrip("\n"))
        if line.strip():
            last = line.strip()
    process.wait()
    if not last.startswith("SIGNOFF "):
        raise FlowError(f"signoff ended without a verdict (exit {process.returncode})")
    return process.returncode, last


def commit(root=ROOT):
    run = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if run.returncode:
        raise FlowError("the run cannot be named: git found no commit")
    state = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    return run.stdout.strip() + (" with uncommitted changes" if state.stdout.strip() else "")


def build(block, util, root=ROOT, threads=None, signoff=True, out=None, echo=print):
    from nipipe.block import report
    try:
        run(block, util, root, out=out, threads=threads, echo=echo)
        if not signoff:
            return 0
        status, verdict = run_signoff(block, root, echo)
        name = f"nipipe block {block} --util {util:.2f} at {commit(root)}"
        report.write(name, percent(util), density(util))
    except SetupError as error:
        print(f"nipipe block: {error}", file=sys.stderr)
        return 2
    except FlowError as error:
        print(f"nipipe block: {error}", file=sys.stderr)
        return 1
    except report.ReportError as error:
        print(f"nipipe block: {error}", file=sys.stderr)
        return 2
    echo(f"report: {report.OUT.relative_to(root)} ({verdict})")
    return status


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m nipipe.block.flow",
                                     description="place and route a generated block")
    parser.add_argument("block")
    parser.add_argument("--util", type=float, required=True)
    parser.add_argument("--threads", type=int, default=None)
    args = parser.parse_args(argv)
    return build(args.block, args.util, threads=args.threads, signoff=False)


if __name__ == "__main__":
    sys.exit(main())
