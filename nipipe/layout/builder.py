# ---------------------------------------------------------------------------
# builder.py  Assembles a flat cell from npp PCells and wires
# ---------------------------------------------------------------------------
import os
from pathlib import Path

import klayout.db as db

from nipipe.layout import pcells
from nipipe.layout.layers import add, box, index, label, um


def _join(values):
    return ",".join(f"{v:.4f}" for v in values)


class Builder:
    def __init__(self, name, sites, kind="logic", table=None):
        self.library = pcells.library()
        self.table_path = str(table) if table else ""
        self.t = pcells.rules(self.table_path or None)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.sites = sites
        self.width = sites * self.t.site.width
        self.height = self.t.site.height
        self.place("Frame", sites=sites, kind=kind)

    # ---------------------------------------------------------------------------
    # PCell instances
    # ---------------------------------------------------------------------------
    def place(self, pcell, **params):
        params.setdefault("table", self.table_path)
        variant = self.layout.create_cell(pcell, "npp", params)
        if variant is None:
            raise RuntimeError(f"PCell {pcell} is not in library npp")
        self.top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))

    def mos(self, polarity, vt, w, contacts, y0=None, l=None, licons=None, poly_low=None, poly_high=None,
            gates=None):
        r = self.t.rules
        if y0 is None:
            y0 = self.t.bands.ndiff[0] if polarity == "n" else self.t.bands.pdiff[1] - w
        params = dict(polarity=polarity, vt=vt, w=w, l=l or r.device_l_min, y0=y0,
                      contacts=_join(contacts))
        if licons:
            params["licons"] = ",".join(licons)
        if gates:
            params["gates"] = _join(gates)
        if poly_low:
            params["poly_low"] = _join(poly_low)
        if poly_high:
            params["poly_high"] = _join(poly_high)
        self.place("Mos", **params)
        return list(gates) if gates else [(a + b) / 2 for a, b in zip(contacts, contacts[1:])]

    def pad(self, x, y, wide=False, cover="x"):
        self.place("PolyContact", x=x, y=y, wide=wide, cover=cover)

    def tap(self, x, well):
        self.place("Tap", x=x, well=well)

    def port(self, net, x1, y1, x2, y2, layer="li1"):
        self.place("Port", net=net, layer=layer, box=_join((x1, y1, x2, y2)))

    # ---------------------------------------------------------------------------
    # Plain shapes
    # ---------------------------------------------------------------------------
    def label(self, text, x, y, layer="li1_label"):
        label(self.top, layer, text, x, y)

    def rect(self, layer, x1, y1, x2, y2):
        add(self.top, layer, x1, y1, x2, y2)

    def li1(self, x1, y1, x2, y2):
        self.rect("li1", x1, y1, x2, y2)

    def poly(self, x1, y1, x2, y2):
        self.rect("poly", x1, y1, x2, y2)

    def vline(self, layer, x, y1, y2, width=None):
        width = width or (self.t.rules.poly_width if layer == "poly" else self.t.rules.li1_width)
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def hline(self, layer, y, x1, x2, width=None):
        width = width or (self.t.rules.poly_width if layer == "poly" else self.t.rules.li1_width)
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    # ---------------------------------------------------------------------------
    # Finish: flatten, complete the Vt pieces, write
    # ---------------------------------------------------------------------------
    def _vt_pieces(self, name):
        t = self.t
        layer = index(self.layout, name)
        region = db.Region(self.top.shapes(layer))
        self.top.shapes(layer).clear()
        if region.is_empty():
            return
        # close gaps under the spacing, one database unit short so an exact gap stays open
        half = um(t.rules.vt_space / 2) - 1
        region = region.sized(half).sized(-half).merged()
        inset = t.edges.vt_inset
        for polygon in region.each():
            bbox = polygon.bbox()
            x1, x2 = bbox.left * 0.001, bbox.right * 0.001
            if x1 < inset - 1e-9:
                x1 = 0.0
            if x2 > self.width - inset + 1e-9:
                x2 = self.width
            self.top.shapes(layer).insert(box(x1, bbox.bottom * 0.001, x2, bbox.top * 0.001))

    def finish(self):
        self.top.flatten(-1, True)
        for name in ("lvtn", "hvtp"):
            self._vt_pieces(name)
        for name in ("li1", "poly", "diff", "met1", "nwell", "nsdm", "psdm", "npc"):
            layer = index(self.layout, name)
            merged = db.Region(self.top.shapes(layer)).merged()
            self.top.shapes(layer).clear()
            self.top.shapes(layer).insert(merged)
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != self.top.cell_index():
                cell.delete()
        return self.top

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        temp = path.with_name(f".{path.name}.{os.getpid()}")
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(temp), options)
        os.replace(temp, path)
        return path
