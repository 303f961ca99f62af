# ---------------------------------------------------------------------------
# test_benches.py  The figure arithmetic of the own bench decks
# ---------------------------------------------------------------------------
import re
import subprocess

import pytest

from nipipe import template

BENCHES = template.ROOT / "benches"


def _lets(deck):
    text = (BENCHES / deck).read_text()
    return [line for line in text.splitlines() if line.startswith("let ")]


def _figures(tmp_path, measured, lets, names):
    lines = [f"let {name} = {value}" for name, value in measured.items()] + lets
    deck = tmp_path / "arith.sp"
    deck.write_text("* figure arithmetic\nR1 a 0 1\n.control\n" + "\n".join(lines)
                    + "\nprint " + " ".join(names) + "\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True).stdout
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)", out, re.M)}


@pytest.mark.parametrize("high_least, low_most, worst", [
    (1.62, 0.09, 10.0),     # the held high Y moves more
    (1.71, 0.18, 10.0),     # the held low Y moves more
])
def test_hold_takes_the_larger_move_in_either_order(tmp_path, high_least, low_most, worst):
    measured = dict(supply=1.8, high_start=1.8, high_least=high_least, low_start=0.0, low_most=low_most)
    figures = _figures(tmp_path, measured, _lets("hold_min_load_npp_dor4_1.sp"), ["droop_pct"])
    assert figures["droop_pct"] == pytest.approx(worst)


def test_keeper_droop_against_a_hand_calculation(tmp_path):
    # X falls from the 1.8 V supply to 1.53 V: 0.27 V, 15% of the supply
    measured = dict(supply=1.8, y_start=1.8, x_low=1.53)
    figures = _figures(tmp_path, measured, _lets("keeper_held_one_npp_dor4_1.sp"),
                       ["droop_pct", "y_start_pct"])
    assert figures["droop_pct"] == pytest.approx(15.0)
    assert figures["y_start_pct"] == pytest.approx(100.0)


def test_a_missing_measurement_prints_no_figure(tmp_path):
    measured = dict(supply=1.8, high_start=1.8, low_start=0.0, low_most=0.09)
    figures = _figures(tmp_path, measured, _lets("hold_min_load_npp_dor4_1.sp"), ["droop_pct"])
    assert "droop_pct" not in figures
