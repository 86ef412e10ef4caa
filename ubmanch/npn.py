"""The kit's npn13G2 HBT placed by code, and how it sits in the double-height frame.

The device is the kit's own PCell (library SG13_dev, from the kit's
libs.tech/klayout/python), never redrawn: its Metal2 emitter plate, Activ
guard ring and TRANS/pSD marks are part of the device as the kit's LVS and DRC
know it.

Loading: the kit's `sg13g2_pycell_lib` imports `pya` and the namespace package
`cni`, which lives in the kit's pycell4klayout-api/source/python. Both folders
go to the front of sys.path, and `load()` refuses to go on when `cni` resolves
anywhere else. This works in the project's .venv (klayout 0.30.8 wheel, which
ships `pya`) and in /opt/eda/bin/python alike; psutil is absent in both, which
only makes the lib print a warning (it is used for the lib's #ifdef process
names, none of which npn13G2_code uses).

    python -m ubmanch.npn            # geometry report of one Nx=1 device
    python -m ubmanch.npn --drc DIR  # also kit DRC of the device in three frames
"""
import os
import sys
import tempfile
from functools import lru_cache

import klayout.db as db

from . import kit
from .geom import nm, rule, snap
from .template import Template

PY_DIR = "libs.tech/klayout/python"
CNI_DIR = "libs.tech/klayout/python/pycell4klayout-api/source/python"
LIB = "SG13_dev"
PCELL = "npn13G2"
DEFAULTS = {"Nx": 1, "le": "0.9u", "we": "0.07u"}   # the PCell's own defaults, stated


@lru_cache(None)
def load():
    """Register the kit's PCell library; return it. Fails if `cni` is not the kit's."""
    py, cni_dir = str(kit.kit_file(PY_DIR)), str(kit.kit_file(CNI_DIR))
    for p in (cni_dir, py):
        if p not in sys.path:
            sys.path.insert(0, p)
    import cni  # noqa: E402  (namespace package: no __init__, check its path)
    where = [os.path.realpath(p) for p in cni.__path__]
    if where != [os.path.realpath(os.path.join(cni_dir, "cni"))]:
        raise kit.KitError(f"`cni` resolves to {where}, not the kit's {cni_dir}/cni")
    # the kit lib preprocesses each PCell module into <tempdir>/<module>_pre.py and deletes it
    # again: processes importing it at once (pytest -n, kit runs) race on those names, so
    # this import gets a temp dir of its own
    old = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="ubm_pycell_") as own:
        tempfile.tempdir = own
        try:
            import sg13g2_pycell_lib  # noqa: F401,E402  (registers SG13_dev on import)
        finally:
            tempfile.tempdir = old
    lib = db.Library.library_by_name(LIB)
    if lib is None or PCELL not in lib.layout().pcell_names():
        raise kit.KitError(f"kit PCell library {LIB} did not register {PCELL}")
    return lib


def place(layout: db.Layout, nx: int = 1, **params) -> db.Cell:
    """A variant cell of the kit's npn13G2 PCell in `layout` (origin = the emitter centre)."""
    load()
    layout.technology_name = "sg13g2"
    p = dict(DEFAULTS, Nx=nx)
    p.update(params)
    c = layout.create_cell(PCELL, LIB, p)
    if c is None:
        raise kit.KitError(f"{LIB}.{PCELL} could not be instantiated with {p}")
    return c


def _merged(layout, cell, name):
    li = layout.find_layer(*kit.layer(name))
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


LAYERS = ("Activ", "Activ.mask", "pSD", "nSD.block", "TRANS", "EmWind", "HeatTrans",
          "Cont", "Metal1", "Via1", "Metal2", "Metal1.pin", "Metal2.pin", "NWell", "nBuLay")


def geometry(nx: int = 1) -> dict:
    """Bounding box and per-layer merged boxes (um, device origin) plus the terminal labels."""
    ly = db.Layout()
    c = place(ly, nx)
    u = ly.dbu
    out = {"bbox": c.bbox().to_dtype(u), "layers": {}, "labels": {}}
    for name in LAYERS:
        try:
            r = _merged(ly, c, name)
        except kit.KitError:
            continue
        if not r.is_empty():
            out["layers"][name] = [p.bbox().to_dtype(u) for p in r.each()]
    for li in ly.layer_indexes():
        for it in c.begin_shapes_rec(li).each():
            s = it.shape()
            if s.is_text() and s.text.string in ("C", "B", "E"):
                t = s.text.trans.disp
                out["labels"][s.text.string] = (t.x * u, t.y * u)
    # the Metal1 island under each label: the terminal's Metal1
    m1 = _merged(ly, c, "Metal1")
    out["terminals"] = {}
    for term, (x, y) in out["labels"].items():
        pt = db.Point(nm(x), nm(y))
        for p in m1.each():
            if p.inside(pt) or p.bbox().contains(pt):
                out["terminals"][term] = p.bbox().to_dtype(u)
    return out


def origin_in_frame(nx: int = 1):
    """Device origin y (um) that centres its bbox between the outer VSS rails."""
    g = geometry(nx)
    t = Template()
    mid = (g["bbox"].bottom + g["bbox"].top) / 2
    return round((t.height / 2 - mid) / kit.dbu_grid()) * kit.dbu_grid()


def frame_report(nx: int = 1) -> dict:
    """Where the centred device's layers fall against the template's middle row edge."""
    t, r = Template(), Template().row
    g = geometry(nx)
    oy = origin_in_frame(nx)
    H = t.height
    shift = lambda b: (round(b.bottom + oy, 3), round(b.top + oy, 3))  # noqa: E731
    mid = {
        "VDD rail Metal1": (H / 2 - r.rail_hw, H / 2 + r.rail_hw),
        "VDD tap Activ": (H / 2 - r.tap_hw, H / 2 + r.tap_hw),
        "NWell": (r.nw_lo, H - r.nw_lo),
        "PMOS pSD (both halves)": (r.psd_lo, H - r.psd_lo),
        "VSS rail inner edges": (r.rail_hw, H - r.rail_hw),
    }
    dev = {"bbox": shift(g["bbox"])}
    for term, b in g["terminals"].items():
        dev[f"Metal1 {term}"] = shift(b)
    for name in ("Metal2", "TRANS", "Activ", "pSD"):
        bs = g["layers"].get(name, [])
        if bs:
            dev[name] = (round(min(b.bottom for b in bs) + oy, 3), round(max(b.top for b in bs) + oy, 3))
    clash = {}
    for dn, (a, b) in dev.items():
        for mn, (c, d) in mid.items():
            if mn.startswith("VSS"):
                continue
            if a < d and c < b:
                clash.setdefault(dn, []).append(mn)
    return {"origin_y": oy, "device_y": dev, "frame_y": mid, "overlaps": clash,
            "fits_between_vss_rails": dev["bbox"][0] >= mid["VSS rail inner edges"][0] - 1e-9
            and dev["bbox"][1] <= mid["VSS rail inner edges"][1] + 1e-9}


# ---------------------------------------------------------------- the device in a cell

@lru_cache(None)
def footprint(nx: int = 1) -> dict:
    """The device in nm about its origin: bbox, Metal1 bbox, terminal Metal1 boxes, guard-ring inset."""
    g = geometry(nx)
    n = lambda b: db.Box(nm(b.left), nm(b.bottom), nm(b.right), nm(b.top))  # noqa: E731
    act = [n(b) for b in g["layers"]["Activ"]]
    bb = n(g["bbox"])
    m1 = db.Box()
    for b in g["terminals"].values():
        m1 += n(b)
    trans = [n(b) for b in g["layers"]["TRANS"]]
    return {"bbox": bb, "m1": m1, "terminals": {t: n(b) for t, b in g["terminals"].items()},
            "guard_inset": min(a.left for a in act) - bb.left,
            "trans_inset": min(t.left for t in trans) - bb.left}


def zone_margin(nx: int = 1) -> int:
    """Least distance (nm) from an HBT zone edge to the device bbox, so that whatever stands
    beyond the edge (our MOS columns, or any kit cell abutting there) is clear of the device:
    its n+ tap Activ running to the edge (pSD.d to the device's pSD, npnG2.d.N_Activ to its
    TRANS), its pSD overhang (pSD.b), and its NWell overhang (NW.f to the device's p+ guard
    ring, npnG2.d.NWell to its TRANS)."""
    r = Template().row
    fp = footprint(nx)
    guard, trans = fp["guard_inset"], fp["trans_inset"]
    return max(rule("pSD_d"), nm(r.psd_x_ovl) + rule("pSD_b"),
               nm(r.nw_x_ovl) + rule("NW_f") - guard,
               nm(kit.deck_rule("npnG2.d.N_Activ")) - trans,
               nm(r.nw_x_ovl) + nm(kit.deck_rule("npnG2.d.NWell")) - trans)


def origin_y_nm(H: int, mirror: bool, nx: int = 1) -> int:
    """Device origin y (nm) that centres its (possibly mirrored) bbox in a cell of height H."""
    b = footprint(nx)["bbox"]
    lo, hi = (-b.top, -b.bottom) if mirror else (b.bottom, b.top)
    return snap(H // 2 - (lo + hi) // 2)


# ---------------------------------------------------------------- DRC probe frames

def probe_cell(layout: db.Layout, variant: str, nx: int = 1, sites: int = None) -> db.Cell:
    """A test cell: one centred device in a double-height frame.

    variant "full": the template frame untouched (middle VDD rail, tap, NWell, PMOS pSD
        running through the device).
    variant "open": the middle rail, VDD tap, NWell and PMOS pSD left out over the
        whole cell width; the VSS rails and taps kept, their pSD grown to meet the
        device's pSD ring (a 'bipolar frame').
    variant "alone": the device with no frame at all (the kit device's own DRC).
    """
    t = Template()
    r = t.row
    dev = place(layout, nx)
    u = layout.dbu
    bw = dev.bbox().width()
    W = sites * nm(t.site_w) if sites else -(-(bw + 2 * nm(0.48)) // nm(t.site_w)) * nm(t.site_w)
    H = nm(t.height)
    top = layout.create_cell(f"probe_{variant}")
    ox = W // 2 - dev.bbox().center().x
    oy = nm(origin_in_frame(nx))
    top.insert(db.CellInstArray(dev.cell_index(), db.Trans(ox, oy)))
    if variant == "alone":
        return top
    L = lambda n: layout.layer(*kit.layer(n))  # noqa: E731
    rail, tap = nm(r.rail_hw), nm(r.tap_hw)
    ca, cc = rule("Cnt_a"), rule("Cnt_c")
    ys = (0, H) if variant == "open" else (0, H // 2, H)
    for y in ys:
        top.shapes(L("Metal1")).insert(db.Box(0, y - rail, W, y + rail))
        top.shapes(L("Activ")).insert(db.Box(0, y - tap, W, y + tap))
        x = nm(r.tap_x0)
        while x + ca // 2 + cc <= W:
            top.shapes(L("Cont")).insert(db.Box(x - ca // 2, y - ca // 2, x + ca // 2, y + ca // 2))
            x += nm(r.tap_pitch)
    psx, pst = nm(r.psd_x_ovl), nm(r.psd_tap_hw)
    if variant == "open":
        # the VSS tap pSD grown to meet the device's pSD ring (pSD.b forbids the 45 nm slot)
        db_ = dev.bbox().moved(ox, oy)
        lo, hi = db_.bottom, H - db_.top
        top.shapes(L("pSD")).insert(db.Box(-psx, -pst, W + psx, max(pst, lo)))
        top.shapes(L("pSD")).insert(db.Box(-psx, H - max(pst, hi), W + psx, H + pst))
    else:
        for y in (0, H):
            top.shapes(L("pSD")).insert(db.Box(-psx, y - pst, W + psx, y + pst))
    if variant == "full":
        for half in (0, 1):
            a = nm(r.psd_lo) if half == 0 else H - nm(r.psd_hi)
            b = nm(r.psd_hi) if half == 0 else H - nm(r.psd_lo)
            top.shapes(L("pSD")).insert(db.Box(-psx, a, W + psx, b))
        nwx = nm(r.nw_x_ovl)
        top.shapes(L("NWell")).insert(db.Box(-nwx, nm(r.nw_lo), W + nwx, H - nm(r.nw_lo)))
    top.shapes(L("prBoundary.boundary")).insert(db.Box(0, 0, W, H))
    return top


def drc_probe(run_dir, nx: int = 1, variants=("alone", "full", "open")) -> dict:
    """Kit DRC of the device alone, in the full template frame and in the open frame."""
    from . import drc
    os.makedirs(run_dir, exist_ok=True)
    out = {}
    for variant in variants:
        ly = db.Layout()
        ly.dbu = 0.001
        top = probe_cell(ly, variant, nx)
        gds = os.path.join(run_dir, f"probe_{variant}.gds")
        ly.write(gds)
        out[variant] = dict(drc.run(gds, top.name, os.path.join(run_dir, variant)))
    return out


def _fmt(b):
    return f"({b.left:.3f}, {b.bottom:.3f}; {b.right:.3f}, {b.top:.3f})"


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--nx", type=int, default=1)
    ap.add_argument("--drc", metavar="DIR")
    a = ap.parse_args(argv)
    g = geometry(a.nx)
    b = g["bbox"]
    print(f"npn13G2 Nx={a.nx}: bbox {_fmt(b)} = {b.width():.3f} x {b.height():.3f} um")
    for name, bs in g["layers"].items():
        print(f"  {name:11s} " + "  ".join(_fmt(x) for x in bs))
    for term, tb in g["terminals"].items():
        print(f"  terminal {term}: Metal1 {_fmt(tb)}")
    f = frame_report(a.nx)
    print(f"centred in the 7.56 frame: origin y = {f['origin_y']:.3f}; fits between VSS rails: "
          f"{f['fits_between_vss_rails']}")
    for k, v in f["device_y"].items():
        print(f"  device {k:12s} y {v[0]:.3f} .. {v[1]:.3f}  overlaps: {', '.join(f['overlaps'].get(k, [])) or '-'}")
    for k, v in f["frame_y"].items():
        print(f"  frame  {k:22s} y {v[0]:.3f} .. {v[1]:.3f}")
    if a.drc:
        for variant, counts in drc_probe(a.drc, a.nx).items():
            print(f"kit DRC, {variant}: {sum(counts.values())} errors {dict(sorted(counts.items()))}")


if __name__ == "__main__":
    main()
