# ---------------------------------------------------------------------------
# hold_slew.py  Held Y move against the clock slew
# ---------------------------------------------------------------------------
# Runs the hold benches through signoff sim on the extracted netlists, then a
# MOS capacitor on Y of npp_dor4_1 in a copy of the project; prints markdown
# tables.
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDIES = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDIES))

from keeper_cost import (ROOT, StudyError, arc_deck, delay_ps, heading,  # noqa: E402
                         measured, run_decks, subckt)
from nipipe.char.model import Corner  # noqa: E402

CONFIG = "signoff/npp.toml"
CELLS = ["npp_dor4_1", "npp_dp_1", "npp_dg_1"]
CORNERS = ["tt_025C_1v80", "ss_075C_1v80", "ff_000C_1v80"]
SLEWS = ["10p", "40p", "120p", "300p", "600p"]
FIGURES = ["droop_pct", "toward_pct"]
OUT = ROOT / "build" / "studies" / "hold_slew"
JOBS = 3

# candidate repair: a pfet MOS capacitor on Y, large while Y is low
CAP_CELL = "npp_dor4_1"
CAP_LINE = "XMCY VPWR Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.16 l=0.5"
CAP_SLEW = "10p"
CAP_LOAD_FF = 5
CAP_ARC_SLEW_PS = 40

# the clock edge that a run shows may differ from the asked slew by this much
EDGE_TOLERANCE = 0.02
EDGE_FLOOR_PS = 0.5


def picoseconds(text):
    found = re.fullmatch(r"(\d+(?:\.\d+)?)p", text)
    if not found:
        raise StudyError(f"slew {text} is not in ps")
    return float(found.group(1))


# ---------------------------------------------------------------------------
# signoff sim
# ---------------------------------------------------------------------------
def signoff_sim(root, bench, out, slews, schematic=False):
    """Runs the bench at every corner and slew and returns the folder of each
    run by (corner, slew). Exit 1 also means that a row missed its limit, which
    this study reports, so a run counts only by its printed figures."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS),
               "--at", "slew=" + ",".join(slews), "-j", str(JOBS), "--out", str(out)]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    (Path(out).parent / f"{Path(out).name}.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise StudyError(f"{' '.join(command)} exited {done.returncode}: {done.stdout[-500:]}"
                         f"{done.stderr[-500:]}")
    folders = {}
    for corner in CORNERS:
        for slew in slews:
            line = f"{bench} {corner} slew={slew}: "
            printed = [text for text in done.stdout.splitlines() if text.startswith(line)]
            if len(printed) != 1 or "droop_pct=" not in printed[0]:
                raise StudyError(f"no figures from {bench} at {corner} slew={slew}: {printed}")
            folder = Path(out) / "spec" / bench / f"{corner}_slew_{slew}"
            if not (folder / "run.log").is_file():
                raise StudyError(f"no run folder {folder}")
            folders[corner, slew] = folder
    return folders


def figures(folder):
    text = (folder / "run.log").read_text()
    return {name: measured(text, name) for name in FIGURES}


# ---------------------------------------------------------------------------
# Clock edge of a run, measured on a copy of its deck
# ---------------------------------------------------------------------------
def clock_edges(folder, spiceinit):
    deck = (folder / "run.sp").read_text()
    vdd = re.search(r"^\.param vdd=(\S+)", deck, re.M)
    if vdd is None or deck.count("\n.control\n") != 1 or deck.count("\n.endc\n") != 1:
        raise StudyError(f"{folder}/run.sp: no single control block or no vdd")
    vdd = float(vdd.group(1))
    start, end = deck.index("\n.control\n"), deck.index("\n.endc\n")
    control = ["", ".control", "set num_threads=1", "tran 1p 7n",
               f"meas tran clk_rise trig v(clk) val={0.2 * vdd} rise=1 targ v(clk) val={0.8 * vdd} rise=1",
               f"meas tran clk_fall trig v(clk) val={0.8 * vdd} fall=1 targ v(clk) val={0.2 * vdd} fall=1",
               ".endc"]
    (folder / "edge.sp").write_text(deck[:start] + "\n".join(control) + deck[end + len("\n.endc"):])
    done = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "HOME": str(spiceinit)})
    (folder / "edge.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"ngspice failed on {folder}/edge.sp; see edge.log")
    return tuple(measured(done.stdout, name) * 1e12 for name in ("clk_rise", "clk_fall"))


def check_edges(folders, spiceinit):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        edges = dict(zip(folders, pool.map(lambda key: clock_edges(folders[key], spiceinit), folders)))
    worst = 0.0
    for (corner, slew), found in edges.items():
        asked = picoseconds(slew)
        for edge in found:
            miss = abs(edge - asked)
            if miss > max(EDGE_TOLERANCE * asked, EDGE_FLOOR_PS):
                raise StudyError(f"{corner} slew={slew}: CLK edge of {edge:.2f} ps")
            worst = max(worst, miss)
    return worst


# ---------------------------------------------------------------------------
# Copy of the project with the capacitor on Y
# ---------------------------------------------------------------------------
def project_copy(target):
    def skip(folder, names):
        return [name for name in names if Path(folder) == ROOT and name in (".git", ".venv", "build")]

    shutil.copytree(ROOT, target, ignore=skip)
    schematic = target / "cells" / f"{CAP_CELL}.spice"
    lines = schematic.read_text().splitlines()
    ends = [number for number, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1 or any(line.split()[:1] == ["XMCY"] for line in lines):
        raise StudyError(f"{schematic}: not one .ends, or XMCY already there")
    lines.insert(ends[0], CAP_LINE)
    schematic.write_text("\n".join(lines) + "\n")
    return target


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def slew_tables(values):
    for name in FIGURES:
        print(f"\n{name} of the extracted hold benches against the clock slew (20 to 80%)\n")
        print("| Cell | Corner | " + " | ".join(SLEWS) + " |")
        print("|---|---|" + "---:|" * len(SLEWS))
        for cell in CELLS:
            for corner in CORNERS:
                row = [f"{values[cell][corner, slew][name]:.2f}" for slew in SLEWS]
                print(f"| {cell} | {corner} | " + " | ".join(row) + " |")


def main():
    heading("Held Y move against the clock slew, hold benches through signoff sim", CORNERS)
    OUT.mkdir(parents=True, exist_ok=True)
    edge_misses, values = [], {}
    for cell in CELLS:
        out = OUT / f"hold_{cell}"
        folders = signoff_sim(ROOT, f"hold_{cell}", out, SLEWS)
        worst = check_edges(folders, out / "spice")
        values[cell] = {key: figures(folder) for key, folder in folders.items()}
        edge_misses.append((cell, worst))
    slew_tables(values)
    print("\nThe CLK edges of every run were measured on a copy of its deck, and the largest "
          "difference from the asked slew was "
          + ", ".join(f"{worst:.2f} ps for {cell}" for cell, worst in edge_misses) + ".")

    # capacitor experiment on the schematic, in a copy outside the work tree
    with tempfile.TemporaryDirectory(prefix="hold_slew_") as scratch:
        copy = project_copy(Path(scratch) / "project")
        plain = signoff_sim(ROOT, f"hold_{CAP_CELL}", OUT / "schematic_plain", [CAP_SLEW],
                            schematic=True)
        capped = signoff_sim(copy, f"hold_{CAP_CELL}", OUT / "schematic_cap", [CAP_SLEW],
                             schematic=True)
        variants = {"plain": subckt(ROOT / "cells" / f"{CAP_CELL}.spice", CAP_CELL, "plain"),
                    "capped": subckt(copy / "cells" / f"{CAP_CELL}.spice", CAP_CELL, "capped")}
    print(f"\nhold_{CAP_CELL} on the schematic at slew {CAP_SLEW}, without and with {CAP_LINE} "
          "added to the copy's schematic\n")
    print("| Corner | droop_pct without | droop_pct with | toward_pct without | toward_pct with |")
    print("|---|---:|---:|---:|---:|")
    for corner in CORNERS:
        before, after = figures(plain[corner, CAP_SLEW]), figures(capped[corner, CAP_SLEW])
        print(f"| {corner} | {before['droop_pct']:.2f} | {after['droop_pct']:.2f} "
              f"| {before['toward_pct']:.2f} | {after['toward_pct']:.2f} |")

    corners = [Corner.named(name) for name in CORNERS]
    decks = {corner.name: arc_deck(corner, variants, [CAP_LOAD_FF], arcs=("clk",),
                                   slew_ps=CAP_ARC_SLEW_PS) for corner in corners}
    outputs = run_decks(decks, OUT / "arcs")
    print(f"\nCLK to Y rise of the {CAP_CELL} schematic at {CAP_LOAD_FF} fF, {CAP_ARC_SLEW_PS} ps "
          "input slew (20 to 80%), 50% delays\n")
    print("| Corner | Without (ps) | With (ps) | Cost (ps) | Cost (%) |")
    print("|---|---:|---:|---:|---:|")
    for corner in corners:
        before = delay_ps(outputs[corner.name], f"plain_clk_{CAP_LOAD_FF}", corner.vdd)
        after = delay_ps(outputs[corner.name], f"capped_clk_{CAP_LOAD_FF}", corner.vdd)
        print(f"| {corner.name} | {before:.1f} | {after:.1f} | {after - before:.1f} "
              f"| {100 * (after - before) / before:.1f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"hold_slew: {error}", file=sys.stderr)
        sys.exit(1)
