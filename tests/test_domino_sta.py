# ---------------------------------------------------------------------------
# test_domino_sta.py  OpenSTA refuses a domino load or pulse that can't settle
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from nipipe.char import liberty

CASES  = ROOT / "tests" / "cases"
CORNER = "ss_075C_1v80"
CELLS  = ("npp_clkinv_2", "npp_dor4_1")
PERIOD = 1.0

# a checked pin's line: name, the check's edge for a pulse, limit, value, slack, verdict
CHECK = re.compile(r"^(writer/\w+)(?: \((high|low)\))?\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$", re.M)


def limits():
    model = liberty.read(ROOT / "lib" / CORNER / "npp_dor4_1.lib")
    pins = {pin.name: pin for pin in model.pins}
    if pins["CLK"].min_pulse_width_high is None or pins["Y"].max_capacitance is None:
        pytest.fail(f"lib/{CORNER}/npp_dor4_1.lib states no pulse or load limit")
    return pins["CLK"].min_pulse_width_high, pins["Y"].max_capacitance


def verdicts(tmp_path, period, load):
    """Verdict of OpenSTA on the writer's Y load and CLK pulse, by pin."""
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    lines = [f"read_liberty {ROOT / 'lib' / CORNER / (cell + '.lib')}" for cell in CELLS]
    lines += [f"read_verilog {CASES / 'domino_stage.v'}", "link_design domino_stage",
              f"set period {period}", f"set load {load}", f"read_sdc {CASES / 'domino_stage.sdc'}",
              "report_check_types -min_pulse_width -max_capacitance -digits 4"]
    script = tmp_path / "check.tcl"
    script.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    found = {name: verdict for name, _, _, _, _, verdict in CHECK.findall(done.stdout)}
    if done.returncode != 0 or set(found) != {"writer/Y", "writer/CLK"}:
        pytest.fail(f"sta gave no verdict on writer/Y and writer/CLK (exit {done.returncode}): "
                    f"{(done.stdout + done.stderr)[-600:]}")
    return found


def test_stage_at_the_clock_of_cla8_and_under_its_load_limit_passes(tmp_path):
    pulse, load = limits()
    assert PERIOD / 2 > pulse
    assert verdicts(tmp_path, PERIOD, 0.95 * load) == {"writer/Y": "MET", "writer/CLK": "MET"}


def test_load_over_the_limit_fails(tmp_path):
    _, load = limits()
    assert verdicts(tmp_path, PERIOD, 1.05 * load)["writer/Y"] == "VIOLATED"


def test_pulse_under_the_limit_fails(tmp_path):
    pulse, load = limits()
    assert verdicts(tmp_path, 2 * 0.95 * pulse, 0.5 * load)["writer/CLK"] == "VIOLATED"
