# ---------------------------------------------------------------------------
# compare.py  Two characterisations of the same cells, entry by entry
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from nipipe.char import liberty
from nipipe.char.liberty import LibertyError
from nipipe.char.run import GUARD

# Limits as (share of the earlier entry, floor). A delay or transition may move
# by 1% or 1 ps, whichever is larger. An energy entry may move by 1% of itself
# or of the largest entry of its table, since the falling edges carry energies
# near zero.
SHARE = 0.01
TIME_FLOOR = 1e-3            # ns
RESOLUTION = 2e-3            # ns, the constraint search's, allowed between two brackets
SLEW_SHARE = 0.01            # of the slew, the clock slew search's resolution

DELAY = ("cell_rise", "cell_fall")
TRANSITION = ("rise_transition", "fall_transition")
ENERGY = ("rise_power", "fall_power")

BRACKET_FIELDS = ["cell", "corner", "pin", "related", "timing_type", "table", "row", "column",
                  "works", "fails"]
SLEW_LIMIT = "max_transition"


class CompareError(Exception):
    """An input that cannot be read or does not match its counterpart."""


@dataclass
class Finding:
    kind: str
    where: str
    before: float
    after: float
    limit: float

    @property
    def passed(self):
        return abs(self.after - self.before) <= self.limit


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def read_model(path):
    try:
        return liberty.read(path)
    except LibertyError as error:
        raise CompareError(str(error)) from None


def read_brackets(paths):
    """Brackets by (cell, corner, pin, related, timing_type, table, row,
    column), as (works, fails) in ns."""
    found = {}
    for path in paths:
        path = Path(path)
        try:
            lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
        except OSError as error:
            raise CompareError(f"{path}: cannot be read: {error.strerror}") from None
        reader = csv.DictReader(lines)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in BRACKET_FIELDS):
            raise CompareError(f"{path}: header is not {','.join(BRACKET_FIELDS)}")
        for number, row in enumerate(reader, 2):
            try:
                key = (row["cell"], row["corner"], row["pin"], row["related"], row["timing_type"],
                       row["table"], int(row["row"]), int(row["column"]))
                works, fails = float(row["works"]), float(row["fails"])
            except (TypeError, ValueError):
                raise CompareError(f"{path}:{number}: unreadable row") from None
            # a slew limit works below its failing slew, a constraint above its failing offset
            ordered = fails > works if key[4] == SLEW_LIMIT else fails < works
            if not (math.isfinite(works) and math.isfinite(fails) and ordered):
                side = "above" if key[4] == SLEW_LIMIT else "below"
                raise CompareError(f"{path}:{number}: failing end {fails} not {side} working end {works}")
            if key in found:
                raise CompareError(f"{path}:{number}: {' '.join(map(str, key))} given twice")
            found[key] = (works, fails)
    return found


# ---------------------------------------------------------------------------
# Entries
# ---------------------------------------------------------------------------
def _table_findings(kind, where, before, after, limit_of):
    """Entry findings of two tables. Where index_1 differs only in its last
    value (a flip-flop's clock slews end at its own max_transition), the rows
    before it are compared and the last value is an index finding."""
    findings = []
    rows_before, rows_after = _rows(before), _rows(after)
    largest = max(abs(value) for row in rows_before for value in row)
    if not _close_index(before.index_2, after.index_2):
        return [Finding("index", f"{where} index_2", 0.0, math.inf, 0.0)]
    if not _close_index(before.index_1, after.index_1):
        if not _close_index(before.index_1[:-1], after.index_1[:-1]):
            return [Finding("index", f"{where} index_1", 0.0, math.inf, 0.0)]
        findings.append(Finding("index", f"{where} index_1 [{len(before.index_1) - 1}]",
                                before.index_1[-1], after.index_1[-1], 0.0))
        rows_before, rows_after = rows_before[:-1], rows_after[:-1]
    for i, (row_before, row_after) in enumerate(zip(rows_before, rows_after)):
        for j, (one, two) in enumerate(zip(row_before, row_after)):
            findings.append(Finding(kind, f"{where} [{i}][{j}]", one, two, limit_of(one, largest)))
    return findings


def _rows(table):
    return [row if isinstance(row, list) else [row] for row in table.values]


def _close_index(before, after):
    """Load indices follow max_capacitance, so they may move by the share."""
    if before == after:
        return True
    return len(before) == len(after) and all(
        abs(one - two) <= SHARE * abs(one) for one, two in zip(before, after))


def _time_limit(value, largest):
    return max(SHARE * abs(value), TIME_FLOOR)


def _energy_limit(value, largest):
    return SHARE * max(abs(value), largest)


def model_findings(before, after):
    """Delay, transition and energy entries of two models of one cell at one
    corner, each against its limit."""
    where = f"{before.name} {before.corner.name}"
    if before.name != after.name or before.corner.name != after.corner.name:
        raise CompareError(f"{where} is compared with {after.name} {after.corner.name}")
    arcs_after = {(arc.pin, arc.related, arc.timing_type, arc.when): arc for arc in after.arcs}
    findings = []
    for arc in before.arcs:
        key = (arc.pin, arc.related, arc.timing_type, arc.when)
        other = arcs_after.get(key)
        label = f"{where} {arc.related}->{arc.pin} {arc.timing_type}"
        if other is None:
            raise CompareError(f"{label}: no such arc in the later library")
        for name, table in {**arc.tables, **arc.power}.items():
            other_table = {**other.tables, **other.power}.get(name)
            if other_table is None:
                raise CompareError(f"{label}: no {name} in the later library")
            kind = "delay" if name in DELAY else "transition" if name in TRANSITION else "energy"
            limit = _energy_limit if kind == "energy" else _time_limit
            findings += _table_findings(kind, f"{label} {name}", table, other_table, limit)
    if len(before.arcs) != len(after.arcs):
        raise CompareError(f"{where}: {len(before.arcs)} arcs against {len(after.arcs)}")

    pins_after = {pin.name: pin for pin in after.pins}
    for pin in before.pins:
        other = pins_after.get(pin.name)
        if other is None:
            raise CompareError(f"{where}: no pin {pin.name} in the later library")
        groups = [(None, pin.power, other.power)]
        groups += [(when, pin.power_when[when], other.power_when.get(when))
                   for when in pin.power_when]
        for when, energies, other_energies in groups:
            if other_energies is None or set(energies) != set(other_energies):
                raise CompareError(f"{where} pin {pin.name}: input energy tables differ in kind")
            for name, values in energies.items():
                largest = max((abs(value) for value in values), default=0.0)
                for i, (one, two) in enumerate(zip(values, other_energies[name])):
                    label = f"{where} pin {pin.name} {name}{'' if when is None else ' when ' + when} [{i}]"
                    findings.append(Finding("energy", label, one, two, _energy_limit(one, largest)))
    return findings


def _constraint_entries(model):
    """(pin, related, timing_type, table, row, column) of every constraint entry, with its value."""
    for constraint in model.constraints:
        for name, table in constraint.tables.items():
            for i, row in enumerate(_rows(table)):
                for j, value in enumerate(row):
                    yield (constraint.pin, constraint.related, constraint.timing_type, name, i, j), value


def _follows(stated, works):
    """Whether a stated constraint (ns) is the working end moved by the
    characteriser's guard and rounded up to a whole picosecond; the bracket
    files hold the ends to 1 fs."""
    low = works + GUARD * 1e9
    return low - 1e-6 <= stated <= low + 1e-3 + 1e-6


def constraint_findings(before, after, brackets_before, brackets_after):
    """Each constraint entry of the later model against the earlier one: their
    brackets must meet within the search resolution, and each stated value must
    follow from its own bracket. A finding's limit is the overlap allowed."""
    where = f"{before.name} {before.corner.name}"
    stated_after = dict(_constraint_entries(after))
    findings = []
    count = 0
    for entry, value in _constraint_entries(before):
        count += 1
        key = (before.name, before.corner.name, *entry)
        pin, _, timing_type, name, i, j = entry
        label = f"{where} {pin} {timing_type} {name} [{i}][{j}]"
        if entry not in stated_after:
            raise CompareError(f"{label}: no such entry in the later library")
        for side, brackets in (("earlier", brackets_before), ("later", brackets_after)):
            if key not in brackets:
                raise CompareError(f"{label}: no bracket of the {side} search")
        old, new = brackets_before[key], brackets_after[key]
        for side, stated, (works, fails) in (("earlier", value, old), ("later", stated_after[entry], new)):
            if not _follows(stated, works):
                raise CompareError(f"{label}: {side} value {stated} does not follow "
                                   f"from its bracket ({fails}, {works})")
        # the gap between the brackets, zero where they overlap
        gap = max(new[1] - old[0], old[1] - new[0], 0.0)
        findings.append(Finding("constraint", label, 0.0, gap, RESOLUTION))
    if count != len(stated_after):
        raise CompareError(f"{where}: {count} constraint entries against {len(stated_after)}")
    return findings


def slew_findings(before, after, brackets_before, brackets_after):
    """The clock slew limit of a flip-flop: the brackets of both searches must
    meet within 1% of the slew, the slew search's resolution, and each stated
    max_transition must be its working slew rounded down to two digits, which
    loses less than a tenth."""
    if not before.ff:
        return []
    where = f"{before.name} {before.corner.name}"
    clock = before.ff["clocked_on"]
    key = (before.name, before.corner.name, clock, clock, SLEW_LIMIT, "slew", 0, 0)
    for side, brackets in (("earlier", brackets_before), ("later", brackets_after)):
        if key not in brackets:
            raise CompareError(f"{where}: no bracket of the {side} slew search")
    old, new = brackets_before[key], brackets_after[key]
    for side, model, (works, fails) in (("earlier", before, old), ("later", after, new)):
        pin = next((pin for pin in model.pins if pin.name == clock), None)
        stated = None if pin is None else pin.max_transition
        if stated is None or not 0.9 * works < stated <= works + 1e-9:
            raise CompareError(f"{where}: {side} max_transition {stated} of {clock} does not follow "
                               f"from its bracket ({works}, {fails})")
    gap = max(new[0] - old[1], old[0] - new[1], 0.0)
    return [Finding("slew limit", f"{where} {clock} max_transition", 0.0, gap, SLEW_SHARE * old[0])]


def compare(before_dir, after_dir, cells, corners, brackets_before, brackets_after):
    findings = []
    for corner in corners:
        for cell in cells:
            paths = [Path(folder) / corner / f"{cell}.lib" for folder in (before_dir, after_dir)]
            for path in paths:
                if not path.is_file():
                    raise CompareError(f"no Liberty file {path}")
            before, after = (read_model(path) for path in paths)
            findings += model_findings(before, after)
            findings += constraint_findings(before, after, brackets_before, brackets_after)
            findings += slew_findings(before, after, brackets_before, brackets_after)
    return findings


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def report(findings):
    """Worst entry of each kind, and every entry past its limit."""
    lines = []
    for kind in ("delay", "transition", "energy", "constraint", "slew limit", "index"):
        items = [item for item in findings if item.kind == kind]
        if not items:
            continue
        worst = max(items, key=lambda item: (abs(item.after - item.before) / item.limit
                                             if item.limit else math.inf))
        failed = [item for item in items if not item.passed]
        lines.append(f"{kind:10s} {len(items):5d} entries, {len(failed)} past the limit; worst "
                     f"{worst.where}: {worst.before:.6g} -> {worst.after:.6g} (limit {worst.limit:.3g})")
        lines += [f"  past: {item.where}: {item.before:.6g} -> {item.after:.6g} "
                  f"(limit {item.limit:.3g})" for item in failed]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipipe.char.compare")
    parser.add_argument("--before", required=True, help="Liberty folder of the earlier run")
    parser.add_argument("--after", required=True, help="Liberty folder of the later run")
    parser.add_argument("--before-brackets", nargs="+", required=True)
    parser.add_argument("--after-brackets", nargs="+", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        findings = compare(args.before, args.after, args.cells, args.corners.split(","),
                           read_brackets(args.before_brackets), read_brackets(args.after_brackets))
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    for line in report(findings):
        print(line)
    return 0 if all(item.passed for item in findings) else 1


if __name__ == "__main__":
    sys.exit(main())
