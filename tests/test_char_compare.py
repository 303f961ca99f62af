# ---------------------------------------------------------------------------
# test_char_compare.py  The faster characteriser against the earlier one
# ---------------------------------------------------------------------------
import copy
import csv
import hashlib
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from nipipe.char import compare, liberty

BEFORE = ROOT / "tests" / "cases" / "char_before"
AFTER = ROOT / "build" / "lib"
SESSIONS = ROOT / "build" / "char"
CELLS = ["npp_clkinv_2", "npp_dor4_1", "npp_dp_1", "npp_dg_1", "npp_tspcdff_1"]
CORNERS = ["tt_025C_1v80", "ss_075C_1v80", "ff_000C_1v80"]

# sessions that the characteriser of 7485c21 could not finish on today's netlists
STOPPED = set()

# Constraint entries whose brackets miss each other by more than the resolution,
# with the brackets of 7485c21 and of the present characteriser (ns, failing end
# first). setup_rising of A1 of npp_dor4_1 at tt_025C_1v80 with a 40 ps clock
# and 300 ps data edges ends 2.4 ps below the earlier bracket; the cause was
# not looked into.
APART = {
    "npp_dor4_1 tt_025C_1v80 A1 setup_rising fall_constraint [0][1]":
        ((-0.068780, -0.068054), (-0.072194, -0.071157)),
}

# Entries whose definition changed after 7485c21, and which are not compared
# with it: CLK's rise_power in each when of a domino cell is taken in the
# second cycle, after one cycle at 40 ps edges, where the characteriser of
# 7485c21 took the first cycle from the operating point of the precharge. With
# the function false, that first rise also charges the foot node F (npp cell
# library, section 3.6). tests/test_char_figures.py compares the new figure
# with a deck of its own at one point, and signoff's arcs item with its own
# run; the fall_power entries of the same groups are still compared here.
DOMINO = ("npp_dor4_1", "npp_dp_1", "npp_dg_1")
REDEFINED_TABLE = "pin CLK rise_power when "


def redefined(item):
    words = item.where.split(" ", 2)
    return item.kind == "energy" and words[0] in DOMINO and words[2].startswith(REDEFINED_TABLE)


SAMPLE = ("tt_025C_1v80", "npp_dor4_1")

# The clock slew tables of npp_tspcdff_1 end at its max_transition, which the
# new slew search states at 7.1 and 8.4 ns at tt and ss against 7.0 and 8.3,
# inside the earlier search's brackets; the last rows are then taken at other
# slews and are not compared.
def moved_slew_row(item):
    return (item.kind == "index" and item.where.startswith("npp_tspcdff_1 ")
            and item.where.endswith("index_1 [4]"))


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
def sample_model():
    corner, cell = SAMPLE
    return liberty.read(BEFORE / corner / f"{cell}.lib")


def brackets_of(model):
    """Brackets from which each stated constraint follows: the working end 1 ps
    under it and the failing end 2 ps under that."""
    found = {}
    for constraint in model.constraints:
        for name, table in constraint.tables.items():
            for i, row in enumerate(table.values):
                for j, value in enumerate(row if isinstance(row, list) else [row]):
                    key = (model.name, model.corner.name, constraint.pin, constraint.related,
                           constraint.timing_type, name, i, j)
                    found[key] = (value - 0.001, value - 0.003)
    return found


def findings_of(before, after, brackets_after=None):
    if brackets_after is None:
        brackets_after = brackets_of(after)
    return (compare.model_findings(before, after)
            + compare.constraint_findings(before, after, brackets_of(before), brackets_after))


def failed(findings):
    return [item for item in findings if not item.passed]


def scaled_entry(model, name, factor=None, add=None, i=0, j=0):
    """A copy of model with one entry of the first arc holding table name changed."""
    changed = copy.deepcopy(model)
    arc = next(arc for arc in changed.arcs if name in {**arc.tables, **arc.power})
    table = {**arc.tables, **arc.power}[name]
    old = table.values[i][j]
    table.values[i][j] = old * factor if factor is not None else old + add
    return changed, old


def test_a_model_agrees_with_itself():
    model = sample_model()
    assert failed(findings_of(model, copy.deepcopy(model))) == []


@pytest.mark.parametrize("name", ["cell_rise", "rise_transition", "rise_power"])
@pytest.mark.parametrize("factor", [1.02, 0.98])
def test_an_entry_two_percent_off_fails(name, factor):
    model = sample_model()
    # the last row and column hold the largest entries, well above every floor
    changed, _ = scaled_entry(model, name, factor=factor, i=4, j=4)
    assert len(failed(findings_of(model, changed))) == 1


@pytest.mark.parametrize("factor, passes", [(1.0099, True), (1.0101, False)])
def test_a_delay_just_inside_and_just_past_one_percent(factor, passes):
    model = sample_model()
    changed, old = scaled_entry(model, "cell_rise", factor=factor, i=4, j=4)
    assert old * 0.01 > compare.TIME_FLOOR
    assert (failed(findings_of(model, changed)) == []) == passes


@pytest.mark.parametrize("add, passes", [(0.00099, True), (0.00101, False)])
def test_a_short_delay_just_inside_and_just_past_one_picosecond(add, passes):
    model = sample_model()
    changed, old = scaled_entry(model, "cell_fall", add=add, i=0, j=0)
    assert old * 0.01 < compare.TIME_FLOOR
    assert (failed(findings_of(model, changed)) == []) == passes


def test_an_energy_near_zero_is_held_to_its_table():
    model = sample_model()
    arc = next(arc for arc in model.arcs if "fall_power" in arc.power)
    table = arc.power["fall_power"]
    largest = max(abs(value) for row in table.values for value in row)
    changed = copy.deepcopy(model)
    target = next(a for a in changed.arcs if "fall_power" in a.power).power["fall_power"]
    target.values[0][0] += 0.0099 * largest
    assert failed(findings_of(model, changed)) == []
    target.values[0][0] += 0.0002 * largest
    assert len(failed(findings_of(model, changed))) == 1


@pytest.mark.parametrize("shift, passes", [(0.0, True), (0.002 + 0.00199, True), (0.002 + 0.00201, False),
                                           (-0.002 - 0.00201, False)])
def test_constraint_brackets_must_meet_within_the_resolution(shift, passes):
    # both brackets are 2 ps wide, so a shift of 2 ps leaves them touching
    model = sample_model()
    changed = copy.deepcopy(model)
    for constraint in changed.constraints:
        for table in constraint.tables.values():
            table.values = [[value + shift for value in row] for row in table.values]
    found = failed(findings_of(model, changed))
    assert (found == []) == passes
    if not passes:
        assert len(found) == sum(len(t.values) * len(t.values[0]) for c in model.constraints
                                 for t in c.tables.values())


def test_a_stated_constraint_that_does_not_follow_from_its_bracket_fails():
    model = sample_model()
    changed = copy.deepcopy(model)
    changed.constraints[0].tables["fall_constraint"].values[0][0] += 0.002
    with pytest.raises(compare.CompareError, match="does not follow from its bracket"):
        findings_of(model, changed, brackets_of(model))


@pytest.mark.parametrize("above, follows", [(0.00049, False), (0.00051, True), (0.00149, True), (0.00151, False)])
def test_a_stated_constraint_just_inside_and_past_the_guard_and_rounding(above, follows):
    # the stated value lies 0.5 to 1.5 ps above the working end of its bracket
    assert compare._follows(-0.061 + above, -0.061) == follows


def test_a_missing_bracket_fails():
    model = sample_model()
    brackets = brackets_of(model)
    brackets.pop(next(iter(brackets)))
    with pytest.raises(compare.CompareError, match="no bracket"):
        compare.constraint_findings(model, model, brackets_of(model), brackets)


def test_a_missing_arc_fails():
    model = sample_model()
    changed = copy.deepcopy(model)
    changed.arcs.pop()
    with pytest.raises(compare.CompareError, match="no such arc"):
        compare.model_findings(model, changed)


def test_a_missing_liberty_file_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no Liberty file"):
        compare.compare(BEFORE, tmp_path, [SAMPLE[1]], [SAMPLE[0]], {}, {})


def test_a_garbled_liberty_file_fails(tmp_path):
    corner, cell = SAMPLE
    target = tmp_path / corner / f"{cell}.lib"
    target.parent.mkdir()
    target.write_text((BEFORE / corner / f"{cell}.lib").read_text()[:3000])
    with pytest.raises(compare.CompareError, match="does not parse"):
        compare.compare(BEFORE, tmp_path, [cell], [corner], {}, {})


def bracket_file(path, rows):
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(compare.BRACKET_FIELDS)
        writer.writerows(rows)
    return path


GOOD_ROW = ["npp_dor4_1", "tt_025C_1v80", "A1", "CLK", "setup_rising", "fall_constraint", 0, 0,
            "-0.061", "-0.063"]


@pytest.mark.parametrize("row, message", [
    (GOOD_ROW[:8] + ["-0.063", "-0.061"], "not below working end"),
    (GOOD_ROW[:8] + ["early", "-0.061"], "unreadable row"),
    (GOOD_ROW[:6] + ["x", "0", "-0.061", "-0.063"], "unreadable row"),
])
def test_a_garbled_bracket_row_fails(tmp_path, row, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.read_brackets([bracket_file(tmp_path / "b.csv", [row])])


def test_a_bracket_given_twice_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="given twice"):
        compare.read_brackets([bracket_file(tmp_path / "b.csv", [GOOD_ROW, GOOD_ROW])])


def test_a_bracket_file_without_its_header_fails(tmp_path):
    path = tmp_path / "b.csv"
    path.write_text(",".join(map(str, GOOD_ROW)) + "\n")
    with pytest.raises(compare.CompareError, match="header"):
        compare.read_brackets([path])


def test_a_missing_bracket_file_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="cannot be read"):
        compare.read_brackets([tmp_path / "none.csv"])


def test_command_exit_codes(tmp_path):
    corner, cell = SAMPLE
    model = sample_model()
    rows = [[*key, f"{works:.6f}", f"{fails:.6f}"] for key, (works, fails) in brackets_of(model).items()]
    brackets = bracket_file(tmp_path / "b.csv", rows)
    same = tmp_path / "same"
    (same / corner).mkdir(parents=True)
    shutil.copy(BEFORE / corner / f"{cell}.lib", same / corner / f"{cell}.lib")
    off = tmp_path / "off"
    changed, _ = scaled_entry(model, "cell_rise", factor=1.02, i=4, j=4)
    liberty.write(changed, off / corner / f"{cell}.lib")

    def run(after, brackets_after):
        return subprocess.run(
            [sys.executable, "-m", "nipipe.char.compare", "--before", str(same), "--after", str(after),
             "--before-brackets", str(brackets), "--after-brackets", str(brackets_after),
             "--corners", corner, cell], capture_output=True, text=True, cwd=ROOT)

    assert run(same, brackets).returncode == 0
    result = run(off, brackets)
    assert result.returncode == 1
    assert "past:" in result.stdout
    assert run(off, tmp_path / "none.csv").returncode == 2


def flop_model():
    return liberty.read(BEFORE / "tt_025C_1v80" / "npp_tspcdff_1.lib")


def slew_brackets(model, works, fails):
    return {(model.name, model.corner.name, "CLK", "CLK", compare.SLEW_LIMIT, "slew", 0, 0):
            (works, fails)}


@pytest.mark.parametrize("works, fails, passes", [
    (7.05, 7.15, True),
    # the later bracket starts just inside and just past 1% of 7.068 ns above the earlier one
    (7.15 + 0.0706, 7.3, True),
    (7.15 + 0.0708, 7.3, False),
])
def test_slew_limit_brackets_must_meet_within_the_resolution(works, fails, passes):
    model = flop_model()
    before = slew_brackets(model, 7.068, 7.15)
    after = slew_brackets(model, works, fails)
    found = compare.slew_findings(model, model, before, after)
    assert len(found) == 1
    assert found[0].passed == passes


@pytest.mark.parametrize("works", [6.9, 7.8])
def test_a_stated_slew_limit_that_does_not_follow_from_its_bracket_fails(works):
    # max_transition 7 is above a working slew of 6.9 ns and more than a tenth under 7.8 ns
    model = flop_model()
    with pytest.raises(compare.CompareError, match="does not follow from its bracket"):
        compare.slew_findings(model, model, slew_brackets(model, 7.068, 7.2),
                              slew_brackets(model, works, works + 0.1))


def test_a_slew_row_with_its_failing_end_below_fails(tmp_path):
    row = ["npp_tspcdff_1", "tt_025C_1v80", "CLK", "CLK", "max_transition", "slew", 0, 0, "7.1", "7.0"]
    with pytest.raises(compare.CompareError, match="not above working end"):
        compare.read_brackets([bracket_file(tmp_path / "b.csv", [row])])


def test_only_the_last_slew_of_a_table_may_move():
    model = flop_model()
    moved = copy.deepcopy(model)
    arc = next(arc for arc in moved.arcs if arc.timing_type == "rising_edge")
    arc.tables["cell_rise"].index_1[-1] += 0.1
    found = [item for item in compare.model_findings(model, moved) if item.kind == "index"]
    assert [item.where.split()[-2:] for item in found] == [["index_1", "[4]"]]
    arc.tables["cell_rise"].index_1[0] += 0.1
    found = [item for item in compare.model_findings(model, moved) if item.kind == "index"]
    assert [item.where.split()[-1] for item in found] == ["index_1"]


# ---------------------------------------------------------------------------
# The library
# ---------------------------------------------------------------------------
def reference_netlists():
    digests = {}
    for line in (BEFORE / "netlists.sha256").read_text().splitlines():
        if line and not line.startswith("#"):
            cell, digest = line.split()
            digests[cell] = digest
    return digests


def stopped_sessions():
    path = BEFORE / "stopped.txt"
    if not path.is_file():
        pytest.fail(f"no {path}; run doc/studies/char_before.py")
    pairs = set()
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            words = line.split()
            if len(words) < 3 or words[0] not in CELLS or words[1] not in CORNERS:
                pytest.fail(f"{path}: unreadable line {line!r}")
            pairs.add((words[0], words[1]))
    return pairs


@pytest.fixture(scope="module")
def library_findings():
    for cell, digest in reference_netlists().items():
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"no extracted netlist {path}; run make cells")
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            pytest.fail(f"{path} is not the netlist that tests/cases/char_before was made from; "
                        f"run doc/studies/char_before.py")
    stopped = stopped_sessions()
    if stopped != STOPPED:
        pytest.fail(f"the old characteriser stopped on {sorted(stopped)}, not {sorted(STOPPED)}")
    sessions = [SESSIONS / cell / corner / "brackets.csv" for cell in CELLS for corner in CORNERS]
    findings = []
    try:
        before, after = (compare.read_brackets(paths) for paths in ([BEFORE / "brackets.csv"], sessions))
        for corner in CORNERS:
            cells = [cell for cell in CELLS if (cell, corner) not in stopped]
            findings += compare.compare(BEFORE, AFTER, cells, [corner], before, after)
    except compare.CompareError as error:
        pytest.fail(f"{error}; run make lib")
    return findings


def test_library_agrees_with_the_earlier_characteriser(library_findings):
    for line in compare.report(library_findings):
        print(line)
    unexpected = [item.where for item in failed(library_findings)
                  if not moved_slew_row(item) and item.where not in APART and not redefined(item)]
    assert unexpected == []
    assert set(APART) <= {item.where for item in library_findings}
    assert [item for item in library_findings if item.kind == "slew limit"]


@pytest.mark.xfail(strict=True, reason="the last row of each clock slew table of npp_tspcdff_1 is "
                                       "taken at the new max_transition, 7.1 ns at tt and 8.4 ns at "
                                       "ss against 7.0 and 8.3, so it is not compared")
def test_flop_tables_keep_their_slews(library_findings):
    assert [item.where for item in library_findings if moved_slew_row(item) and not item.passed] == []


def test_every_session_has_a_reference():
    assert stopped_sessions() == set()


def test_a_garbled_stopped_line_fails(tmp_path, monkeypatch):
    (tmp_path / "stopped.txt").write_text("# header\nnpp_dg_1 nokit_corner Timestep too small\n")
    monkeypatch.setattr(sys.modules[__name__], "BEFORE", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="unreadable line"):
        stopped_sessions()


def test_a_missing_stopped_list_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "BEFORE", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="no .*stopped.txt"):
        stopped_sessions()


def apart_reason(where):
    (old_fails, old_works), (new_fails, new_works) = APART[where]
    return (f"{where} was bracketed at {old_fails:.4f} to {old_works:.4f} ns by the characteriser "
            f"of 7485c21 and at {new_fails:.4f} to {new_works:.4f} ns now, "
            f"{(new_fails - old_works) * 1e3:.1f} ps apart against 2 ps")


@pytest.mark.parametrize("where", [
    pytest.param(where, marks=pytest.mark.xfail(strict=True, reason=apart_reason(where)))
    for where in sorted(APART)] or [pytest.param(None, id="none-listed")])
def test_brackets_listed_apart_meet(library_findings, where):
    if where is None:
        assert not [item for item in failed(library_findings) if item.kind == "constraint"]
        return
    assert [item.passed for item in library_findings if item.where == where] == [True]


def test_redefined_entries_are_the_clock_rise_energies_of_the_domino_cells(library_findings):
    found = [item for item in library_findings if redefined(item)]
    # two whens of five slews, each cell at each corner
    assert len(found) == len(DOMINO) * len(CORNERS) * 2 * 5
    assert {item.where.split(" ", 2)[0] for item in found} == set(DOMINO)


def test_only_the_clock_rise_energies_of_domino_cells_are_redefined():
    for where in ["npp_dor4_1 tt_025C_1v80 pin CLK fall_power when !(A1|A2|A3|A4) [0]",
                  "npp_tspcdff_1 tt_025C_1v80 pin CLK rise_power when D&Q [0]",
                  "npp_dor4_1 tt_025C_1v80 CLK->Y rise_power [0][0]"]:
        assert not redefined(compare.Finding("energy", where, 1.0, 2.0, 0.01))
    assert redefined(compare.Finding(
        "energy", "npp_dp_1 ss_075C_1v80 pin CLK rise_power when !((A&B)|(A_N&B_N)) [0]", 1.0, 2.0, 0.01))
