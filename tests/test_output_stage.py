# ---------------------------------------------------------------------------
# test_output_stage.py  Picks of the output stage sweep and its table
# ---------------------------------------------------------------------------
import math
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
# Schematic of a variant
# ---------------------------------------------------------------------------
def stage(name, sizes):
    return output_stage.stage_netlist(name, (ROOT / "cells" / f"{name}.spice").read_text(), sizes, name)


def devices(text):
    return {line.split()[0]: line.split()[-2:] for line in text.splitlines() if line.startswith("XM")}


@pytest.mark.parametrize("name", ["npp_dor4_1", "npp_dp_1", "npp_dg_1"])
def test_the_stage_drawn_now_gives_the_committed_schematic(name):
    assert stage(name, output_stage.NOW[name]) == (ROOT / "cells" / f"{name}.spice").read_text()


def test_one_stack_without_capacitors_drops_their_devices():
    found = devices(stage("npp_dor4_1", output_stage.BEFORE["npp_dor4_1"]))
    assert not {"XMNC2", "XMNO2", "XMCP", "XMCN"} & set(found)
    assert found["XMPO"] == ["w=1.16", "l=0.15"]
    assert found["XMNF"] == ["w=0.74", "l=0.15"]
    assert found["XMNC"] == found["XMNO"] == found["XMNI"] == ["w=0.64", "l=0.15"]


def test_two_stacks_take_their_width_and_the_capacitors_their_sizes():
    sizes = dict(output_stage.NOW["npp_dg_1"], w_out_n=0.64, cap=(1.0, 0.64, 1.0))
    found = devices(stage("npp_dg_1", sizes))
    assert found["XMNC2"] == found["XMNO2"] == found["XMNC"] == ["w=0.64", "l=0.15"]
    assert (found["XMCP"], found["XMCN"]) == (["w=1", "l=1"], ["w=0.64", "l=1"])
    assert found["XMNI"] == ["w=0.84", "l=0.15"]


@pytest.mark.parametrize("name, fingers, feet, pull_up, foot", [
    ("npp_dor4_1", 2, 1, "w=2.32", "w=0.74"), ("npp_dor4_1", 4, 2, "w=4.64", "w=1.48"),
    ("npp_dp_1", 2, 2, "w=2.32", "w=1.68"), ("npp_dg_1", 4, 1, "w=4.64", "w=0.84")])
def test_fingers_and_feet_set_the_pull_up_and_the_foot(name, fingers, feet, pull_up, foot):
    found = devices(stage(name, dict(output_stage.NOW[name], fingers=fingers, feet=feet)))
    assert (found["XMPO"], found["XMNF"]) == ([pull_up, "l=0.15"], [foot, "l=0.15"])


@pytest.mark.parametrize("name, fingers, feet", [("npp_dor4_1", (2, 4), (1, 2)), ("npp_dp_1", (4, 6), (2, 3)),
                                                 ("npp_dg_1", (2, 4), (1, 2))])
def test_the_sweep_crosses_vt_fingers_and_feet_at_the_stage_drawn_now(name, fingers, feet):
    swept = list(output_stage.SWEEP[name].values())
    grid = sorted((sizes["vt_out"], sizes["fingers"], sizes["feet"]) for sizes in swept)
    assert grid == [(vt, f, n) for vt in ("lvt", "svt") for f in fingers for n in feet]
    assert swept.count(output_stage.NOW[name]) == 1
    others = {key for sizes in swept for key in sizes if sizes[key] != output_stage.NOW[name][key]}
    assert others == {"vt_out", "fingers", "feet"}


@pytest.mark.parametrize("name, fingers, feet", [("npp_dor4_1", 4, 2), ("npp_dp_1", 6, 3), ("npp_dg_1", 4, 2)])
def test_the_stage_drawn_now_has_low_vt_stacks_and_its_own_fingers_and_feet(name, fingers, feet):
    now = output_stage.NOW[name]
    assert (now["vt_out"], now["fingers"], now["feet"]) == ("lvt", fingers, feet)


def models(text):
    return {line.split()[0]: line.split()[5] for line in text.splitlines() if line.startswith("XM")}


@pytest.mark.parametrize("vt, model", [("svt", "sky130_fd_pr__nfet_01v8"), ("lvt", "sky130_fd_pr__nfet_01v8_lvt")])
def test_vt_out_sets_the_model_of_the_four_stack_nfets_only(vt, model):
    committed = models((ROOT / "cells" / "npp_dp_1.spice").read_text())
    found = models(stage("npp_dp_1", dict(output_stage.NOW["npp_dp_1"], vt_out=vt)))
    stack = {"XMNC", "XMNO", "XMNC2", "XMNO2"}
    assert {found[name] for name in stack} == {model}
    assert {name: found[name] for name in found if name not in stack} == \
        {name: committed[name] for name in committed if name not in stack}


def test_one_stack_keeps_its_nfet_model_for_the_stack_left():
    found = models(stage("npp_dor4_1", output_stage.FORMER["npp_dor4_1"]))
    assert not {"XMNC2", "XMNO2"} & set(found)
    assert found["XMNC"] == found["XMNO"] == "sky130_fd_pr__nfet_01v8"


@pytest.mark.parametrize("vt", ["hvt", "LVT", None])
def test_an_unknown_vt_out_fails(vt):
    with pytest.raises(StudyError, match="vt_out"):
        stage("npp_dg_1", dict(output_stage.NOW["npp_dg_1"], vt_out=vt))


def test_a_stack_device_without_an_nfet_model_fails():
    text = (ROOT / "cells" / "npp_dp_1.spice").read_text()
    text = text.replace("XMNO2 M2 X VGND VNB sky130_fd_pr__nfet_01v8_lvt", "XMNO2 M2 X VGND VNB nlvt")
    with pytest.raises(StudyError, match="XMNO2 has no nfet model"):
        output_stage.stage_netlist("npp_dp_1", text, output_stage.NOW["npp_dp_1"], "npp_dp_1")


@pytest.mark.parametrize("name", ["npp_dor4_1", "npp_dp_1", "npp_dg_1"])
def test_every_stage_of_the_study_is_one_the_pcell_takes(name):
    stages = [output_stage.BEFORE[name], output_stage.NOW[name], output_stage.FORMER[name],
              *output_stage.SWEEP[name].values()]
    for sizes in stages:
        output_stage.cells.DOMINO[name](**sizes)


@pytest.mark.parametrize("device", ["XMNO2", "XMNF"])
def test_a_schematic_without_a_device_of_the_stage_fails(device):
    text = (ROOT / "cells" / "npp_dp_1.spice").read_text().replace(f"{device} ", "XMZZ ")
    with pytest.raises(StudyError, match=device):
        output_stage.stage_netlist("npp_dp_1", text, output_stage.NOW["npp_dp_1"], "npp_dp_1")


@pytest.mark.parametrize("sizes", [
    {key: value for key, value in output_stage.NOW["npp_dg_1"].items() if key != "feet"},
    dict(output_stage.NOW["npp_dg_1"], foot=2)])
def test_stage_sizes_without_feet_or_with_a_stray_size_fail(sizes):
    with pytest.raises(StudyError, match="stage sizes"):
        stage("npp_dg_1", sizes)


# ---------------------------------------------------------------------------
# Search of the least pulse
# ---------------------------------------------------------------------------
def settling(least, asked=None):
    def settled(widths):
        if asked is not None:
            asked.append(list(widths))
        return [width for width in widths if width >= least]
    return settled


@pytest.mark.parametrize("least", [334, 418, 419.5, 1000, 1600])
def test_the_search_finds_the_least_pulse_on_the_grid(least):
    asked = []
    found = output_stage.pulse_search(settling(least, asked))
    assert found == output_stage.PULSE_STEP_PS * math.ceil(least / output_stage.PULSE_STEP_PS)
    assert all(len(widths) <= output_stage.PULSE_POINTS for widths in asked)
    assert all(width % output_stage.PULSE_STEP_PS == 0 for widths in asked for width in widths)


def test_a_pulse_longer_than_the_longest_is_none():
    assert output_stage.pulse_search(settling(output_stage.PULSE_LONGEST_PS + 2)) is None


def test_a_level_that_does_not_fall_with_the_width_fails():
    def settled(widths):
        return [width for width in widths if width >= 400 and width != 650]
    with pytest.raises(StudyError, match="not after 650"):
        output_stage.pulse_search(settled)


# ---------------------------------------------------------------------------
# Pulse decks and their levels
# ---------------------------------------------------------------------------
def deck(held, widths=(400,)):
    netlist = ROOT / "cells" / "npp_dp_1.spice"
    return output_stage.pulse_deck("npp_dp_1", netlist, output_stage.Corner.named(SS), list(widths), held)


@pytest.mark.parametrize("held, watch, start", [(1, "max", 5000 + 400 + 200 / 0.6),
                                                (0, "min", 5000 + 400 + 100 / 0.6)])
def test_a_fall_is_watched_from_the_end_of_the_clock_edge_and_a_rise_from_its_middle(held, watch, start):
    line = next(line for line in deck(held).splitlines() if line.startswith("meas tran m_w400"))
    assert line == (f"meas tran m_w400 {watch} v(y_w400) from={start:.3f}p "
                    f"to={5000 + 400 + 200 / 0.6 + 200:.3f}p")


@pytest.mark.parametrize("held", [0, 1])
def test_every_pulse_drives_the_heaviest_routed_y_load(held):
    assert output_stage.PULSE_LOAD_FF == 38.4
    lines = deck(held, widths=(380, 400)).splitlines()
    assert [line for line in lines if line.startswith("Cw")] == ["Cw380 y_w380 0 38.4f", "Cw400 y_w400 0 38.4f"]


@pytest.mark.parametrize("held, first, then", [(1, "1.8", "0"), (0, "0", "1.8")])
def test_the_data_turn_the_function_the_other_way_in_the_precharge(held, first, then):
    lines = deck(held).splitlines()
    data = next(line for line in lines if line.startswith("VD "))
    complement = next(line for line in lines if line.startswith("VDN "))
    assert data.startswith(f"VD d_move 0 PWL(0 {first} 4.0n {first} ") and data.endswith(f" {then})")
    assert complement.startswith(f"VDN n_move 0 PWL(0 {then} ") and complement.endswith(f" {first})")
    assert "Xw400 d_move n_move vdd 0 clk_w400 0 0 vdd vdd y_w400 npp_dp_1" in lines


def levels(held_at, level, width=400):
    return f"b_w{width} = {held_at!r}\nm_w{width} = {level!r}\n"


@pytest.mark.parametrize("held, held_at, level, settles", [
    (0, 0.0, 1.62 + 1e-4, True), (0, 0.0, 1.62 - 1e-4, False),
    (1, 1.8, 0.18 - 1e-4, True), (1, 1.8, 0.18 + 1e-4, False)])
def test_y_settles_within_the_share_of_its_rail(held, held_at, level, settles):
    found = output_stage.settled_widths(levels(held_at, level), [400], 1.8, held)
    assert found == ([400] if settles else [])


def test_each_width_is_judged_by_its_own_level():
    text = levels(0.0, 1.7, 400) + levels(0.0, 1.5, 380)
    assert output_stage.settled_widths(text, [380, 400], 1.8, 0) == [400]
    text = levels(0.0, 1.5, 400) + levels(0.0, 1.7, 380)
    assert output_stage.settled_widths(text, [380, 400], 1.8, 0) == [380]


@pytest.mark.parametrize("held, held_at", [(0, 0.18 + 1e-4), (1, 1.62 - 1e-4)])
def test_y_not_held_before_the_pulse_fails(held, held_at):
    with pytest.raises(StudyError, match="not (low|high)"):
        output_stage.settled_widths(levels(held_at, 0.9), [400], 1.8, held)


@pytest.mark.parametrize("text", ["b_w400 = 0.0\n", "b_w400 = 0.0\nm_w400 = nan-ish\n",
                                  "b_w400 = 0.0\nm_w400 = 1.7\nm_w400 = 1.7\n"])
def test_a_missing_or_garbled_level_fails(text):
    with pytest.raises(StudyError):
        output_stage.settled_widths(text, [400], 1.8, 0)


# ---------------------------------------------------------------------------
# Choice of the stage
# ---------------------------------------------------------------------------
RUNS = [(corner, temp) for corner in output_stage.CORNERS for temp in output_stage.TEMPS]


def result(name, sites=16, hold=7.0, rise=130.0, pulse=400, rise_pulse=390, drawn="PASS", state="low",
           run=(SS, "75")):
    moves = {at: {"high": 1.0, "low": 1.0} for at in RUNS}
    moves[run] = {**moves[run], state: hold}
    return dict(name=name, sites=sites, drc=drawn, hold=moves, pulse=pulse, rise_pulse=rise_pulse,
                arcs={(TT, "rise", 5): rise})


def pick(*variants):
    references = [result("drawn before", sites=12, hold=12.0, rise=90, pulse=None, rise_pulse=None),
                  result("drawn now", sites=12, rise=90), result("former", sites=12, rise=90)]
    return output_stage.choose("npp_dor4_1", [*references, *variants])


@pytest.mark.parametrize("state, run", [("low", (SS, "75")), ("high", ("ff_000C_1v80", "0")),
                                        ("low", (TT, "0"))])
def test_a_hold_just_past_the_margin_at_any_run_is_not_chosen(state, run):
    best = pick(result("past", hold=8.01, rise=100, state=state, run=run),
                result("inside", hold=8.0, rise=120, state=state, run=run))
    assert best["name"] == "inside"


@pytest.mark.parametrize("past", [420.01, 422])
def test_a_pulse_just_past_the_phase_is_not_chosen(past):
    assert output_stage.SETTLE_PS == 420
    best = pick(result("past", pulse=past, rise=100), result("inside", pulse=420, rise=120))
    assert best["name"] == "inside"


@pytest.mark.parametrize("past", [420.01, 422])
def test_a_rise_pulse_just_past_the_phase_is_not_chosen(past):
    best = pick(result("past", rise_pulse=past, rise=100), result("inside", rise_pulse=420, rise=120))
    assert best["name"] == "inside"


@pytest.mark.parametrize("fall, rise", [(430, 410), (410, 430)])
def test_either_pulse_past_the_phase_keeps_a_stage_out(fall, rise):
    assert pick(result("one past", pulse=fall, rise_pulse=rise)) is None


@pytest.mark.parametrize("key", ["pulse", "rise_pulse"])
def test_a_pulse_that_never_settles_is_not_chosen(key):
    assert pick(result("never", **{key: None})) is None


@pytest.mark.parametrize("order", [0, 1])
def test_fewer_sites_then_the_faster_rise_win_in_either_order(order):
    variants = [result("narrow", sites=15, rise=140), result("wide", sites=16, rise=110)]
    assert pick(*variants[::1 - 2 * order])["name"] == "narrow"
    variants = [result("slow", rise=131), result("fast", rise=129)]
    assert pick(*variants[::1 - 2 * order])["name"] == "fast"


def test_failed_drawn_checks_are_not_chosen():
    assert pick(result("dirty", drawn="FAIL drc", rise=100)) is None


def test_the_reference_stages_are_never_chosen():
    assert pick() is None


def without(key, *inner):
    def change(variant):
        target = variant
        for step in inner:
            target = target[step]
        del target[key]
    return change


def setting(value, *path):
    def change(variant):
        target = variant
        for step in path[:-1]:
            target = target[step]
        target[path[-1]] = value
    return change


@pytest.mark.parametrize("change", [
    without("pulse"), without("rise_pulse"), without((TT, "rise", 5), "arcs"), without(("ff_000C_1v80", "0"), "hold"),
    without("high", "hold", (TT, "75")), setting(float("nan"), "hold", (SS, "0"), "low"),
    setting("7.0", "hold", (SS, "75"), "low"), setting("400", "pulse"), setting(float("inf"), "pulse"),
    setting("390", "rise_pulse"), setting(float("nan"), "rise_pulse"), setting(True, "rise_pulse"),
    setting("pass", "drc"), setting(None, "drc"), setting(None, "sites"),
    setting(float("nan"), "arcs", (TT, "rise", 5))])
def test_a_missing_or_garbled_figure_fails(change):
    garbled = result("garbled", drawn="FAIL lvs")
    change(garbled)
    with pytest.raises(StudyError):
        pick(result("clean"), garbled)


# ---------------------------------------------------------------------------
# Printed table
# ---------------------------------------------------------------------------
def row(name, sizes):
    variant = result(name)
    variant["hold"] = {at: {"high": 1.5, "low": 7.0} for at in RUNS}
    variant["arcs"].update({(TT, "fall", 5): 60.0, (SS, "rise", 40): 300.0, (SS, "fall", 40): 200.0,
                            "dip": 1.71})
    return dict(variant, sizes=sizes)


def cells_of(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


@pytest.mark.parametrize("order", [0, 1])
def test_the_table_gives_the_vt_of_the_output_stacks_in_its_own_column(order, capsys):
    now = output_stage.NOW["npp_dp_1"]
    rows = [row("svt, fingers 4, feet 2", dict(now, vt_out="svt", fingers=4, feet=2)), row("drawn now", now)]
    output_stage.table("npp_dp_1", rows[::1 - 2 * order])
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("|")]
    header, rule, *body = [cells_of(line) for line in lines]
    assert len(rule) == len(header) and all(len(cells) == len(header) for cells in body)
    vt = header.index("Output stack Vt")
    assert header[vt - 1] == "Pull-down stacks (um)" and header[vt + 1] == "Capacitors (um)"
    found = {cells[0]: (cells[vt - 3], cells[vt - 2], cells[vt]) for cells in body}
    assert found == {"svt, fingers 4, feet 2": ("4 x 1.16", "2 x 0.84", "svt"),
                     "drawn now": ("6 x 1.16", "3 x 0.84", "lvt")}
    assert "Least CLK pulse after a held 1, ss 75 C, 38.4 fF (ps)" in header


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
