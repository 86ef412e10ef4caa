"""Extracted layout vs Verilog model: the same vectors into ngspice (typ, slow) and
Icarus give the same outputs at every sample; a wiring fault in the netlist is caught."""
import pytest

from conftest import built_cells
from ubmanch import cells, equiv, extract

# built cells whose Magic extraction ngspice can run today (cells.VIEW_PENDING["extraction"] names the rest)
CELLS = [c.name for c in cells.cells(view="extraction") if c.style != "slice"]
# longest transients first (2^inputs vectors), so parallel workers finish together
RUNS = sorted(((n, k) for n in CELLS for k in ("typ", "slow")), key=lambda r: -len(cells.get(r[0]).inputs))


@pytest.mark.parametrize("name,corner", RUNS)
def test_extracted_matches_verilog(built, tmp_path, name, corner):
    r = equiv.check(name, corner, folder=tmp_path)
    assert r.samples > 0
    assert r.ok, f"{len(r.mismatches)} mismatching samples:\n" + "\n".join(r.mismatches[:20])


def test_swapped_inputs_are_caught(built, tmp_path):
    c = cells.get("ubm_aoi21_x1")
    net = extract.extract_ours(c, out_dir=tmp_path / "extract")
    bad = equiv.swap_ports(net, "A1", "B1", tmp_path / "swapped.spice")
    r = equiv.check(c.name, "typ", netlist=bad, folder=tmp_path / "run")
    assert not r.ok, "A1<->B1 swapped in the extracted netlist, yet every sample matched"
    assert all(m.startswith("ubm_aoi21_x1 typ: Y at t=") and "vector" in m for m in r.mismatches)


def test_cells_left_out_are_named():
    """Every built cell but the slices is either checked here or listed, with its reason, as pending."""
    left = {n for n in built_cells() if cells.get(n).style != "slice"} - set(CELLS)
    assert left == {n for n, _ in cells.pending("extraction")}
    assert all(why for _, why in cells.pending("extraction"))
