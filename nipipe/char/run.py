# ---------------------------------------------------------------------------
# run.py  nipipe char: one ngspice process per corner
# ---------------------------------------------------------------------------
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from contextlib import ExitStack
from pathlib import Path

from nipipe.char import cells as cellspec
from nipipe.char import use
from nipipe.char.flop import Flop
from nipipe.char.measure import NEAR, Bracket, CharError, Bench, Constraints, pick_worst, search, table
from nipipe.char.model import SHORT, CORNERS, Arc, CellModel, Constraint, Corner, Leakage, Pin, Table
from nipipe.char.spice import Session
from nipipe.views import macro as lefmacro
from nipipe.qa.shapes import QaError, UNIT

ROOT = Path(__file__).resolve().parents[2]
SUPPLY_PINS = [("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"),
               ("VNB", "pwell")]

# slowest first, so the longest session starts first
ORDER = ["ss_075C_1v80", "tt_025C_1v80", "ff_000C_1v80"]

# the output load of the constraint runs, that of the logic check
CONSTRAINT_LOAD = 2e-15

# least distance of a stated constraint from the working end of its search
GUARD = 0.5e-12


class UsageError(Exception):
    pass


def corners(text):
    names = []
    for word in text.split(","):
        word = word.strip()
        name = SHORT.get(word, word)
        if name not in CORNERS:
            raise UsageError(f"unknown corner {word!r}; known: {', '.join(SHORT)}")
        if name not in names:
            names.append(name)
    return sorted(names, key=ORDER.index)


# ---------------------------------------------------------------------------
# One cell at one corner
# ---------------------------------------------------------------------------
def characterise(cell, corner_name, root=ROOT, log=None):
    spec = cellspec.spec(cell)
    corner = Corner.named(corner_name)
    log = log or (lambda text: None)
    area = _area(root, cell)
    netlist = root / "build" / "extracted" / f"{cell}.spice"
    folder = root / "build" / "char" / cell / corner_name
    internal = {"domino": ["X"], "ff": ["A", "B", "QB"]}.get(spec.kind, [])
    flop = spec.kind == "ff"
    session = Session(cell, netlist, corner, spec.inputs, [spec.output], folder, internal=internal,
                      output_guess=flop, slots={"ff": 4, "domino": 4}.get(spec.kind, 2),
                      hold_internal=flop)
    with ExitStack() as stack:
        stack.enter_context(session)
        bench = Bench(session, spec, corner)
        model = CellModel(cell, corner, area, [], SUPPLY_PINS)
        if spec.kind == "comb":
            _combinational(bench, spec, model, log)
        elif spec.kind == "domino":
            extracted = netlist.parent
            readers, model.transients = use.reader_capacitance(
                extracted, corner, folder / "readers", cellspec.SLEWS[1] * 1e-9)
            in_use = stack.enter_context(Session(
                cell, netlist, corner, spec.inputs, [spec.output], folder / "use",
                internal=internal, slots=4, around=use.around(spec, extracted)))
            _domino(bench, use.UseBench(in_use, spec, corner, readers), spec, model, log)
            model.transients += in_use.transients
        else:
            _flipflop(bench, spec, model, log)
        model.transients += session.transients
        model.brackets = [(pin, spec.clock, entry, row, column, bracket)
                          for pin, entry, row, column, bracket in bench.brackets]
    _write_brackets(model, folder / "brackets.csv")
    return model


def _write_brackets(model, path):
    """The last bracket of every constraint search, beside the session's deck."""
    lines = ["cell,corner,pin,related,timing_type,table,row,column,works,fails,runs"]
    for pin, related, entry, row, column, bracket in model.brackets:
        kind, table_name = entry.split("/")
        lines.append(f"{model.name},{model.corner.name},{pin},{related},{kind},{table_name},{row},"
                     f"{column},{bracket.works * 1e9:.6f},{bracket.fails * 1e9:.6f},{bracket.runs}")
    path.write_text("\n".join(lines) + "\n")


def _area(root, cell):
    try:
        macro = lefmacro.read(root / "build" / "lef" / f"{cell}.lef", cell)
    except QaError as error:
        raise CharError(str(error)) from None
    return round(macro.width * UNIT * macro.height * UNIT, 6)


def _leakage(bench, spec, model, clock_states):
    cases = [(state, clock) for state in spec.states() for clock in clock_states]
    # States with X discharged go last, so the guess of X changes once and
    # the deck is reloaded once; the Liberty keeps the order of the states.
    order = sorted(range(len(cases)), key=lambda index: cases[index][1] == 1
                   and spec.clock is not None and spec.value(cases[index][0]))
    watts = {}
    for index in order:
        state, clock = cases[index]
        watts[index] = bench.leakage(state, clock == 1)
    items = []
    for index, (state, clock) in enumerate(cases):
        full = dict(state)
        if spec.clock:
            full = {**state, spec.clock: clock}
        items.append(Leakage(cellspec.when(full), round(watts[index] * 1e9, 6)))
    model.leakage = items
    bench.leak_watts = sum(item.value for item in items) / len(items) * 1e-9


def _grid(bench, point, slews, loads):
    """Delay, transition and energy tables over slews by loads."""
    delay, transition, energy = [], [], []
    for slew in slews:
        rows = ([], [], [])
        for load in loads:
            result = point(slew * 1e-9, load * 1e-12)
            if result is None:
                raise CharError(f"{bench.spec.name}: no output edge at slew {slew} ns, "
                                f"load {load} pF")
            for row, value, scale in zip(rows, result, (1e9, 1e9, 1e12)):
                row.append(round(value * scale, 6))
        delay.append(rows[0])
        transition.append(rows[1])
        energy.append(rows[2])
    return delay, transition, energy


def _slower(results):
    """The output edge with the longer transition, or None if either is missing."""
    if None in results:
        return None
    return max(results, key=lambda item: item[1])


def _loads(max_cap_pf):
    return [float(f"{max_cap_pf * share:.3g}") for share in cellspec.LOAD_SHARES]


def _guess(slew, load):
    # window after the input edge, from a 20 kohm driver; a short one is extended and rerun
    return 0.3e-9 + 20e3 * load + 2 * slew


# ---------------------------------------------------------------------------
# Static cell
# ---------------------------------------------------------------------------
def _combinational(bench, spec, model, log):
    _leakage(bench, spec, model, [None])
    pin = spec.inputs[0]
    slews = cellspec.SLEWS
    limit = slews[-1] * 1e-9

    def worst_transition(load):
        return _slower([bench.comb_point(pin, rising, limit, load, _guess(limit, load))
                        for rising in (True, False)])

    max_cap = bench.max_capacitance(worst_transition, limit)
    loads = _loads(max_cap * 1e12)
    log(f"max_capacitance {max_cap * 1e15:.1f} fF")
    tables, power = {}, {}
    for rising_in, out_edge in ((False, "rise"), (True, "fall")):
        delay, transition, energy = _grid(
            bench, lambda s, c: bench.comb_point(pin, rising_in, s, c, _guess(s, c)), slews, loads)
        tables[f"cell_{out_edge}"] = table(slews, loads, delay)
        tables[f"{out_edge}_transition"] = table(slews, loads, transition)
        power[f"{out_edge}_power"] = table(slews, loads, energy)
    model.arcs.append(Arc(spec.output, pin, "combinational", "negative_unate", tables, power))
    charge = bench.pin_charge(pin, {}, slews[1] * 1e-9)
    model.pins = [_input(pin, charge),
                  Pin(spec.output, "output", function=spec.function,
                      max_capacitance=round(max_cap * 1e12, 6), max_transition=slews[-1])]


def _input(pin, charge, clock=False, power=None, index=None):
    rise = charge["rise_capacitance"] * 1e12
    fall = charge["fall_capacitance"] * 1e12
    return Pin(pin, "input", capacitance=round(max(rise, fall), 6),
               rise_capacitance=round(rise, 6), fall_capacitance=round(fall, 6), clock=clock,
               power=power or {}, power_index=index or [])


# ---------------------------------------------------------------------------
# Domino cell
# ---------------------------------------------------------------------------
def _domino(bench, in_use, spec, model, log):
    _leakage(bench, spec, model, [0, 1])
    slews = cellspec.SLEWS
    middle = slews[len(slews) // 2] * 1e-9
    probe_load = 5e-15
    clock = spec.clock
    states = spec.states()
    high = spec.least_true_states()
    low = [state for state in states if not spec.value(state)]

    # slowest side states at the middle slew
    def delay_of(result):
        return None if result is None else result[0]

    rise_state = _worst(high, lambda s: delay_of(bench.clock_point(s, True, middle, probe_load,
                                                                     _guess(middle, probe_load))))
    fall_state = _worst(low, lambda s: delay_of(bench.clock_point(s, False, middle, probe_load,
                                                                    _guess(middle, probe_load),
                                                                    before=rise_state)))
    # transients that each data pin costs, for the projection of wider cells
    spent = dict.fromkeys(spec.data, 0)
    data_states = {}
    for pin in spec.data:
        begin = bench.transients
        data_states[pin] = _worst(
            spec.side_states(pin),
            lambda s: delay_of(bench.data_point(pin, s, middle, probe_load,
                                                _guess(middle, probe_load), middle)))
        spent[pin] += bench.transients - begin
    log(f"side states: rise {rise_state}, fall {fall_state}")

    # max_capacitance from the clock edges at the largest slew
    limit = slews[-1] * 1e-9

    def worst_transition(load):
        return _slower([bench.clock_point(rise_state, True, limit, load, _guess(limit, load)),
                        bench.clock_point(fall_state, False, limit, load, _guess(limit, load),
                                          before=rise_state)])

    max_cap = bench.max_capacitance(worst_transition, limit)

    # Both edges must finish in the shortest CLK phase, which may lower
    # max_capacitance, and the least pulse is stated there. The runs are made
    # as a block uses the cell, with CLK from the clock inverter and readers on
    # Y. The state that is slowest to finish an edge changes with the load and
    # need not be the one with the longest delay, so every pair of states
    # before and after the hold is run.
    slowest = cellspec.CLOCK_SLEW_LIMIT * 1e-9
    level = _settle_level(in_use, [(s, b) for s in high for b in low],
                          [(s, b) for s in low for b in high])
    max_cap = bench.settle_capacitance(lambda load: level(slowest, cellspec.EVAL_PHASE, load),
                                       max_cap, cellspec.SETTLE_SHARE, floor=in_use.readers)
    pulse = _least_pulse(level, [slews[0] * 1e-9, slowest], max_cap)
    bench.brackets.append((clock, "min_pulse_width_high/pin", 0, 0, pulse))
    loads = _loads(max_cap * 1e12)
    for slew, drive in in_use.drives.items():
        log(f"clock inverter at {slew * 1e12:.0f} ps: load {drive.load * 1e15:.2f} fF, CLK rise "
            f"{drive.rise_slew * 1e12:.1f} ps, fall {drive.fall_slew * 1e12:.1f} ps")
    log(f"readers {in_use.readers * 1e15:.3f} fF, CLK pulses within {in_use.moved * 1e12:.2f} ps "
        f"of those asked for")
    log(f"max_capacitance {max_cap * 1e15:.1f} fF, min_pulse_width_high "
        f"{pulse.works * 1e9:.4f} ns")

    # clock arc
    tables, power = {}, {}
    for rising, state, edge in ((True, rise_state, "rise"), (False, fall_state, "fall")):
        delay, transition, energy = _grid(
            bench, lambda s, c: bench.clock_point(state, rising, s, c, _guess(s, c), before=rise_state),
            slews, loads)
        tables[f"cell_{edge}"] = table(slews, loads, delay)
        tables[f"{edge}_transition"] = table(slews, loads, transition)
        power[f"{edge}_power"] = table(slews, loads, energy)
    model.arcs.append(Arc(spec.output, clock, "rising_edge", "non_unate", tables, power))

    # data arcs
    data_tables = {}
    for pin in spec.data:
        begin = bench.transients
        state = data_states[pin]
        delay, transition, energy = _grid(
            bench, lambda s, c: bench.data_point(pin, state, s, c, _guess(s, c), middle),
            slews, loads)
        spent[pin] += bench.transients - begin
        data_tables[pin] = table(slews, loads, delay)
        model.arcs.append(Arc(spec.output, pin, "combinational", "positive_unate",
                              {"cell_rise": data_tables[pin],
                               "rise_transition": table(slews, loads, transition)},
                              {"rise_power": table(slews, loads, energy)}))
    log(f"arcs done, {bench.transients} transients")

    # constraints
    clock_tables = model.arcs[0].tables
    constraint_slews = [slews[i] for i in cellspec.CONSTRAINT_SLEWS]
    load = CONSTRAINT_LOAD
    found, references = {}, {}
    for pin in spec.data:
        begin = bench.transients
        delays = {
            "clock_rise": _lookup(clock_tables["cell_rise"], load * 1e12),
            "clock_fall": _lookup(clock_tables["cell_fall"], load * 1e12),
            "data_rise": _lookup(data_tables[pin], load * 1e12),
        }
        races = Constraints(bench, pin, data_states[pin], delays, references)
        # A pin with a complement rail flips its partner too, which in the other
        # states discharges X at any time in evaluation, so no hold serves them:
        # its holds are stated for the state in which it controls.
        partner = spec.partner(pin)
        hold_when = None
        if partner:
            side = {name: value for name, value in data_states[pin].items()
                    if name not in (pin, partner)}
            hold_when = cellspec.when(side)
        for kind, sense in (("setup_rising", "fall_constraint"), ("hold_rising", "fall_constraint"),
                            ("setup_falling", "rise_constraint"),
                            ("hold_falling", "rise_constraint")):
            values = []
            for row_index, clock_slew in enumerate(constraint_slews):
                row = []
                for column, data_slew in enumerate(constraint_slews):
                    point = (kind, row_index, column)
                    bracket = getattr(races, kind)(clock_slew * 1e-9, data_slew * 1e-9, load,
                                                   near=_predict(found, pin, point))
                    found[pin, point] = bracket
                    bench.brackets.append((pin, f"{kind}/{sense}", row_index, column, bracket))
                    row.append(_limit(bracket.works))
                values.append(row)
            model.constraints.append(Constraint(
                pin, clock, kind, {sense: table(constraint_slews, constraint_slews, values)},
                when=hold_when if kind.startswith("hold") else None))
        spent[pin] += bench.transients - begin
    log(f"constraints done, {bench.transients} transients")

    # pins; data pins move in precharge, with the rails low and their complements high
    resting = {pin: 0 for pin in spec.data}
    for complement in spec.pairs.values():
        resting[complement] = 1
    model.pins = []
    for pin in spec.inputs:
        if pin == clock:
            model.pins.append(_clock_pin(bench, spec, rise_state, fall_state, slews))
            model.pins[-1].min_pulse_width_high = _limit(pulse.works)
            model.pins[-1].max_transition = cellspec.CLOCK_SLEW_LIMIT
            continue
        side = {name: value for name, value in resting.items()
                if name not in (pin, spec.partner(pin))}
        begin = bench.transients
        charge = bench.pin_charge(pin, side, slews[1] * 1e-9)
        spent[pin] += bench.transients - begin
        model.pins.append(_input(pin, charge))
    model.pins.append(Pin(spec.output, "output", function="IQ",
                          max_capacitance=round(max_cap * 1e12, 6), max_transition=slews[-1]))
    model.latch = {"enable": clock, "data_in": spec.function}
    model.pin_transients = spent
    model.rise_candidates = len(high)


def _settle_level(bench, true_pairs, false_pairs):
    """Worst share of a pulse's evaluations that Y must finish: every false one
    after a held 1, judged from ground, and every true one after a held 0,
    judged from the supply. Y floats at the level it reached once CLK falls.
    Each pair is (state, before)."""
    if not true_pairs or not false_pairs:
        raise CharError("no pair of states to settle")

    def level(slew, width, load):
        return max([bench.false_evaluation(state, before, slew, width, load)
                    for state, before in false_pairs]
                   + [bench.true_evaluation(state, before, slew, width, load)
                      for state, before in true_pairs])
    return level


def _least_pulse(level, slews, load):
    """Least CLK high pulse after which Y stands within SETTLE_SHARE of its
    rail, the larger over the clock slews; level(slew, width, load) gives Y's
    share. Each search runs from the phase down to the pulse's own ramp."""
    found = []
    for slew in slews:
        ramp = slew / 0.6
        longest = 2 * cellspec.EVAL_PHASE
        found.append(search(lambda width, slew=slew: level(slew, width, load) - cellspec.SETTLE_SHARE,
                            cellspec.EVAL_PHASE, max(0.6 * cellspec.EVAL_PHASE, ramp),
                            limits=(ramp, longest)))
    worst = max(found, key=lambda bracket: bracket.works)
    return Bracket(worst.works, worst.fails, sum(bracket.runs for bracket in found))


def _predict(found, pin, point):
    """(crossing, half width) of a constraint point from the pins searched
    before: the last one's crossing there, moved by the difference of both
    pins at the first point of the table; None for the first pin, whose
    searches start from the delay tables."""
    earlier = [other for other, at in found if at == point and other != pin]
    if not earlier:
        return None
    other = earlier[-1]
    first = (point[0], 0, 0)
    shift = 0.0
    if (pin, first) in found and (other, first) in found:
        shift = found[pin, first].works - found[other, first].works
    return found[other, point].works + shift, NEAR


def _clock_pin(bench, spec, rise_state, fall_state, slews):
    charge = bench.pin_charge(spec.clock, fall_state, slews[1] * 1e-9)
    pin = _input(spec.clock, charge, clock=True)
    # CLK's own energy in the state that each when names, with the output already
    # at its value: the precharge of a discharged X (function true) and of a kept X
    # (function false). A prepared cycle comes first, so that the measured one finds
    # F as the state leaves it: after a false evaluation F is charged, and the charge
    # that the first false evaluation after a true one gives F is not CLK's.
    groups = {}
    for name, state, y_start in (("true", rise_state, 1), ("false", fall_state, 0)):
        groups[name] = _energies(bench, spec.clock, state, slews, y_start=y_start, prepared=True)
    pin.power_when = {
        spec.function: groups["true"],
        f"!({spec.function})": groups["false"],
    }
    pin.power_index = list(slews)
    return pin


# ---------------------------------------------------------------------------
# Flip-flop
# ---------------------------------------------------------------------------
def _flipflop(bench, spec, model, log):
    flop = Flop(bench)
    clock, data, out = spec.clock, spec.data[0], spec.output
    items = []
    for level in (0, 1):
        for value in (0, 1):
            for stored in (0, 1):
                watts = flop.leakage(level, value, stored)
                items.append(Leakage(cellspec.when({clock: level, data: value, out: stored}),
                                     round(watts * 1e9, 6)))
    model.leakage = items
    bench.leak_watts = sum(item.value for item in items) / len(items) * 1e-9
    if flop.lost:
        log(f"leakage with floating nodes held: {', '.join(flop.lost)}")

    # the slowest clock edge at which both levels are still stored ends the tables
    probe_load = 5e-15
    works, fails = flop.slew_limit(probe_load)
    # the working end is the lower slew here
    bench.brackets.append((clock, "max_transition/slew", 0, 0, Bracket(works, fails, flop.slew_runs)))
    limit = _round_down(works * 1e9)
    log(f"clock slew: stores at {works * 1e9:.3f} ns, fails at {fails * 1e9:.3f} ns, "
        f"max_transition {limit} ns")
    slews = cellspec.FLOP_CLOCK_SLEWS + [limit]

    # max_capacitance from a 600 ps output transition at a 600 ps clock
    output_limit = cellspec.SLEWS[-1] * 1e-9

    def worst_transition(load):
        return _slower([flop.clock_point(new, output_limit, load, _guess(output_limit, load))
                        for new in (1, 0)])

    max_cap = bench.max_capacitance(worst_transition, output_limit)
    loads = _loads(max_cap * 1e12)
    log(f"max_capacitance {max_cap * 1e15:.1f} fF")

    tables, power = {}, {}
    for new, edge in ((1, "rise"), (0, "fall")):
        delay, transition, energy = _grid(
            bench, lambda s, c: flop.clock_point(new, s, c, _guess(s, c)), slews, loads)
        tables[f"cell_{edge}"] = table(slews, loads, delay)
        tables[f"{edge}_transition"] = table(slews, loads, transition)
        power[f"{edge}_power"] = table(slews, loads, energy)
    model.arcs.append(Arc(out, clock, "rising_edge", "non_unate", tables, power))
    log(f"arcs done, {bench.transients} transients")

    # pulse widths, then setup and hold of D
    load = CONSTRAINT_LOAD
    delays = {new: _lookup(tables[name], load * 1e12) for new, name in ((1, "cell_rise"), (0, "cell_fall"))}
    # near the slew limit a slow falling edge already upsets the stored value, so
    # pulse widths and constraints stop at the clock slews of the constraint tables
    clock_slews = [slews[i] for i in cellspec.FLOP_CONSTRAINT_CLOCK]
    widths = {}
    for high, name in ((True, "rise_constraint"), (False, "fall_constraint")):
        entries = []
        for row_index, slew in enumerate(clock_slews):
            bracket = flop.pulse(high, slew * 1e-9, load,
                                 {new: delays[new](slew * 1e-9) for new in (0, 1)})
            bench.brackets.append((clock, f"min_pulse_width/{name}", row_index, 0, bracket))
            entries.append(_limit(bracket.works))
        widths[name] = Table(clock_slews, [], entries)
    model.constraints.append(Constraint(clock, clock, "min_pulse_width", widths))

    data_slews = [cellspec.SLEWS[i] for i in cellspec.CONSTRAINT_SLEWS]
    for kind, race in (("setup_rising", flop.setup), ("hold_rising", flop.hold)):
        constraint_tables = {}
        # a rise constraint is D rising: setup stores 1, hold keeps 0
        for name, value in (("rise_constraint", 1), ("fall_constraint", 0)):
            if kind == "hold_rising":
                value = 1 - value
            values = []
            for row_index, clock_slew in enumerate(clock_slews):
                at = {new: delays[new](clock_slew * 1e-9) for new in (0, 1)}
                row = []
                for column, data_slew in enumerate(data_slews):
                    bracket = race(value, clock_slew * 1e-9, data_slew * 1e-9, load, at)
                    bench.brackets.append((data, f"{kind}/{name}", row_index, column, bracket))
                    row.append(_limit(bracket.works))
                values.append(row)
            constraint_tables[name] = table(clock_slews, data_slews, values)
        model.constraints.append(Constraint(data, clock, kind, constraint_tables))
    log(f"constraints done, {bench.transients} transients")

    # pins: CLK toggles with Q already at D, D toggles while CLK is low
    middle = cellspec.SLEWS[1] * 1e-9
    clock_pin = _input(clock, bench.pin_charge(clock, {data: 0}, middle), clock=True)
    clock_pin.max_transition = limit
    clock_pin.power_index = list(cellspec.SLEWS)
    for value in (0, 1):
        clock_pin.power_when[cellspec.when({data: value, out: value})] = _energies(
            bench, clock, {data: value}, cellspec.SLEWS, y_start=value)
    data_pin = _input(data, bench.pin_charge(data, {}, middle),
                      power=_energies(bench, data, {}, cellspec.SLEWS), index=list(cellspec.SLEWS))
    model.pins = [clock_pin, data_pin,
                  Pin(out, "output", function="IQ", max_capacitance=round(max_cap * 1e12, 6),
                      max_transition=cellspec.SLEWS[-1])]
    model.ff = {"clocked_on": clock, "next_state": data}


def _limit(found):
    """A constraint found by a search (s) as stated (ns): at least GUARD further
    to the working side, which is always the larger value, and rounded up to a
    whole picosecond, so a second simulation with other time steps does not
    land on the failing side."""
    return round(math.ceil(round((found + GUARD) * 1e12, 6)) * 1e-3, 6)


def _round_down(value):
    """value to two significant digits, rounded towards zero."""
    scale = 10 ** (math.floor(math.log10(value)) - 1)
    return round(math.floor(value / scale + 1e-9) * scale, 6)


def _energies(bench, pin, state, slews, y_start=0, prepared=False):
    """rise_power and fall_power of an input pin (pJ) over the slews (ns)."""
    rises, falls = [], []
    for slew in slews:
        figures = bench.pin_charge(pin, state, slew * 1e-9, y_start=y_start, prepared=prepared)
        rises.append(round(figures["rise_power"] * 1e12, 6))
        falls.append(round(figures["fall_power"] * 1e12, 6))
    return {"rise_power": rises, "fall_power": falls}


def _lookup(tab, load):
    """Delay (s) at a table slew and at a load inside the table, linear in load."""
    loads = tab.index_2
    if not loads[0] <= load <= loads[-1]:
        raise CharError(f"load {load} pF outside the table")
    right = next(i for i in range(1, len(loads)) if loads[i] >= load)
    share = (load - loads[right - 1]) / (loads[right] - loads[right - 1])
    values = {round(slew, 6): row[right - 1] + share * (row[right] - row[right - 1])
              for slew, row in zip(tab.index_1, tab.values)}

    def find(slew):
        key = round(slew * 1e9, 6)
        if key in values:
            return values[key] * 1e-9
        raise CharError(f"no table row at slew {slew * 1e9} ns")
    return find


def _worst(states, delay):
    if not states:
        raise CharError("no side state")
    delays = {json.dumps(state, sort_keys=False): delay(state) for state in states}
    return json.loads(pick_worst(delays))


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def _job(cell, corner_name, root):
    began = time.perf_counter()
    lines = []
    model = characterise(cell, corner_name, Path(root), log=lines.append)
    return model, time.perf_counter() - began, lines


def run(cells, corner_text="tt_25,ss_75,ff_0", root=ROOT, jobs=None, out="lib"):
    try:
        names = corners(corner_text)
        for cell in cells:
            cellspec.spec(cell)
    except UsageError as error:
        print(f"nipipe char: {error}", file=sys.stderr)
        return 2
    except cellspec.CellUnknown as error:
        print(f"nipipe char: unknown cell {error.args[0]}; known: {', '.join(cellspec.CELLS)}",
              file=sys.stderr)
        return 2
    from nipipe.char import liberty

    work = [(cell, corner) for corner in names for cell in cells]
    jobs = jobs or min(len(work), len(os.sched_getaffinity(0)))
    failed = 0
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {(cell, corner): pool.submit(_job, cell, corner, str(root)) for cell, corner in work}
        for (cell, corner), future in futures.items():
            target = Path(root) / out / corner / f"{cell}.lib"
            try:
                model, seconds, lines = future.result()
            except CharError as error:
                print(f"nipipe char: {cell} {corner}: {error}; {target} left as it was",
                      file=sys.stderr)
                failed = 1
                continue
            target.parent.mkdir(parents=True, exist_ok=True)
            liberty.write(model, target)
            (Path(root) / "build" / "char" / cell / corner / "char.log").write_text(
                "\n".join(lines) + "\n")
            print(f"{cell} {corner}: {model.transients} transients, {seconds:.1f} s -> "
                  f"{os.path.relpath(target, root)}")
    return failed
