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
         "p0:G21": 0.30, "n0:G21": 0.30, "p0:G25": 1.12, "p0:G27": 1.12, "n0:G25": 0.30, "n0:G27": 0.30,
         "p0:G12": 1.12}    # MPB wide: the precharge npn's base must lead Y, or MPY precharges alone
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


# -- wide cells: the stack block of ubm_dn_nand8_x1 / ubm_dp_nor8_x1, mirrored -------------
#
# The block is plans/dynamic.py's stack cell (the stack in the top half, every stack node's
# service device in the other top row, the nodes reaching them on nested L straps, the bottom
# half only poly, the clock strap and the input pins) with its output node renamed and its
# columns in reverse order, so that the output node's service column stands at the block's
# right edge, next to the output stage; its columns are named Ds<i>/Gs<i> after the dynamic
# cell's D<i>/G<i>.

def _stack_block(name, kind, node, drop_svc=False):
    """The mirrored stack block, its output node renamed `node`. drop_svc: without the output
    node's own service device (and its clock column); the node's strap then ends on its level
    above the stack's end column, for the plan to carry on."""
    from . import dynamic
    c = dynamic._stack_cell(name, kind, 4)
    X = c["X"]
    ysvc = [s for s in c["straps"] if s.net == "Y"][0].points[-1][0]
    i = int(ysvc[1:])
    # the output node's service device: the gate beside its column that has a width of its own
    gi = next(j for j in (i - 1, i + 1) if any(k.endswith(":" + X(j)) for k in c["w"]))
    gone = {X(i), X(gi)} if drop_svc else set()
    ren = lambda v: node if v == "Y" else v  # noqa: E731
    cname = lambda j: f"{c['cols'][j][0]}s{j}"  # noqa: E731
    cols = [(cname(j), {r: ren(v) for r, v in e.items()}) for j, (k, e) in enumerate(c["cols"])
            if X(j) not in gone][::-1]
    old = {X(j): cname(j) for j in range(len(c["cols"]))}
    mv = lambda x: old.get(x, x) if isinstance(x, str) else x  # noqa: E731
    straps = []
    for s in c["straps"]:
        if s.half != 1:
            continue
        pts = s.points[:2] if (s.net == "Y" and drop_svc) else s.points
        straps.append(Strap(node if s.net == "Y" else s.net, s.half, [(mv(x), y) for x, y in pts]))
    w = {f"{k.split(':')[0]}:{old[k.split(':')[1]]}": v for k, v in c["w"].items()
         if k.split(":")[1] not in gone}
    ck = "CLK" if kind == "n" else "CLKB"
    ckcols = [old[p.col] for p in c["pads"] if p.net == ck and p.col not in gone]
    gates = {g: old[X(c["s"] + 2 * k + 1)] for k, g in enumerate(c["gates"])}
    end = [s for s in straps if s.net == node][0].points[1]      # (stack end column, level)
    return dict(cols=cols, straps=straps, w=w, ckcols=ckcols, gates=gates, svc=old[ysvc],
                svc_gate=old[X(gi)], ck=ck, end=end)


def _grid(cols):
    """Grid text from [(column name, {row: entry})] (one definition for the file: the stage
    cells, the slice and the wide cells all use it)."""
    rows = ("n1", "p1", "p0", "n0")
    out = "  " + "  ".join(f"{h:6s}" for h, _ in cols) + "\n"
    for r in rows:
        out += f"{r}: " + "  ".join(f"{e[r]:6s}" for _, e in cols) + "\n"
    return out


def _col(name, **ent):
    e = {r: "." for r in ("n1", "p1", "p0", "n0")}
    e.update(ent)
    return (name, e)


def _place(plan):
    """Column x (um) and HBT zones (um) of a plan, as the generator places them."""
    from ..matrix import Drawer
    d = Drawer(plan)
    d.place_rows()
    d.place_columns()
    return {k: v / 1000 for k, v in d.xs.items()}, [(q.col, a / 1000, b / 1000) for q, a, b in d.zones]


def _fewest_sites(plan):
    """The least number of sites in which the generator places the plan's columns."""
    from ..matrix import Drawer, LayoutError
    xs, zones = _place(plan)
    n = int(max([*xs.values(), *(b for _, _, b in zones)]) / 0.48) + 3     # a few sites past the last column
    while n > 1:
        try:
            d = Drawer(Plan(**{**plan.__dict__, "sites": n - 1}))
            d.place_rows()
            d.place_columns()
        except LayoutError:
            break
        n -= 1
    return n


def _input_pins(gates, xs, taken=()):
    """Pads in two staggered bands below the stack's gates and a pin on the nearest free track."""
    pads, pins, straps = [], [], []
    for i, (g, col) in enumerate(gates.items()):
        gx = xs[col]
        t = round(gx / 0.48)
        y, band = (1.47, (1.115, 1.825)) if i % 2 == 0 else (2.31, (1.955, 2.665))
        pads.append(Pad(g, col, 0, y))
        pins.append(Pin(g, t, 0, *band))
        straps.append(Strap(g, 0, [(col, y), (f"t{t}", y)]))
    return pads, pins, straps


def ubm_bn_nand8_x1():
    # Columns, left to right:
    #  Ds36..Ds0  the stack block of ubm_dn_nand8_x1, mirrored, with z for Y: the foot at the far
    #          left, the 8-NMOS stack in n1 ending in z at Ds10, the precharge devices of n7..n4
    #          left of the stack and of n3..n1 and z (MPZ, on Ds0) right of it, all in p1; the
    #          bottom half carries the input pins and the clock strap.
    #          Under its last two clock columns MNZ's own foot MNG sits in n0 (VSS on Ds2, CLK on
    #          Gs1, fz uncontacted on Ds0), so the block's clock strap rises to the output stage's
    #          level at Gs7, and Gs3/Gs1 take their pads there.
    #  Gb      MNZ (n0, gate yi from the corridor).
    #  D11..D19 as ubm_bn_aoi21_x1's: the Q1 group (MPB, MPE, MPY in p0, MNB in n0), MNZ's Y on
    #          D11, Y through the jumper J16.
    #  Q1, Q2, D20..D28 (MR) as ubm_bn_aoi21_x1's.
    # z leaves MPZ's column along the top channel, rises into the corridor over Gb and runs over
    # to MR's G27 past MPE's gate pad on G14; yi comes back along the corridor to MNZ's Gb.
    sb = _stack_block("ubm_dn_nand8_x1", "n", "z")
    cols = [(h, dict(e)) for h, e in sb["cols"]]
    ent = dict(cols)
    ent["Ds2"]["n0"], ent[sb["svc_gate"]]["n0"], ent[sb["svc"]]["n0"] = "VSS", "CLK", "~"   # MNG
    cols += [
        _col("Gb", p1="=yi", p0="=yi", n0="yi"), _col("D11", p0="VDD", n0="Y"),
        _col("G12", p0="CLK"), _col("D13", p0="pb"), _col("G14", p1="=z", p0="z"), _col("D15", p0="Y"),
        _col("J16", p0="=Y"), _col("D17", p0="Y", n0="Y"), _col("G18", p0="CLK", n0="CLK"),
        _col("D19", p0="VDD", n0="pb"), _col("Q1"), _col("Q2"),
        _col("D20", p0="VDD", n0="VSS"), _col("G21", p0="Y", n0="Y"), _col("D22", p0="yi", n0="yi"),
        _col("J23", p1="=yi", p0="=yi", n0="=yi"), _col("D24", p0="nb", n0="nb"),
        _col("G25", p1="=yi", p0="yi", n0="yi"), _col("D26", p0="~", n0="VSS"),
        _col("G27", p1="=z", p0="z", n0="z"), _col("D28", p0="VDD", n0="nb")]
    w = dict(sb["w"], **{k: 0.30 for k in sb["w"] if k.endswith(":" + sb["svc_gate"])})   # MPZ 0.30
    w.update({"n0:Gb": 0.30, "p0:G14": 0.30, "n0:G18": 0.30, "p0:G21": 0.30, "n0:G21": 0.30,
              "p0:G25": 1.12, "p0:G27": 1.12, "n0:G25": 0.30, "n0:G27": 0.30, "p0:G12": 1.12})   # MPB as bn_aoi21
    hbts = [Hbt("Q1", c="VDD", b="pb", e="Y"), Hbt("Q2", c="Y", b="nb", e="VSS")]
    probe = Plan(name="ubm_bn_nand8_x1", sites=999, grid=_grid(cols), wn=0.74, wp=0.56, w=w,
                 hbts=hbts)
    xs, zones = _place(probe)
    z1 = zones[0][1]                       # Q1's zone edge: the Y pin and pb's riser stand on tracks in it
    ty, tp = round(z1 / 0.48) + 1, round(z1 / 0.48) + 2
    ck, yn, pbp, yp, pbn = 1.72, 1.38, 2.06, 2.42, 1.05     # bottom channel levels, cell y
    nbp, nbn, ym = 1.98, 1.38, 2.6                           # MR bottom channel levels
    zc, yic = 6.6, 6.0                                       # corridor, cell y
    top = lambda y: round(H - y, 3)  # noqa: E731  (cell y -> top-half row-local y)
    ipads, ipins, istraps = _input_pins(sb["gates"], xs)
    ckcols = sorted(sb["ckcols"], key=lambda c: xs[c])
    low, high = ckcols[:-2], ckcols[-2:]       # the last two clear of MNG: pads at the stage's level
    pads = [Pad("CLK", c, 0, 0.8) for c in low] + [Pad("CLK", c, 0, ck) for c in high] + ipads + [
        Pad("CLK", "G12", 0, ck), Pad("CLK", "G18", 0, ck),
        Pad("yi", "Gb", 1, top(5.38), dx=0.1, vertical=True), Pad("z", "G14", 1, top(zc)),
        Pad("Y", "J16", 0, yp), Pad("Y", "J16", 0, yn),
        Pad("Y", "G21", 0, ym, dx=-0.14), Pad("yi", "J23", 0, 2.32, dx=-0.12), Pad("yi", "J23", 0, 1.04, dx=-0.12),
        Pad("yi", "J23", 1, top(yic)), Pad("yi", "G25", 1, top(yic)), Pad("z", "G27", 1, top(zc))]
    pins = [Pin("CLK", 1, 0, 0.695, 1.405), Pin("Y", ty, 0, 2.36, 3.09)] + ipins
    straps = list(sb["straps"]) + istraps + [
        # clock: the block's strap low in the bottom channel, up at its last clock column to the
        # output stage's level
        Strap("CLK", 0, [("t1", 0.8), (low[-1], 0.8), (low[-1], ck), ("G18", ck)]),
        # z: from MPZ's column out right, up into the corridor, over to MR's G27
        Strap("z", 1, [(sb["svc"], 1.5), ("Gb", 1.5), ("Gb", top(zc)), ("G27", top(zc))]),
        # yi: from MR's J23/G25 along the corridor down to Gb (MNZ)
        Strap("yi", 1, [("Gb+0.1", top(5.38)), ("G12", top(5.38)), ("G12", top(yic)), ("G25", top(yic))]),
        # Q1 group
        Strap("Y", 0, [("D11", 0.6), ("D11", yn), ("D17", yn)]),
        Strap("Y", 0, [("D17", 0.6), ("D17", yn)]),
        Strap("Y", 0, [("D15", 3.1), ("D15", yp), (f"t{ty}", yp)]),
        Strap("Y", 0, [("D17", 2.9), ("D17", yp)]),
        Strap("pb", 0, [("D13", 2.9), ("D13", pbp), (f"t{tp}", pbp), (f"t{tp}", 2.41), ("Q1-0.9", 2.41)]),
        Strap("pb", 0, [("D19", 0.6), ("D19", pbn), ("Q1", pbn), ("Q1", 2.4)]),
        Strap("VDD", 0, [("Q1", 4.7), ("Q1", 5.2)]),
        Strap("Y", 0, [(f"t{ty}", 2.88), ("Q2-1.65", 2.88), ("Q2-1.65", 4.685), ("Q2-0.9", 4.685)]),
        Strap("VSS", 0, [("Q2-0.3", 3.3), ("Q2-1.25", 3.3), ("Q2-1.25", 0.0)]),
        Strap("nb", 0, [("Q2+0.9", 2.41), ("Q2+1.25", 2.41), ("Q2+1.25", nbp), ("D24", nbp), ("D24", 2.9)]),
        Strap("nb", 0, [("Q2", 2.4), ("Q2", nbn), ("D28", nbn), ("D28", 0.6)]),
        Strap("nb", 0, [("D24", 0.6), ("D24", nbn)]),
        Strap("Y", 0, [("Q2+0.9", 4.685), ("Q2+1.6", 4.685), ("Q2+1.6", ym), ("G21-0.14", ym)]),
        Strap("yi", 0, [("D22", 3.1), ("D22", 2.32), ("J23-0.12", 2.32)]),
        Strap("yi", 0, [("D22", 0.6), ("D22", 1.04), ("J23-0.12", 1.04)]),
    ]
    plan = Plan(name="ubm_bn_nand8_x1", sites=999, grid=_grid(cols), wn=0.74, wp=0.56, w=w,
                hbts=hbts, pads=pads, pins=pins, straps=straps)
    plan.sites = _fewest_sites(plan)
    return plan


def ubm_bp_nor8_x1():
    # Columns, left to right:
    #  Ds36..Ds2  the stack block of ubm_dp_nor8_x1, mirrored, with ub for Y and without Y's own
    #          predischarge device (ub is emptied through the transmission gate MNU/MPU, as in
    #          ubm_bp_oai21_x1): the head at the far left, the 8-PMOS stack in p1 ending in ub at
    #          Ds10, the predischarge devices of n1..n7 in n1; ub leaves the stack's end on the
    #          top channel's lowest level.  Ds2 (VSS of the last predischarge pair) also feeds MNW,
    #          and takes VDD in p1 for MPW.
    #  Ju      the inverter ui = !ub (MNW/MPW, gate ub), its poly going on down to the bottom
    #          channel, where ub leaves for Q4's base and the transmission gate.
    #  Di Gf Ds  ui on Di, its n1 and p1 ends joined through Gf's poly (two pads), so the top
    #          channel stays open for CLKB; Gf is MPF's gate (p0: Y on Di, VDD on Ds).
    #  J14..J20 as ubm_bp_oai21_x1's: MPU/MPC in p0, MNY/MNU in n0, the clock inverter ck = !CLKB
    #          on G18 above; CLKB comes to G18 along the top channel from a pad on the block's last
    #          clock column, and to G16 (MNY) along the bottom channel from the block's clock strap.
    #  Q1, Q2, D21..D29 (MR) as ubm_bp_oai21_x1's.
    sb = _stack_block("ubm_dp_nor8_x1", "p", "ub", drop_svc=True)
    cols = [(h, dict(e)) for h, e in sb["cols"]]
    cols[-1][1]["p1"] = "VDD"                     # Ds2: MPW's source
    cols += [
        _col("Ju", n1="ub", p1="ub", p0="=ub"), _col("Di", n1="ui", p1="ui", p0="Y"),
        _col("Gf", n1="=ui", p1="=ui", p0="ui"), _col("Ds", p0="VDD"),
        _col("J14", p0="=Y"), _col("D15", p0="Y", n0="VSS"), _col("G16", p1="=ck", p0="ck", n0="CLKB"),
        _col("D17", n1="VSS", p1="VDD", p0="ub", n0="Y"),
        _col("G18", n1="CLKB", p1="CLKB", p0="CLKB", n0="CLKB"),
        _col("D19", n1="ck", p1="ck", p0="Y", n0="ub"), _col("J20", p0="=Y"), _col("Q1"), _col("Q2"),
        _col("D21", p0="VDD", n0="VSS"), _col("G22", p0="Y", n0="Y"), _col("D23", p0="yi", n0="yi"),
        _col("J24", p1="=yi", p0="=yi", n0="=yi"), _col("D25", p0="qb", n0="qb"),
        _col("G26", p1="=yi", p0="yi", n0="yi"), _col("D27", p0="~", n0="VSS"),
        _col("G28", p1="=ck", p0="ck", n0="ck"), _col("D29", p0="VDD", n0="qb")]
    w = dict(sb["w"])
    w.update({"n1:Ju": 0.30, "p1:Ju": 0.30, "p0:Gf": 0.56,
              "p0:G16": 0.30, "n0:G16": 0.37, "n0:G18": 0.30, "p1:G18": 0.56, "n1:G18": 0.30,
              "p0:G22": 0.30, "n0:G22": 0.30, "n0:G26": 0.30, "n0:G28": 0.30})
    hbts = [Hbt("Q1", c="VDD", b="ub", e="Y"), Hbt("Q2", c="Y", b="qb", e="VSS")]
    probe = Plan(name="ubm_bp_nor8_x1", sites=999, grid=_grid(cols), wn=0.30, wp=1.12, w=w,
                 hbts=hbts)
    xs, zones = _place(probe)
    # J20's pads (shifted away from D19's Activ) keep half a poly space from Q1's zone: if the
    # zone's site edge falls too close, J20 moves right up to the next site edge's limit
    from ..geom import rule
    reach = 0.1 + (rule("Cnt_a") + 2 * rule("Cnt_d") + rule("Gat_b")) / 2000
    if xs["J20"] + reach > zones[0][1]:
        probe.x = {"J20": round(zones[0][1] + 0.48 - reach, 3)}
        xs, zones = _place(probe)
    z1 = zones[0][1]
    ty, tp = round(z1 / 0.48) + 1, round(z1 / 0.48) + 2
    yp, ub, yn, ckb, ubn = 2.3, 1.95, 1.6, 1.2, 0.95     # bottom channel levels, cell y
    qbp, qbn, ym = 1.98, 1.38, 2.6                        # MR bottom channel levels
    ckc, ck_t = 6.6, 5.84                                 # corridor ck; top ck link (cell y)
    ckb_t, uil, uih = 1.28, 0.92, 1.8                     # top CLKB, ui's two pads (top row-local)
    top = lambda y: round(H - y, 3)  # noqa: E731  (cell y -> top-half row-local y)
    ipads, ipins, istraps = _input_pins(sb["gates"], xs)
    ckcols = sorted(sb["ckcols"], key=lambda c: xs[c])
    last_ck = ckcols[-1]
    end_col, end_lvl = sb["end"]
    pads = [Pad("CLKB", c, 0, 0.8) for c in ckcols] + ipads + [
        Pad("CLKB", last_ck, 1, ckb_t, dx=0.1, vertical=True),
        Pad("CLKB", "G18", 1, ckb_t, dx=-0.1, vertical=True),
        Pad("CLKB", "G16", 0, ckb, dx=-0.1, vertical=True),
        Pad("ub", "Ju", 1, end_lvl, dx=-0.1, vertical=True), Pad("ub", "Ju", 0, ub),
        Pad("ui", "Gf", 1, uil, dx=0.1), Pad("ui", "Gf", 1, uih),
        Pad("ck", "G16", 1, top(ck_t)),
        Pad("Y", "J14", 0, yp, dx=-0.1), Pad("Y", "J14", 0, yn, dx=-0.1),
        Pad("Y", "J20", 0, yp, dx=0.1), Pad("Y", "J20", 0, yn, dx=0.1),
        Pad("Y", "G22", 0, ym, dx=-0.14), Pad("yi", "J24", 0, 2.32, dx=-0.12), Pad("yi", "J24", 0, 1.04, dx=-0.12),
        Pad("yi", "J24", 1, top(6.0)), Pad("yi", "G26", 1, top(6.0)), Pad("ck", "G28", 1, top(ckc))]
    pins = [Pin("CLKB", 1, 0, 0.695, 1.405), Pin("Y", ty, 0, 2.36, 3.09)] + ipins
    straps = list(sb["straps"]) + istraps + [
        # ub: from the stack's end along the top channel to the inverter's gate, down its poly
        Strap("ub", 1, [(end_col, end_lvl), ("Ju-0.1", end_lvl)]),
        # ui: n1 end low and p1 end high onto Gf's two pads
        Strap("ui", 1, [("Di", 0.6), ("Di", uil), ("Gf+0.1", uil)]),
        Strap("ui", 1, [("Di", 3.1), ("Di", uih), ("Gf", uih)]),
        # CLKB: top from the block's last clock column to the clock inverter (G18); bottom from the
        # block's clock strap to MNY's gate (G16)
        Strap("CLKB", 1, [(f"{last_ck}+0.1", ckb_t), ("G18-0.1", ckb_t)]),
        Strap("CLKB", 0, [("t1", 0.8), (last_ck, 0.8), (last_ck, ckb), ("G16-0.1", ckb)]),
        # clock inverter: ck across the channel at D19, to MPU's gate (G16) and out to the corridor
        Strap("ck", 1, [("D19", 0.6), ("D19", 3.1)]),
        Strap("ck", 1, [("G16", top(ck_t)), ("D19", top(ck_t))]),
        Strap("ck", 1, [("D19", top(ckc)), ("G28", top(ckc))]),
        Strap("yi", 1, [("J24", top(6.0)), ("G26", top(6.0))]),
        # bottom: ub from Ju to Q4's base (from the left and from below) and the gate's ends
        Strap("ub", 0, [("Ju", ub), (f"t{tp}", ub), (f"t{tp}", 2.41), ("Q1-0.9", 2.41)]),
        Strap("ub", 0, [("D17", 2.9), ("D17", ub)]),
        Strap("ub", 0, [("D19", 0.6), ("D19", ubn), ("Q1", ubn), ("Q1", 2.4)]),
        # Y: MPF's and MPU's p0 ends high onto J14, the n0 end low, joined through J14/J20
        Strap("Y", 0, [("Di", 3.1), ("Di", yp), ("J14-0.1", yp)]),
        Strap("Y", 0, [("D15", 3.1), ("D15", yp), ("J14-0.1", yp)]),
        Strap("Y", 0, [("J14-0.1", yn), ("J20+0.1", yn)]),
        Strap("Y", 0, [("D17", 0.6), ("D17", yn)]),
        Strap("Y", 0, [("D19", 2.9), ("D19", yp), (f"t{ty}", yp)]),
        # zones and MR as in ubm_bp_oai21_x1
        Strap("VDD", 0, [("Q1", 4.7), ("Q1", 5.2)]),
        Strap("Y", 0, [(f"t{ty}", 2.88), ("Q2-1.65", 2.88), ("Q2-1.65", 4.685), ("Q2-0.9", 4.685)]),
        Strap("VSS", 0, [("Q2-0.3", 3.3), ("Q2-1.25", 3.3), ("Q2-1.25", 0.0)]),
        Strap("qb", 0, [("Q2+0.9", 2.41), ("Q2+1.25", 2.41), ("Q2+1.25", qbp), ("D25", qbp), ("D25", 2.9)]),
        Strap("qb", 0, [("Q2", 2.4), ("Q2", qbn), ("D29", qbn), ("D29", 0.6)]),
        Strap("qb", 0, [("D25", 0.6), ("D25", qbn)]),
        Strap("Y", 0, [("Q2+0.9", 4.685), ("Q2+1.6", 4.685), ("Q2+1.6", ym), ("G22-0.14", ym)]),
        Strap("yi", 0, [("D23", 3.1), ("D23", 2.32), ("J24-0.12", 2.32)]),
        Strap("yi", 0, [("D23", 0.6), ("D23", 1.04), ("J24-0.12", 1.04)]),
    ]
    plan = Plan(name="ubm_bp_nor8_x1", sites=999, grid=_grid(cols), wn=0.30, wp=1.12, w=w,
                hbts=hbts, x=probe.x, pads=pads, pins=pins, straps=straps)
    plan.sites = _fewest_sites(plan)
    return plan
