# ---------------------------------------------------------------------------
# char_before.py  Constraint brackets of the characteriser before its speed-up
# ---------------------------------------------------------------------------
# Exports nipipe/ of commit 7485c21 (the last commit with the per-transient
# reset and the 1 ps time step) and runs its characteriser on build/extracted
# with every search logged. It writes the Liberty files, the working and
# failing end of every stated constraint (and of the clock slew limit of a
# flip-flop, whose working end is the lower slew) and the SHA-256 of each
# extracted netlist to tests/cases/char_before/, and says whether each
# Liberty file equals the one committed at that commit.
#
# The domino cells take max_capacitance from the present Liberty in lib/ in
# place of the old search. The present characteriser lowers it to the load at
# which both evaluations settle in the shortest CLK pulse, and the load index
# is a share of it, so the old search would tabulate other loads.
#
# The domino cells also start each setup_rising search from the first bracket
# of the present characteriser (Constraints.table_bracket). The old bracket
# started the CLK edge of npp_dp_1 before time zero with 40 ps data edges at
# ss and tt, and the crossing now lies near the clock edge because the inputs
# stand below the foot. The bisection and its criterion stay the old ones.
#
#     .venv/bin/python doc/studies/char_before.py [--jobs N]
import argparse
import csv
import hashlib
import io
import math
import os
import re
import subprocess
import sys
import tarfile
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
COMMIT = "7485c21"
CELLS = ["npp_clkinv_2", "npp_dor4_1", "npp_dp_1", "npp_dg_1", "npp_tspcdff_1"]
CORNERS = ["ss_075C_1v80", "tt_025C_1v80", "ff_000C_1v80"]
DOMINO = ["npp_dor4_1", "npp_dp_1", "npp_dg_1"]
OUT = ROOT / "tests" / "cases" / "char_before"
PRESENT_BRACKET = None
FIELDS = ["cell", "corner", "pin", "related", "timing_type", "table", "row", "column", "works",
          "fails"]


# ---------------------------------------------------------------------------
# One session of the old characteriser
# ---------------------------------------------------------------------------
def _keep_present_bracket():
    """Keeps Constraints.table_bracket of the present characteriser in a pool
    worker and drops its modules, so that the old ones load under the same
    names."""
    global PRESENT_BRACKET
    sys.path.insert(0, str(ROOT))
    from nipipe.char import measure
    PRESENT_BRACKET = measure.Constraints.table_bracket
    sys.path.remove(str(ROOT))
    for name in [name for name in sys.modules if name.split(".")[0] == "nipipe"]:
        del sys.modules[name]


def _session(source, cell, corner, stated):
    sys.path.insert(0, source)
    from nipipe.char import flop, liberty, measure, run

    # stated max_capacitance of a domino cell
    # A pool worker runs several sessions, so the old search is kept on the
    # class and put back for the cells that use it.
    searched = getattr(measure.Bench, "searched_max_capacitance", measure.Bench.max_capacitance)
    measure.Bench.searched_max_capacitance = searched
    if stated is None:
        measure.Bench.max_capacitance = searched
    else:
        measure.Bench.max_capacitance = lambda bench, point, limit: stated

    # first setup_rising bracket of a domino cell
    # The old setup_rising takes its bracket from measure._bracket, which is
    # swapped for the present one during the call only.
    searched_setup = getattr(measure.Constraints, "searched_setup_rising",
                             measure.Constraints.setup_rising)
    measure.Constraints.searched_setup_rising = searched_setup
    if stated is None:
        measure.Constraints.setup_rising = searched_setup
    else:
        def setup_rising(races, clock_slew, data_slew, load):
            start = PRESENT_BRACKET(races, "setup_rising", clock_slew, data_slew)
            kept = measure._bracket
            measure._bracket = lambda estimate, half: start
            try:
                return searched_setup(races, clock_slew, data_slew, load)
            finally:
                measure._bracket = kept

        measure.Constraints.setup_rising = setup_rising

    searches = []
    original = measure.search

    def logged(probe, works_at, fails_at, runs=measure.SEARCH_RUNS):
        calls = []

        def recorded(offset):
            value = probe(offset)
            calls.append((offset, value))
            return value

        works = original(recorded, works_at, fails_at, runs)
        failing = [offset for offset, value in calls if value > 0 and offset < works]
        searches.append((works, max(failing)))
        return works

    measure.search = logged
    flop.search = logged
    model = run.characterise(cell, corner, ROOT)
    folder = Path(tempfile.mkdtemp(prefix="char_before_"))
    target = folder / corner / f"{cell}.lib"
    target.parent.mkdir(parents=True)
    liberty.write(model, target)
    return target.read_text(), _brackets(model, searches), model.transients


def _brackets(model, searches):
    """Pairs the logged searches with the constraint entries, in the order in
    which the characteriser ran them; where an entry is the larger of two
    searches, its bracket is the larger of both ends."""
    rows = []
    queue = list(searches)
    kind = "ff" if model.ff else "domino"
    if kind == "ff":
        # the clock slew limit runs first, two searches on log slew, and the
        # lower working slew of the two is stated
        slews = [(math.exp(-works), math.exp(-fails)) for works, fails in queue[:2]]
        stores, fails = min(slews)
        rows.append({"cell": model.name, "corner": model.corner.name, "pin": "CLK",
                     "related": "CLK", "timing_type": "max_transition", "table": "slew",
                     "row": 0, "column": 0, "works": f"{stores * 1e9:.6f}",
                     "fails": f"{fails * 1e9:.6f}"})
        queue = queue[2:]
    for constraint in model.constraints:
        for name, table in constraint.tables.items():
            shape = [(i, j) for i in range(len(table.index_1))
                     for j in range(max(1, len(table.index_2)))]
            per_entry = 1 if kind == "domino" else 2
            for i, j in shape:
                taken, queue = queue[:per_entry], queue[per_entry:]
                works = max(item[0] for item in taken)
                fails = max(item[1] for item in taken)
                rows.append({"cell": model.name, "corner": model.corner.name, "pin": constraint.pin,
                             "related": constraint.related, "timing_type": constraint.timing_type,
                             "table": name, "row": i, "column": j,
                             "works": f"{works * 1e9:.6f}", "fails": f"{fails * 1e9:.6f}"})
    if queue:
        raise SystemExit(f"{model.name}: {len(queue)} searches not matched to an entry")
    return rows


def _present_max_capacitance(cell, corner):
    """max_capacitance (F) of pin Y in the present Liberty of lib/."""
    text = (ROOT / "lib" / corner / f"{cell}.lib").read_text()
    found = re.search(r'pin \("Y"\) \{[^{}]*?max_capacitance : ([0-9.eE+-]+);', text)
    if not found:
        raise SystemExit(f"lib/{corner}/{cell}.lib: no max_capacitance on pin Y")
    return float(found.group(1)) * 1e-12


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    source = tempfile.mkdtemp(prefix="nipipe_before_")
    archive = subprocess.run(["git", "archive", COMMIT, "nipipe"], cwd=ROOT, check=True,
                             capture_output=True).stdout
    tarfile.open(fileobj=io.BytesIO(archive)).extractall(source)

    work = [(cell, corner) for corner in CORNERS for cell in CELLS]
    rows, stopped = [], []
    header = f"generated by doc/studies/char_before.py with the characteriser of {COMMIT}"
    with ProcessPoolExecutor(max_workers=args.jobs, initializer=_keep_present_bracket) as pool:
        futures = {}
        for cell, corner in work:
            stated = _present_max_capacitance(cell, corner) if cell in DOMINO else None
            futures[cell, corner] = pool.submit(_session, source, cell, corner, stated)
        for (cell, corner), future in futures.items():
            target = OUT / corner / f"{cell}.lib"
            # a session that the old characteriser cannot finish leaves no reference, and says why
            try:
                text, brackets, transients = future.result()
            except Exception as error:
                reason = " ".join(str(error).split())
                print(f"{cell} {corner}: stopped: {reason}")
                stopped.append(f"{cell} {corner} {reason}")
                target.unlink(missing_ok=True)
                continue
            committed = subprocess.run(["git", "show", f"{COMMIT}:lib/{corner}/{cell}.lib"], cwd=ROOT,
                                       capture_output=True, text=True).stdout
            print(f"{cell} {corner}: {transients} transients, {len(brackets)} brackets, "
                  f"Liberty {'equal to' if text == committed else 'not equal to'} lib/ of {COMMIT}")
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(text)
            rows += brackets

    with (OUT / "brackets.csv").open("w", newline="") as stream:
        stream.write(f"# {header}\n")
        writer = csv.DictWriter(stream, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    lines = [f"# {header}: SHA-256 of the extracted netlists it read"]
    for cell in CELLS:
        digest = hashlib.sha256((ROOT / "build" / "extracted" / f"{cell}.spice").read_bytes())
        lines.append(f"{cell} {digest.hexdigest()}")
    (OUT / "netlists.sha256").write_text("\n".join(lines) + "\n")
    (OUT / "stopped.txt").write_text(f"# {header}: sessions it could not finish\n"
                                     + "".join(f"{line}\n" for line in stopped))
    print(f"{len(rows)} brackets -> {(OUT / 'brackets.csv').relative_to(ROOT)}")


if __name__ == "__main__":
    main()
