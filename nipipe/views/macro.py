# ---------------------------------------------------------------------------
# macro.py  Strict reader of a cell LEF
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from nipipe.qa.shapes import QaError, units

HEADER = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS"}
MACRO_KEYS = {"CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE", "PROPERTY"}
PIN_KEYS = {"DIRECTION", "USE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA",
            "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAMODEL"}
SIGNAL_USES = {"SIGNAL", "CLOCK"}


@dataclass
class Pin:
    name: str
    line: int = 0
    use: str = "SIGNAL"
    keys: dict = field(default_factory=dict)
    shapes: dict = field(default_factory=dict)

    def region(self, layer):
        return self.shapes.get(layer, db.Region())

    def layers(self):
        return {layer for layer, region in self.shapes.items() if not region.is_empty()}


@dataclass
class Macro:
    name: str
    width: int = None
    height: int = None
    properties: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    obstructions: dict = field(default_factory=dict)

    def signal_pins(self):
        return [pin for pin in self.pins if pin.use in SIGNAL_USES]


def statements(text):
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if body:
            yield number, body


def _numbers(where, words, count=None):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise QaError(f"{where}: expected numbers, got {' '.join(words)}") from None
    if count is not None and len(values) != count:
        raise QaError(f"{where}: expected {count} numbers, got {len(values)}")
    return values


def _shape(where, keyword, words):
    if keyword == "RECT":
        x1, y1, x2, y2 = (units(v) for v in _numbers(where, words, 4))
        if x1 >= x2 or y1 >= y2:
            raise QaError(f"{where}: empty RECT")
        return db.Polygon(db.Box(x1, y1, x2, y2))
    values = [units(v) for v in _numbers(where, words)]
    if len(values) < 6 or len(values) % 2:
        raise QaError(f"{where}: POLYGON needs at least three points")
    return db.Polygon([db.Point(x, y) for x, y in zip(values[::2], values[1::2])])


def parse(text, source="LEF"):
    macro = None
    pin = None
    layer = None
    state = "top"
    shapes = None
    for number, body in statements(text):
        where = f"{source} line {number}"
        ends = body.endswith(";")
        words = body.rstrip(";").split()
        if not words:
            raise QaError(f"{where}: cannot read {body!r}")
        keyword = words[0]

        if state == "top":
            if keyword in HEADER and ends:
                continue
            if keyword == "MACRO" and len(words) == 2 and macro is None:
                macro = Macro(words[1])
                state = "macro"
                continue
            if words == ["END", "LIBRARY"] and macro is not None:
                state = "done"
                continue
        elif state == "macro":
            if keyword == "SIZE" and ends and len(words) == 4 and words[2] == "BY":
                width, height = _numbers(where, [words[1], words[3]])
                macro.width, macro.height = units(width), units(height)
                continue
            if keyword in MACRO_KEYS and ends:
                macro.properties[keyword] = " ".join(words[1:])
                continue
            if keyword == "PIN" and len(words) == 2:
                pin = Pin(words[1], number)
                macro.pins.append(pin)
                state = "pin"
                continue
            if words == ["OBS"]:
                shapes, layer = macro.obstructions, None
                state = "obs"
                continue
            if words == ["END", macro.name]:
                state = "top"
                continue
        elif state == "pin":
            if keyword == "USE" and ends and len(words) == 2:
                pin.use = words[1]
            if keyword in PIN_KEYS and ends:
                pin.keys[keyword] = " ".join(words[1:])
                continue
            if words == ["PORT"]:
                shapes, layer = pin.shapes, None
                state = "port"
                continue
            if words == ["END", pin.name]:
                state = "macro"
                continue
        elif state in ("port", "obs"):
            if keyword == "LAYER" and ends and len(words) == 2:
                layer = words[1]
                shapes.setdefault(layer, db.Region())
                continue
            if keyword in ("RECT", "POLYGON") and ends and layer is not None:
                shapes[layer].insert(_shape(where, keyword, words[1:]))
                continue
            if words == ["END"]:
                state = "pin" if state == "port" else "macro"
                continue
        raise QaError(f"{where}: cannot read {body[:60]!r}")

    if macro is None:
        raise QaError(f"{source}: no MACRO")
    if state != "done":
        raise QaError(f"{source}: ends before END LIBRARY")
    if macro.width is None:
        raise QaError(f"{source}: macro {macro.name} has no SIZE")
    for pin in macro.pins:
        for region in pin.shapes.values():
            region.merge()
    for region in macro.obstructions.values():
        region.merge()
    return macro


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise QaError(f"no LEF at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise QaError(f"cannot read {path}: {error}") from None
    macro = parse(text, str(path))
    if macro.name != cell:
        raise QaError(f"{path} holds macro {macro.name}, not {cell}")
    return macro
