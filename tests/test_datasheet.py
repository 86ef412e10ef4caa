"""Datasheets: every built cell has a current committed page, and its layout picture renders."""
import pytest

from conftest import built_cells
from ubmanch import cells, datasheet

CELLS = built_cells()


@pytest.fixture(scope="module")
def sources():
    return datasheet.Sources()


@pytest.mark.parametrize("name", CELLS)
def test_sheet_current_and_picture(built, sources, tmp_path, name):
    c = cells.get(name)
    md = datasheet.SHEETS / f"{name}.md"
    assert md.exists(), f"{md} missing: python -m ubmanch.datasheet"
    assert md.read_text() == datasheet.markdown(c, sources), f"{md} is stale: python -m ubmanch.datasheet"
    png = datasheet.picture(c, tmp_path / f"{name}.png")
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) > 5000, f"{png}: no layout picture"
