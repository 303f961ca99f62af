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
from nipipe.char.measure import Edge, pick_worst, search, wave_params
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


def test_search_without_crossing_fails_when_it_always_works():
    probe = Counted(lambda offset: -1.0)
    with pytest.raises(CharError, match="bracket holds no crossing: works at both ends"):
        search(probe, 50e-12, -50e-12)
    assert len(probe.calls) == 6


def test_search_without_crossing_fails_when_it_is_always_disturbed():
    probe = Counted(lambda offset: 1.0)
    with pytest.raises(CharError, match="bracket holds no crossing: disturbed at both ends"):
        search(probe, 50e-12, -50e-12)
    assert len(probe.calls) == 6


def test_search_result_works_and_lies_near_the_crossing():
    crossing = 37.3e-12
    probe = Counted(lambda offset: (crossing - offset) / 100e-12)
    found = search(probe, 80e-12, 0.0)
    assert len(probe.calls) == 6
    assert found >= crossing
    assert found - crossing < 1e-12


def test_search_on_a_step_keeps_the_working_side():
    # no slope to follow: only the two bisection steps close in
    crossing = 12.0e-12
    probe = Counted(lambda offset: 1.0 if offset < crossing else -0.01)
    found = search(probe, 60e-12, -40e-12)
    assert crossing <= found <= crossing + 100e-12 / 4


def test_search_moves_a_bracket_that_misses():
    crossing = -70e-12
    probe = Counted(lambda offset: (crossing - offset) / 100e-12)
    found = search(probe, 20e-12, -20e-12)
    assert len(probe.calls) <= 6
    assert crossing <= found < crossing + 10e-12


def test_search_gives_up_after_six_runs():
    probe = Counted(lambda offset: (-1e-9 - offset) / 100e-12)
    with pytest.raises(CharError, match="after 6 runs"):
        search(probe, 20e-12, -20e-12)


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
