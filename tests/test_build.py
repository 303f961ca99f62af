# ---------------------------------------------------------------------------
# test_build.py  nipipe build on a private copy of the project
# ---------------------------------------------------------------------------
import concurrent.futures

from conftest import nipipe


def _files(root):
    return sorted(str(p.relative_to(root)) for p in root.rglob("*") if "__pycache__" not in p.parts)


def test_unknown_cell_exits_2_and_writes_nothing(project):
    before = _files(project)
    result = nipipe(project, "build", "npp_nand9_1")
    assert result.returncode == 2
    assert result.stderr.strip().count("\n") == 0
    assert "unknown cell npp_nand9_1" in result.stderr
    assert _files(project) == before


def test_missing_argument_exits_2(project):
    assert nipipe(project, "build").returncode == 2


def test_parallel_builds(project):
    tap = nipipe(project, "build", "npp_tap_1")
    assert tap.returncode == 0, tap.stdout + tap.stderr

    cells = ["npp_clkinv_2", "npp_dor4_1"]
    with concurrent.futures.ThreadPoolExecutor(len(cells)) as pool:
        results = dict(zip(cells, pool.map(lambda c: nipipe(project, "build", c), cells)))

    for cell, result in results.items():
        assert result.returncode == 0, result.stdout + result.stderr
        last = result.stdout.strip().splitlines()[-1]
        assert last.startswith(f"SIGNOFF PARTIAL cell-{cell}"), last
        assert (project / "build" / "signoff" / f"cell-{cell}" / "report.json").is_file()
        assert (project / "build" / "extracted" / f"{cell}.spice").is_file()
