import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ["PDK"] = "ihp-sg13g2"            # the machine's environment says sky130A
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from ubmanch import build, cells  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def built():
    """The cells as `make cells` built them (make test builds first)."""
    names = [c.name for c in cells.cells()]
    missing = [n for n in names if not build.gds_path(n).exists()]
    if missing:
        build.build(missing, quiet=True)
    return names


def built_cells():
    return [c.name for c in cells.cells()]


class Lazy(dict):
    """{key: make(key)}, each made on first use: one simulation per key, run by the first test
    (in this worker) that needs it, not all of them by whichever test comes first."""

    def __init__(self, make):
        super().__init__()
        self.make = make

    def __missing__(self, key):
        self[key] = self.make(key)
        return self[key]


def run_id():
    """This test run: xdist's id, shared by its workers (without xdist, this process)."""
    return os.environ.get("PYTEST_XDIST_TESTRUNUID") or str(os.getpid())


_SHARED = {}


def shared(key, make):
    """make() (JSON data) once per test run: the first worker that needs it computes it under a lock,
    the others wait and read the file, so a re-simulation is never run twice in one run."""
    import fcntl
    import json
    if key not in _SHARED:
        folder = ROOT / "build" / "shared"
        folder.mkdir(parents=True, exist_ok=True)
        cache = folder / f"{key}.{run_id()}.json"
        with open(folder / f".{key}.lock", "w") as fh:
            fcntl.flock(fh, fcntl.LOCK_EX)
            if not cache.exists():
                cache.write_text(json.dumps(make()))
        _SHARED[key] = json.loads(cache.read_text())
    return _SHARED[key]


def text_mismatch(committed, fresh):
    """'' when a committed view is byte-equal to its rebuild, else where they first differ."""
    if committed == fresh:
        return ""
    a, b = committed.splitlines(), fresh.splitlines()
    if a == b:
        return "same lines, different line ends"
    k = next((k for k, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    return (f"line {k + 1}: committed {a[k] if k < len(a) else '<end>'!r}, "
            f"rebuilt {b[k] if k < len(b) else '<end>'!r}")


def change_digit(text, after=""):
    """text with its first digit after the marker `after` changed (d -> d+1 mod 10)."""
    k = text.index(after) + len(after) if after else 0
    while not text[k].isdigit():
        k += 1
    return text[:k] + str((int(text[k]) + 1) % 10) + text[k + 1:]
