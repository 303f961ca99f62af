# ---------------------------------------------------------------------------
# stage_table.py  Old and new domino output stages, datasheet table
# ---------------------------------------------------------------------------
# Hold moves and the evaluation dip come from the results of output_stage.py;
# arcs, CLK capacitance, area and leakage from the Liberty of two commits.
import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

STUDIES = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDIES))

from keeper_cost import ROOT, StudyError  # noqa: E402
from nipipe.block.timing import Library, TimingError  # noqa: E402

CELLS = ["npp_dor4_1", "npp_dp_1", "npp_dg_1"]
CORNERS = ["tt_025C_1v80", "ss_075C_1v80", "ff_000C_1v80"]
RESULTS = ROOT / "build" / "studies" / "output_stage" / "results.json"
SLEW_NS = 0.040
ARCS = [("tt_025C_1v80", 0.005), ("ss_075C_1v80", 0.040), ("ss_075C_1v80", None)]


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"git {' '.join(args)}: {done.stderr.strip()}")
    return done.stdout


def liberty_at(commit, folder):
    """The committed Liberty of the three cells at a commit, written out."""
    for corner in CORNERS:
        for cell in CELLS:
            path = folder / corner / f"{cell}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(git("show", f"{commit}:lib/{corner}/{cell}.lib"))
    return Library(folder)


def figures(library, cell):
    found = {}
    try:
        for corner, asked in ARCS:
            load = asked or max(library.table(cell, "CLK", "Y", corner, "cell_rise").index_2)
            rise = library.edge(cell, "CLK", "Y", corner, True, SLEW_NS, load)[0]
            fall = library.edge(cell, "CLK", "Y", corner, False, SLEW_NS, load)[0]
            found[corner, asked] = (1e3 * rise, 1e3 * fall, 1e3 * load)
        model = library.model(cell, "tt_025C_1v80")
        found["clk_ff"] = 1e3 * library.capacitance(cell, "CLK", "tt_025C_1v80")
        found["area"] = model.area
        if not model.leakage:
            raise StudyError(f"{cell}: no leakage states at tt_025C_1v80")
        found["leakage_nw"] = sum(state.value for state in model.leakage) / len(model.leakage)
    except TimingError as error:
        raise StudyError(str(error)) from None
    return found


def held(results, cell, name):
    rows = [r for r in results if r["cell"] == cell and r["name"] == name]
    if len(rows) != 1:
        raise StudyError(f"{len(rows)} results for {cell} {name} in {RESULTS}")
    row = rows[0]
    worst = {}
    for key in ("big_high", "big_low", "min_high", "min_low"):
        entry = max(row["hold"], key=lambda h: h[key])
        worst[key] = (entry[key], entry["corner"], entry["temp"])
    return worst, row["dip_v"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stage_table")
    parser.add_argument("--before", required=True, help="commit of the Liberty before the repair")
    parser.add_argument("--after", required=True, help="commit of the Liberty after it")
    parser.add_argument("--chosen", default="drawn now", help="variant name of the new stage in the results")
    options = parser.parse_args(argv)
    if not RESULTS.is_file():
        raise StudyError(f"no {RESULTS}; run doc/studies/output_stage.py first")
    data = json.loads(RESULTS.read_text())
    print(f"Output stages before ({options.before}) and after ({options.after}); hold and dip from "
          f"output_stage.py at {data['commit']}\n")
    with tempfile.TemporaryDirectory(prefix="stage_table_") as scratch:
        before = liberty_at(options.before, Path(scratch) / "before")
        after = liberty_at(options.after, Path(scratch) / "after")
        for cell in CELLS:
            stages = [("before", before, "drawn before"), ("after", after, options.chosen)]
            rows = {label: (figures(library, cell), *held(data["results"], cell, name))
                    for label, library, name in stages}
            print(f"\n{cell}\n")
            print("| Figure | Before | After |")
            print("|---|---:|---:|")
            for key, text in (("big_high", "Held high, largest load"), ("big_low", "Held low, largest load"),
                              ("min_high", "Held high, one inverter input"),
                              ("min_low", "Held low, one inverter input")):
                cells = [f"{rows[label][1][key][0]:.1f}% ({rows[label][1][key][1]}, "
                         f"{float(rows[label][1][key][2]):.0f} C)" for label in ("before", "after")]
                print(f"| {text} | " + " | ".join(cells) + " |")
            for corner, load in ARCS:
                arcs = [rows[label][0][corner, load] for label in ("before", "after")]
                cells = [f"{rise:.0f} / {fall:.0f} ps" + (f" at {ff:.1f} fF" if load is None else "")
                         for rise, fall, ff in arcs]
                name = f"{1e3 * load:.0f} fF" if load is not None else "largest load"
                print(f"| CLK to Y rise / fall, {corner}, {name} | " + " | ".join(cells) + " |")
            print("| CLK capacitance, tt_025C_1v80 | "
                  + " | ".join(f"{rows[label][0]['clk_ff']:.2f} fF" for label in ("before", "after")) + " |")
            print("| Lowest level of the dip, ss_075C_1v80, one inverter input | "
                  + " | ".join(f"{rows[label][2]:.2f} V" for label in ("before", "after")) + " |")
            print("| Area | " + " | ".join(f"{rows[label][0]['area']:.4g} um2" for label in ("before", "after"))
                  + " |")
            print("| Leakage, mean of the states, tt_025C_1v80 | "
                  + " | ".join(f"{rows[label][0]['leakage_nw']:.3f} nW" for label in ("before", "after"))
                  + " |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"stage_table: {error}", file=sys.stderr)
        sys.exit(1)
