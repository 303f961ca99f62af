# ---------------------------------------------------------------------------
# test_char.py  The characteriser's search, picks, inputs and command
# ---------------------------------------------------------------------------
import os
import shutil
import stat
import sys
import textwrap

import pytest

from conftest import ROOT, nipipe
from nipipe.char import cells as cellspec
from nipipe.char import run as charrun
from nipipe.char.measure import RESOLUTION, Bracket, Edge, pick_worst, search, search_larger, wave_params
from nipipe.char.flop import SLEW_RUNS
from nipipe.char.spice import CharError, read_netlist

CASES = ROOT / "tests" / "cases"
INVERTER = CASES / "char_inverter.spice"


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------
class Counted:
    def __init__(self, function):
        self.function = function
        self.calls = []

    def __call__(self, offset):
        self.calls.append(offset)
        return self.function(offset)


def linear(crossing):
    return Counted(lambda offset: (crossing - offset) / 100e-12)


def test_search_without_crossing_fails_when_it_always_works():
    probe = Counted(lambda offset: -1.0)
    with pytest.raises(CharError, match="bracket holds no crossing: works at both ends"):
        search(probe, 50e-12, -50e-12)
    # both ends, then one move to the lower limit
    assert probe.calls == pytest.approx([50e-12, -50e-12, -150e-12])


def test_search_without_crossing_fails_when_it_is_always_disturbed():
    probe = Counted(lambda offset: 1.0)
    with pytest.raises(CharError, match="bracket holds no crossing: disturbed at both ends"):
        search(probe, 50e-12, -50e-12)
    assert probe.calls == pytest.approx([50e-12, -50e-12, 150e-12])


def test_search_result_works_and_lies_within_the_resolution():
    crossing = 37.3e-12
    probe = linear(crossing)
    found = search(probe, 80e-12, 0.0)
    # 80 ps halved six times is 1.25 ps, the first width under 2 ps
    assert len(probe.calls) == 2 + 6
    assert found.runs == 8
    assert found.fails < crossing <= found.works
    assert found.width <= RESOLUTION


def test_search_on_a_step_keeps_the_working_side():
    crossing = 12.0e-12
    probe = Counted(lambda offset: 1.0 if offset < crossing else -0.01)
    found = search(probe, 60e-12, -40e-12)
    assert found.fails < crossing <= found.works <= crossing + RESOLUTION


def test_search_of_a_bracket_just_inside_the_resolution_takes_two_runs():
    probe = linear(1e-12)
    found = search(probe, 1e-12 + RESOLUTION / 2, 1e-12 - RESOLUTION / 2)
    assert len(probe.calls) == 2
    assert found.width == pytest.approx(RESOLUTION)


def test_search_of_a_bracket_just_past_the_resolution_takes_three_runs():
    probe = linear(1e-12)
    found = search(probe, 1e-12 + RESOLUTION * 0.51, 1e-12 - RESOLUTION * 0.51)
    assert len(probe.calls) == 3
    assert found.width <= RESOLUTION


def test_search_moves_a_bracket_that_misses_within_its_limits():
    crossing = -45e-12
    probe = linear(crossing)
    found = search(probe, 20e-12, -20e-12)
    assert found.fails < crossing <= found.works
    assert min(probe.calls) >= -60e-12


def test_search_moves_a_bracket_up_to_a_crossing_above_it():
    crossing = 115e-12
    probe = linear(crossing)
    found = search(probe, 10e-12, 0.0, runs=12, limits=(-100e-12, 200e-12))
    assert found.fails < crossing <= found.works
    # 10 ps, then 20, 40 and 80 ps moves: 30, 70 and 150 ps
    assert probe.calls[:5] == pytest.approx([10e-12, 0.0, 30e-12, 70e-12, 150e-12])


def test_search_does_not_pass_its_limits():
    probe = linear(-75e-12)
    with pytest.raises(CharError, match="no crossing"):
        search(probe, 20e-12, -20e-12, limits=(-70e-12, 50e-12))
    assert min(probe.calls) == pytest.approx(-70e-12)


def test_search_refuses_a_bracket_outside_its_limits():
    with pytest.raises(CharError, match="not inside its limits"):
        search(linear(0.0), 20e-12, -20e-12, limits=(-10e-12, 50e-12))


def test_search_that_runs_out_before_the_resolution_fails():
    probe = linear(37.3e-12)
    with pytest.raises(CharError, match="still wider than"):
        search(probe, 80e-12, 0.0, runs=7)
    assert len(probe.calls) == 7


@pytest.mark.xfail(strict=True, reason="bisection stops at any crossing: a working pocket below a "
                                       "failing range, as setup_rising of npp_dp_1 has at tt with a "
                                       "300 ps clock, is stated as the constraint")
def test_search_finds_the_top_crossing_above_a_working_pocket():
    def figure(offset):
        if -145e-12 <= offset <= -100e-12 or offset >= -47e-12:
            return -0.004
        return 0.004

    found = search(Counted(figure), 0.0, -200e-12)
    assert found.fails < -47e-12 <= found.works


@pytest.mark.parametrize("first, second", [(30e-12, 55e-12), (55e-12, 30e-12)])
def test_larger_of_two_searches_in_both_orders(first, second):
    probes = [linear(first), linear(second)]
    found = search_larger([(probes[0], 100e-12, 0.0), (probes[1], 100e-12, 0.0)])
    assert found.fails < max(first, second) <= found.works
    assert found.width <= RESOLUTION


def test_larger_search_tries_a_lower_crossing_once():
    low, high = linear(10e-12), linear(60e-12)
    found = search_larger([(low, 100e-12, 0.0), (high, 120e-12, 0.0)])
    assert len(low.calls) == 1
    assert low.calls[0] == pytest.approx(found.fails)
    assert found.runs == len(high.calls) + 1


def test_larger_search_keeps_both_failing_ends():
    # the second crossing lies just above the first search's failing end
    first, second = linear(50e-12), linear(49.5e-12)
    found = search_larger([(first, 100e-12, 0.0), (second, 90e-12, 0.0)])
    assert found.fails < 50e-12 <= found.works
    assert found.width <= RESOLUTION


# ---------------------------------------------------------------------------
# Worst side state
# ---------------------------------------------------------------------------
def test_worst_of_two_in_both_orders():
    assert pick_worst({"A1": 120e-12, "A2": 130e-12}) == "A2"
    assert pick_worst({"A2": 130e-12, "A1": 120e-12}) == "A2"


def test_worst_with_a_missing_delay_fails():
    with pytest.raises(CharError, match="gave no delay"):
        pick_worst({"A1": 120e-12, "A2": None})
    with pytest.raises(CharError, match="no side state"):
        pick_worst({})


# ---------------------------------------------------------------------------
# Cells and stimulus
# ---------------------------------------------------------------------------
def test_side_states_of_the_pair_cell():
    spec = cellspec.spec("npp_dp_1")
    assert spec.side_states("A") == [{"A": 0, "A_N": 1, "B": 1, "B_N": 0}]
    assert spec.side_states("B_N") == [{"A": 0, "A_N": 1, "B": 1, "B_N": 0}]
    assert all(spec.legal(state) for state in spec.states())
    assert len(spec.states()) == 4


def test_side_states_of_the_or():
    spec = cellspec.spec("npp_dor4_1")
    assert spec.side_states("A3") == [{"A1": 0, "A2": 0, "A3": 0, "A4": 0}]
    assert len([state for state in spec.states() if spec.value(state)]) == 15


def test_unknown_cell():
    with pytest.raises(cellspec.CellUnknown):
        cellspec.spec("npp_nand9_1")


def test_wave_of_two_edges():
    params = wave_params("CLK", 0.0, [Edge(1e-9, 0.06e-9, 1.8), Edge(2e-9, 0.06e-9, 0.0)])
    assert params["clk_ta"] == pytest.approx(1e-9 - 0.05e-9)
    assert params["clk_ra"] == pytest.approx(0.1e-9)
    assert (params["clk_va"], params["clk_vb"]) == (1.8, 0.0)
    with pytest.raises(CharError):
        wave_params("CLK", 0.0, [Edge(1e-9, 1e-11, 1.8)] * 3)


def test_corner_names():
    assert charrun.corners("tt_25,ss_75") == ["ss_075C_1v80", "tt_025C_1v80"]
    assert charrun.corners("ff_0,ff_000C_1v80") == ["ff_000C_1v80"]
    with pytest.raises(charrun.UsageError, match="unknown corner 'nokit_25'"):
        charrun.corners("tt_25,nokit_25")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def test_netlist_ports():
    assert read_netlist(INVERTER, "npp_clkinv_2") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="no extracted netlist"):
        read_netlist(tmp_path / "npp_clkinv_2.spice", "npp_clkinv_2")


@pytest.mark.parametrize("damage, message", [
    ("garbage", "unreadable line"),
    ("no_ends", "no complete .subckt"),
    ("other_cell", "unexpected .subckt line"),
    ("no_supply", "supply ports missing"),
    ("binary", "unreadable line|line outside"),
])
def test_garbled_netlist_fails(tmp_path, damage, message):
    text = INVERTER.read_text()
    if damage == "garbage":
        text = text.replace("Cw0", "this is no device\nCw0", 1)
    elif damage == "no_ends":
        text = text.replace(".ends", "")
    elif damage == "other_cell":
        text = text.replace(".subckt npp_clkinv_2", ".subckt npp_clkinv_4")
    elif damage == "no_supply":
        text = text.replace(" VNB ", " VBB ", 1)
    else:
        text = (CASES / "lef_garbled.bin").read_bytes().decode("latin-1")
    path = tmp_path / "npp_clkinv_2.spice"
    path.write_text(text)
    with pytest.raises(CharError, match=message):
        read_netlist(path, "npp_clkinv_2")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
@pytest.fixture
def char_project(project):
    (project / "build" / "extracted").mkdir(parents=True)
    shutil.copy(INVERTER, project / "build" / "extracted" / "npp_clkinv_2.spice")
    (project / "build" / "lef").mkdir(parents=True)
    shutil.copy(ROOT / "lef" / "npp_clkinv_2.lef", project / "build" / "lef")
    old = project / "lib" / "tt_025C_1v80" / "npp_clkinv_2.lib"
    old.parent.mkdir(parents=True)
    old.write_text("earlier library\n")
    return project


def test_unknown_cell_is_a_one_line_error(char_project):
    result = nipipe(char_project, "char", "npp_nand9_1")
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert "unknown cell npp_nand9_1" in result.stderr


def test_unknown_corner_is_a_one_line_error(char_project):
    result = nipipe(char_project, "char", "npp_clkinv_2", "--corners", "tt_25,nokit_0")
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert "unknown corner 'nokit_0'" in result.stderr


def test_garbled_netlist_keeps_the_earlier_library(char_project):
    netlist = char_project / "build" / "extracted" / "npp_clkinv_2.spice"
    netlist.write_text(netlist.read_text().replace("Cw0", "Cw0 A Y\nCw1", 1))
    result = nipipe(char_project, "char", "npp_clkinv_2", "--corners", "tt_25")
    assert result.returncode == 1
    assert "left as it was" in result.stderr
    assert (char_project / "lib" / "tt_025C_1v80" / "npp_clkinv_2.lib").read_text() == "earlier library\n"


def test_failed_simulation_keeps_the_earlier_library(char_project, tmp_path):
    # an ngspice that answers every analysis as one that did not converge
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(textwrap.dedent(f"""\
        #!{sys.executable}
        import sys
        for line in sys.stdin:
            words = line.split()
            if words[:1] == ["echo"]:
                print(" ".join(words[1:]), flush=True)
            elif words[:1] in (["tran"], ["op"]):
                print("doAnalyses: TRAN:  Timestep too small; time = 1e-10", flush=True)
            elif words[:1] == ["quit"]:
                break
        """))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    env_path = f"{fake.parent}{os.pathsep}{os.environ['PATH']}"
    result = nipipe(char_project, "char", "npp_clkinv_2", "--corners", "tt_25", env={"PATH": env_path})
    assert result.returncode == 1
    assert "Timestep too small" in result.stderr
    assert (char_project / "lib" / "tt_025C_1v80" / "npp_clkinv_2.lib").read_text() == "earlier library\n"


# ---------------------------------------------------------------------------
# Slower edge, max_capacitance and seeds
# ---------------------------------------------------------------------------
def test_slower_edge_in_both_orders():
    rise, fall = (100e-12, 300e-12, 0.0), (80e-12, 200e-12, 0.0)
    assert charrun._slower([rise, fall]) is rise
    assert charrun._slower([fall, rise]) is rise
    assert charrun._slower([rise, None]) is None


def bench():
    from nipipe.char.measure import Bench
    from nipipe.char.model import Corner
    return Bench(None, cellspec.spec("npp_clkinv_2"), Corner.named("tt_025C_1v80"))


def test_max_capacitance_meets_the_limit_from_below():
    # transition of 4 ps per fF plus 20 ps reaches 600 ps at 145 fF
    found = bench().max_capacitance(lambda load: (0.0, 20e-12 + 4e-12 * load * 1e15, 0.0), 600e-12)
    assert 0.99 * 145e-15 <= found <= 145e-15


def test_max_capacitance_outside_the_load_range_fails():
    with pytest.raises(CharError, match="not between"):
        bench().max_capacitance(lambda load: (0.0, 10e-12, 0.0), 600e-12)
    with pytest.raises(CharError, match="no output edge"):
        bench().max_capacitance(lambda load: None, 600e-12)


def test_delay_seed_between_loads():
    from nipipe.char.model import Table
    table = Table([0.04, 0.3], [0.001, 0.01], [[0.1, 0.2], [0.3, 0.4]])
    seed = charrun._lookup(table, 0.0055)
    assert seed(0.3e-9) == pytest.approx(0.35e-9)
    with pytest.raises(CharError, match="no table row"):
        seed(0.12e-9)
    with pytest.raises(CharError, match="outside the table"):
        charrun._lookup(table, 0.02)


# ---------------------------------------------------------------------------
# Flip-flop
# ---------------------------------------------------------------------------
def flop():
    from nipipe.char.flop import Flop
    from nipipe.char.measure import Bench
    from nipipe.char.model import Corner
    return Flop(Bench(None, cellspec.spec("npp_tspcdff_1"), Corner.named("tt_025C_1v80")))


@pytest.mark.parametrize("value, limit", [
    (7.068, 7.0), (4.2, 4.2), (4.19999, 4.1), (4.2000001, 4.2), (10.0, 10.0), (0.999, 0.99),
])
def test_slew_limit_rounds_down_to_two_digits(value, limit):
    assert charrun._round_down(value) == pytest.approx(limit)


def test_wave_of_four_edges():
    edges = [Edge(1e-9 * n, 0.06e-9, 1.8 * (n % 2)) for n in range(1, 5)]
    params = wave_params("CLK", 0.0, edges, slots=4)
    assert [params[f"clk_t{slot}"] for slot in "abcd"] == pytest.approx([edge.start for edge in edges])
    assert params["clk_vd"] == 0.0
    short = wave_params("CLK", 0.0, edges[:1], slots=4)
    assert short["clk_tb"] < short["clk_tc"] < short["clk_td"]
    assert short["clk_vd"] == 1.8
    with pytest.raises(CharError, match="more than 4 edges"):
        wave_params("CLK", 0.0, edges + edges[:1], slots=4)


@pytest.mark.parametrize("clock, data, stored, nodes", [
    (0, 0, 1, (1, 1, 0)),
    (0, 1, 0, (0, 1, 1)),
    (1, 1, 1, (0, 1, 0)),
    (1, 0, 0, (1, 0, 1)),
    (1, 1, 0, (0, 0, 1)),
    (1, 0, 1, (0, 1, 0)),
])
def test_rest_nodes_of_the_flip_flop(clock, data, stored, nodes):
    guesses = flop().bench.flop_nodes(clock, data, stored)
    assert (guesses["a_guess"], guesses["b_guess"], guesses["qb_guess"]) == tuple(1.8 * n for n in nodes)


def crossings(first, second, start, level):
    """Times at which the two ramps of a pulse from start cross level."""
    return [ramp_.start + (level - begin) / (ramp_.to - begin) * ramp_.ramp
            for ramp_, begin in ((first, start), (second, first.to))]


@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("width", [2e-9, 1e-9, 0.5e-9, 0.1e-9])
def test_pulse_crosses_half_the_supply_width_apart(high, width):
    from nipipe.char.flop import _pulse
    first, second = _pulse(5e-9, width, 0.6e-9, 1.8, high)
    assert first.end <= second.start
    # both ramps keep the slope of a full 1 ns edge
    for ramp_, begin in ((first, 0.0 if high else 1.8), (second, first.to)):
        assert abs(ramp_.to - begin) / ramp_.ramp == pytest.approx(1.8 / 1e-9)
    rise, fall = crossings(first, second, 0.0 if high else 1.8, 0.9)
    assert rise == pytest.approx(5e-9)
    assert fall == pytest.approx(5e-9 + width)
    if width < 1e-9:
        # turns back short of the other rail
        assert 0.9 < first.to < 1.8 if high else 0.0 < first.to < 0.9


class Figures:
    """A flip-flop whose stores() fails above a slew of its own for each value."""

    def __init__(self, limits):
        self.limits = limits
        self.runs = 0

    def __call__(self, value, slew, load):
        self.runs += 1
        return 0.5 if slew > self.limits[value] else -0.5


@pytest.mark.parametrize("limits, worst, runs", [
    ({1: 5e-9, 0: 7e-9}, 5e-9, 2 * SLEW_RUNS),
    # the 0, searched first, is lost first: the 1 is tried once
    ({1: 7e-9, 0: 5e-9}, 5e-9, SLEW_RUNS + 1),
])
def test_slew_limit_is_the_lower_of_both_values(limits, worst, runs):
    cell = flop()
    cell.stores = Figures(limits)
    works, fails = cell.slew_limit(5e-15)
    assert works <= worst < fails
    assert fails / works < 1.011
    assert cell.stores.runs <= runs


def test_slew_limit_of_a_cell_that_never_stores_fails():
    cell = flop()
    cell.stores = Figures({1: 0.0, 0: 1.0})
    with pytest.raises(CharError, match="no crossing"):
        cell.slew_limit(5e-15)


def test_setup_and_hold_search_both_stored_values(monkeypatch):
    from nipipe.char import flop as flopmodule
    given = []

    def larger(searches):
        given.append(searches)
        return Bracket(50e-12, 49e-12)

    monkeypatch.setattr(flopmodule, "search_larger", larger)
    cell = flop()
    # the reference run of the moving case
    cell.bench.run = lambda waves, load, stored, stop, measures: {"t50": 2e-9}
    delays = {1: 120e-12, 0: 200e-12}
    assert cell.setup(1, 0.04e-9, 0.04e-9, 2e-15, delays).works == 50e-12
    assert cell.hold(0, 0.04e-9, 0.04e-9, 2e-15, delays).works == 50e-12
    # one search for each stored value, whose larger crossing is stated
    assert [len(searches) for searches in given] == [2, 2]


def test_data_edges_that_overlap_fail():
    cell = flop()
    with pytest.raises(CharError, match="D edges overlap"):
        cell._capture(1, 0.04e-9, data_lead=5e-9, stored=1)


class HeldSession:
    """Operating point and transient of a flip-flop whose DC point keeps or loses Q."""

    slots = 4

    def __init__(self, q_at_dc):
        self.q_at_dc = q_at_dc
        self.transients = 0

    def operating_point(self, params, vectors):
        return {"i(vdd)": -1e-9, "v(q)": self.q_at_dc, "v(xdut.b)": params["b_guess"]}

    def transient(self, params, stop, measures, step):
        self.transients += 1
        return {"current": -2e-9}


@pytest.mark.parametrize("q_at_dc, watts, held", [(1.8, 1.8e-9, False), (0.0, 3.6e-9, True)])
def test_leakage_holds_the_nodes_where_the_operating_point_loses_q(q_at_dc, watts, held):
    cell = flop()
    cell.bench.session = HeldSession(q_at_dc)
    assert cell.leakage(1, 0, 1) == pytest.approx(watts)
    assert cell.lost == (["CLK=1 D=0 Q=1"] if held else [])
    assert cell.bench.session.transients == (1 if held else 0)


def test_leakage_without_an_operating_point_fails():
    cell = flop()
    session = HeldSession(1.8)
    session.operating_point = lambda params, vectors: {name: None for name in vectors}
    cell.bench.session = session
    with pytest.raises(CharError, match="no operating point"):
        cell.leakage(1, 0, 1)


@pytest.mark.parametrize("found, stated", [
    (54.638e-12, 0.056), (54.4e-12, 0.055), (54.5e-12, 0.055), (54.5001e-12, 0.056),
    (-80.09e-12, -0.079), (-80.6e-12, -0.080), (0.0, 0.001),
])
def test_constraint_moves_to_the_working_side_and_whole_picoseconds(found, stated):
    assert charrun._limit(found) == pytest.approx(stated)


# ---------------------------------------------------------------------------
# Pin runs: CLK energy after a prepared cycle
# ---------------------------------------------------------------------------
class PinSession:
    """Records the one transient of a pin run and answers its measures."""

    slots = 4

    def __init__(self, values=None):
        self.values = values
        self.runs = []

    def transient(self, params, stop, measures, step):
        self.runs.append((params, stop, measures))
        if self.values is not None:
            return self.values
        return {"q_rise": -1.8e-15, "q_fall": 1.8e-15, "e_rise": 1e-15 / 1.8, "e_fall": -2e-15 / 1.8}


def pin_bench(session):
    from nipipe.char.measure import Bench
    from nipipe.char.model import Corner
    return Bench(session, cellspec.spec("npp_dor4_1"), Corner.named("tt_025C_1v80"))


def clock_edges(params):
    """(start, ramp, level) of each CLK edge that starts before the far slots."""
    return [(params[f"clk_t{slot}"], params[f"clk_r{slot}"], params[f"clk_v{slot}"])
            for slot in "abcd" if params[f"clk_t{slot}"] < 1e-6]


def window(measure):
    words = dict(word.split("=") for word in measure.split() if "=" in word)
    return float(words["from"]), float(words["to"])


@pytest.mark.parametrize("slew", [0.01e-9, 0.6e-9])
def test_prepared_clock_run_measures_the_second_cycle(slew):
    from nipipe.char.measure import PREPARE_SLEW
    session = PinSession()
    figures = pin_bench(session).pin_charge("CLK", {"A1": 0, "A2": 0, "A3": 0, "A4": 0}, slew,
                                            prepared=True)
    ((params, stop, measures),) = session.runs
    edges = clock_edges(params)
    assert [level for _, _, level in edges] == [1.8, 0.0, 1.8, 0.0]
    assert [ramp for _, ramp, _ in edges] == pytest.approx(
        [PREPARE_SLEW / 0.6, PREPARE_SLEW / 0.6, slew / 0.6, slew / 0.6])
    # the windows start at the third edge and tile the second cycle to the stop
    rise, fall = window(measures["e_rise"]), window(measures["e_fall"])
    assert rise[0] == pytest.approx(edges[2][0], rel=1e-5)
    assert rise[0] > edges[1][0] + edges[1][1]
    assert rise[1] == pytest.approx(fall[0]) and fall[1] == pytest.approx(stop, rel=1e-5)
    assert edges[2][0] + edges[2][1] < rise[1] <= edges[3][0] * (1 + 1e-5)
    assert window(measures["q_rise"]) == rise and window(measures["q_fall"]) == fall
    # energies from the supply over the windows, less leakage (none here)
    assert figures["rise_power"] == pytest.approx(-1e-15)
    assert figures["fall_power"] == pytest.approx(2e-15)


def test_unprepared_clock_run_measures_the_first_cycle():
    session = PinSession()
    pin_bench(session).pin_charge("CLK", {"A1": 1, "A2": 0, "A3": 0, "A4": 0}, 0.01e-9)
    ((params, _, measures),) = session.runs
    edges = clock_edges(params)
    assert [level for _, _, level in edges] == [1.8, 0.0]
    assert window(measures["e_rise"])[0] == pytest.approx(edges[0][0], rel=1e-5)


def test_prepared_run_of_a_pin_with_a_partner_fails():
    from nipipe.char.measure import Bench
    from nipipe.char.model import Corner
    bench = Bench(PinSession(), cellspec.spec("npp_dp_1"), Corner.named("tt_025C_1v80"))
    with pytest.raises(CharError, match="partner"):
        bench.pin_charge("A", {"B": 1, "B_N": 0}, 0.01e-9, prepared=True)


def test_prepared_clock_run_without_a_figure_fails():
    session = PinSession({"q_rise": -1e-15, "q_fall": 1e-15, "e_rise": None, "e_fall": -1e-15})
    with pytest.raises(CharError, match="gave no figure"):
        pin_bench(session).pin_charge("CLK", {"A1": 0, "A2": 0, "A3": 0, "A4": 0}, 0.01e-9,
                                      prepared=True)


def test_clock_energies_of_both_states_are_prepared():
    calls = []

    class Recorder:
        def pin_charge(self, pin, state, slew, y_start=0, prepared=False):
            calls.append((pin, dict(state), y_start, prepared))
            return {"rise_capacitance": 1e-15, "fall_capacitance": 1e-15,
                    "rise_power": 1e-15, "fall_power": 2e-15}

    spec = cellspec.spec("npp_dor4_1")
    true_state, false_state = {"A1": 1, "A2": 0, "A3": 0, "A4": 0}, {"A1": 0, "A2": 0, "A3": 0, "A4": 0}
    pin = charrun._clock_pin(Recorder(), spec, true_state, false_state, [0.01, 0.6])
    energy = [call for call in calls if call[3]]
    assert sorted((call[2], call[1] == true_state) for call in energy) == [(0, False)] * 2 + [(1, True)] * 2
    # the pin capacitance keeps its single run from the operating point
    assert [call for call in calls if not call[3]] == [("CLK", false_state, 0, False)]
    assert set(pin.power_when) == {spec.function, f"!({spec.function})"}
