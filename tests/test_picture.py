# ---------------------------------------------------------------------------
# test_picture.py  Tests of the layout pictures
# ---------------------------------------------------------------------------
import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from nipipe.views import picture

ROOT = Path(__file__).resolve().parent.parent


def small_gds(folder, cell):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(65, 20)).insert(db.Box(200, 400, 800, 1200))
    top.shapes(layout.layer(66, 20)).insert(db.Box(425, 200, 575, 1400))
    top.shapes(layout.layer(67, 20)).insert(db.Box(0, -85, 1000, 85))
    top.shapes(layout.layer(67, 5)).insert(db.Text("VGND", db.Trans(500, 0)))
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


def test_missing_gds_exits_2():
    run = subprocess.run([sys.executable, "-m", "nipipe.views.picture", "npp_nocell"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and "npp_nocell.gds" in lines[0]


def test_missing_gds_writes_nothing(tmp_path):
    small_gds(tmp_path, "npp_one")
    out = tmp_path / "pictures"
    assert picture.main(["npp_one", "npp_nocell"], gds_dir=tmp_path, out_dir=out) == 2
    assert not out.exists()


def test_small_gds_gives_png(tmp_path):
    small_gds(tmp_path, "npp_one")
    out = tmp_path / "pictures"
    assert picture.main([], gds_dir=tmp_path, out_dir=out) == 0

    png = out / "npp_one.png"
    assert [path.name for path in out.iterdir()] == ["npp_one.png"]
    data = png.read_bytes()
    assert len(data) > 0 and data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert height == picture.HEIGHT and width > 0
