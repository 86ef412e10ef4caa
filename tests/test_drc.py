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


# A Metal1 island beside a pin of ubm_aoi21_x1: one kit grid step inside M1.b or under M1.a must be
# flagged by that rule alone; exactly at both limits (and the least on-grid M1.d area) must pass.
@pytest.mark.parametrize("fault,want", [
    (lambda gds: faults.spacing_cut("ubm_aoi21_x1", gds, gap=rule("M1_b") - grid()), {"M1.b"}),
    (lambda gds: faults.metal1_island("ubm_aoi21_x1", gds, width=rule("M1_a") - grid()), {"M1.a"}),
    (lambda gds: faults.metal1_island("ubm_aoi21_x1", gds), set())],
    ids=["spacing_one_step_under", "width_one_step_under", "at_the_limits"])
def test_drc_metal1_island_just_past(built, tmp_path, fault, want):
    gds = tmp_path / "island.gds"
    what = fault(gds)
    v = drc.violations(gds, "ubm_aoi21_x1", tmp_path / "drc")
    assert {r for r, _, _ in v} == want, f"{what}: DRC flagged {v}, expected {want or 'nothing'}"
