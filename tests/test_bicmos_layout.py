"""BiCMOS layouts (issue #7), built or only drawn (with the planned MOS cells that are drawn,
and the BiCMOS 4-bit slice ubm_carry4_bi).

Each BiCMOS cell is drawn from its plan (kit npn13G2 PCells in HBT zones + our MOS columns) and must be
clean in kit DRC alone, beside itself and our other cells (R0/MY) and inside a kit row stack,
match its hand CDL in kit LVS, and keep the frame promises the zones change: VSS rails whole,
the VDD rail at both cell edges and one VDD Metal1 from edge to edge (round the devices),
no NWell or VDD tap over a device, no Metal2/Via1 of our own (the npn's emitter plate lives
in its PCell instance only).
"""
import collections

import klayout.db as db
import pytest

from ubmanch import arrays, build, cells, drc, kit, lvs
from ubmanch.geom import nm
from ubmanch.template import Template

def _drawn(styles=("bi_n", "bi_p"), built_too=True):
    out = []
    for c in cells.cells(built_only=False):
        if c.style in styles and (built_too or not c.built):
            try:
                cells.plan(c)
            except cells.CellTableError:
                continue
            out.append(c.name)
    return out


DRAWN = _drawn()
# planned MOS cells that are drawn already (the x8 footless pair) and the BiCMOS slice (four
# stages, eight npn13G2): kit DRC and LVS here too
ALL = DRAWN + _drawn(("dyn_n", "dyn_p", "static"), built_too=False) + ["ubm_carry4_bi"]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("bicmos")
    out = {}
    for n in ALL:
        ly, _, _ = build.draw(cells.get(n))
        out[n] = d / f"{n}.gds"
        build.write(ly, out[n])
    return out


def _L(ly, name):
    return ly.layer(*kit.layer(name))


@pytest.mark.parametrize("name", ALL)
def test_lvs_match(gds, tmp_path, name):
    ok, why = lvs.run(gds[name], cells.get(name).cdl, name, tmp_path / "lvs")
    assert ok, f"{name}: {why}"


@pytest.mark.parametrize("maker", [arrays.alone, arrays.pairs, arrays.stack], ids=["alone", "pairs", "kit_stack"])
def test_drc_clean(built, gds, tmp_path, maker):
    # beside ourselves and one cell of each other frame family (static, dynamic)
    names = ALL + (["ubm_aoi21_x1", "ubm_dn_aoi21_x1"] if maker is arrays.pairs else [])
    ly = arrays.load([gds[n] for n in ALL] + [build.gds_path(n) for n in names if n not in ALL])
    top = maker(ly, names)
    out = tmp_path / f"{top.name}.gds"
    build.write(ly, out)
    v = drc.violations(out, top.name, tmp_path / "drc")
    assert v == [], f"{len(v)} DRC violations: {collections.Counter(r for r, _, _ in v)}, first: {v[:5]}"


@pytest.mark.parametrize("name", DRAWN + ["ubm_carry4_bi"])
def test_frame_round_the_devices(gds, name):
    ly = db.Layout()
    ly.read(str(gds[name]))
    c = ly.cell(name)
    t, r = Template(), Template().row
    H, hw = nm(t.height), nm(r.rail_hw)
    W = c.bbox_per_layer(_L(ly, "prBoundary.boundary")).width()
    assert W % nm(t.site_w) == 0
    m1 = db.Region(c.begin_shapes_rec(_L(ly, "Metal1"))).merged()
    for y in (0, H):                       # VSS rails whole
        assert (db.Region(db.Box(0, y - hw, W, y + hw)) - m1).is_empty(), f"VSS rail at y={y} incomplete"
    for x0, x1 in ((0, nm(t.site_w)), (W - nm(t.site_w), W)):    # VDD rail at both edges, full width there
        assert (db.Region(db.Box(x0, H // 2 - hw, x1, H // 2 + hw)) - m1).is_empty(), "VDD rail missing at an edge"
    # one VDD Metal1 piece joins the two edges (the bypass round each device)
    left = m1.interacting(db.Region(db.Box(0, H // 2 - 1, 1, H // 2 + 1)))
    right = db.Region(db.Box(W - 1, H // 2 - 1, W, H // 2 + 1))
    piece = left.interacting(right)
    assert not piece.is_empty(), "VDD does not run on Metal1 from the left edge to the right edge"
    # our own shapes (not the PCell's) carry no Metal2/Via1; NWell and VDD tap stay off each device
    for lname in ("Metal2", "Via1", "Metal3"):
        assert c.shapes(_L(ly, lname)).is_empty(), f"{lname} drawn by us in {name}"
    devs = [i for i in c.each_inst() if ly.cell(i.cell_index).name.startswith("npn13G2")]
    assert len(devs) == len(cells.plan(cells.get(name)).hbts) >= 2
    nw = db.Region(c.shapes(_L(ly, "NWell")))
    act = db.Region(c.shapes(_L(ly, "Activ")))
    for i in devs:
        bb = i.bbox()
        assert (nw & db.Region(bb)).is_empty(), "NWell over a device"
        mid = db.Region(db.Box(bb.left, H // 2 - nm(r.tap_hw), bb.right, H // 2 + nm(r.tap_hw)))
        assert (act & mid).is_empty(), "VDD tap under a device"
