# ---------------------------------------------------------------------------
# run.py  Template and pin checks of built cells
# ---------------------------------------------------------------------------
import sys

from nipipe import template
from nipipe.layout import cells
from nipipe.qa import access, edges
from nipipe.views import macro
from nipipe.qa.shapes import QaError

CLEAN, FINDING, UNREADABLE = 0, 1, 2


def kind(cell):
    if cell.startswith("npp_tap_"):
        return "tap"
    if cell.startswith("npp_fill_"):
        return "fill"
    return "logic"


def paths(cell):
    root = template.ROOT
    return root / "build" / "gds" / f"{cell}.gds", root / "build" / "lef" / f"{cell}.lef"


def check_cell(cell, t, expected_pins=None):
    """Runs both checks on one built cell; returns (findings, access results)."""
    gds, lef = paths(cell)
    findings = [f"template: {text}" for text in edges.check(gds, cell, t, kind(cell))]

    read = macro.read(lef, cell)
    if expected_pins is not None:
        written = [pin.name for pin in read.signal_pins()]
        if sorted(written) != sorted(expected_pins):
            raise QaError(f"{lef} has signal pins {' '.join(written) or 'none'}, "
                          f"the cell has {' '.join(expected_pins) or 'none'}")
    results = access.check(read, t)
    findings += [f"pins: {result.finding}" for result in results if not result.passed]
    return findings, results


def summary(cell, findings, results):
    verdict = "PASS" if not findings else f"FAIL, {len(findings)} finding{'s' if len(findings) > 1 else ''}"
    points = ", ".join(f"{result.pin} {len(result.points)}" for result in results) or "no signal pins"
    return f"{cell}: qa {verdict} (access points: {points})"


def run(names):
    unknown = [name for name in names if name not in cells.CELLS]
    if unknown:
        print(f"nipipe qa: unknown cell {unknown[0]}", file=sys.stderr)
        return UNREADABLE
    try:
        t = template.load()
    except template.TemplateError as error:
        print(f"nipipe qa: {error}", file=sys.stderr)
        return UNREADABLE

    status = CLEAN
    for name in names:
        wanted = [pin.name for pin in cells.CELLS[name].pins if pin.use in ("signal", "clock")]
        try:
            findings, results = check_cell(name, t, wanted)
        except QaError as error:
            print(f"{name}: qa cannot run: {error}", file=sys.stderr)
            status = UNREADABLE
            continue
        for text in findings:
            print(f"{name}: {text}")
        print(summary(name, findings, results))
        if findings and status == CLEAN:
            status = FINDING
    return status
