# ---------------------------------------------------------------------------
# keeper_cost.py  Delay cost of the npp_dor4_1 keeper
# ---------------------------------------------------------------------------
# Runs on build/extracted/npp_dor4_1.spice; prints a markdown table.
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nipipe.char.model import Corner  # noqa: E402
from nipipe.char.spice import CharError, model_lines, read_netlist  # noqa: E402

CELL = "npp_dor4_1"
CORNERS = ["tt_025C_1v80", "ss_075C_1v80", "ff_000C_1v80"]
LOADS_FF = [5, 20]
SLEW_PS = 40
OUT = ROOT / "build" / "studies" / "keeper_cost"
ARCS = {"clk": "CLK to Y", "a1": "A1 to Y"}
PORTS = ["A1", "A2", "A3", "A4", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"]
ABORTED = ("Error", "error:", "aborted", "Timestep too small", "singular matrix")

# stimulus times (ns)
CLK_RISE = 1.0
CLK_FALL = 3.0
CLK_RISE_AGAIN = 5.0
A1_IN_EVALUATION = 2.0
A1_IN_PRECHARGE = 4.0
STOP = 7.0


class StudyError(Exception):
    pass


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise StudyError(f"git rev-parse failed: {done.stderr.strip()}")
    return done.stdout.strip()


def heading(title, corners):
    print(f"{title}")
    print(f"commit {commit()} of {ROOT}, run on {datetime.date.today().isoformat()}, "
          f"corners {', '.join(corners)}\n")


# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
def subckt(path, cell, name):
    """The cell's netlist as .subckt NAME, read through the extraction reader,
    so a garbled file stops the study."""
    try:
        ports = read_netlist(path, cell)
    except CharError as error:
        raise StudyError(str(error)) from None
    if ports != PORTS:
        raise StudyError(f"{path}: ports {' '.join(ports)}, not {' '.join(PORTS)}")
    text = Path(path).read_text()
    renamed, count = re.subn(rf"^\.subckt\s+{cell}\s", f".subckt {name} ", text, flags=re.M | re.I)
    if count != 1:
        raise StudyError(f"{path}: {count} .subckt {cell} lines")
    return re.sub(r"^\.ends\b.*$", ".ends", renamed, flags=re.M | re.I)


def without_keeper(text):
    # the keeper is the only hvt pfet gated by k; the precharge pfet is gated by CLK
    lines = text.splitlines()
    keepers = [number for number, line in enumerate(lines) if _keeper(line.split())]
    if len(keepers) != 1:
        raise StudyError(f"{len(keepers)} keeper pfets (pfet_01v8_hvt gated by k), not 1")
    del lines[keepers[0]]
    return "\n".join(lines) + "\n"


def _keeper(words):
    return (len(words) > 5 and words[0][0] in "xX" and words[2].lower() == "k"
            and words[5] == "sky130_fd_pr__pfet_01v8_hvt")


# ---------------------------------------------------------------------------
# Deck of one corner
# ---------------------------------------------------------------------------
def ramp(start_ns, vdd, slew_ps):
    # a linear edge whose 20 to 80% time is slew_ps
    full = slew_ps / 0.6
    return f"{start_ns}n 0 {start_ns * 1e3 + full:.3f}p {vdd}"


def arc_deck(corner, variants, loads_ff, arcs=tuple(ARCS), slew_ps=SLEW_PS):
    """One transient for every variant, load and arc. Each instance has its own
    A1 source, and all share CLK: high from 1 ns, low from 3 ns, high again
    from 5 ns. The A1 arc rises at 2 ns into a Y driven low by a false
    evaluation, the CLK arc has A1 rising at 4 ns into a held low Y."""
    vdd = corner.vdd
    full = slew_ps / 0.6
    lines = [f"* {CELL} arcs at {corner.name}", *model_lines(corner.process), f".temp {corner.temp}",
             ".options reltol=1e-4"]
    lines += [variants[name] for name in variants]
    lines += [
        f"VP vdd 0 {vdd}",
        f"VC clk 0 PWL(0 0 {CLK_RISE}n 0 {CLK_RISE * 1e3 + full:.3f}p {vdd} {CLK_FALL}n {vdd} "
        f"{CLK_FALL * 1e3 + full:.3f}p 0 {CLK_RISE_AGAIN}n 0 {CLK_RISE_AGAIN * 1e3 + full:.3f}p {vdd})",
        f"VA1C a1_clk 0 PWL(0 0 {ramp(A1_IN_PRECHARGE, vdd, slew_ps)})",
        f"VA1D a1_a1 0 PWL(0 0 {ramp(A1_IN_EVALUATION, vdd, slew_ps)})",
    ]
    measures = []
    for name in variants:
        for load in loads_ff:
            for arc in arcs:
                tag = f"{name}_{arc}_{load}"
                lines.append(f"X{tag} a1_{arc} 0 0 0 clk 0 0 vdd vdd y_{tag} {name}")
                lines.append(f"C{tag} y_{tag} 0 {load}f")
                if arc == "clk":
                    trigger, before = "v(clk) val={} rise=2", CLK_RISE_AGAIN
                else:
                    trigger, before = "v(a1_a1) val={} rise=1", A1_IN_EVALUATION
                measures += [
                    f"meas tran d_{tag} trig {trigger.format(vdd / 2)} targ v(y_{tag}) val={vdd / 2} rise=1",
                    f"meas tran b_{tag} find v(y_{tag}) at={before - 0.01}n",
                    f"meas tran e_{tag} find v(y_{tag}) at={STOP - 0.01}n",
                ]
    lines += [".control", "set num_threads=1", f"tran 1p {STOP}n", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# ngspice, one process per corner side by side
# ---------------------------------------------------------------------------
def run_decks(decks, out):
    """decks: name to deck text. Every deck runs in its own folder, one thread
    each, all at once, so at most three are passed in."""
    if len(decks) > 3:
        raise StudyError(f"{len(decks)} decks at once, more than the three allowed")
    processes = {}
    for name, text in decks.items():
        folder = Path(out) / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        (folder / "arcs.sp").write_text(text)
        processes[name] = subprocess.Popen(
            ["ngspice", "-b", "arcs.sp"], cwd=folder, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, env={**os.environ, "HOME": str(folder)})
    outputs = {name: process.communicate()[0] for name, process in processes.items()}
    for name, text in outputs.items():
        (Path(out) / name / "arcs.log").write_text(text)
        bad = [line for line in text.splitlines() if any(word in line for word in ABORTED)]
        if processes[name].returncode != 0 or bad:
            raise StudyError(f"ngspice failed on {name} (exit {processes[name].returncode}): "
                             f"{' | '.join(bad[:3])}; see {Path(out) / name / 'arcs.log'}")
    return outputs


def measured(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise StudyError(f"{len(found)} values of {name} in the ngspice output")
    try:
        return float(found[0])
    except ValueError:
        raise StudyError(f"{name} = {found[0]} is no number") from None


def delay_ps(text, tag, vdd):
    # Y must start low and end high, or the crossing is not the arc's
    start, end = measured(text, f"b_{tag}"), measured(text, f"e_{tag}")
    if start > 0.1 * vdd or end < 0.9 * vdd:
        raise StudyError(f"{tag}: Y went from {start:.3f} V to {end:.3f} V, not low to high")
    delay = measured(text, f"d_{tag}") * 1e12
    if delay <= 0:
        raise StudyError(f"{tag}: delay {delay:.1f} ps")
    return delay


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------
def main():
    heading(f"Delay cost of the {CELL} keeper, extracted netlist, {SLEW_PS} ps input slew "
            "(20 to 80%), 50% delays", CORNERS)
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    variants = {"keeper": subckt(netlist, CELL, "keeper"),
                "bare": without_keeper(subckt(netlist, CELL, "bare"))}
    corners = [Corner.named(name) for name in CORNERS]
    outputs = run_decks({c.name: arc_deck(c, variants, LOADS_FF) for c in corners}, OUT)

    print("| Corner | Load (fF) | Arc | With keeper (ps) | Without keeper (ps) | Cost (ps) | Cost (%) |")
    print("|---|---:|---|---:|---:|---:|---:|")
    for corner in corners:
        for load in LOADS_FF:
            for arc in ARCS:
                kept = delay_ps(outputs[corner.name], f"keeper_{arc}_{load}", corner.vdd)
                bare = delay_ps(outputs[corner.name], f"bare_{arc}_{load}", corner.vdd)
                cost = kept - bare
                print(f"| {corner.name} | {load} | {ARCS[arc]} | {kept:.1f} | {bare:.1f} | {cost:.1f} "
                      f"| {100 * cost / bare:.1f} |")
    print("\nCost is the delay with the keeper less the delay without it; the percentage is of the "
          "delay without it.")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"keeper_cost: {error}", file=sys.stderr)
        sys.exit(1)
