"""LEF view: rebuilt equal to the committed file, pins equal to the drawn pins."""
import re

import pytest

from conftest import built_cells, change_digit, text_mismatch
from ubmanch import lef


@pytest.fixture(scope="module")
def lef_text(built):
    return lef.library()


def test_committed_lef_is_current(lef_text):
    bad = text_mismatch((lef.VIEWS / "ubmanch.lef").read_text(), lef_text)
    assert not bad, f"views/ubmanch.lef is stale ({bad}): run make views"


def test_lef_digit_change_is_caught(lef_text):
    committed = (lef.VIEWS / "ubmanch.lef").read_text()
    assert text_mismatch(change_digit(committed, "RECT "), lef_text), "a changed digit in a pin RECT passed"


def test_site_is_double_height(lef_text):
    m = re.search(r"SITE ubm_dh\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE 0.48 BY 7.56 ;", lef_text)
    assert m


@pytest.mark.parametrize("name", built_cells())
def test_lef_pins_are_drawn_pins(lef_text, name):
    assert lef.pin_mismatches(lef_text, name) == []


def test_moved_lef_pin_is_caught(lef_text):
    name = built_cells()[0]
    pin_block = re.search(rf"MACRO {name}.*?PIN A1.*?RECT ([\d.]+) ", lef_text, re.S)
    x = pin_block.group(1)
    moved = lef_text[:pin_block.start(1)] + f"{float(x) + 0.5:.3f}" + lef_text[pin_block.end(1):]
    assert lef.pin_mismatches(moved, name), "a LEF pin moved 0.5 um was not noticed"


def test_missing_layout_is_named(tmp_path):
    with pytest.raises(FileNotFoundError, match=r"ubm_aoi21_x1: no layout at .*make cells"):
        lef.read_cell("ubm_aoi21_x1", tmp_path / "absent.gds")
