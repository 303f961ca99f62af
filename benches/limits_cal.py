# ---------------------------------------------------------------------------
# limits_cal.py  Calibrates the clock of the limits benches
# ---------------------------------------------------------------------------
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nipipe.char import liberty  # noqa: E402

CORNER   = "ss_075C_1v80"
CELLS    = ("npp_dor4_1", "npp_dp_1", "npp_dg_1")
READER   = "npp_dor4_1"
INPUTS   = ("A1", "A2", "A3", "A4")
READERS  = 4
TRIES    = 12
MAX_JOBS = 4

# guard row windows, ps
SLEW_BELOW  = 3.0
PULSE_ABOVE = 2.0

# aims inside the windows, ps
SLEW_AIM        = 1.5
PULSE_AIM       = 1.0
CLEARANCE       = 0.2
DELAY_TOLERANCE = 2.0

EDGES    = ("true", "false")
LINKS    = ("build", "lib", "lef", "cells", "nipipe", "template")
MARK     = "* benches/limits_cal.py writes"
MEASURES = ("true_r20", "true_r80", "true_rise", "true_fall", "false_r20", "false_r80",
            "false_rise", "false_fall", "high_pct", "low_pct", "slew_ps", "pulse_ps")
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE    = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?=\s|$)", re.M)


class CalibrationError(Exception):
    pass


# ---------------------------------------------------------------------------
# Liberty limits
# ---------------------------------------------------------------------------
def _model(lib, cell):
    path = lib / CORNER / f"{cell}.lib"
    try:
        return path, liberty.read(path)
    except (OSError, liberty.LibertyError) as error:
        raise CalibrationError(f"{path}: {error}") from error


def limits(cell, lib=ROOT / "lib"):
    path, model = _model(lib, cell)
    clock = next((pin for pin in model.pins if pin.name == "CLK"), None)
    out = next((pin for pin in model.pins if pin.direction == "output"), None)
    if clock is None or out is None or None in (clock.max_transition, clock.min_pulse_width_high,
                                                out.max_capacitance):
        raise CalibrationError(f"{path} lacks a CLK max_transition, a CLK min_pulse_width_high "
                               f"or a Y max_capacitance")

    # a missing capacitance reads as 0
    reader_path, reader = _model(lib, READER)
    pins = {pin.name: pin.capacitance for pin in reader.pins if pin.name in INPUTS}
    if sorted(pins) != list(INPUTS) or not all(value and value > 0 for value in pins.values()):
        raise CalibrationError(f"{reader_path} lacks a capacitance on one of {', '.join(INPUTS)}")

    return {"slew_ps": clock.max_transition * 1e3, "pulse_ps": clock.min_pulse_width_high * 1e3,
            "load_ff": out.max_capacitance * 1e3, "readers_ff": READERS * sum(pins.values()) * 1e3}


def bounds(limit):
    """Guard rows and their windows, in ps."""
    return {"slew": (limit["slew_ps"] - SLEW_BELOW, limit["slew_ps"]),
            "pulse": (limit["pulse_ps"], limit["pulse_ps"] + PULSE_ABOVE)}


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------
def param(text, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise CalibrationError(f".param {name} set {len(found)} times")
    return found[0]


def set_param(text, name, value):
    pattern = re.compile(rf"^(\.param[ \t]+{name}[ \t]*=[ \t]*)\S+[ \t]*$", re.M)
    if len(pattern.findall(text)) != 1:
        raise CalibrationError(f".param {name} not set once")
    return pattern.sub(lambda match: match.group(1) + value, text)


def number(text, unit):
    match = re.fullmatch(f"({NUMBER}){unit}", text)
    if not match:
        raise CalibrationError(f"{text!r} is not a number in {unit}")
    return float(match.group(1))


def at_limits(cell):
    text = (ROOT / "benches" / f"limits_{cell}.sp").read_text()
    limit = limits(cell)
    text = set_param(text, "slew", f"{limit['slew_ps']:.6g}p")
    text = set_param(text, "load", f"{limit['load_ff']:.6g}f")
    return set_param(text, "readers", f"{limit['readers_ff']:.6g}f")


# ---------------------------------------------------------------------------
# One signoff sim in a private copy of the project
# ---------------------------------------------------------------------------
def logged(cell, log):
    values = {}
    for name, value in VALUE.findall(log):
        if name in values:
            raise CalibrationError(f"{cell}: the run printed {name} twice")
        values[name] = float(value)
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise CalibrationError(f"{cell}: the run printed no {' '.join(missing)}")
    return values


def simulate(cell, text):
    with tempfile.TemporaryDirectory(prefix="limits_cal_") as folder:
        project = Path(folder) / "project"
        project.mkdir()
        for name in LINKS:
            (project / name).symlink_to(ROOT / name)
        shutil.copytree(ROOT / "signoff", project / "signoff")
        shutil.copytree(ROOT / "benches", project / "benches")
        (project / "benches" / f"limits_{cell}.sp").write_text(text)

        out = Path(folder) / "out"
        done = subprocess.run(["signoff", "sim", "-j", "1", "signoff/npp.toml", f"limits_{cell}",
                               "--corner", CORNER, "--out", str(out)],
                              cwd=project, capture_output=True, text=True)
        logs = list((out / "spec" / f"limits_{cell}").glob("*/run.log"))
        if len(logs) != 1:
            tail = " | ".join((done.stdout + done.stderr).strip().splitlines()[-5:])
            raise CalibrationError(f"{cell}: no run log: {tail}")
        return logged(cell, logs[0].read_text())


def clock(values, text):
    """CLK rise slews and high pulses of both short evaluations, and the lag
    of CLK behind the clock input, in ps."""
    ramp = number(param(text, "slew"), "p") / 0.6
    slews = [1e12 * (values[f"{edge}_r80"] - values[f"{edge}_r20"]) for edge in EDGES]
    pulses = [1e12 * (values[f"{edge}_fall"] - values[f"{edge}_rise"]) for edge in EDGES]
    lags = [1e12 * values["true_rise"] - 1500 - ramp / 2, 1e12 * values["false_rise"] - 3500 - ramp / 2]
    return slews, pulses, sum(lags) / 2


# ---------------------------------------------------------------------------
# Calibration of cck, low_true, low_false and delay
# ---------------------------------------------------------------------------
def accepted(limit, slews, pulses, delay, lag):
    window = bounds(limit)
    low, high = window["slew"]
    shortest, longest = window["pulse"]
    return (low + CLEARANCE <= max(slews) <= high - CLEARANCE
            and min(pulses) >= shortest + CLEARANCE
            and max(pulses) <= longest - CLEARANCE
            and abs(lag - delay) <= DELAY_TOLERANCE)


def calibrate(cell, text, log=print):
    limit = limits(cell)
    slew_goal = limit["slew_ps"] - SLEW_AIM
    pulse_goal = limit["pulse_ps"] + PULSE_AIM
    cck = number(param(text, "cck"), "f")
    lows = [number(param(text, f"low_{edge}"), "p") for edge in EDGES]
    delay = number(param(text, "delay"), "p")
    last = None

    for attempt in range(1, TRIES + 1):
        trial = set_param(set_param(text, "cck", f"{cck:.2f}f"), "delay", f"{delay:.0f}p")
        for edge, low in zip(EDGES, lows):
            trial = set_param(trial, f"low_{edge}", f"{low:.2f}p")
        values = simulate(cell, trial)
        slews, pulses, lag = clock(values, trial)
        log(f"{cell} try {attempt}: cck {cck:.2f}f lows {lows[0]:.2f} {lows[1]:.2f}p delay {delay:.0f}p, "
            f"slews {slews[0]:.2f} {slews[1]:.2f} ps, pulses {pulses[0]:.2f} {pulses[1]:.2f} ps, "
            f"lag {lag:.1f} ps, high_pct {values['high_pct']:.3f}, low_pct {values['low_pct']:.3f}")
        if accepted(limit, slews, pulses, delay, lag):
            return {"limit": limit, "cck": cck, "lows": lows, "delay": delay, "slews": slews,
                    "pulses": pulses, "values": values, "text": trial}

        # secant on the slew, a fixed step until two points exist
        slew = max(slews)
        if last and abs(slew - last[1]) > 0.05:
            slope = (slew - last[1]) / (cck - last[0])
        else:
            slope = 3.5
        last = (cck, slew)
        cck = max(1.0, cck + (slew_goal - slew) / slope)

        # a CLK pulse follows the input's low time one to one
        lows = [low + pulse_goal - pulse for low, pulse in zip(lows, pulses)]
        delay = round(lag)

    raise CalibrationError(f"{cell}: no calibration in {TRIES} runs")


# ---------------------------------------------------------------------------
# Deck paragraph and guard rows
# ---------------------------------------------------------------------------
def revision():
    done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    if done.returncode or not done.stdout.strip():
        raise CalibrationError(f"no git revision of {ROOT}")
    return done.stdout.strip()


def paragraph(result, commit):
    slews, pulses = result["slews"], result["pulses"]
    words = (f"benches/limits_cal.py writes slew, load and readers from the Liberty, and cck, "
             f"low_true, low_false and delay from repeated signoff sim of this deck at {CORNER}, "
             f"until the larger CLK rise slew stands within {SLEW_BELOW:g} ps under max_transition "
             f"and both CLK high pulses within {PULSE_ABOVE:g} ps over min_pulse_width_high. Its "
             f"last run, on the extracted netlists of the working tree at {commit}, gave CLK rise "
             f"slews of {slews[0]:.2f} and {slews[1]:.2f} ps and CLK high pulses of "
             f"{pulses[0]:.2f} and {pulses[1]:.2f} ps in the short true and the short false "
             f"evaluation, and CLK crossed 50% {result['delay']:.0f} ps after the input did.")
    return ["* " + line for line in textwrap.wrap(words, 76)]


def with_paragraph(text, lines):
    old = text.splitlines()
    starts = [index for index, line in enumerate(old) if line.startswith(MARK)]
    if len(starts) != 1:
        raise CalibrationError(f"{len(starts)} paragraphs start with {MARK!r}")
    start = end = starts[0]
    while end < len(old) and old[end].startswith("* "):
        end += 1
    return "\n".join(old[:start] + lines + old[end:]) + "\n"


def with_rows(rows, cell, limit):
    window = bounds(limit)
    for kind in ("slew", "pulse"):
        row = f"limits_{kind}_{cell}"
        for key, value in zip(("min", "max"), window[kind]):
            pattern = re.compile(rf'(name\s*=\s*"{row}"\n(?:(?!\[\[).*\n)*?{key}\s*=\s*)\S+')
            if len(pattern.findall(rows)) != 1:
                raise CalibrationError(f"no {key} in row {row}")
            rows = pattern.sub(lambda match: match.group(1) + f"{value:.6g}", rows)
    return rows


def write(cell, result, commit):
    deck = ROOT / "benches" / f"limits_{cell}.sp"
    config = ROOT / "signoff" / "npp.toml"
    text = with_paragraph(result["text"], paragraph(result, commit))
    rows = with_rows(config.read_text(), cell, result["limit"])
    deck.write_text(text)
    config.write_text(rows)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--write", action="store_true")
    parser.add_argument("-j", type=int, default=3)
    args = parser.parse_args()
    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        parser.error(f"no limits bench for {' '.join(unknown)}")
    jobs = max(1, min(args.j, MAX_JOBS))
    commit = revision() if args.write else None

    def run(cell):
        try:
            return cell, calibrate(cell, at_limits(cell), log=lambda line: print(line, flush=True))
        except CalibrationError as error:
            return cell, error

    failed = False
    with ThreadPoolExecutor(jobs) as pool:
        for cell, result in pool.map(run, args.cells):
            if isinstance(result, CalibrationError):
                print(f"{cell}: {result}", file=sys.stderr)
                failed = True
                continue
            values = result["values"]
            print(f"{cell}: cck {result['cck']:.2f}f, low_true {result['lows'][0]:.2f}p, "
                  f"low_false {result['lows'][1]:.2f}p, delay {result['delay']:.0f}p, "
                  f"high_pct {values['high_pct']:.4f}, low_pct {values['low_pct']:.4f}, "
                  f"slew_ps {values['slew_ps']:.3f}, pulse_ps {values['pulse_ps']:.3f}", flush=True)
            if args.write:
                try:
                    write(cell, result, commit)
                except CalibrationError as error:
                    print(f"{cell}: {error}", file=sys.stderr)
                    failed = True
                    continue
                print(f"{cell}: written", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
