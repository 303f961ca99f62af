# ---------------------------------------------------------------------------
# test_char_figures.py  Characterised figures against second simulations
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from nipipe.char import liberty
from nipipe.char.run import CONSTRAINT_LOAD
from nipipe.char.spice import model_lines
from nipipe.views import verilog

LIB = ROOT / "lib"
EXTRACTED = ROOT / "build" / "extracted"
MODELS = ROOT / "cells"

# min, typ and max of a specify triple
TRIPLE_CORNERS = ("ff_000C_1v80", "tt_025C_1v80", "ss_075C_1v80")
SPECIFY_CELLS = ("npp_clkinv_2", "npp_dor4_1", "npp_dp_1", "npp_dg_1")

TIMEOUT = 300
LEAKAGE_SHARE = 0.02
ENERGY_SHARE = 0.10
TRANSITION_SHARE = 0.05
HALF_LOAD_SHARE = 0.75
PUSH_OUT = 0.01
RAIL = 0.95
SWEEP_STEP = 1e-12
SWEEP_STEPS = 25
CONSTRAINT_MARGIN = 8e-12
SETTLED = 0.6e-9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIPLE = rf"{NUMBER}:{NUMBER}:{NUMBER}"
PATH_LINE = re.compile(rf"^(?P<statement>(?:if \(.*\) )?\(.*\))\s+=\s+"
                       rf"\((?P<values>{TRIPLE}(?:,\s*{TRIPLE})?)\);$")
CHECK_LINE = re.compile(rf"^(?P<statement>\$(?:setuphold|setup|hold)\(.*?)"
                        rf",\s*(?P<values>{TRIPLE}(?:,\s*{TRIPLE})?)\);$")
ECHO = re.compile(r"^@@(\S+)\s+(\S+)\s*$")


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def lib_model(corner, cell):
    path = LIB / corner / f"{cell}.lib"
    if not path.is_file():
        pytest.fail(f"no Liberty file {path}")
    return liberty.read(path)


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist {path}; run make cells")
    return path


def ports(cell):
    for line in netlist(cell).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    pytest.fail(f"{netlist(cell)} has no .subckt {cell}")


def output_pin(model):
    found = [pin for pin in model.pins if pin.direction == "output"]
    assert len(found) == 1, f"{model.name}: expected one output pin"
    return found[0]


def only(items, what):
    assert len(items) == 1, f"expected one {what}, found {len(items)}"
    return items[0]


def levels(when):
    """Pin levels of a Liberty condition such as !A1&CLK."""
    found = {}
    for term in when.split("&"):
        term = term.strip()
        match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", term)
        if not match:
            pytest.fail(f"condition {when!r} is not a product of pins")
        found[match.group(2)] = 0 if match.group(1) else 1
    return found


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def ramp(at, slew, to):
    """Straight edge with its 50% point at `at` and 20 to 80% time `slew`."""
    length = slew / 0.6
    return at - length / 2, length, to


def pwl(level, edges):
    points = [(0.0, level)]
    for start, length, to in edges:
        points += [(start, points[-1][1]), (start + length, to)]
    return "PWL(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def instance(name, cell, nets):
    missing = [port for port in ports(cell) if port not in nets]
    assert not missing, f"{cell}: no net for {' '.join(missing)}"
    return f"x{name} {' '.join(nets[port] for port in ports(cell))} {cell}"


def deck(title, corner, cell, body, control):
    lines = [f"* {title}"] + model_lines(corner.process)
    lines.append(f'.include "{netlist(cell)}"')
    lines += body
    lines += [f".temp {corner.temp}", ".options reltol=1e-4", ".control"]
    lines += control + [".endc", ".end"]
    return lines


def ngspice(folder, lines, required, optional=()):
    """Runs a deck in batch mode and returns every `echo @@name value` it
    printed; a required figure that is missing or not finite fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env={**os.environ, "HOME": str(folder)})
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past {TIMEOUT} s in {folder}")
    output = done.stdout + done.stderr
    values = {}
    for line in output.splitlines():
        match = ECHO.match(line.strip())
        if match:
            try:
                number = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(number):
                values[match.group(1)] = number
    missing = [name for name in required if name not in values]
    if done.returncode != 0 or missing:
        tail = " | ".join(output.strip().splitlines()[-6:])
        pytest.fail(f"ngspice in {folder} exited {done.returncode}, missing {missing[:5]}: {tail}")
    return {name: values.get(name) for name in list(required) + list(optional)}


def echo(names):
    return [f"echo @@{name} $&{name}" for name in names]


def close(measured, expected, share):
    return abs(measured - expected) <= share * abs(expected)


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------
def leakage_power(tmp_path, corner, cell, state, dynamic_high):
    """Supply power (W) from VPWR and VPB at the DC operating point of state."""
    vdd = corner.vdd
    nets = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"}
    body = [f"vpwr vpwr 0 {vdd:.6g}", f"vpb vpb 0 {vdd:.6g}"]
    for port in ports(cell):
        if port not in nets:
            nets[port] = port.lower()
        if port in state:
            body.append(f"v{port.lower()} {port.lower()} 0 {state[port] * vdd:.6g}")
    body.append(instance("dut", cell, nets))
    if dynamic_high:
        body.append(f".nodeset v(xdut.x)={vdd:.6g}")
    control = ["op", f"let power = -(i(vpwr) + i(vpb)) * {vdd:.6g}"]
    names = ["power"]
    if dynamic_high:
        control.append("let dynamic = v(xdut.x)")
        names.append("dynamic")
    values = ngspice(tmp_path, deck(f"leakage {cell} {corner.name}", corner, cell, body,
                                    control + echo(names)), names)
    if dynamic_high:
        assert values["dynamic"] > 0.9 * vdd, f"X is at {values['dynamic']:.3g} V, not held high"
    return values["power"]


def stated_cell_leakage(corner, cell):
    group = liberty.parse(LIB / corner / f"{cell}.lib")
    cell_group = only(group.get_groups("cell"), "cell group")
    return float(only(cell_group.get_attributes("cell_leakage_power"), "cell_leakage_power"))


@pytest.mark.parametrize("corner_name, cell, when, dynamic_high", [
    ("tt_025C_1v80", "npp_dor4_1", "!A1&!A2&!A3&!A4&CLK", True),
    ("ss_075C_1v80", "npp_clkinv_2", "A", False),
])
def test_leakage_of_one_state(tmp_path, corner_name, cell, when, dynamic_high):
    model = lib_model(corner_name, cell)
    item = only([item for item in model.leakage if item.when == when], f"leakage_power when {when}")
    state = levels(when)
    assert set(state) == {pin.name for pin in model.pins if pin.direction == "input"}

    watts = leakage_power(tmp_path, model.corner, cell, state, dynamic_high)
    print(f"{cell} {corner_name} {when}: Liberty {item.value:.6g} nW, deck {watts * 1e9:.6g} nW")
    assert close(watts * 1e9, item.value, LEAKAGE_SHARE)

    others = [other.value for other in model.leakage if other is not item]
    assert not any(close(watts * 1e9, value, LEAKAGE_SHARE) for value in others)

    mean = sum(other.value for other in model.leakage) / len(model.leakage)
    stated = stated_cell_leakage(corner_name, cell)
    print(f"{cell} {corner_name}: cell_leakage_power {stated:.6g} nW, mean of states {mean:.6g} nW")
    assert math.isclose(stated, mean, rel_tol=1e-5)


# ---------------------------------------------------------------------------
# Internal energy
# ---------------------------------------------------------------------------
def grid_point(table, i, j):
    return table.index_1[i] * 1e-9, table.index_2[j] * 1e-12, table.values[i][j] * 1e-12


def energies(tmp_path, corner, cell, body, windows):
    """Supply energy (J) of each named window."""
    control = [f"tran 1p {max(stop for _, stop in windows.values()) + 0.1e-9:.9g}"]
    names = []
    for name, (start, stop) in windows.items():
        for supply in ("vpwr", "vpb"):
            control.append(f"meas tran {name}_{supply} integ i({supply}) from={start:.9g} to={stop:.9g}")
            names.append(f"{name}_{supply}")
    values = ngspice(tmp_path, deck(f"energy {cell} {corner.name}", corner, cell, body,
                                    control + echo(names)), names)
    return {name: -(values[f"{name}_vpwr"] + values[f"{name}_vpb"]) * corner.vdd for name in windows}


def assert_energy(label, measured, stated, swapped):
    print(f"{label}: Liberty {stated * 1e12:.6g} pJ, deck {measured * 1e12:.6g} pJ")
    assert close(measured, stated, ENERGY_SHARE)
    assert not close(measured, 2 * stated, ENERGY_SHARE)
    assert not close(measured, stated / 2, ENERGY_SHARE)
    if swapped is not None:
        assert not close(measured, swapped, ENERGY_SHARE)


def test_inverter_energy_per_edge_and_per_cycle(tmp_path):
    cell = "npp_clkinv_2"
    model = lib_model("tt_025C_1v80", cell)
    vdd = model.corner.vdd
    arc = only(model.arcs, "arc")
    slew, load, rise_power = grid_point(arc.power["rise_power"], 1, 2)
    _, fall_load, fall_power = grid_point(arc.power["fall_power"], 1, 2)
    assert fall_load == load
    leak = model.cell_leakage_power * 1e-9

    # input rises (Y falls), then falls (Y rises)
    first, second, stop = 0.2e-9, 2.2e-9, 4.2e-9
    edges = [(first, slew / 0.6, vdd), (second, slew / 0.6, 0.0)]
    body = [f"vpwr vpwr 0 {vdd:.6g}", f"vpb vpb 0 {vdd:.6g}", f"va a 0 {pwl(0.0, edges)}",
            instance("dut", cell, {"A": "a", "Y": "y", "VPWR": "vpwr", "VPB": "vpb", "VGND": "0",
                                   "VNB": "0"}),
            f"cload y 0 {load:.6g}"]
    drawn = energies(tmp_path, model.corner, cell, body,
                     {"fall": (first, second), "rise": (second, stop)})

    half = 0.5 * load * vdd ** 2
    measured_fall = drawn["fall"] - half - leak * (second - first)
    measured_rise = drawn["rise"] - half - leak * (stop - second)
    cycle = drawn["fall"] + drawn["rise"] - 2 * half - leak * (stop - first)
    assert_energy(f"{cell} cycle", cycle, rise_power + fall_power, None)
    assert_energy(f"{cell} fall_power", measured_fall, fall_power, rise_power)
    assert_energy(f"{cell} rise_power", measured_rise, rise_power, fall_power)


def test_domino_clock_energy(tmp_path):
    cell = "npp_dor4_1"
    model = lib_model("tt_025C_1v80", cell)
    vdd = model.corner.vdd
    arc = only([arc for arc in model.arcs if arc.related == "CLK"], "CLK arc")
    slew, load, rise_power = grid_point(arc.power["rise_power"], 1, 2)
    _, _, fall_power = grid_point(arc.power["fall_power"], 1, 2)
    leak = model.cell_leakage_power * 1e-9
    quick = 0.04e-9

    # evaluation of a false function holds Y low; A1 rises in the precharge and
    # the next CLK rise raises Y; A1 falls in the next precharge and CLK lowers Y
    rise_at, fall_at, span = 1.0e-9, 3.7e-9, 1.5e-9
    clock = [ramp(0.3e-9, quick, 0.0), ramp(rise_at, slew, vdd), ramp(3.0e-9, quick, 0.0),
             ramp(fall_at, slew, vdd)]
    data = [ramp(0.6e-9, quick, vdd), ramp(3.3e-9, quick, 0.0)]
    nets = {"CLK": "clk", "A1": "a1", "A2": "0", "A3": "0", "A4": "0", "Y": "y", "VPWR": "vpwr",
            "VPB": "vpb", "VGND": "0", "VNB": "0"}
    body = [f"vpwr vpwr 0 {vdd:.6g}", f"vpb vpb 0 {vdd:.6g}", f"vclk clk 0 {pwl(vdd, clock)}",
            f"va1 a1 0 {pwl(0.0, data)}", instance("dut", cell, nets), f"cload y 0 {load:.6g}",
            f".nodeset v(xdut.x)={vdd:.6g}"]
    rise_start = clock[1][0]
    fall_start = clock[3][0]
    drawn = energies(tmp_path, model.corner, cell, body,
                     {"rise": (rise_start, rise_start + span), "fall": (fall_start, fall_start + span)})

    half = 0.5 * load * vdd ** 2
    measured_rise = drawn["rise"] - half - leak * span
    measured_fall = drawn["fall"] - half - leak * span
    assert_energy(f"{cell} CLK rise_power", measured_rise, rise_power, fall_power)
    assert_energy(f"{cell} CLK fall_power", measured_fall, fall_power, rise_power)


# ---------------------------------------------------------------------------
# max_capacitance
# ---------------------------------------------------------------------------
def worst(transitions):
    """Name and value of the slowest output edge."""
    if not transitions:
        pytest.fail("no output edge to compare")
    name = max(transitions, key=lambda key: (transitions[key], key))
    return name, transitions[name]


def transitions(tmp_path, corner, cell, body, edges, vdd, stop):
    """20 to 80% time of each (net, rising, after, settled) edge."""
    low, high = 0.2 * vdd, 0.8 * vdd
    control = [f"tran 1p {stop + 0.1e-9:.9g}"]
    names = []
    for name, (net, rising, after, settled) in edges.items():
        sense = "rise" if rising else "fall"
        first, last = (low, high) if rising else (high, low)
        control.append(f"meas tran {name} trig v({net}) val={first:.6g} {sense}=1 td={after:.9g} "
                       f"targ v({net}) val={last:.6g} {sense}=1 td={after:.9g}")
        control.append(f"meas tran {name}_end find v({net}) at={settled:.9g}")
        names += [name, f"{name}_end"]
    values = ngspice(tmp_path, deck(f"max_capacitance {cell} {corner.name}", corner, cell, body,
                                    control + echo(names)), names)
    for name, (net, rising, _, _) in edges.items():
        final = values[f"{name}_end"]
        assert (final > RAIL * vdd) if rising else (final < (1 - RAIL) * vdd), \
            f"{name}: {net} ends at {final:.3g} V"
    return {name: values[name] for name in edges}


def check_max_capacitance(model, found):
    pin = output_pin(model)
    for load in ("full", "half"):
        print(f"{model.name} {model.corner.name} at {load} max_capacitance: " + ", ".join(
            f"{name} {value * 1e9:.4g} ns" for name, value in found[load].items()))
    limit = pin.max_transition * 1e-9
    name, value = worst(found["full"])
    assert abs(value - limit) <= TRANSITION_SHARE * limit, f"worst edge {name}"
    _, value = worst(found["half"])
    assert value < HALF_LOAD_SHARE * limit


def largest_slew(model):
    slews = {table.index_1[-1] for arc in model.arcs for table in arc.tables.values()}
    assert len(slews) == 1
    slew = slews.pop()
    assert output_pin(model).max_transition == slew
    return slew * 1e-9


def test_inverter_max_capacitance(tmp_path):
    cell = "npp_clkinv_2"
    model = lib_model("ss_075C_1v80", cell)
    vdd = model.corner.vdd
    slew = largest_slew(model)
    load = output_pin(model).max_capacitance * 1e-12

    first, second, stop = 0.2e-9, 4.2e-9, 8.2e-9
    edges = [(first, slew / 0.6, vdd), (second, slew / 0.6, 0.0)]
    body = [f"vpwr vpwr 0 {vdd:.6g}", f"vpb vpb 0 {vdd:.6g}", f"va a 0 {pwl(0.0, edges)}"]
    measured = {}
    for share, name in ((1.0, "full"), (0.5, "half")):
        body += [instance(name, cell, {"A": "a", "Y": f"y_{name}", "VPWR": "vpwr", "VPB": "vpb",
                                       "VGND": "0", "VNB": "0"}),
                 f"c{name} y_{name} 0 {load * share:.6g}"]
        measured[name] = {f"fall_{name}": (f"y_{name}", False, first, second),
                          f"rise_{name}": (f"y_{name}", True, second, stop)}
    found = transitions(tmp_path, model.corner, cell, body,
                        {**measured["full"], **measured["half"]}, vdd, stop)
    check_max_capacitance(model, {name: {key: found[key] for key in edges}
                                  for name, edges in measured.items()})


def test_domino_max_capacitance(tmp_path):
    cell = "npp_dor4_1"
    model = lib_model("ss_075C_1v80", cell)
    vdd = model.corner.vdd
    slew = largest_slew(model)
    load = output_pin(model).max_capacitance * 1e-12
    quick = 0.04e-9

    # Y rises from A1 high; then, raised, it falls once A1 has dropped in the precharge
    clock = [ramp(0.3e-9, quick, 0.0), ramp(1.5e-9, slew, vdd), ramp(5.0e-9, quick, 0.0),
             ramp(6.0e-9, slew, vdd)]
    data = [ramp(0.6e-9, quick, vdd), ramp(5.3e-9, quick, 0.0)]
    stop = 10e-9
    body = [f"vpwr vpwr 0 {vdd:.6g}", f"vpb vpb 0 {vdd:.6g}", f"vclk clk 0 {pwl(vdd, clock)}",
            f"va1 a1 0 {pwl(0.0, data)}"]
    measured = {}
    for share, name in ((1.0, "full"), (0.5, "half")):
        nets = {"CLK": "clk", "A1": "a1", "A2": "0", "A3": "0", "A4": "0", "Y": f"y_{name}",
                "VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"}
        body += [instance(name, cell, nets), f"c{name} y_{name} 0 {load * share:.6g}",
                 f".nodeset v(x{name}.x)={vdd:.6g}"]
        measured[name] = {f"rise_{name}": (f"y_{name}", True, clock[1][0], clock[2][0]),
                          f"fall_{name}": (f"y_{name}", False, clock[3][0], stop)}
    found = transitions(tmp_path, model.corner, cell, body,
                        {**measured["full"], **measured["half"]}, vdd, stop)
    check_max_capacitance(model, {name: {key: found[key] for key in edges}
                                  for name, edges in measured.items()})


# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------
def boundary(offsets, works):
    """Least offset from which every larger offset of the sweep works."""
    if len(offsets) != len(works) or not offsets:
        pytest.fail("sweep and results differ in length")
    if any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
        pytest.fail("sweep offsets are not increasing")
    if not works[-1]:
        pytest.fail("the largest offset of the sweep fails")
    if all(works):
        pytest.fail("every offset of the sweep works, so the boundary lies outside it")
    last_failing = max(index for index, good in enumerate(works) if not good)
    return offsets[last_failing + 1]


def accepted(value, edge):
    return edge - 1e-15 <= value <= edge + CONSTRAINT_MARGIN


def constraint_value(model, pin, timing_type, table_name):
    item = only([item for item in model.constraints
                 if (item.pin, item.related, item.timing_type) == (pin, "CLK", timing_type)],
                f"{timing_type} of {pin}")
    table = item.tables[table_name]
    assert (table.index_1[0], table.index_2[0]) == (0.04, 0.04)
    return table.values[0][0] * 1e-9


def sweep_offsets(centre):
    return [centre + step * SWEEP_STEP for step in range(-SWEEP_STEPS, SWEEP_STEPS + 1)]


def race(tmp_path, model, cell, clock, data_waves, deadlines, stop, td):
    """One instance per data wave, all on one clock; gives, per instance, the
    time of the rising 50% crossing of Y after td and the level at stop."""
    vdd = model.corner.vdd
    body = [f"vpwr vpwr 0 {vdd:.6g}", f"vpb vpb 0 {vdd:.6g}", f"vclk clk 0 {pwl(vdd, clock)}"]
    control = [f"tran 1p {stop + 0.1e-9:.9g}"]
    required, optional = [], []
    for name, edges in data_waves.items():
        nets = {"CLK": "clk", "A1": f"a_{name}", "A2": "0", "A3": "0", "A4": "0", "Y": f"y_{name}",
                "VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"}
        body += [f"v{name} a_{name} 0 {pwl(0.0, edges)}", instance(name, cell, nets),
                 f"c{name} y_{name} 0 {CONSTRAINT_LOAD:.6g}", f".nodeset v(x{name}.x)={vdd:.6g}"]
        control += [f"meas tran t50_{name} when v(y_{name})={0.5 * vdd:.6g} rise=1 td={td:.9g}",
                    f"meas tran end_{name} find v(y_{name}) at={stop:.9g}"]
        required.append(f"end_{name}")
        optional.append(f"t50_{name}")
    values = ngspice(tmp_path, deck(f"constraint {cell} {model.corner.name}", model.corner, cell,
                                    body, control + echo(required + optional)), required, optional)
    works = {}
    for name in data_waves:
        crossing, final = values[f"t50_{name}"], values[f"end_{name}"]
        on_time = crossing is not None and (deadlines[name] is None or crossing <= deadlines[name])
        works[name] = on_time and final >= RAIL * vdd
    return values, works


def judge(label, offsets, works, stated):
    edge = boundary(offsets, works)
    pattern = "".join("+" if good else "-" for good in works)
    print(f"{label}: Liberty {stated * 1e12:.1f} ps, boundary {edge * 1e12:.1f} ps, "
          f"sweep {offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps: {pattern}")
    assert accepted(stated, edge)
    assert not accepted(-stated, edge)
    assert not accepted(2 * stated, edge)


def test_setup_falling_of_a1(tmp_path):
    cell = "npp_dor4_1"
    model = lib_model("tt_025C_1v80", cell)
    vdd = model.corner.vdd
    stated = constraint_value(model, "A1", "setup_falling", "rise_constraint")
    slew = 0.04e-9

    # CLK is high from the start with A1 low, so Y starts low; A1 rises
    # `offset` before CLK falls and Y must rise on time and stay high
    far = 1.0e-9
    early = ramp(0.2e-9, slew, vdd)
    clock_fall = early[0] + early[1] / 2 + far
    values, works = race(tmp_path / "reference", model, cell, [ramp(clock_fall, slew, 0.0)],
                         {"ref": [early]}, {"ref": None}, clock_fall + SETTLED, 0.0)
    assert works["ref"], "the reference run does not raise Y"
    reference = values["t50_ref"] - (clock_fall - far)

    offsets = sweep_offsets(stated)
    clock_fall = offsets[-1] + 0.2e-9
    waves = {f"s{index}": [ramp(clock_fall - offset, slew, vdd)] for index, offset in enumerate(offsets)}
    deadlines = {f"s{index}": clock_fall - offset + reference * (1 + PUSH_OUT)
                 for index, offset in enumerate(offsets)}
    _, works = race(tmp_path / "sweep", model, cell, [ramp(clock_fall, slew, 0.0)], waves,
                    deadlines, clock_fall + SETTLED, 0.0)
    print(f"reference delay A1 to Y {reference * 1e12:.2f} ps")
    judge(f"{cell} A1 setup_falling", offsets, [works[f"s{index}"] for index in range(len(offsets))],
          stated)


def test_hold_rising_of_a1(tmp_path):
    cell = "npp_dor4_1"
    model = lib_model("tt_025C_1v80", cell)
    vdd = model.corner.vdd
    stated = constraint_value(model, "A1", "hold_rising", "fall_constraint")
    slew = 0.04e-9

    # A1 low and CLK high give Y low; A1 rises in the precharge, CLK rises, and
    # A1 falls `offset` later; Y must still rise on time and stay high
    clock_rise = 0.5e-9
    clock = [ramp(0.1e-9, slew, 0.0), ramp(clock_rise, slew, vdd)]
    raise_data = ramp(0.25e-9, slew, vdd)
    stop = clock_rise + SETTLED
    after = clock_rise - slew / 0.6
    values, works = race(tmp_path / "reference", model, cell, clock, {"ref": [raise_data]},
                         {"ref": None}, stop, after)
    assert works["ref"], "the reference run does not raise Y"
    reference = values["t50_ref"] - clock_rise

    offsets = sweep_offsets(stated)
    deadline = clock_rise + reference * (1 + PUSH_OUT)
    waves = {f"h{index}": [raise_data, ramp(clock_rise + offset, slew, 0.0)]
             for index, offset in enumerate(offsets)}
    _, works = race(tmp_path / "sweep", model, cell, clock, waves,
                    {name: deadline for name in waves}, stop, after)
    print(f"reference delay CLK to Y {reference * 1e12:.2f} ps")
    judge(f"{cell} A1 hold_rising", offsets, [works[f"h{index}"] for index in range(len(offsets))],
          stated)


# ---------------------------------------------------------------------------
# Specify values
# ---------------------------------------------------------------------------
def specify_values(text):
    """Statement text -> list of (ff, tt, ss) triples, from the one specify block."""
    lines = [line.strip() for line in text.splitlines()]
    starts = [number for number, line in enumerate(lines) if line == "specify"]
    ends = [number for number, line in enumerate(lines) if line == "endspecify"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        pytest.fail("the model needs exactly one specify block")
    found = {}
    for line in lines[starts[0] + 1:ends[0]]:
        if not line or line.startswith("//"):
            continue
        match = PATH_LINE.match(line) or CHECK_LINE.match(line)
        if not match:
            pytest.fail(f"unparsed specify line: {line}")
        statement = match.group("statement")
        if statement in found:
            pytest.fail(f"statement written twice: {statement}")
        found[statement] = [tuple(float(number) for number in triple.split(":"))
                            for triple in re.split(r",\s*", match.group("values"))]
    return found


def source_table(model, entry):
    if entry.timing_type in liberty.CONSTRAINT_TYPES:
        items = [item for item in model.constraints
                 if (item.pin, item.related, item.timing_type, item.when)
                 == (entry.pin, entry.related, entry.timing_type, entry.when)]
    else:
        items = [item for item in model.arcs
                 if (item.pin, item.related, item.timing_type, item.when)
                 == (entry.pin, entry.related, entry.timing_type, entry.when)]
    return only(items, f"{entry.timing_type} {entry.related} to {entry.pin}").tables[entry.table]


@pytest.mark.parametrize("cell", SPECIFY_CELLS)
def test_specify_values_are_named_table_entries(cell):
    path = MODELS / f"{cell}.v"
    if not path.is_file():
        pytest.fail(f"no model {path}")
    written = specify_values(path.read_text())
    models = {corner: lib_model(corner, cell) for corner in TRIPLE_CORNERS}
    entries = verilog.entries(cell, LIB)

    covered = set()
    for entry in entries:
        assert entry.statement in written, f"no specify line for {entry.statement}"
        triples = written[entry.statement]
        position = entry.slot if len(triples) > 1 else 0
        value = triples[position][TRIPLE_CORNERS.index(entry.corner)]
        table = source_table(models[entry.corner], entry)
        expected = table.values[entry.i][entry.j]
        assert math.isclose(value, expected, rel_tol=5e-6, abs_tol=1e-9), \
            f"{entry.statement} {entry.corner}: {value}, {entry.table} entry {expected}"
        everything = [number for row in table.values for number in row]
        assert min(everything) <= value <= max(everything)
        covered.add((entry.statement, position, entry.corner))

    # every written number is named by exactly one entry
    count = sum(3 * len(triples) for triples in written.values())
    assert len(covered) == len(entries) == count

    # path delays are shortest at ff and longest at ss
    for statement, triples in written.items():
        if statement.startswith("$"):
            continue
        for fast, typical, slow in triples:
            assert fast <= typical <= slow, f"{statement}: {fast}:{typical}:{slow}"


# ---------------------------------------------------------------------------
# Helpers of the comparisons
# ---------------------------------------------------------------------------
def test_boundary_of_a_clean_sweep():
    assert boundary([1, 2, 3, 4], [False, False, True, True]) == 3


def test_boundary_skips_a_lone_working_point():
    assert boundary([1, 2, 3, 4, 5], [False, True, False, True, True]) == 4


@pytest.mark.parametrize("works, message", [
    ([True, True, True], "boundary lies outside"),
    ([False, True, False], "largest offset of the sweep fails"),
])
def test_boundary_outside_the_sweep_fails(works, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        boundary([1, 2, 3], works)


def test_accepted_just_inside_and_past_the_margin():
    edge = 100e-12
    assert accepted(edge, edge)
    assert accepted(edge + CONSTRAINT_MARGIN, edge)
    assert not accepted(edge + CONSTRAINT_MARGIN + 0.5e-12, edge)
    assert not accepted(edge - 0.5e-12, edge)


def test_worst_of_two_in_both_orders():
    assert worst({"rise": 2.0, "fall": 1.0}) == ("rise", 2.0)
    assert worst({"rise": 1.0, "fall": 2.0}) == ("fall", 2.0)


def test_close_just_past_the_share():
    assert close(1.1, 1.0, 0.1001)
    assert not close(1.11, 1.0, 0.1)
    assert close(-0.91, -1.0, 0.1)
    assert not close(-0.89, -1.0, 0.1)


def test_garbled_specify_line_fails():
    text = "specify\n(A -=> Y) = (0.1:0.2:0.3, 0.1:0.2);\nendspecify\n"
    with pytest.raises(pytest.fail.Exception, match="unparsed specify line"):
        specify_values(text)


def test_condition_with_a_non_pin_fails():
    with pytest.raises(pytest.fail.Exception, match="not a product of pins"):
        levels("A1|A2")


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "EXTRACTED", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="no extracted netlist"):
        netlist("npp_dor4_1")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        ngspice(tmp_path, ["* empty", ".end"], [])


def test_missing_figure_fails(tmp_path):
    lines = ["* no figure", "r1 a 0 1k", "v1 a 0 1", ".control", "op", "echo @@other 1", ".endc", ".end"]
    with pytest.raises(pytest.fail.Exception, match="missing"):
        ngspice(tmp_path, lines, ["figure"])
