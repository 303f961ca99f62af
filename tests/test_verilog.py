# ---------------------------------------------------------------------------
# test_verilog.py  Specify blocks generated from Liberty
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from nipipe.char import liberty
from nipipe.char.model import Table
from nipipe.views import verilog
from test_liberty import flip_flop_model, inverter_model, latch_model, table

BARE_FLIP_FLOP = ROOT / "tests" / "cases" / "verilog_no_specify.v"
SCALES = {"ff_000C_1v80": 0.8, "tt_025C_1v80": 1.0, "ss_075C_1v80": 1.3}
MAKERS = {"npp_dg_1": latch_model, "npp_clkinv_2": inverter_model, "npp_tspcdff_1": flip_flop_model}
TRIPLE = re.compile(r"(-?[0-9.e+-]+):(-?[0-9.e+-]+):(-?[0-9.e+-]+)")


# ---------------------------------------------------------------------------
# Three corners of made-up Liberty beside copies of the cell models
# ---------------------------------------------------------------------------
def write_corners(lib, make, change=None):
    for corner, scale in SCALES.items():
        model = make(corner, scale)
        if change:
            change(model)
        liberty.write(model, lib / corner / f"{model.name}.lib")


@pytest.fixture
def folders(tmp_path):
    lib, models = tmp_path / "lib", tmp_path / "cells"
    models.mkdir()
    for cell, make in MAKERS.items():
        write_corners(lib, make)
        shutil.copy(ROOT / "cells" / f"{cell}.v", models / f"{cell}.v")
    return lib, models


def run(folders, *cells):
    lib, models = folders
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "nipipe.views.verilog", "--lib", str(lib),
                           "--models", str(models), *cells], capture_output=True, text=True, env=env)


def block_lines(text):
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if "specify block generated" in line)
    end = next(number for number in range(start, len(lines)) if lines[number].strip() == "endspecify")
    return [line.strip() for line in lines[start:end + 1]]


def statements(text):
    return [line for line in block_lines(text) if line.startswith(("(", "$", "if"))]


# ---------------------------------------------------------------------------
# Contents of the block
# ---------------------------------------------------------------------------
def test_every_arc_and_constraint(folders):
    verilog.generate(list(MAKERS), *folders)
    heads = {cell: [re.split(r" = |, -?[0-9]", line)[0]
                    for line in statements((folders[1] / f"{cell}.v").read_text())]
             for cell in MAKERS}
    assert heads == {
        "npp_dg_1": ["(A_N +=> Y)", "(B_N +=> Y)", "(posedge CLK => (Y : CLK))",
                     "$setuphold(negedge CLK, posedge A_N", "$setuphold(negedge CLK, posedge B_N",
                     "$width(posedge CLK"],
        "npp_clkinv_2": ["(A -=> Y)"],
        "npp_tspcdff_1": ["(posedge CLK => (Q : CLK))",
                          "$setuphold(posedge CLK, posedge D", "$setuphold(posedge CLK, negedge D",
                          "$width(posedge CLK", "$width(negedge CLK"],
    }


def source_table(model, entry):
    if entry.table == "min_pulse_width_high":
        # a pin attribute, read as a table of one entry
        pins = [pin for pin in model.pins if pin.name == entry.pin]
        assert len(pins) == 1 and pins[0].min_pulse_width_high is not None
        return Table([0.0], [], [pins[0].min_pulse_width_high])
    if entry.timing_type in liberty.CONSTRAINT_TYPES:
        items = [item for item in model.constraints
                 if (item.pin, item.related, item.timing_type, item.when)
                 == (entry.pin, entry.related, entry.timing_type, entry.when)]
    else:
        items = [item for item in model.arcs
                 if (item.pin, item.related, item.timing_type, item.when)
                 == (entry.pin, entry.related, entry.timing_type, entry.when)]
    assert len(items) == 1
    return items[0].tables[entry.table]


@pytest.mark.parametrize("cell", list(MAKERS))
def test_triples_are_named_entries(folders, cell):
    lib, models = folders
    verilog.generate([cell], lib, models)
    lines = statements((models / f"{cell}.v").read_text())
    found = verilog.entries(cell, lib)
    assert len(found) == 3 * sum(len(TRIPLE.findall(line)) for line in lines)

    for entry in found:
        model = liberty.read(lib / entry.corner / f"{cell}.lib")
        source = source_table(model, entry)
        assert entry.value == source.value(entry.i, entry.j)
        if entry.table == "min_pulse_width_high":
            assert (entry.i, entry.j) == (0, None)
        elif entry.timing_type in liberty.CONSTRAINT_TYPES:
            # a check states the most demanding entry of its table
            flat = source.values if not source.index_2 else [v for row in source.values for v in row]
            assert entry.value == max(flat)
        else:
            assert (entry.i, entry.j) == (len(source.index_1) // 2, len(source.index_2) // 2)

        tail = ", " if entry.statement.startswith("$") else " ="
        line = next(line for line in lines if line.startswith(entry.statement + tail))
        triple = TRIPLE.findall(line)[entry.slot]
        assert float(triple[verilog.CORNERS.index(entry.corner)]) == entry.value


def test_slots_name_their_tables(folders):
    lib, _ = folders
    kinds = {(entry.statement, entry.slot): (entry.timing_type, entry.table)
             for entry in verilog.entries("npp_dg_1", lib)}
    assert kinds[("(A_N +=> Y)", 0)] == ("combinational", "cell_rise")
    assert kinds[("(A_N +=> Y)", 1)] == ("combinational", "cell_rise")
    assert kinds[("(posedge CLK => (Y : CLK))", 1)] == ("rising_edge", "cell_fall")
    assert kinds[("$setuphold(negedge CLK, posedge A_N", 0)] == ("setup_falling", "rise_constraint")
    assert kinds[("$setuphold(negedge CLK, posedge A_N", 1)] == ("hold_falling", "rise_constraint")

    kinds = {(entry.statement, entry.slot): entry.table for entry in verilog.entries("npp_clkinv_2", lib)}
    assert kinds[("(A -=> Y)", 0)] == "cell_rise"
    assert kinds[("(A -=> Y)", 1)] == "cell_fall"

    kinds = {(entry.statement, entry.slot): (entry.timing_type, entry.table)
             for entry in verilog.entries("npp_tspcdff_1", lib)}
    assert kinds[("$setuphold(posedge CLK, negedge D", 0)] == ("setup_rising", "fall_constraint")
    assert kinds[("$setuphold(posedge CLK, negedge D", 1)] == ("hold_rising", "fall_constraint")
    assert kinds[("$width(posedge CLK", 0)] == ("min_pulse_width", "rise_constraint")
    assert kinds[("$width(negedge CLK", 0)] == ("min_pulse_width", "fall_constraint")


def test_triples_run_ff_tt_ss(folders):
    lib, _ = folders
    for entry in verilog.entries("npp_clkinv_2", lib):
        model = liberty.read(lib / entry.corner / "npp_clkinv_2.lib")
        assert model.corner.name == entry.corner
    corners = [entry.corner for entry in verilog.entries("npp_clkinv_2", lib)]
    assert corners == list(verilog.CORNERS) * 2


def test_middle_of_even_and_odd_tables(folders):
    lib, _ = folders
    entry = next(entry for entry in verilog.entries("npp_clkinv_2", lib) if entry.table == "cell_fall")
    assert (entry.i, entry.j) == (2, 2)
    assert entry.value == table(0.043, SCALES[entry.corner], rows=[0, 1, 2, 3]).values[2][2]


def test_condition_becomes_if(folders):
    lib, models = folders

    def conditional(model):
        model.arcs[0].when = "!B_N*CLK"
    write_corners(lib, latch_model, conditional)
    verilog.generate(["npp_dg_1"], lib, models)
    assert "if (!B_N & CLK) (A_N +=> Y)" in statements((models / "npp_dg_1.v").read_text())[0]
    iverilog(models / "npp_dg_1.v")


# ---------------------------------------------------------------------------
# Pulse widths
# ---------------------------------------------------------------------------
def widths(path):
    return [line for line in statements(path.read_text()) if line.startswith("$width")]


def test_width_lines(folders):
    lib, models = folders
    verilog.generate(["npp_tspcdff_1"], lib, models)
    lines = widths(models / "npp_tspcdff_1.v")

    # largest entry of each 1-D table at ff, tt and ss, from pulse_table(0.17) and pulse_table(0.21)
    assert lines == ["$width(posedge CLK, 0.152:0.19:0.247);", "$width(negedge CLK, 0.184:0.23:0.299);"]
    for line, name in zip(lines, ("rise_constraint", "fall_constraint")):
        written = [float(value) for value in TRIPLE.findall(line)[0]]
        expected = []
        for corner in verilog.CORNERS:
            model = liberty.read(lib / corner / "npp_tspcdff_1.lib")
            width = next(item for item in model.constraints if item.timing_type == "min_pulse_width")
            expected.append(max(width.tables[name].values))
        assert written == expected


def test_width_in_one_direction_only(folders):
    lib, models = folders
    write_corners(lib, flip_flop_model, lambda model: model.constraints[0].tables.pop("fall_constraint"))
    verilog.generate(["npp_tspcdff_1"], lib, models)
    lines = widths(models / "npp_tspcdff_1.v")
    assert lines == ["$width(posedge CLK, 0.152:0.19:0.247);"]


def test_conditional_width(folders):
    lib, models = folders

    def conditional(model):
        model.constraints[0].when = "!D"
    write_corners(lib, flip_flop_model, conditional)
    verilog.generate(["npp_tspcdff_1"], lib, models)
    text = (models / "npp_tspcdff_1.v").read_text()
    assert "$width(posedge CLK &&& (!D), 0.152:0.19:0.247);" in statements(text)
    iverilog(models / "npp_tspcdff_1.v")


def width_everywhere(value):
    def change(model):
        table = model.constraints[0].tables["rise_constraint"]
        table.values = [value] * len(table.values)
    return change


def test_zero_width_written(folders):
    lib, models = folders
    write_corners(lib, flip_flop_model, width_everywhere(0.0))
    verilog.generate(["npp_tspcdff_1"], lib, models)
    assert "$width(posedge CLK, 0:0:0);" in statements((models / "npp_tspcdff_1.v").read_text())


def test_negative_width_exits_2(folders):
    write_corners(folders[0], flip_flop_model, width_everywhere(-0.001))
    result = run(folders, "npp_tspcdff_1")
    assert result.returncode == 2
    assert "negative" in result.stderr


def test_width_missing_at_one_corner(folders):
    lib, _ = folders
    model = flip_flop_model("ss_075C_1v80", 1.3)
    model.constraints.pop(0)
    liberty.write(model, lib / "ss_075C_1v80" / "npp_tspcdff_1.lib")
    result = run(folders, "npp_tspcdff_1")
    assert result.returncode == 2
    assert "min_pulse_width of CLK differs at ss_075C_1v80" in result.stderr


def test_width_only_at_one_corner(folders):
    lib, _ = folders
    write_corners(lib, flip_flop_model, lambda model: model.constraints.pop(0))
    liberty.write(flip_flop_model("ff_000C_1v80", 0.8), lib / "ff_000C_1v80" / "npp_tspcdff_1.lib")
    result = run(folders, "npp_tspcdff_1")
    assert result.returncode == 2
    assert "min_pulse_width of CLK is only at ff_000C_1v80" in result.stderr


@pytest.mark.parametrize("when", ["B_N'", "B_N CLK", "Q&CLK"])
def test_condition_outside_verilog_exits_2(folders, when):
    def conditional(model):
        model.arcs[0].when = when
    write_corners(folders[0], latch_model, conditional)
    result = run(folders, "npp_dg_1")
    assert result.returncode == 2
    assert "condition" in result.stderr


# ---------------------------------------------------------------------------
# The model file
# ---------------------------------------------------------------------------
def test_twice_gives_the_same_file(folders):
    verilog.generate(list(MAKERS), *folders)
    first = {cell: (folders[1] / f"{cell}.v").read_text() for cell in MAKERS}
    verilog.generate(list(MAKERS), *folders)
    assert {cell: (folders[1] / f"{cell}.v").read_text() for cell in MAKERS} == first


def test_module_without_specify_gets_one(folders):
    lib, models = folders
    shutil.copy(BARE_FLIP_FLOP, models / "npp_tspcdff_1.v")
    before = (models / "npp_tspcdff_1.v").read_text()
    assert not any(verilog.SPECIFY.match(line) or verilog.TIMESCALE_LINE.match(line)
                   for line in before.splitlines())
    verilog.generate(["npp_tspcdff_1"], lib, models)
    after = (models / "npp_tspcdff_1.v").read_text().splitlines()

    assert after.count(verilog.TIMESCALE) == 1
    assert after[3] == verilog.TIMESCALE
    assert after[-1] == "endmodule"
    start = next(number for number, line in enumerate(after) if "specify block generated" in line)
    end = after.index("    endspecify")
    assert after[start - 1] == "" and end == len(after) - 2
    assert after[:3] + after[4:start - 1] + after[end + 1:] == before.splitlines()


def test_old_block_replaced(folders):
    lib, models = folders
    verilog.generate(["npp_clkinv_2"], lib, models)
    old = (models / "npp_clkinv_2.v").read_text()

    write_corners(lib, lambda corner, scale: inverter_model(corner, 2 * scale))
    verilog.generate(["npp_clkinv_2"], lib, models)
    new = (models / "npp_clkinv_2.v").read_text()

    assert new != old
    assert new.count("specify block generated") == 1
    assert new.count("endspecify") == 1
    assert "(A -=> Y) = (0.1168:0.146:0.1898, 0.104:0.13:0.169);" in new
    outside = lambda text: [line for line in text.splitlines() if line.strip() not in block_lines(text)]
    assert outside(new) == outside(old)


def test_other_timescale_refused(folders):
    lib, models = folders
    path = models / "npp_clkinv_2.v"
    path.write_text("`timescale 1ps/1ps\n" + path.read_text())
    before = path.read_text()
    result = run(folders, "npp_clkinv_2")
    assert result.returncode == 2
    assert path.read_text() == before


def test_hand_written_specify_refused(folders):
    lib, models = folders
    path = models / "npp_clkinv_2.v"
    hand = "    specify\n        (A => Y) = 1;\n    endspecify\nendmodule"
    path.write_text(path.read_text().replace("endmodule", hand))
    result = run(folders, "npp_clkinv_2")
    assert result.returncode == 2
    assert "did not write" in result.stderr


# ---------------------------------------------------------------------------
# Bad Liberty
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner", list(SCALES))
def test_missing_corner_exits_2(folders, corner):
    lib, models = folders
    before = {cell: (models / f"{cell}.v").read_text() for cell in ("npp_clkinv_2", "npp_dg_1")}
    (lib / corner / "npp_dg_1.lib").unlink()
    result = run(folders, "npp_clkinv_2", "npp_dg_1")

    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert corner in result.stderr
    # no model is written while any cell fails
    for cell, text in before.items():
        assert (models / f"{cell}.v").read_text() == text


def test_garbled_corner_exits_2(folders):
    lib, _ = folders
    path = lib / "ss_075C_1v80" / "npp_dg_1.lib"
    path.write_text(path.read_text()[:400])
    result = run(folders, "npp_dg_1")
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1


def test_arc_missing_at_one_corner(folders):
    lib, _ = folders
    model = latch_model("ff_000C_1v80", 0.8)
    model.arcs.pop(1)
    liberty.write(model, lib / "ff_000C_1v80" / "npp_dg_1.lib")
    assert run(folders, "npp_dg_1").returncode == 2


def test_setup_without_hold_exits_2(folders):
    lib, _ = folders
    write_corners(lib, flip_flop_model, lambda model: model.constraints.pop())
    result = run(folders, "npp_tspcdff_1")
    assert result.returncode == 2
    assert "setup_rising of D from CLK has no hold_rising" in result.stderr


def test_zero_delay_written(folders):
    lib, models = folders

    def zero(model):
        model.arcs[0].tables["cell_fall"].values[2][2] = 0.0
    write_corners(lib, inverter_model, zero)
    verilog.generate(["npp_clkinv_2"], lib, models)
    assert "0:0:0);" in (models / "npp_clkinv_2.v").read_text()


def test_negative_delay_exits_2(folders):
    lib, _ = folders

    def negative(model):
        model.arcs[0].tables["cell_fall"].values[2][2] = -0.001
    write_corners(lib, inverter_model, negative)
    assert run(folders, "npp_clkinv_2").returncode == 2


def test_unknown_cell_name_exits_2(folders):
    assert run(folders, "../npp_clkinv_2").returncode == 2


# ---------------------------------------------------------------------------
# Command line and simulators
# ---------------------------------------------------------------------------
def test_command(folders):
    result = run(folders, *MAKERS)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [str(folders[1] / f"{cell}.v") for cell in MAKERS]


def iverilog(path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    result = subprocess.run(["iverilog", "-gspecify", "-Ttyp", "-o", os.devnull, str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    # iverilog parses $setuphold but never checks it, and says so
    other = [line for line in result.stderr.splitlines() if "Timing checks are not supported" not in line]
    assert other == []


@pytest.mark.parametrize("cell", list(MAKERS))
def test_iverilog_parses(folders, cell):
    verilog.generate([cell], *folders)
    iverilog(folders[1] / f"{cell}.v")


@pytest.mark.parametrize("index_2, values, point", [
    ([0.04, 0.3], [[0.1, 0.3], [0.2, 0.0]], (0, 1)),
    ([0.04, 0.3], [[0.3, 0.1], [0.0, 0.2]], (0, 0)),
    ([], [0.2, 0.1], (0, None)),
    ([], [0.1, 0.2], (1, None)),
])
def test_check_takes_the_largest_entry_wherever_it_lies(index_2, values, point):
    from nipipe.char.model import Table
    assert verilog._largest(Table([0.04, 0.6], index_2, values)) == point
