# ---------------------------------------------------------------------------
# margin.py  nipipe margin: signoff sim of a cell's benches
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from nipipe.char.run import UsageError, corners

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/npp.toml"


class MarginError(Exception):
    pass


# ---------------------------------------------------------------------------
# Benches of a cell
# ---------------------------------------------------------------------------
def read_config(root):
    path = root / CONFIG
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MarginError(f"no {CONFIG}") from None
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"{CONFIG}: {error}") from None


def instances(deck):
    """Names of the subcircuits that the deck's X lines place."""
    text = re.sub(r"\n\+", " ", deck)
    names = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 1:
            names.add(words[-1])
    return names


def benches(config, cell, root):
    found = []
    for entry in config.get("bench", []):
        if "deck" not in entry:
            continue
        path = root / entry["deck"]
        if not path.is_file():
            raise MarginError(f"bench {entry['name']}: no deck {entry['deck']}")
        # a deck may instantiate other cells as drivers and loads, so the
        # bench's name says which cell it measures
        if entry["name"].endswith(f"_{cell}") and cell in instances(path.read_text()):
            found.append(entry["name"])
    return found


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def plan(cells, corner_text, root):
    config = read_config(root)
    known = config.get("library", {}).get("cells", [])
    names = corners(corner_text)
    runs = []
    for cell in cells:
        if cell not in known:
            raise MarginError(f"unknown cell {cell}; known: {', '.join(known)}")
        found = benches(config, cell, root)
        if not found:
            raise MarginError(f"{cell} has no bench in {CONFIG}")
        runs += [(bench, corner) for bench in found for corner in names
                 if (bench, corner) not in runs]
    return runs


def run(cells, corner_text="tt_25,ss_75,ff_0", at=None, root=ROOT):
    try:
        runs = plan(cells, corner_text, Path(root))
    except (UsageError, MarginError) as error:
        print(f"nipipe margin: {error}", file=sys.stderr)
        return 2
    if shutil.which("signoff") is None:
        print("nipipe margin: signoff is not on PATH", file=sys.stderr)
        return 2

    extra = [word for text in at or [] for word in ("--at", text)]
    failed = []
    for bench, corner in runs:
        print(f"--- {bench} at {corner}", flush=True)
        done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, *extra], cwd=root)
        if done.returncode != 0:
            failed.append(f"{bench} at {corner} (exit {done.returncode})")
    if failed:
        print(f"nipipe margin: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0
