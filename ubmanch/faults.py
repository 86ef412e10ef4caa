"""Damaged copies of a cell, for proving that each check can fail.

Each function draws the cell from its plan, damages it the way a careless edit
would, and writes the GDS to `out`. Returns a one-line description.
"""
import klayout.db as db

from . import cells as table
from . import kit
from .build import draw, write
from .geom import area_rule, grid, rule


def _layer(ly, name):
    return ly.layer(*kit.layer(name))


def metal1_island(name, out, gap=None, width=None, height=None):
    """A Metal1 island `gap` beside a signal pin, `width` wide and `height` tall, where no other
    Metal1 lies within M1.b of it. Defaults are the kit's limits themselves (gap M1.b, width
    M1.a, the least height on the grid that meets the M1.d area), so a default island is legal."""
    ly, cell, d = draw(table.get(name))
    g = grid()
    gap = rule("M1_b") if gap is None else gap
    width = rule("M1_a") if width is None else width
    height = height or -(-area_rule("M1_d") // (width * g)) * g    # area rounded up to the grid
    m1 = _layer(ly, "Metal1")
    metal = db.Region(cell.begin_shapes_rec(m1)).merged()
    for net, x, y in [l for l in d.labels if l[0] not in ("VDD", "VSS")]:
        for pin in [b for n, b in d.m1 if n == net and b.contains(db.Point(x, y))]:
            for side in (1, -1):
                edge = pin.right + gap if side > 0 else pin.left - gap - width
                island = db.Box(edge, y - height // 2, edge + width, y - height // 2 + height)
                if not (pin.bottom <= island.bottom and island.top <= pin.top):
                    continue                # the pin must face the whole island, so the gap is exact
                # M1.e/M1.f widen the space only over a parallel run of 1 um or more: M1.b suffices here
                halo = db.Region(island.enlarged(rule("M1_b"), rule("M1_b")))
                if ((metal & halo) - db.Region(pin)).is_empty():    # only the pin itself is near
                    cell.shapes(m1).insert(island)
                    write(ly, out)
                    return (f"Metal1 island {width} x {height} nm, {gap} nm "
                            f"{'right' if side > 0 else 'left'} of pin {net}")
    raise ValueError(f"{name}: no signal pin has room for a Metal1 island beside it")


def spacing_cut(name, out, gap=None):
    """A Metal1 island `gap` from a signal pin: by default one grid step inside M1.b."""
    return metal1_island(name, out, gap=rule("M1_b") - grid() if gap is None else gap)


def remove_contact(name, out):
    """The only contact of an input's gate pad deleted."""
    ly, cell, d = draw(table.get(name))
    net, box = d.pad_boxes[0]
    shapes = cell.shapes(_layer(ly, "Cont"))
    hit = [s for s in shapes.each() if s.bbox() == box]
    assert len(hit) == 1, "pad contact not found"
    shapes.erase(hit[0])
    ly.write(str(out))
    return f"gate pad contact of {net} removed"


def swap_inputs(name, out, a=None, b=None):
    """Two input labels exchanged in the layout (the cell must be asymmetric in them)."""
    c = table.get(name)
    a, b = a or c.inputs[0], b or c.inputs[-1]
    ly, cell, d = draw(c)
    lt = _layer(ly, "Metal1.text")
    for s in list(cell.shapes(lt).each()):
        t = s.text
        if t.string in (a, b):
            s.text = db.Text(b if t.string == a else a, t.trans)
    ly.write(str(out))
    return f"labels {a} and {b} swapped"


def cut_inner_node(name, out):
    """A Metal1 strap of an internal (non-pin) net cut through; else the output jumper's poly."""
    c = table.get(name)
    ly, cell, d = draw(c)
    inner = [(n, b) for n, b in d.strap_boxes if n not in c.pins]
    target = inner or [(n, b) for n, b in d.strap_boxes]
    net, seg = max(target, key=lambda nb: max(nb[1].width(), nb[1].height()))
    cx, cy = seg.center().x, seg.center().y
    cut = db.Box(cx - 100, seg.bottom - 10, cx + 100, seg.top + 10) if seg.width() > seg.height() \
        else db.Box(seg.left - 10, cy - 100, seg.right + 10, cy + 100)
    m1 = _layer(ly, "Metal1")
    reg = db.Region(cell.shapes(m1)) - db.Region(cut)
    cell.shapes(m1).clear()
    cell.shapes(m1).insert(reg)
    ly.write(str(out))
    return f"strap of {net} cut at ({cx/1000:.3f}, {cy/1000:.3f})"


def cut_hbt_emitter(name, out, hbt=None):
    """Our Metal1 that reaches an npn13G2's emitter cut away round its emitter Metal1 (the kit
    PCell itself untouched): the emitter is left on its own Metal1/Metal2 island."""
    from . import npn
    ly, cell, d = draw(table.get(name))
    q, tr = next((q, tr) for q, tr in d.hbt_places if hbt in (None, q.col))
    e = npn.footprint()["terminals"]["E"].transformed(tr)
    m1 = _layer(ly, "Metal1")
    reg = db.Region(cell.shapes(m1))
    hit = reg.interacting(db.Region(e))
    assert not hit.is_empty(), f"{q.col}: none of our Metal1 touches the emitter"
    reg -= db.Region(e.enlarged(rule("M1_b"), rule("M1_b")))
    cell.shapes(m1).clear()
    cell.shapes(m1).insert(reg)
    ly.write(str(out))
    return f"{q.col} emitter ({q.e}) Metal1 link cut"


def _hbt_cell(name):
    c = table.get(name)
    ly, cell, d = draw(c)
    if not d.zones:
        raise ValueError(f"{name}: no HBT zone")
    return ly, cell, d


def _cut_metal1(ly, cell, box):
    m1 = _layer(ly, "Metal1")
    reg = db.Region(cell.shapes(m1)) - db.Region(box)
    cell.shapes(m1).clear()
    cell.shapes(m1).insert(reg)


def metal2_outside_pcell(name, out):
    """A Metal2 box drawn by us (in the cell itself, not the kit PCell) over the first MOS segment."""
    ly, cell, d = _hbt_cell(name)
    a, b = d.segments()[0]
    box = db.Box(a + 500, 1000, a + 1500, 2000)
    cell.shapes(_layer(ly, "Metal2")).insert(box)
    write(ly, out)
    return f"Metal2 {box} drawn outside the npn13G2 PCell"


def metal2_in_pcell(name, out):
    """A Metal2 box added inside the device's cell: no longer the kit PCell as the kit draws it."""
    ly, cell, d = _hbt_cell(name)
    dev = next(ly.cell(i.cell_index) for i in cell.each_inst())
    box = dev.bbox_per_layer(_layer(ly, "Metal2"))
    dev.shapes(_layer(ly, "Metal2")).insert(db.Box(box.left, box.top, box.right, box.top + 300))
    write(ly, out)
    return f"Metal2 grown inside {dev.name}"


def rail_gap(name, out):
    """The middle VDD rail cut 0.2 um wide in the middle of the first MOS segment (outside every zone)."""
    ly, cell, d = _hbt_cell(name)
    a, b = d.segments()[0]
    x, H = (a + b) // 2, d.H
    _cut_metal1(ly, cell, db.Box(x - 100, H // 2 - 1000, x + 100, H // 2 + 1000))
    write(ly, out)
    return f"middle rail cut at x={x/1000:.3f} (zones {[(x0, x1) for _, x0, x1 in d.zones]})"


def cut_bypass(name, out):
    """The VDD bypass of the first HBT zone cut at the zone centre: VDD no longer one Metal1 piece."""
    ly, cell, d = _hbt_cell(name)
    _, x0, x1 = d.zones[0]
    bp = max((b for n, b in d.m1 if n == "VDD" and x0 <= b.left and b.right <= x1), key=lambda b: b.width())
    x = bp.center().x
    _cut_metal1(ly, cell, db.Box(x - 100, bp.bottom - 10, x + 100, bp.top + 10))
    write(ly, out)
    return f"bypass cut at x={x/1000:.3f}"
