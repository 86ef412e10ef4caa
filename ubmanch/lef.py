"""LEF view: SITE ubm_dh and one MACRO per cell, read back from the built GDS.

Pins are the Metal1 pin shapes (8/2) under each label; VDD/VSS are the rails
(USE POWER/GROUND, SHAPE ABUTMENT; in a cell with HBT zones VDD is the rail pieces and
the bypass round each device, as drawn); every other Metal1 is OBS, the middle-rail band
over each HBT zone is OBS on Metal1, and Metal2/Via1 of a kit device (the npn13G2
emitter plate) are OBS on Metal2/Via1.
`python -m ubmanch.lef` writes views/ubmanch.lef.
"""
import re
import sys
from pathlib import Path

import klayout.db as db

from . import cells as table
from . import kit
from .build import gds_path, hbt_zones
from .geom import nm
from .template import Template

VIEWS = table.ROOT / "views"
SITE = "ubm_dh"


def _f(nm_value):
    return f"{nm_value / 1000:.3f}".rstrip("0").rstrip(".") if nm_value % 1000 else f"{nm_value // 1000}"


def _rects(region):
    out = []
    for p in region.merged().decompose_trapezoids_to_region().each():
        b = p.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def read_cell(name, gds=None):
    """{'width','height','pins': {net: [rect]}, 'obs': {layer: [rect]}} from a built cell."""
    path = Path(gds or gds_path(name))
    if not path.exists():       # views read the drawn cell: name it and the step that draws it
        raise FileNotFoundError(f"{name}: no layout at {path} (run `make cells` first)")
    ly = db.Layout()
    ly.read(str(path))
    c = ly.cell(name)
    if c is None:
        raise ValueError(f"{name}: not in {gds or gds_path(name)}")
    L = lambda n: ly.layer(*kit.layer(n))
    bnd = c.bbox_per_layer(L("prBoundary.boundary"))
    m1 = db.Region(c.begin_shapes_rec(L("Metal1"))).merged()
    pin_reg = db.Region(c.begin_shapes_rec(L("Metal1.pin"))).merged()
    pins = {}
    for s in c.begin_shapes_rec(L("Metal1.text")).each():
        t = s.shape().text.transformed(s.trans())
        pt = db.Point(t.x, t.y)
        # the shape the label is on; a bbox only as a fallback (a VDD bypass round an HBT has a bbox
        # that holds other pins' labels)
        hit = [p for p in pin_reg.each() if p.inside(pt)] or [p for p in pin_reg.each() if p.bbox().contains(pt)]
        if not hit:
            raise ValueError(f"{name}: label {t.string} is not on a Metal1 pin shape")
        pins.setdefault(t.string, db.Region()).insert(hit[0])
    # HBT zones (from the generator): the band where the middle rail would run is blocked on
    # Metal1 over the whole zone, so no tool takes a straight VDD followpin or a wire across the
    # device (only the bypass, a VDD pin shape, is left open there)
    H, hw = bnd.height(), nm(Template().row.rail_hw)
    zones = db.Region([db.Box(x0, H // 2 - hw, x1, H // 2 + hw) for _, x0, x1 in hbt_zones(name)])
    obs = {"Metal1": _rects((m1 + zones) - pin_reg)}
    # Metal2 and Via1 come only from the kit npn13G2 PCell (emitter plate): blocked as drawn
    for layer in ("Via1", "Metal2"):
        r = db.Region(c.begin_shapes_rec(L(layer)))
        if not r.is_empty():
            obs[layer] = _rects(r)
    return {"width": bnd.width(), "height": bnd.height(),
            "pins": {n: _rects(r) for n, r in pins.items()}, "obs": obs}


def macro(cell, view):
    W, H = view["width"], view["height"]
    out = [f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
           f"  SIZE {_f(W)} BY {_f(H)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for pin in cell.pins:
        if pin not in view["pins"]:
            raise ValueError(f"{cell.name}: pin {pin} has no shape in the layout")
        if pin in table.SUPPLIES:
            use = "POWER" if pin == "VDD" else "GROUND"
            head = ["    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;"]
        else:
            d = "OUTPUT" if pin in cell.outputs else "INPUT"
            head = [f"    DIRECTION {d} ;", "    USE CLOCK ;" if pin == cell.clock else "    USE SIGNAL ;"]
        out += [f"  PIN {pin}"] + head + ["    PORT", "      LAYER Metal1 ;"]
        out += [f"        RECT {_f(a)} {_f(b)} {_f(c)} {_f(d)} ;" for a, b, c, d in view["pins"][pin]]
        out += ["    END", f"  END {pin}"]
    out.append("  OBS")
    for layer, rects in view["obs"].items():
        out.append(f"    LAYER {layer} ;")
        out += [f"      RECT {_f(a)} {_f(b)} {_f(c)} {_f(d)} ;" for a, b, c, d in rects]
    out += ["  END", f"END {cell.name}", ""]
    return "\n".join(out)


def library(names=None):
    t = Template()
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"SITE {SITE}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {t.site_w:.2f} BY {t.height:.2f} ;", f"END {SITE}", ""]
    body = [macro(c, read_cell(c.name)) for c in table.cells() if not names or c.name in names]
    return "\n".join(head) + "\n" + "\n".join(body) + "END LIBRARY\n"


def parse(text):
    """{macro: {pin: [(x0,y0,x1,y1) um]}} from a LEF, for the checks."""
    out = {}
    for m in re.finditer(r"MACRO (\S+)(.*?)END \1", text, re.S):
        pins = {}
        for p in re.finditer(r"PIN (\S+)(.*?)END \1", m.group(2), re.S):
            pins[p.group(1)] = [tuple(float(v) for v in r.groups())
                                for r in re.finditer(r"RECT ([\d.-]+) ([\d.-]+) ([\d.-]+) ([\d.-]+)", p.group(2))]
        out[m.group(1)] = pins
    return out


def pin_mismatches(lef_text, name, gds=None):
    """Where the LEF pins of `name` and the GDS pin shapes disagree: [] when every LEF
    pin rectangle lies inside a drawn pin shape of the same label and vice versa."""
    lef = parse(lef_text).get(name)
    if lef is None:
        return [f"{name}: no MACRO in the LEF"]
    gds = read_cell(name, gds)["pins"]
    bad = []
    for pin in sorted(set(lef) | set(gds)):
        a = db.Region([db.Box(*(int(round(v * 1000)) for v in r)) for r in lef.get(pin, [])])
        b = db.Region([db.Box(*r) for r in gds.get(pin, [])])
        if not (a - b).is_empty():
            bad.append(f"{name} pin {pin}: LEF shape outside the drawn pin at {(a - b).bbox()}")
        if not (b - a).is_empty():
            bad.append(f"{name} pin {pin}: drawn pin not covered by the LEF at {(b - a).bbox()}")
    return bad


def write(path=None):
    path = Path(path or VIEWS / "ubmanch.lef")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library())
    return path


if __name__ == "__main__":
    print(f"[views] {write(*sys.argv[1:])}")
