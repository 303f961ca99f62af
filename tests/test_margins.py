# ---------------------------------------------------------------------------
# test_margins.py  Hold, keeper and charge-sharing benches of the domino cells
# ---------------------------------------------------------------------------
import itertools
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from functools import cache

import pytest

from conftest import ROOT
from nipipe.char import liberty
from nipipe.char.model import Corner
from nipipe.char.spice import CharError, model_lines
from test_benches import _figures, _lets

BENCHES   = ROOT / "benches"
LIB       = ROOT / "lib"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS    = ROOT / "signoff" / "npp.limits.toml"
CONFIG    = ROOT / "signoff" / "npp.toml"

CELLS   = ("npp_dor4_1", "npp_dp_1", "npp_dg_1")
CORNERS = ("tt_025C_1v80", "ss_075C_1v80", "ff_000C_1v80")
CORNER  = "tt_025C_1v80"
SUPPLY  = 1.8

HALVINGS    = 16
RESOLUTION  = SUPPLY / 2 ** HALVINGS   # halvings of the bracket from 0 V to the supply
BESIDE      = 1.5 * RESOLUTION      # stand-in threshold from the keeper limit, just over one step
AGREEMENT   = 0.10
STEP        = "5p"                  # second simulations; 10 ps moved the share dip by 0.3% of the supply
SIMULATIONS = 3
TIMEOUT     = 300

# share decks: second state settled at the start of the second CLK rise, evaluation ends at the fall
LATE = "11n"
STOP = "16n"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\b", re.M)
SCALE  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def _text(deck):
    path = BENCHES / deck
    if not path.is_file():
        pytest.fail(f"no bench deck {path}")
    return path.read_text()


def _spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumk])?", text.strip().lower())
    if not match:
        pytest.fail(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def _param(deck, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", _text(deck), re.M)
    if len(found) != 1:
        pytest.fail(f"{deck} sets .param {name} {len(found)} times")
    return _spice_number(found[0])


def _printed(deck):
    lines = [line.split()[1:] for line in _text(deck).splitlines() if line.startswith("print ")]
    if len(lines) != 1:
        pytest.fail(f"{deck} has {len(lines)} print lines")
    return lines[0]


def _measured(deck):
    return re.findall(r"^\s*meas tran (\w+)\s", _text(deck), re.M)


@cache
def _ports(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist {path}; run make cells")
    match = re.search(rf"^\.subckt {cell} (.*)$", path.read_text(), re.M)
    if not match:
        pytest.fail(f"{path} has no .subckt {cell}")
    return match.group(1).split()


@cache
def _model(lib_root, corner, cell):
    path = lib_root / corner / f"{cell}.lib"
    if not path.is_file():
        pytest.fail(f"no Liberty file {path}")
    return liberty.read(path)


def _function(cell):
    """Liberty data_in of the latch, as a Python test of one input state."""
    text = _model(LIB, CORNER, cell).latch["data_in"]
    expression = text.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    return lambda state: bool(eval(expression, {}, dict(state)))


def _legal(cell):
    config = tomllib.loads(CONFIG.read_text())
    found = [entry.get("legal") for entry in config.get("cell", []) if entry["name"] == cell]
    if not found or found[0] is None:
        return lambda state: True
    expression = found[0].replace("&", " and ").replace("^", " != ")
    return lambda state: bool(eval(expression, {}, dict(state)))


def _keeper_row(cell):
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"]
            if row["figure"] == f"keeper_{cell}.noise_v"]
    if len(rows) != 1 or "min" not in rows[0]:
        pytest.fail(f"no keeper row with a min for {cell} in {LIMITS}")
    return rows[0]


def _ngspice(folder, text, required):
    """Runs one deck in batch mode and gives every "name = number" it printed,
    the last value of each; a required figure that is missing fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past {TIMEOUT} s in {folder}")
    output = done.stdout + done.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    missing = [name for name in required if name not in figures]
    if missing:
        tail = " | ".join(output.strip().splitlines()[-6:])
        pytest.fail(f"ngspice in {folder} printed no {' '.join(missing)}: {tail}")
    return figures


def _side_by_side(jobs):
    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        futures = [pool.submit(job, *arguments) for job, *arguments in jobs]
        return [future.result() for future in futures]


# ---------------------------------------------------------------------------
# Hold benches: figure arithmetic
# ---------------------------------------------------------------------------
HELD = dict(supply=SUPPLY,
            big_high=SUPPLY, big_high_max=SUPPLY, big_high_min=SUPPLY,
            big_low=0.0, big_low_max=0.0, big_low_min=0.0,
            min_high=SUPPLY, min_high_max=SUPPLY, min_high_min=SUPPLY,
            min_low=0.0, min_low_max=0.0, min_low_min=0.0)


@pytest.mark.parametrize("cell", CELLS)
def test_hold_measures_every_value_its_figures_use(cell):
    assert set(_measured(f"hold_{cell}.sp")) == set(HELD)
    assert _printed(f"hold_{cell}.sp") == ["droop_pct", "toward_pct", "high_start_pct", "low_start_pct"]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("moved, droop, toward", [
    # high against low
    (dict(big_high_min=1.62, big_low_max=0.09), 10.0, 10.0),
    (dict(big_high_min=1.71, big_low_max=0.18), 10.0, 10.0),
    # big load against min load
    (dict(big_low_max=0.18, min_low_max=0.09), 10.0, 10.0),
    (dict(big_low_max=0.09, min_low_max=0.18), 10.0, 10.0),
    (dict(big_high_min=1.71, min_high_min=1.62), 10.0, 10.0),
    (dict(big_high_min=1.62, min_high_min=1.71), 10.0, 10.0),
    # up against down, a held high Y
    (dict(min_high_max=1.98, min_high_min=1.71), 10.0, 5.0),
    (dict(min_high_max=1.89, min_high_min=1.62), 10.0, 10.0),
    # up against down, a held low Y
    (dict(big_low_min=-0.18, big_low_max=0.09), 10.0, 5.0),
    (dict(big_low_min=-0.09, big_low_max=0.18), 10.0, 10.0),
    # moves away from the other rail only
    (dict(big_high_max=1.98, min_low_min=-0.09), 10.0, 0.0),
    (dict(min_high_max=1.89, big_low_min=-0.18), 10.0, 0.0),
    # a move counts from the level at the CLK edge
    (dict(big_high=1.71, big_high_max=1.71, big_high_min=1.62), 5.0, 5.0),
])
def test_hold_takes_the_larger_move(tmp_path, cell, moved, droop, toward):
    deck = f"hold_{cell}.sp"
    figures = _figures(tmp_path, {**HELD, **moved}, _lets(deck), _printed(deck))
    assert figures["droop_pct"] == pytest.approx(droop)
    assert figures["toward_pct"] == pytest.approx(toward, abs=1e-9)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("figure, names, level", [
    ("high_start_pct", ("big_high", "min_high"), 1.71),
    ("low_start_pct", ("big_low", "min_low"), 0.09),
])
def test_hold_start_takes_the_worse_copy_in_either_order(tmp_path, cell, figure, names, level):
    deck = f"hold_{cell}.sp"
    for worse in names:
        measured = {**HELD, worse: level, f"{worse}_max": level, f"{worse}_min": level}
        figures = _figures(tmp_path, measured, _lets(deck), _printed(deck))
        assert figures[figure] == pytest.approx(100 * level / SUPPLY), worse


@pytest.mark.parametrize("cell", CELLS)
def test_hold_missing_measurement_prints_no_figure(tmp_path, cell):
    deck = f"hold_{cell}.sp"
    for name in HELD:
        measured = {key: value for key, value in HELD.items() if key != name}
        figures = _figures(tmp_path, measured, _lets(deck), _printed(deck))
        assert not set(figures) & set(_printed(deck)), name


# ---------------------------------------------------------------------------
# Keeper benches: held levels and one step of the search
# ---------------------------------------------------------------------------
def _held_lets(cell):
    return [line for line in _lets(f"keeper_{cell}.sp") if line.startswith("let held_")]


def _held_names(cell, figure):
    line = next(line for line in _held_lets(cell) if line.startswith(f"let {figure} "))
    names = set(re.findall(r"[A-Za-z_]\w*", line.split("=", 1)[1])) - {"min", "max", "supply"}
    assert names, line
    return sorted(names)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("figure, level", [("held_high_pct", 1.71), ("held_low_pct", 0.09)])
def test_keeper_held_level_takes_the_worse_copy_in_either_order(tmp_path, cell, figure, level):
    high, low = _held_names(cell, "held_high_pct"), _held_names(cell, "held_low_pct")
    base = {"supply": SUPPLY, **{name: SUPPLY for name in high}, **{name: 0.0 for name in low}}
    names = high if figure == "held_high_pct" else low
    assert len(names) == (2 if cell == "npp_dp_1" else 1)
    for worse in names:
        figures = _figures(tmp_path, {**base, worse: level}, _held_lets(cell),
                           ["held_high_pct", "held_low_pct"])
        assert figures[figure] == pytest.approx(100 * level / SUPPLY), worse
    for name in ["supply", *names]:
        measured = {key: value for key, value in base.items() if key != name}
        figures = _figures(tmp_path, measured, _held_lets(cell), [figure])
        assert figure not in figures, name


def _search_pass(cell):
    """One pass of the search loop, up to the end of its test of the level."""
    lines = [line.strip() for line in _text(f"keeper_{cell}.sp").splitlines()]
    assert lines.count(f"repeat {HALVINGS}") == 1
    loop = lines[lines.index(f"repeat {HALVINGS}") + 1:]
    return loop[:loop.index("end") + 1]


def _search_step(cell):
    run = ("let middle", "set level", "alterparam", "reset", "tran ", "meas ")
    return [line for line in _search_pass(cell) if not line.startswith(run)]


def _copies(cell):
    names = [line.split()[2] for line in _search_pass(cell) if line.startswith("meas tran ")]
    return [name for name in names if name != "supply"]


def _level_passes(tmp_path, cell, measured):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = [f"let {name} = {value}" for name, value in measured.items()]
    lines += ["set level = 0.7", "set passed = 0", f"set failed = {SUPPLY}", *_search_step(cell),
              "echo @@passed $passed", "echo @@failed $failed"]
    deck = tmp_path / "step.sp"
    deck.write_text("* one search step\nR1 a 0 1\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
    passed = re.search(r"^@@passed (\S+)", out, re.M)
    failed = re.search(r"^@@failed (\S+)", out, re.M)
    assert passed and failed, out[-400:]
    assert (passed.group(1), failed.group(1)) in (("0.7", str(SUPPLY)), ("0", "0.7"))
    return passed.group(1) == "0.7"


@pytest.mark.parametrize("cell", CELLS)
def test_keeper_level_fails_when_any_copy_falls_past_90_percent(tmp_path, cell):
    copies = _copies(cell)
    assert len(copies) == (4 if cell == "npp_dp_1" else 2)
    settled = {"supply": SUPPLY, **{name: 1.79 for name in copies}}
    assert _level_passes(tmp_path, cell, settled)
    for name in copies:
        assert _level_passes(tmp_path, cell, {**settled, name: 1.621}), name
        assert not _level_passes(tmp_path, cell, {**settled, name: 1.619}), name


@pytest.mark.parametrize("cell", CELLS)
def test_keeper_missing_measurement_fails_the_level(tmp_path, cell):
    settled = {"supply": SUPPLY, **{name: 1.79 for name in _copies(cell)}}
    for name in settled:
        measured = {key: value for key, value in settled.items() if key != name}
        assert not _level_passes(tmp_path, cell, measured), name


# ---------------------------------------------------------------------------
# Keeper benches: the search on a stand-in cell
# ---------------------------------------------------------------------------
# input level at which the cell's function would be true
LEVELS = {
    "npp_dor4_1": "max(max(v(A1), v(A2)), max(v(A3), v(A4)))",
    "npp_dp_1":   "max(min(v(A), v(B)), min(v(A_N), v(B_N)))",
    "npp_dg_1":   "max(v(A_N), v(B_N))",
}


def _stand_in(cell, threshold):
    """Cell whose X halves while CLK is high and the level passes threshold."""
    supply = "v(VPWR, VGND)"
    return [f".subckt {cell} {' '.join(_ports(cell))}",
            f"BX x VGND V = {supply} * (1 - 0.5 * u(v(CLK, VGND) - 0.5 * {supply})"
            f" * u({LEVELS[cell]} - ({threshold:.6g})))",
            "RY Y VGND 1meg",
            ".ends"]


def _search(folder, cell, threshold, required=("noise_v",)):
    title, *rest = _text(f"keeper_{cell}.sp").splitlines()
    text = "\n".join([title, f".param vdd = {SUPPLY}", *_stand_in(cell, threshold), *rest]) + "\n"
    return _ngspice(folder, text, required).get("noise_v")


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    cases = []
    for cell in CELLS:
        limit = _keeper_row(cell)["min"]
        cases += [(cell, "above", limit + BESIDE), (cell, "below", limit - BESIDE), (cell, "every", -1.0),
                  (cell, "never", 2 * SUPPLY)]
    found = _side_by_side([(_search, folder / f"{cell}_{name}", cell, threshold,
                            () if name == "never" else ("noise_v",))
                           for cell, name, threshold in cases])
    return {(cell, name): (threshold, value) for (cell, name, threshold), value in zip(cases, found)}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("side", ["above", "below"])
def test_keeper_search_finds_the_threshold(searches, cell, side):
    threshold, noise = searches[(cell, side)]
    assert threshold - RESOLUTION < noise <= threshold
    # on the search grid, to the six digits that ngspice prints
    assert noise / RESOLUTION == pytest.approx(round(noise / RESOLUTION), abs=0.05)
    assert (noise >= _keeper_row(cell)["min"]) == (side == "above")


@pytest.mark.parametrize("cell", CELLS)
def test_keeper_search_of_a_cell_failing_at_every_level_gives_zero(searches, cell):
    _, noise = searches[(cell, "every")]
    assert noise == 0.0
    assert noise < _keeper_row(cell)["min"]


@pytest.mark.parametrize("cell", CELLS)
def test_keeper_search_of_a_cell_holding_at_every_level_prints_no_figure(searches, cell):
    _, noise = searches[(cell, "never")]
    assert noise is None


# ---------------------------------------------------------------------------
# Share benches: generator and moves
# ---------------------------------------------------------------------------
def test_committed_share_decks_are_the_generator_output(tmp_path):
    (tmp_path / "benches").mkdir()
    shutil.copy(BENCHES / "share.py", tmp_path / "benches" / "share.py")
    done = subprocess.run([sys.executable, "benches/share.py"], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    written = sorted(path.name for path in (tmp_path / "benches").glob("share_*.sp"))
    assert written == sorted(f"share_{cell}.sp" for cell in CELLS)
    for name in written:
        assert (tmp_path / "benches" / name).read_text() == _text(name), name


def _pwl(text):
    return re.findall(r"\{[^}]*\}|[^\s{}]+", text)


def _share_moves(cell):
    """(tag, first state, second state) of every copy in the deck, read from
    its sources through the port order of the extracted cell."""
    text = _text(f"share_{cell}.sp")
    sources = {}
    for net, points in re.findall(r"^V(\S+) \1 0 PWL\((.*)\)$", text, re.M):
        tokens = _pwl(points)
        levels = {"{vdd}": 1, "0": 0}
        if (len(tokens) != 6 or tokens[:3] != ["0", tokens[1], f"{{{LATE} - ramp}}"]
                or tokens[3] != tokens[1] or tokens[4] != LATE
                or tokens[1] not in levels or tokens[5] not in levels):
            pytest.fail(f"share_{cell}.sp: source {net} is not one move ending at {LATE}")
        sources[net] = (levels[tokens[1]], levels[tokens[5]])

    ports = _ports(cell)
    supplies = {"CLK": "clk", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    inputs = [port for port in ports if port not in supplies and port != "Y"]
    moves = []
    for tag, nets in re.findall(rf"^X(\S+) (.*) {cell}$", text, re.M):
        given = dict(zip(ports, nets.split()))
        assert len(nets.split()) == len(ports), tag
        assert {port: given[port] for port in supplies} == supplies, tag
        assert given["Y"] == f"y_{tag}", tag
        first = {pin: sources[given[pin]][0] for pin in inputs}
        second = {pin: sources[given[pin]][1] for pin in inputs}
        moves.append((tag, first, second))
    if not moves:
        pytest.fail(f"share_{cell}.sp has no copy of {cell}")
    return moves


def _states(cell):
    inputs = [port for port in _ports(cell) if port not in ("CLK", "VGND", "VNB", "VPB", "VPWR", "Y")]
    found = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    return [state for state in found if _legal(cell)(state)]


def _key(state):
    return tuple(sorted(state.items()))


@pytest.mark.parametrize("cell", CELLS)
def test_share_covers_the_moves_its_comment_names(cell):
    moves = {(_key(first), _key(second)) for _, first, second in _share_moves(cell)}
    assert len(moves) == len(_share_moves(cell))
    states = _states(cell)
    if cell == "npp_dor4_1":
        # every first state falls to all low, and all low rises to every other state
        low = {pin: 0 for pin in states[0]}
        expected = ({(_key(state), _key(low)) for state in states}
                    | {(_key(low), _key(state)) for state in states})
    else:
        # every move between the legal states
        expected = {(_key(first), _key(second)) for first in states for second in states}
    assert len(states) == (16 if cell == "npp_dor4_1" else 4)
    assert moves == expected


@pytest.mark.parametrize("cell", CELLS)
def test_share_covers_every_move_into_a_false_evaluation(cell):
    moves = {(_key(first), _key(second)) for _, first, second in _share_moves(cell)}
    function = _function(cell)
    for first in _states(cell):
        for second in _states(cell):
            if not function(second):
                assert (_key(first), _key(second)) in moves


@pytest.mark.parametrize("cell", CELLS)
def test_share_moves_end_where_the_second_clk_rise_starts(cell):
    text = _text(f"share_{cell}.sp").replace("\n+", " ")
    match = re.search(r"^VCLK\s+clk 0 PWL\((.*)\)$", text, re.M)
    assert match, "no CLK source"
    tokens = _pwl(match.group(1))
    points = list(zip(tokens[::2], tokens[1::2]))
    rises = [time for (time, level), (_, after) in zip(points, points[1:])
             if level == "0" and after == "{vdd}"]
    assert len(rises) == 2
    assert rises[1] == LATE


def _split(cell):
    function = _function(cell)
    moves = _share_moves(cell)
    return ([f"x_{tag}" for tag, _, second in moves if not function(second)],
            [f"x_{tag}" for tag, _, second in moves if function(second)])


@pytest.mark.parametrize("cell", CELLS)
def test_share_windows_and_least_follow_the_function(cell):
    text = _text(f"share_{cell}.sp")
    false, true = _split(cell)
    windows = dict((name, (probe, start, end)) for name, probe, start, end in re.findall(
        r"^meas tran (x_\S+) MIN v\((\S+)\) from=(\S+) to=(\S+)$", text, re.M))
    assert set(windows) == set(false) | set(true)
    for name, (probe, start, end) in windows.items():
        assert probe == f"x{name[2:]}.x", name
        assert start == "8n", name
        assert end == (LATE if name in true else STOP), name
    for chain, names in (("false_least", false), ("true_least", true)):
        used = re.findall(rf"^let {chain} = (?:min\({chain}, )?(x_\w+)\)?$", text, re.M)
        assert sorted(used) == sorted(names), chain
        every = chain.replace("least", "every")
        guards = re.findall(rf"^let {every} = (.*)$", text, re.M)
        assert len(guards) == 1, every
        assert sorted(guards[0].split(" + ")) == sorted(names), every


def _share_base(cell):
    false, true = _split(cell)
    return {"supply": SUPPLY, **{name: 1.79 for name in false + true}}


@pytest.mark.parametrize("cell", CELLS)
def test_share_takes_the_least_x_in_either_order(tmp_path, cell):
    deck = f"share_{cell}.sp"
    false, true = _split(cell)
    quiet = 100 * (SUPPLY - 1.79) / SUPPLY
    for first, last in ((1.62, 1.71), (1.71, 1.62)):
        figures = _figures(tmp_path, {**_share_base(cell), false[0]: first, false[-1]: last},
                           _lets(deck), _printed(deck))
        assert figures["droop_pct"] == pytest.approx(10.0)
        assert figures["true_dip_pct"] == pytest.approx(quiet)
        figures = _figures(tmp_path, {**_share_base(cell), true[0]: first, true[-1]: last},
                           _lets(deck), _printed(deck))
        assert figures["droop_pct"] == pytest.approx(quiet)
        assert figures["true_dip_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("missing", [
    "supply",
    "first false",
    "last false",
    "first true",
    "last true",
])
def test_share_missing_measurement_prints_no_figure(tmp_path, cell, missing):
    deck = f"share_{cell}.sp"
    false, true = _split(cell)
    names = {"supply": "supply", "first false": false[0], "last false": false[-1],
             "first true": true[0], "last true": true[-1]}
    measured = {key: value for key, value in _share_base(cell).items() if key != names[missing]}
    figures = _figures(tmp_path, measured, _lets(deck), _printed(deck))
    assert not set(figures) & set(_printed(deck))


# ---------------------------------------------------------------------------
# Loads from the Liberty tables
# ---------------------------------------------------------------------------
def _loads(lib_root, cell, corners=CORNERS):
    """Output load index (pF) of every delay and energy table."""
    found = set()
    for corner in corners:
        model = _model(lib_root, corner, cell)
        for arc in model.arcs:
            for table in [*arc.tables.values(), *arc.power.values()]:
                found.update(table.index_2)
    if not found:
        pytest.fail(f"no load index in the Liberty files of {cell}")
    return found


def _check_load(bench, cell, lib_root=LIB):
    pick = min if bench == "share" else max
    wanted = pick(_loads(lib_root, cell)) * 1e-12
    found = _param(f"{bench}_{cell}.sp", "load")
    assert math.isclose(found, wanted, rel_tol=1e-3), \
        f"{bench}_{cell}: load {found:.4g} F, Liberty tables {wanted:.4g} F"


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("bench", ["hold", "keeper", "share"])
def test_load_is_the_extreme_of_the_liberty_tables(bench, cell):
    _check_load(bench, cell)


def _plant(folder, cell, pick):
    """Copies the cell's Liberty files and moves the extreme load index of
    one table 10% further out."""
    extreme = pick(_loads(LIB, cell))
    token = f"{extreme:.6g}"
    for corner in CORNERS:
        (folder / corner).mkdir(parents=True)
        shutil.copy(LIB / corner / f"{cell}.lib", folder / corner / f"{cell}.lib")
    corner = next(corner for corner in CORNERS if extreme in _loads(LIB, cell, [corner]))
    path = folder / corner / f"{cell}.lib"
    text = path.read_text()
    rows = re.finditer(r'index_2 \( \\\n\s*"([^"]*)"', text)
    row = next((match for match in rows if token in match.group(1).replace(" ", "").split(",")), None)
    if row is None:
        pytest.fail(f"{path}: no load index row holds {token}")
    moved = extreme * 1.1 if pick is max else extreme / 1.1
    values = ", ".join(f"{moved:.6g}" if value.strip() == token else value.strip()
                       for value in row.group(1).split(","))
    note = (f"/* Deliberate test bug: one load index {token} pF moved to {moved:.6g} pF in a copy,\n"
            f"   so the bench load no longer matches the Liberty tables. */\n")
    path.write_text(note + text[:row.start(1)] + values + text[row.end(1):])
    return path


@pytest.mark.parametrize("bench, pick", [("hold", max), ("keeper", max), ("share", min)])
def test_load_check_fails_on_a_planted_liberty(tmp_path, bench, pick):
    cell = "npp_dor4_1"
    path = _plant(tmp_path, cell, pick)
    liberty.read(path)
    with pytest.raises(AssertionError):
        _check_load(bench, cell, tmp_path)


# ---------------------------------------------------------------------------
# Figures against second simulations
# ---------------------------------------------------------------------------
def _signoff(folder, bench):
    """Figures of every run of one bench at CORNER, keyed by temperature."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    try:
        done = subprocess.run(["signoff", "sim", "-j", "1", str(CONFIG.relative_to(ROOT)), bench,
                               "--corner", CORNER, "--out", str(folder)],
                              cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"signoff sim {bench} ran past {TIMEOUT} s")
    runs = {}
    for log in sorted((folder / "spec" / bench).glob("*/run.log")):
        temp = re.search(r"^\.temp\s+(\S+)", (log.parent / "run.sp").read_text(), re.M)
        if not temp:
            pytest.fail(f"{log.parent / 'run.sp'} states no temperature")
        figures = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
        runs[float(temp.group(1))] = figures
    if not runs:
        tail = " | ".join((done.stdout + done.stderr).strip().splitlines()[-6:])
        pytest.fail(f"signoff sim {bench} left no run log: {tail}")
    return runs


def _models(corner):
    try:
        return model_lines(corner.process)
    except CharError as error:
        pytest.fail(str(error))


def _netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist {path}; run make cells")
    return path


def _instance(name, cell, nets):
    return f"x{name} {' '.join(nets[port] for port in _ports(cell))} {cell}"


def _balance(folder, temps):
    """Input level on every input of npp_dor4_1 at which the current of a
    source that holds X at 90% of the supply changes sign, CLK high."""
    cell = "npp_dor4_1"
    corner = Corner.named(CORNER)
    netlist = _netlist(cell).read_text()
    if not any(line.startswith("X") and "x" in line.split()[1:5] for line in netlist.splitlines()):
        pytest.fail(f"{cell}: no device on the dynamic node x")
    folder.mkdir(parents=True, exist_ok=True)
    probed = re.sub(rf"^\.subckt {cell} (.*)$", rf".subckt {cell}_probe \1 x", netlist, flags=re.M)
    probed = re.sub(r"^\.ends\b.*$", f".ends {cell}_probe", probed, flags=re.M)
    (folder / "probed.spice").write_text(probed)

    nets = {"CLK": "clk", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Y": "y",
            "A1": "in", "A2": "in", "A3": "in", "A4": "in"}
    lines = ["* keeper balance of npp_dor4_1", *_models(corner), '.include "probed.spice"',
             f"vdd vdd 0 {SUPPLY}", f"vclk clk 0 {SUPPLY}", "vin in 0 0", f"vx x 0 {0.9 * SUPPLY:.6g}",
             f"xdut {' '.join(nets[port] for port in _ports(cell))} x {cell}_probe",
             ".control", "set num_threads=1"]
    names = []
    for temp in temps:
        name = f"balance_{int(temp)}"
        lines += [f"option temp={temp:g}", f"dc vin 0 {SUPPLY} 2m", f"meas dc {name} WHEN i(vx)=0"]
        names.append(name)
    lines += [".endc", ".end"]
    found = _ngspice(folder, "\n".join(lines) + "\n", names)
    return {temp: found[name] for temp, name in zip(temps, names)}


def _held_phase(folder):
    """Moves of a held Y of npp_dor4_1 over one precharge, the held state
    taken from the operating point in evaluation and one CLK fall."""
    cell = "npp_dor4_1"
    corner = Corner.named(CORNER)
    ramp = _param(f"hold_{cell}.sp", "slew") / 0.6
    load = _param(f"hold_{cell}.sp", "load")
    fall, phase = 1e-9, 5e-9
    lines = [f"* held Y of {cell} over one precharge", *_models(corner), f'.include "{_netlist(cell)}"',
             f"vdd vdd 0 {SUPPLY}",
             f"vclk clk 0 PWL(0 {SUPPLY} {fall:.9g} {SUPPLY} {fall + ramp:.9g} 0)",
             f"va_high a_high 0 PWL(0 {SUPPLY} {fall + 0.5e-9:.9g} {SUPPLY} {fall + 0.55e-9:.9g} 0)",
             f"va_low a_low 0 PWL(0 0 {fall + 2.5e-9:.9g} 0 {fall + 2.55e-9:.9g} {SUPPLY})"]
    control = [".control", "set num_threads=1", f"tran {STEP} {fall + phase:.9g}"]
    names = []
    for held, x, y in (("high", 0.0, SUPPLY), ("low", SUPPLY, 0.0)):
        for size in ("big", "min"):
            copy = f"{size}_{held}"
            nets = {"A1": f"a_{held}", "A2": "0", "A3": "0", "A4": "0", "CLK": "clk", "VGND": "0",
                    "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Y": f"y_{copy}"}
            lines.append(_instance(copy, cell, nets))
            if size == "big":
                lines.append(f"c_{copy} y_{copy} 0 {load:.6g}")
            else:
                # one minimum inverter input
                lines += [f"xn_{copy} n_{copy} y_{copy} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                          f"xp_{copy} n_{copy} y_{copy} vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"]
            lines.append(f".ic v(x{copy}.x)={x:g} v(y_{copy})={y:g}")
            control += [f"meas tran start_{copy} FIND v(y_{copy}) AT={fall:.9g}",
                        f"meas tran top_{copy} MAX v(y_{copy}) from={fall:.9g} to={fall + phase:.9g}",
                        f"meas tran bottom_{copy} MIN v(y_{copy}) from={fall:.9g} to={fall + phase:.9g}"]
            names += [f"start_{copy}", f"top_{copy}", f"bottom_{copy}"]
    lines += [f".temp {corner.temp:g}", *control, ".endc", ".end"]
    found = _ngspice(folder, "\n".join(lines) + "\n", names)
    return {copy: max(found[f"top_{copy}"] - found[f"start_{copy}"],
                      found[f"start_{copy}"] - found[f"bottom_{copy}"])
            for copy in ("big_high", "min_high", "big_low", "min_low")}


def _shared(folder):
    """Least X of npp_dp_1 when B, B_N move from 0, 1 to 1, 0 with A low and
    A_N high at the end of a 1 ns precharge, after a true evaluation through
    A_N and B_N has grounded F and P2."""
    cell = "npp_dp_1"
    corner = Corner.named(CORNER)
    ramp = _param(f"share_{cell}.sp", "slew") / 0.6
    load = _param(f"share_{cell}.sp", "load")
    fall, rise, phase = 0.5e-9, 1.5e-9, 5e-9

    def move(before, after):
        return f"PWL(0 {before} {rise - ramp:.9g} {before} {rise:.9g} {after})"

    nets = {"A": "a", "A_N": "an", "B": "b", "B_N": "bn", "CLK": "clk", "VGND": "0", "VNB": "0",
            "VPB": "vdd", "VPWR": "vdd", "Y": "y"}
    lines = [f"* charge sharing of {cell}", *_models(corner), f'.include "{_netlist(cell)}"',
             f"vdd vdd 0 {SUPPLY}",
             f"vclk clk 0 PWL(0 {SUPPLY} {fall:.9g} {SUPPLY} {fall + ramp:.9g} 0 {rise:.9g} 0 "
             f"{rise + ramp:.9g} {SUPPLY})",
             "va a 0 0", f"van an 0 {SUPPLY}",
             f"vb b 0 {move(0, SUPPLY)}", f"vbn bn 0 {move(SUPPLY, 0)}",
             _instance("dut", cell, nets), f"cy y 0 {load:.6g}",
             f".ic v(xdut.x)={SUPPLY} v(y)=0", f".temp {corner.temp:g}",
             ".control", "set num_threads=1", f"tran {STEP} {rise + phase:.9g}",
             f"meas tran least MIN v(xdut.x) from={rise - 2 * ramp:.9g} to={rise + phase:.9g}", ".endc",
             ".end"]
    return _ngspice(folder, "\n".join(lines) + "\n", ["least"])["least"]


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compared")
    temps = [float(temp) for temp in _keeper_row("npp_dor4_1")["at"]["temp"]]
    jobs = [(_signoff, folder / "share", "share_npp_dp_1"),
            (_signoff, folder / "keeper", "keeper_npp_dor4_1"),
            (_signoff, folder / "hold", "hold_npp_dor4_1"),
            (_shared, folder / "shared"),
            (_held_phase, folder / "held"),
            (_balance, folder / "balance", temps)]
    share, keeper, hold, least, moves, balance = _side_by_side(jobs)
    return dict(share=share, keeper=keeper, hold=hold, least=least, moves=moves, balance=balance)


def _agree(bench, second):
    return abs(bench - second) <= AGREEMENT * abs(second)


def _keeper_pairs(compared):
    keeper, balance = compared["keeper"], compared["balance"]
    assert sorted(keeper) == sorted(balance)
    return [(keeper[temp]["noise_v"], balance[temp]) for temp in sorted(balance)]


def _hold_pair(compared):
    (figures,) = compared["hold"].values()
    return figures["droop_pct"], 100 * max(compared["moves"].values()) / SUPPLY


def _share_pair(compared):
    (figures,) = compared["share"].values()
    assert figures["droop_pct"] == pytest.approx(100 * (figures["supply"] - figures["x_0101_0110"])
                                                 / figures["supply"])
    return figures["droop_pct"], 100 * (SUPPLY - compared["least"]) / SUPPLY


def test_keeper_noise_level_against_a_dc_balance(compared):
    # The bench reads a few mV low: X undershoots after the CLK edge.
    for bench, second in _keeper_pairs(compared):
        print(f"keeper_npp_dor4_1 noise_v {bench:.5g} V, DC balance {second:.5g} V")
        assert _agree(bench, second)


def test_hold_droop_against_a_held_state_from_the_operating_point(compared):
    # Compared with a second simulation, not with leakage over the phase: the move is charge that
    # the clocked nfet injects at the CLK edge, and leakage moved Y back by about 17 mV at tt.
    bench, second = _hold_pair(compared)
    print(f"hold_npp_dor4_1 droop_pct {bench:.5g}, second simulation {second:.5g}, moves "
          + ", ".join(f"{copy} {move * 1e3:.4g} mV" for copy, move in compared["moves"].items()))
    assert _agree(bench, second)


def test_share_droop_against_one_move_after_a_held_false_evaluation(compared):
    bench, second = _share_pair(compared)
    print(f"share_npp_dp_1 droop_pct {bench:.5g}, second simulation {second:.5g}")
    assert _agree(bench, second)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("pair", [_keeper_pairs, lambda compared: [_hold_pair(compared)],
                                  lambda compared: [_share_pair(compared)]],
                         ids=["keeper", "hold", "share"])
def test_comparison_fails_on_a_planted_wrong_figure(compared, pair, factor):
    for bench, second in pair(compared):
        assert not _agree(factor * bench, second)
