# ---------------------------------------------------------------------------
# test_cells.py  Drawn cells follow the rule table
# ---------------------------------------------------------------------------
import klayout.db as db
import pytest

from nipipe import template
from nipipe.layout import cells
from nipipe.layout.layers import index

ROOT = template.ROOT


def _read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def _bbox(layout, cell, layer):
    region = db.Region(cell.shapes(index(layout, layer)))
    return region.bbox().to_dtype(layout.dbu)


def test_site_height_follows_the_table(tmp_path):
    text = (ROOT / "template" / "npp.toml").read_text()
    taller = (text.replace("height = 4.08", "height = 4.42")
                  .replace("nwell = [2.21, 4.27]", "nwell = [2.21, 4.61]")
                  .replace("psdm  = [1.87, 4.27]", "psdm  = [1.87, 4.61]"))
    table = tmp_path / "npp.toml"
    table.write_text(taller)
    assert template.load(table).site.height == pytest.approx(4.42)

    path = cells.draw("npp_clkinv_2", tmp_path / "npp_clkinv_2.gds", table=table)
    layout, cell = _read(path, "npp_clkinv_2")
    assert _bbox(layout, cell, "boundary").height() == pytest.approx(4.42)
    assert _bbox(layout, cell, "met1").top == pytest.approx(4.42 + 0.24)


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_cell_fits_its_sites(tmp_path, name):
    t = template.load()
    path = cells.draw(name, tmp_path / f"{name}.gds")
    layout, cell = _read(path, name)
    boundary = _bbox(layout, cell, "boundary")
    sites = boundary.width() / t.site.width
    assert sites == pytest.approx(round(sites))
    assert boundary.height() == pytest.approx(t.site.height)
    assert _bbox(layout, cell, "standardc") == boundary


@pytest.mark.parametrize("layer", ["lvtn", "hvtp"])
def test_vt_pieces_reach_the_edge_or_stop_short(tmp_path, layer):
    t = template.load()
    path = cells.draw("npp_dor4_1", tmp_path / "npp_dor4_1.gds")
    layout, cell = _read(path, "npp_dor4_1")
    width = _bbox(layout, cell, "boundary").width()
    pieces = list(db.Region(cell.shapes(index(layout, layer))).merged().each())
    assert pieces
    for piece in pieces:
        box = piece.bbox().to_dtype(layout.dbu)
        for gap in (box.left, width - box.right):
            assert gap == pytest.approx(0) or gap >= t.edges.vt_inset - 1e-9
        band = getattr(t.bands, layer)
        assert (box.bottom, box.top) == pytest.approx(band)


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(KeyError):
        cells.draw("npp_nand9_1", tmp_path / "x.gds")


# ---------------------------------------------------------------------------
# Vt piece completion just inside and just past each limit
# ---------------------------------------------------------------------------
from nipipe.layout.builder import Builder  # noqa: E402


def _pieces(boxes):
    b = Builder("probe", 8)
    low, high = b.t.bands.lvtn
    for x1, x2 in boxes:
        b.rect("lvtn", x1, low, x2, high)
    b.finish()
    region = db.Region(b.top.shapes(index(b.layout, "lvtn"))).merged()
    return sorted((round(p.bbox().left * 0.001, 3), round(p.bbox().right * 0.001, 3)) for p in region.each())


def test_piece_inside_the_inset_reaches_the_edge():
    assert _pieces([(0.375, 1.5)]) == [(0.0, 1.5)]
    assert _pieces([(2.0, 3.305)]) == [(2.0, 3.68)]


def test_piece_at_the_inset_stays():
    assert _pieces([(0.38, 1.5)]) == [(0.38, 1.5)]
    assert _pieces([(2.0, 3.3)]) == [(2.0, 3.3)]


def test_pieces_closer_than_the_spacing_merge():
    assert _pieces([(0.5, 1.0), (1.375, 2.0)]) == [(0.5, 2.0)]
    assert _pieces([(0.5, 1.0), (1.38, 2.0)]) == [(0.5, 1.0), (1.38, 2.0)]
