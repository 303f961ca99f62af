# ---------------------------------------------------------------------------
# test_bulk_label.py  VPB labelled on the rail must fail lvs (DR-7)
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

from conftest import nipipe


def test_vpb_on_the_rail_fails_lvs(project):
    for cell in ("npp_tap_1", "npp_clkinv_2"):
        clean = nipipe(project, "build", cell)
        assert clean.returncode == 0, clean.stdout + clean.stderr

    # the patched layout is judged against the clean LEF, so lvs itself must catch it
    patch = project / "tests" / "cases" / "vpb_on_rail.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    env = dict(os.environ, PYTHONPATH=str(project))
    subprocess.run([sys.executable, "-c", "from nipipe.layout import cells; "
                    "cells.draw('npp_clkinv_2', 'build/gds/npp_clkinv_2.gds')"],
                   cwd=project, env=env, check=True)

    result = subprocess.run(["signoff", "run", "signoff/cell.toml", "-D", "cell=npp_clkinv_2",
                             "--only", "lvs"], cwd=project, capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    failed = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    assert [line.split()[1] for line in failed] == ["lvs"], result.stdout
    assert "npp_clkinv_2" in result.stdout
