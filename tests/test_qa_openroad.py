# ---------------------------------------------------------------------------
# test_qa_openroad.py  Pin check beside OpenROAD's pin access analysis
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from nipipe import template
from nipipe.layout import cells
from nipipe.qa import access
from nipipe.views import lef, macro

KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
TECH_LEF = KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef"
SCRIPT = ROOT / "tests" / "cases" / "pin_access.py"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def t():
    return template.load()


def openroad(t, lef_path, cell, folder):
    """OpenROAD's access points per pin, in database units, or its one-line failure."""
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    if not TECH_LEF.is_file():
        pytest.fail(f"no tech LEF at {TECH_LEF}")
    site = folder / "site.lef"
    lef.write_site(site, t)
    tracks = t.tracks
    run = subprocess.run(["openroad", "-python", "-no_init", "-threads", "1", str(SCRIPT),
                          "--lef", str(TECH_LEF), "--lef", str(site), "--lef", str(lef_path), "--cell", cell,
                          "--li1", str(tracks.li1_first), str(tracks.li1_pitch),
                          "--met1", str(tracks.met1_first), str(tracks.met1_pitch)],
                         cwd=folder, capture_output=True, text=True)
    if run.returncode:
        reason = [line for line in run.stderr.splitlines() if line.startswith(("pin_access:", "SystemExit"))]
        return None, (reason or run.stderr.splitlines()[-1:] or ["no output"])[-1]
    points = {}
    done = None
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["AP"]:
            points.setdefault(words[1], set()).add((int(words[2]), int(words[3])))
        elif words[:1] == ["DONE"]:
            done = int(words[1])
    assert done is not None and done == sum(len(found) for found in points.values()), run.stdout[-2000:]
    return points, None


def on_grid(t, found, width):
    grid = {(p.x, p.y) for p in access.grid(t, width)}
    return {pin: points & grid for pin, points in found.items()}


# OpenROAD adds points off the grid (half-track and centre points) when a pin has few on it,
# and the pin check looks at the grid only, so only OpenROAD's points on the grid are compared.
def compare(t, lef_path, cell, folder):
    """Both sets of met1 access points on the track grid, per signal pin."""
    read = macro.read(lef_path, cell)
    ours = {r.pin: {(p.x, p.y) for p in r.points} for r in access.check(read, t)}
    theirs, failure = openroad(t, lef_path, cell, folder)
    assert failure is None, failure
    theirs = on_grid(t, theirs, read.width)
    return ours, {pin: theirs.get(pin, set()) for pin in ours}


# ---------------------------------------------------------------------------
# Drawn cells
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["npp_clkinv_2", pytest.param("npp_dor4_1", marks=pytest.mark.xfail(
    strict=True, reason=(
        "OpenROAD also gives Y the on-track points (3.91, 2.89), (3.91, 3.23) and (4.83, 1.19) "
        "and more, where the mcon hangs 10 to 30 nm out of the li1 of Y, whose columns of the "
        "four-finger pull-up stand off the li1 tracks, and the li1 of its via covers that, while "
        "the pin check wants the mcon inside the pin, as in the qa_off_track case")))])
def test_drawn_cell_matches_openroad(tmp_path, t, name):
    gds = cells.draw(name, tmp_path / f"{name}.gds")
    out = tmp_path / f"{name}.lef"
    lef.write_cell(name, gds, [tuple(pin) for pin in cells.CELLS[name].pins], out, t)
    ours, theirs = compare(t, out, name, tmp_path)
    assert all(ours.values())
    assert ours == theirs


# ---------------------------------------------------------------------------
# Hand-written cases
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", [
    "qa_points",
    "qa_blocked",
    pytest.param("qa_off_track", marks=pytest.mark.xfail(strict=True, reason=(
        "OpenROAD gives XOFF and YOFF their on-track points: the li1 of its via covers the 5 nm by "
        "which the mcon hangs out of the pin, while the pin check wants the mcon inside the pin's li1"))),
    pytest.param("qa_neighbours", marks=pytest.mark.xfail(strict=True, reason=(
        "OpenROAD judges each pin alone and keeps A at 0.23 1.53 and B at 0.23 1.87, whose pads are "
        "0.11 apart; the pin check drops a point that another pin's pad could come too near"))),
])
def test_case_matches_openroad(tmp_path, t, name):
    ours, theirs = compare(t, CASES / f"{name}.lef", name, tmp_path)
    assert ours == theirs


def test_obs_past_the_spacing_blinds_both(tmp_path, t):
    text = (CASES / "qa_blocked.lef").read_text()
    assert text.count("1.405 1.300") == 1
    path = tmp_path / "qa_blocked.lef"
    path.write_text(text.replace("1.405 1.300", "1.400 1.300"))
    ours = {r.pin: r.points for r in access.check(macro.read(path, "qa_blocked"), t)}
    assert ours["SIDE"] == []
    theirs, failure = openroad(t, path, "qa_blocked", tmp_path)
    assert theirs is None and re.search(r"no access point for pin SIDE\b", failure), failure
