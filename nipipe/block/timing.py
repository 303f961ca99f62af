# ---------------------------------------------------------------------------
# timing.py  Liberty tables of the block's cells, looked up
# ---------------------------------------------------------------------------
import bisect
from pathlib import Path

from nipipe.char import liberty

TYPICAL = "tt_025C_1v80"
SLOW    = "ss_075C_1v80"
FAST    = "ff_000C_1v80"
CORNERS = (TYPICAL, SLOW, FAST)


class TimingError(RuntimeError):
    pass


def _interpolate(axis, value, what):
    if not axis:
        raise TimingError(f"{what}: empty index")
    if value < axis[0] - 1e-12 or value > axis[-1] + 1e-12:
        raise TimingError(f"{what}: {value:.5g} lies outside the table ({axis[0]:g} to {axis[-1]:g})")
    if len(axis) == 1:
        return 0, 0, 0.0
    upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
    lower = upper - 1
    share = (value - axis[lower]) / (axis[upper] - axis[lower])
    return lower, upper, min(max(share, 0.0), 1.0)


def lookup(table, first, second=None, what="table"):
    """Bilinear interpolation inside the table; a point outside it is an
    error, because the generator must not size a tree on extrapolation."""
    i0, i1, u = _interpolate(table.index_1, first, f"{what} index_1")
    if not table.index_2:
        return table.values[i0] * (1 - u) + table.values[i1] * u
    j0, j1, v = _interpolate(table.index_2, second, f"{what} index_2")
    low = table.values[i0][j0] * (1 - v) + table.values[i0][j1] * v
    high = table.values[i1][j0] * (1 - v) + table.values[i1][j1] * v
    return low * (1 - u) + high * u


class Library:
    """The cells' Liberty models, one per cell and corner, read on demand
    from DIR/CORNER/CELL.lib. A cell can be given a stand-in model."""

    def __init__(self, folder="lib", stand_in=None):
        self.folder = Path(folder)
        self.stand_in = dict(stand_in or {})
        self.models = {}

    def model(self, cell, corner):
        key = (cell, corner)
        if key not in self.models:
            source = self.stand_in.get(cell, cell)
            path = self.folder / corner / f"{source}.lib"
            if not path.exists():
                raise TimingError(f"no Liberty for {cell} at {corner} ({path} is missing)")
            try:
                self.models[key] = liberty.read(path)
            except liberty.LibertyError as error:
                raise TimingError(str(error)) from None
        return self.models[key]

    def pin(self, cell, pin, corner):
        pins = self.model(cell, corner).pins
        for entry in pins:
            if entry.name == pin:
                return entry
        # a stand-in OR gives its last data input's figures to the inputs it lacks
        if cell in self.stand_in and pin.startswith("A") and pin[1:].isdigit():
            inputs = [entry for entry in pins if entry.name.startswith("A") and entry.name[1:].isdigit()]
            if inputs:
                return inputs[-1]
        raise TimingError(f"{cell} at {corner} has no pin {pin}")

    def capacitance(self, cell, pin, corner):
        return self.pin(cell, pin, corner).capacitance

    def max_capacitance(self, cell, pin, corner):
        value = self.pin(cell, pin, corner).max_capacitance
        if value is None:
            raise TimingError(f"{cell} at {corner}: pin {pin} has no max_capacitance")
        return value

    def arc(self, cell, related, pin, corner):
        for arc in self.model(cell, corner).arcs:
            if arc.related == related and arc.pin == pin:
                return arc
        raise TimingError(f"{cell} at {corner} has no arc {related} to {pin}")

    def table(self, cell, related, pin, corner, name):
        tables = self.arc(cell, related, pin, corner).tables
        if name not in tables:
            raise TimingError(f"{cell} at {corner}: arc {related} to {pin} has no {name} table")
        return tables[name]

    def edge(self, cell, related, pin, corner, rising_out, slew, load):
        """Delay and output slew (ns) of one output edge."""
        kind = "rise" if rising_out else "fall"
        what = f"{cell} {related} to {pin} {kind} at {corner}"
        delay = lookup(self.table(cell, related, pin, corner, f"cell_{kind}"), slew, load, what)
        transition = lookup(self.table(cell, related, pin, corner, f"{kind}_transition"), slew, load, what)
        return delay, transition

    def largest_constraint(self, cell, timing_type, kind, corner):
        values = []
        for constraint in self.model(cell, corner).constraints:
            if constraint.timing_type == timing_type and kind in constraint.tables:
                table = constraint.tables[kind]
                for row in table.values:
                    values += row if isinstance(row, list) else [row]
        if not values:
            raise TimingError(f"{cell} at {corner} has no {timing_type} {kind}")
        return max(values)

    def smallest_slew(self, cell, related, pin, corner):
        return self.table(cell, related, pin, corner, "cell_rise").index_1[0]
