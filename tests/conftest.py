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
