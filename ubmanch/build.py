"""Build the cells' layouts from their plans: `python -m ubmanch.build [cell ...]`.

Writes build/gds/<cell>.gds per cell and build/gds/ubmanch.gds with them all (built cells only;
a planned cell with a plan is drawn to build/gds/<cell>.gds when named).
"""
import sys
import time
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from . import cells as table
from .geom import DBU
from .matrix import Drawer

BUILD = table.ROOT / "build"
GDS = BUILD / "gds"


def draw(cell, layout=None, plan=None):
    """Draw one cell into `layout` (new if None); return (layout, cell, drawer)."""
    ly = layout or db.Layout()
    ly.dbu = DBU
    d = Drawer(plan or table.plan(cell))
    c = d.draw(ly)
    return ly, c, d


def write(layout, path):
    """GDS of plain geometry: no PCell context, so a reader (the kit DRC/LVS klayout among
    them) sees the kit npn13G2 exactly as placed and never re-runs the kit's PCell code."""
    opt = db.SaveLayoutOptions()
    opt.write_context_info = False
    layout.write(str(path), opt)


@lru_cache(None)
def hbt_zones(name) -> tuple:
    """((column, x0, x1) nm) of the HBT zones of a cell as its generator places them (matrix.Drawer.zones:
    the open-frame x ranges where the middle VDD rail is replaced by the bypass); () for MOS-only cells."""
    _, _, d = draw(table.get(name))
    return tuple((q.col, x0, x1) for q, x0, x1 in sorted(d.zones, key=lambda z: z[1]))


def gds_path(name) -> Path:
    return GDS / f"{name}.gds"


def build(names=None, quiet=False):
    GDS.mkdir(parents=True, exist_ok=True)
    todo = [c for c in table.cells() if not names or c.name in names]
    # a planned cell named on the command line is drawn too, if it has a plan (not added to ubmanch.gds)
    for c in table.cells(built_only=False):
        if names and c.name in names and not c.built:
            ly, cell, d = draw(c)
            write(ly, gds_path(c.name))
            if not quiet:
                print(f"[cells] {c.name:18s} {d.width * DBU:5.2f} x {d.H * DBU:4.2f} um  ({d.p.sites} sites)  "
                      f"drawn, not built: {c.planned}", flush=True)
    lib = db.Layout()
    lib.dbu = DBU
    for c in todo:
        t0 = time.time()
        ly, cell, d = draw(c)
        write(ly, gds_path(c.name))
        lib.read(str(gds_path(c.name)))
        if not quiet:
            w = d.width * DBU
            print(f"[cells] {c.name:18s} {w:5.2f} x {d.H*DBU:4.2f} um  ({d.p.sites} sites)  {time.time()-t0:4.1f} s", flush=True)
    if todo:
        write(lib, GDS / "ubmanch.gds")
    for c in table.cells(built_only=False):
        if not c.built and not quiet and not names:
            print(f"[cells] {c.name:18s} skipped: {c.planned}")
    return todo


if __name__ == "__main__":
    build(sys.argv[1:])
