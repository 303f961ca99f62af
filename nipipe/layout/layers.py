# ---------------------------------------------------------------------------
# layers.py  SKY130 GDS layers used by the npp cells
# ---------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell":       (64, 20),
    "nwell_label": (64, 5),
    "pwell_label": (64, 59),
    "diff":        (65, 20),
    "tap":         (65, 44),
    "poly":        (66, 20),
    "licon":       (66, 44),
    "li1":         (67, 20),
    "li1_pin":     (67, 16),
    "li1_label":   (67, 5),
    "mcon":        (67, 44),
    "met1":        (68, 20),
    "met1_pin":    (68, 16),
    "met1_label":  (68, 5),
    "via":         (68, 44),
    "met2":        (69, 20),
    "via2":        (69, 44),
    "met3":        (70, 20),
    "via3":        (70, 44),
    "met4":        (71, 20),
    "via4":        (71, 44),
    "met5":        (72, 20),
    "met2_label":  (69, 5),
    "met3_label":  (70, 5),
    "met4_label":  (71, 5),
    "met5_label":  (72, 5),
    "npc":         (95, 20),
    "nsdm":        (93, 44),
    "psdm":        (94, 20),
    "hvtp":        (78, 44),
    "lvtn":        (125, 44),
    "standardc":   (81, 4),
    "boundary":    (235, 4),
}

DBU = 0.001


def index(layout, name):
    layer, datatype = LAYERS[name]
    return layout.layer(layer, datatype)


def um(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def add(cell, name, x1, y1, x2, y2):
    cell.shapes(index(cell.layout(), name)).insert(box(x1, y1, x2, y2))


def add_centered(cell, name, x, y, width, height):
    add(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, name, text, x, y):
    cell.shapes(index(cell.layout(), name)).insert(db.Text(text, db.Trans(um(x), um(y))))


class GdsError(ValueError):
    pass


def read_cell(path, name):
    """Reads a GDS and returns its layout and the named cell."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    cell = layout.cell(name)
    if cell is None:
        raise GdsError(f"{path} has no cell {name}")
    return layout, cell
