"""The double-height template: size, site, rails, wells and pins as the brief fixes them.

Cells with HBT zones (the BiCMOS cells, issue #7): the generator (build.hbt_zones, from
matrix.Drawer.zones) declares where a kit npn13G2 stands. Only there may the middle rail
be open, and VDD must still run as one Metal1 piece from edge to edge (the bypass round the
device). Metal2/Via1 exist only as the kit PCell's own (its emitter plate), geometry equal
to the kit PCell placed afresh, inside a declared zone. For every other cell the zones are
empty and each check is the one it always was: full rails, no Metal2/Via1 at all.
"""
from functools import lru_cache

import klayout.db as db
import pytest

from conftest import built_cells
from ubmanch import build, faults, kit, npn, template
from ubmanch.geom import nm


def _load(name, gds=None):
    ly = db.Layout()
    ly.read(str(gds or build.gds_path(name)))
    return ly, ly.cell(name)


def _reg(ly, c, layer):
    return db.Region(c.begin_shapes_rec(ly.layer(*kit.layer(layer))))


def _zones(name, H):
    """The declared HBT zones, full height (empty for MOS-only cells)."""
    return db.Region([db.Box(x0, 0, x1, H) for _, x0, x1 in build.hbt_zones(name)])


def test_template_is_two_kit_rows():
    t = template.Template()
    w, h = kit.core_site()
    assert t.height == pytest.approx(2 * h) and t.height == pytest.approx(7.56)
    assert t.site_w == pytest.approx(w) == pytest.approx(0.48)


def frame_problems(ly, c, name):
    t = template.Template()
    r = t.row
    bad = []
    bnd = c.bbox_per_layer(ly.layer(*kit.layer("prBoundary.boundary")))
    H = nm(t.height)
    assert bnd.height() == H and bnd.left == 0 and bnd.bottom == 0
    assert bnd.width() % nm(t.site_w) == 0, "width is not a whole number of sites"
    W = bnd.width()
    m1 = _reg(ly, c, "Metal1").merged()
    hw = nm(r.rail_hw)
    zones = _zones(name, H)
    for y in (0, H // 2, H):   # full-width rails, exactly the kit's width, on both outer edges and the middle
        open_ok = zones if y == H // 2 else db.Region()      # the middle rail may stop only inside a declared zone
        rail = db.Region(db.Box(0, y - hw, W, y + hw))
        gap = (rail - m1) - open_ok
        if not gap.is_empty():
            bad.append(f"rail at y={y} incomplete at {gap.bbox()}")
        band = db.Region(db.Box(0, y - hw - 1, W, y + hw + 1)) - open_ok
        if (m1 & band).bbox().height() < 2 * hw:
            bad.append(f"rail at y={y} narrower than the kit's")
    s = nm(t.site_w)
    for x0, x1 in ((0, s), (W - s, W)):     # every rail whole at both cell edges (abutment)
        for y in (0, H // 2, H):
            if not (db.Region(db.Box(x0, y - hw, x1, y + hw)) - m1).is_empty():
                bad.append(f"rail at y={y} missing at the edge x={x0}..{x1}")
    # VDD: one Metal1 piece from the left edge to the right edge, carrying the VDD label
    left = m1.interacting(db.Region(db.Box(0, H // 2 - 1, 1, H // 2 + 1)))
    piece = left.interacting(db.Region(db.Box(W - 1, H // 2 - 1, W, H // 2 + 1)))
    if piece.is_empty():
        bad.append("VDD is not one Metal1 piece from edge to edge")
    labels = {}
    for s_ in c.shapes(ly.layer(*kit.layer("Metal1.text"))).each():
        labels.setdefault(s_.text.string, []).append(db.Point(s_.text.x, s_.text.y))
    assert sorted(p.y for p in labels["VSS"]) == [0, H] and [p.y for p in labels["VDD"]] == [H // 2], \
        "VSS outer, VDD middle"
    if not any(p.inside(labels["VDD"][0]) for p in piece.each()):
        bad.append("the VDD label is not on the edge-to-edge VDD piece")
    nw = _reg(ly, c, "NWell")
    assert nw.bbox().bottom == nm(r.nw_lo) and nw.bbox().top == H - nm(r.nw_lo)
    # each declared zone holds one kit npn13G2 per Q column that declares it (a pair of columns
    # shares one zone), and no device stands outside a zone
    devs = [i for i in c.each_inst() if ly.cell(i.cell_index).name.startswith(npn.PCELL)]
    cols = {}
    for q, x0, x1 in build.hbt_zones(name):
        cols.setdefault((x0, x1), []).append(q)
    for (x0, x1), qs in cols.items():
        inside = [i for i in devs if x0 <= i.bbox().left and i.bbox().right <= x1]
        if len(inside) != len(qs):
            bad.append(f"HBT zone {x0}..{x1} ({', '.join(qs)}): {len(inside)} npn13G2 devices")
    for i in devs:
        if not any(x0 <= i.bbox().left and i.bbox().right <= x1 for _, x0, x1 in build.hbt_zones(name)):
            bad.append(f"npn13G2 at {i.bbox()} outside every declared HBT zone")
    return bad


@pytest.mark.parametrize("name", built_cells())
def test_cell_frame(built, name):
    ly, c = _load(name)
    assert frame_problems(ly, c, name) == []


@lru_cache(None)
def _kit_device():
    """(layout, {layer: Region}) of a kit npn13G2 placed afresh, in its own coordinates (the layout
    is returned with the regions and so kept alive: they read from it lazily)."""
    ly = db.Layout()
    dev = npn.place(ly)
    out = {}
    for n in ("Metal2", "Via1", "Metal3"):
        # by layer/datatype over every layer index: the PCell brings its own named layers
        lis = [li for li in ly.layer_indexes() if (ly.get_info(li).layer, ly.get_info(li).datatype) == kit.layer(n)]
        out[n] = db.Region()
        for li in lis:
            out[n] += db.Region(dev.begin_shapes_rec(li))
        out[n].merge()
    return ly, out


def metal_problems(ly, c, name):
    """Metal2, Via1, Metal3 anywhere in the hierarchy other than the kit PCell's own shapes."""
    zones = build.hbt_zones(name)
    devs = [i for i in c.each_inst() if ly.cell(i.cell_index).name.startswith(npn.PCELL)
            and any(x0 <= i.bbox().left and i.bbox().right <= x1 for _, x0, x1 in zones)]
    kit_dev = _kit_device()[1] if devs else {}
    bad = []
    for lname in ("Metal2", "Via1", "Metal3"):
        want = db.Region()
        for i in devs:
            want += kit_dev[lname].transformed(i.cplx_trans)
        got = _reg(ly, c, lname).merged()
        if not (got ^ want.merged()).is_empty():
            bad.append(f"{lname} drawn inside {name} other than the kit npn13G2's own at {(got ^ want).bbox()}")
    return bad


@pytest.mark.parametrize("name", built_cells())
def test_pins_metal1_on_grid_and_no_metal2(built, name):
    ly, c = _load(name)
    assert metal_problems(ly, c, name) == []
    pins = _reg(ly, c, "Metal1.pin")
    W = c.bbox_per_layer(ly.layer(*kit.layer("prBoundary.boundary"))).width()
    for s in c.shapes(ly.layer(*kit.layer("Metal1.text"))).each():
        net = s.text.string
        if net in ("VDD", "VSS"):
            continue
        pt = db.Point(s.text.x, s.text.y)
        # the pin shape under the label (a bbox alone would also take a VDD bypass round an HBT)
        pin = [p for p in pins.each() if p.inside(pt)]
        assert pin, f"label {net} not on a Metal1 pin shape"
        bad = access_problem(name, net, pin[0].bbox(), W)
        assert not bad, bad


def access_problem(name, net, box, width):
    """'' when the pin shape has the template's number of on-grid access points."""
    n = len(template.access_points(box, width))
    return "" if n >= template.MIN_ACCESS_POINTS else f"{name} pin {net}: {n} on-grid access points"


@pytest.mark.parametrize("pitches, nms, points", [(0, 0, 1), (1, -1, 1), (1, 0, 2)],
                         ids=["one", "one_nm_short_of_two", "two"])
def test_access_points_just_past(pitches, nms, points):
    """A pin exactly one Via1 wide on a Metal2 x track, reaching one Metal1 y track (one access
    point, refused), one y pitch less 1 nm further (still one) or a full y pitch further (two, kept)."""
    offx, px = kit.tracks()[("Metal2", "X")]
    offy, py = kit.tracks()[("Metal1", "Y")]
    side = (nm(kit.rule("V1_a")) + 2 * nm(kit.rule("V1_c"))) // 2
    end = nm(kit.rule("V1_a")) // 2 + nm(kit.rule("V1_c1"))
    x, y = nm(offx) + nm(px), nm(offy) + 4 * nm(py)
    top = y + end + pitches * nm(py) + nms
    box = db.Box(x - side, y - end, x + side, top)
    W = 10 * nm(px)
    assert len(template.access_points(box, W)) == points
    assert bool(access_problem("synthetic", "A", box, W)) == (points < template.MIN_ACCESS_POINTS)
    assert not template.access_points(db.Box(x - side + 1, y - end, x + side, top), W), \
        "a pin 1 nm narrower than a Via1 with its enclosure still counted an access point"


HBT = [n for n in built_cells() if build.hbt_zones(n)]


def test_hbt_cells_are_checked():
    assert HBT, "no built cell with an HBT zone: the zone checks below test nothing"


@pytest.mark.parametrize("fault, check, words", [
    (faults.rail_gap, frame_problems, "rail at y=3780 incomplete"),
    (faults.cut_bypass, frame_problems, "VDD is not one Metal1 piece"),
    (faults.metal2_outside_pcell, metal_problems, "Metal2 drawn inside"),
    (faults.metal2_in_pcell, metal_problems, "Metal2 drawn inside"),
], ids=["rail_gap_outside_zone", "bypass_cut", "metal2_outside_pcell", "metal2_inside_pcell"])
@pytest.mark.parametrize("name", HBT)
def test_hbt_faults_are_caught(tmp_path, name, fault, check, words):
    gds = tmp_path / f"{name}.gds"
    what = fault(name, gds)
    ly, c = _load(name, gds)
    found = check(ly, c, name)
    assert any(words in p for p in found), f"{what}: not caught ({found})"
