# ---------------------------------------------------------------------------
# test_cla8_sim.py  The cla8 testbench and its Icarus runner
# ---------------------------------------------------------------------------
import tomllib

import pytest

from conftest import ROOT
from nipipe.block import sim

PAIRS = 1 << 16

PASSING = f"""\
pairs checked {PAIRS}
latency 3 cycles
latest output move 0.000 ns after an edge
FIGURE cycles 65541
wrong sums 0, second moves 0, late moves 0
BENCH PASS
"""

RESULT_LINE = "        {CO, S} <= sum[LATENCY-1];\n"
CONFIG      = (ROOT / "signoff" / "cla8.toml").read_text()
LIMITS      = (ROOT / "signoff" / "cla8.limits.toml").read_text()


def _rtl_run(tmp_path, rtl, capsys):
    out = tmp_path / "out"
    code = sim.run(["--netlist", str(rtl), "--no-hold", "--width", "8", "--latency", "3",
                    "-T", "typ", "--settle-pct", "50", "--out", str(out)])
    log = out / "cla8_typ.log"
    return code, capsys.readouterr(), log.read_text() if log.is_file() else ""


# ---------------------------------------------------------------------------
# Judge
# ---------------------------------------------------------------------------
def test_judge_passes_a_clean_log():
    assert sim.judge(PASSING, PAIRS) is None


def test_judge_fails_when_the_last_line_is_not_bench_pass():
    assert "last line" in sim.judge(PASSING + "pairs checked 1\n", PAIRS)
    assert "last line" in sim.judge(PASSING.replace("BENCH PASS", "BENCH PASSED"), PAIRS)


def test_judge_fails_on_bench_fail_before_a_final_bench_pass():
    text = "BENCH FAIL hold: reg_s_0 D moved at 6000 while its CLK was high\n" + PASSING
    assert "BENCH FAIL" in sim.judge(text, PAIRS)


def test_judge_fails_on_a_simulator_error_before_a_final_bench_pass():
    text = "ERROR: cla8_tb.v:90: boom\n       Time: 0  Scope: cla8_tb\n" + PASSING
    assert "simulator error" in sim.judge(text, PAIRS)


@pytest.mark.parametrize("count", [PAIRS - 1, PAIRS + 1, 0])
def test_judge_fails_on_a_wrong_pair_count(count):
    text = PASSING.replace(f"pairs checked {PAIRS}", f"pairs checked {count}")
    assert "pairs checked" in sim.judge(text, PAIRS)


def test_judge_fails_without_a_pair_count():
    text = PASSING.replace(f"pairs checked {PAIRS}\n", "")
    assert "pairs checked" in sim.judge(text, PAIRS)


def test_judge_fails_on_an_empty_or_missing_log(tmp_path):
    assert sim.judge("", PAIRS) == "empty log"
    assert sim.judge("\n\n", PAIRS) == "empty log"
    empty = tmp_path / "empty.log"
    empty.write_text("")
    assert sim.judge_log(empty, PAIRS) == "empty log"
    assert "no log" in sim.judge_log(tmp_path / "missing.log", PAIRS)


# ---------------------------------------------------------------------------
# Runner inputs
# ---------------------------------------------------------------------------
def test_runner_exits_2_on_a_missing_netlist(tmp_path, capsys):
    code = sim.run(["--netlist", str(tmp_path / "missing.v"), "--out", str(tmp_path / "out")])
    assert code == 2
    assert "no netlist" in capsys.readouterr().err


def test_runner_exits_2_on_a_netlist_without_latency(tmp_path, capsys):
    netlist = tmp_path / "cla8_gates.v"
    netlist.write_text("module cla8 (CLK, A, B, S, CO);\n    input [7:0] A;\nendmodule\n")
    code = sim.run(["--netlist", str(netlist), "--out", str(tmp_path / "out")])
    assert code == 2
    assert "no latency" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Bench on the behavioural RTL
# ---------------------------------------------------------------------------
def test_rtl_passes_the_bench_in_icarus(tmp_path, capsys):
    code, printed, log = _rtl_run(tmp_path, ROOT / "rtl" / "cla8.v", capsys)
    assert code == 0, printed.out + printed.err
    assert f"{PAIRS} pairs checked, latency 3 cycles" in printed.out
    assert log.rstrip().endswith("BENCH PASS")


def test_planted_wrong_sum_fails_with_the_vector_printed(tmp_path, capsys):
    text = (ROOT / "rtl" / "cla8.v").read_text()
    assert RESULT_LINE in text
    rtl = tmp_path / "cla8.v"
    rtl.write_text("// deliberate test bug: S[2] of the result register is inverted\n"
                   + text.replace(RESULT_LINE, "        {CO, S} <= sum[LATENCY-1] ^ 9'b000000100;\n"))

    code, printed, log = _rtl_run(tmp_path, rtl, capsys)
    assert code == 1, printed.out + printed.err
    assert "FAIL" in printed.out
    failing = [line for line in log.splitlines() if line.startswith("FAIL sum A=")]
    assert failing, log
    assert " B=" in failing[0] and " expected " in failing[0] and " got " in failing[0]
    assert log.rstrip().endswith("BENCH FAIL")


# ---------------------------------------------------------------------------
# Own Liberty at every corner of signoff/cla8.toml
# ---------------------------------------------------------------------------
# A corner named like a kit corner without a lib loads the kit's Liberty
# without a word, so each locked corner must name files under lib/.
def _corners_without_own_liberty(config_text, limits_text, root):
    given = {}
    for corner in tomllib.loads(config_text).get("corner", []):
        libs = corner.get("lib", [])
        given[corner["name"]] = [libs] if isinstance(libs, str) else libs
    misses = []
    for corner in tomllib.loads(limits_text).get("corner", []):
        patterns = given.get(corner["name"], [])
        if any(pattern.startswith(("/", "$")) for pattern in patterns):
            misses.append(corner["name"])
            continue
        files = [path for pattern in patterns for path in root.glob(pattern)]
        if not files or any(path.parent.parent != root / "lib" for path in files):
            misses.append(corner["name"])
    return misses


def test_every_corner_names_the_own_liberty():
    assert _corners_without_own_liberty(CONFIG, LIMITS, ROOT) == []


def test_a_corner_without_lib_is_found():
    text = CONFIG.replace('lib  = ["lib/ss_075C_1v80/*.lib"]\n', "", 1)
    assert text != CONFIG
    assert _corners_without_own_liberty(text, LIMITS, ROOT) == ["ss_075C_1v80"]


def test_a_corner_whose_lib_matches_nothing_is_found():
    text = CONFIG.replace("lib/ff_000C_1v80/*.lib", "lib/ff_000C_1v80/nothing*.lib", 1)
    assert text != CONFIG
    assert _corners_without_own_liberty(text, LIMITS, ROOT) == ["ff_000C_1v80"]


def test_a_corner_on_the_kit_liberty_is_found():
    kit = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    text = CONFIG.replace("lib/tt_025C_1v80/*.lib", kit, 1)
    assert text != CONFIG
    assert _corners_without_own_liberty(text, LIMITS, ROOT) == ["tt_025C_1v80"]
