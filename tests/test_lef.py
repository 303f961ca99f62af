# ---------------------------------------------------------------------------
# test_lef.py  Site LEF and the Magic LEF writer
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT
from nipipe import template
from nipipe.layout.layers import LAYERS
from nipipe.views import lef

KIT_CELL = "sky130_fd_sc_hd__inv_1"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
GARBLED = ROOT / "tests" / "cases" / "lef_garbled.bin"


@pytest.fixture(scope="module")
def t():
    return template.load()


# ---------------------------------------------------------------------------
# A kit cell as a runtime GDS, with its .subckt ports
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def kit_cell(tmp_path_factory):
    library = db.Layout()
    library.read(str(KIT / "gds" / "sky130_fd_sc_hd.gds"))
    layout = db.Layout()
    layout.dbu = library.dbu
    top = layout.create_cell(KIT_CELL)
    top.copy_tree(library.cell(KIT_CELL))

    # the kit marks its outline on 236/0; the writer takes the prBoundary
    outline = top.bbox_per_layer(layout.layer(236, 0))
    top.shapes(layout.layer(*LAYERS["boundary"])).insert(outline)
    gds = tmp_path_factory.mktemp("kit") / f"{KIT_CELL}.gds"
    layout.write(str(gds))

    spice = (KIT / "spice" / "sky130_fd_sc_hd.spice").read_text().splitlines()
    names = next(line.split()[2:] for line in spice if line.split()[:2] == [".subckt", KIT_CELL])
    kinds = {"A": ("input", "signal"), "Y": ("output", "signal"), "VGND": ("inout", "ground"),
             "VNB": ("inout", "ground"), "VPB": ("inout", "power"), "VPWR": ("inout", "power")}
    return gds, [(name, *kinds[name]) for name in names]


def pins(path):
    return [pin.name for pin in lef.parse(Path(path).read_text()).pins]


# ---------------------------------------------------------------------------
# Site
# ---------------------------------------------------------------------------
def test_site(tmp_path, t):
    out = tmp_path / "site.lef"
    lef.write_site(out, t)
    words = [line.split() for line in out.read_text().splitlines() if line.strip()]
    assert ["VERSION", "5.8", ";"] in words
    assert ["SITE", t.site.name] in words
    assert ["CLASS", "CORE", ";"] in words
    assert ["SYMMETRY", "Y", ";"] in words
    assert ["SIZE", f"{t.site.width:.3f}", "BY", f"{t.site.height:.3f}", ";"] in words
    assert not any(line[0] == "MACRO" for line in words)


def test_site_command(project, t):
    env = dict(os.environ, PYTHONPATH=str(project))
    run = subprocess.run([sys.executable, "-m", "nipipe.views.lef", "site"], cwd=project, env=env,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert (project / "lef" / f"{t.site.name}.lef").read_text() == lef.site_text(t)


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def test_pin_order_follows_ports(tmp_path, t, kit_cell):
    gds, ports = kit_cell
    for order in (ports, ports[::-1]):
        out = tmp_path / f"{KIT_CELL}.lef"
        lef.write_cell(KIT_CELL, gds, order, out, t)
        assert pins(out) == [name for name, _, _ in order]

    macro = lef.parse(out.read_text())
    for pin in macro.pins:
        if pin.use == "SIGNAL":
            assert "ANTENNAGATEAREA" in pin.keys and "ANTENNADIFFAREA" in pin.keys
    assert {pin.name: pin.layers() for pin in macro.pins}["VNB"] == {"pwell"}


def test_missing_port_fails_and_keeps_the_old_file(tmp_path, t, kit_cell):
    gds, ports = kit_cell
    out = tmp_path / f"{KIT_CELL}.lef"
    out.write_text("good\n")
    with pytest.raises(lef.LefError, match="port B is not in the written LEF"):
        lef.write_cell(KIT_CELL, gds, [*ports, ("B", "input", "signal")], out, t)
    assert out.read_text() == "good\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == [out.name]


def test_missing_gds_fails(tmp_path, t, kit_cell):
    _, ports = kit_cell
    with pytest.raises(lef.LefError, match="no GDS"):
        lef.write_cell(KIT_CELL, tmp_path / "absent.gds", ports, tmp_path / "out.lef", t)
    assert not (tmp_path / "out.lef").exists()


def test_garbled_gds_fails(tmp_path, t, kit_cell):
    _, ports = kit_cell
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.write_cell(KIT_CELL, GARBLED, ports, tmp_path / "out.lef", t)
    assert not (tmp_path / "out.lef").exists()


@pytest.mark.parametrize("bad", [("A", "input", "signal"), ("B", "sideways", "signal"),
                                 ("B", "input", "reset"), ("B;quit", "input", "signal")])
def test_bad_port_list_fails(tmp_path, t, kit_cell, bad):
    gds, ports = kit_cell
    with pytest.raises(lef.LefError):
        lef.write_cell(KIT_CELL, gds, [*ports, bad], tmp_path / "out.lef", t)


def test_magic_script_error_fails(tmp_path, t, kit_cell, monkeypatch):
    gds, ports = kit_cell
    monkeypatch.setattr(lef, "_script", lambda *args: "error boom\n")
    with pytest.raises(lef.LefError, match="boom"):
        lef.write_cell(KIT_CELL, gds, ports, tmp_path / "out.lef", t)
    assert not (tmp_path / "out.lef").exists()


@pytest.mark.parametrize("line", ["PATH 0.1 0.1 0.5 0.1 ;", "VIA 0.2 0.2 L1M1_PR ;"])
def test_path_or_via_geometry_fails(line):
    text = (ROOT / "lef" / "npp_clkinv_2.lef").read_text()
    first = text.index("LAYER li1 ;") + len("LAYER li1 ;")
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.parse(text[:first] + "\n        " + line + text[first:], "npp_clkinv_2")


# ---------------------------------------------------------------------------
# Classes and pin uses of the library
# ---------------------------------------------------------------------------
def test_class_is_written(tmp_path, t, kit_cell):
    gds, ports = kit_cell
    out = tmp_path / f"{KIT_CELL}.lef"
    lef.write_cell(KIT_CELL, gds, ports, out, t, "CORE WELLTAP")
    assert lef.parse(out.read_text()).properties["CLASS"] == "CORE WELLTAP"


def test_committed_classes():
    from nipipe.layout import cells
    for name in cells.CELLS:
        macro = lef.parse((ROOT / "lef" / f"{name}.lef").read_text(), name)
        assert macro.properties["CLASS"] == cells.LEF_CLASSES.get(name, lef.CELL_CLASS), name
    assert cells.LEF_CLASSES["npp_tap_1"] == "CORE WELLTAP"
    assert {cells.LEF_CLASSES[name] for name in ("npp_fill_1", "npp_fill_2")} == {"CORE SPACER"}


def test_only_clock_inputs_are_clock_pins():
    # A CLOCK output made OpenROAD's eliminate_dead_logic drop the whole of
    # cla8, whose port and rail inverters are npp_clkinv_2 on data nets.
    from nipipe.layout import cells
    for name in cells.CELLS:
        macro = lef.parse((ROOT / "lef" / f"{name}.lef").read_text(), name)
        clocks = [pin.name for pin in macro.pins if pin.use == "CLOCK"]
        assert clocks in ([], ["CLK"]), name
