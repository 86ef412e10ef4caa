"""CMOS dynamic (NORA) cells and their clock buffer.

N cells precharge Y high while CLK=0 and evaluate through an NMOS network with a
clocked foot while CLK=1; P cells predischarge Y low while CLKB=1 and evaluate
through a PMOS network with a clocked head while CLKB=0.  Internal stack nodes
get their own small clocked precharge (predischarge) device against charge
sharing.

Conventions as in plans/static.py: rows n0,p0 (bottom half) and p1,n1 (top
half, mirrored); y values are row-local (from that half's outer VSS rail).
Device widths other than the plan's wn/wp are set per device with Plan.w.
"""
from ..matrix import Pad, Pin, Plan, Strap


def ubm_pckbuf_x1():
    # Bottom half: I2 (ckb -> CLK, x2) and I1 (CK -> ckb) share their supply column.
    # Top half: I3 (t -> CLKB, x2) and the always-on transmission gate CK -> t.
    # CK crosses the middle on I1's gate poly (G3) and is picked up in the top
    # channel by two pads (n1 side low, p1 side high) so t can run between them.
    # The TG gates are tied to the supplies: the NMOS gate (G5) runs up through
    # p1 to a pad under the VDD rail; the PMOS gate (G7) runs down through n1 to a
    # pad low in the n1 band (clear of the outer VSS rail, where the abutting row's
    # tap would cross it), strapped on Metal1 down to the VSS rail.
    return Plan(
        name="ubm_pckbuf_x1", sites=7, wn=0.74, wp=1.12,
        grid="""
             D0    G1   D2   G3   D4   G5    D6   G7    D8
         n1: CLKB  t    VSS  .    CK   VDD   t    =VSS  .
         p1: CLKB  t    VDD  =CK  .    =VDD  CK   VSS   t
         p0: CLK   ckb  VDD  CK   ckb  .     .    .     .
         n0: CLK   ckb  VSS  CK   ckb  .     .    .     .
        """,
        w={"n0:G3": 0.37, "p0:G3": 0.56, "n1:G5": 0.37, "p1:G7": 0.56},
        left=0.48, x={"G1": 0.775},      # G1: its shifted pads clear of the pin on D0
        pads=[Pad("ckb", "G1", 0, 1.5, dx=0.14), Pad("t", "G1", 1, 1.46, dx=0.14),
              Pad("CK", "G3", 1, 1.1, dx=0.11), Pad("CK", "G3", 1, 2.2, dx=0.11),
              Pad("VDD", "G5", 1, 3.78), Pad("VSS", "G7", 1, 0.6, dx=0.1, vertical=True)],
        pins=[Pin("CLK", 1, 0, 1.535, 2.245), Pin("CLKB", 1, 1, 1.535, 2.245),
              Pin("CK", 3, 1, 1.955, 2.665)],
        straps=[
            Strap("CLK", 0, [("D0", 0.7), ("D0", 2.7)]),
            Strap("ckb", 0, [("D4", 0.66), ("D4", 3.0)]),
            Strap("ckb", 0, [("G1+0.14", 1.5), ("D4", 1.5)]),
            Strap("CLKB", 1, [("D0", 0.7), ("D0", 2.7)]),
            Strap("t", 1, [("G1+0.14", 1.46), ("D8", 1.46), ("D8", 3.0)]),
            Strap("t", 1, [("D6", 0.66), ("D6", 1.46)]),
            Strap("CK", 1, [("D4", 0.66), ("D4", 1.1), ("G3+0.11", 1.1)]),
            Strap("CK", 1, [("G3+0.11", 2.2), ("D6", 2.2), ("D6", 3.0)]),
            Strap("VSS", 1, [("G7+0.1", 0.6), ("G7+0.1", 0.0)]),
        ],
    )


def ubm_dn_aoi21_x1():
    # Top half evaluates: n1 f -A2- x -A1- Y -B1- f (Euler path, f at both ends);
    # p1 precharges x (G2, 0.30) and Y (G6, 0.56) right over their nodes.
    # Bottom half: the foot in two fingers f -CLK- VSS | VSS -CLK- f (0.37 each,
    # merged in LVS), its gates on the same poly columns as the precharge gates;
    # the two f ends of the top row come down on jumpers J0/J8 and are joined by
    # the bottom channel.  A1 (between x and Y on top) crosses the middle on its
    # own poly and is padded and pinned in the roomy bottom channel, with CLK.
    return Plan(
        name="ubm_dn_aoi21_x1", sites=6, wn=0.74, wp=0.56,
        grid="""
             J0    D1    G2    D3    G4    D5    G6    D7    J8
         n1: .     f     A2    x     A1    Y     B1    f     .
         p1: =f    VDD   CLK   x     =A1   Y     CLK   VDD   =f
         p0: =f    .     =CLK  .     =A1   .     =CLK  .     =f
         n0: .     f     CLK   VSS   .     VSS   CLK   f     .
        """,
        w={"p1:G2": 0.30, "n0:G2": 0.37, "n0:G6": 0.37},
        pads=[Pad("f", "J0", 1, 1.5, dx=0.085), Pad("f", "J8", 1, 1.5, dx=-0.085),
              Pad("f", "J0", 0, 1.1, dx=0.085), Pad("f", "J8", 0, 1.1, dx=-0.085),
              Pad("A2", "G2", 1, 2.0, dx=-0.14), Pad("B1", "G6", 1, 2.0, dx=0.14),
              Pad("A1", "G4", 0, 2.1), Pad("CLK", "G2", 0, 1.5), Pad("CLK", "G6", 0, 1.5)],
        pins=[Pin("A2", 1, 1, 1.955, 2.665), Pin("B1", 4, 1, 1.955, 2.665), Pin("Y", 3, 1, 1.955, 2.665),
              Pin("CLK", 1, 0, 1.44, 2.245), Pin("A1", 3, 0, 1.955, 2.665)],
        straps=[
            Strap("f", 1, [("D1", 0.7), ("D1", 1.5), ("J0+0.085", 1.5)]),
            Strap("f", 1, [("D7", 0.7), ("D7", 1.5), ("J8-0.085", 1.5)]),
            Strap("x", 1, [("D3", 0.7), ("D3", 3.1)]),
            Strap("Y", 1, [("D5", 0.7), ("D5", 3.0)]),
            Strap("f", 0, [("J0+0.085", 1.1), ("J8-0.085", 1.1)]),
            Strap("f", 0, [("D1", 0.7), ("D1", 1.1)]),
            Strap("CLK", 0, [("t1", 1.5), ("G6", 1.5)]),
            Strap("f", 0, [("D7", 0.7), ("D7", 1.1)]),
        ],
    )


def ubm_dp_oai21_x1():
    # Top half evaluates: p1 Y -A2- x -A1- h -CLKB- VDD -CLKB- h -B1- Y (head in two
    # 0.56 fingers sharing VDD, so both h ends sit beside it and join over the VDD column
    # in the top channel).  x is predischarged from n1 on the head's CLKB column G6
    # (x drawn diagonally D3 -> D5, above the h link).  The two Y ends go down on the
    # jumpers J0/J12 and meet in the bottom half, where n0 holds the Y predischarge on
    # G6 and the inputs, CLKB and Y are padded and pinned.  The second head finger's
    # CLKB (G8) joins G6 in the top channel so that the VDD tap keeps a piece.
    return Plan(
        name="ubm_dp_oai21_x1", sites=8, wn=0.37, wp=1.12,
        grid="""
             J0    D1    G2    D3    G4    D5    G6     D7    G8     D9    G10   D11   J12
         n1: .     .     .     .     .     x     CLKB   VSS   .      .     .     .     .
         p1: =Y    Y     A2    x     A1    h     CLKB   VDD   CLKB   h     B1    Y     =Y
         p0: =Y    .     =A2   .     =A1   .     =CLKB  .     .      .     =B1   .     =Y
         n0: .     .     .     .     .     Y     CLKB   VSS   .      .     .     .     .
        """,
        w={"n1:G6": 0.30, "p1:G6": 0.56, "p1:G8": 0.56},
        pads=[Pad("Y", "J0", 1, 1.9, dx=0.085), Pad("Y", "J12", 1, 1.9, dx=-0.085),
              Pad("Y", "J0", 0, 1.2, dx=0.085), Pad("Y", "J12", 0, 1.2, dx=-0.085),
              Pad("A2", "G2", 0, 1.9, dx=-0.1), Pad("A1", "G4", 0, 1.9, dx=0.1),
              Pad("B1", "G10", 0, 1.9), Pad("CLKB", "G6", 0, 2.6), Pad("CLKB", "G6", 1, 1.1, dx=0.11),
              Pad("CLKB", "G8", 1, 1.6)],
        pins=[Pin("A2", 1, 0, 1.535, 2.245), Pin("A1", 3, 0, 1.535, 2.245),
              Pin("B1", 6, 0, 1.535, 2.245), Pin("CLKB", 4, 0, 2.375, 3.085),
              Pin("Y", 5, 0, 0.695, 1.405)],
        straps=[
            Strap("x", 1, [("D3", 2.3), ("D3", 1.55), ("D5", 1.55), ("D5", 0.6)]),
            Strap("h", 1, [("D5", 2.3), ("D5", 1.95), ("D9", 1.95), ("D9", 2.3)]),
            Strap("Y", 1, [("D1", 2.3), ("D1", 1.9), ("J0+0.085", 1.9)]),
            Strap("Y", 1, [("D11", 2.3), ("D11", 1.9), ("J12-0.085", 1.9)]),
            Strap("Y", 0, [("J0+0.085", 1.2), ("J12-0.085", 1.2)]),
            Strap("Y", 0, [("D5", 0.6), ("D5", 1.2)]),
            Strap("CLKB", 0, [("G6", 2.6), ("t4", 2.6)]),
            Strap("CLKB", 1, [("G6+0.11", 1.1), ("G8", 1.1), ("G8", 1.6)]),
        ],
    )


# -- long NAND / NOR stacks ------------------------------------------------------
#
# The whole gate sits in the top half.  The stack runs along its row (n1 for N cells,
# p1 for P cells) and ends in the foot (head), whose clock column is shared with the
# first service device.  Every stack node (Y and the internal nodes) has its own
# precharge (predischarge) device in the other top row; those devices are grouped in
# pairs sharing one supply column, [a CK S CK b], left and right of the stack, so the
# input columns stay free of devices there and carry the inputs across the middle rail
# on poly.  The nodes reach their devices in the top channel as nested L straps
# (staircases, one level each: outer nodes nearest the stack row on the left, inner
# nodes nearest it on the right), so no two straps cross.
# The bottom half holds only poly: every clock column comes down to one clock strap
# low in the bottom channel, the inputs to pads in two staggered pin bands above it.

def _stack_cell(name, kind, nl):
    """Grid, widths, top straps and clock pads of a stack cell; nl of its nodes are served left."""
    n_cell = kind == "n"
    n_in = int(name.split("_")[2][4 if n_cell else 3:])
    inputs = "ABCDEFGH"[:n_in]
    ck = "CLK" if n_cell else "CLKB"
    srow, vrow = ("n1", "p1") if n_cell else ("p1", "n1")   # stack row, service row
    ssup, vsup = ("VSS", "VDD") if n_cell else ("VDD", "VSS")
    # stack nodes left to right (from Y) and the gate on the right of each
    if n_cell:
        nodes = ["Y"] + [f"n{i}" for i in range(1, n_in)]
        gates = list(inputs)
    else:
        nodes = ["Y"] + [f"n{i}" for i in range(n_in - 1, 0, -1)]
        gates = list(reversed(inputs))
    nr = n_in - nl
    assert nl % 2 == 0 and nr % 2 == 0 and max(nl, nr) <= 4   # pairs; four strap levels fit the channel
    cols = []                                   # [name-kind, {row: entry}]

    def col(kind_, **ent):
        e = {r: "." for r in ("n0", "p0", "p1", "n1")}
        e.update(ent)
        cols.append([kind_, e])

    def groups(targets_nodes):
        return [(targets_nodes[i], targets_nodes[i + 1]) for i in range(0, len(targets_nodes), 2)]

    svc = {}                                    # node -> service D column index
    # left groups: the last b column is the stack's first D column
    left = list(groups(nodes[:nl]))
    for k, (a, b) in enumerate(left):
        if k:
            col("G")                            # break between groups: a tap piece below it
        for part in (("D", a), ("G", ck), ("D", vsup), ("G", ck), ("D", b)):
            if part[0] == "D":
                if part[1] in nodes:
                    svc[part[1]] = len(cols)
                if k == len(left) - 1 and part[1] == b:
                    break                       # drawn with the stack below
                col("D", **{vrow: part[1]})
            else:
                col("G", **{vrow: ck, **({} if n_cell else {"p1": "=" + ck}), "p0": "=" + ck})
    s = len(cols)
    svc[left[-1][1]] = s
    for i, node in enumerate(nodes):
        col("D", **{srow: node, vrow: left[-1][1] if i == 0 else "."})
        col("G", **{srow: gates[i], "p0": "=" + gates[i], **({"p1": "=" + gates[i]} if n_cell else {})})
    right = list(groups(nodes[nl:]))
    first = True
    for k, (a, b) in enumerate(right):
        if k:
            col("G")
        seq = (("D", a), ("G", ck), ("D", vsup), ("G", ck), ("D", b))
        for j, (kd, net) in enumerate(seq):
            if kd == "D":
                if net in nodes:
                    svc[net] = len(cols)
                ent = {vrow: net}
                if first and j == 0:
                    ent[srow] = "~"             # the stack's end node under the first device
                elif first and j == 2:
                    ent[srow] = ssup            # foot (head) supply
                col("D", **ent)
            else:
                ent = {vrow: ck, "p0": "=" + ck}
                if not n_cell:
                    ent["p1"] = ck if (first and j == 1) else "=" + ck
                if first and j == 1:
                    ent[srow] = ck              # the foot (head) gate
                col("G", **ent)
        first = False
    names = [f"{k}{i}" for i, (k, _) in enumerate(cols)]
    grid = "  " + "  ".join(f"{n:6s}" for n in names) + "\n"
    for r in ("n1", "p1", "p0", "n0"):
        grid += f"{r}: " + "  ".join(f"{cols[i][1][r]:6s}" for i in range(len(cols))) + "\n"
    X = lambda i: names[i]
    # widths
    w = {}
    for node, ci in svc.items():
        g = ci + 1 if (node in [a for a, _ in left + right]) else ci - 1
        w[f"{vrow}:{X(g)}"] = (0.56 if n_cell else 0.37) if node == "Y" else 0.30
    # top-channel straps: source (stack row) -> level -> target (service row)
    if n_cell:
        lev, ys, yt = [1.5, 1.86, 2.22, 2.58], 0.85, 3.15
    else:
        lev, ys, yt = [2.0, 1.66, 1.32, 0.98], 2.6, 0.63
    straps = []
    for i, node in enumerate(nodes):
        src, dst = s + 2 * i, svc[node]
        L = lev[i] if i < nl else lev[nr - 1 - (i - nl)]
        straps.append(Strap(node, 1, [(X(src), ys), (X(src), L), (X(dst), L), (X(dst), yt)]))
    # bottom: clock strap and pads, input pads and pins
    ckcols = [i for i, (k, e) in enumerate(cols) if k == "G" and e["p0"] == "=" + ck]
    pads = [Pad(ck, X(i), 0, 0.8) for i in ckcols]
    straps.append(Strap(ck, 0, [("t1", 0.8), (X(ckcols[-1]), 0.8)]))
    pins = [Pin(ck, 1, 0, 0.695, 1.405),            # left of the first clock pad
            Pin("Y", 1, 1, 1.535, 2.245)]             # on Y's service column D0 (left=0.48: track 1)
    return dict(name=name, cols=cols, X=X, s=s, grid=grid, w=w, pads=pads, pins=pins,
                straps=straps, inputs=inputs, gates=gates, n_cell=n_cell)


def _stack_plan(name, kind, nl):
    """The plan of a stack cell: input pads and pins placed from the column x, sites from the width."""
    from ..matrix import Drawer
    c = _stack_cell(name, kind, nl)
    X, s = c["X"], c["s"]
    pads, pins, straps = c["pads"], c["pins"], c["straps"]
    p = Plan(name=name, sites=99, grid=c["grid"], wn=0.74 if c["n_cell"] else 0.30,
             wp=0.30 if c["n_cell"] else 1.12, w=c["w"], left=0.48)
    d = Drawer(p)
    d.place_rows()
    d.place_columns()
    xs = {k: v / 1000 for k, v in d.xs.items()}
    for i, g in enumerate(c["gates"]):
        gx = xs[X(s + 2 * i + 1)]
        t = round(gx / 0.48)
        y, band = (1.47, (1.115, 1.825)) if i % 2 == 0 else (2.31, (1.955, 2.665))
        pads.append(Pad(g, X(s + 2 * i + 1), 0, y))
        pins.append(Pin(g, t, 0, *band))
        straps.append(Strap(g, 0, [(X(s + 2 * i + 1), y), (f"t{t}", y)]))
    last = max(xs.values())
    p.sites = int(-(-(last + 0.135 + 0.42) // 0.48))
    p.pads, p.pins, p.straps = pads, pins, straps
    return p


def ubm_dn_nand4_x1():
    return _stack_plan("ubm_dn_nand4_x1", "n", 2)


def ubm_dn_nand8_x1():
    return _stack_plan("ubm_dn_nand8_x1", "n", 4)


def ubm_dp_nor8_x1():
    return _stack_plan("ubm_dp_nor8_x1", "p", 4)


def ubm_dn_nand6_x1():
    return _stack_plan("ubm_dn_nand6_x1", "n", 2)


def ubm_dp_nor6_x1():
    return _stack_plan("ubm_dp_nor6_x1", "p", 2)


def ubm_dp_nor4_x1():
    return _stack_plan("ubm_dp_nor4_x1", "p", 2)


# -- x8 footless-carry NORA pair (reports/dyn_speed.md, "x8 versions") ----------------
#
# One plan serves both polarities (kind "n": ubm_dn_aoi21f_x8, kind "p": ubm_dp_oai21f_x8);
# the P cell is the N cell with NMOS and PMOS rows swapped and the channel levels mirrored.
# "Evaluate rows" are n1/n0 in the N cell (p1/p0 in the P cell), "service rows" the others.
#
# Top evaluate row: the carry series pair (A1 = P, A2 = carry), 8 + 8 fingers, in islands
#   [S -A2- x -A1- Y] J [Y -A1- x -A2- S -A2- x -A1- Y] J ... J [Y -A1- x -A2- S]
# (S = the evaluate supply). Bottom evaluate row: the G branch, B1 8 fingers and the clocked
# foot (head) 4 fingers, in islands [Y -B1- f -CK- S -CK- f -B1- Y] x2, [Y -B1- f -B1- Y] x2.
# With Metal1 only, two signal nets whose contacts alternate along a row cannot both be
# joined from the channel: the inner node (x, f) is joined by a Metal1 bus next to the row,
# and the Y contacts that it encloses go to poly jumpers (J columns, where the diffusion
# breaks) and are joined by a second bus beyond it, crossing the inner bus on poly.
# The gates rise on their own poly to two more buses; pins stand at the right end, where
# the buses end one after another.  Columns J15/J25 carry Y through the middle rail, so
# the two halves' Y buses are one net.
# Left block: the precharge (predischarge) devices: output pair (2 fingers, bottom
# service row) and the inner-node device x (0.30, top service row), on three clock
# columns that run through all rows; Gf is a clock jumper down to the bottom clock bus.
# In the bottom half the output precharge's Y goes round the VDD (VSS) column on a low
# (high) strap to the first Y column; the clock columns are joined by a strap in the top
# channel.

def _pin_link(net, half, first, lvl, track, span):
    """A bus from column `first` at level lvl to a pin on `track`, and a pin-wide riser into
    the pin (no notch between the narrower bus and the pin); the riser starts level with
    the bus's far edge so that it reaches no closer to the next level."""
    from .. import kit
    pw = kit.rule("V1_a") + 2 * kit.rule("V1_c")     # the pin width (matrix.Drawer draws pins so)
    mid = sum(span) / 2
    into = (pw - kit.rule("M1_a")) / 2 * (1 if mid > lvl else -1)
    return [Strap(net, half, [(first, lvl), (f"t{track}", lvl)]),
            Strap(net, half, [(f"t{track}", round(lvl + into, 3)), (f"t{track}", mid)], width=pw)]


def _fast_aoi21f(kind):
    n = kind == "n"
    er = ("n0", "n1") if n else ("p0", "p1")          # evaluate rows: bottom, top
    sr = ("p0", "p1") if n else ("n0", "n1")          # service rows
    S = "VSS" if n else "VDD"                          # evaluate supply
    T = "VDD" if n else "VSS"                          # service supply
    ck = "CLK" if n else "CLKB"
    f = "f" if n else "h"
    name = "ubm_dn_aoi21f_x8" if n else "ubm_dp_oai21f_x8"
    # channel levels, row-local um: stub (Y to J), inner bus, Y bus, gate bus 1, gate bus 2
    if n:
        ys, yi, yy, y1, y2 = 1.50, 1.90, 2.30, 2.70, 3.10
        pin_y, pin_1, pin_2 = (1.535, 2.245), (1.955, 2.665), (2.375, 3.085)
        cy = 1.50                                      # top clock strap
        ev_mid, sv_mid = 0.85, 2.74
    else:
        ys, yi, yy, y1, y2 = 1.92, 1.58, 1.24, 0.90, 0.56
        pin_y, pin_1, pin_2 = (1.535, 2.245), (1.115, 1.825), (1.115, 1.825)
        cy = 1.92
        ev_mid, sv_mid = 2.74, 0.85
    cols = []          # (name, {row: entry})

    def col(h, **e):
        ent = {r: "." for r in ("n0", "p0", "p1", "n1")}
        ent.update(e)
        cols.append((h, ent))

    b0, b1 = er            # bottom / top evaluate rows
    s0, s1 = sr
    # left block
    col("Da", **{s1: "x", s0: T})
    col("Gb", **{s1: ck, s0: ck, **({} if n else {"p0": "=" + ck, "p1": "=" + ck})})
    col("Dc", **{s1: T, s0: "Y"})
    col("Gd", **{s0: ck, **({"p1": "=" + ck} if n else {"p0": "=" + ck, "p1": "=" + ck, "n1": "=" + ck})})
    col("De", **{s0: T})
    col("Gf", **({"p0": "=" + ck, "p1": "=" + ck} if n else {"n0": "=" + ck, "p0": "=" + ck, "p1": "=" + ck}))
    # top row sequence (D0..D40) and bottom row sequence on the same columns
    top = ["S", "A2", "x", "A1", "Y", "J"] + ["Y", "A1", "x", "A2", "S", "A2", "x", "A1", "Y", "J"] * 3 + \
          ["Y", "A1", "x", "A2", "S"]
    bot = {6: "Y", 7: "B1", 8: f, 9: ck, 10: "S", 11: ck, 12: f, 13: "B1", 14: "Y", 15: "J",
           16: "Y", 17: "B1", 18: f, 19: ck, 20: "S", 21: ck, 22: f, 23: "B1", 24: "Y", 25: "J",
           26: "Y", 27: "B1", 28: f, 29: "B1", 30: "Y", 31: "J", 32: "Y", 33: "B1", 34: f, 35: "B1", 36: "Y"}
    jtop = [i for i, v in enumerate(top) if v == "J"]
    jbot = [i for i, v in bot.items() if v == "J"]
    for i, v in enumerate(top):
        h = f"{'D' if i % 2 == 0 else 'G'}{i}"
        e = {}
        tv = {"S": S}.get(v, v)
        bv = bot.get(i, ".")
        bv = {"S": S}.get(bv, bv)
        if v != "J":
            e[b1] = tv
        if bv != "J" and bv != ".":
            e[b0] = bv
        if i in jtop:
            e["p1"] = "=Y"                 # jumpers run over the PMOS rows in both cells
        if i in jbot:
            e["p0"] = "=Y"
        col(h, **e)
    names = [h for h, _ in cols]
    grid = "  " + "  ".join(f"{h:5s}" for h in names) + "\n"
    for r in ("n1", "p1", "p0", "n0"):
        grid += f"{r}: " + "  ".join(f"{e[r]:5s}" for _, e in cols) + "\n"

    def D(i):
        return f"D{i}"

    def G(i):
        return f"G{i}"

    pads, straps = [], []
    # -- top half (1) --
    xcols = [i for i, v in enumerate(top) if v == "x"]
    a1 = [i for i, v in enumerate(top) if v == "A1"]
    a2 = [i for i, v in enumerate(top) if v == "A2"]
    for i in xcols:
        straps.append(Strap("x", 1, [(D(i), ev_mid), (D(i), yi)]))
    straps.append(Strap("x", 1, [("Da", 3.15 if n else 0.63), ("Da", yi), (D(xcols[-1]), yi)]))
    for j in jtop:
        straps.append(Strap("Y", 1, [(D(j - 1), ev_mid), (D(j - 1), ys), (D(j + 1), ys), (D(j + 1), ev_mid)]))
        pads += [Pad("Y", G(j), 1, ys), Pad("Y", G(j), 1, yy)]
    for i in a1:
        pads.append(Pad("A1", G(i), 1, y1))
    for i in a2:
        pads.append(Pad("A2", G(i), 1, y2))
    # clock columns joined in the top channel
    pads += [Pad(ck, "Gb", 1, cy), Pad(ck, "Gd", 1, cy), Pad(ck, "Gf", 1, cy)]
    straps.append(Strap(ck, 1, [("Gb", cy), ("Gf", cy)]))
    # -- bottom half (0) --
    fcols = [i for i, v in bot.items() if v == f]
    b1c = [i for i, v in bot.items() if v == "B1"]
    ckc = [i for i, v in bot.items() if v == ck]
    for i in fcols:
        straps.append(Strap(f, 0, [(D(i), ev_mid), (D(i), yi)]))
    straps.append(Strap(f, 0, [(D(fcols[0]), yi), (D(fcols[-1]), yi)]))
    for j in jbot:
        straps.append(Strap("Y", 0, [(D(j - 1), ev_mid), (D(j - 1), ys), (D(j + 1), ys), (D(j + 1), ev_mid)]))
        pads += [Pad("Y", G(j), 0, ys), Pad("Y", G(j), 0, yy)]
    yl, yr = min(i for i, v in bot.items() if v == "Y"), max(i for i, v in bot.items() if v == "Y")
    straps.append(Strap("Y", 0, [(D(yl), ev_mid), (D(yl), yy), (D(yr), yy), (D(yr), ev_mid)]))
    # output precharge (predischarge) Y round the service supply column to the first Y column
    straps.append(Strap("Y", 0, [("Dc", sv_mid), ("Dc", ys), (D(yl), ys)]))
    for i in b1c:
        pads.append(Pad("B1", G(i), 0, y1))
    for i in ckc:
        pads.append(Pad(ck, G(i), 0, y2))
    pads.append(Pad(ck, "Gf", 0, y2, dx=0.12))
    # pins at the right end, on tracks, one after another
    from ..matrix import Drawer
    p = Plan(name=name, sites=99, grid=grid, wn=0.74, wp=1.12,
             w={f"{s1}:Gb": 0.30}, left=0.0)
    d = Drawer(p)
    d.place_rows()
    d.place_columns()
    xs = {k: v / 1000 for k, v in d.xs.items()}
    from .. import kit
    pitch = kit.tracks()[("Metal2", "X")][1]
    tr = lambda x_min: int(-(-round(x_min, 4) // pitch))
    # a pin (half width pw/2) clear of a strap (half width M1_a/2) on the column before it
    clear = kit.rule("M1_a") / 2 + kit.rule("M1_b") + (kit.rule("V1_a") + 2 * kit.rule("V1_c")) / 2
    pins = []
    # top: Y, A1, A2 east of the last x strip
    t = tr(xs[D(xcols[-1])] + clear)
    tops = [("Y", yy, pin_y), ("A1", y1, pin_1), ("A2", y2, pin_2)]
    for k, (net, lvl, span) in enumerate(tops):
        pins.append(Pin(net, t + k, 1, *span))
        first = {"Y": G(jtop[0]), "A1": G(a1[0]), "A2": G(a2[0])}[net]
        straps += _pin_link(net, 1, first, lvl, t + k, span)
    last_top = t + 2
    # bottom: B1, CK east of the last Y column
    t = tr(xs[D(yr)] + clear)
    bots = [("B1", y1, pin_1), (ck, y2, pin_2)]
    for k, (net, lvl, span) in enumerate(bots):
        pins.append(Pin(net, t + k, 0, *span))
        first = {"B1": G(b1c[0]), ck: "Gf+0.12"}[net]
        straps += _pin_link(net, 0, first, lvl, t + k, span)
    last = max(last_top, t + 1)
    p.sites = last + 1
    p.pads, p.pins, p.straps = pads, pins, straps
    return p


def ubm_dn_aoi21f_x8():
    return _fast_aoi21f("n")


def ubm_dp_oai21f_x8():
    return _fast_aoi21f("p")
