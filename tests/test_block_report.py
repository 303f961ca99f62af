# ---------------------------------------------------------------------------
# test_block_report.py  Tests of the block report and the block picture
# ---------------------------------------------------------------------------
import hashlib
import json
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from nipipe.block import report
from nipipe.layout.layers import LAYERS
from nipipe.views import picture

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN = "nipipe block tiny --util 0.70 at 1a2b3c4"

# instances of tests/cases/block_tiny.def.txt
DEF_COUNTS = {"npp_fill_2": 2, "npp_fill_1": 1, "npp_tap_1": 1, "npp_clkinv_2": 3, "npp_dp_1": 1,
              "npp_tspcdff_1": 1}


def tiny_gds(path, counts):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    x = 0
    for name, count in counts.items():
        child = layout.create_cell(name)
        child.shapes(layout.layer(*LAYERS["boundary"])).insert(db.Box(0, 0, 460, 4080))
        child.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, -240, 460, 240))
        for _ in range(count):
            top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, 0)))
            x += 460
    top.shapes(layout.layer(*LAYERS["met2"])).insert(db.Box(1000, -500, 1140, 4500))
    top.shapes(layout.layer(*LAYERS["met2_label"])).insert(db.Text("A", db.Trans(1070, 4400)))
    layout.write(str(path))
    return path


def sha(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


@pytest.fixture
def case(tmp_path):
    inputs = tmp_path / "inputs"
    inputs.mkdir()
    netlist = Path(shutil.copy(CASES / "block_tiny.v", inputs / "tiny.v"))
    # The case is kept as .def.txt because the repository ignores *.def.
    def_path = Path(shutil.copy(CASES / "block_tiny.def.txt", inputs / "tiny.def"))
    gds = tiny_gds(inputs / "tiny.gds", DEF_COUNTS)

    # The GDS is written here, so its digest is filled in here too.
    data = json.loads((CASES / "block_report.json").read_text())
    data["inputs"] = {"build/tiny/tiny.gds": sha(gds), "designs/tiny/tiny.v": sha(netlist)}
    signoff = inputs / "report.json"
    signoff.write_text(json.dumps(data, indent=1))

    out = tmp_path / "reports" / "tiny.md"
    png = tmp_path / "pictures" / "tiny.png"

    def argv(util="70", density="0.85"):
        return ["--run", RUN, "--core-utilization", util, "--place-density", density,
                "--signoff", str(signoff), "--def", str(def_path), "--gds", str(gds),
                "--netlist", str(netlist), "--picture", str(png), "--out", str(out)]

    return SimpleNamespace(netlist=netlist, def_path=def_path, gds=gds, signoff=signoff, data=data,
                           out=out, png=png, argv=argv)


def write(case, util=70, density=0.85):
    return report.write(RUN, util, density, case.signoff, case.def_path, case.gds, case.netlist,
                        case.png, case.out)


def fails(case, capsys, *words):
    assert report.main(case.argv()) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("report: ")
    for word in words:
        assert word in lines[0]
    assert not case.out.exists() and not case.png.exists()


def table_row(text, *first):
    start = "| " + " | ".join(first) + " |"
    rows = [line for line in text.splitlines() if line.startswith(start)]
    assert len(rows) == 1, start
    return [part.strip() for part in rows[0].strip("|").split("|")]


# ---------------------------------------------------------------------------
# Report text
# ---------------------------------------------------------------------------
def test_report_names_run_and_utilisation_figures(case):
    text = write(case)
    assert case.out.read_text() == text
    assert f'run "{RUN}"' in text
    assert table_row(text, "Core utilisation requested") == ["Core utilisation requested",
                                                             "CORE_UTILIZATION", "70 %"]
    assert table_row(text, "Placement density requested")[2] == "0.85"
    assert table_row(text, "Utilisation, the reported figure") == [
        "Utilisation, the reported figure", "utilisation_pct", "72.73 %"]
    assert "The reported utilisation is signoff's utilisation_pct, not the CORE_UTILIZATION request" in text
    assert "SIGNOFF OPEN" in text


def test_every_table_and_the_picture_name_the_run(case):
    text = write(case)
    introductions = [line for line in text.splitlines() if line.startswith(("Table ", "Figure "))]
    assert len(introductions) == 10
    assert all(f'run "{RUN}"' in line for line in introductions)
    assert f"![Routed tiny, run \"{RUN}\"](../pictures/tiny.png)" in text


def test_instance_counts_from_def(case):
    text = write(case)
    assert table_row(text, "npp_clkinv_2") == ["npp_clkinv_2", "logic", "3", "3"]
    assert table_row(text, "npp_dp_1") == ["npp_dp_1", "logic", "1", "1"]
    assert table_row(text, "npp_tspcdff_1") == ["npp_tspcdff_1", "logic", "1", "1"]
    assert table_row(text, "All logic") == ["All logic", "logic", "5", "5"]
    assert table_row(text, "npp_tap_1") == ["npp_tap_1", "tap", "1", "added by the flow"]
    assert table_row(text, "npp_fill_1") == ["npp_fill_1", "fill", "1", "added by the flow"]
    assert table_row(text, "npp_fill_2") == ["npp_fill_2", "fill", "2", "added by the flow"]
    assert "holds the generated netlist's logic instances, master by master" in text
    assert "The DEF holds 9 components in all" in text


def test_counts_that_differ_from_the_netlist_are_said(case):
    definition = case.def_path.read_text().replace("- FILLER_0_30 npp_fill_2", "- extra npp_dp_1")
    case.def_path.write_text(definition)
    tiny_gds(case.gds, dict(DEF_COUNTS, npp_fill_2=1, npp_dp_1=2))
    data = dict(case.data, inputs={"gds": sha(case.gds), "netlist": sha(case.netlist)})
    case.signoff.write_text(json.dumps(data))
    text = write(case)
    assert table_row(text, "npp_dp_1") == ["npp_dp_1", "logic", "2", "1"]
    assert table_row(text, "All logic") == ["All logic", "logic", "6", "5"]
    assert "logic instances differ from the generated netlist's" in text


def test_check_states_and_slack(case):
    text = write(case)
    assert table_row(text, "goals")[1] == "failed"
    assert "nothing fails under the pending row tiny:goals:router_violations" in table_row(text, "goals")[2]
    assert table_row(text, "lvs")[1:] == ["n/a", "no netlist of the cells is listed"]
    assert table_row(text, "slack")[1] == "open"
    assert "pending, timing is closed in a later issue" in table_row(text, "slack")[2]
    assert table_row(text, "func", "ss_075C_1v80") == ["func", "ss_075C_1v80", "-0.013", "open",
                                                       "0.200", "passed"]
    assert table_row(text, "func", "ff_000C_1v80") == ["func", "ff_000C_1v80", "0.300", "passed",
                                                       "0.050", "passed"]
    assert "every failing slack item stands as a pending row" in text


def test_failing_slack_without_pending_row_is_said(case):
    del case.data["checks"]["slack"]["items"][0]["pending"]
    case.data["checks"]["slack"]["status"] = "fail"
    case.signoff.write_text(json.dumps(case.data))
    text = write(case)
    assert "1 failing slack item of this run stands on no pending row" in text
    assert table_row(text, "slack")[1] == "failed"


def test_no_failing_slack_is_said(case):
    case.data["checks"]["slack"]["items"][0].update(status="pass", text="0 ns (at least 0)")
    case.data["checks"]["slack"]["items"][0].pop("pending")
    case.data["checks"]["slack"]["status"] = "pass"
    case.signoff.write_text(json.dumps(case.data))
    text = write(case)
    assert "no slack item fails in this run" in text
    assert table_row(text, "slack")[1:] == ["passed", "4 items passed"]


@pytest.mark.parametrize("util, density", [(100, 0.85), (70, 1.0)])
def test_request_at_its_limits_is_written(case, util, density):
    write(case, util, density)
    assert case.out.is_file()


@pytest.mark.parametrize("util, density", [("100.5", "0.85"), ("0", "0.85"), ("70", "1.01"),
                                           ("70", "0")])
def test_request_past_its_limits_exits_2(case, capsys, util, density):
    assert report.main(case.argv(util, density)) == 2
    assert capsys.readouterr().err.startswith("report: ")
    assert not case.out.exists()


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------
def test_missing_report_json_exits_2(case):
    case.signoff.unlink()
    run = subprocess.run([sys.executable, "-m", "nipipe.block.report", *case.argv()],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stderr.strip() == f"report: no signoff report at {case.signoff}"
    assert not case.out.exists() and not case.png.exists()


def test_garbled_report_json_exits_2(case, capsys):
    case.signoff.write_text(case.signoff.read_text()[:200])
    fails(case, capsys, "cannot be read", "JSONDecodeError")


def test_report_json_without_utilisation_exits_2(case, capsys):
    del case.data["figures"]["utilisation_pct"]
    case.signoff.write_text(json.dumps(case.data))
    fails(case, capsys, "has no figure utilisation_pct")


def test_figure_that_is_not_a_number_exits_2(case, capsys):
    case.data["figures"]["vias"] = "23"
    case.signoff.write_text(json.dumps(case.data))
    fails(case, capsys, "figure vias is not a number")


@pytest.mark.parametrize("area", [0, -1.0])
def test_core_area_not_positive_exits_2(case, capsys, area):
    case.data["figures"]["core_area_um2"] = area
    case.signoff.write_text(json.dumps(case.data))
    fails(case, capsys, "core_area_um2 is not positive")


def test_missing_check_exits_2(case, capsys):
    del case.data["checks"]["lvs"]
    case.signoff.write_text(json.dumps(case.data))
    fails(case, capsys, "has no check lvs")


def test_unknown_check_status_exits_2(case, capsys):
    case.data["checks"]["drc"]["status"] = "skipped"
    case.signoff.write_text(json.dumps(case.data))
    fails(case, capsys, "check drc has unknown status 'skipped'")


def test_missing_hold_item_exits_2(case, capsys):
    items = case.data["checks"]["slack"]["items"]
    case.data["checks"]["slack"]["items"] = [item for item in items
                                             if item["name"] != "hold/func/ff_000C_1v80"]
    case.signoff.write_text(json.dumps(case.data))
    fails(case, capsys, "no item hold/func/ff_000C_1v80")


def test_def_without_components_exits_2(case, capsys):
    lines = case.def_path.read_text().splitlines(keepends=True)
    start = next(i for i, line in enumerate(lines) if line.startswith("COMPONENTS"))
    end = next(i for i, line in enumerate(lines) if line.startswith("END COMPONENTS"))
    case.def_path.write_text("".join(lines[:start] + lines[end + 1:]))
    fails(case, capsys, "has 0 COMPONENTS sections")


@pytest.mark.parametrize("declared", [8, 10])
def test_def_components_count_differs_exits_2(case, capsys, declared):
    text = case.def_path.read_text().replace("COMPONENTS 9 ;", f"COMPONENTS {declared} ;")
    case.def_path.write_text(text)
    fails(case, capsys, f"COMPONENTS declares {declared} components but holds 9")


def test_def_garbled_component_exits_2(case, capsys):
    text = case.def_path.read_text().replace("- in_b npp_clkinv_2", "in_b npp_clkinv_2")
    case.def_path.write_text(text)
    fails(case, capsys, "cannot read component 'in_b npp_clkinv_2")


def test_gds_that_signoff_did_not_judge_exits_2(case, capsys):
    case.data["inputs"].pop("build/tiny/tiny.gds")
    case.signoff.write_text(json.dumps(case.data))
    fails(case, capsys, "is not the file that signoff judged")


def test_def_of_another_run_exits_2(case, capsys):
    text = case.def_path.read_text().replace("FILLER_0_30 npp_fill_2", "FILLER_0_30 npp_fill_1")
    case.def_path.write_text(text)
    fails(case, capsys, "the DEF and the GDS are not from one run")


def test_missing_netlist_exits_2(case, capsys):
    case.netlist.unlink()
    fails(case, capsys, "tiny.v")


# ---------------------------------------------------------------------------
# Block picture
# ---------------------------------------------------------------------------
def test_block_picture_is_written(tmp_path):
    gds = tiny_gds(tmp_path / "tiny.gds", DEF_COUNTS)
    png = tmp_path / "pictures" / "tiny.png"
    assert picture.main(["--block", "tiny", str(gds), "--out", str(png), "--caption", RUN]) == 0
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert width == picture.BLOCK_WIDTH and height > 0


def test_block_picture_needs_every_layer_in_the_properties(tmp_path):
    gds = tiny_gds(tmp_path / "tiny.gds", DEF_COUNTS)
    text = picture.layer_properties().read_text()
    trimmed = re.sub(r"<properties>(?:(?!<properties>).)*?<source>72/20@1</source>\s*</properties>",
                     "", text, flags=re.S)
    assert trimmed != text
    lyp = tmp_path / "trimmed.lyp"
    lyp.write_text(trimmed)
    with pytest.raises(picture.PictureError, match="no entry for 72/20"):
        picture.draw_block(gds, "tiny", tmp_path / "tiny.png", lyp)
    assert not (tmp_path / "tiny.png").exists()


def test_block_picture_of_missing_gds_exits_2(tmp_path):
    run = subprocess.run([sys.executable, "-m", "nipipe.views.picture", "--block", "tiny",
                          str(tmp_path / "nothing.gds"), "--out", str(tmp_path / "tiny.png")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and "nothing.gds" in lines[0]
    assert not (tmp_path / "tiny.png").exists()
