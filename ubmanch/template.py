"""The double-height template, fixed once for every cell.

A cell is two kit rows: the bottom half is a kit row in R0 (VSS at y=0, VDD at
3.78), the top half the same row mirrored (MX): VSS on both outer rails, one
shared VDD in the middle. Rail, tap, NWell and pSD edges are *measured* from a
kit filler cell, so our rows abut the kit's exactly.
"""
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from . import kit
from .geom import nm

KIT_ROW_CELL = "sg13g2_fill_1"   # the simplest kit cell that carries every row layer
MIN_ACCESS_POINTS = 2            # every signal pin reachable at two on-grid points (the brief)


def _boxes(cell, layout, name):
    li = layout.find_layer(*kit.layer(name))
    if li is None:
        return []
    return sorted((s.bbox() for s in cell.shapes(li).each()), key=lambda b: (b.bottom, b.left))


@dataclass(frozen=True)
class Row:
    """Edges of one kit row, in um, y measured from its VSS rail."""
    height: float
    site_w: float
    rail_hw: float        # Metal1 rail half width about the row edge
    tap_hw: float         # tap Activ half height about the row edge
    tap_pitch: float      # tap contact pitch
    tap_x0: float         # first tap contact centre
    psd_tap_hw: float     # pSD half height over the VSS tap
    psd_x_ovl: float      # pSD overhang past the cell's left/right edges
    psd_lo: float         # pSD over the PMOS: bottom ...
    psd_hi: float         # ... and top
    nw_lo: float          # NWell bottom
    nw_hi: float          # NWell top (past the VDD rail)
    nw_x_ovl: float       # NWell overhang past left/right edges


@lru_cache(None)
def kit_row() -> Row:
    ly = db.Layout()
    ly.read(str(kit.kit_file(kit.STD_GDS)))
    c = ly.cell(KIT_ROW_CELL)
    if c is None:
        raise kit.KitError(f"{KIT_ROW_CELL} not in {kit.STD_GDS}")
    u = ly.dbu
    bnd = _boxes(c, ly, "prBoundary.boundary")[0]
    rail = _boxes(c, ly, "Metal1")[0]
    tap = _boxes(c, ly, "Activ")[0]
    conts = _boxes(c, ly, "Cont")
    psd = _boxes(c, ly, "pSD")
    nw = _boxes(c, ly, "NWell")[0]
    w = bnd.width() * u
    return Row(
        height=bnd.height() * u, site_w=w,
        rail_hw=rail.top * u, tap_hw=tap.top * u,
        tap_pitch=w, tap_x0=conts[0].center().x * u,
        psd_tap_hw=psd[0].top * u, psd_x_ovl=-psd[0].left * u,
        psd_lo=psd[1].bottom * u, psd_hi=psd[1].top * u,
        nw_lo=nw.bottom * u, nw_hi=nw.top * u, nw_x_ovl=-nw.left * u,
    )


class Template:
    """Double-height frame: rails, taps, wells, implants and the device bands.

    y is in um from the bottom VSS rail; half=0 is the bottom (R0) row, half=1
    the top (MX) row. `band(half, kind)` gives the y span allowed for Activ.
    """

    def __init__(self):
        r = kit_row()
        self.row = r
        self.site_w, self.row_h = kit.core_site()
        if abs(self.row_h - r.height) > 1e-6:
            raise kit.KitError("kit row cell height differs from CoreSite height")
        self.height = 2 * self.row_h
        g = kit.rule
        # NMOS Activ: clear of the VSS tap (Act.b), its gate end cap clear of
        # the tap (Gat.c + Gat.d), its gate clear of the tap's pSD (pSD.j), and
        # clear of the NWell (NW.d) and the PMOS pSD (pSD.j)
        self.n_lo = max(r.tap_hw + g("Act_b"), r.tap_hw + g("Gat_d") + g("Gat_c"),
                        r.psd_tap_hw + g("pSD_j"))
        self.n_hi = min(r.nw_lo - g("NW_d"), r.psd_lo - g("pSD_j"))
        # PMOS Activ: inside the NWell (NW.c), its gate inside pSD (pSD.i), its
        # end cap clear of the VDD tap (Gat.c + Gat.d)
        self.p_lo = max(r.nw_lo + g("NW_c"), r.psd_lo + g("pSD_i"))
        self.p_hi = min(r.psd_hi - g("pSD_c"), r.psd_hi - g("pSD_i"),
                        r.height - r.tap_hw - g("Gat_d") - g("Gat_c"))
        # Activ margin to the cell's left/right edge: half the Activ space, and
        # the PMOS inside the template's pSD overhang (pSD.c)
        self.act_edge = max(g("Act_b") / 2, g("pSD_c") - r.psd_x_ovl)

    def y(self, half: int, y_in_row: float) -> float:
        """Row-local y (from that half's VSS rail) to cell y."""
        return y_in_row if half == 0 else self.height - y_in_row

    def m1_tracks_y(self):
        off, pitch = kit.tracks()[("Metal1", "Y")]
        n = int(round(self.height / pitch))
        return [round(off + i * pitch, 4) for i in range(n + 1)]

    def m2_tracks_x(self, width):
        off, pitch = kit.tracks()[("Metal2", "X")]
        n = int(round(width / pitch))
        return [round(off + i * pitch, 4) for i in range(n + 1)]


def access_points(box, width):
    """[(x, y)] on-grid access points (nm) of a Metal1 pin shape `box` in a cell `width` nm wide:
    Metal2 x tracks inside the cell crossing Metal1 y tracks where a Via1 lies fully on the pin,
    with its side enclosure across the pin and its Metal1 end cap along it."""
    offx, px = kit.tracks()[("Metal2", "X")]
    offy, py = kit.tracks()[("Metal1", "Y")]
    side = (nm(kit.rule("V1_a")) + 2 * nm(kit.rule("V1_c"))) // 2
    end = nm(kit.rule("V1_a")) // 2 + nm(kit.rule("V1_c1"))
    xs = [x for x in range(nm(offx), width + 1, nm(px)) if 0 < x < width and box.left <= x - side and x + side <= box.right]
    ys = [y for y in range(nm(offy), box.top + 1, nm(py)) if box.bottom <= y - end and y + end <= box.top]
    return [(x, y) for x in xs for y in ys]
