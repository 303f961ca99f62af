# ---------------------------------------------------------------------------
# test_limit_benches.py  Held levels at the Liberty limits: figures and limits
# ---------------------------------------------------------------------------
import importlib.util
import math
import re
import shutil
import tomllib

import pytest

from nipipe.char import liberty
from test_benches import _figures, _lets
from test_margins import BENCHES, CONFIG, LIB, _function, _legal, _param, _ports, _printed, _text
from test_rise_benches import plant

SUPPLY  = 1.8
LIMIT   = 10.0
CORNER  = "ss_075C_1v80"
CELLS   = ("npp_dor4_1", "npp_dp_1", "npp_dg_1")
DECKS   = [f"limits_{cell}.sp" for cell in CELLS]
READER  = "npp_dor4_1"
INPUTS  = ("A1", "A2", "A3", "A4")
READERS = 4
FIGURES = ["high_pct", "low_pct", "slew_ps", "pulse_ps"]

# guard row windows, ps
SLEW_BELOW  = 3.0
PULSE_ABOVE = 2.0

# every measure that the figures use, at levels that pass
MEASURED = dict(supply=SUPPLY, high_min=1.75, high_max=1.81, low_min=-0.01, low_max=0.05,
                true_r20=1.79e-9, true_r80=1.985e-9, true_rise=1.877e-9, true_fall=2.299e-9,
                false_r20=3.79e-9, false_r80=3.983e-9, false_rise=3.874e-9, false_fall=4.296e-9)


def _run(tmp_path, deck, drop=(), **changed):
    measured = {name: value for name, value in {**MEASURED, **changed}.items() if name not in drop}
    return _figures(tmp_path, measured, _lets(deck), _printed(deck))


# ---------------------------------------------------------------------------
# Figure arithmetic
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("deck", DECKS)
def test_the_four_figures_are_printed(deck):
    assert _printed(deck) == FIGURES


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("low, high, share", [
    (1.62, 1.80, 10.0),       # below the supply
    (1.80, 1.98, 10.0),       # above it
    (1.71, 1.98, 10.0),       # the larger of both sides, in either order
    (1.62, 1.89, 10.0),
])
def test_high_takes_the_larger_distance_from_the_supply(tmp_path, deck, low, high, share):
    figures = _run(tmp_path, deck, high_min=low, high_max=high)
    assert figures["high_pct"] == pytest.approx(share)


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("low, high, share", [
    (0.00, 0.18, 10.0),       # above ground
    (-0.18, 0.00, 10.0),      # below it
    (-0.09, 0.18, 10.0),      # the larger of both sides, in either order
    (-0.18, 0.09, 10.0),
])
def test_low_takes_the_larger_distance_from_ground(tmp_path, deck, low, high, share):
    figures = _run(tmp_path, deck, low_min=low, low_max=high)
    assert figures["low_pct"] == pytest.approx(share)


@pytest.mark.parametrize("deck", DECKS)
def test_levels_just_past_the_limit_are_over_it(tmp_path, deck):
    step = 1e-4
    assert _run(tmp_path, deck, high_min=0.9 * SUPPLY - step)["high_pct"] > LIMIT
    assert _run(tmp_path, deck, high_min=0.9 * SUPPLY + step)["high_pct"] < LIMIT
    assert _run(tmp_path, deck, high_max=1.1 * SUPPLY + step)["high_pct"] > LIMIT
    assert _run(tmp_path, deck, low_max=0.1 * SUPPLY + step)["low_pct"] > LIMIT
    assert _run(tmp_path, deck, low_max=0.1 * SUPPLY - step)["low_pct"] < LIMIT
    assert _run(tmp_path, deck, low_min=-0.1 * SUPPLY - step)["low_pct"] > LIMIT


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("true, false, slew", [(198e-12, 193e-12, 198.0), (193e-12, 198e-12, 198.0),
                                               (200.1e-12, 150e-12, 200.1)])
def test_slew_is_the_slower_of_the_two_short_pulses(tmp_path, deck, true, false, slew):
    figures = _run(tmp_path, deck, true_r80=MEASURED["true_r20"] + true,
                   false_r80=MEASURED["false_r20"] + false)
    assert figures["slew_ps"] == pytest.approx(slew)


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("true, false, pulse", [(422e-12, 424e-12, 422.0), (424e-12, 422e-12, 422.0),
                                                (420.9e-12, 500e-12, 420.9)])
def test_pulse_is_the_shorter_of_the_two_short_pulses(tmp_path, deck, true, false, pulse):
    figures = _run(tmp_path, deck, true_fall=MEASURED["true_rise"] + true,
                   false_fall=MEASURED["false_rise"] + false)
    assert figures["pulse_ps"] == pytest.approx(pulse)


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("figure, names", [
    ("high_pct", ["supply", "high_min", "high_max"]),
    ("low_pct", ["supply", "low_min", "low_max"]),
    ("slew_ps", ["true_r20", "true_r80", "false_r20", "false_r80"]),
    ("pulse_ps", ["true_rise", "true_fall", "false_rise", "false_fall"]),
])
def test_a_missing_measure_prints_no_figure(tmp_path, deck, figure, names):
    assert figure in _run(tmp_path, deck)
    for name in names:
        assert figure not in _run(tmp_path, deck, drop=[name]), name


# ---------------------------------------------------------------------------
# Windows and edges
# ---------------------------------------------------------------------------
def _edges(deck):
    return dict(re.findall(r"^meas tran (\w+) WHEN v\(clk\)=([0-9.]+ (?:RISE|FALL)=\d)$", _text(deck), re.M))


def _window(deck, lowest, highest):
    text = _text(deck)
    found = {match.group(1): match.group(2) for match in
             re.finditer(rf"^meas tran ({lowest}|{highest}) (?:MIN|MAX) v\(y\) from=(\w+ to=\w+)$", text, re.M)}
    assert sorted(found) == sorted([lowest, highest]), found
    assert len(set(found.values())) == 1, found
    start, stop = next(iter(found.values())).split(" to=")
    edges = _edges(deck)
    return edges.get(start), edges.get(stop)


@pytest.mark.parametrize("deck", DECKS)
def test_high_window_runs_from_the_falling_clk_of_the_short_true_pulse(deck):
    assert _window(deck, "high_min", "high_max") == (f"{0.5 * SUPPLY:g} FALL=2", f"{0.5 * SUPPLY:g} RISE=3")


@pytest.mark.parametrize("deck", DECKS)
def test_low_window_runs_from_clk_at_10_percent_after_the_short_false_pulse(deck):
    assert _window(deck, "low_min", "low_max") == (f"{0.1 * SUPPLY:g} FALL=4", f"{0.5 * SUPPLY:g} RISE=5")


@pytest.mark.parametrize("deck", DECKS)
def test_slew_and_pulse_are_measured_on_the_two_short_pulses(deck):
    edges = _edges(deck)
    for name, cycle in (("true", 2), ("false", 4)):
        assert edges.get(f"{name}_r20") == f"{0.2 * SUPPLY:g} RISE={cycle}"
        assert edges.get(f"{name}_r80") == f"{0.8 * SUPPLY:g} RISE={cycle}"
        assert edges.get(f"{name}_rise") == f"{0.5 * SUPPLY:g} RISE={cycle}"
        assert edges.get(f"{name}_fall") == f"{0.5 * SUPPLY:g} FALL={cycle}"


@pytest.mark.parametrize("deck", DECKS)
def test_short_pulses_are_the_second_and_fourth(deck):
    text = _text(deck).replace("\n+", " ")
    line = re.search(r"^VIN\s.*$", text, re.M)
    assert line, "no VIN"
    pulses = re.findall(r"\{(\d\.\d)n \+ (\w+)\} 0 \{\1n \+ \2 \+ ramp\}", line.group(0))
    assert pulses == [("0.5", "long"), ("1.5", "low_true"), ("2.5", "long"), ("3.5", "low_false")]


def _states(cell):
    """Input state of the writer in the false and in the true evaluations."""
    text = _text(f"limits_{cell}.sp")
    writer = re.search(rf"^XW\s+(.*)\s{cell}$", text, re.M)
    assert writer, "no writer"
    nets = dict(zip(_ports(cell), writer.group(1).split()))
    level = {"0": False, "{vdd}": True}
    change = re.compile(r"PWL\(0 (\S+) \{to_true\} \1 \{to_true \+ 40p\} (\S+) "
                        r"\{to_false\} \2 \{to_false \+ 40p\} \1\)")
    waves = dict(re.findall(r"^V(?!DD\b|IN\b)\w+\s+(\w+)\s+0\s+(.*)$", text, re.M))
    false, true = {}, {}
    for pin in _ports(cell)[:-6]:
        wave = waves.get(nets[pin])
        moved = change.fullmatch(wave or "")
        if wave in level:
            false[pin] = true[pin] = level[wave]
        elif moved and {moved.group(1), moved.group(2)} == set(level):
            false[pin], true[pin] = level[moved.group(1)], level[moved.group(2)]
        else:
            pytest.fail(f"limits_{cell}: input {pin} is driven by {wave!r}")
    return false, true


@pytest.mark.parametrize("cell", CELLS)
def test_data_give_a_false_and_a_legal_least_true_state(cell):
    false, true = _states(cell)
    function, legal = _function(cell), _legal(cell)
    assert legal(false) and legal(true)
    assert not function(false)
    assert function(true)
    for pin in [pin for pin, high in true.items() if high]:
        lowered = dict(true, **{pin: False})
        assert not (legal(lowered) and function(lowered)), pin


@pytest.mark.parametrize("deck", DECKS)
def test_four_readers_and_the_wire_make_up_the_load(deck):
    text = _text(deck)
    readers = re.findall(r"^XR\d\s+y y y y clkb 0 0 vdd vdd (\w+) npp_dor4_1$", text, re.M)
    assert len(set(readers)) == READERS
    for output in readers:
        assert re.search(rf"^CR\d\s+{output} 0 5f$", text, re.M), output
    assert re.findall(r"^CW\s+y 0 (.+?)\s*$", text, re.M) == ["{load - readers}"]


# ---------------------------------------------------------------------------
# Liberty limits of the limits decks
# ---------------------------------------------------------------------------
def _liberty(lib_root, cell):
    path = lib_root / CORNER / f"{cell}.lib"
    if not path.is_file():
        pytest.fail(f"no Liberty file {path}")
    try:
        return path, liberty.read(path)
    except liberty.LibertyError as error:
        pytest.fail(f"{path}: {error}")


def _limits(lib_root, cell):
    path, model = _liberty(lib_root, cell)
    clock = next((pin for pin in model.pins if pin.name == "CLK"), None)
    out = next((pin for pin in model.pins if pin.direction == "output"), None)
    if clock is None or out is None or None in (clock.min_pulse_width_high, clock.max_transition,
                                                out.max_capacitance):
        pytest.fail(f"{path} lacks a CLK pulse, a CLK max_transition or a Y max_capacitance")
    reader_path, reader = _liberty(lib_root, READER)
    pins = {pin.name: pin.capacitance for pin in reader.pins if pin.name in INPUTS}
    # the reader of a missing capacitance gives 0
    if sorted(pins) != list(INPUTS) or min(pins.values()) <= 0:
        pytest.fail(f"{reader_path} lacks a capacitance on one of {', '.join(INPUTS)}")
    return {"load": out.max_capacitance * 1e-12, "readers": READERS * sum(pins.values()) * 1e-12,
            "slew": clock.max_transition * 1e-9, "pulse": clock.min_pulse_width_high * 1e-9}


def _rows(config):
    try:
        rows = tomllib.loads(config.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        pytest.fail(f"{config}: {error}")
    return {row.get("name"): row for row in rows}


def _check_limits(cell, lib_root=LIB, config=CONFIG):
    wanted = _limits(lib_root, cell)
    deck = f"limits_{cell}.sp"
    for name in ("load", "readers", "slew"):
        found = _param(deck, name)
        assert math.isclose(found, wanted[name], rel_tol=1e-3), \
            f"{deck}: {name} {found:.4g}, Liberty {wanted[name]:.4g}"

    rows = _rows(config)
    slew, pulse = wanted["slew"] * 1e12, wanted["pulse"] * 1e12
    for row_name, key, value in ((f"limits_slew_{cell}", "min", slew - SLEW_BELOW),
                                 (f"limits_slew_{cell}", "max", slew),
                                 (f"limits_pulse_{cell}", "min", pulse),
                                 (f"limits_pulse_{cell}", "max", pulse + PULSE_ABOVE)):
        row = rows.get(row_name)
        if row is None or key not in row:
            pytest.fail(f"{config} has no row {row_name} with a {key}")
        assert row.get("unit") == "ps" and row.get("corners") == [CORNER], row_name
        assert math.isclose(row[key], value, rel_tol=1e-6), \
            f"{row_name}: {key} {row[key]}, Liberty {value:.6g} ps"


@pytest.mark.parametrize("cell", CELLS)
def test_limits_deck_and_rows_stand_at_the_liberty_limits(cell):
    _check_limits(cell)


def _copy(tmp_path):
    (tmp_path / CORNER).mkdir()
    for cell in ("npp_dg_1", READER):
        shutil.copy(LIB / CORNER / f"{cell}.lib", tmp_path / CORNER / f"{cell}.lib")


@pytest.mark.parametrize("cell, attribute", [
    ("npp_dg_1", "max_capacitance"),
    ("npp_dg_1", "min_pulse_width_high"),
    ("npp_dg_1", "max_transition"),
    (READER, "capacitance"),
])
def test_limit_check_fails_on_a_planted_liberty(tmp_path, cell, attribute):
    _copy(tmp_path)
    plant(tmp_path / CORNER / f"{cell}.lib", attribute, "limits deck of npp_dg_1")
    with pytest.raises(AssertionError):
        _check_limits("npp_dg_1", tmp_path)


@pytest.mark.parametrize("cell, attribute", [
    ("npp_dg_1", "max_capacitance"),
    ("npp_dg_1", "min_pulse_width_high"),
    ("npp_dg_1", "max_transition"),
    (READER, "capacitance"),
])
def test_limit_check_without_an_attribute_fails(tmp_path, cell, attribute):
    _copy(tmp_path)
    path = tmp_path / CORNER / f"{cell}.lib"
    text = path.read_text()
    path.write_text(re.sub(rf"^\s*{attribute} : [0-9.]+;\n", "", text, count=1, flags=re.M))
    assert path.read_text() != text
    with pytest.raises(pytest.fail.Exception, match="lacks"):
        _check_limits("npp_dg_1", tmp_path)


@pytest.mark.parametrize("row, key", [
    ("limits_slew_npp_dg_1", "min"),
    ("limits_slew_npp_dg_1", "max"),
    ("limits_pulse_npp_dg_1", "min"),
    ("limits_pulse_npp_dg_1", "max"),
])
@pytest.mark.parametrize("step", [-0.01, 0.01])
def test_limit_check_fails_on_a_moved_or_missing_row(tmp_path, row, key, step):
    text = CONFIG.read_text()
    found = re.search(rf'name\s*=\s*"{row}"\n(?:(?!\[\[).*\n)*?{key}\s*=\s*(\S+)\n', text)
    assert found, row
    moved = f"{float(found.group(1)) + step:.6g}"
    config = tmp_path / "npp.toml"
    config.write_text(f"# Deliberate test bug: {key} of one limit row moved {step:+g} ps in a copy.\n"
                      + text[:found.start(1)] + moved + text[found.end(1):])
    with pytest.raises(AssertionError):
        _check_limits("npp_dg_1", config=config)

    config.write_text(text.replace(f'"{row}"', f'"{row}_gone"'))
    with pytest.raises(pytest.fail.Exception, match="no row"):
        _check_limits("npp_dg_1", config=config)

    dropped = text[:found.start(1)].rsplit("\n", 1)[0] + text[found.end(0) - 1:]
    config.write_text(dropped)
    assert _rows(config)[row].get(key) is None
    with pytest.raises(pytest.fail.Exception, match=f"with a {key}"):
        _check_limits("npp_dg_1", config=config)


# ---------------------------------------------------------------------------
# Calibrator of the limits decks
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def calibrator():
    path = BENCHES / "limits_cal.py"
    if not path.is_file():
        pytest.fail(f"no calibrator {path}")
    spec = importlib.util.spec_from_file_location("limits_cal", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("cell", CELLS)
def test_calibrator_reads_the_limits_that_the_check_reads(calibrator, cell):
    wanted = _limits(LIB, cell)
    found = calibrator.limits(cell)
    for name, key, scale in (("slew", "slew_ps", 1e12), ("pulse", "pulse_ps", 1e12),
                             ("load", "load_ff", 1e15), ("readers", "readers_ff", 1e15)):
        assert math.isclose(found[key], wanted[name] * scale, rel_tol=1e-9), name
    slew, pulse = wanted["slew"] * 1e12, wanted["pulse"] * 1e12
    window = calibrator.bounds(found)
    assert window["slew"] == pytest.approx((slew - SLEW_BELOW, slew))
    assert window["pulse"] == pytest.approx((pulse, pulse + PULSE_ABOVE))


STEP = 0.01
GOOD = dict(slews=(148.5, 144.0), pulses=(421.0, 421.0), delay=159.0, lag=159.0)


def _accepted(calibrator, slews=GOOD["slews"], pulses=GOOD["pulses"], lag=GOOD["lag"]):
    limit = {"slew_ps": 150.0, "pulse_ps": 420.0}
    return calibrator.accepted(limit, list(slews), list(pulses), GOOD["delay"], lag)


def test_calibrator_accepts_a_clock_inside_the_windows(calibrator):
    assert _accepted(calibrator)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("edge, inward", [(147.0, 1), (150.0, -1)])
def test_calibrator_slew_just_past_a_window_edge(calibrator, order, edge, inward):
    clear = edge + inward * calibrator.CLEARANCE
    assert _accepted(calibrator, slews=(clear + inward * STEP, 140.0)[::order])
    assert not _accepted(calibrator, slews=(clear - inward * STEP, 140.0)[::order])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("edge, inward", [(420.0, 1), (422.0, -1)])
def test_calibrator_pulse_just_past_a_window_edge(calibrator, order, edge, inward):
    clear = edge + inward * calibrator.CLEARANCE
    assert _accepted(calibrator, pulses=(clear + inward * STEP, 421.0)[::order])
    assert not _accepted(calibrator, pulses=(clear - inward * STEP, 421.0)[::order])


@pytest.mark.parametrize("sign", [1, -1])
def test_calibrator_delay_just_past_its_tolerance(calibrator, sign):
    tolerance = calibrator.DELAY_TOLERANCE
    assert _accepted(calibrator, lag=GOOD["delay"] + sign * (tolerance - STEP))
    assert not _accepted(calibrator, lag=GOOD["delay"] + sign * (tolerance + STEP))


@pytest.mark.parametrize("cell, attribute", [
    ("npp_dg_1", "max_capacitance"),
    ("npp_dg_1", "min_pulse_width_high"),
    ("npp_dg_1", "max_transition"),
    (READER, "capacitance"),
])
def test_calibrator_fails_without_a_liberty_attribute(tmp_path, calibrator, cell, attribute):
    _copy(tmp_path)
    path = tmp_path / CORNER / f"{cell}.lib"
    text = path.read_text()
    path.write_text(re.sub(rf"^\s*{attribute} : [0-9.]+;\n", "", text, count=1, flags=re.M))
    assert path.read_text() != text
    with pytest.raises(calibrator.CalibrationError, match="lacks"):
        calibrator.limits("npp_dg_1", lib=tmp_path)


def test_calibrator_fails_without_a_liberty_file(tmp_path, calibrator):
    with pytest.raises(calibrator.CalibrationError):
        calibrator.limits("npp_dg_1", lib=tmp_path)


def _log(values):
    return "".join(f"{name:<20}= {value}\n" for name, value in values.items())


def test_calibrator_log_needs_every_measure_once(calibrator):
    values = {name: 1.5e-9 for name in calibrator.MEASURES}
    assert calibrator.logged("npp_dg_1", _log(values)) == values
    for name in calibrator.MEASURES:
        with pytest.raises(calibrator.CalibrationError, match=name):
            calibrator.logged("npp_dg_1", _log({key: value for key, value in values.items() if key != name}))
        with pytest.raises(calibrator.CalibrationError, match=name):
            calibrator.logged("npp_dg_1", _log(dict(values, **{name: "1.2.3e-9"})))
    with pytest.raises(calibrator.CalibrationError, match="twice"):
        calibrator.logged("npp_dg_1", _log(values) + "slew_ps = 148.5\n")


def test_calibrator_writes_both_bounds_of_both_rows(calibrator):
    limit = {"slew_ps": 100.0, "pulse_ps": 300.0}
    rows = tomllib.loads(calibrator.with_rows(CONFIG.read_text(), "npp_dg_1", limit))["spec"]
    found = {row["name"]: (row.get("min"), row.get("max")) for row in rows}
    assert found["limits_slew_npp_dg_1"] == (100.0 - SLEW_BELOW, 100.0)
    assert found["limits_pulse_npp_dg_1"] == (300.0, 300.0 + PULSE_ABOVE)
    assert found["limits_slew_npp_dp_1"] == (_rows(CONFIG)["limits_slew_npp_dp_1"]["min"],
                                             _rows(CONFIG)["limits_slew_npp_dp_1"]["max"])


@pytest.mark.parametrize("row, key", [("limits_slew_npp_dg_1", "min"), ("limits_pulse_npp_dg_1", "max")])
def test_calibrator_fails_on_a_row_without_a_bound(calibrator, row, key):
    text = CONFIG.read_text()
    found = re.search(rf'name\s*=\s*"{row}"\n(?:(?!\[\[).*\n)*?({key}\s*=\s*\S+\n)', text)
    assert found, row
    with pytest.raises(calibrator.CalibrationError, match=f"no {key} in row {row}"):
        calibrator.with_rows(text[:found.start(1)] + text[found.end(1):], "npp_dg_1",
                             {"slew_ps": 150.0, "pulse_ps": 421.0})


def test_calibrator_replaces_exactly_its_own_paragraph(calibrator):
    text = "* title\n*\n* first\n*\n* benches/limits_cal.py writes an old\n* paragraph\n*\n* last\n\n.end\n"
    assert calibrator.with_paragraph(text, ["* new"]) == "* title\n*\n* first\n*\n* new\n*\n* last\n\n.end\n"
    with pytest.raises(calibrator.CalibrationError):
        calibrator.with_paragraph(text.replace("limits_cal", "share"), ["* new"])
    with pytest.raises(calibrator.CalibrationError):
        calibrator.with_paragraph(text + text, ["* new"])
