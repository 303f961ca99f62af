# ---------------------------------------------------------------------------
# test_char_pulse.py  Settling load and least CLK pulse of the domino cells
# ---------------------------------------------------------------------------
import math

import pytest

from nipipe.char import cells as cellspec
from nipipe.char import liberty
from nipipe.char import run as charrun
from nipipe.char.measure import CAP_RESOLUTION, Bench
from nipipe.char.model import Corner
from nipipe.char.spice import CharError
from nipipe.views import verilog

PHASE = cellspec.EVAL_PHASE
SHARE = cellspec.SETTLE_SHARE


class Recorded:
    def __init__(self, function):
        self.function = function
        self.calls = []

    def __call__(self, *args):
        self.calls.append(args)
        return self.function(*args)


def bench():
    return Bench(None, cellspec.spec("npp_dor4_1"), Corner.named("ss_075C_1v80"))


# ---------------------------------------------------------------------------
# Settling load
# ---------------------------------------------------------------------------
def test_settle_capacitance_meets_the_share_from_below():
    # Y ends at 1% of the supply per fF, so it settles up to 10 fF
    level = Recorded(lambda load: load * 1e15 / 100)
    found = bench().settle_capacitance(level, 66e-15, SHARE)
    assert level(found) <= SHARE
    assert 10e-15 * math.exp(-CAP_RESOLUTION) <= found <= 10e-15
    assert level(found * math.exp(2 * CAP_RESOLUTION)) > SHARE


def test_settle_capacitance_keeps_a_limit_that_already_settles():
    level = Recorded(lambda load: 0.05)
    assert bench().settle_capacitance(level, 66e-15, SHARE) == 66e-15
    assert len(level.calls) == 1


def test_settle_capacitance_just_past_the_share_searches():
    level = Recorded(lambda load: SHARE + 1e-6 if load >= 66e-15 else 0.0)
    found = bench().settle_capacitance(level, 66e-15, SHARE)
    assert found < 66e-15


def test_settle_capacitance_that_never_settles_fails():
    with pytest.raises(CharError, match="no crossing"):
        bench().settle_capacitance(lambda load: 0.5, 66e-15, SHARE)


# ---------------------------------------------------------------------------
# Least pulse
# ---------------------------------------------------------------------------
def pulse_level(needs):
    """Y's share after a pulse: settled from the width that each slew needs."""
    return lambda slew, width, load: 0.0 if width >= needs[slew] else 0.5


@pytest.mark.parametrize("slews", [(10e-12, 200e-12), (200e-12, 10e-12)])
def test_least_pulse_is_the_larger_over_the_slews_in_both_orders(slews):
    needs = {10e-12: 0.30e-9, 200e-12: 0.38e-9}
    found = charrun._least_pulse(pulse_level(needs), list(slews), 30e-15)
    assert found.fails < 0.38e-9 <= found.works
    assert found.works - found.fails <= 2e-12


def test_least_pulse_below_the_ramp_stops_at_the_ramp():
    # a slew whose ramp is longer than a working pulse can't be searched below it
    needs = {200e-12: 0.1e-9}
    with pytest.raises(CharError, match="no crossing"):
        charrun._least_pulse(pulse_level(needs), [200e-12], 30e-15)


def test_least_pulse_longer_than_twice_the_phase_fails():
    needs = {10e-12: 2.5 * PHASE}
    with pytest.raises(CharError, match="no crossing"):
        charrun._least_pulse(pulse_level(needs), [10e-12], 30e-15)


def test_least_pulse_just_past_the_phase_is_found():
    needs = {10e-12: PHASE + 5e-12}
    found = charrun._least_pulse(pulse_level(needs), [10e-12], 30e-15)
    assert found.fails < PHASE + 5e-12 <= found.works


def test_stated_pulse_lies_on_the_working_side():
    assert charrun._limit(0.4122e-9) == 0.413


LOW, HIGH = {"A1": 0, "A2": 0, "A3": 0, "A4": 0}, {"A1": 1, "A2": 0, "A3": 0, "A4": 0}
EDGES = [("false_evaluation", LOW, HIGH), ("true_evaluation", HIGH, LOW)]


@pytest.mark.parametrize("method, state, before", EDGES)
def test_pulse_shorter_than_its_ramp_is_refused(method, state, before):
    with pytest.raises(CharError, match="shorter than"):
        getattr(bench(), method)(state, before, 200e-12, 0.3e-9, 10e-15)


class Silent:
    slots = 3
    transients = 0

    def transient(self, params, stop, measures, step=None):
        return {name: None for name in measures}


@pytest.mark.parametrize("method, state, before", EDGES)
def test_evaluation_without_a_level_fails(method, state, before):
    cell = bench()
    cell.session = Silent()
    with pytest.raises(CharError, match="no level"):
        getattr(cell, method)(state, before, 10e-12, 0.4e-9, 10e-15)


class Levels:
    """Session that gives fixed lowest and highest levels of Y (V)."""
    slots = 3
    transients = 0

    def __init__(self, lowest, highest):
        self.levels = {"lowest": lowest, "highest": highest}

    def transient(self, params, stop, measures, step=None):
        return {name: self.levels[name] for name in measures}


@pytest.mark.parametrize("lowest, highest, share", [
    (1.62, 1.80, 0.10), (1.80, 1.98, 0.10),      # below and above the supply
    (1.71, 1.98, 0.10), (1.62, 1.89, 0.10),      # the larger side, in either order
    (1.62 - 1e-4, 1.80, 0.10 + 1e-4 / 1.8),      # just past the share
])
def test_true_evaluation_takes_the_larger_distance_from_the_supply(lowest, highest, share):
    cell = bench()
    cell.session = Levels(lowest, highest)
    found = cell.true_evaluation({"A1": 1, "A2": 0, "A3": 0, "A4": 0},
                                 {"A1": 0, "A2": 0, "A3": 0, "A4": 0}, 10e-12, 0.4e-9, 10e-15)
    assert found == pytest.approx(share)


class Edges:
    """Bench whose evaluations give a fixed share for each (state, before)."""
    def __init__(self, false, true):
        self.shares = {"false": false, "true": true}
        self.calls = []

    def false_evaluation(self, state, before, slew, width, load):
        self.calls.append(("false", state, before))
        return self.shares["false"][state, before]

    def true_evaluation(self, state, before, slew, width, load):
        self.calls.append(("true", state, before))
        return self.shares["true"][state, before]


@pytest.mark.parametrize("false, true", [
    ({("f", "r"): 0.04}, {("r", "f"): 0.12, ("s", "f"): 0.08}),     # a true pair is worst
    ({("f", "r"): 0.12}, {("r", "f"): 0.04, ("s", "f"): 0.08}),     # the false one is
    ({("f", "r"): 0.04}, {("r", "f"): 0.08, ("s", "f"): 0.12}),     # the second true pair is
])
def test_settle_level_is_the_worst_pair_of_either_edge(false, true):
    edges = Edges(false, true)
    level = charrun._settle_level(edges, list(true), list(false))
    assert level(10e-12, PHASE, 30e-15) == 0.12
    assert {call[0] for call in edges.calls} == {"false", "true"}
    assert len(edges.calls) == len(true) + len(false)


def test_settle_level_without_pairs_fails():
    with pytest.raises(CharError, match="no pair"):
        charrun._settle_level(Edges({}, {}), [], [("f", "r")])


def test_settle_level_stops_on_an_evaluation_without_a_level():
    cell = bench()
    cell.session = Silent()
    level = charrun._settle_level(cell, [({"A1": 1, "A2": 0, "A3": 0, "A4": 0},
                                          {"A1": 0, "A2": 0, "A3": 0, "A4": 0})],
                                  [({"A1": 0, "A2": 0, "A3": 0, "A4": 0},
                                    {"A1": 1, "A2": 0, "A3": 0, "A4": 0})])
    with pytest.raises(CharError, match="no level"):
        level(10e-12, 0.4e-9, 10e-15)


# ---------------------------------------------------------------------------
# Liberty and Verilog
# ---------------------------------------------------------------------------
def written(tmp_path, corner, pulse):
    model = liberty.read(charrun.ROOT / "lib" / corner / "npp_dor4_1.lib")
    clock = next(pin for pin in model.pins if pin.name == "CLK")
    clock.min_pulse_width_high = pulse
    path = tmp_path / corner / "npp_dor4_1.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write(model, path)
    return path


def test_pulse_attribute_is_read_back(tmp_path):
    path = written(tmp_path, "ss_075C_1v80", 0.417)
    assert "min_pulse_width_high : 0.417;" in path.read_text()
    clock = next(pin for pin in liberty.read(path).pins if pin.name == "CLK")
    assert clock.min_pulse_width_high == 0.417


def test_garbled_pulse_attribute_fails(tmp_path):
    path = written(tmp_path, "ss_075C_1v80", 0.417)
    path.write_text(path.read_text().replace("min_pulse_width_high : 0.417;",
                                             "min_pulse_width_high : fast;"))
    with pytest.raises(liberty.LibertyError):
        liberty.read(path)


def test_verilog_width_of_the_clock_from_three_corners(tmp_path):
    for corner, pulse in (("ff_000C_1v80", 0.2), ("tt_025C_1v80", 0.3), ("ss_075C_1v80", 0.417)):
        written(tmp_path, corner, pulse)
    lines = verilog.block("npp_dor4_1", tmp_path)
    assert any(line.strip() == "$width(posedge CLK, 0.2:0.3:0.417);" for line in lines)


def test_verilog_width_missing_at_one_corner_fails(tmp_path):
    for corner, pulse in (("ff_000C_1v80", 0.2), ("tt_025C_1v80", 0.3), ("ss_075C_1v80", None)):
        written(tmp_path, corner, pulse)
    with pytest.raises(verilog.VerilogError, match="missing at ss_075C_1v80"):
        verilog.block("npp_dor4_1", tmp_path)


# ---------------------------------------------------------------------------
# Second simulation of the stated pulse and load
# ---------------------------------------------------------------------------
SECOND_CORNER = "ss_075C_1v80"
SHORT_SHARE   = 0.7


def second_deck(tmp_path, name, cell, lines, names):
    """Runs one deck of its own on the extracted cell at SECOND_CORNER and gives
    the printed figures in names; a missing one fails."""
    import re
    import shutil
    import subprocess

    from nipipe.char.spice import model_lines

    netlist = charrun.ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file() or shutil.which("ngspice") is None:
        pytest.fail(f"the second simulation needs build/extracted/{cell}.spice and ngspice")
    corner = Corner.named(SECOND_CORNER)
    text = [f"* second simulation {name}", *model_lines(corner.process), f".temp {corner.temp}",
            f".include {netlist}", *lines, ".endc", ".end"]
    folder = tmp_path / name
    folder.mkdir()
    (folder / "deck.sp").write_text("\n".join(text) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    found = dict(re.findall(rf"^({'|'.join(names)})\s*=\s*(\S+)", done.stdout, re.M))
    if set(found) != set(names):
        pytest.fail(f"the second simulation {name} printed no level: {done.stdout[-300:]}")
    return {key: float(value) for key, value in found.items()}


def pulse_clock(held_start, slew, width, rise=3.5e-9):
    """CLK PWL: a first evaluation of 1 ns from 0.5 ns with 40 ps edges (CLK
    starts high where held_start), then one pulse of width from rise."""
    vdd = Corner.named(SECOND_CORNER).vdd
    ramp, quick = slew / 0.6, 0.04e-9 / 0.6
    fall = rise + width
    first = [(0, vdd), (1.0e-9, vdd), (1.0e-9 + quick, 0.0)] if held_start else \
        [(0, 0.0), (0.5e-9, 0.0), (0.5e-9 + quick, vdd), (1.5e-9, vdd), (1.5e-9 + quick, 0.0)]
    points = first + [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (fall - ramp / 2, vdd),
                      (fall + ramp / 2, 0.0)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points), fall


def second_level(tmp_path, name, slew, width, load):
    """Y after one CLK pulse in a deck of its own: A1 high in a long evaluation,
    falling in the precharge after it, then one pulse of width (50% to 50%)."""
    vdd = Corner.named(SECOND_CORNER).vdd
    clock, fall = pulse_clock(True, slew, width)
    lines = [f"VDD vdd 0 {vdd}", "VZ z 0 0",
             "VA1 a1 0 PWL(0 0 0.2n 0 0.25n {0} 1.5n {0} 1.55n 0)".format(vdd),
             f"VCLK clk 0 PWL(0 0 0.5n 0 0.55n {vdd} {clock.split(' ', 2)[2]})",
             "XDUT a1 z z z clk 0 0 vdd vdd y npp_dor4_1", f"CL y 0 {load:.6g}",
             ".control", "set num_threads=1", f"tran 2p {fall + 1e-9:.6g}",
             f"meas tran after FIND v(y) AT={fall + 0.5e-9:.6g}", "print after"]
    return second_deck(tmp_path, name, "npp_dor4_1", lines, ["after"])["after"] / vdd


RISE_CELL = "npp_dp_1"


def second_rise(tmp_path, name, slew, width, load):
    """Distance of Y from the supply after one CLK pulse that raises it, in a deck
    of its own: A_N high and B high in a long false evaluation, B falling and B_N
    rising in the precharge after it, then one pulse of width (50% to 50%). The
    lowest level counts from the 50% point of the falling CLK."""
    vdd = Corner.named(SECOND_CORNER).vdd
    clock, fall = pulse_clock(False, slew, width)
    rise = fall - width
    lines = [f"VDD vdd 0 {vdd}", "VA a 0 0", f"VAN an 0 {vdd}",
             f"VB b 0 PWL(0 {vdd} 2.2n {vdd} 2.25n 0)", f"VBN bn 0 PWL(0 0 2.2n 0 2.25n {vdd})",
             f"VCLK clk 0 PWL({clock})",
             f"XDUT a an b bn clk 0 0 vdd vdd y {RISE_CELL}", f"CL y 0 {load:.6g}",
             ".control", "set num_threads=1", f"tran 2p {fall + 0.6e-9:.6g}",
             f"meas tran held FIND v(y) AT={rise - slew / 0.6 / 2:.6g}",
             f"meas tran lowest MIN v(y) FROM={fall:.6g} TO={fall + 0.5e-9:.6g}",
             "print held lowest"]
    found = second_deck(tmp_path, name, RISE_CELL, lines, ["held", "lowest"])
    if found["held"] > 0.1 * vdd:
        pytest.fail(f"the second simulation {name}: Y was not held low before the pulse")
    return 1 - found["lowest"] / vdd


def check_stated(tmp_path, cell, level, what):
    """The stated pulse settles at both slews, one 30% shorter does not at one of
    them, and the phase does not settle at 1.3 times max_capacitance."""
    model = liberty.read(charrun.ROOT / "lib" / SECOND_CORNER / f"{cell}.lib")
    clock = next(pin for pin in model.pins if pin.name == "CLK")
    out = next(pin for pin in model.pins if pin.name == "Y")
    if clock.min_pulse_width_high is None:
        pytest.fail(f"lib/{SECOND_CORNER}/{cell}.lib states no min_pulse_width_high")
    width = clock.min_pulse_width_high * 1e-9
    load = out.max_capacitance * 1e-12
    limit = clock.max_transition * 1e-9
    slews = (cellspec.SLEWS[0] * 1e-9, limit)

    stated = [level(tmp_path, f"stated_{index}", slew, width, load) for index, slew in enumerate(slews)]
    short = [level(tmp_path, f"short_{index}", slew, SHORT_SHARE * width, load)
             for index, slew in enumerate(slews)]
    over = level(tmp_path, "over", limit, PHASE, 1.3 * load)
    print(f"{cell} {SECOND_CORNER} ({what}): min_pulse_width_high {width * 1e12:.0f} ps at "
          f"{load * 1e15:.1f} fF leaves Y {stated} of the supply from its rail, {SHORT_SHARE:.0%} of "
          f"it {short}, and {PHASE * 1e12:.0f} ps at {1.3 * load * 1e15:.1f} fF {over:.3f}")
    assert max(stated) <= SHARE
    assert max(short) > SHARE
    assert over > SHARE


def test_stated_pulse_and_load_agree_with_a_second_simulation(tmp_path):
    check_stated(tmp_path, "npp_dor4_1", second_level, "fall after a held 1")


def test_stated_pulse_and_load_let_a_rise_finish_in_a_second_simulation(tmp_path):
    check_stated(tmp_path, RISE_CELL, second_rise, "rise after a held 0")


def test_verilog_width_that_is_not_positive_fails(tmp_path):
    for corner, pulse in (("ff_000C_1v80", 0.0), ("tt_025C_1v80", 0.3), ("ss_075C_1v80", 0.417)):
        written(tmp_path, corner, pulse)
    with pytest.raises(verilog.VerilogError, match="not positive at ff_000C_1v80"):
        verilog.block("npp_dor4_1", tmp_path)


def test_verilog_width_only_away_from_the_typical_corner_fails(tmp_path):
    for corner, pulse in (("ff_000C_1v80", 0.2), ("tt_025C_1v80", None), ("ss_075C_1v80", 0.417)):
        written(tmp_path, corner, pulse)
    with pytest.raises(verilog.VerilogError, match="only at ff_000C_1v80"):
        verilog.block("npp_dor4_1", tmp_path)
