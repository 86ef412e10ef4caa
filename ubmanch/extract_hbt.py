"""Magic extraction of cells holding the kit's npn13G2 PCell (BiCMOS cells, issue #7).

Route chosen (of: fixing Magic's run, mapping its output, or splicing in the kit KLayout LVS
extraction): fix Magic's run in two Tcl steps and rewrite its device line; no second extractor.
What Magic does with the PCell as is, and why each step:
- the kit tech (ihp-sg13g2.tech) declares `gec`, the npn13G2 emitter window, as an active
  type but leaves it out of its `contact` section, so the emitter never reaches the Metal1 /
  Metal2 plate above it (Magic's device line has a private emitter node, no element on it).
  We repaint `gec` as `nec` in the PCell's cell: the emitter/Metal1 contact the same tech does
  define (for npn13G2L, same layers otherwise); Magic then reports the device as `npn13g2l`.
- hierarchical extraction with extresist leaves nets that meet only inside the PCell (the base
  reached from two sides) as unconnected pieces, so the cell is flattened before extraction.
- Magic writes `npn13g2l le=70n we=0.9u` (le/we swapped against the kit's we=70n le=900n, and
  no Nx); the kit's ngspice subcircuit is `npn13G2 c b e bn` with the one parameter Nx. The line
  is rewritten to `X<n> c b e sub npn13G2 Nx=1` after checking that the window is one Nx=1 emitter.
extresist cannot place a bipolar's terminals on its R tree ("Missing terminal connection"), so
each HBT terminal lands on its net's root node: the device is exact, the R in series with it
is the net's, not the path to the device's own tap.
"""

import klayout.db as db

from . import npn
from .units import si

PCELL = npn.PCELL


class ExtractError(RuntimeError):
    """An extraction that went wrong, naming the cell (raised here and by extract.py)."""

    def __init__(self, cell, msg):
        super().__init__(f"extraction of {cell}: {msg}")


# before `load {cell}` of extract.TCL: fix the emitter contact, flatten, keep every pin a port
PREP = """\
foreach c [cellname list allcells] {{
    if {{[string match {pcell}* $c]}} {{
        load $c
        select top cell
        select area gec
        box values {{*}}[select bbox]
        erase gec
        paint nec
    }}
}}
load {cell}
flatten {flat}
load {flat}
proc ubm_ports {{}} {{
    set out {{}}
    for {{set i [port first]}} {{$i >= 0}} {{set i [port $i next]}} {{lappend out [port $i name]}}
    return $out
}}
foreach p {{{pins}}} {{
    if {{[lsearch -exact [ubm_ports] $p] < 0 && ![catch {{goto $p}}]}} {{ port make }}
}}
"""
# (a label on a non-rectangular Metal1.pin polygon, as VDD round the HBT zones, is read by
#  Magic as a plain label: `port make` on that label gives the port its name already says)


def flat_name(cell):
    return f"{cell}_flat"


def count(gds, cell):
    """Number of npn13G2 PCell instances under `cell` in `gds` (0: not a BiCMOS cell)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        return 0
    n = 0
    it = top.begin_instances_rec()
    while not it.at_end():
        if ly.cell(it.inst_cell().cell_index()).name.startswith(PCELL):
            n += 1
        it.next()
    return n


def tcl_prep(cell, pins):
    return PREP.format(pcell=PCELL, cell=cell, flat=flat_name(cell), pins=" ".join(pins))


def rewrite(lines, cell, expected, ports):
    """Magic's npn lines -> `X<n> c b e sub npn13G2 Nx=1`; every HBT terminal checked to reach a
    port or another device through the netlist. Raises ExtractError naming the cause."""
    want = sorted(si(npn.DEFAULTS[k]) for k in ("le", "we"))
    out, hbts, dev_nodes = [], [], []
    for ln in lines:
        f = ln.split()
        if f and f[0][0] in "Xx" and len(f) > 5 and f[5].lower().startswith("npn13g2"):
            p = dict(x.split("=", 1) for x in f[6:] if "=" in x)
            if f[5].lower() != "npn13g2l":       # still the gec form: the emitter repaint did not take
                raise ExtractError(cell, f"{f[0]}: Magic device {f[5]}, emitter not connected (gec repaint failed)")
            try:
                got = sorted(si(p[k]) for k in ("le", "we"))
            except (KeyError, AttributeError):
                raise ExtractError(cell, f"{f[0]}: no le/we on Magic's line: {ln}") from None
            if any(abs(a - b) > 1e-12 for a, b in zip(got, want)):
                raise ExtractError(cell, f"{f[0]}: emitter window {got} is not one Nx=1 emitter {want}")
            hbts.append((f[0], f[1:5]))
            out.append(f"{f[0]} {' '.join(f[1:5])} {PCELL} Nx=1")
        elif ln.startswith("**devattr") and out and PCELL in out[-1]:
            continue                          # Magic's note on the line just rewritten
        else:
            if f and f[0][0] in "Xx" and len(f) > 5:
                dev_nodes.append((f[0], f[1:5]))
            out.append(ln)
    if len(hbts) != expected:
        raise ExtractError(cell, f"{len(hbts)} npn devices extracted, the layout has {expected} {PCELL} PCells")
    # nets: R elements join the pieces of one net; a terminal must reach a port or another device
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    for ln in out:
        f = ln.split()
        if f and f[0][0] in "Rr" and len(f) >= 4:
            parent[find(f[1])] = find(f[2])
    reach = {}
    for name, nodes in dev_nodes + hbts:
        for n in set(nodes):
            reach.setdefault(find(n), set()).add(name)
    port_roots = {find(p) for p in ports}
    for name, nodes in hbts:
        for term, n in zip("cbe", nodes[:3]):
            r = find(n)
            if r not in port_roots and not (reach.get(r, set()) - {name}):
                raise ExtractError(cell, f"HBT {name}: {term} terminal on {n} reaches no port and no other device")
    return out
