# ---------------------------------------------------------------------------
# test_cla8_loads.py  Parsing of the cla8 load study output
# ---------------------------------------------------------------------------
import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("cla8_loads",
                                              ROOT / "doc" / "studies" / "cla8_loads.py")
cla8_loads = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cla8_loads)

# openroad output of one corner, banner lines included
SAMPLE = """\
OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
load npp_dg_1 dom_ng_0 ng_0 7.471000e-15 8.604999e-15 8.507672e-15 8.507673e-15 1.597867e-14 1.711267e-14
load npp_dp_1 dom_np_1 np_1 5.438000e-15 6.240000e-15 7.233320e-15 7.233320e-15 1.267132e-14 1.347332e-14
loads 2
"""
GOOD_ROW = SAMPLE.splitlines()[2]


# ---------------------------------------------------------------------------
# Load lines
# ---------------------------------------------------------------------------
def test_sample_parses_to_femtofarads():
    loads = cla8_loads.parse_loads(SAMPLE)
    assert sorted(loads) == ["dom_ng_0", "dom_np_1"]
    gate = loads["dom_ng_0"]
    assert (gate["cell"], gate["net"]) == ("npp_dg_1", "ng_0")
    assert gate["pin"] == pytest.approx(8.604999)
    assert gate["wire"] == pytest.approx(8.507673)
    assert gate["total"] == pytest.approx(17.11267)
    assert loads["dom_np_1"]["total"] == pytest.approx(13.47332)


@pytest.mark.parametrize("row", [
    GOOD_ROW.replace("8.507672e-15", "8.5O7672e-15"),
    GOOD_ROW.replace("8.507672e-15", "nan"),
    GOOD_ROW.replace("8.507672e-15", "-8.507672e-15"),
    GOOD_ROW.replace(" 1.711267e-14", ""),
    GOOD_ROW.replace("8.507672e-15", "0.000000e+00"),
    GOOD_ROW.replace("1.711267e-14", "1.000000e-15"),
])
def test_garbled_or_missing_number_raises(row):
    with pytest.raises(cla8_loads.StudyError):
        cla8_loads.parse_loads(SAMPLE.replace(GOOD_ROW, row))


@pytest.mark.parametrize("ending", ["", "loads 3\n", "loads two\n", "loads 2\nloads 2\n"])
def test_closing_count_must_match(ending):
    with pytest.raises(cla8_loads.StudyError):
        cla8_loads.parse_loads(SAMPLE.replace("loads 2\n", ending))


def test_netlist_without_a_domino_cell_raises():
    text = "    npp_dor4_1 dom_y2_0 (.A1(ng_0), .Y(y2_0));\n    npp_dp_1 dom_np_1 (.Y(np_1));\n"
    with pytest.raises(cla8_loads.StudyError, match="npp_dg_1"):
        cla8_loads.instances(text)


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------
def test_median_of_odd_and_even_counts():
    assert cla8_loads.summary([9.0, 1.0, 4.0])[1] == 4.0
    assert cla8_loads.summary([9.0, 1.0, 4.0, 6.0])[1] == 5.0


@pytest.mark.parametrize("values", [[2.5, 7.0, 3.0], [7.0, 3.0, 2.5]])
def test_least_and_greatest_in_either_order(values):
    least, _, greatest = cla8_loads.summary(values)
    assert (least, greatest) == (2.5, 7.0)


def test_empty_summary_raises():
    with pytest.raises(cla8_loads.StudyError):
        cla8_loads.summary([])
