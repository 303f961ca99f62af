# ---------------------------------------------------------------------------
# test_margin.py  The slow-clock generator and nipipe margin
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from conftest import ROOT, nipipe

CORNERS = ["ss_075C_1v80", "tt_025C_1v80", "ff_000C_1v80"]


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------
def test_committed_slowclock_deck_is_the_generator_output(tmp_path):
    target = tmp_path / "slowclock.sp"
    done = subprocess.run([sys.executable, "benches/slowclock.py", str(target)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    committed = ROOT / "benches" / "slowclock_npp_tspcdff_1.sp"
    assert target.read_text() == committed.read_text()


# ---------------------------------------------------------------------------
# nipipe margin with a fake signoff
# ---------------------------------------------------------------------------
FAKE = """\
#!/bin/sh
echo "$*" >> "{log}"
echo "fake signoff $*"
case "$*" in
  *{fail}*) exit 1 ;;
esac
exit 0
"""


def _fake(tmp_path, fail="no_corner_fails"):
    folder = tmp_path / "bin"
    folder.mkdir()
    log = tmp_path / "calls.txt"
    script = folder / "signoff"
    script.write_text(FAKE.format(log=log, fail=fail))
    script.chmod(0o755)
    return {"PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}, log


def _calls(log):
    return log.read_text().splitlines() if log.exists() else []


def _expected(benches, at=()):
    extra = "".join(f" --at {text}" for text in at)
    return [f"sim signoff/npp.toml {bench} --corner {corner}{extra}"
            for bench in benches for corner in CORNERS]


def test_margin_runs_the_seven_benches_of_npp_dor4_1_at_every_corner(project, tmp_path):
    env, log = _fake(tmp_path)
    result = nipipe(project, "margin", "npp_dor4_1", env=env)
    assert result.returncode == 0, result.stderr
    assert _calls(log) == _expected(["hold_npp_dor4_1", "keeper_npp_dor4_1", "share_npp_dor4_1",
                                     "settle_npp_dor4_1", "readhold_npp_dor4_1", "rise_npp_dor4_1",
                                     "limits_npp_dor4_1"])
    assert result.stdout.count("fake signoff sim") == 21
    assert "--- share_npp_dor4_1 at ff_000C_1v80\nfake signoff sim" in result.stdout


def test_margin_runs_the_slowclock_bench_with_each_at(project, tmp_path):
    env, log = _fake(tmp_path)
    result = nipipe(project, "margin", "npp_tspcdff_1", "--at", "slew=4.5n", "--at", "period=50n",
                    env=env)
    assert result.returncode == 0, result.stderr
    assert _calls(log) == _expected(["slowclock_npp_tspcdff_1"], ["slew=4.5n", "period=50n"])


def test_margin_takes_the_short_corner_names(project, tmp_path):
    env, log = _fake(tmp_path)
    result = nipipe(project, "margin", "npp_tspcdff_1", "--corners", "ff_0", env=env)
    assert result.returncode == 0, result.stderr
    assert _calls(log) == ["sim signoff/npp.toml slowclock_npp_tspcdff_1 --corner ff_000C_1v80"]


@pytest.mark.parametrize("fail", ["ss_075C_1v80", "ff_000C_1v80"])
def test_margin_runs_on_past_a_failed_corner_and_exits_1(project, tmp_path, fail):
    env, log = _fake(tmp_path, fail=fail)
    result = nipipe(project, "margin", "npp_tspcdff_1", env=env)
    assert result.returncode == 1
    assert len(_calls(log)) == 3
    assert f"failed: slowclock_npp_tspcdff_1 at {fail} (exit 1)" in result.stderr
    assert result.stderr.count(" at ") == 1


def _refused(project, tmp_path, *args):
    env, log = _fake(tmp_path)
    result = nipipe(project, "margin", *args, env=env)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert _calls(log) == []
    return result.stderr


def test_margin_refuses_an_unknown_cell(project, tmp_path):
    assert "unknown cell npp_nocell_1" in _refused(project, tmp_path, "npp_dor4_1", "npp_nocell_1")


def test_margin_refuses_an_unknown_corner(project, tmp_path):
    stderr = _refused(project, tmp_path, "npp_dor4_1", "--corners", "tt_25,nokit_0")
    assert "unknown corner 'nokit_0'" in stderr


def test_margin_refuses_a_cell_without_a_bench(project, tmp_path):
    stderr = _refused(project, tmp_path, "npp_tspcdff_1", "npp_clkinv_2")
    assert "npp_clkinv_2 has no bench" in stderr


def test_margin_refuses_a_missing_deck(project, tmp_path):
    (project / "benches" / "keeper_npp_dor4_1.sp").unlink()
    stderr = _refused(project, tmp_path, "npp_dor4_1")
    assert "no deck benches/keeper_npp_dor4_1.sp" in stderr


def test_margin_refuses_a_garbled_configuration(project, tmp_path):
    config = project / "signoff" / "npp.toml"
    config.write_text(config.read_text().replace('[[bench]]', '[[bench]', 1))
    assert "signoff/npp.toml" in _refused(project, tmp_path, "npp_dor4_1")


def test_margin_needs_signoff_on_path(project, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = nipipe(project, "margin", "npp_dor4_1", env={"PATH": str(empty)})
    assert result.returncode == 2
    assert "signoff is not on PATH" in result.stderr
