"""BiCMOS dynamic (NORA) cells: kit npn13G2 devices beside our MOS columns.

Layout notes for the whole file (see reports/bicmos_design.md for the why):
- An HBT fills the cell height, so each sits in its own zone (grid column Q..) with
  the open frame; VDD runs round it on Metal1 (matrix.Drawer.draw_hbts).
- The middle rail can be crossed only on poly in the MOS columns, and only round
  the bypass in a zone; all HBT terminals are reached from the bottom half, the
  VDD bypass runs over both devices, and the corridor above the bypasses carries
  the nets shared between the MOS groups left and right of the devices.
- In a channel no net may link the p row to the n row where another net has to
  pass: such links go through a jumper column (two pads on one poly) or meet at
  the HBT terminal itself (pb at Q1's base from the left and from below).
Conventions as in plans/static.py: y row-local (from that half's outer VSS rail);
zone straps are given in cell y (half 0), x as "Q1+0.9" (from the device centre); their y
values sit on the device's terminal Metal1 as placed (`python -m ubmanch.npn` prints it:
B 2.295..2.535, E 2.770..4.325, C 4.565..4.805), which kit LVS confirms.

Each cell is built by a stage function (_bn, _bp) that returns its columns, pads, pins and
straps with a column suffix, an x offset and its nets named from outside, so that the 4-bit
slice ubm_carry4_bi (plans/slices.py) composes four stages in one gate matrix; the options
of the stage functions are the slice's changes to a stage, described there.
"""
from functools import lru_cache

from ..geom import rule
from ..matrix import Drawer, Hbt, Pad, Pin, Plan, Strap, parse_grid
from ..template import Template

H = Template().height    # cell height (um), for the top half's row-local y of corridor levels
SITE = Template().site_w
SUPPLIES = ("VDD", "VSS", "CLK", "CLKB")


def top(y):
    """Cell y -> the top half's row-local y."""
    return round(H - y, 3)


class _Stage:
    """Names of one stage in a matrix: columns get suffix s, inner nets suffix ns (default s;
    supplies and clocks keep theirs), the stage's pins A1/A2/B1/Y take io's names; tracks
    count from t0."""

    def __init__(self, grid, s, io, t0, ns=None):
        self.s, self.t0 = s, t0
        self.ns = s if ns is None else ns
        self.io = dict(io or {})
        self.cols = [(h + s, {r: self._entry(v) for r, v in e.items()}) for h, e in parse_grid("stage", grid)]

    def n(self, net):
        if net in self.io:
            return self.io[net]
        return net if net in SUPPLIES or net in ("A1", "A2", "B1", "Y") else net + self.ns

    def _entry(self, v):
        if v in (".", "~"):
            return v
        eq = v.startswith("=")
        return ("=" if eq else "") + self.n(v.lstrip("="))

    def c(self, col, d=0.0):
        """A column's x reference, shifted by d (um)."""
        return f"{col}{self.s}{d:+.3f}" if d else f"{col}{self.s}"

    def t(self, k):
        return self.t0 + k

    def set(self, col, row, v):
        for h, e in self.cols:
            if h == col + self.s:
                e[row] = self._entry(v)
                return
        raise KeyError(col)

    def pad(self, net, col, half, y, dx=0.0, vertical=False):
        return Pad(self.n(net), col + self.s, half, y, dx, vertical)

    def pin(self, net, k, half, y0, y1, span=0):
        return Pin(self.n(net), self.t(k), half, y0, y1, span)

    def strap(self, net, half, pts):
        return Strap(self.n(net), half, [(self.c(*p[0]) if isinstance(p[0], tuple) else p[0], p[1]) for p in pts])

    def w(self, d, wn, wp):
        """Every device's width: the overrides d, else the stage's wn/wp (so a stage keeps its
        widths in a matrix whose defaults are another stage's)."""
        out = {}
        for h, e in self.cols:
            if h[0] == "D":
                continue
            for r, v in e.items():
                if v not in (".", "~") and not v.startswith("="):
                    out[f"{r}:{h}"] = d.get(f"{r}:{h[:len(h) - len(self.s)] if self.s else h}", wn if r[0] == "n" else wp)
        return out


# geometry the slice needs, from the kit rules
X_J0 = (rule("Gat_b") // 2 + rule("Gat_a") // 2) / 1000        # a cell's first poly column (edge margin)
JC_PITCH = (rule("Gat_a") + rule("Gat_b")) / 1000                 # poly column pitch
# a pad beside a poly column: its centre that far from the column (half a pad, a space, half a gate)
PAD_CLEAR = (rule("Cnt_a") // 2 + rule("Cnt_d") + rule("Gat_b") + rule("Gat_a") // 2) / 1000
PAD_W = (rule("Cnt_a") + 2 * rule("Cnt_d")) / 1000                 # a gate pad's poly
YB = round(H / 2 - Template().row.rail_hw - (rule("M1_e") + rule("M1_a") // 2) / 1000, 3)    # highest line under VDD


@lru_cache(None)
def stage_x(kind, col):
    """x (um) of a column in the single cell (kind 'bn' / 'bp') as the generator places it."""
    d = Drawer(ubm_bn_aoi21_x1() if kind == "bn" else ubm_bp_oai21_x1())
    d.place_rows()
    d.place_columns()
    return d.xs[col] / 1000


def _grid(cols):
    """Grid text from [(column name, {row: entry})]."""
    w = max(max(len(h), *(len(e[r]) for r in e)) for h, e in cols) + 2
    out = "     " + "".join(f"{h:{w}s}" for h, _ in cols) + "\n"
    for r in ("n1", "p1", "p0", "n0"):
        out += f"{r}:  " + "".join(f"{e[r]:{w}s}" for _, e in cols) + "\n"
    return out


def _plan(name, st, sites, wn, wp):
    return Plan(name=name, sites=sites, grid=_grid(st["cols"]), wn=wn, wp=wp, w=st["w"], x=st["x"],
                hbts=st["hbts"], pads=st["pads"], pins=st["pins"], straps=st["straps"])


BN_W = (0.74, 0.56)     # the bn stage's NMOS / PMOS width (um)
BP_W = (0.30, 1.12)
BN_GRID = """
     J0  D1  G2  D3  G4  D5  G6  D7  J8  D9  G10 D11 G12 D13 G14 D15 J16 D17 G18 D19 Q1 Q2 D20 G21 D22 J23 D24 G25 D26 G27 D28
 n1: .   f   A2  ~   A1  z   B1  f   .   .   .   .   .   .   .   .   .   .   .   .   .  .  .   .   .   .   .   .   .   .   .
 p1: =f  .   .   .   =A1 z   CLK VDD =f  .   =yi .   .   .   =z  .   .   .   .   .   .  .  .   .   .   =yi .   =yi .   =z  .
 p0: =f  .   .   .   =A1 .   =CLK .  =f  .   =yi VDD CLK pb  z   Y   =Y  Y   CLK VDD .  .  VDD Y   yi  =yi nb  yi  ~   z   VDD
 n0: .   f   CLK VSS .   VSS CLK f   .   f   yi  Y   .   .   .   .   .   Y   CLK pb  .  .  VSS Y   yi  =yi nb  yi  VSS z   nb
"""


def _bn(s="", off=0.0, io=None, ns=None, zc=6.6, yic=6.0, a2_pin=True, cin=None, clk_pin=True, y_pin=True,
        cout=None, clk_up=None, jumpers=None, pair=False):
    """ubm_bn_aoi21_x1 as a stage (see ubm_bn_aoi21_x1 for the arrangement).

    zc, yic: corridor levels (cell y) of z and yi; cin: cell y of the A2 pad in the top
    channel when A2 is an inner carry (no A2 pin); cout: cell y of a top pad on the inverter's
    gate G21 (Y brought up into the top half for the carry out); clk_up: cell y of a top pad on
    G18 (CLK brought up); jumpers: (ycb, yck, ycc) for the slice's third stage:
    jumper columns Jk (CLK, top pad yck) and Jb (CLKB, top pad ycb) before J0, and Jc (CLKB,
    top pad ycc) after J8, with CLKB joining Jb and Jc along the bottom PMOS band (YB) and Jk
    feeding the CLK strap; Jk and Jb stand left of off (in the stage before's tail), and the
    A1 pin spans two tracks.
    pair: Q2 shares Q1's zone (matrix.Hbt.pair).
    """
    t0 = round(off / SITE)
    S = _Stage(BN_GRID, s, io, t0, ns)
    c = S.c
    ck, yn, pbp, yp, pbn = 1.72, 1.38, 2.06, 2.42, 1.05     # bottom channel levels, cell y
    nbp, nbn, ym = 1.98, 1.38, 2.6                           # MR bottom channel levels
    w = {"n0:G2": 0.37, "n0:G6": 0.37, "p1:G6": 0.30, "n0:G10": 0.30, "p0:G14": 0.30, "n0:G18": 0.30,
         "p0:G21": 0.30, "n0:G21": 0.30, "p0:G25": 1.12, "p0:G27": 1.12, "n0:G25": 0.30, "n0:G27": 0.30}
    pads = [S.pad("f", "J0", 1, 1.5, dx=0.085), S.pad("f", "J8", 1, 1.5, dx=-0.085),
            S.pad("f", "J0", 0, 1.1, dx=0.085), S.pad("f", "J8", 0, 1.1, dx=-0.085),
            # an inner carry's pad sits higher, so it moves right, clear of J0's f pad
            S.pad("A2", "G2", 1, 2.0 if cin is None else top(cin), dx=-0.1 if cin is None else 0.1),
            S.pad("B1", "G6", 1, top(5.1), dx=0.14),
            S.pad("A1", "G4", 0, 2.5),
            S.pad("CLK", "G2", 0, ck), S.pad("CLK", "G6", 0, ck), S.pad("CLK", "G12", 0, ck), S.pad("CLK", "G18", 0, ck),
            S.pad("yi", "G10", 1, top(5.38), dx=0.05), S.pad("z", "G14", 1, top(zc)),
            S.pad("Y", "J16", 0, yp), S.pad("Y", "J16", 0, yn),
            S.pad("Y", "G21", 0, ym, dx=-0.14), S.pad("yi", "J23", 0, 2.32, dx=-0.12), S.pad("yi", "J23", 0, 1.04, dx=-0.12),
            S.pad("yi", "J23", 1, top(yic)), S.pad("yi", "G25", 1, top(yic)), S.pad("z", "G27", 1, top(zc))]
    pins = [S.pin("B1", 4, 1, top(5.185), top(4.895), span=1)]
    if a2_pin:
        pins.append(S.pin("A2", 1, 1, 1.955, 2.665))
    # A1 pin: below the bottom PMOS band's CLKB line when the jumpers need that band
    pins.append(S.pin("A1", 3, 0, 2.375, 2.665, span=1) if jumpers else S.pin("A1", 3, 0, 2.375, 3.085))
    if clk_pin:
        pins.append(S.pin("CLK", 1, 0, 1.535, 2.245))
    if y_pin:
        pins.append(S.pin("Y", 13, 0, 2.36, 3.09))
    t13, t14 = c("Q1", -3.6), c("Q1", -3.12)     # the Metal2 x tracks 13 and 14 of the stage
    straps = [
        # logic (as ubm_dn_aoi21_x1)
        S.strap("f", 1, [(("D1",), 0.7), (("D1",), 1.5), (("J0", 0.085), 1.5)]),
        S.strap("f", 1, [(("D7",), 0.7), (("D7",), 1.5), (("J8", -0.085), 1.5)]),
        S.strap("f", 0, [(("J0", 0.085), 1.1), (("D9",), 1.1)]),
        S.strap("f", 0, [(("D1",), 0.7), (("D1",), 1.1)]),
        S.strap("f", 0, [(("D7",), 0.7), (("D7",), 1.1)]),
        S.strap("f", 0, [(("D9",), 0.6), (("D9",), 1.1)]),
        S.strap("A1", 0, [(("G4",), 2.5), (f"t{S.t(3)}", 2.5)]),
        S.strap("CLK", 0, [(c("Jk") if jumpers else f"t{S.t(1)}", ck), (("G18",), ck)]),
        # z: D5 down to MPZ, out right under the f pads, up into the corridor, over to MR's G27
        S.strap("z", 1, [(("D5",), 0.7), (("D5",), 3.1)]),
        S.strap("z", 1, [(("D5",), top(5.72)), (("G10", -0.065), top(5.72)), (("G10", -0.065), top(zc)),
                         (("G27",), top(zc))]),
        # yi: from MR's J23/G25 along the corridor down to G10 (MNZ)
        S.strap("yi", 1, [(("G10", 0.05), top(5.38)), (("G12", -0.005), top(5.38)), (("G12", -0.005), top(yic)),
                          (("G25",), top(yic))]),
        # Q1 group
        S.strap("Y", 0, [(("D11",), 0.6), (("D11",), yn), (("D17",), yn)]),
        S.strap("Y", 0, [(("D17",), 0.6), (("D17",), yn)]),
        S.strap("Y", 0, [(("D15",), 3.1), (("D15",), yp), (t13, yp)]),
        S.strap("Y", 0, [(("D17",), 2.9), (("D17",), yp)]),
        S.strap("pb", 0, [(("D13",), 2.9), (("D13",), pbp), (t14, pbp), (t14, 2.41), (("Q1", -0.9), 2.41)]),
        S.strap("pb", 0, [(("D19",), 0.6), (("D19",), pbn), (("Q1",), pbn), (("Q1",), 2.4)]),
        # Q1 collector up into the VDD bypass over it
        S.strap("VDD", 0, [(("Q1",), 4.7), (("Q1",), 5.2)]),
        # Q1 emitter (Y) on to Q2's collector, round the inside of Q2's bypass
        S.strap("Y", 0, [(t13, 2.88), (("Q2", -1.65), 2.88), (("Q2", -1.65), 4.685), (("Q2", -0.9), 4.685)]),
        # Q2 emitter to the VSS rail, left of its base
        S.strap("VSS", 0, [(("Q2", -0.3), 3.3), (("Q2", -1.25), 3.3), (("Q2", -1.25), 0.0)]),
        # Q2 base out right to MR: from its side (to MPS in p0) and from below (to MNK/MND in n0)
        S.strap("nb", 0, [(("Q2", 0.9), 2.41), (("Q2", 1.25), 2.41), (("Q2", 1.25), nbp), (("D24",), nbp), (("D24",), 2.9)]),
        S.strap("nb", 0, [(("Q2",), 2.4), (("Q2",), nbn), (("D28",), nbn), (("D28",), 0.6)]),
        S.strap("nb", 0, [(("D24",), 0.6), (("D24",), nbn)]),
        # Q2 collector (Y) out right to the inverter's gate
        S.strap("Y", 0, [(("Q2", 0.9), 4.685), (("Q2", 1.6), 4.685), (("Q2", 1.6), ym), (("G21", -0.14), ym)]),
        # MR: the inverter's two yi drains onto the jumper J23
        S.strap("yi", 0, [(("D22",), 3.1), (("D22",), 2.32), (("J23", -0.12), 2.32)]),
        S.strap("yi", 0, [(("D22",), 0.6), (("D22",), 1.04), (("J23", -0.12), 1.04)]),
    ]
    if not y_pin:          # the pin's Metal1 joined the two Y straps at track 13
        straps.append(S.strap("Y", 0, [(t13, yp), (t13, 2.88)]))
    if cout is not None:   # Y up the inverter's gate into the top half
        S.set("G21", "p1", "=Y")
        pads.append(S.pad("Y", "G21", 1, top(cout)))
    if clk_up is not None:
        S.set("G18", "p1", "=CLK")
        pads.append(S.pad("CLK", "G18", 1, top(clk_up)))
    x = {}
    if jumpers:
        ycb, yck, ycc = jumpers
        x_j8 = stage_x("bn", "J8")
        wire = lambda net: {"n1": ".", "p1": "=" + net, "p0": "=" + net, "n0": "."}  # noqa: E731
        empty = {r: "." for r in ("n1", "p1", "p0", "n0")}
        cols = S.cols
        i8 = [h for h, _ in cols].index(c("J8")) + 1
        S.cols = ([(c("Jk"), wire("CLK")), (c("Dyk"), dict(empty)), (c("Jb"), wire("CLKB")), (c("Dyb"), dict(empty))]
                  + cols[:i8] + [(c("Dyc"), dict(empty)), (c("Jc"), wire("CLKB"))] + cols[i8:])
        # Jk, Jb, J0 a pad's clearance apart (Jk and Jb before the stage's own edge, in the space
        # the stage before leaves); Jk's top pad, one level above Jb's (the two pads overlap in
        # height), shifted left (outward) by what they lack of a poly space.  Jc at the poly pitch after J8, its bottom pad
        # (level with J8's poly) shifted right to keep a pad's clearance from it
        x[c("Jk")] = round(off + X_J0 - 2 * PAD_CLEAR, 3)
        x[c("Jb")] = round(off + X_J0 - PAD_CLEAR, 3)
        x[c("J0")] = round(off + X_J0, 3)
        x[c("Jc")] = round(off + x_j8 + JC_PITCH, 3)
        pads += [S.pad("CLKB", "Jb", 1, top(ycb)), S.pad("CLKB", "Jb", 0, YB),
                 S.pad("CLK", "Jk", 1, top(yck), dx=round(PAD_CLEAR - PAD_W - rule("Gat_b") / 1000, 3)),
                 S.pad("CLK", "Jk", 0, ck),
                 S.pad("CLKB", "Jc", 1, top(ycc)), S.pad("CLKB", "Jc", 0, YB, dx=round(PAD_CLEAR - JC_PITCH, 3))]
        straps.append(S.strap("CLKB", 0, [(("Jb",), YB), (("Jc",), YB)]))
    elif off:
        x[c("J0")] = round(off + X_J0, 3)
    return dict(cols=S.cols, pads=pads, pins=pins, straps=straps, w=S.w(w, BN_W[0], BN_W[1]), x=x,
                hbts=[Hbt(c("Q1"), c=S.n("VDD"), b=S.n("pb"), e=S.n("Y")), Hbt(c("Q2"), c=S.n("Y"), b=S.n("nb"), e=S.n("VSS"), pair=pair)])


def ubm_bn_aoi21_x1():
    # Columns, left to right:
    #  J0..J8  the logic of ubm_dn_aoi21_x1 with z for Y: n1 f -A2- x -A1- z -B1- f, the foot in
    #          two fingers in n0, the two f ends brought down on the jumpers J0/J8 and joined
    #          low in the bottom channel; MPZ (z precharge) on G6 in p1.  A1 is pinned below,
    #          A2 and B1 above; z leaves D5 to the right just under the f pads.
    #  D9..G10 MNZ (Y completion) on the foot's f; its gate yi comes down G10 from the corridor.
    #  D11..D19 the Q1 group: p0 VDD -CLK- pb -z- Y =Y= Y -CLK- VDD (MPB, MPE, MPY), n0 MNB
    #          under MPY.  pb leaves in p0 (to Q1's base from the left) and in n0 (to the
    #          base from below); Y_n (MNZ, MNB) reaches Y through the jumper J16; CLK runs
    #          between them to the pads on G12 and G18; MPE's gate z comes down G14.
    #  Q1, Q2  the devices (VDD bypass over both).  Q1 E -> Y pin, on to Q2's collector;
    #          Q2's emitter down to VSS, its base out right (twice, as pb above) into MR.
    #  D20..D28 (MR) the inverter yi = !Y on G21 and the Q2 base group MPS/MPD, MNK/MND
    #          (gates yi on G25, z on G27).  MPV's and MNV's yi meet on the jumper J23.
    #  z and yi cross between the groups in the corridor above the bypass (z high, yi low).
    return _plan("ubm_bn_aoi21_x1", _bn(), 52, *BN_W)


BP_GRID = """
     J0  D1  G2  D3  G4  D5  G6   D7  G8   D9  G10 D11 J12 D13 J14 D15 G16  D17 G18  D19 J20 Q1 Q2 D21 G22 D23 J24 D25 G26 D27 G28 D29
 n1: .   .   .   .   .   .   .    .   .    .   .   .   .   .   .   .   .    VSS CLKB ck  .   .  .  .   .   .   .   .   .   .   .   .
 p1: =ub ub  A2  ~   A1  h   CLKB VDD CLKB h   B1  ub  =ub .   .   .   =ck  VDD CLKB ck  .   .  .  .   .   .   =yi .   =yi .   =ck .
 p0: =ub .   =A2 .   =A1 .   =CLKB .  .    .   =B1 .   =ub .   =Y  Y   ck   ub  CLKB Y   =Y  .  .  VDD Y   yi  =yi qb  yi  ~   ck  VDD
 n0: .   .   .   .   .   .   .    .   .    .   .   .   .   .   .   VSS CLKB Y   CLKB ub  .   .  .  VSS Y   yi  =yi qb  yi  VSS ck  qb
"""


def _bp(s="", off=0.0, io=None, ns=None, ubl=None, ckb_t=6.3, ck_t=5.88, ckc=6.6, yic=6.0, cin=None, y_pin=True,
        clkb_pin=(6.445, 6.155), cout=None, ck_jumper=None, pair=False):
    """ubm_bp_oai21_x1 as a stage (see ubm_bp_oai21_x1 for the arrangement).

    ubl: cell y of the ub/h straps over the PMOS network (default: the cell's 5.66 / 5.61);
    ckb_t, ck_t, ckc, yic: cell y of the top CLKB strap, the ck link to G16, the ck corridor and
    MR's yi strap; cin: cell y of the A2 pad in the top channel when A2 is an inner carry
    (no A2 pin, no bottom pad); clkb_pin: cell y span of the CLKB pin or None; cout: cell y of a
    top pad on the inverter's gate G22; ck_jumper: with the slice's CLK line through the stage,
    ck leaves the inverter MPI/MNI on the jumper J20 instead of straight up D19: n1 drain to
    J20's upper pad (the corridor level ckc), p1 drain and G16 on its lower pad (ck_t), and the
    lines of the slice pass between.  pair: Q2 shares Q1's zone (matrix.Hbt.pair).
    """
    t0 = round(off / SITE)
    S = _Stage(BP_GRID, s, io, t0, ns)
    c = S.c
    w = {"p1:G6": 0.56, "p1:G8": 0.56, "p0:G16": 0.30, "n0:G16": 0.37, "n0:G18": 0.30, "p1:G18": 0.56,
         "n1:G18": 0.30, "p0:G22": 0.30, "n0:G22": 0.30, "n0:G26": 0.30, "n0:G28": 0.30}
    yp, ub, yn, ckb, ubn = 2.3, 1.95, 1.6, 1.2, 0.95     # bottom channel levels, cell y
    qbp, qbn, ym = 1.98, 1.38, 2.6                        # MR bottom channel levels
    ubt, ht = (1.9, 1.95) if ubl is None else (top(ubl), top(ubl))   # row-local: ub pads/straps, h strap
    pads = [S.pad("ub", "J0", 1, ubt, dx=0.085), S.pad("ub", "J12", 1, ubt, dx=-0.085),
            S.pad("ub", "J0", 0, ub, dx=0.085), S.pad("ub", "J12", 0, ub, dx=-0.085),
            S.pad("CLKB", "G6", 1, top(ckb_t)), S.pad("CLKB", "G8", 1, top(ckb_t)),
            S.pad("CLKB", "G18", 1, top(ckb_t), dx=-0.1, vertical=True) if ck_jumper is None
            else S.pad("CLKB", "G18", 1, top(ckb_t)),
            S.pad("CLKB", "G6", 0, ckb), S.pad("CLKB", "G16", 0, ckb, dx=-0.1, vertical=True),
            S.pad("A1", "G4", 0, 2.55, dx=0.1), S.pad("B1", "G10", 0, 2.55),
            S.pad("ck", "G16", 1, top(ck_t)),
            S.pad("Y", "J14", 0, yp, dx=-0.1), S.pad("Y", "J14", 0, yn, dx=-0.1),
            S.pad("Y", "J20", 0, yp, dx=0.1), S.pad("Y", "J20", 0, yn, dx=0.1),
            S.pad("Y", "G22", 0, ym, dx=-0.14), S.pad("yi", "J24", 0, 2.32, dx=-0.12), S.pad("yi", "J24", 0, 1.04, dx=-0.12),
            S.pad("yi", "J24", 1, top(yic)), S.pad("yi", "G26", 1, top(yic)), S.pad("ck", "G28", 1, top(ckc))]
    pins = [S.pin("A1", 3, 0, 2.375, 3.085), S.pin("B1", 5, 0, 2.375, 3.085)]
    if cin is None:
        pads.append(S.pad("A2", "G2", 0, 2.55, dx=-0.1))
        pins.insert(0, S.pin("A2", 1, 0, 2.375, 3.085))
    else:
        pads.append(S.pad("A2", "G2", 1, top(cin), dx=0.06))     # clear of J0's ub pad
    if clkb_pin:
        pins.append(S.pin("CLKB", 3, 1, top(clkb_pin[0]), top(clkb_pin[1]), span=1))
    if y_pin:
        pins.append(S.pin("Y", 13, 0, 2.36, 3.09))
    t13, t14 = c("Q1", -3.6), c("Q1", -3.12)     # the Metal2 x tracks 13 and 14 of the stage
    straps = [
        # network (as ubm_dp_oai21_x1): ub ends down the jumpers, h ends joined over the head
        S.strap("ub", 1, [(("D1",), 2.3), (("D1",), ubt), (("J0", 0.085), ubt)]),
        S.strap("ub", 1, [(("D11",), 2.3), (("D11",), ubt), (("J12", -0.085), ubt)]),
        S.strap("h", 1, [(("D5",), 2.3), (("D5",), ht), (("D9",), ht), (("D9",), 2.3)]),
        S.strap("CLKB", 1, [(("G6",), top(ckb_t)), (c("G18", -0.1) if ck_jumper is None else c("G18"), top(ckb_t))]),
        S.strap("A1", 0, [(("G4", 0.1), 2.55), (f"t{S.t(3)}", 2.55)]),
        # clock inverter: ck across the channel at D19, to MPU's gate (G16) and out to the corridor
        # bottom: CLKB low from the head's pad to MNY; ub along the middle to Q4's base
        S.strap("CLKB", 0, [(("G6",), ckb), (("G16", -0.1), ckb)]),
        S.strap("ub", 0, [(("J0", 0.085), ub), (t14, ub), (t14, 2.41), (("Q1", -0.9), 2.41)]),
        S.strap("ub", 0, [(("D17",), 2.9), (("D17",), ub)]),
        S.strap("ub", 0, [(("D19",), 0.6), (("D19",), ubn), (("Q1",), ubn), (("Q1",), 2.4)]),
        # Y: p0 ends high, n0 end low, joined through J14/J20; out to the pin and Q4's emitter
        S.strap("Y", 0, [(("D15",), 3.1), (("D15",), yp), (("J14", -0.1), yp)]),
        S.strap("Y", 0, [(("J14", -0.1), yn), (("J20", 0.1), yn)]),
        S.strap("Y", 0, [(("D17",), 0.6), (("D17",), yn)]),
        S.strap("Y", 0, [(("D19",), 2.9), (("D19",), yp), (t13, yp)]),
        # zones and MR as in ubm_bn_aoi21_x1
        S.strap("VDD", 0, [(("Q1",), 4.7), (("Q1",), 5.2)]),
        S.strap("Y", 0, [(t13, 2.88), (("Q2", -1.65), 2.88), (("Q2", -1.65), 4.685), (("Q2", -0.9), 4.685)]),
        S.strap("VSS", 0, [(("Q2", -0.3), 3.3), (("Q2", -1.25), 3.3), (("Q2", -1.25), 0.0)]),
        S.strap("qb", 0, [(("Q2", 0.9), 2.41), (("Q2", 1.25), 2.41), (("Q2", 1.25), qbp), (("D25",), qbp), (("D25",), 2.9)]),
        S.strap("qb", 0, [(("Q2",), 2.4), (("Q2",), qbn), (("D29",), qbn), (("D29",), 0.6)]),
        S.strap("qb", 0, [(("D25",), 0.6), (("D25",), qbn)]),
        S.strap("Y", 0, [(("Q2", 0.9), 4.685), (("Q2", 1.6), 4.685), (("Q2", 1.6), ym), (("G22", -0.14), ym)]),
        S.strap("yi", 0, [(("D23",), 3.1), (("D23",), 2.32), (("J24", -0.12), 2.32)]),
        S.strap("yi", 0, [(("D23",), 0.6), (("D23",), 1.04), (("J24", -0.12), 1.04)]),
        S.strap("yi", 1, [(("J24",), top(yic)), (("G26",), top(yic))]),
    ]
    if ck_jumper is None:
        straps += [S.strap("ck", 1, [(("D19",), 0.6), (("D19",), 3.1)]),
                   S.strap("ck", 1, [(("G16",), top(ck_t)), (("D19",), top(ck_t))]),
                   S.strap("ck", 1, [(("D19",), top(ckc)), (("G28",), top(ckc))])]
    else:
        S.set("J20", "n1", "=ck")
        # the upper pad level with MNI's drain: shifted right, clear of its Activ, inside the zone's margin
        pads += [S.pad("ck", "J20", 1, top(ck_t)), S.pad("ck", "J20", 1, top(ckc), dx=0.11)]
        straps += [S.strap("ck", 1, [(("D19",), 3.1), (("D19",), top(ck_t))]),
                   S.strap("ck", 1, [(("G16",), top(ck_t)), (("J20",), top(ck_t))]),
                   S.strap("ck", 1, [(("D19",), 0.6), (("D19",), top(ckc)), (("G28",), top(ckc))])]
    if not y_pin:
        straps.append(S.strap("Y", 0, [(t13, yp), (t13, 2.88)]))
    if cout is not None:
        S.set("G22", "p1", "=Y")
        pads.append(S.pad("Y", "G22", 1, top(cout)))
    x = {c("J14"): round(off + 3.75, 3)}   # D13 is empty: J14 kept clear of J12 and its pads by hand
    if off:
        x[c("J0")] = round(off + X_J0, 3)
    return dict(cols=S.cols, pads=pads, pins=pins, straps=straps, w=S.w(w, BP_W[0], BP_W[1]), x=x,
                hbts=[Hbt(c("Q1"), c=S.n("VDD"), b=S.n("ub"), e=S.n("Y")), Hbt(c("Q2"), c=S.n("Y"), b=S.n("qb"), e=S.n("VSS"), pair=pair)])


def ubm_bp_oai21_x1():
    # Same frame as ubm_bn_aoi21_x1: Q4 (C VDD, B ub, E Y) in the first zone, Q3 (C Y, B qb, E VSS)
    # in the second, both reached from the bottom under one VDD bypass each.
    #  J0..J12  the PMOS network of ubm_dp_oai21_x1 with ub for Y (head in two fingers on G6/G8),
    #          the two ub ends brought down on J0/J12; A2, A1, B1 pinned below (above ub),
    #          CLKB pinned above on the head's strap.
    #  J14..J20 the ub group: p0 Y -ck- ub -CLKB- Y (MPU, MPC), n0 VSS -CLKB- Y -CLKB- ub
    #          (MNY, MNU); the Y ends in p0 and n0 meet on the jumpers J14/J20; ub leaves in p0
    #          (to Q4's base from the left) and in n0 (from below).  Above it the clock inverter
    #          ck = !CLKB (MPI, MNI) on G18, whose poly is also MPC's and MNU's gate.  MPU's ck
    #          comes up G16; ck leaves for Q3's base group along the corridor.
    #  D21..D29 (MR) as in ubm_bn_aoi21_x1 with ck for z and qb for nb.
    return _plan("ubm_bp_oai21_x1", _bp(), 52, *BP_W)
