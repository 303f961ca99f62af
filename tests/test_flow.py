# ---------------------------------------------------------------------------
# test_flow.py  Flow driver and the npp platform settings
# ---------------------------------------------------------------------------
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from nipipe import template
from nipipe.block import flow
from nipipe.views import macro

PLATFORM_CONFIG = ROOT / "flow" / "npp" / "config.mk"
DESIGN_CONFIG = ROOT / "designs" / "cla8" / "config.mk"
SIGNOFF_CONFIG = ROOT / "signoff" / "cla8.toml"
LIMITS = ROOT / "signoff" / "cla8.limits.toml"
CORNER_VARIABLES = {"tt": "tt_025C_1v80", "ss": "ss_075C_1v80", "ff": "ff_000C_1v80"}

# switches of design review DR-9 and the two stages that stop with no buffer
SWITCHES = {
    "SKIP_REPAIR_TIE_FANOUT": "1",
    "DONT_BUFFER_PORTS": "1",
    "SKIP_INCREMENTAL_REPAIR": "1",
    "SKIP_PIN_SWAP": "1",
    "SKIP_GATE_CLONING": "1",
    "GPL_TIMING_DRIVEN": "0",
    "REMOVE_ABC_BUFFERS": "1",
}


# ---------------------------------------------------------------------------
# Settings as make reads them
# ---------------------------------------------------------------------------
def make_values(tmp_path, names, flow_home="/nowhere"):
    probe = tmp_path / "probe.mk"
    lines = [f"FLOW_HOME := {flow_home}", f"include {DESIGN_CONFIG}", f"include {PLATFORM_CONFIG}", "print:"]
    lines += [f"\t@echo '{name}=$({name})'" for name in names]
    probe.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["make", "-s", "-f", str(probe), "print", "WORK_HOME=/tmp/work"],
                         capture_output=True, text=True, env={**os.environ, "FLOW_HOME": flow_home})
    assert run.returncode == 0, run.stderr
    values = dict(line.split("=", 1) for line in run.stdout.splitlines())
    return {name: values[name] for name in names}


def test_every_flow_corner_reads_the_own_liberty(tmp_path):
    names = ["CORNERS"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNER_VARIABLES]
    values = make_values(tmp_path, names)
    assert values["CORNERS"].split() == list(CORNER_VARIABLES)
    for corner, folder in CORNER_VARIABLES.items():
        files = [Path(name) for name in values[f"{corner.upper()}_LIB_FILES"].split()]
        wanted = sorted((ROOT / "lib" / folder).glob("*.lib"))
        assert wanted, f"no Liberty in lib/{folder}"
        assert sorted(files) == wanted, corner


def test_flow_corners_are_the_signoff_corners():
    limits = tomllib.loads(LIMITS.read_text())
    assert sorted(corner["name"] for corner in limits["corner"]) == sorted(CORNER_VARIABLES.values())


def test_flow_reads_the_lef_that_signoff_names(tmp_path):
    values = make_values(tmp_path, ["TECH_LEF", "SC_LEF"], flow_home="/opt/flowhome")
    platform = tomllib.loads(SIGNOFF_CONFIG.read_text())["platform"]
    assert platform["lef"][0].replace("$FLOW_HOME", "/opt/flowhome") == values["TECH_LEF"]
    assert Path(values["SC_LEF"]) == ROOT / platform["lef"][1]


def test_flow_keeps_every_cell(tmp_path):
    assert make_values(tmp_path, list(SWITCHES)) == SWITCHES
    stock = {target for step in flow.STEPS for target in step.targets}
    assert not stock & {"do-cts", "do-4_1_cts", "do-3_4_place_resized", "do-place", "cts", "place"}


def test_tap_distance_is_the_table_reach_less_the_tap(tmp_path):
    distance = float(make_values(tmp_path, ["NPP_TAP_DISTANCE"])["NPP_TAP_DISTANCE"])
    width = macro.read(ROOT / "lef" / "npp_tap_1.lef", "npp_tap_1").width / 1000
    reach = template.load().rules.tap_reach
    assert distance + width <= reach
    assert distance + 1 + width > reach


# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------
def test_utilisation_in_percent():
    assert flow.percent(0.70) == 70
    assert flow.percent(0.999) == 100
    for util in (0.0, 1.0, 1.01, -0.5):
        with pytest.raises(flow.FlowError):
            flow.percent(util)


def test_density_above_the_request_and_capped():
    assert flow.density(0.70) == 0.85
    assert flow.density(0.85) == 0.95
    assert flow.density(0.90) == 0.95


def test_last_violation_count_is_taken(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 46.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.route_violations(log) == 0
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 3.\n")
    assert flow.route_violations(log) == 3


def test_a_route_log_without_a_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("detailed routing stopped\n")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(log)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(tmp_path / "absent.log")


def test_flow_home_must_hold_the_flow(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME is not set"):
        flow.flow_home()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="no OpenROAD-flow-scripts Makefile"):
        flow.flow_home()


def test_a_block_without_flow_settings_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no flow configuration"):
        flow.settings("nokit_block", 0.7, tmp_path / "work", 1)


def fake_flow(tmp_path, failing=None, results=True, ordered=False):
    home = tmp_path / "flowhome"
    (home / flow.KIT_PLATFORM).mkdir(parents=True)
    for name in flow.KLAYOUT_FILES:
        (home / flow.KIT_PLATFORM / name).write_text("<technology/>\n")

    recipes = {}
    previous = None
    for step in flow.STEPS:
        for target in step.targets or ("run",):
            commands = ["exit 1" if target == failing else "true"]
            if ordered:
                # each target needs the one before, and a slow first target shows a race
                wait = [f"test -f $(WORK_HOME)/{previous}.done"] if previous and target != "run" else ["sleep 1"]
                commands = wait + commands + [f"touch $(WORK_HOME)/{target}.done"]
            recipes[target] = commands
            previous = target
    if results:
        base = "$(WORK_HOME)/results/npp/cla8/base"
        logs = "$(WORK_HOME)/logs/npp/cla8/base"
        recipes["do-gds"] = [f"mkdir -p {base} {logs}",
                             f"for s in odb gds def; do echo $$s > {base}/6_final.$$s; done",
                             f"echo 'Number of violations = 0.' > {logs}/5_2_route.log"]

    lines = [".PHONY: " + " ".join(recipes)]
    for target, commands in recipes.items():
        lines.append(f"{target}:")
        lines += [f"\t@{command}" for command in commands]
    (home / "Makefile").write_text("\n".join(lines) + "\n")
    return home


def test_a_fake_flow_runs_through(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path)))
    work = flow.run("cla8", 0.7, out=tmp_path / "out", threads=1, echo=lambda text: None)
    assert work == tmp_path / "out" / "util_70"
    assert (work / "tech" / "sky130hd.lyt").is_file()
    assert (tmp_path / "out" / "cla8.odb").read_text() == "odb\n"


def test_a_failing_step_is_named(tmp_path, monkeypatch):
    home = fake_flow(tmp_path, failing="do-floorplan")
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(flow.FlowError, match="floorplan failed"):
        flow.run("cla8", 0.7, out=tmp_path / "out", threads=1, echo=lambda text: None)


def test_a_flow_that_writes_no_result_fails(tmp_path, monkeypatch):
    home = fake_flow(tmp_path, results=False)
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(flow.FlowError, match="wrote no"):
        flow.run("cla8", 0.7, out=tmp_path / "out", threads=1, echo=lambda text: None)


def test_build_without_the_flow_exits_2(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.build("cla8", 0.7, echo=lambda text: None) == 2
    assert "FLOW_HOME is not set" in capsys.readouterr().err


def test_build_with_a_failing_step_exits_1(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path, failing="do-route")))
    status = flow.build("cla8", 0.7, threads=1, signoff=False, out=tmp_path / "out", echo=lambda text: None)
    assert status == 1
    assert "routing failed" in capsys.readouterr().err


def test_steps_run_in_order_under_a_parallel_make(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow(tmp_path, ordered=True)))
    monkeypatch.setenv("MAKEFLAGS", "-j8")
    work = flow.run("cla8", 0.7, out=tmp_path / "out", threads=1, echo=lambda text: None)
    assert (work / "do-finish.done").is_file()
