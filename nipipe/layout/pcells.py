# ---------------------------------------------------------------------------
# pcells.py  PCell library npp on klayout.db
# ---------------------------------------------------------------------------
import functools

import klayout.db as db

from nipipe import template
from nipipe.layout.layers import add, add_centered, label, index, um

VT_LAYER = {"lvt": "lvtn", "hvt": "hvtp", "svt": None}


@functools.lru_cache(maxsize=None)
def rules(path=None):
    return template.load(path)


def _floats(text):
    return [float(v) for v in str(text).split(",") if v.strip()]


def _words(text):
    return [v.strip() for v in str(text).split(",") if v.strip()]


# ---------------------------------------------------------------------------
# Frame: rails, wells, implants, markers, supply labels
# ---------------------------------------------------------------------------
class Frame(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)
        self.param("kind", self.TypeString, "logic, tap or fill", default="logic")
        self.param("table", self.TypeString, "Rule table", default="")

    def display_text_impl(self):
        return f"Frame({self.kind},{self.sites})"

    def produce_impl(self):
        t = rules(self.table or None)
        width = self.sites * t.site.width
        height = t.site.height
        b = t.bands
        cell = self.cell

        # rails
        for y in (0.0, height):
            add(cell, "met1", 0, y - t.rails.met1_width / 2, width, y + t.rails.met1_width / 2)
            add(cell, "li1", 0, y - t.rails.li1_width / 2, width, y + t.rails.li1_width / 2)
            for i in range(self.sites):
                add_centered(cell, "mcon", template.li1_track(t, i), y, t.rules.mcon, t.rules.mcon)
        add(cell, "met1_pin", 0, -t.rails.met1_width / 2, width, t.rails.met1_width / 2)
        add(cell, "met1_pin", 0, height - t.rails.met1_width / 2, width, height + t.rails.met1_width / 2)
        label(cell, "met1_label", "VGND", width / 2, 0.0)
        label(cell, "met1_label", "VPWR", width / 2, height)

        # wells and implants
        add(cell, "nwell", 0, b.nwell[0], width, b.nwell[1])
        if self.kind == "tap":
            for low, high in b.tap.nsdm:
                add(cell, "nsdm", 0, low, width, high)
            for low, high in b.tap.psdm:
                add(cell, "psdm", 0, low, width, high)
        else:
            add(cell, "nsdm", 0, b.nsdm[0], width, b.nsdm[1])
            add(cell, "psdm", 0, b.psdm[0], width, b.psdm[1])
        if self.kind == "logic":
            add(cell, "npc", 0, b.npc[0], width, b.npc[1])

        # bulk labels on the wells, no metal
        label(cell, "nwell_label", "VPB", width / 2, (b.nwell[0] + height) / 2)
        label(cell, "pwell_label", "VNB", width / 2, b.lvtn[0] / 2)

        # markers
        add(cell, "standardc", 0, 0, width, height)
        add(cell, "boundary", 0, 0, width, height)


# ---------------------------------------------------------------------------
# MOS stack: one diffusion, gates between contact columns
# ---------------------------------------------------------------------------
class Mos(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("polarity", self.TypeString, "n or p", default="n")
        self.param("vt", self.TypeString, "svt, lvt or hvt", default="svt")
        self.param("w", self.TypeDouble, "Width um", default=0.42)
        self.param("l", self.TypeDouble, "Length um", default=0.15)
        self.param("y0", self.TypeDouble, "Diffusion bottom um", default=0.37)
        self.param("contacts", self.TypeString, "Contact x list um", default="0.26,0.72")
        self.param("licons", self.TypeString, "Per contact: all, low, high, none", default="")
        self.param("gates", self.TypeString, "Gate x list um, midway between contacts if empty", default="")
        self.param("poly_low", self.TypeString, "Per gate bottom y of poly", default="")
        self.param("poly_high", self.TypeString, "Per gate top y of poly", default="")
        self.param("table", self.TypeString, "Rule table", default="")

    def display_text_impl(self):
        return f"Mos({self.polarity}{self.vt},{self.w}/{self.l})"

    def produce_impl(self):
        t = rules(self.table or None)
        r = t.rules
        cell = self.cell
        xs = _floats(self.contacts)
        kinds = _words(self.licons) or ["all"] * len(xs)
        gates = _floats(self.gates) or [(a + b) / 2 for a, b in zip(xs, xs[1:])]
        y0, y1 = self.y0, self.y0 + self.w
        lows = _floats(self.poly_low) or [y0 - r.poly_endcap] * len(gates)
        highs = _floats(self.poly_high) or [y1 + r.poly_endcap] * len(gates)

        # diffusion
        half = r.licon / 2 + r.licon_diff_enc[0]
        add(cell, "diff", xs[0] - half, y0, xs[-1] + half, y1)

        # gates
        for x, low, high in zip(gates, lows, highs):
            add(cell, "poly", x - self.l / 2, min(low, y0 - r.poly_endcap), x + self.l / 2,
                max(high, y1 + r.poly_endcap))

        # contacts: licons stacked along W, li1 over them
        step = r.licon + r.licon_space
        usable = (y0 + r.licon_diff_enc[1], y1 - r.licon_diff_enc[1])
        count = max(1, int((usable[1] - usable[0] - r.licon) / step + 1e-9) + 1)
        for x, kind in zip(xs, kinds):
            if kind == "none":
                continue
            slots = [usable[0] + i * step for i in range(count)]
            if kind == "low":
                slots = slots[:1]
            elif kind == "high":
                slots = [usable[1] - r.licon]
            elif kind != "all":
                raise ValueError(f"unknown licon kind {kind}")
            for bottom in slots:
                add(cell, "licon", x - r.licon / 2, bottom, x + r.licon / 2, bottom + r.licon)
            low = min(slots) - r.licon_li1_enc[1]
            high = max(slots) + r.licon + r.licon_li1_enc[1]
            add(cell, "li1", x - r.li1_width / 2, low, x + r.li1_width / 2, high)

        # threshold implant around the gates
        layer = VT_LAYER[self.vt]
        if layer:
            band = getattr(t.bands, layer)
            add(cell, layer, gates[0] - self.l / 2 - r.vt_gate_enc, band[0],
                gates[-1] + self.l / 2 + r.vt_gate_enc, band[1])


# ---------------------------------------------------------------------------
# Poly contact: pad, licon, npc comes from the band, li1 cover
# ---------------------------------------------------------------------------
class PolyContact(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("x", self.TypeDouble, "Centre x um", default=0.0)
        self.param("y", self.TypeDouble, "Centre y um", default=0.0)
        self.param("wide", self.TypeBoolean, "Pad long in x", default=False)
        self.param("cover", self.TypeString, "li1 reaches past the licon along x or y", default="x")
        self.param("table", self.TypeString, "Rule table", default="")

    def display_text_impl(self):
        return f"PolyContact({self.x},{self.y})"

    def produce_impl(self):
        t = rules(self.table or None)
        r = t.rules
        short, long = r.licon_poly_enc
        ex, ey = (long, short) if self.wide else (short, long)
        add_centered(self.cell, "licon", self.x, self.y, r.licon, r.licon)
        add_centered(self.cell, "poly", self.x, self.y, r.licon + 2 * ex, r.licon + 2 * ey)
        reach = r.licon_li1_enc[1]
        if self.cover == "x":
            add_centered(self.cell, "li1", self.x, self.y, r.licon + 2 * reach, r.licon)
        else:
            add_centered(self.cell, "li1", self.x, self.y, r.licon, r.licon + 2 * reach)


# ---------------------------------------------------------------------------
# Well tap: tap diffusion with licons and li1 to the rail
# ---------------------------------------------------------------------------
class Tap(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("x", self.TypeDouble, "Centre x um", default=0.23)
        self.param("well", self.TypeString, "n or p", default="p")
        self.param("table", self.TypeString, "Rule table", default="")

    def display_text_impl(self):
        return f"Tap({self.well})"

    def produce_impl(self):
        t = rules(self.table or None)
        r = t.rules
        low, high = t.bands.tap.ntap if self.well == "n" else t.bands.tap.ptap
        add(self.cell, "tap", self.x - r.licon / 2, low, self.x + r.licon / 2, high)
        step = r.licon + r.licon_space
        count = int((high - low - 2 * r.tap_enc - r.licon) / step + 1e-9) + 1
        span = (count - 1) * step + r.licon
        bottom = (low + high - span) / 2
        for i in range(count):
            y = bottom + i * step
            add(self.cell, "licon", self.x - r.licon / 2, y, self.x + r.licon / 2, y + r.licon)
        rail = t.site.height if self.well == "n" else 0.0
        add(self.cell, "li1", self.x - r.li1_width / 2, min(rail, bottom - r.licon_li1_enc[1]),
            self.x + r.li1_width / 2, max(rail, bottom + span + r.licon_li1_enc[1]))


# ---------------------------------------------------------------------------
# Port: label with a pin shape under it
# ---------------------------------------------------------------------------
class Port(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("net", self.TypeString, "Net name", default="A")
        self.param("layer", self.TypeString, "li1 or met1", default="li1")
        self.param("box", self.TypeString, "x1,y1,x2,y2 um", default="0,0,0.17,0.17")

    def display_text_impl(self):
        return f"Port({self.net})"

    def produce_impl(self):
        x1, y1, x2, y2 = _floats(self.box)
        add(self.cell, f"{self.layer}_pin", x1, y1, x2, y2)
        label(self.cell, f"{self.layer}_label", self.net, (x1 + x2) / 2, (y1 + y2) / 2)


class NppLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "npp cell primitives"
        for name, declaration in (("Frame", Frame), ("Mos", Mos), ("PolyContact", PolyContact),
                                  ("Tap", Tap), ("Port", Port)):
            self.layout().register_pcell(name, declaration())
        self.register("npp")


@functools.lru_cache(maxsize=None)
def library():
    return NppLibrary()
