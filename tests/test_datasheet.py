"""Datasheets: every built cell has a current committed page, and its layout picture renders."""
import pytest

from conftest import built_cells, change_digit, text_mismatch
from ubmanch import cells, datasheet

CELLS = built_cells()
KINDS = {}                      # one page of each kind (view style): its first cell
for _n in CELLS:
    KINDS.setdefault(cells.view_style(cells.get(_n)), _n)


@pytest.fixture(scope="module")
def sources():
    return datasheet.Sources()


@pytest.mark.parametrize("name", CELLS)
def test_sheet_current_and_picture(built, sources, tmp_path, name):
    c = cells.get(name)
    md = datasheet.SHEETS / f"{name}.md"
    assert md.exists(), f"{md} missing: python -m ubmanch.datasheet"
    bad = text_mismatch(md.read_text(), datasheet.markdown(c, sources))
    assert not bad, f"{md} is stale ({bad}): python -m ubmanch.datasheet"
    png = datasheet.picture(c, tmp_path / f"{name}.png")
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) > 5000, f"{png}: no layout picture"


@pytest.mark.parametrize("name", KINDS.values(), ids=KINDS.keys())
def test_sheet_digit_change_is_caught(built, sources, name):
    md = (datasheet.SHEETS / f"{name}.md").read_text()
    assert text_mismatch(change_digit(md, "## Delay"), datasheet.markdown(cells.get(name), sources)), \
        f"{name}: a changed digit in its delay section passed"
