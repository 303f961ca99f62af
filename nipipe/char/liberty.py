# ---------------------------------------------------------------------------
# liberty.py  Liberty library of one cell at one corner
# ---------------------------------------------------------------------------
import math
import numbers
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group, WithUnit

from nipipe import textfile
from nipipe.char.model import CORNERS, Arc, CellModel, Constraint, Corner, Leakage, Pin, Table

DIGITS = 6

UNITS = {
    "time_unit":               "1ns",
    "voltage_unit":            "1V",
    "current_unit":            "1mA",
    "leakage_power_unit":      "1nW",
    "pulling_resistance_unit": "1kohm",
}
CAPACITIVE_LOAD_UNIT = (1, "pf")

THRESHOLDS = {
    "input_threshold_pct_rise":      50,
    "input_threshold_pct_fall":      50,
    "output_threshold_pct_rise":     50,
    "output_threshold_pct_fall":     50,
    "slew_lower_threshold_pct_rise": 20,
    "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80,
    "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library":      1.0,
}

DELAY_TABLES      = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES      = ("rise_power", "fall_power")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
ARC_TYPES         = ("combinational", "rising_edge", "falling_edge")
PULSE_WIDTH       = "min_pulse_width"
CONSTRAINT_TYPES  = ("setup_rising", "hold_rising", "setup_falling", "hold_falling", PULSE_WIDTH)
SENSES            = ("positive_unate", "negative_unate", "non_unate")
DIRECTIONS        = ("input", "output")

POWER_TYPES  = ("primary_power", "nwell")
GROUND_TYPES = ("primary_ground", "pwell")
BIAS         = {"primary_power": "nwell", "primary_ground": "pwell"}

STATE = ("IQ", "IQN")

REQUIRED = object()


class LibertyError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------
def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not a finite number")
    return f"{value:.{DIGITS}g}"


def _quoted(text):
    return EscapedString(text)


def _row(values, where):
    return _quoted(", ".join(_number(value, where) for value in values))


def _axis(index, where):
    if not isinstance(index, (list, tuple)) or not index:
        raise LibertyError(f"{where}: empty index")
    for value in index:
        _number(value, where)
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{where}: index is not strictly increasing")


# ---------------------------------------------------------------------------
# Templates
# ---------------------------------------------------------------------------
class _Templates:
    def __init__(self):
        self.groups = {}

    def _add(self, kind, name, variables, sizes):
        if name not in self.groups:
            attributes = [Attribute(f"variable_{number}", variable)
                          for number, variable in enumerate(variables, start=1)]
            for number, size in enumerate(sizes, start=1):
                steps = ", ".join(str(step + 1) for step in range(size))
                attributes.append(Attribute(f"index_{number}", [_quoted(steps)]))
            self.groups[name] = Group(kind, [_quoted(name)], attributes)
        return name

    def delay(self, rows, columns):
        return self._add("lu_table_template", f"delay_{rows}x{columns}",
                         ("input_net_transition", "total_output_net_capacitance"), (rows, columns))

    def energy(self, rows, columns):
        return self._add("power_lut_template", f"energy_{rows}x{columns}",
                         ("input_transition_time", "total_output_net_capacitance"), (rows, columns))

    def input_energy(self, points):
        return self._add("power_lut_template", f"energy_inputs_{points}",
                         ("input_transition_time",), (points,))

    def constraint(self, rows, columns):
        return self._add("lu_table_template", f"constraint_{rows}x{columns}",
                         ("related_pin_transition", "constrained_pin_transition"), (rows, columns))

    def pulse_width(self, points):
        return self._add("lu_table_template", f"constraint_{points}",
                         ("related_pin_transition",), (points,))


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def _table_group(name, table, template, where):
    where = f"{where} {name}"
    if not isinstance(table, Table):
        raise LibertyError(f"{where}: not a table")
    _axis(table.index_1, f"{where} index_1")
    _axis(table.index_2, f"{where} index_2")
    rows, columns = len(table.index_1), len(table.index_2)
    if not isinstance(table.values, (list, tuple)) or len(table.values) != rows:
        raise LibertyError(f"{where}: values need {rows} rows for index_1")
    for row in table.values:
        if not isinstance(row, (list, tuple)) or len(row) != columns:
            raise LibertyError(f"{where}: every row of values needs {columns} entries for index_2")

    name_of_template = template(rows, columns)
    return Group(name, [_quoted(name_of_template)], [
        Attribute("index_1", [_row(table.index_1, where)]),
        Attribute("index_2", [_row(table.index_2, where)]),
        Attribute("values", [_row(row, where) for row in table.values]),
    ])


def _vector_group(name, table, template, where):
    where = f"{where} {name}"
    if not isinstance(table, Table):
        raise LibertyError(f"{where}: not a table")
    if table.index_2:
        raise LibertyError(f"{where}: needs a 1-D table, has index_2")
    _axis(table.index_1, f"{where} index_1")
    points = len(table.index_1)
    if not isinstance(table.values, (list, tuple)) or len(table.values) != points:
        raise LibertyError(f"{where}: values need {points} entries for index_1")

    return Group(name, [_quoted(template(points))], [
        Attribute("index_1", [_row(table.index_1, where)]),
        Attribute("values", [_row(table.values, where)]),
    ])


def _input_energy_group(name, values, index, templates, where):
    where = f"{where} {name}"
    _axis(index, f"{where} index_1")
    if not isinstance(values, (list, tuple)) or len(values) != len(index):
        raise LibertyError(f"{where}: values need {len(index)} entries for index_1")
    return Group(name, [_quoted(templates.input_energy(len(index)))], [
        Attribute("index_1", [_row(index, where)]),
        Attribute("values", [_row(values, where)]),
    ])


# ---------------------------------------------------------------------------
# Cell checks
# ---------------------------------------------------------------------------
def _check_cell(model):
    cell = model.name
    if not isinstance(model.corner, Corner):
        raise LibertyError(f"liberty {cell}: no corner")
    if not model.pins:
        raise LibertyError(f"liberty {cell}: no pins")
    if not model.leakage:
        raise LibertyError(f"liberty {cell}: no leakage states")
    if model.latch and model.ff:
        raise LibertyError(f"liberty {cell}: both a latch and a flip-flop")
    for state, keys in ((model.latch, ("enable", "data_in")), (model.ff, ("clocked_on", "next_state"))):
        if state and any(not state.get(key) for key in keys):
            raise LibertyError(f"liberty {cell}: the state group needs {' and '.join(keys)}")

    names = [pin.name for pin in model.pins] + [name for name, _ in model.supplies]
    for name in names:
        if names.count(name) > 1:
            raise LibertyError(f"liberty {cell}: pin {name} is listed twice")
    for pin in model.pins:
        if pin.direction not in DIRECTIONS:
            raise LibertyError(f"liberty {cell}: pin {pin.name} has unknown direction {pin.direction}")
    for name, pg_type in model.supplies:
        if pg_type not in POWER_TYPES + GROUND_TYPES:
            raise LibertyError(f"liberty {cell}: supply {name} has unknown pg_type {pg_type}")

    inputs = {pin.name for pin in model.pins if pin.direction == "input"}
    outputs = {pin.name for pin in model.pins if pin.direction == "output"}
    seen = set()
    for arc in model.arcs:
        where = f"liberty {cell}: arc {arc.related} to {arc.pin}"
        if arc.pin not in outputs or arc.related not in inputs:
            raise LibertyError(f"{where} does not run from an input to an output")
        if arc.timing_type not in ARC_TYPES:
            raise LibertyError(f"{where} has unknown timing_type {arc.timing_type}")
        if arc.sense not in SENSES:
            raise LibertyError(f"{where} has unknown timing_sense {arc.sense}")
        if not arc.tables or set(arc.tables) - set(DELAY_TABLES):
            raise LibertyError(f"{where} needs tables among {', '.join(DELAY_TABLES)}")
        if set(arc.power) - set(POWER_TABLES):
            raise LibertyError(f"{where} has power tables other than {', '.join(POWER_TABLES)}")
        key = (arc.pin, arc.related, arc.timing_type, arc.when)
        if key in seen:
            raise LibertyError(f"{where} is given twice")
        seen.add(key)

    # internal_power names no timing_type, so one arc per condition may carry it
    powered = [(arc.pin, arc.related, arc.when) for arc in model.arcs if arc.power]
    for key in powered:
        if powered.count(key) > 1:
            raise LibertyError(f"liberty {cell}: more than one arc {key[1]} to {key[0]} carries power")

    seen = set()
    for constraint in model.constraints:
        where = f"liberty {cell}: constraint on {constraint.pin} from {constraint.related}"
        if constraint.pin not in inputs or constraint.related not in inputs:
            raise LibertyError(f"{where} does not join two inputs")
        if constraint.timing_type not in CONSTRAINT_TYPES:
            raise LibertyError(f"{where} has unknown timing_type {constraint.timing_type}")
        if not constraint.tables or set(constraint.tables) - set(CONSTRAINT_TABLES):
            raise LibertyError(f"{where} needs tables among {', '.join(CONSTRAINT_TABLES)}")
        if constraint.timing_type == PULSE_WIDTH and constraint.pin != constraint.related:
            raise LibertyError(f"{where}: a {PULSE_WIDTH} must name its own pin as related_pin")
        key = (constraint.pin, constraint.related, constraint.timing_type)
        if key in seen:
            raise LibertyError(f"{where} is given twice")
        seen.add(key)


# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------
def _supply_of(model, pg_types):
    return next((name for name, pg_type in model.supplies if pg_type in pg_types), None)


def _pg_pin(model, name, pg_type):
    attributes = [Attribute("pg_type", _quoted(pg_type))]
    if pg_type in BIAS:
        bias = _supply_of(model, (BIAS[pg_type],))
        if bias:
            attributes.append(Attribute("related_bias_pin", _quoted(bias)))
    else:
        attributes.append(Attribute("physical_connection", _quoted("device_layer")))
    attributes.append(Attribute("voltage_name", _quoted(name)))
    return Group("pg_pin", [_quoted(name)], attributes)


def _timing(arc, templates, where):
    where = f"{where} arc {arc.related} to {arc.pin}"
    attributes = [
        Attribute("related_pin", _quoted(arc.related)),
        Attribute("timing_sense", _quoted(arc.sense)),
        Attribute("timing_type", _quoted(arc.timing_type)),
    ]
    if arc.when:
        attributes.append(Attribute("when", _quoted(arc.when)))
    groups = [_table_group(name, arc.tables[name], templates.delay, where)
              for name in DELAY_TABLES if name in arc.tables]
    return Group("timing", [], attributes, groups)


def _arc_power(arc, templates, where):
    where = f"{where} power {arc.related} to {arc.pin}"
    attributes = [Attribute("related_pin", _quoted(arc.related))]
    if arc.when:
        attributes.append(Attribute("when", _quoted(arc.when)))
    groups = [_table_group(name, arc.power[name], templates.energy, where)
              for name in POWER_TABLES if name in arc.power]
    return Group("internal_power", [], attributes, groups)


def _constraint(constraint, templates, where):
    where = f"{where} {constraint.timing_type} on {constraint.pin}"
    attributes = [
        Attribute("related_pin", _quoted(constraint.related)),
        Attribute("timing_type", _quoted(constraint.timing_type)),
    ]
    if constraint.when:
        attributes += [Attribute("when", _quoted(constraint.when)),
                       Attribute("sdf_cond", _quoted(constraint.when))]
    if constraint.timing_type == PULSE_WIDTH:
        groups = [_vector_group(name, constraint.tables[name], templates.pulse_width, where)
                  for name in CONSTRAINT_TABLES if name in constraint.tables]
    else:
        groups = [_table_group(name, constraint.tables[name], templates.constraint, where)
                  for name in CONSTRAINT_TABLES if name in constraint.tables]
    return Group("timing", [], attributes, groups)


def _pin(model, pin, templates):
    where = f"liberty {model.name}: pin {pin.name}"
    power = _supply_of(model, ("primary_power",))
    ground = _supply_of(model, ("primary_ground",))
    attributes = [Attribute("direction", _quoted(pin.direction))]
    groups = []

    # input pin
    if pin.direction == "input":
        attributes += [
            Attribute("capacitance", _number(pin.capacitance, where)),
            Attribute("rise_capacitance", _number(pin.rise_capacitance, where)),
            Attribute("fall_capacitance", _number(pin.fall_capacitance, where)),
            Attribute("clock", _quoted("true" if pin.clock else "false")),
        ]
        if pin.min_pulse_width_high is not None:
            attributes.append(Attribute("min_pulse_width_high", _number(pin.min_pulse_width_high, where)))
        if set(pin.power) - set(POWER_TABLES):
            raise LibertyError(f"{where}: power tables other than {', '.join(POWER_TABLES)}")
        if pin.power:
            groups.append(Group("internal_power", [], [], [
                _input_energy_group(name, pin.power[name], pin.power_index, templates, where)
                for name in POWER_TABLES if name in pin.power]))
        for condition, energy in pin.power_when.items():
            if set(energy) - set(POWER_TABLES):
                raise LibertyError(f"{where}: power tables other than {', '.join(POWER_TABLES)}")
            groups.append(Group("internal_power", [], [Attribute("when", _quoted(condition))], [
                _input_energy_group(name, energy[name], pin.power_index, templates, where)
                for name in POWER_TABLES if name in energy]))
        groups += [_constraint(constraint, templates, where)
                   for constraint in model.constraints if constraint.pin == pin.name]

    # output pin
    else:
        function = "IQ" if model.latch or model.ff else pin.function
        if function:
            attributes.append(Attribute("function", _quoted(function)))
        if pin.max_capacitance is not None:
            attributes.append(Attribute("max_capacitance", _number(pin.max_capacitance, where)))
        if power and ground:
            attributes.append(Attribute("power_down_function", _quoted(f"(!{power} + {ground})")))
        arcs = [arc for arc in model.arcs if arc.pin == pin.name]
        groups += [_arc_power(arc, templates, where) for arc in arcs if arc.power]
        groups += [_timing(arc, templates, where) for arc in arcs]

    if pin.max_transition is not None:
        attributes.append(Attribute("max_transition", _number(pin.max_transition, where)))
    if ground:
        attributes.append(Attribute("related_ground_pin", _quoted(ground)))
    if power:
        attributes.append(Attribute("related_power_pin", _quoted(power)))
    return Group("pin", [_quoted(pin.name)], attributes, groups)


def _cell(model, templates):
    where = f"liberty {model.name}"
    attributes = [
        Attribute("area", _number(model.area, f"{where}: area")),
        Attribute("cell_leakage_power", _number(model.cell_leakage_power, f"{where}: leakage")),
    ]
    groups = []
    for item in model.leakage:
        leakage = [Attribute("value", _number(item.value, f"{where}: leakage"))]
        if item.when:
            leakage.append(Attribute("when", _quoted(item.when)))
        groups.append(Group("leakage_power", [], leakage))

    if model.latch:
        groups.append(Group("latch", [_quoted(name) for name in STATE], [
            Attribute("enable", _quoted(model.latch["enable"])),
            Attribute("data_in", _quoted(model.latch["data_in"])),
        ]))
    if model.ff:
        groups.append(Group("ff", [_quoted(name) for name in STATE], [
            Attribute("clocked_on", _quoted(model.ff["clocked_on"])),
            Attribute("next_state", _quoted(model.ff["next_state"])),
        ]))

    groups += [_pg_pin(model, name, pg_type) for name, pg_type in model.supplies]
    groups += [_pin(model, pin, templates) for pin in model.pins]
    return Group("cell", [_quoted(model.name)], attributes, groups)


def library_group(model: CellModel) -> Group:
    _check_cell(model)
    corner = model.corner
    where = f"liberty {model.name}: corner {corner.name}"
    vdd = _number(corner.vdd, where)
    temperature = _number(corner.temp, where)

    attributes = [
        Attribute("comment", _quoted(f"written by nipipe char from build/extracted/{model.name}.spice")),
        Attribute("technology", ["cmos"]),
        Attribute("delay_model", _quoted("table_lookup")),
    ]
    attributes += [Attribute(name, _quoted(unit)) for name, unit in UNITS.items()]
    attributes.append(Attribute("capacitive_load_unit", list(CAPACITIVE_LOAD_UNIT)))
    attributes += [Attribute(name, _number(value, where)) for name, value in THRESHOLDS.items()]
    attributes += [
        Attribute("nom_process", "1"),
        Attribute("nom_voltage", vdd),
        Attribute("nom_temperature", temperature),
        Attribute("default_operating_conditions", _quoted(corner.name)),
    ]
    for name, pg_type in model.supplies:
        level = vdd if pg_type in POWER_TYPES else "0"
        attributes.append(Attribute("voltage_map", [name, level]))

    conditions = Group("operating_conditions", [_quoted(corner.name)], [
        Attribute("process", "1"),
        Attribute("voltage", vdd),
        Attribute("temperature", temperature),
    ])
    templates = _Templates()
    cell = _cell(model, templates)
    groups = [conditions, *templates.groups.values(), cell]
    return Group("library", [_quoted(model.library)], attributes, groups)


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------
def write(model: CellModel, path):
    path = Path(path)
    text = str(library_group(model)) + "\n"
    try:
        parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"liberty {model.name}: the written text does not parse: {_line(error)}") from None

    return textfile.replace(path, text)


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------
def _line(error):
    return " ".join(str(error).split()) or type(error).__name__


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, message):
        raise LibertyError(f"liberty {self.path}: {message}")

    def name_of(self, group):
        return self.text(group.args[0]) if group.args else ""

    def text(self, value):
        if isinstance(value, EscapedString):
            return value.value
        if isinstance(value, str):
            return value
        self.fail(f"{value!r} is not a name")

    def attribute(self, group, key, default=REQUIRED):
        values = group.get_attributes(key)
        if not values:
            if default is REQUIRED:
                self.fail(f"{group.group_name} {self.name_of(group)} has no {key}")
            return default
        if len(values) > 1:
            self.fail(f"{group.group_name} {self.name_of(group)} has {key} more than once")
        return values[0]

    def string(self, group, key, default=REQUIRED):
        if default is not REQUIRED and key not in group:
            return default
        return self.text(self.attribute(group, key))

    def number(self, group, key, default=REQUIRED):
        if default is not REQUIRED and key not in group:
            return default
        value = self.attribute(group, key)
        return self.real(value.value if isinstance(value, EscapedString) else value, key)

    def real(self, value, key):
        if isinstance(value, bool):
            self.fail(f"{key} {value!r} is not a number")
        try:
            number = float(value)
        except (TypeError, ValueError):
            self.fail(f"{key} {value!r} is not a number")
        if not math.isfinite(number):
            self.fail(f"{key} {value!r} is not a finite number")
        return number

    def row(self, value, key):
        return [self.real(item.strip(), key) for item in self.text(value).replace("\\\n", "").split(",")]

    def vector(self, group, key):
        value = self.attribute(group, key)
        if not isinstance(value, list) or len(value) != 1:
            self.fail(f"{group.group_name} {key} must be one quoted list")
        return self.row(value[0], key)

    def table(self, group):
        index_1 = self.vector(group, "index_1")
        index_2 = self.vector(group, "index_2")
        values = self.attribute(group, "values")
        if not isinstance(values, list):
            self.fail(f"{group.group_name} values must be quoted lists")
        rows = [self.row(value, "values") for value in values]
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            self.fail(f"{group.group_name} values do not match index_1 by index_2")
        return Table(index_1, index_2, rows)

    def vector_table(self, group):
        if "index_2" in group:
            self.fail(f"{group.group_name} of a {PULSE_WIDTH} has index_2, needs a 1-D table")
        index_1 = self.vector(group, "index_1")
        values = self.vector(group, "values")
        if len(values) != len(index_1):
            self.fail(f"{group.group_name} has {len(values)} values for {len(index_1)} index_1 points")
        if any(later <= earlier for earlier, later in zip(index_1, index_1[1:])):
            self.fail(f"{group.group_name} index_1 is not strictly increasing")
        return Table(index_1, [], values)

    def tables(self, group, names, read=None):
        read = read or self.table
        return {table.group_name: read(table) for table in group.groups if table.group_name in names}

    # units
    def check_units(self, library):
        for name, unit in UNITS.items():
            value = self.attribute(library, name)
            if isinstance(value, WithUnit):
                value = f"{value.value:g}{value.unit}"
            if self.text(value) != unit:
                self.fail(f"{name} is {value}, not {unit}")
        load = self.attribute(library, "capacitive_load_unit")
        if (not isinstance(load, list) or len(load) != 2 or self.real(load[0], "capacitive_load_unit") != 1
                or self.text(load[1]).lower() != CAPACITIVE_LOAD_UNIT[1]):
            self.fail(f"capacitive_load_unit is {load}, not 1 pf")

    # corner
    def corner(self, library):
        conditions = library.get_groups("operating_conditions")
        if len(conditions) != 1:
            self.fail(f"needs exactly one operating_conditions group, has {len(conditions)}")
        name = self.name_of(conditions[0])
        process = CORNERS[name][0] if name in CORNERS else name.split("_")[0]
        return Corner(name, process, self.number(conditions[0], "voltage"),
                      self.number(conditions[0], "temperature"))

    # pins
    def pin(self, group, arcs, constraints):
        name = self.name_of(group)
        direction = self.string(group, "direction")
        if direction not in DIRECTIONS:
            self.fail(f"pin {name} has unknown direction {direction}")
        pin = Pin(name, direction,
                  capacitance=self.number(group, "capacitance", 0.0),
                  rise_capacitance=self.number(group, "rise_capacitance", 0.0),
                  fall_capacitance=self.number(group, "fall_capacitance", 0.0),
                  clock=self.string(group, "clock", "false") == "true",
                  function=self.string(group, "function", None),
                  max_capacitance=self.number(group, "max_capacitance", None),
                  max_transition=self.number(group, "max_transition", None),
                  min_pulse_width_high=self.number(group, "min_pulse_width_high", None))

        powers = []
        for power in group.get_groups("internal_power"):
            related = self.string(power, "related_pin", None)
            condition = self.string(power, "when", None)
            if related is None and condition is not None:
                pin.power_when[condition], pin.power_index = self.input_energy(power, name)
            elif related is None:
                pin.power, pin.power_index = self.input_energy(power, name)
            else:
                powers.append(((related, self.string(power, "when", None)),
                               self.tables(power, POWER_TABLES)))

        for timing in group.get_groups("timing"):
            related = self.string(timing, "related_pin")
            timing_type = self.string(timing, "timing_type", "combinational")
            if timing_type in CONSTRAINT_TYPES:
                read = self.vector_table if timing_type == PULSE_WIDTH else self.table
                constraints.append(Constraint(name, related, timing_type,
                                              self.tables(timing, CONSTRAINT_TABLES, read),
                                              when=self.string(timing, "when", None)))
            elif timing_type in ARC_TYPES:
                arcs.append(Arc(name, related, timing_type, self.string(timing, "timing_sense"),
                                self.tables(timing, DELAY_TABLES), when=self.string(timing, "when", None)))
            else:
                self.fail(f"pin {name} has a timing group of unknown timing_type {timing_type}")

        # power goes to the first arc of the same related pin and condition
        for key, tables in powers:
            arc = next((arc for arc in arcs if arc.pin == name and (arc.related, arc.when) == key
                        and not arc.power), None)
            if arc is None:
                self.fail(f"pin {name} has internal_power from {key[0]} with no timing arc")
            arc.power = tables
        return pin

    def input_energy(self, group, name):
        power, index = {}, None
        for table in group.groups:
            if table.group_name not in POWER_TABLES:
                continue
            table_index = self.vector(table, "index_1")
            values = self.vector(table, "values")
            if len(values) != len(table_index) or (index is not None and table_index != index):
                self.fail(f"pin {name} {table.group_name} does not match its index_1")
            power[table.group_name], index = values, table_index
        return power, index or []

    # cell
    def model(self, library):
        if library.group_name != "library":
            self.fail(f"top group is {library.group_name}, not library")
        self.check_units(library)
        corner = self.corner(library)
        cells = library.get_groups("cell")
        if len(cells) != 1:
            self.fail(f"needs exactly one cell, has {len(cells)}")
        cell = cells[0]

        supplies = [(self.name_of(group), self.string(group, "pg_type"))
                    for group in cell.get_groups("pg_pin")]
        leakage = [Leakage(self.string(group, "when", ""), self.number(group, "value"))
                   for group in cell.get_groups("leakage_power")]
        arcs, constraints = [], []
        pins = [self.pin(group, arcs, constraints) for group in cell.get_groups("pin")]

        states = {}
        for kind, keys in (("latch", ("enable", "data_in")), ("ff", ("clocked_on", "next_state"))):
            groups = cell.get_groups(kind)
            if len(groups) > 1:
                self.fail(f"cell has more than one {kind} group")
            states[kind] = {key: self.string(groups[0], key) for key in keys} if groups else None

        return CellModel(self.name_of(cell), corner, self.number(cell, "area"), pins, supplies,
                         arcs=arcs, constraints=constraints, leakage=leakage,
                         latch=states["latch"], ff=states["ff"])


def parse(path) -> Group:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"liberty {path}: cannot be read: {_line(error)}") from None
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"liberty {path}: does not parse: {_line(error)}") from None


def read(path) -> CellModel:
    library = parse(path)
    return _Reader(Path(path)).model(library)
