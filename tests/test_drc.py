"""Kit DRC, zero errors: every cell alone, every pair abutted (R0/MY), and our
double rows inside a kit row stack with kit cells beside them; a Metal1 island one grid step
past M1.b or M1.a must be flagged, and the same island exactly at the limits must pass."""
import pytest

from conftest import built_cells
from ubmanch import arrays, build, drc, faults
from ubmanch.geom import grid, rule


def _run(tmp_path, maker, names):
    ly = arrays.load([build.gds_path(n) for n in names])
    top = maker(ly, names)
    gds = tmp_path / f"{top.name}.gds"
    ly.write(str(gds))
    return drc.violations(gds, top.name, tmp_path / "drc")


@pytest.mark.parametrize("maker", [arrays.alone, arrays.pairs, arrays.stack], ids=["alone", "pairs", "kit_stack"])
def test_drc_clean(built, tmp_path, maker):
    v = _run(tmp_path, maker, built_cells())
    assert v == [], f"{len(v)} DRC violations, first: {v[:5]}"


def test_drc_catches_spacing_cut(built, tmp_path):
    name = "ubm_aoi21_x1"
    gds = tmp_path / "cut.gds"
    what = faults.spacing_cut(name, gds, gap=rule("M1_b") - grid())
    v = drc.violations(gds, name, tmp_path / "drc")
    assert {r for r, _, _ in v} == {"M1.b"}, f"{what}: DRC did not flag M1.b alone ({v})"


def test_drc_catches_narrow_island(built, tmp_path):
    name = "ubm_aoi21_x1"
    gds = tmp_path / "narrow.gds"
    what = faults.metal1_island(name, gds, width=rule("M1_a") - grid())
    v = drc.violations(gds, name, tmp_path / "drc")
    assert {r for r, _, _ in v} == {"M1.a"}, f"{what}: DRC did not flag M1.a alone ({v})"


def test_drc_passes_island_at_limits(built, tmp_path):
    name = "ubm_aoi21_x1"
    gds = tmp_path / "limits.gds"
    what = faults.metal1_island(name, gds)      # gap M1.b, width M1.a, least on-grid area over M1.d
    v = drc.violations(gds, name, tmp_path / "drc")
    assert v == [], f"{what}: DRC flagged an island exactly at the limits ({v})"
