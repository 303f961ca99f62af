# ---------------------------------------------------------------------------
# test_qa.py  Own QA: template check, pin check, qa command
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, nipipe
from nipipe import template
from nipipe.layout import cells
from nipipe.layout.layers import LAYERS
from nipipe.qa import access, edges, run
from nipipe.qa.access import Point
from nipipe.qa.shapes import QaError, least_gap
from nipipe.views import lef, macro

CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
GARBLED = CASES / "lef_garbled.bin"
STEP = 0.005                            # an edit just past a limit


@pytest.fixture(scope="module")
def t():
    return template.load()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    return {name: cells.draw(name, folder / f"{name}.gds")
            for name in ("npp_tap_1", "npp_fill_2", "npp_clkinv_2", "npp_dor4_1")}


# ---------------------------------------------------------------------------
# GDS edits
# ---------------------------------------------------------------------------
def edit(source, target, cell, changes):
    """Copy of a GDS with the boxes of some layers replaced; changes maps layer to a function."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    for layer, change in changes.items():
        index = layout.layer(*LAYERS[layer])
        region = db.Region(top.shapes(index)).merged()
        old = [tuple(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
               for b in (p.bbox() for p in region.each())]
        top.shapes(index).clear()
        for x1, y1, x2, y2 in change(sorted(old, key=lambda b: (b[1], b[0]))):
            top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(target))
    return target


def moved(side, delta, piece=None):
    """Moves one side of one box (by position in bottom-left order), or of every box."""
    where = {"left": 0, "bottom": 1, "right": 2, "top": 3}[side]

    def change(boxes):
        out = [list(b) for b in boxes]
        for index in range(len(out)) if piece is None else [piece]:
            out[index][where] = round(out[index][where] + delta, 3)
        return [tuple(b) for b in out]
    return change


def pieces(source, cell, layer):
    layout = db.Layout()
    layout.read(str(source))
    region = db.Region(layout.cell(cell).shapes(layout.layer(*LAYERS[layer]))).merged()
    return region.count()


def added(*extra):
    return lambda boxes: [*boxes, *extra]


def template_findings(path, cell, t, kind=None):
    return edges.check(path, cell, t, kind or run.kind(cell))


def width(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.layer(*LAYERS["boundary"])
    return round(layout.cell(cell).bbox_per_layer(index).width() * layout.dbu, 3)


# ---------------------------------------------------------------------------
# Every drawn cell passes both checks
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_drawn_cell_passes(tmp_path, t, name):
    gds = cells.draw(name, tmp_path / f"{name}.gds")
    out = tmp_path / f"{name}.lef"
    lef.write_cell(name, gds, [tuple(pin) for pin in cells.CELLS[name].pins], out, t)
    assert template_findings(gds, name, t) == []
    results = access.check(macro.read(out, name), t)
    assert [r.finding for r in results if not r.passed] == []
    wanted = sorted(pin.name for pin in cells.CELLS[name].pins if pin.use in ("signal", "clock"))
    assert sorted(r.pin for r in results) == wanted


# ---------------------------------------------------------------------------
# Template check: wells, implants and npc 5 nm off the table
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("delta", [STEP, -STEP])
@pytest.mark.parametrize("side", ["bottom", "top", "right"])
@pytest.mark.parametrize("layer", ["nwell", "nsdm", "psdm", "npc"])
def test_full_width_edge_off(tmp_path, t, drawn, layer, side, delta):
    path = edit(drawn["npp_clkinv_2"], tmp_path / "x.gds", "npp_clkinv_2", {layer: moved(side, delta)})
    found = template_findings(path, "npp_clkinv_2", t)
    assert len(found) == 1 and found[0].startswith(f"{layer} is "), found


def test_left_edge_short(tmp_path, t, drawn):
    path = edit(drawn["npp_clkinv_2"], tmp_path / "x.gds", "npp_clkinv_2", {"nwell": moved("left", STEP)})
    assert [f.split(",")[0] for f in template_findings(path, "npp_clkinv_2", t)] == \
        ["nwell is 0.005 2.210 1.840 4.270"]


@pytest.mark.parametrize("piece, delta", [(0, STEP), (0, -STEP), (1, STEP), (1, -STEP)])
def test_tap_implant_piece_off(tmp_path, t, drawn, piece, delta):
    for layer in ("nsdm", "psdm"):
        path = edit(drawn["npp_tap_1"], tmp_path / "x.gds", "npp_tap_1", {layer: moved("top", delta, piece)})
        found = template_findings(path, "npp_tap_1", t)
        assert len(found) == 1 and found[0].startswith(f"{layer} is ") and "bands.tap." in found[0], found


def test_tap_is_not_a_logic_cell(t, drawn):
    found = template_findings(drawn["npp_tap_1"], "npp_tap_1", t, kind="logic")
    assert sorted(f.split()[0] for f in found) == ["npc", "nsdm", "psdm"]


def test_fill_holds_no_vt_and_no_npc(tmp_path, t, drawn):
    path = edit(drawn["npp_fill_2"], tmp_path / "x.gds", "npp_fill_2",
                {"lvtn": added((0.0, 0.19, 0.92, 1.39)), "npc": added((0.0, 1.30, 0.92, 2.46))})
    found = template_findings(path, "npp_fill_2", t)
    assert sorted(f.split()[0] for f in found) == ["lvtn", "npc"]


# ---------------------------------------------------------------------------
# Template check: Vt pieces
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("delta", [STEP, -STEP])
@pytest.mark.parametrize("side", ["bottom", "top"])
@pytest.mark.parametrize("layer", ["lvtn", "hvtp"])
def test_vt_band_edge_off(tmp_path, t, drawn, layer, side, delta):
    # npp_dor4_1 has two lvtn pieces, the evaluation strip and the output stacks
    count = pieces(drawn["npp_dor4_1"], "npp_dor4_1", layer)
    assert count == (2 if layer == "lvtn" else 1)
    for piece in range(count):
        path = edit(drawn["npp_dor4_1"], tmp_path / "x.gds", "npp_dor4_1",
                    {layer: moved(side, delta, piece)})
        found = template_findings(path, "npp_dor4_1", t)
        assert len(found) == 1 and f"bands.{layer}" in found[0], (piece, found)


def _vt_piece(tmp_path, t, drawn, layer, x1, x2):
    low, high = getattr(t.bands, layer)
    path = edit(drawn["npp_dor4_1"], tmp_path / "x.gds", "npp_dor4_1",
                {layer: lambda boxes: [(x1, low, x2, high)]})
    return template_findings(path, "npp_dor4_1", t)


@pytest.mark.parametrize("layer", ["lvtn", "hvtp"])
def test_vt_piece_at_the_inset_or_the_edge(tmp_path, t, drawn, layer):
    inset, right = t.edges.vt_inset, width(drawn["npp_dor4_1"], "npp_dor4_1")
    assert _vt_piece(tmp_path, t, drawn, layer, inset, round(right - inset, 3)) == []
    assert _vt_piece(tmp_path, t, drawn, layer, 0.0, right) == []


@pytest.mark.parametrize("case", ["left short of the inset", "right short of the inset",
                                  "left short of the edge", "right short of the edge"])
@pytest.mark.parametrize("layer", ["lvtn", "hvtp"])
def test_vt_piece_stops_short(tmp_path, t, drawn, layer, case):
    inset, right = t.edges.vt_inset, width(drawn["npp_dor4_1"], "npp_dor4_1")
    short = inset - STEP if "inset" in case else STEP
    side = case.split()[0]
    gaps = (short, inset) if side == "left" else (inset, short)
    found = _vt_piece(tmp_path, t, drawn, layer, round(gaps[0], 3), round(right - gaps[1], 3))
    assert len(found) == 1 and f"inside the {side} edge" in found[0] and "edges.vt_inset" in found[0], found


def test_vt_piece_past_the_edge(tmp_path, t, drawn):
    found = _vt_piece(tmp_path, t, drawn, "lvtn", -STEP, 2.0)
    assert found == ["lvtn piece -0.005 0.190 2.000 1.390 reaches 0.005 past the left edge"]


def test_vt_piece_not_a_rectangle(tmp_path, t, drawn):
    low, high = t.bands.lvtn
    path = edit(drawn["npp_dor4_1"], tmp_path / "x.gds", "npp_dor4_1",
                {"lvtn": lambda boxes: [(0.0, low, 2.0, high), (0.0, high, 1.0, high + 0.4)]})
    found = template_findings(path, "npp_dor4_1", t)
    assert len(found) == 1 and "is not a rectangle" in found[0]


def _spacing(tmp_path, t, drawn, pieces):
    path = edit(drawn["npp_dor4_1"], tmp_path / "x.gds", "npp_dor4_1", {"hvtp": lambda boxes: pieces})
    return [f for f in template_findings(path, "npp_dor4_1", t) if f.startswith("lvtn and hvtp")]


def test_vt_spacing_at_and_past_the_limit(tmp_path, t, drawn):
    top = t.bands.lvtn[1]
    at = round(top + t.rules.vt_space, 3)
    assert _spacing(tmp_path, t, drawn, [(1.0, at, 2.0, 3.89)]) == []
    assert _spacing(tmp_path, t, drawn, [(1.0, round(at - STEP, 3), 2.0, 3.89)]) == \
        [f"lvtn and hvtp are 0.375 apart, below rules.vt_space {t.rules.vt_space:.3f}"]
    assert _spacing(tmp_path, t, drawn, [(1.0, 1.0, 2.0, 3.89)]) == ["lvtn and hvtp overlap: 1.000 1.000 2.000 1.390"]


@pytest.mark.parametrize("order", [1, -1])
def test_vt_spacing_reports_the_least(tmp_path, t, drawn, order):
    top = t.bands.lvtn[1]
    pieces = [(0.5, round(top + 0.375, 3), 1.0, 3.89), (1.5, round(top + 0.3, 3), 2.0, 3.89)][::order]
    assert _spacing(tmp_path, t, drawn, pieces) == \
        [f"lvtn and hvtp are 0.300 apart, below rules.vt_space {t.rules.vt_space:.3f}"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_gap_either_order(order):
    near, far = db.Box(0, 100, 10, 110), db.Box(0, 500, 10, 510)
    first, second = [db.Box(0, 0, 10, 10)], [near, far][::order]
    assert least_gap(first, second) == 90
    assert least_gap(second, first) == 90
    assert least_gap([db.Box(0, 0, 30, 40)], [db.Box(60, 80, 70, 90)]) == 50
    assert least_gap([], second) is None


# ---------------------------------------------------------------------------
# Template check: outline and markers
# ---------------------------------------------------------------------------
def _outline(tmp_path, drawn, changes, cell="npp_clkinv_2"):
    return edit(drawn[cell], tmp_path / "x.gds", cell, changes)


@pytest.mark.parametrize("delta", [STEP, -STEP])
def test_height_off(tmp_path, t, drawn, delta):
    path = _outline(tmp_path, drawn, {"boundary": moved("top", delta), "standardc": moved("top", delta)})
    found = template_findings(path, "npp_clkinv_2", t)
    assert found == [f"height {t.site.height + delta:.3f}, site.height is {t.site.height:.3f}"]


def test_width_off_grid(tmp_path, t, drawn):
    path = _outline(tmp_path, drawn, {"boundary": moved("right", STEP), "standardc": moved("right", STEP)})
    found = template_findings(path, "npp_clkinv_2", t)
    assert found[0] == f"width 1.845 is not a whole number of site.width {t.site.width:.3f}"
    assert all(f.split()[0] in ("width", "nwell", "nsdm", "psdm", "npc") for f in found)


def test_tap_width_follows_its_sites(tmp_path, t, drawn):
    wider = width(drawn["npp_tap_1"], "npp_tap_1") + t.site.width
    path = _outline(tmp_path, drawn, {name: moved("right", t.site.width)
                                      for name in ("boundary", "standardc", "nwell", "nsdm", "psdm")},
                    cell="npp_tap_1")
    assert template_findings(path, "npp_tap_1", t) == \
        [f"width {wider:.3f} is not bands.tap.sites {t.bands.tap.sites} sites"]


@pytest.mark.parametrize("change", [moved("right", -STEP), moved("bottom", STEP), lambda boxes: []])
def test_standardc_not_covering(tmp_path, t, drawn, change):
    path = _outline(tmp_path, drawn, {"standardc": change})
    found = template_findings(path, "npp_clkinv_2", t)
    assert len(found) == 1 and found[0].startswith("standardc (81/4) is "), found


def test_standardc_past_the_boundary(tmp_path, t, drawn):
    path = _outline(tmp_path, drawn, {"standardc": moved("right", STEP)})
    assert len(template_findings(path, "npp_clkinv_2", t)) == 1


def test_no_boundary(tmp_path, t, drawn):
    path = _outline(tmp_path, drawn, {"boundary": lambda boxes: []})
    assert template_findings(path, "npp_clkinv_2", t) == ["no prBoundary (235/4)"]


def test_boundary_in_two_pieces(tmp_path, t, drawn):
    path = _outline(tmp_path, drawn, {"boundary": added((3.0, 0.0, 3.46, 4.08))})
    found = template_findings(path, "npp_clkinv_2", t)
    assert len(found) == 1 and found[0].startswith("prBoundary is not one rectangle")


def test_finer_database_unit(tmp_path, t, drawn):
    layout = db.Layout()
    layout.read(str(drawn["npp_clkinv_2"]))
    layout.top_cell().transform(db.ICplxTrans(2.0))
    layout.dbu = 0.0005
    layout.write(str(tmp_path / "fine.gds"))
    assert template_findings(tmp_path / "fine.gds", "npp_clkinv_2", t) == []


# ---------------------------------------------------------------------------
# Template check: unreadable GDS
# ---------------------------------------------------------------------------
def test_gds_missing(tmp_path, t):
    with pytest.raises(QaError, match="no GDS"):
        edges.check(tmp_path / "absent.gds", "npp_clkinv_2", t)


@pytest.mark.parametrize("content", [GARBLED.read_bytes(), b"", b"HEADER 600\n"])
def test_gds_garbled(tmp_path, t, content):
    path = tmp_path / "bad.gds"
    path.write_bytes(content)
    with pytest.raises(QaError):
        edges.check(path, "npp_clkinv_2", t)


def test_gds_truncated(tmp_path, t, drawn):
    content = drawn["npp_clkinv_2"].read_bytes()
    path = tmp_path / "npp_clkinv_2.gds"
    path.write_bytes(content[:len(content) // 2])
    with pytest.raises(QaError, match="cannot read"):
        edges.check(path, "npp_clkinv_2", t)


def test_gds_without_the_cell(t, drawn):
    with pytest.raises(QaError, match="has no cell npp_clkinv_2"):
        edges.check(drawn["npp_dor4_1"], "npp_clkinv_2", t)


def test_unknown_kind(t, drawn):
    with pytest.raises(QaError):
        edges.check(drawn["npp_clkinv_2"], "npp_clkinv_2", t, kind="spare")


# ---------------------------------------------------------------------------
# Pin check: hand-written LEF cases
# ---------------------------------------------------------------------------
def _case(name, t, replace=()):
    text = (CASES / f"{name}.lef").read_text()
    for old, new in replace:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return {r.pin: r for r in access.check(macro.parse(text, name), t)}


def _points(result):
    return [(round(p.x / 1000, 3), round(p.y / 1000, 3)) for p in result.points]


def test_two_one_adjacent_and_third_point(t):
    found = _case("qa_points", t)
    assert (found["TWO"].passed, _points(found["TWO"])) == (True, [(0.23, 1.53), (0.69, 1.53)])
    assert (found["ONE"].passed, _points(found["ONE"])) == (False, [(1.61, 1.53)])
    assert (found["ADJACENT"].passed, _points(found["ADJACENT"])) == (False, [(2.53, 0.85), (2.53, 1.19)])
    assert found["ADJACENT"].finding == ("pin ADJACENT has 2 access points (2.530 0.850, 2.530 1.190), "
                                         "needs two that are not on adjacent tracks at one x")
    assert (found["THIRD"].passed, len(found["THIRD"].points)) == (True, 3)


def test_points_off_the_track_by_5_nm(t):
    found = _case("qa_off_track", t)
    assert found["ONTRACK"].passed and len(found["ONTRACK"].points) == 8
    assert found["YON"].passed and len(found["YON"].points) == 2
    for name in ("XOFF", "YOFF"):
        assert not found[name].passed
        assert found[name].finding == f"pin {name} has no access point on the track grid"


def test_rail_at_and_past_the_spacing(tmp_path, t):
    text = template.DEFAULT.read_text()
    assert text.count("met1_width = 0.48") == 1
    for width, kept in ((0.51, True), (0.52, False)):
        table = tmp_path / f"rails_{width}.toml"
        table.write_text(text.replace("met1_width = 0.48", f"met1_width = {width}"))
        assert bool(_case("qa_blocked", template.load(table))["LOW"].points) is kept


def test_each_orientation_is_tried(t):
    found = _case("qa_blocked", t)
    # LOW clears the rail only with the pad long in x, SIDE clears its OBS only with the pad long in y
    assert _points(found["LOW"]) == [(0.23, 0.51)]
    assert _points(found["SIDE"]) == [(1.15, 1.53)]
    assert _points(found["UNDER"]) == [(2.53, 1.53)]


def test_obs_at_and_past_the_spacing(t):
    assert _points(_case("qa_blocked", t)["UNDER"]) == [(2.53, 1.53)]
    assert _case("qa_blocked", t, [("2.300 1.785", "2.300 1.780")])["UNDER"].points == []
    assert _case("qa_blocked", t, [("1.405 1.300", "1.400 1.300")])["SIDE"].points == []


def test_pads_of_other_pins(t):
    found = _case("qa_neighbours", t)
    assert _points(found["A"]) == [(0.69, 1.53)]
    assert _points(found["B"]) == [(0.23, 2.21)]
    apart = _case("qa_neighbours", t, [("0.145 1.785 0.315 2.295", "0.145 2.125 0.315 2.635")])
    assert len(apart["A"].points) == 2 and len(apart["B"].points) == 2


def test_signal_pin_without_li1(t):
    text = (CASES / "qa_points.lef").read_text()
    start = text.index("PIN ONE")
    text = text[:start] + text[start:].replace("LAYER li1", "LAYER met1", 1)
    found = {r.pin: r for r in access.check(macro.parse(text), t)}
    assert not found["ONE"].passed and found["ONE"].finding == "pin ONE has no li1 shape"


@pytest.mark.parametrize("order", [1, -1])
def test_usable_pair_in_either_order(order):
    adjacent = [Point(230, 850, 2), Point(230, 1190, 3)]
    assert not access.usable_pair(adjacent[::order])
    assert access.usable_pair([*adjacent, Point(230, 1530, 4)][::order])
    assert access.usable_pair([Point(230, 850, 2), Point(690, 1190, 3)][::order])
    assert access.usable_pair([Point(230, 850, 2), Point(230, 1530, 4)][::order])
    assert not access.usable_pair([Point(230, 850, 2)])


# ---------------------------------------------------------------------------
# Pin check: unreadable LEF
# ---------------------------------------------------------------------------
def test_lef_missing(tmp_path):
    with pytest.raises(QaError, match="no LEF"):
        macro.read(tmp_path / "absent.lef", "npp_clkinv_2")


def test_lef_garbled_bytes():
    with pytest.raises(QaError):
        macro.read(GARBLED, "npp_clkinv_2")


def _garbled(old, new):
    text = (CASES / "qa_points.lef").read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text", [
    _garbled("END LIBRARY\n", ""),
    _garbled("END qa_points\nEND LIBRARY\n", ""),
    _garbled("    USE SIGNAL ;", "    USE SIGNAL ;\n    WIDGET 3 ;"),
    _garbled("RECT 0.145 1.445 0.775 1.615", "RECT 0.145 1.445 0.775"),
    _garbled("RECT 0.145 1.445 0.775 1.615", "RECT 0.145 1.445 0.775 x"),
    _garbled("RECT 0.145 1.445 0.775 1.615", "RECT 0.775 1.445 0.145 1.615"),
    _garbled("SIZE 3.680 BY 4.080 ;", ""),
    _garbled("MACRO qa_points", "MACRO"),
    "",
])
def test_lef_garbled_text(text):
    with pytest.raises(QaError):
        macro.parse(text)


def test_lef_of_another_cell(tmp_path):
    path = tmp_path / "npp_clkinv_2.lef"
    shutil.copy(CASES / "qa_points.lef", path)
    with pytest.raises(QaError, match="holds macro qa_points"):
        macro.read(path, "npp_clkinv_2")


# ---------------------------------------------------------------------------
# The qa command on a copy of the project
# ---------------------------------------------------------------------------
def _views(copy, *names):
    env = dict(os.environ, PYTHONPATH=str(copy))
    for name in names:
        subprocess.run([sys.executable, "-c", "import sys; from nipipe.build import views; views(sys.argv[1])",
                        name], cwd=copy, env=env, check=True, capture_output=True)


def test_command_clean(project):
    _views(project, "npp_clkinv_2", "npp_fill_1")
    result = nipipe(project, "qa", "npp_clkinv_2", "npp_fill_1")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["npp_clkinv_2: qa PASS (access points: A 8, Y 10)",
                                          "npp_fill_1: qa PASS (access points: no signal pins)"]


def test_command_finding(project):
    _views(project, "npp_clkinv_2", "npp_fill_1")
    gds = project / "build" / "gds" / "npp_clkinv_2.gds"
    edit(gds, gds, "npp_clkinv_2", {"nwell": moved("bottom", STEP)})
    result = nipipe(project, "qa", "npp_fill_1", "npp_clkinv_2")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0] == "npp_fill_1: qa PASS (access points: no signal pins)"
    assert lines[1].startswith("npp_clkinv_2: template: nwell is 0.000 2.215 1.840 4.270")
    assert lines[2] == "npp_clkinv_2: qa FAIL, 1 finding (access points: A 8, Y 10)"


@pytest.mark.parametrize("order", [1, -1])
def test_command_keeps_the_worst_status(project, order):
    _views(project, "npp_clkinv_2", "npp_fill_1")
    gds = project / "build" / "gds" / "npp_clkinv_2.gds"
    edit(gds, gds, "npp_clkinv_2", {"nwell": moved("bottom", STEP)})
    assert nipipe(project, "qa", *["npp_fill_1", "npp_clkinv_2"][::order]).returncode == 1
    (project / "build" / "gds" / "npp_fill_1.gds").unlink()
    result = nipipe(project, "qa", *["npp_fill_1", "npp_clkinv_2"][::order])
    assert result.returncode == 2
    assert "npp_clkinv_2: qa FAIL, 1 finding" in result.stdout
    assert "npp_fill_1: qa cannot run: no GDS" in result.stderr


def test_command_unknown_cell(project):
    result = nipipe(project, "qa", "npp_clkinv_2", "npp_nand9_1")
    assert result.returncode == 2
    assert result.stdout == "" and result.stderr.strip() == "nipipe qa: unknown cell npp_nand9_1"


def test_command_needs_a_cell(project):
    assert nipipe(project, "qa").returncode == 2


def test_command_missing_gds(project):
    result = nipipe(project, "qa", "npp_clkinv_2")
    assert result.returncode == 2
    assert "npp_clkinv_2: qa cannot run: no GDS" in result.stderr


@pytest.mark.parametrize("damage", ["garbled", "missing", "other"])
def test_command_bad_lef(project, damage):
    _views(project, "npp_clkinv_2")
    path = project / "build" / "lef" / "npp_clkinv_2.lef"
    if damage == "garbled":
        shutil.copy(GARBLED, path)
    elif damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("PIN Y", "PIN Z").replace("END Y", "END Z"))
    result = nipipe(project, "qa", "npp_clkinv_2")
    assert result.returncode == 2, result.stdout + result.stderr
    assert "npp_clkinv_2: qa cannot run:" in result.stderr


# ---------------------------------------------------------------------------
# nipipe build runs the QA; signoff itself is left out of these runs
# ---------------------------------------------------------------------------
BUILD_WITHOUT_SIGNOFF = """
import subprocess, sys
from nipipe import build
real = subprocess.run
def run(command, *args, **kwargs):
    if command[0] == "signoff":
        print("signoff left out:", " ".join(command[:2]))
        return subprocess.CompletedProcess(command, 0)
    return real(command, *args, **kwargs)
build.subprocess.run = run
sys.exit(build.build(sys.argv[1]))
"""


def _build(copy, cell):
    env = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, "-c", BUILD_WITHOUT_SIGNOFF, cell], cwd=copy, env=env,
                          capture_output=True, text=True)


def _patched(copy):
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / "pin_off_grid.patch")], cwd=copy, check=True,
                   capture_output=True)


def test_build_runs_the_qa(project):
    result = _build(project, "npp_clkinv_2")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["npp_clkinv_2: qa PASS (access points: A 8, Y 10)",
                                          "signoff left out: signoff extract", "signoff left out: signoff run"]


def test_build_fails_on_a_qa_finding_and_keeps_the_views(project):
    _patched(project)
    result = _build(project, "npp_clkinv_2")
    assert result.returncode == 1
    assert result.stdout.splitlines()[0] == "npp_clkinv_2: pins: pin A has no access point on the track grid"
    assert "the own QA failed" in result.stderr
    assert (project / "build" / "gds" / "npp_clkinv_2.gds").is_file()
    assert "RECT 0.150 0.765 0.330 3.315" in (project / "build" / "lef" / "npp_clkinv_2.lef").read_text()


# ---------------------------------------------------------------------------
# The planted fault pin_off_grid, as its [[fault]] entry runs it
# ---------------------------------------------------------------------------
SAYS = "pin A has no access point on the track grid"


@pytest.mark.parametrize("planted", [False, True])
def test_fault_pin_off_grid(project, planted):
    shutil.copytree(FAULTS, project / "tests" / "faults")
    if (ROOT / ".venv").is_dir():
        (project / ".venv").symlink_to(ROOT / ".venv")
    if planted:
        _patched(project)
    draw = subprocess.run(["sh", "tests/faults/redraw.sh", "npp_clkinv_2"], cwd=project,
                          capture_output=True, text=True)
    assert draw.returncode == 0, draw.stdout + draw.stderr
    command = subprocess.run(["sh", "tests/faults/qa.sh", "npp_clkinv_2"], cwd=project,
                             capture_output=True, text=True)
    assert command.returncode == (1 if planted else 0), command.stdout + command.stderr
    assert (SAYS in command.stdout) is planted
