# ---------------------------------------------------------------------------
# picture.py  PNG pictures of the cell layouts
# ---------------------------------------------------------------------------
import os
import sys
import tempfile
from pathlib import Path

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


def draw(gds, cell, png, lyp):
    gds, png = Path(gds), Path(png)
    try:
        layout, top = read_cell(gds, cell)
    except GdsError as error:
        raise PictureError(str(error)) from None
    box = top.dbbox()
    if box.empty() or box.height() <= 0:
        raise PictureError(f"cell {cell} in {gds} is empty")

    # view without a window
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "false")
    view.set_config("default-text-size", "0.1")
    view.set_config("text-color", "#000000")
    index = view.load_layout(str(gds), False)
    view.active_cellview().cell_name = cell
    view.load_layer_props(str(lyp))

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

    # write under a temporary name, then rename
    png.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{png.stem}.", suffix=".png", dir=png.parent)
    os.close(handle)
    try:
        view.save_image_with_options(temporary, width, HEIGHT, 0, 1, 0, frame, False)
        if os.path.getsize(temporary) == 0:
            raise PictureError(f"KLayout wrote an empty picture for {cell}")
        os.replace(temporary, png)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return png


def main(argv=None, gds_dir=GDS_DIR, out_dir=OUT_DIR):
    argv = sys.argv[1:] if argv is None else list(argv)
    gds_dir, out_dir = Path(gds_dir), Path(out_dir)
    try:
        options = [arg for arg in argv if arg.startswith("-")]
        if options:
            raise PictureError(f"unknown option {options[0]} (usage: picture [CELL ...])")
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
