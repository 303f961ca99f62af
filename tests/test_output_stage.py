# ---------------------------------------------------------------------------
# test_output_stage.py  Picks of the output stage sweep and its table
# ---------------------------------------------------------------------------
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc" / "studies"))

import output_stage  # noqa: E402
import stage_table  # noqa: E402
from keeper_cost import StudyError  # noqa: E402

SS = "ss_075C_1v80"
TT = "tt_025C_1v80"


# ---------------------------------------------------------------------------
# Held moves from the printed line
# ---------------------------------------------------------------------------
def printed(**changes):
    values = dict(supply=1.8, big_high=1.8, big_high_max=1.81, big_high_min=1.79, big_low=0.0,
                  big_low_max=0.0, big_low_min=-0.01, min_high=1.8, min_high_max=1.9,
                  min_high_min=1.76, min_low=0.0, min_low_max=0.0, min_low_min=-0.13)
    values.update(changes)
    low = max(values["min_low"] - values["min_low_min"], values["big_low"] - values["big_low_min"])
    high = max(values["min_high_max"] - values["min_high"], values["big_high_max"] - values["big_high"])
    values.setdefault("droop_pct", 100 * max(low, high) / values["supply"])
    text = ", ".join(f"{name}={value:.6g}" for name, value in values.items())
    return f"hold_npp_dor4_1 {SS} temp=75.0: {text}\n"


def test_held_moves_split_by_state_and_load():
    moves = output_stage.held_moves(printed(), "npp_dor4_1", SS, "75")
    assert moves["min_low"] == pytest.approx(100 * 0.13 / 1.8, rel=1e-4)
    assert moves["low"] == moves["min_low"]
    assert moves["high"] == pytest.approx(100 * 0.1 / 1.8, rel=1e-4)


@pytest.mark.parametrize("big, small", [(-0.2, -0.13), (-0.05, -0.3)])
def test_held_low_takes_the_larger_load_in_either_order(big, small):
    moves = output_stage.held_moves(printed(big_low_min=big, min_low_min=small), "npp_dor4_1", SS, "75")
    assert moves["low"] == pytest.approx(100 * max(-big, -small) / 1.8, rel=1e-4)


def test_a_figure_apart_from_the_bench_fails():
    with pytest.raises(StudyError, match="droop_pct"):
        output_stage.held_moves(printed(droop_pct=9.0), "npp_dor4_1", SS, "75")


@pytest.mark.parametrize("line", ["", printed().replace("min_low_min=", "min_low_least="),
                                  printed().replace("=-0.13", "=nan-ish"),
                                  printed().replace(", min_low=", ", min_low ")])
def test_a_missing_or_garbled_line_fails(line):
    with pytest.raises(StudyError):
        output_stage.held_moves(line, "npp_dor4_1", SS, "75")


# ---------------------------------------------------------------------------
# Choice of the stage
# ---------------------------------------------------------------------------
def result(name, sites=14, hold=7.0, rise=130.0, fall_40=300.0, fall_median=90.0, rise_median=160.0,
           drawn="PASS"):
    return dict(name=name, sites=sites, drc=drawn, hold={(SS, "75"): {"high": 1.0, "low": hold}},
                arcs={(TT, "rise", 5): rise, (SS, "fall", 40): fall_40,
                      (SS, "fall", 6.0): fall_median, (SS, "rise", 6.0): rise_median})


def pick(*variants):
    return output_stage.choose("npp_dor4_1", [result("before", fall_40=300.0), result("now"), *variants])


def test_a_hold_just_past_the_margin_is_not_chosen():
    best, kept = pick(result("past", hold=8.01, rise=100), result("inside", hold=8.0, rise=120))
    assert (best["name"], kept) == ("inside", True)


def test_a_fall_slower_than_the_rise_at_the_median_is_not_chosen():
    best, _ = pick(result("slow fall", rise=100, fall_median=161), result("even", rise=120, fall_median=160))
    assert best["name"] == "even"


def test_a_fall_just_past_the_growth_is_chosen_only_without_it():
    best, kept = pick(result("grown", fall_40=330.1))
    assert (best["name"], kept) == ("grown", False)
    best, kept = pick(result("grown", fall_40=330.1), result("kept", fall_40=330.0, rise=150))
    assert (best["name"], kept) == ("kept", True)


@pytest.mark.parametrize("order", [0, 1])
def test_fewer_sites_then_the_faster_rise_win_in_either_order(order):
    variants = [result("narrow", sites=13, rise=140), result("wide", sites=14, rise=110)]
    assert pick(*variants[::1 - 2 * order])[0]["name"] == "narrow"
    variants = [result("slow", rise=131), result("fast", rise=129)]
    assert pick(*variants[::1 - 2 * order])[0]["name"] == "fast"


def test_failed_drawn_checks_are_not_chosen():
    best, _ = pick(result("dirty", drawn="FAIL drc", rise=100))
    assert best is None


# ---------------------------------------------------------------------------
# Datasheet table
# ---------------------------------------------------------------------------
def saved(name, moves):
    return dict(cell="npp_dor4_1", name=name, dip_v=0.9,
                hold=[dict(corner=corner, temp=temp, big_high=0.1, min_high=0.2, big_low=0.1, min_low=low)
                      for corner, temp, low in moves])


@pytest.mark.parametrize("moves", [[(TT, "0", 7.5), (SS, "75", 7.9)], [(SS, "75", 7.9), (TT, "0", 7.5)]])
def test_the_table_takes_the_worst_run_in_either_order(moves):
    worst, dip = stage_table.held([saved("drawn now", moves)], "npp_dor4_1", "drawn now")
    assert worst["min_low"] == (7.9, SS, "75")
    assert dip == 0.9


def test_the_table_refuses_a_missing_variant():
    with pytest.raises(StudyError, match="0 results"):
        stage_table.held([saved("drawn now", [(TT, "0", 7.5)])], "npp_dor4_1", "drawn before")
