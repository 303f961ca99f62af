# ---------------------------------------------------------------------------
# test_char_pulse.py  Settling load and least CLK pulse of the domino cells
# ---------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from nipipe.char import cells as cellspec
from nipipe.char import liberty
from nipipe.char import run as charrun
from nipipe.char import use
from nipipe.char.measure import CAP_RESOLUTION, Bench
from nipipe.char.model import Corner
from nipipe.char.spice import CharError, model_lines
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


class Silent:
    slots = 4
    transients = 0

    def transient(self, params, stop, measures, step=None):
        return {name: None for name in measures}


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
    cell = use.UseBench(Silent(), cellspec.spec("npp_dor4_1"), Corner.named("ss_075C_1v80"), 19e-15)
    level = charrun._settle_level(cell, [(HIGH, LOW)], [(LOW, HIGH)])
    with pytest.raises(CharError, match="no CLK edge"):
        level(10e-12, 0.4e-9, 30e-15)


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
RISE_CELL     = "npp_dp_1"
CLOCK_CELL    = "npp_clkinv_2"
READER_CELL   = "npp_dor4_1"
EXTRACTED     = charrun.ROOT / "build" / "extracted"
SUPPLY_NODES  = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

READERS       = 4
READER_LOAD   = 5e-15
CLOCKB_LOAD   = 8e-15
PERIOD        = 1.0e-9
OFF_SHARE     = 0.1
FASTEST_SLEW  = 10e-12
DATA_EDGE     = 40e-12

# 50% points of the clock inverter's input, which falls for a CLK high phase.
# The evaluation ahead of the pulse is long, so that Y starts on its rail even
# at 1.3 times max_capacitance.
FIRST_AT      = 0.25e-9
FIRST_PHASE   = 0.75e-9
DATA_AT       = 1.5e-9
PULSE_AT      = 2.0e-9
STOP          = PULSE_AT + PERIOD + 0.5e-9

CALIBRATION_RUNS = 6
SLEW_TOLERANCE   = 1e-12
PULSE_TOLERANCE  = 0.5e-12
# first slopes of the secants: the clkinv rise_transition table gives about 4
# ps per fF, and a short pin pulse moves more than one for one with its input
SLEW_PER_LOAD    = 4e-12 / 1e-15
PULSE_PER_INPUT  = 1.5

# data levels before and after the precharge ahead of the pulse
FALL_DATA = {"A1": (1, 0), "A2": (0, 0), "A3": (0, 0), "A4": (0, 0)}
RISE_DATA = {"A": (0, 0), "A_N": (1, 1), "B": (1, 0), "B_N": (0, 1)}


def second_limits(cell, folder=charrun.ROOT / "lib" / SECOND_CORNER):
    """CLK max_transition and min_pulse_width_high and Y max_capacitance of
    cell, and the readers' pin capacitance, all at SECOND_CORNER (s, F)."""
    pins = {pin.name: pin for pin in liberty.read(folder / f"{cell}.lib").pins}
    reader = {pin.name: pin for pin in liberty.read(folder / f"{READER_CELL}.lib").pins}
    stated = {"CLK max_transition": pins["CLK"].max_transition,
              "CLK min_pulse_width_high": pins["CLK"].min_pulse_width_high,
              "Y max_capacitance": pins["Y"].max_capacitance}
    missing = [name for name, value in stated.items() if not value]
    missing += [f"{READER_CELL} {pin} capacitance" for pin in ("A1", "A2", "A3", "A4")
                if pin not in reader or not reader[pin].capacitance]
    if missing:
        pytest.fail(f"lib/{SECOND_CORNER} states no {', '.join(missing)}")
    readers = READERS * sum(reader[pin].capacitance for pin in ("A1", "A2", "A3", "A4"))
    return (stated["CLK max_transition"] * 1e-9, stated["CLK min_pulse_width_high"] * 1e-9,
            stated["Y max_capacitance"] * 1e-12, readers * 1e-12)


def instance(name, cell, nodes):
    """Instance line of an extracted cell, its ports taken from its .subckt line."""
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"the second simulation needs build/extracted/{cell}.spice")
    header = re.search(rf"^\.subckt\s+{cell}\b(.*(?:\n\+.*)*)", path.read_text(), re.M | re.I)
    if header is None:
        pytest.fail(f"build/extracted/{cell}.spice holds no .subckt {cell}")
    ports = header.group(1).replace("\n+", " ").split()
    missing = [port for port in ports if port not in nodes and port not in SUPPLY_NODES]
    unknown = [pin for pin in nodes if pin not in ports]
    if missing or unknown:
        pytest.fail(f"{name}: ports of {cell} not matched: {' '.join(missing + unknown)}")
    return f"{name} {' '.join(nodes.get(port, SUPPLY_NODES.get(port)) for port in ports)} {cell}"


def clock_input(slew, width, vdd):
    """PWL of the clock inverter's input: low for FIRST_PHASE from FIRST_AT
    and for width from PULSE_AT (50% to 50%), and falling again a PERIOD after
    PULSE_AT, with straight edges of slew (20 to 80%)."""
    ramp = slew / 0.6
    points = [(0.0, vdd)]
    for fall, low in ((FIRST_AT, FIRST_PHASE), (PULSE_AT, width)):
        start, back = fall - ramp / 2, fall + low - ramp / 2
        if back > start + ramp:
            points += [(start, vdd), (start + ramp, 0.0), (back, 0.0), (back + ramp, vdd)]
        else:
            # an input pulse shorter than its ramp turns where its two edges meet
            turn = (ramp + start + back) / 2
            points += [(start, vdd), (turn, vdd * (turn - back) / ramp), (back + ramp, vdd)]
    following = PULSE_AT + PERIOD - ramp / 2
    if following <= points[-1][0]:
        pytest.fail(f"an input pulse of {width * 1e12:.4g} ps leaves no precharge in the period")
    points += [(following, vdd), (following + ramp, 0.0)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


def second_deck(folder, name, cell, lines, names):
    """Runs one deck of its own on the extracted cells at SECOND_CORNER and
    gives the printed figures in names; a missing one fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("the second simulation needs ngspice")
    corner = Corner.named(SECOND_CORNER)
    netlists = sorted({EXTRACTED / f"{used}.spice" for used in (cell, CLOCK_CELL, READER_CELL)})
    text = [f"* second simulation {name}", *model_lines(corner.process), f".temp {corner.temp}",
            *(f".include {netlist}" for netlist in netlists), *lines, ".endc", ".end"]
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("\n".join(text) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    found = dict(re.findall(rf"^({'|'.join(names)})\s*=\s*(\S+)", done.stdout, re.M))
    if set(found) != set(names):
        pytest.fail(f"the second simulation {name} printed no {' '.join(sorted(set(names) - set(found)))}: "
                    f"{done.stdout[-300:]}")
    return {key: float(value) for key, value in found.items()}


def in_use(folder, cell, data, judged, slew, capacitor, width, load, readers, edge):
    """One CLK pulse of cell in use, after a long evaluation and a precharge
    in which the data move from their first to their second level. CLK at
    the pin gives its high pulse (50 to 50%), its peak and, with edge, its
    rise slew (20 to 80%). Y gives its level before the pulse and its lowest
    and highest from the falling CLK at judged (share of the supply) to the
    50% point of the next rising CLK."""
    vdd = Corner.named(SECOND_CORNER).vdd
    wire = load - readers
    if wire < 0:
        pytest.fail(f"{cell}: a load of {load * 1e15:.4g} fF is below the readers' "
                    f"{readers * 1e15:.4g} fF")
    if capacitor < 0 or width <= 0:
        pytest.fail(f"{cell}: no deck for a capacitor of {capacitor * 1e15:.4g} fF and an input "
                    f"pulse of {width * 1e12:.4g} ps")

    # sources
    lines = [f"VDD vdd 0 {vdd}", f"VIN clkin 0 PWL({clock_input(slew, width, vdd)})"]
    for pin, (before, after) in data.items():
        node = pin.lower()
        if before == after:
            lines.append(f"V{node} {node} 0 {before * vdd}")
        else:
            lines.append(f"V{node} {node} 0 PWL(0 {before * vdd} {DATA_AT:.6g} {before * vdd} "
                         f"{DATA_AT + DATA_EDGE:.6g} {after * vdd})")

    # clock phases
    lines += [instance("XDRIVE", CLOCK_CELL, {"A": "clkin", "Y": "clk"}),
              instance("XCLOCKB", CLOCK_CELL, {"A": "clk", "Y": "clkb"}),
              f"CCLOCKB clkb 0 {CLOCKB_LOAD:.6g}"]
    if capacitor > 0:
        lines.append(f"CDRIVE clk 0 {capacitor:.6g}")

    # writer, wire and readers
    lines.append(instance("XDUT", cell, {**{pin: pin.lower() for pin in data}, "CLK": "clk", "Y": "y"}))
    if wire > 0:
        lines.append(f"CWIRE y 0 {wire:.6g}")
    for number in range(1, READERS + 1):
        nodes = {"A1": "y", "A2": "y", "A3": "y", "A4": "y", "CLK": "clkb", "Y": f"read{number}"}
        lines += [instance(f"XREAD{number}", READER_CELL, nodes),
                  f"CREAD{number} read{number} 0 {READER_LOAD:.6g}"]

    # measures
    start = PULSE_AT - slew / 0.6 / 2
    # a short pulse at the largest slew turns before CLK reaches 80%, so only a drive run asks the slew
    names = ["held", "rise50", "fall50", "peak", "lowest", "highest"] + ["rise20", "rise80"] * edge
    lines += [".control", "set num_threads=1", f"tran 1p {STOP:.6g} 0 2p",
              f"meas tran held FIND v(y) AT={start:.6g}",
              f"meas tran rise20 WHEN v(clk)={0.2 * vdd:.6g} RISE=1 TD={start:.6g}",
              f"meas tran rise50 WHEN v(clk)={0.5 * vdd:.6g} RISE=1 TD={start:.6g}",
              f"meas tran rise80 WHEN v(clk)={0.8 * vdd:.6g} RISE=1 TD={start:.6g}",
              f"meas tran fall50 WHEN v(clk)={0.5 * vdd:.6g} FALL=1 TD={start:.6g}",
              "meas tran peak MAX v(clk) FROM=rise50 TO=fall50",
              f"meas tran judged WHEN v(clk)={judged * vdd:.6g} FALL=1 TD={start:.6g}",
              f"meas tran next WHEN v(clk)={0.5 * vdd:.6g} RISE=1 TD={start + PERIOD / 2:.6g}",
              "meas tran lowest MIN v(y) FROM=judged TO=next",
              "meas tran highest MAX v(y) FROM=judged TO=next",
              f"print {' '.join(names)}"]
    found = second_deck(folder, f"{folder.parent.name}/{folder.name}", cell, lines, names)
    figures = {"held": found["held"] / vdd, "lowest": found["lowest"] / vdd,
               "highest": found["highest"] / vdd, "peak": found["peak"] / vdd,
               "pulse": found["fall50"] - found["rise50"], "input": width}
    if edge:
        figures["slew"] = found["rise80"] - found["rise20"]
    return figures


def second_level(folder, slew, capacitor, width, load, readers, edge=False):
    """False evaluation of npp_dor4_1 after a held 1: A1 high for the
    evaluation before, falling in the precharge. Its share is the largest
    distance of Y from ground from the falling CLK at OFF_SHARE of the supply."""
    figures = in_use(folder, "npp_dor4_1", FALL_DATA, OFF_SHARE, slew, capacitor, width, load, readers,
                     edge)
    if figures["held"] < 1 - SHARE:
        pytest.fail(f"the second simulation {folder.parent.name}/{folder.name}: Y was not held high "
                    f"before the pulse")
    return {**figures, "share": max(figures["highest"], -figures["lowest"])}


def second_rise(folder, slew, capacitor, width, load, readers, edge=False):
    """True evaluation of npp_dp_1 after a held 0: A_N high, B high for the
    false evaluation before, and B falling and B_N rising in the precharge.
    Its share is the largest distance of Y from the supply from the falling
    CLK at 50%."""
    figures = in_use(folder, RISE_CELL, RISE_DATA, 0.5, slew, capacitor, width, load, readers, edge)
    if figures["held"] > SHARE:
        pytest.fail(f"the second simulation {folder.parent.name}/{folder.name}: Y was not held low "
                    f"before the pulse")
    return {**figures, "share": max(1 - figures["lowest"], figures["highest"] - 1)}


def secant(run, aim, first, slope, tolerance, what):
    """Moves one setting of a deck from first, with a first step of slope,
    until the figure of its run lands within tolerance of aim. Gives the
    setting, the figures of the landing run and the runs made."""
    tried = []
    setting = first
    for count in range(1, CALIBRATION_RUNS + 1):
        figure, figures = run(setting, count)
        miss = figure - aim
        if abs(miss) <= tolerance:
            return setting, figures, count
        tried.append((setting, miss))
        if len(tried) == 1:
            setting -= miss / slope
            continue
        (before, missed), (last, _) = tried[-2:]
        if miss == missed:
            pytest.fail(f"{what}: the figure does not move with the setting")
        setting = last - miss * (last - before) / (miss - missed)
    pytest.fail(f"{what}: {tried[-1][1] * 1e12:.3g} ps off after {CALIBRATION_RUNS} runs")


def clock_drive(folder, level, slew, load, readers):
    """Capacitor on the clock inverter's output: none at FASTEST_SLEW, else
    the one that gives a CLK rise of slew at the pin, in runs of a long pulse.
    Gives the capacitor, the figures of its last run and the runs made."""
    def run(capacitor, count):
        figures = level(folder / f"run{count}", slew, capacitor, PERIOD / 2, load, readers, edge=True)
        return figures["slew"], figures

    if slew == FASTEST_SLEW:
        return 0.0, run(0.0, 1)[1], 1
    return secant(run, slew, 0.0, SLEW_PER_LOAD, SLEW_TOLERANCE,
                  f"{folder.name}: CLK rise of {slew * 1e12:.4g} ps")


def pin_pulse(folder, level, slew, drive, width, load, readers):
    """Figures of the run whose CLK high pulse at the pin is width, from a
    first input pulse that the long pulse of drive suggests."""
    capacitor, long, _ = drive

    def run(input_width, count):
        figures = level(folder / f"run{count}", slew, capacitor, input_width, load, readers)
        return figures["pulse"], {**figures, "runs": count}

    first = width + long["input"] - long["pulse"]
    return secant(run, width, first, PULSE_PER_INPUT, PULSE_TOLERANCE,
                  f"{folder.name}: CLK pulse of {width * 1e12:.4g} ps")[1]


def check_stated(tmp_path, cell, level, what):
    """The stated pulse settles at both slews, one 30% shorter does not at one of
    them, and the phase does not settle at 1.3 times max_capacitance."""
    limit, width, load, readers = second_limits(cell)
    slews = (FASTEST_SLEW, limit)
    cases = {f"stated_{index}": (slew, width, load) for index, slew in enumerate(slews)}
    cases.update({f"short_{index}": (slew, SHORT_SHARE * width, load) for index, slew in enumerate(slews)})
    cases["over"] = (limit, PHASE, 1.3 * load)

    # at most three ngspice runs at a time
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {slew: pool.submit(clock_drive, tmp_path / f"drive_{index}", level, slew, load, readers)
                   for index, slew in enumerate(slews)}
        drives = {slew: future.result() for slew, future in futures.items()}
        futures = {name: pool.submit(pin_pulse, tmp_path / name, level, slew, drives[slew], pulse, cap,
                                     readers)
                   for name, (slew, pulse, cap) in cases.items()}
        found = {name: future.result() for name, future in futures.items()}

    stated = [found[f"stated_{index}"]["share"] for index in range(2)]
    short = [found[f"short_{index}"]["share"] for index in range(2)]
    over = found["over"]["share"]

    def shares(values):
        return "[" + ", ".join(f"{value:.4f}" for value in values) + "]"

    print(f"{cell} {SECOND_CORNER} ({what}): min_pulse_width_high {width * 1e12:.0f} ps at "
          f"{load * 1e15:.1f} fF leaves Y {shares(stated)} of the supply from its rail, "
          f"{SHORT_SHARE:.0%} of it {shares(short)}, and {PHASE * 1e12:.0f} ps at "
          f"{1.3 * load * 1e15:.1f} fF {over:.4f}")
    print(f"{cell} {SECOND_CORNER} clock: readers {readers * 1e15:.3f} fF; " + "; ".join(
        f"at {slew * 1e12:.0f} ps {capacitor * 1e15:.2f} fF on the clock inverter, CLK rise "
        f"{long['slew'] * 1e12:.2f} ps ({runs} runs)" for slew, (capacitor, long, runs) in drives.items()))
    for name, case in found.items():
        print(f"{cell} {SECOND_CORNER} {name}: CLK peak {case['peak']:.3f}, pulse "
              f"{case['pulse'] * 1e12:.2f} ps from an input pulse of {case['input'] * 1e12:.2f} ps "
              f"({case['runs']} runs), Y held at {case['held']:.3f}, share {case['share']:.4f}")
    assert max(stated) <= SHARE
    assert max(short) > SHARE
    assert over > SHARE


def test_stated_pulse_and_load_agree_with_a_second_simulation(tmp_path):
    check_stated(tmp_path, "npp_dor4_1", second_level, "fall after a held 1")


def test_stated_pulse_and_load_let_a_rise_finish_in_a_second_simulation(tmp_path):
    check_stated(tmp_path, RISE_CELL, second_rise, "rise after a held 0")


# ---------------------------------------------------------------------------
# Calibration and clock of the second simulation
# ---------------------------------------------------------------------------
AIM = 420e-12


def test_secant_lands_on_a_straight_figure():
    settings = []

    def run(setting, count):
        settings.append(setting)
        return 2 * setting + 1e-12, {"count": count}

    setting, figures, runs = secant(run, AIM, 0.0, 1.0, PULSE_TOLERANCE, "straight")
    assert abs(2 * setting + 1e-12 - AIM) <= PULSE_TOLERANCE
    assert runs == len(settings) == figures["count"] == 3


def test_secant_within_the_tolerance_stops_at_once():
    run = lambda setting, count: (AIM + 0.99 * PULSE_TOLERANCE, {})
    assert secant(run, AIM, AIM, 1.0, PULSE_TOLERANCE, "landed")[2] == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_secant_that_stays_just_past_the_tolerance_fails(sign):
    run = lambda setting, count: (AIM + sign * (-1) ** count * 1.01 * PULSE_TOLERANCE, {})
    with pytest.raises(pytest.fail.Exception, match=f"after {CALIBRATION_RUNS} runs"):
        secant(run, AIM, AIM, 1.0, PULSE_TOLERANCE, "past")


def test_secant_on_a_figure_that_does_not_move_fails():
    run = lambda setting, count: (AIM + 5e-12, {})
    with pytest.raises(pytest.fail.Exception, match="does not move"):
        secant(run, AIM, AIM, 1.0, PULSE_TOLERANCE, "flat")


def crossings(text, level):
    values = [float(value) for value in text.split()]
    points = list(zip(values[0::2], values[1::2]))
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
    return [start[0] + (level - start[1]) * (end[0] - start[0]) / (end[1] - start[1])
            for start, end in zip(points, points[1:]) if (start[1] - level) * (end[1] - level) < 0]


@pytest.mark.parametrize("width", [0.30e-9, 0.34e-9, 0.40e-9])   # around the 333 ps ramp of 200 ps
def test_clock_input_keeps_its_pulses_at_50_percent(width):
    found = crossings(clock_input(200e-12, width, 1.8), 0.9)
    expected = [FIRST_AT, FIRST_AT + FIRST_PHASE, PULSE_AT, PULSE_AT + width, PULSE_AT + PERIOD]
    assert found == pytest.approx(expected, abs=1e-14)


def test_clock_input_edges_have_the_slew():
    text = clock_input(200e-12, 0.40e-9, 1.8)
    slews = [abs(high - low) for low, high in zip(crossings(text, 0.36), crossings(text, 1.44))]
    assert slews == pytest.approx([200e-12] * 5, abs=1e-14)


def test_clock_input_without_a_precharge_fails():
    with pytest.raises(pytest.fail.Exception, match="leaves no precharge"):
        clock_input(150e-12, PERIOD - 100e-12, 1.8)


@pytest.mark.parametrize("cell, pin, attribute", [
    ("npp_dor4_1", "CLK", "max_transition"), ("npp_dp_1", "CLK", "min_pulse_width_high"),
    ("npp_dp_1", "Y", "max_capacitance"),
])
def test_second_limits_missing_from_the_liberty_fail(tmp_path, cell, pin, attribute):
    for name in {cell, READER_CELL}:
        model = liberty.read(charrun.ROOT / "lib" / SECOND_CORNER / f"{name}.lib")
        if name == cell:
            setattr(next(item for item in model.pins if item.name == pin), attribute, None)
        liberty.write(model, tmp_path / f"{name}.lib")
    with pytest.raises(pytest.fail.Exception, match=f"states no {pin} {attribute}"):
        second_limits(cell, tmp_path)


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
