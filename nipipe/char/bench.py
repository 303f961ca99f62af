# ---------------------------------------------------------------------------
# bench.py  Characterisation speed and the projection for the whole library
# ---------------------------------------------------------------------------
import argparse
import os
import sys
import time
from pathlib import Path

from nipipe.char import liberty
from nipipe.char.run import ROOT, UsageError, characterise, corners as corner_names
from nipipe.char.spice import CharError

CELLS = ["npp_dor4_1", "npp_dp_1", "npp_tspcdff_1", "npp_clkinv_2"]

# the characteriser before this one, as measured for design review DR-4:
# npp_dor4_1 at ss_075C_1v80, 633 transients in 116.8 s on one idle core
EARLIER_SECONDS = 0.18
EARLIER_TRANSIENTS = {"tt_025C_1v80": 633, "ss_075C_1v80": 633, "ff_000C_1v80": 631}

BUDGET = 12 * 60        # s on 2 cores, nipipe architecture, section 13
CORES = 2

# Planned cells of nipipe architecture, section 4, each projected from a
# measured cell: (measured cell, data pins, devices). A domino OR of n inputs
# has the devices of npp_dor4_1 with one evaluation nfet per input.
OR_WIDTHS = range(2, 10)
STATIC = ["npp_clkinv_2", "npp_inv_1", "npp_buf_2"]
FLOPS = ["npp_tspcdff_1", "npp_tspcdff_2"]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def measure(cells, names, out):
    """One session after the other in this process, each timed alone."""
    results = {}
    for cell in cells:
        for corner in names:
            began = time.perf_counter()
            model = characterise(cell, corner, ROOT)
            seconds = time.perf_counter() - began
            target = Path(out) / corner / f"{cell}.lib"
            target.parent.mkdir(parents=True, exist_ok=True)
            liberty.write(model, target)
            results[cell, corner] = (model, seconds)
            print(f"{cell:14s} {corner}  {model.transients:5d} transients  {seconds:7.1f} s  "
                  f"{seconds / model.transients * 1e3:6.1f} ms each", flush=True)
    return results


def devices(cell, root=ROOT):
    path = Path(root) / "build" / "extracted" / f"{cell}.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise BenchError(f"no extracted netlist {path}") from None
    count = sum(1 for line in lines if line[:1].lower() == "x" and "sky130_fd_pr__" in line)
    if count == 0:
        raise BenchError(f"{path} has no devices")
    return count


# ---------------------------------------------------------------------------
# Projection
# ---------------------------------------------------------------------------
def or_transients(model, width):
    """Transients of a domino OR of width inputs from a measured OR: its fixed
    part, its first pin, and the mean of its later pins for every other input.
    The slowest true state is searched over one state for each input."""
    spent = model.pin_transients
    if len(spent) < 2:
        raise BenchError(f"{model.name}: needs two data pins to project wider cells")
    pins = list(spent)
    fixed = model.transients - sum(spent.values()) - model.rise_candidates
    later = sum(spent[pin] for pin in pins[1:]) / (len(pins) - 1)
    return fixed + width + spent[pins[0]] + (width - 1) * later


def projection(results, names, root=ROOT):
    """Rows (cell, corner, transients, seconds) of the planned library, dual-Vt
    and _svt cells alike."""
    needed = ["npp_dor4_1", "npp_dp_1", "npp_tspcdff_1", "npp_clkinv_2"]
    for cell in needed:
        for corner in names:
            if (cell, corner) not in results:
                raise BenchError(f"the projection needs {cell} at {corner}")
    or_devices = devices("npp_dor4_1", root) - 4
    rows = []
    for corner in names:
        model, seconds = results["npp_dor4_1", corner]
        each = seconds / model.transients
        domino = [(f"npp_dor{width}_1", or_transients(model, width),
                   each * (or_devices + width) / (or_devices + 4)) for width in OR_WIDTHS]
        # npp_dg_1 is an OR of two complement rails
        domino.append(("npp_dg_1", or_transients(model, 2), each * (or_devices + 2) / (or_devices + 4)))
        model, seconds = results["npp_dp_1", corner]
        domino.append(("npp_dp_1", model.transients, seconds / model.transients))
        for name, count, each in domino:
            for suffix in ("", "_svt"):
                rows.append((name + suffix, corner, count, count * each))
        for measured, planned in (("npp_clkinv_2", STATIC), ("npp_tspcdff_1", FLOPS)):
            model, seconds = results[measured, corner]
            rows += [(name, corner, model.transients, seconds) for name in planned]
    return rows


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipipe.char.bench")
    parser.add_argument("--corners", default="tt_25,ss_75,ff_0")
    parser.add_argument("--out", default="build/bench-char")
    args = parser.parse_args(argv)
    try:
        names = corner_names(args.corners)
    except UsageError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2
    cores = sorted(os.sched_getaffinity(0))
    print(f"bench: {len(cores)} core(s) allowed ({','.join(map(str, cores))}); sessions run one "
          f"after the other")
    try:
        results = measure(CELLS, names, Path(ROOT) / args.out)
        rows = projection(results, names)
    except (CharError, BenchError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1

    print()
    for cell in CELLS:
        count = sum(results[cell, corner][0].transients for corner in names)
        seconds = sum(results[cell, corner][1] for corner in names)
        print(f"{cell:14s} {len(names)} corners  {count:5d} transients  {seconds:7.1f} s  "
              f"{seconds / count * 1e3:6.1f} ms each")
    if all(corner in EARLIER_TRANSIENTS for corner in names):
        count = sum(EARLIER_TRANSIENTS[corner] for corner in names)
        earlier = count * EARLIER_SECONDS
        now = sum(results["npp_dor4_1", corner][1] for corner in names)
        print(f"npp_dor4_1 before: {count} transients at {EARLIER_SECONDS} s = {earlier:.0f} s; "
              f"now {now:.1f} s, {earlier / now:.2f} times faster")

    print()
    print("projection for the planned library (nipipe architecture, section 4), dual-Vt and _svt:")
    total_count = sum(row[2] for row in rows)
    total = sum(row[3] for row in rows)
    width = max(len(row[0]) for row in rows)
    for name in dict.fromkeys(row[0] for row in rows):
        mine = [row for row in rows if row[0] == name]
        print(f"  {name:{width}s} {sum(row[2] for row in mine):7.0f} transients "
              f"{sum(row[3] for row in mine):7.1f} s")
    for name, corner, count, seconds in rows:
        if name == "npp_dor9_1" and corner == "ss_075C_1v80":
            print(f"  npp_dor9_1 at ss_075C_1v80 alone: {count:.0f} transients, {seconds:.0f} s "
                  f"(design review DR-4: about 1,100 in under 3 minutes)")
    wall = total / CORES
    verdict = "within" if wall <= BUDGET else "over"
    print(f"  all {len(names)} corners: {total_count:.0f} transients, {total:.0f} core-seconds, "
          f"{wall:.0f} s on {CORES} cores, {verdict} the {BUDGET / 60:.0f}-minute budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
