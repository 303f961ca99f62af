# ---------------------------------------------------------------------------
# output_stage.py  Output stage sweep of the domino cells
# ---------------------------------------------------------------------------
# Every variant is drawn by the domino PCell in a copy of the project,
# extracted by signoff, run through the hold bench at every corner at 0 and
# 75 C, and timed with its own arc and pulse decks. Prints markdown tables.
import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDIES = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDIES))

from keeper_cost import ROOT, StudyError, commit, heading, measured, run_decks  # noqa: E402
from nipipe.char.cells import EVAL_PHASE, SETTLE_SHARE  # noqa: E402
from nipipe.char.model import Corner  # noqa: E402
from nipipe.char.spice import model_lines  # noqa: E402
from nipipe import template  # noqa: E402
from nipipe.layout import cells  # noqa: E402
from nipipe.views import lef  # noqa: E402

CONFIG = "signoff/npp.toml"
DRAWN = "drc,abutment,lvs,lef"
CORNERS = ["tt_025C_1v80", "ss_075C_1v80", "ff_000C_1v80"]
TT, SS = CORNERS[:2]
TEMPS = ["0", "75"]
OUT = ROOT / "build" / "studies" / "output_stage"
JOBS = 2
SIM_CORES = 2

# hold margin asked of a chosen stage, points under the 10% of the hold row
HOLD_LIMIT = 10.0
HOLD_MARGIN = 2.0

# arcs: clock slew (20 to 80%), loads (fF) by corner
SLEW_PS = 40
LOADS = {"tt_025C_1v80": [5], "ss_075C_1v80": [40]}
DIP_CORNER = "ss_075C_1v80"

# least CLK high pulse after a held 1 and after a held 0, at 200 ps straight clock edges (the CLK
# max_transition of the Liberty when the sweep was run) and the heaviest domino Y load of the routed
# cla8. That is dom_y2_6 (npp_dor4_1, 16 pins) at ss_075C_1v80, as cla8_loads.py gave it on the
# route of nipipe block cla8 --util 0.70 at b554d32.
PULSE_CORNER  = "ss_075C_1v80"
PULSE_LOAD_FF = 38.4
PULSE_SLEW_PS = 200
PULSE_STEP_PS = 2
PULSE_LONGEST_PS = 1600
PULSE_POINTS = 12
PULSE_WATCH_PS = 200
SETTLE_PS = round(EVAL_PHASE * 1e12, 6)

# stimulus times (ns): CLK high 1 to 3, low 3 to 5, high from 5; data moves at 4
CLK_RISE, CLK_FALL, CLK_AGAIN, DATA_MOVES, STOP = 1.0, 3.0, 5.0, 4.0, 7.0

# the first drawn stages, then the one-stack stage that the two stacks replaced
BEFORE = {"npp_dor4_1": dict(fingers=1, feet=1, pull_down=1, cap=None, w_out_n=0.64, w_inv_n=0.64,
                             vt_out="svt"),
          "npp_dp_1":   dict(fingers=1, feet=1, pull_down=1, cap=None, w_out_n=0.64, w_inv_n=0.64,
                             vt_out="svt"),
          "npp_dg_1":   dict(fingers=2, feet=1, pull_down=1, cap=None, w_out_n=0.84, w_inv_n=0.84,
                             vt_out="svt")}
FORMER = {"npp_dor4_1": dict(fingers=2, feet=1, pull_down=1, cap=(0.84, 0.42, 0.5), w_out_n=0.74,
                             w_inv_n=0.74, vt_out="svt"),
          "npp_dp_1":   dict(fingers=2, feet=1, pull_down=1, cap=(0.84, 0.42, 0.5), w_out_n=0.74,
                             w_inv_n=0.74, vt_out="svt"),
          "npp_dg_1":   dict(fingers=2, feet=1, pull_down=1, cap=(1.0, 0.64, 0.5), w_out_n=0.84,
                             w_inv_n=0.84, vt_out="svt")}

# the stages drawn now by the product PCell, with their committed schematics
NOW = {"npp_dor4_1": dict(fingers=4, feet=2, pull_down=2, cap=(1.0, 0.42, 1.2), w_out_n=0.84, w_inv_n=0.74,
                          vt_out="lvt"),
       "npp_dp_1":   dict(fingers=6, feet=3, pull_down=2, cap=(1.0, 0.64, 1.2), w_out_n=0.84, w_inv_n=0.74,
                          vt_out="lvt"),
       "npp_dg_1":   dict(fingers=4, feet=2, pull_down=2, cap=(1.0, 0.42, 1.2), w_out_n=0.84, w_inv_n=0.84,
                          vt_out="lvt")}
REFERENCES = ("drawn before", "drawn now", "former")

# evaluation width of each cell, which every foot of XMNF takes
EVAL_WIDTH = {"npp_dor4_1": 0.74, "npp_dp_1": 0.84, "npp_dg_1": 0.84}
STAGE_SIZES = {"fingers", "feet", "pull_down", "cap", "w_out_n", "w_inv_n", "vt_out"}

# models of the output stack nfets by vt_out
STACK = {"XMNC", "XMNO", "XMNC2", "XMNO2"}
STACK_MODELS = {"svt": "sky130_fd_pr__nfet_01v8", "lvt": "sky130_fd_pr__nfet_01v8_lvt"}

# sweep: output stack Vt, pull-up fingers and feet, with the rest of the stage drawn now
VTS = ["svt", "lvt"]
GRIDS = {"npp_dor4_1": dict(fingers=[2, 4], feet=[1, 2]),
         "npp_dp_1":   dict(fingers=[4, 6], feet=[2, 3]),
         "npp_dg_1":   dict(fingers=[2, 4], feet=[1, 2])}
SWEEP = {cell: {f"{vt}, fingers {f}, feet {n}": dict(NOW[cell], vt_out=vt, fingers=f, feet=n)
                for vt in VTS for f in grid["fingers"] for n in grid["feet"]}
         for cell, grid in GRIDS.items()}

# data pins: the driven one, its complement where both rails enter, the static ones
DRIVE = {
    "npp_dor4_1": dict(ports="A1 A2 A3 A4", data="A1", complement=None, high=[], low=["A2", "A3", "A4"]),
    "npp_dp_1":   dict(ports="A A_N B B_N", data="A", complement="A_N", high=["B"], low=["B_N"]),
    "npp_dg_1":   dict(ports="A_N B_N", data="A_N", complement=None, high=[], low=["B_N"]),
}


# ---------------------------------------------------------------------------
# Variant in a copy of the project
# ---------------------------------------------------------------------------
def project_copy(target):
    def skip(folder, names):
        return [name for name in names if Path(folder) == ROOT and name in (".git", ".venv", "build")]

    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(ROOT, target, ignore=skip)
    return target


# the PCell library of klayout.db is not safe for threads, so one variant is drawn at a time
DRAWING = threading.Lock()


def draw(cell, sizes, root):
    # signoff judges a row cell beside the tap, and its drawn checks read the LEF
    t = template.load()
    lef.write_site(root / "build" / "lef" / f"{t.site.name}.lef", t)
    builder = cells.CELLS[cell].draw() if sizes is None else cells.DOMINO[cell](**sizes)()
    builder.finish()
    for name, gds in (("npp_tap_1", cells.draw("npp_tap_1", root / "build" / "gds" / "npp_tap_1.gds")),
                      (cell, builder.write(root / "build" / "gds" / f"{cell}.gds"))):
        lef.write_cell(name, gds, [tuple(pin) for pin in cells.CELLS[name].pins],
                       root / "build" / "lef" / f"{name}.lef", t,
                       cells.LEF_CLASSES.get(name, lef.CELL_CLASS))
    return builder.sites


def stage_netlist(cell, text, sizes, where):
    """The schematic text with the variant's output stage and feet. The second
    stack is dropped for one stack, and a capacitor of width 0 or no capacitors
    at all."""
    if set(sizes) != STAGE_SIZES:
        raise StudyError(f"{where}: stage sizes {sorted(sizes)}, not {sorted(STAGE_SIZES)}")
    if sizes["vt_out"] not in STACK_MODELS:
        raise StudyError(f"{where}: vt_out {sizes['vt_out']!r}, not one of {sorted(STACK_MODELS)}")
    w_p, w_n, length = sizes["cap"] or (0, 0, 0)
    stack = (sizes["w_out_n"], 0.15) if sizes["pull_down"] == 2 else (0, 0)
    widths = {"XMNF": (sizes["feet"] * EVAL_WIDTH[cell], 0.15),
              "XMPO": (sizes["fingers"] * 1.16, 0.15),
              "XMNC": (sizes["w_out_n"], 0.15), "XMNO": (sizes["w_out_n"], 0.15),
              "XMNC2": stack, "XMNO2": stack,
              "XMCP": (w_p, length), "XMCN": (w_n, length),
              "XMNI": (sizes["w_inv_n"], 0.15)}
    lines, seen = [], set()
    for line in text.splitlines():
        name = line.split()[0] if line.split() else ""
        if name in widths:
            seen.add(name)
            w, l = widths[name]
            if not w:
                continue
            line, count = re.subn(r"w=\S+ l=\S+$", f"w={w:g} l={l:g}", line)
            if count != 1:
                raise StudyError(f"{where}: {name} has no w and l to set")
            if name in STACK:
                model = STACK_MODELS[sizes["vt_out"]]
                line, count = re.subn(r" sky130_fd_pr__nfet_01v8\S* ", f" {model} ", line)
                if count != 1:
                    raise StudyError(f"{where}: {name} has no nfet model to set")
        lines.append(line)
    if seen != set(widths):
        raise StudyError(f"{where}: devices {sorted(set(widths) - seen)} not found")
    return "\n".join(lines) + "\n"


def schematic(cell, sizes, root):
    # the extraction compares the layout against this schematic
    path = root / "cells" / f"{cell}.spice"
    path.write_text(stage_netlist(cell, path.read_text(), sizes, path))


def signoff(root, args, log):
    done = subprocess.run(["signoff", *args], cwd=root, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    return done


def extract(cell, root):
    done = signoff(root, ["extract", CONFIG, cell, "--out", "build/signoff/extract"],
                   root / "extract.log")
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise StudyError(f"signoff extract failed in {root}; see extract.log")
    return netlist


def drawn(cell, root):
    done = signoff(root, ["run", "signoff/cell.toml", "-D", f"cell={cell}", "--only", DRAWN,
                          "--out", "build/signoff/drawn"], root / "drawn.log")
    verdicts = {check: verdict for verdict, check in re.findall(r"^(PASS|FAIL)\s+(\w+)\s", done.stdout, re.M)}
    if set(verdicts) != set(DRAWN.split(",")):
        raise StudyError(f"drawn checks {sorted(verdicts)} in {root}/drawn.log, not {DRAWN}")
    failed = [check for check in DRAWN.split(",") if verdicts[check] != "PASS"]
    return "PASS" if not failed else "FAIL " + " ".join(failed)


# ---------------------------------------------------------------------------
# Hold bench through signoff sim
# ---------------------------------------------------------------------------
HOLD_VALUES = ["supply", "big_high", "big_high_max", "big_high_min", "big_low", "big_low_max",
               "big_low_min", "min_high", "min_high_max", "min_high_min", "min_low", "min_low_max",
               "min_low_min", "droop_pct"]


def hold(cell, root):
    done = signoff(root, ["sim", CONFIG, f"hold_{cell}", "--corner", ",".join(CORNERS),
                          "--at", "temp=" + ",".join(TEMPS), "-j", str(SIM_CORES),
                          "--out", "build/signoff/hold"], root / "hold.log")
    if done.returncode not in (0, 1):
        raise StudyError(f"signoff sim exited {done.returncode} in {root}; see hold.log")
    return {(corner, temp): held_moves(done.stdout, cell, corner, temp)
            for corner in CORNERS for temp in TEMPS}


def held_moves(printed, cell, corner, temp):
    """The moves of one run, from the line that signoff sim printed for it."""
    head = f"hold_{cell} {corner} temp={float(temp)}: "
    lines = [line for line in printed.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise StudyError(f"{len(lines)} result lines for {head.strip()}")
    try:
        pairs = dict(item.split("=", 1) for item in lines[0][len(head):].split(", "))
        return split(**{name: float(pairs[name]) for name in HOLD_VALUES})
    except (KeyError, ValueError) as error:
        raise StudyError(f"{head.strip()}: unreadable figures ({error})") from None


def split(supply, droop_pct, **values):
    """Move of a held high and of a held low Y at each load and the larger of
    both loads, in % of the supply. The largest must be the bench's own figure."""
    moves = {}
    for state in ("high", "low"):
        for load in ("big", "min"):
            start = values[f"{load}_{state}"]
            move = max(0.0, values[f"{load}_{state}_max"] - start, start - values[f"{load}_{state}_min"])
            moves[f"{load}_{state}"] = 100 * move / supply
        moves[state] = max(moves[f"big_{state}"], moves[f"min_{state}"])
    if abs(max(moves["high"], moves["low"]) - droop_pct) > 0.01:
        raise StudyError(f"held moves {moves} do not give the bench's droop_pct {droop_pct}")
    return moves


# ---------------------------------------------------------------------------
# Arcs and the evaluation dip
# ---------------------------------------------------------------------------
def arc_deck(cell, netlist, corner):
    vdd = corner.vdd
    full = SLEW_PS / 0.6
    drive = DRIVE[cell]
    text = Path(netlist).read_text()
    lines = [f"* {cell} output stage arcs at {corner.name}", *model_lines(corner.process),
             f".temp {corner.temp}", ".options reltol=1e-4", text,
             f"VP vdd 0 {vdd}",
             f"VC clk 0 PWL(0 0 {CLK_RISE}n 0 {CLK_RISE * 1e3 + full:.3f}p {vdd} {CLK_FALL}n {vdd} "
             f"{CLK_FALL * 1e3 + full:.3f}p 0 {CLK_AGAIN}n 0 {CLK_AGAIN * 1e3 + full:.3f}p {vdd})",
             f"VRISE d_rise 0 PWL(0 0 {DATA_MOVES}n 0 {DATA_MOVES * 1e3 + full:.3f}p {vdd})",
             f"VFALL d_fall 0 PWL(0 {vdd} {DATA_MOVES}n {vdd} {DATA_MOVES * 1e3 + full:.3f}p 0)",
             f"VHIGH d_high 0 {vdd}",
             "VLOW d_low 0 0",
             f"VRISEN n_rise 0 PWL(0 {vdd} {DATA_MOVES}n {vdd} {DATA_MOVES * 1e3 + full:.3f}p 0)",
             f"VFALLN n_fall 0 PWL(0 0 {DATA_MOVES}n 0 {DATA_MOVES * 1e3 + full:.3f}p {vdd})",
             "VHIGHN n_high 0 0"]
    measures = []

    def instance(tag, kind, load):
        pins = []
        for port in drive["ports"].split():
            if port == drive["data"]:
                pins.append(f"d_{kind}")
            elif port == drive["complement"]:
                pins.append(f"n_{kind}")
            else:
                pins.append("vdd" if port in drive["high"] else "0")
        lines.append(f"X{tag} {' '.join(pins)} clk 0 0 vdd vdd y_{tag} {cell}")
        if load == "inverter":
            lines.append(f"XN{tag} yb_{tag} y_{tag} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
            lines.append(f"XP{tag} yb_{tag} y_{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15")
        else:
            lines.append(f"C{tag} y_{tag} 0 {load}f")

    for load in LOADS.get(corner.name, []):
        for kind, sense in (("rise", "rise"), ("fall", "fall")):
            tag = f"{kind}_{str(load).replace('.', 'p')}"
            instance(tag, kind, load)
            measures += [f"meas tran t_{tag} trig v(clk) val={vdd / 2} rise=2 "
                         f"targ v(y_{tag}) val={vdd / 2} {sense}=LAST",
                         f"meas tran b_{tag} find v(y_{tag}) at={CLK_AGAIN - 0.01}n",
                         f"meas tran e_{tag} find v(y_{tag}) at={STOP - 0.01}n"]
    if corner.name == DIP_CORNER:
        instance("dip", "high", "inverter")
        measures += [f"meas tran b_dip find v(y_dip) at={CLK_AGAIN - 0.01}n",
                     f"meas tran m_dip min v(y_dip) from={CLK_AGAIN}n to={STOP}n",
                     f"meas tran e_dip find v(y_dip) at={STOP - 0.01}n"]
    lines += [".control", "set num_threads=1", f"tran 1p {STOP}n", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def arcs(cell, netlist, folder):
    corners = [Corner.named(name) for name in CORNERS if name in LOADS or name == DIP_CORNER]
    outputs = run_decks({c.name: arc_deck(cell, netlist, c) for c in corners}, folder)
    found = {}
    for corner in corners:
        text, vdd = outputs[corner.name], corner.vdd
        for load in LOADS.get(corner.name, []):
            for kind in ("rise", "fall"):
                tag = f"{kind}_{str(load).replace('.', 'p')}"
                start, end = measured(text, f"b_{tag}"), measured(text, f"e_{tag}")
                wanted = (start < 0.1 * vdd and end > 0.9 * vdd) if kind == "rise" else \
                         (start > 0.9 * vdd and end < 0.1 * vdd)
                if not wanted:
                    raise StudyError(f"{cell} {corner.name} {tag}: Y went from {start:.3f} V to "
                                     f"{end:.3f} V")
                delay = measured(text, f"t_{tag}") * 1e12
                if delay <= 0:
                    raise StudyError(f"{cell} {corner.name} {tag}: delay {delay:.1f} ps")
                found[corner.name, kind, load] = delay
        if corner.name == DIP_CORNER:
            start, end = measured(text, "b_dip"), measured(text, "e_dip")
            if start < 0.9 * vdd or end < 0.9 * vdd:
                raise StudyError(f"{cell} dip: Y went from {start:.3f} V to {end:.3f} V, not held high")
            found["dip"] = measured(text, "m_dip")
    return found


# ---------------------------------------------------------------------------
# Least CLK pulse after a held 1 and after a held 0
# ---------------------------------------------------------------------------
def pulse_deck(cell, netlist, corner, widths, held):
    """One instance for each CLK high pulse width (ps, 50% to 50%). The first
    evaluation leaves Y at held, and the data turn the function the other way
    in the precharge, so the pulse from 5 ns must discharge a held 1 or raise a
    held 0. A rise is watched from the 50% point of the falling CLK, because
    the precharge of X then turns the pull-up off."""
    vdd = corner.vdd
    ramp = PULSE_SLEW_PS / 0.6
    full = SLEW_PS / 0.6
    drive = DRIVE[cell]
    last_fall = CLK_AGAIN * 1e3 + max(widths) + ramp
    before, after = (vdd, 0) if held else (0, vdd)
    moved = DATA_MOVES * 1e3 + full
    lines = [f"* {cell} least CLK pulse after a held {held} at {corner.name}",
             *model_lines(corner.process), f".temp {corner.temp}", ".options reltol=1e-4",
             Path(netlist).read_text(),
             f"VP vdd 0 {vdd}",
             f"VD d_move 0 PWL(0 {before} {DATA_MOVES}n {before} {moved:.3f}p {after})",
             f"VDN n_move 0 PWL(0 {after} {DATA_MOVES}n {after} {moved:.3f}p {before})"]
    pins = ["d_move" if port == drive["data"] else "n_move" if port == drive["complement"]
            else "vdd" if port in drive["high"] else "0" for port in drive["ports"].split()]
    measures = []
    for width in widths:
        tag = f"w{width}"
        fall = CLK_AGAIN * 1e3 + width
        watch = (f"max v(y_{tag}) from={fall + ramp:.3f}p" if held else
                 f"min v(y_{tag}) from={fall + ramp / 2:.3f}p")
        lines += [f"VC{tag} clk_{tag} 0 PWL(0 0 {CLK_RISE}n 0 {CLK_RISE * 1e3 + ramp:.3f}p {vdd} "
                  f"{CLK_FALL}n {vdd} {CLK_FALL * 1e3 + ramp:.3f}p 0 {CLK_AGAIN}n 0 "
                  f"{CLK_AGAIN * 1e3 + ramp:.3f}p {vdd} {fall:.3f}p {vdd} {fall + ramp:.3f}p 0)",
                  f"X{tag} {' '.join(pins)} clk_{tag} 0 0 vdd vdd y_{tag} {cell}",
                  f"C{tag} y_{tag} 0 {PULSE_LOAD_FF}f"]
        measures += [f"meas tran b_{tag} find v(y_{tag}) at={CLK_AGAIN - 0.01}n",
                     f"meas tran m_{tag} {watch} to={fall + ramp + PULSE_WATCH_PS:.3f}p"]
    stop = (last_fall + PULSE_WATCH_PS) / 1e3 + 0.01
    lines += [".control", "set num_threads=1", f"tran 1p {stop:.3f}n", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_widths(text, widths, vdd, held):
    """Widths of one pulse deck after which Y came within SETTLE_SHARE of the
    rail opposite to held. Y must have been held at held before the pulse."""
    found = []
    for width in widths:
        start, level = measured(text, f"b_w{width}"), measured(text, f"m_w{width}")
        if (start < (1 - SETTLE_SHARE) * vdd) if held else (start > SETTLE_SHARE * vdd):
            raise StudyError(f"pulse of {width} ps, Y held at {start:.3f} V, not "
                             f"{'high' if held else 'low'}")
        if (level <= SETTLE_SHARE * vdd) if held else (level >= (1 - SETTLE_SHARE) * vdd):
            found.append(width)
    return found


def pulse_widths(fails, works, points):
    """Up to points widths on the grid above fails and up to works, spread
    evenly, works last."""
    count = round((works - fails) / PULSE_STEP_PS)
    picks = sorted({math.ceil(k * count / points) for k in range(1, points + 1)})
    return [fails + PULSE_STEP_PS * k for k in picks]


def pulse_search(settled):
    """Least width on the grid after which Y settles, by passes of up to
    PULSE_POINTS widths; settled(widths) gives those of the widths after which
    it does. None where the longest pulse does not settle."""
    # a pulse is no shorter than its own ramp
    fails = math.floor(PULSE_SLEW_PS / 0.6 / PULSE_STEP_PS) * PULSE_STEP_PS
    works, tried = PULSE_LONGEST_PS, False
    while works - fails > PULSE_STEP_PS or not tried:
        widths = pulse_widths(fails, works, PULSE_POINTS)
        if tried:
            widths = widths[:-1]
        found = set(settled(widths))
        if not tried and works not in found:
            return None
        tried = True
        first = min(found, default=works)
        stray = [width for width in widths if width > first and width not in found]
        if stray:
            raise StudyError(f"Y settles after a pulse of {first} ps but not after {stray[0]} ps")
        fails = max([width for width in widths if width < first], default=fails)
        works = first
    return works


def least_pulse(cell, netlist, folder, held):
    corner = Corner.named(PULSE_CORNER)
    passes = []

    def settled(widths):
        passes.append(f"pass_{len(passes) + 1}")
        deck = pulse_deck(cell, netlist, corner, widths, held)
        return settled_widths(run_decks({passes[-1]: deck}, folder)[passes[-1]], widths, corner.vdd, held)

    try:
        return pulse_search(settled)
    except StudyError as error:
        raise StudyError(f"{cell} after a held {held}: {error}; see {folder}") from None


# ---------------------------------------------------------------------------
# One variant
# ---------------------------------------------------------------------------
def variant(cell, name, sizes):
    folder = OUT / cell / re.sub(r"[^A-Za-z0-9.]+", "_", name)
    root = project_copy(folder / "project")

    # the stage drawn now keeps its committed schematic, which NOW must describe
    now = name == "drawn now"
    if now:
        path = root / "cells" / f"{cell}.spice"
        if stage_netlist(cell, path.read_text(), sizes, path) != path.read_text():
            raise StudyError(f"NOW of {cell} does not describe the output stage of {path}")
    with DRAWING:
        sites = draw(cell, None if now else sizes, root)
    if not now:
        schematic(cell, sizes, root)

    netlist = extract(cell, root)
    found = dict(name=name, sizes=sizes, sites=sites, drc=drawn(cell, root), hold=hold(cell, root),
                 arcs=arcs(cell, netlist, folder / "arcs"))

    # both searches at once, one deck each
    with ThreadPoolExecutor(max_workers=2) as pool:
        falls, rises = (pool.submit(least_pulse, cell, netlist, folder / f"pulse_held_{held}", held)
                        for held in (1, 0))
        found.update(pulse=falls.result(), rise_pulse=rises.result())
    return found


# ---------------------------------------------------------------------------
# Choice of the stage
# ---------------------------------------------------------------------------
def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what}: {value!r} is no figure")
    return value


def worst_hold(result):
    """Largest move of a held Y, high or low, over every corner at 0 and 75 C."""
    moves = result["hold"]
    missing = [f"{corner} {temp} C" for corner in CORNERS for temp in TEMPS if (corner, temp) not in moves]
    if missing:
        raise StudyError(f"{result['name']}: no held moves at {', '.join(missing)}")
    return max(number(moves[corner, temp].get(state), f"{result['name']} {corner} {temp} C held {state}")
               for corner in CORNERS for temp in TEMPS for state in ("high", "low"))


def usable(result):
    """Whether a variant passes the drawn checks, keeps the hold margin and
    settles within the phase after a held 1 and after a held 0; a garbled or
    missing figure stops the study."""
    name = result["name"]
    if not isinstance(result["drc"], str) or not re.fullmatch(r"PASS|FAIL( \w+)+", result["drc"]):
        raise StudyError(f"{name}: drawn checks {result['drc']!r}")
    number(result["sites"], f"{name} sites")
    number(result["arcs"][TT, "rise", 5], f"{name} rise at tt and 5 fF")
    held = worst_hold(result)
    settles = True
    for key, what in (("pulse", "after a held 1"), ("rise_pulse", "after a held 0")):
        pulse = result[key]
        settles &= pulse is not None and number(pulse, f"{name} least pulse {what}") <= SETTLE_PS
    return result["drc"] == "PASS" and held <= HOLD_LIMIT - HOLD_MARGIN and settles


def choose(cell, results):
    """Least sites, then the fastest rise at tt and 5 fF, among the swept
    variants that are usable; None where none is."""
    try:
        pool = [r for r in results if r["name"] not in REFERENCES and usable(r)]
    except KeyError as error:
        raise StudyError(f"{cell}: a result has no {error}") from None
    if not pool:
        return None
    return min(pool, key=lambda r: (r["sites"], r["arcs"][TT, "rise", 5]))


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def describe(cell, sizes):
    cap = sizes.get("cap")
    caps = "none" if not cap else f"p {cap[0]}, n {cap[1]}, l {cap[2]}"
    return (f"{sizes['fingers']} x 1.16 | {sizes['feet']} x {EVAL_WIDTH[cell]} "
            f"| {sizes['pull_down']} x {sizes['w_out_n']} | {sizes['vt_out']} | {caps} | {sizes['w_inv_n']}")


def least(pulse):
    return f"over {PULSE_LONGEST_PS}" if pulse is None else f"{pulse:.0f}"


def table(cell, results):
    print(f"\n{cell}: held Y moves (% of the supply, worst of both loads), CLK to Y arcs "
          f"({SLEW_PS} ps clock, 50% delays) and the least CLK pulse ({PULSE_SLEW_PS:.0f} ps clock) "
          f"after which Y is within {100 * SETTLE_SHARE:.0f}% of ground after a held 1 and of the "
          f"supply after a held 0\n")
    print("| Variant | Pull-up (um) | Foot (um) | Pull-down stacks (um) | Output stack Vt | Capacitors (um) "
          "| Keeper inverter nfet (um) | Sites | Drawn checks | High / low, ss 75 C "
          "| Worst hold, any corner, 0 and 75 C | Rise / fall, tt, 5 fF (ps) | Rise / fall, ss, 40 fF (ps) "
          f"| Least CLK pulse after a held 1, ss 75 C, {PULSE_LOAD_FF} fF (ps) "
          f"| Least CLK pulse after a held 0, ss 75 C, {PULSE_LOAD_FF} fF (ps) "
          "| Lowest level of the dip, ss (V) |")
    print("|---|---|---|---|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|")
    for r in results:
        a = r["arcs"]
        ss = r["hold"][SS, "75"]
        print(f"| {r['name']} | {describe(cell, r['sizes'])} | {r['sites']} | {r['drc']} "
              f"| {ss['high']:.1f} / {ss['low']:.1f} | {worst_hold(r):.1f} "
              f"| {a[TT, 'rise', 5]:.0f} / {a[TT, 'fall', 5]:.0f} "
              f"| {a[SS, 'rise', 40]:.0f} / {a[SS, 'fall', 40]:.0f} "
              f"| {least(r['pulse'])} | {least(r['rise_pulse'])} | {a['dip']:.2f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="output_stage")
    parser.add_argument("--cells", default="npp_dor4_1,npp_dp_1,npp_dg_1")
    parser.add_argument("--sweep", default="npp_dor4_1,npp_dp_1,npp_dg_1",
                        help="cells that get the whole sweep; the others get the reference stages only")
    options = parser.parse_args(argv)
    heading("Output stage sweep of the domino cells, drawn and extracted in copies of the project",
            CORNERS)
    OUT.mkdir(parents=True, exist_ok=True)

    # reference stages first, then the sweep
    jobs = []
    for cell in options.cells.split(","):
        if cell not in DRIVE:
            raise StudyError(f"unknown cell {cell}")
        stages = [("drawn before", BEFORE[cell]), ("drawn now", NOW[cell]), ("former", FORMER[cell])]
        if cell in options.sweep.split(","):
            stages += list(SWEEP[cell].items())
        jobs += [(cell, name, sizes) for name, sizes in stages]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        done = list(pool.map(lambda job: variant(*job), jobs))

    saved = [dict(cell=cell, name=r["name"], sizes=r["sizes"], sites=r["sites"], drawn=r["drc"],
                  hold=[dict(corner=c, temp=t, **m) for (c, t), m in r["hold"].items()],
                  arcs=[dict(corner=key[0], edge=key[1], load_ff=key[2], ps=v)
                        for key, v in r["arcs"].items() if key != "dip"],
                  dip_v=r["arcs"]["dip"], pulse_ps=r["pulse"], rise_pulse_ps=r["rise_pulse"])
             for (cell, _, _), r in zip(jobs, done)]
    (OUT / "results.json").write_text(json.dumps(dict(commit=commit(), results=saved), indent=1) + "\n")

    for cell in options.cells.split(","):
        results = [r for (c, _, _), r in zip(jobs, done) if c == cell]
        table(cell, results)
        rule = (f"least sites, then the fastest rise at tt and 5 fF, among the swept variants that pass "
                f"the drawn checks, move a held Y by at most {HOLD_LIMIT - HOLD_MARGIN:.0f}% at every "
                f"corner at 0 and 75 C and settle after a CLK pulse of {SETTLE_PS:.0f} ps after a held 1 "
                f"and after a held 0")
        best = choose(cell, results)
        if best is None:
            print(f"\n{cell}: no variant meets the rule ({rule})")
            continue
        same = "the stage drawn now" if best["sizes"] == NOW[cell] else "not the stage drawn now"
        print(f"\n{cell}: {rule}: {best['name']}, {same}.")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"output_stage: {error}", file=sys.stderr)
        sys.exit(1)
