# ---------------------------------------------------------------------------
# picture.py  PNG pictures of the cell and block layouts
# ---------------------------------------------------------------------------
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from nipipe.layout.layers import LAYERS, GdsError, read_cell

ROOT = Path(__file__).resolve().parent.parent.parent
GDS_DIR = ROOT / "build" / "gds"
OUT_DIR = ROOT / "doc" / "pictures"

HEIGHT = 400
MARGIN = 0.05

# drawing and label layers shown
SHOWN = {LAYERS[name] for name in ("diff", "tap", "poly", "licon", "li1", "mcon", "met1",
                                   "nwell", "nsdm", "psdm", "hvtp", "lvtn")}
LABELS = {LAYERS[name] for name in ("nwell_label", "pwell_label", "li1_label", "met1_label")}

# ---------------------------------------------------------------------------
# Block pictures
# ---------------------------------------------------------------------------
BLOCK_WIDTH       = 800
BLOCK_MARGIN      = 0.08
BLOCK_TEXT_SIZE   = "2"
BLOCK_SCALE_UM    = 10
OUTLINE_COLOR     = 0xb0b0b0
BLOCK_ROUTING     = {LAYERS[name] for name in ("li1", "mcon", "met1", "via", "met2", "via2", "met3",
                                               "via3", "met4", "via4", "met5")}
BLOCK_OUTLINES    = {LAYERS["boundary"]}
BLOCK_LABELS      = {LAYERS[name] for name in ("met2_label", "met3_label", "met4_label",
                                               "met5_label")}

USAGE = "usage: picture [CELL ...] | picture --block CELL GDS [--out PNG] [--caption TEXT]"


class PictureError(Exception):
    pass


def layer_properties():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PictureError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise PictureError(f"missing layer properties {path}")
    return path


def _read_box(gds, cell):
    try:
        layout, top = read_cell(gds, cell)
    except GdsError as error:
        raise PictureError(str(error)) from None
    box = top.dbbox()
    if box.empty() or box.height() <= 0:
        raise PictureError(f"cell {cell} in {gds} is empty")
    return box


def _view(gds, cell, lyp, text_size):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "false")
    view.set_config("default-text-size", text_size)
    view.set_config("text-color", "#000000")
    index = view.load_layout(str(gds), False)
    view.active_cellview().cell_name = cell
    view.load_layer_props(str(lyp))
    return view, index


def _save(view, png, cell, width, height, frame):
    # write under a temporary name, then rename
    png.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{png.stem}.", suffix=".png", dir=png.parent)
    os.close(handle)
    try:
        view.save_image_with_options(temporary, width, height, 0, 1, 0, frame, False)
        if os.path.getsize(temporary) == 0:
            raise PictureError(f"KLayout wrote an empty picture for {cell}")
        os.replace(temporary, png)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return png


def draw(gds, cell, png, lyp):
    gds, png = Path(gds), Path(png)
    box = _read_box(gds, cell)
    view, index = _view(gds, cell, lyp, "0.1")

    wanted = SHOWN | LABELS
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = props.cellview() == index and key in wanted
        node.next()
    view.max_hier()

    # frame and size
    pad = MARGIN * max(box.width(), box.height())
    frame = box.enlarged(pad, pad)
    width = max(1, round(HEIGHT * frame.width() / frame.height()))
    view.zoom_box(frame)
    return _save(view, png, cell, width, HEIGHT, frame)


def draw_block(gds, cell, png, lyp, caption=None):
    """Draws a routed block: routing layers in the kit's colours, cell
    outlines in light grey, port labels, a scale bar and an optional caption
    under the die."""
    gds, png = Path(gds), Path(png)
    box = _read_box(gds, cell)
    view, index = _view(gds, cell, lyp, BLOCK_TEXT_SIZE)

    # routing in the kit's style, outlines thin and light
    wanted = BLOCK_ROUTING | BLOCK_OUTLINES | BLOCK_LABELS
    found = set()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        key = (props.source_layer, props.source_datatype)
        shown = props.cellview() == index and key in wanted
        props.visible = shown
        if shown:
            found.add(key)
        if shown and key in BLOCK_OUTLINES:
            props.dither_pattern = 1
            props.frame_color = OUTLINE_COLOR
            props.fill_color = OUTLINE_COLOR
            props.width = 1
        view.set_layer_properties(node, props)
        node.next()

    # A layer missing from the .lyp would silently drop out of the picture.
    missing = sorted(wanted - found)
    if missing:
        raise PictureError("layer properties have no entry for "
                           + ", ".join(f"{layer}/{datatype}" for layer, datatype in missing))
    view.max_hier()

    # frame, scale bar and caption
    pad = BLOCK_MARGIN * max(box.width(), box.height())
    frame = box.enlarged(pad, pad)
    below = box.bottom - pad / 2
    ruler = lay.Annotation()
    ruler.style = lay.Annotation.StyleRuler
    ruler.p1 = db.DPoint(box.left, below)
    ruler.p2 = db.DPoint(box.left + BLOCK_SCALE_UM, below)
    ruler.fmt = f"{BLOCK_SCALE_UM} um"
    view.insert_annotation(ruler)
    if caption:
        text = lay.Annotation()
        text.style = lay.Annotation.StyleLine
        text.outline = lay.Annotation.OutlineDiag
        text.p1 = db.DPoint(box.left + 2 * BLOCK_SCALE_UM, below)
        text.p2 = text.p1
        text.fmt = caption
        view.insert_annotation(text)

    height = max(1, round(BLOCK_WIDTH * frame.height() / frame.width()))
    view.zoom_box(frame)
    return _save(view, png, cell, BLOCK_WIDTH, height, frame)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def _block(argv, out_dir):
    words = list(argv)
    options = {}
    for name in ("--out", "--caption"):
        while name in words:
            at = words.index(name)
            if at + 1 >= len(words) or name in options:
                raise PictureError(f"{name} needs exactly one value ({USAGE})")
            options[name] = words[at + 1]
            del words[at:at + 2]
    unknown = [word for word in words if word.startswith("-")]
    if unknown or len(words) != 2:
        raise PictureError(f"--block needs CELL and GDS ({USAGE})")
    cell, gds = words
    png = Path(options.get("--out", Path(out_dir) / f"{cell}.png"))
    if not Path(gds).is_file():
        raise PictureError(f"missing GDS {gds}")
    return draw_block(gds, cell, png, layer_properties(), options.get("--caption"))


def main(argv=None, gds_dir=GDS_DIR, out_dir=OUT_DIR):
    argv = sys.argv[1:] if argv is None else list(argv)
    gds_dir, out_dir = Path(gds_dir), Path(out_dir)
    try:
        if argv[:1] == ["--block"]:
            print(_block(argv[1:], out_dir))
            return 0
        options = [arg for arg in argv if arg.startswith("-")]
        if options:
            raise PictureError(f"unknown option {options[0]} ({USAGE})")
        cells = argv or sorted(path.stem for path in gds_dir.glob("*.gds"))
        if not cells:
            raise PictureError(f"no GDS in {gds_dir}")
        missing = [cell for cell in cells if not (gds_dir / f"{cell}.gds").is_file()]
        if missing:
            raise PictureError(f"missing GDS {gds_dir / (missing[0] + '.gds')}")
        lyp = layer_properties()
        for cell in cells:
            png = draw(gds_dir / f"{cell}.gds", cell, out_dir / f"{cell}.png", lyp)
            print(png)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
