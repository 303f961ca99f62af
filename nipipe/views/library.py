# ---------------------------------------------------------------------------
# library.py  One LEF of the whole library
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as db

from nipipe import textfile
from nipipe.qa.shapes import QaError
from nipipe.views import macro as lefmacro

LIBRARY = "npp"
SITE_FILE = "npp_site.lef"
VERSION = "5.8"
BUSBITCHARS = '"[]"'
DIVIDERCHAR = '"/"'
SITE_KEYS = {"CLASS", "SYMMETRY", "SIZE"}


class LibraryError(RuntimeError):
    pass


def _read_text(path):
    if not path.is_file():
        raise LibraryError(f"no LEF at {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibraryError(f"cannot read {path}: {error}") from None


# A cell LEF copied verbatim keeps its own bus and divider characters, so they
# must be those of the library header.
def _check_header(path, number, body):
    words = body.rstrip(";").split()
    wanted = {"BUSBITCHARS": BUSBITCHARS, "DIVIDERCHAR": DIVIDERCHAR}
    if words[0] in wanted and words[1:] != [wanted[words[0]]]:
        raise LibraryError(f"{path} line {number}: {' '.join(words)}, the library uses "
                           f"{words[0]} {wanted[words[0]]}")


# ---------------------------------------------------------------------------
# Site
# ---------------------------------------------------------------------------
def parse_site(text, source):
    """The site's name and its SITE ... END block, as written."""
    name = first = last = None
    seen = set()
    state = "top"
    for number, body in lefmacro.statements(text):
        where = f"{source} line {number}"
        words = body.rstrip(";").split()
        if not words:
            raise LibraryError(f"{where}: cannot read {body!r}")
        if state == "top":
            if words[0] in lefmacro.HEADER and body.endswith(";") and name is None:
                _check_header(source, number, body)
                continue
            if words[0] == "SITE" and len(words) == 2 and name is None:
                name, first = words[1], number
                state = "site"
                continue
            if words == ["END", "LIBRARY"] and name is not None:
                state = "done"
                continue
        elif state == "site":
            if words[0] in SITE_KEYS and body.endswith(";") and words[0] not in seen:
                seen.add(words[0])
                continue
            if words == ["END", name]:
                last = number
                state = "top"
                continue
        raise LibraryError(f"{where}: cannot read {body[:60]!r}")

    if name is None:
        raise LibraryError(f"{source}: no SITE")
    if state != "done":
        raise LibraryError(f"{source}: ends before END LIBRARY")
    if not {"CLASS", "SIZE"} <= seen:
        raise LibraryError(f"{source}: site {name} has no {'CLASS' if 'CLASS' not in seen else 'SIZE'}")
    return name, text.splitlines()[first - 1:last]


def read_site(path):
    return parse_site(_read_text(path), str(path))


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
def macro_block(path, text, name):
    """The MACRO ... END block of a cell LEF that the strict reader has accepted."""
    first = last = None
    for number, body in lefmacro.statements(text):
        words = body.rstrip(";").split()
        if words == ["MACRO", name]:
            first = number
        elif words == ["END", name] and first is not None:
            last = number
        elif words[0] in lefmacro.HEADER:
            _check_header(path, number, body)
    return text.splitlines()[first - 1:last]


def read_cell(folder, cell, site):
    path = folder / f"{cell}.lef"
    try:
        read = lefmacro.read(path, cell)
    except QaError as error:
        raise LibraryError(str(error)) from None
    if read.properties.get("SITE") != site:
        raise LibraryError(f"{path}: macro {cell} names SITE {read.properties.get('SITE')}, "
                           f"not {site}")
    return read, macro_block(path, path.read_text(), cell)


# ---------------------------------------------------------------------------
# Merge
# ---------------------------------------------------------------------------
def merge(folder, cells):
    """The library LEF's text and the cell macros it was made from."""
    folder = Path(folder)
    if not cells:
        raise LibraryError("no cells given")
    twice = sorted({cell for cell in cells if cells.count(cell) > 1})
    if twice:
        raise LibraryError(f"cell {twice[0]} is named twice")

    site, site_block = read_site(folder / SITE_FILE)
    macros = {}
    blocks = []
    for cell in cells:
        read, block = read_cell(folder, cell, site)
        macros[read.name] = read
        blocks.append(block)

    lines = [f"# {LIBRARY}: written by nipipe.views.library from the cell LEF views; do not edit",
             f"VERSION {VERSION} ;",
             f"BUSBITCHARS {BUSBITCHARS} ;",
             f"DIVIDERCHAR {DIVIDERCHAR} ;",
             "",
             *site_block]
    for block in blocks:
        lines += ["", *block]
    lines += ["", "END LIBRARY"]
    return "\n".join(lines) + "\n", site, macros


# ---------------------------------------------------------------------------
# Read-back
# ---------------------------------------------------------------------------
def _regions_equal(first, second):
    layers = set(first) | set(second)
    return all((first.get(layer, db.Region()) ^ second.get(layer, db.Region())).is_empty()
               for layer in layers)


def _same_macro(first, second):
    if (first.name, first.width, first.height, first.properties) != \
            (second.name, second.width, second.height, second.properties):
        return False
    if [(p.name, p.use, p.keys) for p in first.pins] != [(p.name, p.use, p.keys) for p in second.pins]:
        return False
    return (all(_regions_equal(a.shapes, b.shapes) for a, b in zip(first.pins, second.pins))
            and _regions_equal(first.obstructions, second.obstructions))


def check_written(path, text, site, macros):
    """Reads the written library back: its bytes, KLayout's LEF reader, the site,
    and each macro through the strict reader beside the cell it came from."""
    if path.read_text() != text:
        raise LibraryError(f"{path} does not hold the text written to it")

    layout = db.Layout()
    try:
        layout.read(str(path), db.LoadLayoutOptions())
    except RuntimeError as error:
        raise LibraryError(f"KLayout cannot read {path}: {' '.join(str(error).split())}") from None
    found = sorted(cell.name for cell in layout.each_cell())
    if found != sorted(macros):
        raise LibraryError(f"KLayout reads macros {' '.join(found)} from {path}, "
                           f"not {' '.join(sorted(macros))}")

    chunks = text.split("\nMACRO ")
    if parse_site(chunks[0] + "\nEND LIBRARY\n", str(path))[0] != site:
        raise LibraryError(f"{path}: the site is not {site}")
    names = []
    for chunk in chunks[1:]:
        body = "MACRO " + chunk
        if not body.endswith("END LIBRARY\n"):
            body += "END LIBRARY\n"
        try:
            read = lefmacro.parse(body, str(path))
        except QaError as error:
            raise LibraryError(f"read-back: {error}") from None
        if read.name not in macros or not _same_macro(read, macros[read.name]):
            raise LibraryError(f"{path}: macro {read.name} differs from its cell LEF")
        names.append(read.name)
    if names != list(macros):
        raise LibraryError(f"{path} holds macros {' '.join(names)}, not {' '.join(macros)}")


# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------
# The text is checked in its temporary file before the rename. A failed check
# then leaves the previous library LEF in place.
def write(folder, cells, out_path):
    text, site, macros = merge(folder, list(cells))
    return textfile.replace(out_path, text, check=lambda temporary: check_written(temporary, text, site, macros),
                            suffix=".lef")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipipe.views.library",
                                     description="merge the site LEF and the cell LEFs into one LEF")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--lef", type=Path, required=True, help="folder of npp_site.lef and CELL.lef")
    parser.add_argument("--out", type=Path, required=True, help="library LEF to write")
    args = parser.parse_args(argv)

    try:
        path = write(args.lef, args.cells, args.out)
    except (LibraryError, OSError) as error:
        print(f"nipipe: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
