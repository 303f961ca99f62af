# ---------------------------------------------------------------------------
# test_domino_sta.py  OpenSTA refuses domino loads, pulses and slews past limits
# ---------------------------------------------------------------------------
import bisect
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


def run_sta(tmp_path, name, period, load, extra):
    """stdout of sta on domino_stage at period with Y at load, after the lines
    of extra."""
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    lines = [f"read_liberty {ROOT / 'lib' / CORNER / (cell + '.lib')}" for cell in CELLS]
    lines += [f"read_verilog {CASES / 'domino_stage.v'}", "link_design domino_stage",
              f"set period {period}", f"set load {load}", f"read_sdc {CASES / 'domino_stage.sdc'}",
              *extra]
    script = tmp_path / f"{name}.tcl"
    script.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    if done.returncode != 0:
        pytest.fail(f"sta stopped (exit {done.returncode}): {(done.stdout + done.stderr)[-600:]}")
    return done.stdout


def verdicts(tmp_path, period, load):
    """Verdict of OpenSTA on the writer's Y load and CLK pulse, by pin."""
    out = run_sta(tmp_path, "check", period, load,
                  ["report_check_types -min_pulse_width -max_capacitance -digits 4"])
    found = {name: verdict for name, _, _, _, _, verdict in CHECK.findall(out)}
    if set(found) != {"writer/Y", "writer/CLK"}:
        pytest.fail(f"sta gave no verdict on writer/Y and writer/CLK: {out[-600:]}")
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


# ---------------------------------------------------------------------------
# CLK slew from the clock inverter
# ---------------------------------------------------------------------------
def interpolated(table, slew, load):
    """Bilinear value of a Liberty table, straight on past its last points."""
    def bracket(axis, value):
        index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    row, across = bracket(table.index_1, slew)
    column, down = bracket(table.index_2, load)
    values = table.values
    return ((1 - across) * ((1 - down) * values[row][column] + down * values[row][column + 1])
            + across * ((1 - down) * values[row + 1][column] + down * values[row + 1][column + 1]))


def clock_net_load(tmp_path, share):
    """Wire load on net clk that gives writer/CLK a rise slew of share times
    its max_transition, from the rise_transition table of npp_clkinv_2 at the
    input slew that sta gives clock_inverter/A (a falling A raises CLK)."""
    writer = {pin.name: pin for pin in liberty.read(ROOT / "lib" / CORNER / "npp_dor4_1.lib").pins}
    inverter = liberty.read(ROOT / "lib" / CORNER / "npp_clkinv_2.lib")
    if writer["CLK"].max_transition is None:
        pytest.fail(f"lib/{CORNER}/npp_dor4_1.lib states no CLK max_transition")
    table = next((arc.tables.get("rise_transition") for arc in inverter.arcs if arc.related == "A"), None)
    if table is None:
        pytest.fail(f"lib/{CORNER}/npp_clkinv_2.lib has no rise_transition from A")
    aim = share * writer["CLK"].max_transition

    out = run_sta(tmp_path, "input", PERIOD, 0.0,
                  ["puts \"input [get_property [get_pins clock_inverter/A] slew_max_fall]\""])
    found = re.search(r"^input (\S+)$", out, re.M)
    if found is None:
        pytest.fail(f"sta gave no slew on clock_inverter/A: {out[-300:]}")
    slew = float(found.group(1))

    # bisection over the table's load axis, by count
    low, high = table.index_2[0], table.index_2[-1]
    if not interpolated(table, slew, low) < aim < interpolated(table, slew, high):
        pytest.fail(f"npp_clkinv_2 has no load for a {aim} ns rise at {slew} ns")
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if interpolated(table, slew, middle) < aim else (low, middle)
    net = (low + high) / 2 - writer["CLK"].rise_capacitance
    if net < 0:
        pytest.fail(f"writer/CLK alone gives a rise slower than {aim} ns")
    return net


@pytest.mark.parametrize("share, verdict", [(1.05, "VIOLATED"), (0.95, "MET")])
def test_clock_slew_around_the_clock_max_transition(tmp_path, share, verdict):
    _, load = limits()
    net = clock_net_load(tmp_path, share)
    out = run_sta(tmp_path, "slew", PERIOD, 0.5 * load,
                  [f"set_load {net:.6f} [get_nets clk]", "report_check_types -max_slew -digits 4"])
    found = {name: (float(limit), float(slew), checked)
             for name, _, limit, slew, _, checked in CHECK.findall(out)}
    if "writer/CLK" not in found:
        pytest.fail(f"sta gave no max slew verdict on writer/CLK: {out[-600:]}")
    limit, slew, checked = found["writer/CLK"]
    print(f"{CORNER}: {net * 1e3:.3f} fF on clk gives writer/CLK a slew of {slew} ns against {limit} "
          f"ns ({checked})")
    assert checked == verdict
    assert abs(slew / limit - share) <= 0.01
