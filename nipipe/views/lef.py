# ---------------------------------------------------------------------------
# lef.py  Site LEF and cell LEF written by Magic
# ---------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from nipipe import template, textfile
from nipipe.layout.layers import LAYERS, GdsError, read_cell
from nipipe.views import macro as lefmacro
from nipipe.qa.shapes import QaError

MAGIC_RC = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
USES = {"signal": "SIGNAL", "clock": "CLOCK", "power": "POWER", "ground": "GROUND"}
SIGNAL_USES = {"signal", "clock"}
WELL_LAYERS = {"nwell", "pwell"}

CELL_CLASS = "CORE"
CELL_SYMMETRY = "X Y"
SITE_SYMMETRY = "Y"

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
DONE = "nipipe-lef: written"


class LefError(RuntimeError):
    pass


def _length(value):
    return f"{value:.3f}"


# ---------------------------------------------------------------------------
# Site
# ---------------------------------------------------------------------------
def site_text(t):
    s = t.site
    return "\n".join([
        f"# {s.name}: written by nipipe.views.lef from the template rule table",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {s.name}",
        f"  CLASS {CELL_CLASS} ;",
        f"  SYMMETRY {SITE_SYMMETRY} ;",
        f"  SIZE {_length(s.width)} BY {_length(s.height)} ;",
        f"END {s.name}",
        "",
        "END LIBRARY",
        "",
    ])


def write_site(out_path, t):
    textfile.replace(out_path, site_text(t))


# ---------------------------------------------------------------------------
# GDS facts that the Magic script needs
# ---------------------------------------------------------------------------
def _region(cell, name):
    layer, datatype = LAYERS[name]
    index = cell.layout().find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def _texts(cell, name):
    layer, datatype = LAYERS[name]
    index = cell.layout().find_layer(layer, datatype)
    if index is None:
        return set()
    return {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}


def _read_gds(cell, gds_path):
    try:
        layout, top = read_cell(gds_path, cell)
    except GdsError as error:
        raise LefError(f"lef {cell}: {error}") from None
    boundary = _region(top, "boundary")
    if boundary.is_empty():
        layer, datatype = LAYERS["boundary"]
        raise LefError(f"lef {cell}: {gds_path} has no prBoundary ({layer}/{datatype})")

    # the substrate is the part of the cell outside the nwell
    substrate = []
    for polygon in (boundary - _region(top, "nwell")).each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"lef {cell}: the substrate outside the nwell is not rectilinear")
            box = piece.bbox()
            substrate.append(tuple(v * layout.dbu for v in (box.left, box.bottom, box.right, box.top)))

    return {
        "nwell_labels": _texts(top, "nwell_label"),
        "pwell_labels": _texts(top, "pwell_label"),
        "substrate": substrate,
    }


# ---------------------------------------------------------------------------
# Magic script
# ---------------------------------------------------------------------------
def _script(cell, gds_name, lef_name, ports, facts, t, cell_class=CELL_CLASS):
    names = [name for name, _, _ in ports]
    lines = [
        "gds readonly true",
        f"gds read {gds_name}",
        f"if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{",
        f'    puts "nipipe-lef: Magic read no cell {cell}"',
        "    quit -noprompt",
        "}",
        f"load {cell}",
        "select top cell",
        "if {[lsearch -index 0 [property] FIXED_BBOX] < 0} {",
        '    puts "nipipe-lef: Magic found no prBoundary"',
        "    quit -noprompt",
        "}",
        "",
    ]

    # In Magic the taps join each well to its rail, and the first port of a joined net
    # takes all of its geometry.  The taps are erased from this copy so that VPB and VNB
    # get their own well pins.  The GDS is read only and nothing is saved.
    lines += ["erase psd,nsd,psc,nsc", ""]

    # Magic draws pwell only around diffusion, so the substrate label would lie on
    # nothing.  The substrate of the cell is painted as pwell for the VNB pin.
    pwell_ports = [name for name in names if name in facts["pwell_labels"]]
    if pwell_ports:
        for x1, y1, x2, y2 in facts["substrate"]:
            lines.append(f"box values {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um")
            lines.append("paint pwell")
        lines.append("")

    # well labels carry no pin shape, so they are not ports yet
    for name in names:
        if name in facts["nwell_labels"] or name in facts["pwell_labels"]:
            lines += [f"findlabel {name}", "port make"]

    for index, (name, direction, use) in enumerate(ports):
        lines += [f"port {name} class {direction}", f"port {name} use {use}", f"port {name} index {index}"]

    # -toplayer keeps a rail pin on met1 and puts the li1 under it in OBS
    lines += [
        "",
        f"property LEFclass {{{cell_class}}}",
        f"property LEFsite {t.site.name}",
        f"property LEFsymmetry {{{CELL_SYMMETRY}}}",
        f"lef write {lef_name} -toplayer",
        f'puts "{DONE}"',
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def _magic_command(cell):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LefError(f"lef {cell}: PDK_ROOT is not set")
    rc = Path(pdk) / MAGIC_RC
    if not rc.is_file():
        raise LefError(f"lef {cell}: no Magic start-up file at {rc}")
    if shutil.which("magic") is None:
        raise LefError(f"lef {cell}: magic is not on PATH")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rc)]


def _magic_reason(output):
    for line in output.splitlines():
        if line.startswith("nipipe-lef:") and line != DONE:
            return line.removeprefix("nipipe-lef: ")
    for line in output.splitlines():
        if "error" in line.lower():
            return line.strip()
    return "Magic stopped before lef write"


def _run_magic(cell, gds_path, ports, facts, t, cell_class=CELL_CLASS):
    command = _magic_command(cell)
    with tempfile.TemporaryDirectory(prefix=f"nipipe-lef-{cell}-") as work:
        work = Path(work)
        shutil.copyfile(gds_path, work / f"{cell}.gds")
        script = work / "lef.tcl"
        script.write_text(_script(cell, f"{cell}.gds", f"{cell}.magic.lef", ports, facts, t, cell_class))
        run = subprocess.run([*command, str(script)], cwd=work, stdin=subprocess.DEVNULL,
                             capture_output=True, text=True)
        output = run.stdout + run.stderr

        # Magic exits with 0 after a script error, so only the last line of the script counts
        raw = work / f"{cell}.magic.lef"
        if run.returncode or DONE not in output.splitlines() or not raw.is_file():
            raise LefError(f"lef {cell}: {_magic_reason(output)}")
        return raw.read_text()


# ---------------------------------------------------------------------------
# Reading back what Magic wrote
# ---------------------------------------------------------------------------
def parse(text, cell="LEF"):
    try:
        return lefmacro.parse(text, f"Magic's LEF of {cell}")
    except QaError as error:
        raise LefError(f"lef {cell}: {error}") from None


def _check(cell, macro, ports, t, cell_class=CELL_CLASS):
    if macro.name != cell:
        raise LefError(f"lef {cell}: Magic wrote macro {macro.name}")

    wanted = [name for name, _, _ in ports]
    written = [pin.name for pin in macro.pins]
    missing = [name for name in wanted if name not in written]
    if missing:
        raise LefError(f"lef {cell}: port {missing[0]} is not in the written LEF "
                       f"(its label is missing, or lies on no pin shape or well, or shares a net)")
    if written != wanted:
        raise LefError(f"lef {cell}: pin order {' '.join(written)} differs from {' '.join(wanted)}")

    expected = {"CLASS": cell_class, "SITE": t.site.name, "SYMMETRY": CELL_SYMMETRY}
    for key, value in expected.items():
        if macro.properties.get(key) != value:
            raise LefError(f"lef {cell}: {key} is {macro.properties.get(key)}, not {value}")
    if [float(v) for v in macro.properties.get("ORIGIN", "nan nan").split()] != [0.0, 0.0]:
        raise LefError(f"lef {cell}: ORIGIN is {macro.properties.get('ORIGIN')}, "
                       f"the prBoundary does not start at 0 0")

    for pin, (name, direction, use) in zip(macro.pins, ports):
        if pin.keys.get("DIRECTION") != DIRECTIONS[direction] or pin.keys.get("USE") != USES[use]:
            raise LefError(f"lef {cell}: pin {name} has DIRECTION {pin.keys.get('DIRECTION')} and "
                           f"USE {pin.keys.get('USE')}, not {DIRECTIONS[direction]} and {USES[use]}")
        layers = pin.layers()
        if use in SIGNAL_USES:
            allowed = layers == {"li1"}
        else:
            allowed = layers == {"met1"} or (len(layers) == 1 and layers <= WELL_LAYERS)
        if not allowed:
            raise LefError(f"lef {cell}: pin {name} lies on {' '.join(sorted(layers)) or 'no layer'}")
        if use in SIGNAL_USES and "ANTENNAGATEAREA" not in pin.keys and "ANTENNADIFFAREA" not in pin.keys:
            raise LefError(f"lef {cell}: signal pin {name} reaches no gate and no diffusion")


def _complete(text, macro):
    # Magic leaves out an antenna area of zero, and every signal pin must carry both,
    # so the missing one is written as 0 after the figure Magic gave.
    missing = {}
    for pin in macro.pins:
        if pin.keys.get("USE") in ("SIGNAL", "CLOCK"):
            absent = [key for key in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") if key not in pin.keys]
            if absent:
                missing[pin.line] = absent

    lines = text.splitlines()
    out = []
    pending = []
    for number, line in enumerate(lines, 1):
        if number in missing:
            pending = missing[number]
        if pending and line.split()[:1] == ["PORT"]:
            indent = line[:len(line) - len(line.lstrip())]
            out += [f"{indent}{key} 0.000000 ;" for key in pending]
            pending = []
        out.append(line)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def _check_ports(cell, ports):
    if not NAME.match(cell):
        raise LefError(f"lef: {cell!r} is not a usable cell name")
    if not ports:
        raise LefError(f"lef {cell}: no ports given")
    names = [name for name, _, _ in ports]
    for name, direction, use in ports:
        if not NAME.match(name):
            raise LefError(f"lef {cell}: {name!r} is not a usable port name")
        if direction not in DIRECTIONS:
            raise LefError(f"lef {cell}: port {name} has unknown direction {direction}")
        if use not in USES:
            raise LefError(f"lef {cell}: port {name} has unknown use {use}")
        if names.count(name) > 1:
            raise LefError(f"lef {cell}: port {name} is listed twice")


def write_cell(cell, gds_path, ports, out_path, t, cell_class=CELL_CLASS):
    ports = [tuple(port) for port in ports]
    gds_path = Path(gds_path)
    _check_ports(cell, ports)

    facts = _read_gds(cell, gds_path)
    raw = _run_magic(cell, gds_path, ports, facts, t, cell_class)
    macro = parse(raw, cell)
    _check(cell, macro, ports, t, cell_class)

    header = f"# {cell}: written by nipipe.views.lef, Magic lef write of the cell's GDS\n"
    textfile.replace(out_path, header + _complete(raw, macro))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nipipe.views.lef",
                                     description="write the site LEF from the template")
    parser.add_argument("what", choices=["site"])
    args = parser.parse_args(argv)

    try:
        t = template.load()
        out_path = template.ROOT / "lef" / f"{t.site.name}.lef"
        if args.what == "site":
            write_site(out_path, t)
    except (template.TemplateError, LefError, OSError) as error:
        print(f"nipipe: {error}", file=sys.stderr)
        return 1
    print(out_path.relative_to(template.ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
