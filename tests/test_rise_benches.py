# ---------------------------------------------------------------------------
# test_rise_benches.py  Held high after a true evaluation: figures and limits
# ---------------------------------------------------------------------------
import math
import re
import shutil

import pytest

from nipipe.char import liberty
from test_benches import _figures, _lets
from test_margins import BENCHES, LIB, _param, _printed

SUPPLY = 1.8
LIMIT  = 10.0
CORNER = "ss_075C_1v80"

# deck, and its measured lowest and highest held level after the true evaluation
DECKS = {
    "settle_npp_dor4_1.sp": ("high_min", "high_max"),
    "settle_npp_dp_1.sp":   ("held_min", "held_max"),
    "rise_npp_dor4_1.sp":   ("held_min", "held_max"),
    "rise_npp_dp_1.sp":     ("held_min", "held_max"),
}
SETTLE_LOW = dict(held_max=0.01, held_min=-0.01, at_fall=0.0)


def _high(tmp_path, deck, low, high):
    lowest, highest = DECKS[deck]
    measured = {"supply": SUPPLY, lowest: low, highest: high}
    if deck == "settle_npp_dor4_1.sp":
        measured.update(SETTLE_LOW)
    return _figures(tmp_path, measured, _lets(deck), _printed(deck)).get("high_pct")


# ---------------------------------------------------------------------------
# Figure arithmetic
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("deck", DECKS)
def test_high_is_printed(deck):
    assert "high_pct" in _printed(deck)


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("low, high, share", [
    (1.62, 1.80, 10.0),       # below the supply
    (1.80, 1.98, 10.0),       # above it
    (1.71, 1.98, 10.0),       # the larger of both sides, in either order
    (1.62, 1.89, 10.0),
])
def test_high_takes_the_larger_distance_from_the_supply(tmp_path, deck, low, high, share):
    assert _high(tmp_path, deck, low, high) == pytest.approx(share)


@pytest.mark.parametrize("deck", DECKS)
def test_high_just_past_the_limit_is_over_it(tmp_path, deck):
    assert _high(tmp_path, deck, 0.9 * SUPPLY - 1e-4, SUPPLY) > LIMIT
    assert _high(tmp_path, deck, 0.9 * SUPPLY + 1e-4, SUPPLY) < LIMIT


@pytest.mark.parametrize("deck", DECKS)
def test_high_without_a_measure_prints_no_figure(tmp_path, deck):
    lowest, highest = DECKS[deck]
    full = {"supply": SUPPLY, lowest: 1.7, highest: 1.8}
    if deck == "settle_npp_dor4_1.sp":
        full.update(SETTLE_LOW)
    for name in ("supply", lowest, highest):
        measured = {key: value for key, value in full.items() if key != name}
        assert "high_pct" not in _figures(tmp_path, measured, _lets(deck), _printed(deck)), name


@pytest.mark.parametrize("deck", DECKS)
def test_high_window_is_the_precharge_after_the_true_evaluation(deck):
    text = (BENCHES / deck).read_text()
    lowest, highest = DECKS[deck]
    windows = {match.group(2) for match in
               re.finditer(rf"^meas tran ({lowest}|{highest}) \w+ v\(y\) from=(\w+ to=\w+)$", text, re.M)}
    assert len(windows) == 1, windows
    start, stop = next(iter(windows)).split(" to=")
    edges = dict(re.findall(rf"^meas tran ({start}|{stop}) WHEN v\(clk\)=0\.9 (\w+=\d)$", text, re.M))
    assert edges == {start: "FALL=2", stop: "RISE=3"}


# ---------------------------------------------------------------------------
# Liberty limits of the rise decks
# ---------------------------------------------------------------------------
def _limits(lib_root, cell):
    path = lib_root / CORNER / f"{cell}.lib"
    if not path.is_file():
        pytest.fail(f"no Liberty file {path}")
    model = liberty.read(path)
    clock = next(pin for pin in model.pins if pin.name == "CLK")
    out = next(pin for pin in model.pins if pin.direction == "output")
    if None in (clock.min_pulse_width_high, clock.max_transition, out.max_capacitance):
        pytest.fail(f"{path} lacks a CLK pulse, a CLK max_transition or a Y max_capacitance")
    return {"load": out.max_capacitance * 1e-12, "pulse": clock.min_pulse_width_high * 1e-9,
            "slew": clock.max_transition * 1e-9}


def _check_limits(cell, lib_root=LIB):
    wanted = _limits(lib_root, cell)
    for name, value in wanted.items():
        found = _param(f"rise_{cell}.sp", name)
        assert math.isclose(found, value, rel_tol=1e-3), \
            f"rise_{cell}: {name} {found:.4g}, Liberty {value:.4g}"


@pytest.mark.parametrize("cell", ["npp_dor4_1", "npp_dp_1"])
def test_rise_deck_stands_at_the_liberty_limits(cell):
    _check_limits(cell)


def plant(path, attribute, deck):
    """Moves the first attribute of a Liberty copy 10% up, so that deck no
    longer stands at the Liberty limits."""
    text = path.read_text()
    found = re.search(rf"^(\s*{attribute} : )([0-9.]+);", text, re.M)
    assert found, attribute
    moved = f"{float(found.group(2)) * 1.1:.6g}"
    note = (f"/* Deliberate test bug: the first {attribute} moved 10% up in a copy, so the\n"
            f"   {deck} no longer stands at the Liberty limits. */\n")
    path.write_text(note + text[:found.start(2)] + moved + text[found.end(2):])
    liberty.read(path)


@pytest.mark.parametrize("attribute", ["max_capacitance", "min_pulse_width_high", "max_transition"])
def test_limit_check_fails_on_a_planted_liberty(tmp_path, attribute):
    cell = "npp_dp_1"
    (tmp_path / CORNER).mkdir()
    path = tmp_path / CORNER / f"{cell}.lib"
    shutil.copy(LIB / CORNER / f"{cell}.lib", path)
    plant(path, attribute, "rise deck")
    with pytest.raises(AssertionError):
        _check_limits(cell, tmp_path)


def test_limit_check_without_a_pulse_fails(tmp_path):
    cell = "npp_dp_1"
    (tmp_path / CORNER).mkdir()
    path = tmp_path / CORNER / f"{cell}.lib"
    text = (LIB / CORNER / f"{cell}.lib").read_text()
    path.write_text(re.sub(r"^\s*min_pulse_width_high : [0-9.]+;\n", "", text, flags=re.M))
    with pytest.raises(pytest.fail.Exception, match="lacks"):
        _check_limits(cell, tmp_path)

