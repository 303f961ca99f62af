# ---------------------------------------------------------------------------
# test_library_lef.py  Library LEF: merge, failures, OpenROAD reading
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT
from nipipe.views import library, macro

LEF = ROOT / "lef"
LIBRARY = LEF / "npp.lef"
CASES = ROOT / "tests" / "cases"

KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
PLATFORM = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hd"
TECH_LEFS = {"kit": KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef",
             "platform": PLATFORM / "lef" / "sky130_fd_sc_hd.tlef"}


def makefile_cells():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    found = re.search(r"^CELLS\s*=(.*)$", text, re.M)
    assert found, "no CELLS in the Makefile"
    return found.group(1).split()


CELLS = makefile_cells()


def merge(folder, out, *cells):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "nipipe.views.library", "--lef", str(folder),
                           "--out", str(out), *cells], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.fixture
def folder(tmp_path):
    copy = tmp_path / "lef"
    copy.mkdir()
    for cell in [*CELLS, "npp_site"]:
        shutil.copy(LEF / f"{cell}.lef", copy)
    return copy


def fails(folder, *cells, names):
    """Runs a merge that must fail, and checks that the old output is left alone."""
    out = folder.parent / "npp.lef"
    out.write_text("previous\n")
    run = merge(folder, out, *cells)
    assert run.returncode == 2, run.stdout + run.stderr
    assert names in run.stderr, run.stderr
    assert out.read_text() == "previous\n"
    assert sorted(path.name for path in folder.parent.iterdir()) == ["lef", "npp.lef"]
    return run.stderr


def macro_text(text, cell):
    blocks = re.findall(rf"^MACRO {cell}\n.*?^END {cell}\n", text, re.M | re.S)
    assert len(blocks) == 1, f"{cell} is in the library LEF {len(blocks)} times"
    return blocks[0]


def regions_equal(first, second):
    return all((first.get(layer, db.Region()) ^ second.get(layer, db.Region())).is_empty()
               for layer in set(first) | set(second))


# ---------------------------------------------------------------------------
# Committed library LEF
# ---------------------------------------------------------------------------
def test_committed_library_is_the_merge(tmp_path):
    run = merge(LEF, tmp_path / "npp.lef", *CELLS)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "npp.lef").read_text() == LIBRARY.read_text(), \
        "lef/npp.lef is stale: run the merge on lef/ again"


def test_every_cell_once_with_its_size_and_pins():
    text = LIBRARY.read_text()
    assert re.findall(r"^MACRO (\S+)$", text, re.M) == CELLS
    assert text.index("\nSITE npp_site\n") < text.index("\nMACRO ")

    for cell in CELLS:
        merged = macro.parse(macro_text(text, cell) + "END LIBRARY\n", f"npp.lef {cell}")
        own = macro.read(LEF / f"{cell}.lef", cell)
        assert (merged.name, merged.width, merged.height) == (own.name, own.width, own.height)
        assert merged.properties == own.properties
        assert [(p.name, p.use, p.keys) for p in merged.pins] == [(p.name, p.use, p.keys) for p in own.pins]
        for ours, theirs in zip(merged.pins, own.pins):
            assert regions_equal(ours.shapes, theirs.shapes), f"{cell} pin {ours.name}"
        assert regions_equal(merged.obstructions, own.obstructions), f"{cell} OBS"


def test_cells_follow_the_given_order(folder, tmp_path):
    for cells in (["npp_tap_1", "npp_dor4_1"], ["npp_dor4_1", "npp_tap_1"]):
        out = tmp_path / "npp.lef"
        run = merge(folder, out, *cells)
        assert run.returncode == 0, run.stderr
        assert re.findall(r"^MACRO (\S+)$", out.read_text(), re.M) == cells


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------
def test_missing_cell_lef(folder):
    (folder / "npp_dp_1.lef").unlink()
    fails(folder, *CELLS, names=str(folder / "npp_dp_1.lef"))


@pytest.mark.parametrize("case", ["lef_truncated.lef", "lef_bad_rect.lef", "lef_garbled.bin"])
def test_garbled_cell_lef(folder, case):
    cell = "npp_clkinv_2" if case == "lef_bad_rect.lef" else "npp_dor4_1"
    shutil.copy(CASES / case, folder / f"{cell}.lef")
    fails(folder, *CELLS, names=str(folder / f"{cell}.lef"))


def test_cell_lef_without_end_library(folder):
    path = folder / "npp_dg_1.lef"
    text = path.read_text().rstrip()
    assert text.endswith("\nEND LIBRARY")
    path.write_text(text[:-len("END LIBRARY")])
    fails(folder, *CELLS, names=str(path))


def test_cell_named_twice(folder):
    assert "named twice" in fails(folder, *CELLS, "npp_dor4_1", names="npp_dor4_1")


def test_two_lefs_with_one_macro(folder):
    shutil.copy(folder / "npp_tap_1.lef", folder / "npp_tap_2.lef")
    fails(folder, "npp_tap_1", "npp_tap_2", names=str(folder / "npp_tap_2.lef"))


def test_macro_on_another_site(folder):
    path = folder / "npp_dg_1.lef"
    text = path.read_text()
    assert text.count("SITE npp_site ;") == 1
    path.write_text(text.replace("SITE npp_site ;", "SITE other_site ;"))
    assert "other_site" in fails(folder, *CELLS, names=str(path))


def test_cell_lef_with_another_divider(folder):
    path = folder / "npp_dp_1.lef"
    text = path.read_text()
    assert text.count('DIVIDERCHAR "/" ;') == 1
    path.write_text(text.replace('DIVIDERCHAR "/" ;', 'DIVIDERCHAR ":" ;'))
    fails(folder, *CELLS, names=str(path))


def test_missing_site_lef(folder):
    (folder / "npp_site.lef").unlink()
    fails(folder, *CELLS, names=str(folder / "npp_site.lef"))


@pytest.mark.parametrize("old, new", [
    ("  SIZE 0.460 BY 4.080 ;\n", ""),
    ("  CLASS CORE ;\n", "  CLASS CORE ;\n  CLASS CORE ;\n"),
    ("END LIBRARY\n", ""),
    ("END npp_site\n", "END npp_site\nMACRO npp_site\n"),
])
def test_garbled_site_lef(folder, old, new):
    path = folder / "npp_site.lef"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    fails(folder, *CELLS, names=str(path))


def test_no_cells():
    run = merge(LEF, "/nonexistent/npp.lef")
    assert run.returncode == 2 and "CELL" in run.stderr


# ---------------------------------------------------------------------------
# Read-back of the written file
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def merged():
    return library.merge(LEF, CELLS)


def swap_first_two(text):
    head, *blocks = text.split("\nMACRO ")
    blocks[-1], _ = blocks[-1].split("\n\nEND LIBRARY\n")
    blocks[0], blocks[1] = blocks[1], blocks[0]
    return "\nMACRO ".join([head, *blocks]) + "\n\nEND LIBRARY\n"


def drop_last(text):
    return text[:text.rindex("\nMACRO ")] + "\nEND LIBRARY\n"


@pytest.mark.parametrize("change, message", [
    (swap_first_two, "holds macros"),
    (drop_last, "KLayout reads macros"),
    (lambda text: text.replace("RECT 0.145 1.445 0.775 1.615", "RECT 0.145 1.445 0.780 1.615", 1),
     "npp_dor4_1 differs"),
    (lambda text: text.replace("RECT 0.145 1.445 0.775 1.615", "RECT 0.145 1.445 0.775", 1),
     "KLayout cannot read"),
    (lambda text: text.replace("SITE npp_site\n", "SITE other_site\n", 1), "KLayout cannot read"),
    (lambda text: text.replace("SITE npp_site\n", "SITE other_site\n", 1)
     .replace("END npp_site\n", "END other_site\n", 1), "the site is not npp_site"),
    (lambda text: text.replace("  SIZE 0.460 BY 4.080 ;\n", "", 1), "site npp_site has no SIZE"),
])
def test_read_back_catches_a_bad_file(tmp_path, merged, change, message):
    text, site, macros = merged
    changed = change(text)
    assert changed != text
    path = tmp_path / "npp.lef"
    path.write_text(changed)
    with pytest.raises(library.LibraryError, match=message):
        library.check_written(path, changed, site, macros)


def test_read_back_catches_a_short_write(tmp_path, merged):
    text, site, macros = merged
    path = tmp_path / "npp.lef"
    path.write_text(text[:-1])
    with pytest.raises(library.LibraryError, match="does not hold the text"):
        library.check_written(path, text, site, macros)


def test_read_back_passes_the_merge(tmp_path, merged):
    text, site, macros = merged
    path = tmp_path / "npp.lef"
    path.write_text(text)
    library.check_written(path, text, site, macros)


# ---------------------------------------------------------------------------
# OpenROAD
# ---------------------------------------------------------------------------
def openroad_reads(tmp_path, tech_lef, library_lef):
    """OpenROAD's masters and sites after reading the two LEFs, and its warnings."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    if not tech_lef.is_file():
        pytest.fail(f"no tech LEF at {tech_lef}")
    script = tmp_path / "read.tcl"
    script.write_text("\n".join([
        f"read_lef {tech_lef}",
        f"read_lef {library_lef}",
        "set db [ord::get_db]",
        f"foreach name {{{' '.join(CELLS)}}} {{",
        "  set master [$db findMaster $name]",
        '  if {$master == "NULL"} { puts "MISSING $name"; continue }',
        "  set site [$master getSite]",
        '  if {$site == "NULL"} { set site_name none } else { set site_name [$site getName] }',
        '  puts "MASTER $name [$master getWidth] [$master getHeight] $site_name"',
        "}",
        "foreach lib [$db getLibs] {",
        '  foreach site [$lib getSites] { puts "SITE [$site getName] [$site getWidth] [$site getHeight]" }',
        "}",
        'puts "DONE"',
        ""]))
    run = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)],
                         cwd=tmp_path, capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "DONE" in run.stdout.splitlines(), output[-2000:]
    masters = {words[1]: words[2:] for words in map(str.split, run.stdout.splitlines())
               if words[:1] == ["MASTER"]}
    missing = [line.split()[1] for line in run.stdout.splitlines() if line.startswith("MISSING ")]
    sites = {words[1]: words[2:] for words in map(str.split, run.stdout.splitlines())
             if words[:1] == ["SITE"]}
    complaints = [line for line in output.splitlines() if line.startswith(("[WARNING", "[ERROR", "Error"))]
    return masters, missing, sites, complaints


@pytest.mark.parametrize("tech", sorted(TECH_LEFS))
def test_openroad_reads_the_library(tmp_path, tech):
    masters, missing, sites, complaints = openroad_reads(tmp_path, TECH_LEFS[tech], LIBRARY)
    assert complaints == []
    assert missing == []
    assert sites["npp_site"] == ["460", "4080"]
    for cell in CELLS:
        own = macro.read(LEF / f"{cell}.lef", cell)
        assert masters[cell] == [str(own.width), str(own.height), "npp_site"], cell


def test_openroad_warns_of_a_site_after_the_macros(tmp_path):
    text = LIBRARY.read_text()
    site = re.search(r"^SITE npp_site\n.*?^END npp_site\n", text, re.M | re.S).group(0)
    late = tmp_path / "late.lef"
    late.write_text(text.replace(site, "").replace("END LIBRARY\n", site + "\nEND LIBRARY\n"))
    masters, missing, sites, complaints = openroad_reads(tmp_path, TECH_LEFS["kit"], late)
    assert any("unknown site npp_site" in line for line in complaints), complaints
    assert all(found[2] == "none" for found in masters.values())


def test_a_failed_read_back_keeps_the_previous_file(tmp_path, monkeypatch):
    out = tmp_path / "npp.lef"
    out.write_text("previous\n")

    def refuse(path, text, site, macros):
        assert path.suffix == ".lef" and path.read_text() == text
        raise library.LibraryError("read-back refused")

    monkeypatch.setattr(library, "check_written", refuse)
    with pytest.raises(library.LibraryError, match="read-back refused"):
        library.write(ROOT / "lef", ["npp_tap_1"], out)
    assert out.read_text() == "previous\n"
    assert [path.name for path in tmp_path.iterdir()] == ["npp.lef"]
