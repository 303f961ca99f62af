# ---------------------------------------------------------------------------
# textfile.py  Text views written by temporary name and rename
# ---------------------------------------------------------------------------
import os
import tempfile
from pathlib import Path


def replace(path, text, check=None, suffix=".tmp"):
    """Writes text to path through a temporary file in the same folder, so a
    failed write never leaves a half-written view in place of a good one.
    check, if given, is called with the temporary file before the rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=suffix, dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        if check is not None:
            check(Path(temporary))
        # mkstemp makes the file private; a view is world-readable
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
