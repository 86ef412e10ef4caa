"""Gate-matrix device generator for the double-height template.

A cell is drawn from a designer's stick grid: columns alternate between
diffusion (D...) and gate (G..., J... for poly wires) columns; four device rows
run bottom to top n0 (NMOS), p0 (PMOS), p1 (PMOS), n1 (NMOS).

  diffusion entry:  NET  contact + Metal1 strap   ~  diffusion, no contact (series node)   .  none
  gate entry:       NET  a transistor gate        =NET  poly wire over no diffusion          .  none

A gate pad placed on a rail (y = 0.22 on the outer VSS rail, 3.78 on VDD) ties
that gate to the supply directly: its contact lands under the rail's Metal1,
and the tap under the rail is gapped around the pad.

Device widths default to the plan's wn (n rows) / wp (p rows); Plan.w overrides
one device ("p1:G3": 0.30).  Every device keeps its row's rail-side Activ edge;
a diffusion column takes the widest device beside it, and a narrower gate is
then kept Gat.d clear of the wider Activ step.

The generator places columns at the closest pitch the kit rules allow, draws
Activ, GatPoly (merged through rows where the gate net continues, crossing the
middle rail through a gap in the VDD tap), contacts and Metal1 straps (trimmed
clear of other nets' Metal1), gate pads, pins and labels. Supply straps run to
their rail by themselves.

An HBT zone (grid column "Q<name>", every entry ".") holds one kit npn13G2
PCell (placed by ubmanch/npn.py, never redrawn) in an "open frame": only the
outer VSS rails and taps run through it; the middle VDD rail, VDD tap, NWell
and PMOS pSD stop at the zone edges as at a cell edge, because the device's
emitter sits where the rail would be. VDD keeps running through the cell on
Metal1: up (or down) the zone's left edge, over (or under) the device, and
down (up) its right edge back to the rail. The device's terminals are then
reached from the other half: Hbt.reach says which half of the cell sees them.
"""
from dataclasses import dataclass, field

import klayout.db as db

from . import kit, npn
from .geom import nm, rule, snap
from .template import Template

ROWS = ("n0", "p0", "p1", "n1")          # bottom to top
HALF = {"n0": 0, "p0": 0, "p1": 1, "n1": 1}
SUPPLY = {"n": "VSS", "p": "VDD"}


def hbt_span() -> int:
    """Width (nm) of one npn13G2 PCell."""
    return npn.footprint()["bbox"].width()


def hbt_margin() -> int:
    """Zone edge to device bbox (nm): see npn.zone_margin."""
    return npn.zone_margin()


class LayoutError(ValueError):
    def __init__(self, cell, msg):
        super().__init__(f"{cell}: {msg}")


@dataclass
class Pad:
    """A gate contact: poly pad on column `col` at row-local y (um) of `half`, shifted dx (um).

    Its Metal1 takes the contact's end-cap enclosure left and right, or, with
    vertical=True, above and below (a narrow landing between close neighbours).
    """
    net: str
    col: str
    half: int
    y: float
    dx: float = 0.0
    vertical: bool = False


@dataclass
class Pin:
    """A vertical Metal1 pin on Metal2 x track `track`, row-local y0..y1 (um) of `half`.
    span=k stretches it over k more tracks to the right: two x access points where the
    channel has room for only one Metal1 y track."""
    net: str
    track: int
    half: int
    y0: float
    y1: float
    span: int = 0


@dataclass
class Strap:
    """A Metal1 path through points (x, y) of `half`; x is a column name ('G1+0.14': shifted), 't<k>' track or um."""
    net: str
    half: int
    points: list
    width: float = 0.0   # 0: the kit's minimum Metal1 width


@dataclass
class Hbt:
    """One npn13G2 in grid column `col` ("Q..."): its nets, and the half ("bottom"/"top")
    from which its terminals are reached. The VDD bypass goes round the other side.
    mirror=True flips the device up-down (C below E, B above); pair=True puts it in the zone of
    the Q column just before it (both reached from the same side), bbox against bbox."""
    col: str
    c: str
    b: str
    e: str
    reach: str = "bottom"
    mirror: bool = False
    pair: bool = False     # share the previous Q column's zone: the two devices' bboxes abut
                           # (their p+ rings side by side), one margin at each outer edge, one bypass


@dataclass
class Plan:
    name: str
    sites: int
    grid: str
    wn: float                       # NMOS width, um (both n rows)
    wp: float                       # PMOS width, um (both p rows)
    pads: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    x: dict = field(default_factory=dict)   # column -> minimum x (um), to align with tracks
    left: float = 0.0                       # x (um) of the first column, 0: automatic
    w: dict = field(default_factory=dict)   # "row:GATECOL" -> that device's width (um), default wn/wp
    hbts: list = field(default_factory=list)   # Hbt per "Q" column of the grid


def parse_grid(name, text):
    lines = [l.split() for l in text.strip().splitlines() if l.strip()]
    head, body = lines[0], lines[1:]
    rows = {}
    for f in body:
        r = f[0].rstrip(":")
        if r not in ROWS:
            raise LayoutError(name, f"unknown row {r!r} in grid (rows are {ROWS})")
        if len(f) - 1 != len(head):
            raise LayoutError(name, f"row {r} has {len(f)-1} entries for {len(head)} columns")
        rows[r] = f[1:]
    for r in ROWS:
        rows.setdefault(r, ["."] * len(head))
    kinds = [h[0] for h in head]
    for a, b in zip(kinds, kinds[1:]):
        if "Q" in (a, b):
            continue                  # an HBT zone ends the MOS columns like a cell edge
        if (a == "D") == (b == "D"):
            raise LayoutError(name, f"columns must alternate diffusion/gate: {head}")
    for i, h in enumerate(head):
        if h[0] == "Q" and any(rows[r][i] != "." for r in ROWS):
            raise LayoutError(name, f"HBT column {h} holds MOS entries; it must be all '.'")
    cols = [(h, {r: rows[r][i] for r in ROWS}) for i, h in enumerate(head)]
    return cols


class Drawer:
    """Holds the shapes of one cell while the plan is drawn."""

    def __init__(self, plan: Plan, tpl: Template = None):
        self.p = plan
        self.t = tpl or Template()
        self.cols = parse_grid(plan.name, plan.grid)
        self.col_index = {h: i for i, (h, _) in enumerate(self.cols)}
        self.width = plan.sites * nm(self.t.site_w)
        self.H = nm(self.t.height)
        self.shapes = {}           # layer name -> db.Region
        self.m1 = []               # (net, db.Box) explicit Metal1, for strap trimming
        self.labels = []           # (net, x, y)
        self.xs = {}
        self.rows_y = {}
        self.pad_boxes = []        # (net, contact box): the only contact of a gate pad
        self.strap_boxes = []      # (net, box) per strap segment

    # -- helpers -------------------------------------------------------
    def add(self, layer, box):
        self.shapes.setdefault(layer, db.Region()).insert(box)

    def err(self, msg):
        raise LayoutError(self.p.name, msg)

    def cy(self, half, y_row):
        """Row-local nm -> cell nm."""
        return y_row if half == 0 else self.H - y_row

    def xof(self, ref):
        if isinstance(ref, str):
            if ref in self.xs:
                return self.xs[ref]
            for sign in "+-":
                col, op, off = ref.partition(sign)
                if op and col in self.xs:      # "G1+0.14": a column's x shifted, e.g. to a shifted pad
                    return self.xs[col] + (1 if sign == "+" else -1) * nm(float(off))
            if ref.startswith("t"):
                return int(ref[1:]) * nm(kit.tracks()[("Metal2", "X")][1])
            self.err(f"unknown x reference {ref!r}")
        return nm(ref)

    # -- rows ----------------------------------------------------------
    def place_rows(self):
        t = self.t
        wn, wp = nm(self.p.wn), nm(self.p.wp)
        n_lo, n_hi, p_lo, p_hi = (nm(v) for v in (t.n_lo, t.n_hi, t.p_lo, t.p_hi))
        if wn > n_hi - n_lo or wp > p_hi - p_lo:
            self.err(f"device width wn={self.p.wn} wp={self.p.wp} does not fit the template bands")
        if wn < rule("Act_a") or wp < rule("Act_a"):
            self.err("device width below the kit's minimum Activ width")
        for key, w in self.p.w.items():
            r, _, h = key.partition(":")
            if r not in ROWS or h not in [c for c, _ in self.cols] or h[0] == "D":
                self.err(f"width override {key!r}: not a row:gate-column of the grid")
            lim = (n_hi - n_lo) if r[0] == "n" else (p_hi - p_lo)
            if not rule("Act_a") <= nm(w) <= lim:
                self.err(f"width override {key}={w} outside the kit minimum / template band")
        # NMOS hugs its rail side, PMOS hugs the middle rail: the gap band between is the routing channel
        for r in ROWS:
            half = HALF[r]
            lo, hi = (n_lo, n_lo + wn) if r[0] == "n" else (p_hi - wp, p_hi)
            a, b = self.cy(half, lo), self.cy(half, hi)
            self.rows_y[r] = (min(a, b), max(a, b))

    def _span(self, r, w):
        """Cell y range of a device of width w (nm) in row r, on the row's rail-side edge."""
        t, half = self.t, HALF[r]
        lo, hi = (nm(t.n_lo), nm(t.n_lo) + w) if r[0] == "n" else (nm(t.p_hi) - w, nm(t.p_hi))
        a, b = self.cy(half, lo), self.cy(half, hi)
        return (min(a, b), max(a, b))

    def _is_gate(self, v):
        return v != "." and not v.startswith("=")

    def gwidth(self, r, h):
        """Width (nm) of the device on gate column h, row r."""
        k = f"{r}:{h}"
        if k in self.p.w:
            return nm(self.p.w[k])
        return nm(self.p.wn if r[0] == "n" else self.p.wp)

    def dwidth(self, r, i):
        """Width (nm) of the diffusion column at index i of row r: its widest gate neighbour."""
        ws = [self.gwidth(r, self.cols[j][0]) for j in (i - 1, i + 1)
              if 0 <= j < len(self.cols) and self._is_gate(self.cols[j][1][r])]
        return max(ws) if ws else nm(self.p.wn if r[0] == "n" else self.p.wp)

    def gy(self, r, h):
        return self._span(r, self.gwidth(r, h))

    def dy(self, r, h):
        return self._span(r, self.dwidth(r, self.col_index[h]))

    # -- columns -------------------------------------------------------
    def _pair_dist(self, d, g, dh=None, gh=None):
        """Least centre distance between a diffusion column d and a gate column g (entry dicts)."""
        ca, cf, ga, gb, cc, gd, ab = (rule(k) for k in ("Cnt_a", "Cnt_f", "Gat_a", "Gat_b", "Cnt_c", "Gat_d", "Act_b"))
        need = 0
        has_poly = any(v != "." for v in g.values())
        has_diff = any(v != "." for v in d.values())
        if has_poly and has_diff:
            need = (ga + gb) // 2
        for r in ROWS:
            dv, gv = d[r], g[r]
            gate = gv not in (".",) and not gv.startswith("=")
            contact = dv not in (".", "~")
            if gate:
                if dv == ".":
                    self.err(f"row {r}: gate {gv} has no diffusion beside it")
                need = max(need, ca // 2 + cf + ga // 2 if contact else (ga + gb) // 2)
                if dh is not None and self.dwidth(r, self.col_index[dh]) > self.gwidth(r, gh):
                    need = max(need, ca // 2 + cc + gd + ga // 2)     # narrower gate beside a wider Activ step
            elif contact:
                if gv.startswith("="):
                    need = max(need, ca // 2 + cc + gd + ga // 2)
                else:
                    need = max(need, ca // 2 + cc + ab // 2)
            elif dv == "~":
                self.err(f"row {r}: uncontacted diffusion '~' must lie between two gates")
        return need

    def place_columns(self):
        names = [h for h, _ in self.cols]
        edge_poly = rule("Gat_b") // 2 + rule("Gat_a") // 2
        edge_act = nm(self.t.act_edge) + rule("Cnt_c") + rule("Cnt_a") // 2
        margin = lambda h: edge_act if h[0] == "D" else edge_poly  # noqa: E731  (a column to a cell/zone edge)
        site = nm(self.t.site_w)
        self.zones = []            # (hbt, x0, x1) in nm: the open-frame x ranges
        hbts = {q.col: q for q in self.p.hbts}
        x = nm(self.p.left) if self.p.left else margin(names[0])
        prev = None
        for h, ent in self.cols:
            if h[0] == "Q":
                if h not in hbts:
                    self.err(f"HBT column {h} has no Hbt entry in the plan")
                if hbts[h].pair:
                    # one zone for two devices, bbox against bbox: the first stays where it was
                    # in its own zone, the zone grows to the next site edge past the second's margin
                    if prev is None or prev[0][0] != "Q":
                        self.err(f"Hbt {h}: pair=True needs a Q column just before it")
                    q0, x0, _ = self.zones[-1]
                    if (q0.reach, q0.mirror) != (hbts[h].reach, hbts[h].mirror) or q0.pair:
                        self.err(f"Hbt {h}: a pair shares one bypass, so both devices face the same way")
                    self.xs[h] = self.xs[prev[0]] + hbt_span()
                    w = -(-(self.xs[h] + hbt_span() // 2 + hbt_margin() - x0) // site) * site
                    self.zones[-1] = (q0, x0, x0 + w)
                    self.zones.append((hbts[h], x0, x0 + w))
                    prev = (h, ent)
                    continue
                # the zone starts on a site edge past the last MOS column, as if a new cell began there
                if prev is None:
                    x0 = 0
                elif prev[0][0] == "Q":
                    x0 = self.zones[-1][2]                 # two devices side by side: zone after zone
                else:
                    x0 = -(-(x + margin(prev[0])) // site) * site
                w = -(-(hbt_span() + 2 * hbt_margin()) // site) * site
                self.zones.append((hbts[h], x0, x0 + w))
                self.xs[h] = x0 + w // 2
                prev = (h, ent)
                continue
            if prev is not None and prev[0][0] == "Q":
                x = self.zones[-1][2] + margin(h)          # first column after a zone: as at a cell edge
            elif prev is not None:
                ph, pe = prev
                d, g = (pe, ent) if ph[0] == "D" else (ent, pe)
                dh, gh = (ph, h) if ph[0] == "D" else (h, ph)
                x += self._pair_dist(d, g, dh, gh)
            want = nm(self.p.x[h]) if h in self.p.x else None
            if want is not None:
                if want < x:
                    self.err(f"column {h} pinned at {self.p.x[h]} um but the rules need >= {x/1000:.3f}")
                x = want
            self.xs[h] = x
            prev = (h, ent)
        for q in self.p.hbts:
            if q.col not in self.xs:
                self.err(f"Hbt {q.col} is not a column of the grid")
        last_h = self.cols[-1][0]
        end = self.zones[-1][2] if last_h[0] == "Q" else x + margin(last_h)
        if end > self.width:
            self.err(f"devices need {end/1000:.3f} um but {self.p.sites} sites give {self.width/1000:.3f} um")

    # -- diffusion -----------------------------------------------------
    def draw_activ(self):
        ca, cc = rule("Cnt_a"), rule("Cnt_c")
        for r in ROWS:
            for i, (h, ent) in enumerate(self.cols):
                v = ent[r]
                if h[0] == "D":
                    if v == ".":
                        continue
                    y0, y1 = self.dy(r, h)
                    self.add("Activ", db.Box(self.xs[h] - ca // 2 - cc, y0, self.xs[h] + ca // 2 + cc, y1))
                elif self._is_gate(v):
                    nb = [self.cols[j] for j in (i - 1, i + 1) if 0 <= j < len(self.cols)]
                    if len(nb) < 2 or any(e[r] == "." for _, e in nb):
                        self.err(f"row {r}: diffusion ends at the gate on column {h}")
                    y0, y1 = self.gy(r, h)
                    self.add("Activ", db.Box(self.xs[nb[0][0]], y0, self.xs[nb[1][0]], y1))
        # pSD over PMOS comes from the template's fixed band, see frame()

    # -- poly ------------------------------------------------------------
    def draw_poly(self):
        ga, gc = rule("Gat_a"), rule("Gat_c")
        pad = rule("Cnt_a") + 2 * rule("Cnt_d")
        self.crossings = []
        for h, ent in self.cols:
            if h[0] == "D":
                continue
            x = self.xs[h]
            groups = []   # [net, y_lo, y_hi, rows]
            for r in ROWS:
                v = ent[r]
                if v == ".":
                    continue
                net = v.lstrip("=")
                y0, y1 = self.gy(r, h) if self._is_gate(v) else self.rows_y[r]
                lo, hi = y0 - gc, y1 + gc
                if groups and groups[-1][0] == net and groups[-1][3][-1] == ROWS[ROWS.index(r) - 1]:
                    groups[-1][2] = hi
                    groups[-1][3].append(r)
                else:
                    groups.append([net, lo, hi, [r]])
            for pd in self.p.pads:
                if pd.col != h:
                    continue
                y = self.cy(pd.half, nm(pd.y))
                mine = [g for g in groups if g[0] == pd.net]
                if not mine:
                    self.err(f"pad {pd.net} on column {h}: no poly of that net there")
                g = min(mine, key=lambda g: 0 if g[1] <= y <= g[2] else min(abs(y - g[1]), abs(y - g[2])))
                g[1], g[2] = min(g[1], y - pad // 2), max(g[2], y + pad // 2)
                px = x + nm(pd.dx)
                self.add("GatPoly", db.Box(px - pad // 2, y - pad // 2, px + pad // 2, y + pad // 2))
                self.add("GatPoly", db.Box(min(x, px) - ga // 2, y - pad // 2, max(x, px) + ga // 2, y + pad // 2))
                # a pad on a rail ties its gate to that supply through the rail's Metal1; the tap is gapped
                tap_hw = nm(self.t.row.tap_hw)
                for ry in (0, self.H):
                    # the abutting kit row's own tap Activ reaches across the outer rail, over this poly
                    if abs(y - ry) < pad // 2 + rule("Gat_d") + tap_hw:
                        self.err(f"pad {pd.net} on column {h} sits on an outer VSS rail: the neighbouring "
                                 "row's tap would cross its poly; tie it in the channel instead")
                for ry in (self.H // 2,):
                    if abs(y - ry) < pad // 2 + rule("Gat_d") + tap_hw:
                        self.crossings.append((px, pad // 2 + rule("Gat_d"), ry))
                ca = rule("Cnt_a")
                cbox = db.Box(px - ca // 2, y - ca // 2, px + ca // 2, y + ca // 2)
                self.add("Cont", cbox)
                self.pad_boxes.append((pd.net, cbox))
                c1 = rule("M1_c1")
                if pd.vertical:
                    m1 = db.Box(px - ca // 2, y - ca // 2 - c1, px + ca // 2, y + ca // 2 + c1)
                else:
                    m1 = db.Box(px - ca // 2 - c1, y - ca // 2, px + ca // 2 + c1, y + ca // 2)
                self.metal(pd.net, m1)
            for net, lo, hi, rows in groups:
                self.add("GatPoly", db.Box(x - ga // 2, lo, x + ga // 2, hi))
                if "p0" in rows and "p1" in rows:
                    self.crossings.append((x, ga // 2 + rule("Gat_d"), self.H // 2))

    # -- metal -------------------------------------------------------------
    def metal(self, net, box):
        self.m1.append((net, box))
        self.add("Metal1", box)

    def draw_pins_straps(self):
        vw = rule("V1_a") + 2 * rule("V1_c")       # a Via1 lands on the pin with its side enclosure
        for pin in self.p.pins:
            x = self.xof(f"t{pin.track}")
            if not (0 < x < self.width):
                self.err(f"pin {pin.net} on track {pin.track} lies on or outside the cell edge")
            a, b = self.cy(pin.half, nm(pin.y0)), self.cy(pin.half, nm(pin.y1))
            x2 = self.xof(f"t{pin.track + pin.span}")
            box = db.Box(x - vw // 2, min(a, b), x2 + vw // 2, max(a, b))
            self.metal(pin.net, box)
            self.add("Metal1.pin", box)
            self.labels.append((pin.net, x, (a + b) // 2))
        for s in self.p.straps:
            w = nm(s.width) if s.width else rule("M1_a")
            pts = [(self.xof(px), self.cy(s.half, nm(py))) for px, py in s.points]
            for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
                if xa != xb and ya != yb:
                    self.err(f"strap {s.net}: segment {xa},{ya} -> {xb},{yb} is not Manhattan")
                seg = db.Box(min(xa, xb) - w // 2, min(ya, yb) - w // 2, max(xa, xb) + w // 2, max(ya, yb) + w // 2)
                self.metal(s.net, seg)
                self.strap_boxes.append((s.net, seg))

    def _clear(self, net, box):
        sp = rule("M1_b")
        for n, b in self.m1:
            if n != net and b.enlarged(sp - 1, sp - 1).overlaps(box):
                return False
        return True

    def draw_contacts(self):
        """Contact stacks on every contacted diffusion, trimmed clear of other nets' Metal1."""
        ca, cb, cc, c1 = rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c"), rule("M1_c1")
        strips = []
        for h, ent in self.cols:
            if h[0] != "D":
                continue
            x = self.xs[h]
            for r in ROWS:
                net = ent[r]
                if net in (".", "~"):
                    continue
                y0, y1 = self.dy(r, h)
                span = (y1 - y0) - 2 * cc
                n = (span + cb) // (ca + cb)
                if n < 1:
                    self.err(f"row {r} too narrow for a contact")
                stack = n * ca + (n - 1) * cb
                first = y0 + cc + (span - stack) // 2
                cys = [first + i * (ca + cb) for i in range(n)]
                supply = net == SUPPLY[r[0]]
                rail_y = None
                if supply:
                    rail_y = (0 if HALF[r] == 0 else self.H) if r[0] == "n" else self.H // 2

                min_len = -(-nm(1000 * kit.rule("M1_d")) // ca)   # M1.d area at the minimum width

                def strip(cs):
                    lo, hi = cs[0] - c1, cs[-1] + ca + c1
                    if rail_y is not None:
                        lo, hi = min(lo, rail_y), max(hi, rail_y)
                    short = min_len - (hi - lo)
                    if short > 0:      # grow toward the middle of the diffusion, never past it
                        lo, hi = max(y0, lo - short // 2 - 5), min(y1, hi + short - short // 2 + 5)
                    return db.Box(x - ca // 2, lo, x + ca // 2, hi)
                # trim from the end away from the rail first, then the other end
                while cys and not self._clear(net, strip(cys)):
                    if rail_y is not None:
                        cys = cys[:-1] if rail_y <= y0 else cys[1:]
                    else:
                        top_ok = self._clear(net, strip(cys[:-1])) if len(cys) > 1 else False
                        cys = cys[:-1] if (top_ok or len(cys) == 1) else cys[1:]
                if not cys:
                    self.err(f"column {h} row {r}: no contact of {net} fits clear of other nets' Metal1")
                for cy in cys:
                    self.add("Cont", db.Box(x - ca // 2, cy, x + ca // 2, cy + ca))
                strips.append((net, strip(cys)))
        for net, b in strips:
            self.metal(net, b)

    # -- HBT zones ---------------------------------------------------------------
    def draw_hbts(self):
        """Device terminals as Metal1 of their nets (so straps and contacts keep clear), and
        the VDD bypass round each device on the side away from where its terminals are reached."""
        H, hw = self.H, nm(self.t.row.rail_hw)
        # the bypass keeps the rail's full width (no neck for the row's VDD current), so it
        # is wide Metal1 and keeps the wide-metal space from the device's terminals
        sp = rule("M1_e") if 2 * hw >= rule("M1_e_w") else rule("M1_b")
        fp = npn.footprint()
        self.hbt_places = []       # (Hbt, db.Trans) for the instances
        looped = set()             # a pair's zone gets one bypass
        for q, x0, x1 in self.zones:
            if q.reach not in ("bottom", "top"):
                self.err(f"Hbt {q.col}: reach must be 'bottom' or 'top'")
            oy = npn.origin_y_nm(H, q.mirror)
            cx = self.xs[q.col]
            tr = db.Trans(db.Trans.M0 if q.mirror else db.Trans.R0, cx, oy)
            self.hbt_places.append((q, tr))
            for term, net in (("C", q.c), ("B", q.b), ("E", q.e)):
                self.m1.append((net, fp["terminals"][term].transformed(tr)))
            m1 = fp["m1"].transformed(tr)
            if (x0, x1) in looped:
                continue
            looped.add((x0, x1))
            # legs inside the zone edges by the wide-metal space less the half space the MOS side keeps
            inset = rule("M1_e") - rule("M1_b") // 2
            xl, xr = x0 + inset, x1 - inset
            if q.reach == "bottom":                # bypass over the device
                lo = m1.top + sp
                parts = [db.Box(xl, lo, xr, lo + 2 * hw), db.Box(xl, H // 2 - hw, xl + 2 * hw, lo + 2 * hw),
                         db.Box(xr - 2 * hw, H // 2 - hw, xr, lo + 2 * hw)]
                if lo + 2 * hw + sp > H - hw:
                    self.err(f"{q.col}: no room for the VDD bypass above the device")
            else:                                  # bypass under the device
                hi = m1.bottom - sp
                parts = [db.Box(xl, hi - 2 * hw, xr, hi), db.Box(xl, hi - 2 * hw, xl + 2 * hw, H // 2 + hw),
                         db.Box(xr - 2 * hw, hi - 2 * hw, xr, H // 2 + hw)]
                if hi - 2 * hw - sp < hw:
                    self.err(f"{q.col}: no room for the VDD bypass below the device")
            parts += [db.Box(x0, H // 2 - hw, xl + 2 * hw, H // 2 + hw), db.Box(xr - 2 * hw, H // 2 - hw, x1, H // 2 + hw)]
            for b in parts:
                self.metal("VDD", b)
                self.add("Metal1.pin", b)

    def segments(self):
        """[(a, b)] x ranges (nm) of the MOS template: the cell width less the HBT zones."""
        out, a = [], 0
        for _, x0, x1 in sorted(self.zones, key=lambda z: z[1]):
            if x0 > a:
                out.append((a, x0))
            a = x1
        if a < self.width:
            out.append((a, self.width))
        return out

    # -- frame ---------------------------------------------------------------
    def frame(self):
        """Rails, taps, wells and implants of the template, with tap gaps where poly crosses or a pad
        sits on a rail. The middle rail, VDD tap, NWell and PMOS pSD run only over the MOS segments."""
        r, W, H = self.t.row, self.width, self.H
        rail, tap = nm(r.rail_hw), nm(r.tap_hw)
        segs = self.segments()
        for y, net in ((0, "VSS"), (H, "VSS")):
            b = db.Box(0, y - rail, W, y + rail)
            self.add("Metal1", b)
            self.add("Metal1.pin", b)
            self.m1.append((net, b))
        for a, b_ in segs:
            b = db.Box(a, H // 2 - rail, b_, H // 2 + rail)
            self.add("Metal1", b)
            self.add("Metal1.pin", b)
            self.m1.append(("VDD", b))
        vdd_x = (segs[0][0] + segs[0][1]) // 2 if segs else W // 2
        self.labels += [("VSS", W // 2, 0), ("VDD", vdd_x, H // 2), ("VSS", W // 2, H)]
        # taps: ptap under the VSS rails, ntap under VDD, gapped where a gate crosses the middle
        ca, cc, aa = rule("Cnt_a"), rule("Cnt_c"), rule("Act_a")
        spans = [(0, 0, W), (H, 0, W)] + [(H // 2, a, b) for a, b in segs]
        for y, s0, s1 in spans:
            segs_ = [[s0, s1]]
            gaps = [(x, gh) for x, gh, ry in sorted(self.crossings) if ry == y]
            if gaps:
                for x, gap_half in gaps:
                    new = []
                    for a, b in segs_:
                        if x + gap_half <= a or x - gap_half >= b:
                            new.append([a, b])
                            continue
                        if x - gap_half - a >= aa:
                            new.append([a, x - gap_half])
                        if b - (x + gap_half) >= aa:
                            new.append([x + gap_half, b])
                    segs_ = new
            for a, b in segs_:
                if gaps and (b - a) * 2 * tap < nm(1000 * kit.rule("Act_d")):
                    continue    # a gapped tap piece below the Activ minimum area is left out
                self.add("Activ", db.Box(a, y - tap, b, y + tap))
                x = nm(r.tap_x0)
                placed = False
                while x < W:
                    if a + cc <= x - ca // 2 and x + ca // 2 <= b - cc:
                        self.add("Cont", db.Box(x - ca // 2, y - ca // 2, x + ca // 2, y + ca // 2))
                        placed = True
                    x += nm(r.tap_pitch)
                if not placed and b - a >= ca + 2 * cc:
                    x = snap((a + b) // 2)      # off the tap pitch: one contact in the middle of the piece
                    self.add("Cont", db.Box(x - ca // 2, y - ca // 2, x + ca // 2, y + ca // 2))
        psx = nm(r.psd_x_ovl)
        pst = nm(r.psd_tap_hw)
        for y in (0, H):
            self.add("pSD", db.Box(-psx, y - pst, W + psx, y + pst))
        fp = npn.footprint()
        for q, tr in self.hbt_places:
            # the VSS tap's pSD grown to meet the device's pSD ring (pSD.b forbids the slot between)
            bb = fp["bbox"].transformed(tr)
            x0, x1 = next((a, b) for z, a, b in self.zones if z is q)
            if bb.bottom > pst:
                self.add("pSD", db.Box(x0, -pst, x1, bb.bottom))
            if bb.top < H - pst:
                self.add("pSD", db.Box(x0, bb.top, x1, H + pst))
        nwx = nm(r.nw_x_ovl)
        for a, b in segs:
            for half in (0, 1):
                lo, hi = self.cy(half, nm(r.psd_lo)), self.cy(half, nm(r.psd_hi))
                self.add("pSD", db.Box(a - psx, min(lo, hi), b + psx, max(lo, hi)))
            self.add("NWell", db.Box(a - nwx, nm(r.nw_lo), b + nwx, H - nm(r.nw_lo)))
        self.add("prBoundary.boundary", db.Box(0, 0, W, H))

    def check_edges(self):
        """Everything but the template keeps half a spacing from the left/right edge, so
        any neighbour (ours mirrored, or a kit cell) can abut."""
        W = self.width
        keep = {"GatPoly": rule("Gat_b") // 2, "Cont": rule("Cnt_b") // 2}
        for layer, d in keep.items():
            for p in self.shapes.get(layer, db.Region()).merged().each():
                b = p.bbox()
                if b.left < d or b.right > W - d:
                    self.err(f"{layer} at x {b.left/1000:.3f}..{b.right/1000:.3f} is closer than "
                             f"{d/1000:.3f} um to the cell edge (y {b.bottom/1000:.3f}..{b.top/1000:.3f})")
        for _, x0, x1 in self.zones:
            # MOS poly and contacts stay out of the open frame by the same half spacing
            for layer, d in keep.items():
                for p in self.shapes.get(layer, db.Region()).merged().each():
                    b = p.bbox()
                    if b.right > x0 - d and b.left < x1 + d:
                        self.err(f"{layer} at x {b.left/1000:.3f}..{b.right/1000:.3f} reaches into the "
                                 f"HBT zone {x0/1000:.3f}..{x1/1000:.3f}")
        d = rule("M1_b") // 2
        for net, b in self.m1:
            if net in ("VDD", "VSS") and b.width() == W:
                continue          # the rails abut by design
            if b.left < d or b.right > W - d:
                self.err(f"Metal1 of {net} at x {b.left/1000:.3f}..{b.right/1000:.3f} is closer than "
                         f"{d/1000:.3f} um to the cell edge")

    def draw(self, layout: db.Layout) -> db.Cell:
        self.place_rows()
        self.place_columns()
        self.draw_hbts()
        self.draw_activ()
        self.draw_poly()
        self.draw_pins_straps()
        self.draw_contacts()
        self.check_edges()
        self.frame()
        cell = layout.create_cell(self.p.name)
        for q, tr in self.hbt_places:
            dev = npn.place(layout)
            cell.insert(db.CellInstArray(dev.cell_index(), tr))
        for name, reg in self.shapes.items():
            li = layout.layer(*kit.layer(name))
            cell.shapes(li).insert(reg.merged())
        lt = layout.layer(*kit.layer("Metal1.text"))
        for net, x, y in self.labels:
            cell.shapes(lt).insert(db.Text(net, db.Trans(x, y)))
        return cell
