# ---------------------------------------------------------------------------
# test_char_bench.py  Projection of the characterisation time
# ---------------------------------------------------------------------------
import pytest

from nipipe.char import bench
from nipipe.char.model import CellModel, Corner

CORNERS = ["ss_075C_1v80", "tt_025C_1v80", "ff_000C_1v80"]


def measured(name, transients, spent=None, candidates=0):
    model = CellModel(name, Corner.named("tt_025C_1v80"), 1.0, [], [])
    model.transients = transients
    model.pin_transients = dict(spent or {})
    model.rise_candidates = candidates
    return model


def or4():
    # 120 fixed, 4 rise candidates, a first pin of 150 and later pins of 80
    return measured("npp_dor4_1", 120 + 4 + 150 + 3 * 80,
                    {"A1": 150, "A2": 80, "A3": 80, "A4": 80}, candidates=4)


def test_an_or_of_its_own_width_is_its_measured_count():
    assert bench.or_transients(or4(), 4) == or4().transients


@pytest.mark.parametrize("width, count", [(2, 120 + 2 + 150 + 80), (9, 120 + 9 + 150 + 8 * 80)])
def test_an_or_of_another_width_by_hand(width, count):
    assert bench.or_transients(or4(), width) == count


def test_a_cell_with_one_data_pin_cannot_be_projected():
    with pytest.raises(bench.BenchError, match="two data pins"):
        bench.or_transients(measured("npp_dor4_1", 100, {"A1": 50}), 3)


def results():
    found = {}
    for corner in CORNERS:
        found["npp_dor4_1", corner] = (or4(), 59.0)
        found["npp_dp_1", corner] = (measured("npp_dp_1", 500), 30.0)
        found["npp_tspcdff_1", corner] = (measured("npp_tspcdff_1", 300), 36.0)
        found["npp_clkinv_2", corner] = (measured("npp_clkinv_2", 67), 1.5)
    return found


@pytest.fixture
def netlists(tmp_path):
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    # eight devices and four evaluation nfets
    devices = "\n".join(f"X{n} a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" for n in range(12))
    (folder / "npp_dor4_1.spice").write_text(f".subckt npp_dor4_1 a b c d\n{devices}\n.ends\n")
    return tmp_path


def test_projection_by_hand(netlists):
    rows = bench.projection(results(), CORNERS, root=netlists)
    seconds = {(name, corner): value for name, corner, _, value in rows}
    # npp_dor9_1: 120 + 9 + 150 + 8 * 80 transients at 59 s / 514 each, times 17 / 12 devices
    each = 59.0 / or4().transients
    assert seconds["npp_dor9_1", "ss_075C_1v80"] == pytest.approx(919 * each * 17 / 12)
    assert seconds["npp_dor4_1_svt", "tt_025C_1v80"] == pytest.approx(59.0)
    assert seconds["npp_tspcdff_2", "ff_000C_1v80"] == pytest.approx(36.0)
    # eight ORs, dg and dp, each with its _svt, and five static and sequential cells, at each corner
    assert len(rows) == (2 * 10 + 5) * len(CORNERS)


def test_projection_without_a_measured_cell_fails(netlists):
    found = results()
    del found["npp_dp_1", "tt_025C_1v80"]
    with pytest.raises(bench.BenchError, match="needs npp_dp_1 at tt_025C_1v80"):
        bench.projection(found, CORNERS, root=netlists)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no extracted netlist"):
        bench.devices("npp_dor4_1", root=tmp_path)


def test_a_netlist_without_devices_fails(netlists):
    (netlists / "build" / "extracted" / "npp_dor4_1.spice").write_text(".subckt npp_dor4_1 a\n.ends\n")
    with pytest.raises(bench.BenchError, match="has no devices"):
        bench.devices("npp_dor4_1", root=netlists)
