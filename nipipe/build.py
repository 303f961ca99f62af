# ---------------------------------------------------------------------------
# build.py  Draws one cell, writes its views and runs its drawn checks
# ---------------------------------------------------------------------------
import subprocess
import sys

from nipipe import template
from nipipe.layout import cells
from nipipe.qa import run as qa
from nipipe.views import lef

ROOT = template.ROOT
DRAWN = "drc,abutment,lvs,pex,lef,original"


class BuildError(RuntimeError):
    pass


def views(cell, table=None):
    t = template.load(table)
    gds = cells.draw(cell, ROOT / "build" / "gds" / f"{cell}.gds", table=table)
    # views go under build/; signoff's rebuilt check compares them with the committed ones
    lef.write_site(ROOT / "build" / "lef" / f"{t.site.name}.lef", t)
    lef.write_cell(cell, gds, [tuple(pin) for pin in cells.CELLS[cell].pins],
                   ROOT / "build" / "lef" / f"{cell}.lef", t, cells.LEF_CLASSES.get(cell, lef.CELL_CLASS))
    return gds


def build(cell):
    if cell not in cells.CELLS:
        print(f"nipipe build: unknown cell {cell}", file=sys.stderr)
        return 2
    try:
        views(cell)
    except lef.LefError as error:
        print(f"nipipe build: {cell}: {error}", file=sys.stderr)
        return 1

    # The own QA runs on the views just written.  A cell that fails it is still extracted
    # and judged, so that one build shows every fault, and the build then returns 1.
    failed = qa.run([cell])
    sys.stdout.flush()

    # extraction for characterisation, then the drawn checks of this cell beside the tap
    extract = subprocess.run(["signoff", "extract", "signoff/npp.toml", cell], cwd=ROOT)
    if extract.returncode:
        print(f"nipipe build: signoff extract failed for {cell}", file=sys.stderr)
        return extract.returncode
    run = subprocess.run(["signoff", "run", "signoff/cell.toml", "-D", f"cell={cell}",
                          "--only", DRAWN], cwd=ROOT)
    if failed:
        print(f"nipipe build: {cell}: the own QA failed (its findings are printed above signoff's)",
              file=sys.stderr)
        return run.returncode or 1
    return run.returncode
