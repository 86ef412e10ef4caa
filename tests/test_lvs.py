"""Kit LVS: each layout against its hand-written CDL; damaged layouts, and a CDL with one MOS
W or L one grid step off, must fail."""
import pytest

from conftest import built_cells
from ubmanch import build, cells, faults, lvs
from ubmanch.units import si
from ubmanch.geom import grid


@pytest.mark.parametrize("name", built_cells())
def test_lvs_match(built, tmp_path, name):
    ok, why = lvs.run(build.gds_path(name), cells.get(name).cdl, name, tmp_path / "lvs")
    assert ok, f"{name}: {why}"


@pytest.mark.parametrize("fault", [faults.remove_contact, faults.swap_inputs, faults.cut_inner_node],
                         ids=["removed_contact", "swapped_inputs", "cut_inner_node"])
def test_lvs_catches(built, tmp_path, fault):
    name = "ubm_aoi21_x1"         # asymmetric in A1/B1
    gds = tmp_path / "bad.gds"
    what = fault(name, gds)
    ok, why = lvs.run(gds, cells.get(name).cdl, name, tmp_path / "lvs")
    assert not ok, f"LVS passed a damaged {name}: {what}"


def _resized(src, dst, key, steps):
    """`src` with the first MOS's `key` (w or l) moved by `steps` kit grid steps; returns a note."""
    lines = src.read_text().splitlines()
    i = next(i for i, l in enumerate(lines) if l[:1].upper() == "M")
    f = lines[i].split()
    j = next(j for j, p in enumerate(f) if p.lower().startswith(key + "="))
    old = round(si(f[j].split("=", 1)[1]) * 1e9)
    f[j] = f"{key}={old + steps * grid()}n"
    lines[i] = " ".join(f)
    dst.write_text("\n".join(lines) + "\n")
    return f"{f[0]} {key} {old} -> {old + steps * grid()} nm"


@pytest.mark.parametrize("key, steps", [("w", 1), ("w", -1), ("l", 1), ("l", -1)],
                         ids=["w_wider", "w_narrower", "l_longer", "l_shorter"])
def test_lvs_catches_one_grid_step(built, tmp_path, key, steps):
    name = "ubm_aoi21_x1"
    cdl = tmp_path / f"{name}.cdl"
    what = _resized(cells.get(name).cdl, cdl, key, steps)
    ok, why = lvs.run(build.gds_path(name), cdl, name, tmp_path / "lvs")
    assert not ok and "differ in W/L" in why, f"LVS did not flag {what} ({why})"


def test_lvs_passes_rewritten_cdl(built, tmp_path):
    name = "ubm_aoi21_x1"
    cdl = tmp_path / f"{name}.cdl"
    what = _resized(cells.get(name).cdl, cdl, "w", 0)     # the same width, written as the cases above
    ok, why = lvs.run(build.gds_path(name), cdl, name, tmp_path / "lvs")
    assert ok, f"{what}: {why}"
