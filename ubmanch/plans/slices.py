"""4-bit Manchester carry slices: four carry stages in one gate matrix.

Stage k computes the carry into bit k+1 from P_k, G_k and the carry into bit k;
even stages are aoi21 (true carry in, inverted carry out), odd stages oai21
with active-low P/G (inverted carry in, true carry out), so CI and CO are both
true polarity and slices chain.

ubm_carry4_st (16 sites): four copies of the 4-site x1 stages of
plans/static.py side by side, stage 0 at the right, stage 3 at the left (the
carry runs right to left: CI enters on the right, CO leaves on the left, so a
slice's CO meets the next slice's CI where they abut).  Each stage keeps its
x1 arrangement (A1/A2 devices in the bottom half, B1 in the top half, Y and the
inner node crossing on the jumpers at its ends).  A stage's output Y is picked
up from its own Y jumper pad in the bottom channel and run left at the pad
level 1.96 over the neighbour's inner-node jumper to the neighbour's A2 pad
(the carry input); where the output pad is low (aoi21 stages) the carry rises
just right of the boundary, and the neighbour's inner-node pad takes the narrow
(vertical) landing to leave it room.  Internal carries have no pins.
"""
from ..geom import nm, rule
from ..matrix import Pad, Pin, Plan, Strap
from ..template import Template

SITE = 0.48
STAGE_SITES = 4


def _stage(kind, pos, A1, A2, B1, Y, inner, carry_in_pin=True, y_pin=False, carry_out_to=None):
    """Columns, pads, pins and straps of one x1 stage at slot `pos` (0 = leftmost).

    kind 'aoi' / 'oai'; `inner` names the stage's inner node (p2 / n1 of the x1 cell).
    carry_out_to: column name of the left neighbour's A2 gate (its carry input pad), or None.
    """
    sfx = "abcd"[pos]
    c = {n: f"{n}{sfx}" for n in ("J0", "D1", "G2", "D3", "G4", "D5", "J6")}
    t0 = pos * STAGE_SITES                      # track offset
    X = lambda col, d=0.0: f"{c[col]}{d:+.3f}" if d else c[col]
    if kind == "aoi":
        rows = {
            "n1": [".", Y, B1, "VSS", ".", ".", "."],
            "p1": ["=" + Y, Y, B1, inner, ".", ".", "=" + inner],
            "p0": ["=" + Y, "VDD", A1, inner, A2, "VDD", "=" + inner],
            "n0": [".", Y, A1, "~", A2, "VSS", "."],
        }
        pads = [Pad(A1, c["G2"], 0, 1.96, dx=-0.135), Pad(A2, c["G4"], 0, 1.96, dx=0.135),
                Pad(Y, c["J0"], 0, 1.45, dx=0.085), Pad(inner, c["J6"], 0, 1.45, dx=-0.065),
                Pad(B1, c["G2"], 1, 1.5, dx=0.2),
                Pad(Y, c["J0"], 1, 1.5, dx=0.085), Pad(inner, c["J6"], 1, 2.7, dx=-0.065)]
        pins = [Pin(A1, t0 + 1, 0, 1.88, 2.665), Pin(B1, t0 + 2, 1, 1.115, 1.825)]
        if carry_in_pin:
            pins.append(Pin(A2, t0 + 3, 0, 1.88, 2.665))
        straps = [
            Strap(Y, 0, [(X("D1"), 0.7), (X("D1"), 1.45), (X("J0", 0.085), 1.45)]),
            Strap(inner, 0, [(X("D3"), 2.6), (X("D3"), 1.45), (X("J6", -0.065), 1.45)]),
            Strap(Y, 1, [(X("D1"), 0.7), (X("D1"), 3.0)]),
            Strap(inner, 1, [(X("D3"), 2.7), (X("J6", -0.065), 2.7)]),
        ]
        if carry_out_to:
            # rise just right of the boundary (clear of our A1 pin), then left at the pad level
            xr = X("J0", -0.045)
            straps.append(Strap(Y, 0, [(xr, 1.45), (xr, 1.96), (carry_out_to, 1.96)]))
    else:
        rows = {
            "n1": [".", Y, B1, inner, ".", ".", "."],
            "p1": ["=" + Y, Y, B1, "VDD", ".", ".", "=" + inner],
            "p0": ["=" + Y, Y, A1, "~", A2, "VDD", "=" + inner],
            "n0": [".", "VSS", A1, inner, A2, "VSS", "."],
        }
        pads = [Pad(A1, c["G2"], 0, 1.96, dx=0.105, vertical=True),
                Pad(A2, c["G4"], 0, 1.96, dx=0.135, vertical=True),
                Pad(Y, c["J0"], 0, 1.96, dx=0.085),
                # narrow landing: an aoi21 neighbour's carry rises just right of this pad
                Pad(inner, c["J6"], 0, 1.44, dx=-0.065, vertical=True),
                Pad(B1, c["G2"], 1, 1.615, dx=0.2),
                Pad(Y, c["J0"], 1, 1.5, dx=0.085), Pad(inner, c["J6"], 1, 0.7, dx=-0.065)]
        pins = [Pin(A1, t0 + 2, 0, 1.83, 2.665), Pin(B1, t0 + 2, 1, 1.535, 2.245)]
        if carry_in_pin:
            pins.append(Pin(A2, t0 + 3, 0, 1.83, 2.665))
        straps = [
            Strap(Y, 0, [(X("D1"), 2.6), (X("D1"), 1.96), (X("J0", 0.085), 1.96)]),
            Strap(inner, 0, [(X("D3"), 0.7), (X("D3"), 1.15), (X("J6", -0.115), 1.15), (X("J6", -0.115), 1.44)]),
            Strap(Y, 1, [(X("D1"), 0.7), (X("D1"), 3.0)]),
            Strap(inner, 1, [(X("D3"), 0.7), (X("J6", -0.065), 0.7)]),
        ]
        if carry_out_to:
            straps.append(Strap(Y, 0, [(X("J0", 0.085), 1.96), (carry_out_to, 1.96)]))
    if y_pin:
        pins.append(Pin(Y, t0 + 1, 1, 1.115, 1.825))
    cols = [(c[n], {r: rows[r][i] for r in rows}) for i, n in enumerate(("J0", "D1", "G2", "D3", "G4", "D5", "J6"))]
    return dict(cols=cols, pads=pads, pins=pins, straps=straps, x={c["J0"]: round(pos * STAGE_SITES * SITE + 0.155, 3)})


def _grid(cols):
    """Grid text from [(column name, {row: entry})]."""
    w = max(max(len(h), *(len(e[r]) for r in e)) for h, e in cols) + 2
    out = "     " + "".join(f"{h:{w}s}" for h, _ in cols) + "\n"
    for r in ("n1", "p1", "p0", "n0"):
        out += f"{r}:  " + "".join(f"{e[r]:{w}s}" for _, e in cols) + "\n"
    return out


def _slice(name, stages, wn, wp):
    cols, pads, pins, straps, x = [], [], [], [], {}
    for i, st in enumerate(stages):
        if i:
            # an empty diffusion column keeps the grid alternating between two jumpers
            cols.append((f"Dz{i}", {r: "." for r in ("n0", "p0", "p1", "n1")}))
        cols += st["cols"]
        pads += st["pads"]
        pins += st["pins"]
        straps += st["straps"]
        x.update(st["x"])
    return Plan(name=name, sites=STAGE_SITES * len(stages), grid=_grid(cols), wn=wn, wp=wp,
                pads=pads, pins=pins, straps=straps, x=x)


def ubm_carry4_st():
    # slots left to right: stage 3 (oai21, CO), stage 2 (aoi21), stage 1 (oai21), stage 0 (aoi21, CI)
    # carry input on A2 (G4 of the left neighbour: its pad sits at G4+0.135)
    s3 = _stage("oai", 0, "P3", "c3n", "G3", "CO", "n1_3", carry_in_pin=False, y_pin=True)
    s2 = _stage("aoi", 1, "P2", "c2", "G2", "c3n", "p2_2", carry_in_pin=False, carry_out_to="G4a+0.135")
    s1 = _stage("oai", 2, "P1", "c1n", "G1", "c2", "n1_1", carry_in_pin=False, carry_out_to="G4b+0.135")
    s0 = _stage("aoi", 3, "P0", "CI", "G0", "c1n", "p2_0", carry_in_pin=True, carry_out_to="G4c+0.135")
    return _slice("ubm_carry4_st", [s3, s2, s1, s0], 0.74, 1.12)


# -- dynamic (NORA) slice ----------------------------------------------------------------
#
# ubm_carry4_dyn (28 sites): stage 0 dn_aoi21 (6 sites), stage 1 dp_oai21 (8), stage 2
# dn_aoi21, stage 3 dp_oai21, left to right (the carry runs left to right: CI enters
# on the left, CO leaves on the right).  Each stage keeps the device arrangement of
# its single cell in plans/dynamic.py; what changes:
#   * the bottom PMOS band holds no devices in either stage kind, so two clock lines
#     run there the whole way: CLK at 3.26 (stage 0 .. stage 2) and CLKB at 2.84
#     (stage 1 .. stage 3), each picked up by pads placed right under it on the
#     clock poly columns (no Metal1 crossings); one CLK pin (stage 0), one CLKB pin
#     (stage 3);
#   * N -> P carry (top channel): the N stage's right f jumper pad moves low (0.85)
#     and outward, so the carry leaves the Y column at 1.45 over the f diffusion and
#     reaches the P stage's A2 gate on a pad at 1.2 in the top channel, where that
#     column has no NMOS;
#   * P -> N carry (top channel): the P stage's right Y pad strap at 1.9 simply
#     continues to the N stage's A2 pad (at 2.0, overlapping);
#   * with no CLK strap at 1.5 in the bottom channel, the N stages' A1 pins sit on
#     tracks 1.68/2.10, below the CLKB line.

YCLK, YCLKB = 3.26, 2.84      # clock lines in the bottom PMOS band (CLK 0.22 below the wide VDD rail: M1.e)


def _dn_stage(pos, off, A1, A2, B1, Y, x, f, carry_in_pin=True, carry_out_to=None, clk_pin=False):
    """A dn_aoi21 stage with its J0 at x=off (sites*0.48); pos is its column suffix."""
    c = {n: f"{n}{pos}" for n in ("J0", "D1", "G2", "D3", "G4", "D5", "G6", "D7", "J8")}
    X = lambda col, d=0.0: f"{c[col]}{d:+.3f}" if d else c[col]
    t0 = round(off / SITE)
    rows = {
        "n1": [".", f, A2, x, A1, Y, B1, f, "."],
        "p1": ["=" + f, "VDD", "CLK", x, "=" + A1, Y, "CLK", "VDD", "=" + f],
        "p0": ["=" + f, ".", "=CLK", ".", "=" + A1, ".", "=CLK", ".", "=" + f],
        "n0": [".", f, "CLK", "VSS", ".", "VSS", "CLK", f, "."],
    }
    w = {f"p1:{c['G2']}": 0.30, f"p1:{c['G6']}": 0.56, f"n0:{c['G2']}": 0.37, f"n0:{c['G6']}": 0.37}
    pads = [Pad(f, c["J0"], 1, 1.5, dx=0.085), Pad(f, c["J0"], 0, 1.1, dx=0.085), Pad(f, c["J8"], 0, 1.1, dx=-0.085),
            Pad(A2, c["G2"], 1, 2.0, dx=-0.14), Pad(B1, c["G6"], 1, 2.0, dx=0.14),
            Pad(A1, c["G4"], 0, 2.1), Pad("CLK", c["G2"], 0, YCLK), Pad("CLK", c["G6"], 0, YCLK)]
    pins = [Pin(B1, t0 + 4, 1, 1.955, 2.665), Pin(A1, t0 + 3, 0, 1.535, 2.245)]    # no CLK strap at 1.5 here: lower than the cell's
    if carry_in_pin:
        pins.append(Pin(A2, t0 + 1, 1, 1.955, 2.665))
    if clk_pin:
        pins.append(Pin("CLK", t0 + 1, 0, 2.375, YCLK + 0.08))   # tracks 2.52, 2.94; up into the CLK line
    straps = [
        Strap(f, 1, [(X("D1"), 0.7), (X("D1"), 1.5), (X("J0", 0.085), 1.5)]),
        Strap(x, 1, [(X("D3"), 0.7), (X("D3"), 3.1)]),
        Strap(Y, 1, [(X("D5"), 0.7), (X("D5"), 3.0)]),
        Strap(f, 0, [(X("J0", 0.085), 1.1), (X("J8", -0.085), 1.1)]),
        Strap(f, 0, [(X("D1"), 0.7), (X("D1"), 1.1)]),
        Strap(f, 0, [(X("D7"), 0.7), (X("D7"), 1.1)]),
    ]
    if carry_out_to:
        # right f jumper: low pad, shifted outward clear of the f diffusion; the carry passes above
        pads.append(Pad(f, c["J8"], 1, 0.85, dx=0.085))
        straps.append(Strap(f, 1, [(X("D7"), 0.85), (X("J8", 0.085), 0.85)]))
        gx, step = carry_out_to
        straps.append(Strap(Y, 1, [(X("D5"), 1.45), (step, 1.45), (step, 1.2), (gx, 1.2)]))
    else:
        pads.append(Pad(f, c["J8"], 1, 1.5, dx=-0.085))
        straps.append(Strap(f, 1, [(X("D7"), 0.7), (X("D7"), 1.5), (X("J8", -0.085), 1.5)]))
    cols = [(c[n], {r: rows[r][i] for r in rows}) for i, n in enumerate(c)]
    return dict(cols=cols, pads=pads, pins=pins, straps=straps, w=w, x={c["J0"]: round(off + 0.155, 3)},
                clk=(X("G2"), X("G6")))


def _dp_stage(pos, off, A1, A2, B1, Y, x, h, carry_in_pin=True, carry_out_to=None, y_pin=False, clkb_pin=False):
    """A dp_oai21 stage with its J0 at x=off."""
    names = ("J0", "D1", "G2", "D3", "G4", "D5", "G6", "D7", "G8", "D9", "G10", "D11", "J12")
    c = {n: f"{n}{pos}" for n in names}
    X = lambda col, d=0.0: f"{c[col]}{d:+.3f}" if d else c[col]
    t0 = round(off / SITE)
    rows = {
        "n1": [".", ".", ".", ".", ".", x, "CLKB", "VSS", ".", ".", ".", ".", "."],
        "p1": ["=" + Y, Y, A2, x, A1, h, "CLKB", "VDD", "CLKB", h, B1, Y, "=" + Y],
        "p0": ["=" + Y, ".", "=" + A2, ".", "=" + A1, ".", "=CLKB", ".", ".", ".", "=" + B1, ".", "=" + Y],
        "n0": [".", ".", ".", ".", ".", Y, "CLKB", "VSS", ".", ".", ".", ".", "."],
    }
    w = {f"n1:{c['G6']}": 0.30, f"p1:{c['G6']}": 0.56, f"p1:{c['G8']}": 0.56, f"n0:{c['G6']}": 0.37}
    pads = [Pad(Y, c["J0"], 1, 1.9, dx=0.085), Pad(Y, c["J12"], 1, 1.9, dx=-0.085),
            Pad(Y, c["J0"], 0, 1.2, dx=0.085), Pad(Y, c["J12"], 0, 1.2, dx=-0.085),
            Pad(A1, c["G4"], 0, 1.9, dx=0.1), Pad(B1, c["G10"], 0, 1.9),
            Pad("CLKB", c["G6"], 0, YCLKB), Pad("CLKB", c["G6"], 1, 1.1, dx=0.11), Pad("CLKB", c["G8"], 1, 1.6)]
    pins = [Pin(A1, t0 + 3, 0, 1.535, 2.245), Pin(B1, t0 + 6, 0, 1.535, 2.245)]
    if carry_in_pin:
        pads.append(Pad(A2, c["G2"], 0, 1.9, dx=-0.1))
        pins.append(Pin(A2, t0 + 1, 0, 1.535, 2.245))
    else:
        pads.append(Pad(A2, c["G2"], 1, 1.2))          # carry in from the left, top channel
    if y_pin:
        pins.append(Pin(Y, t0 + 5, 0, 0.695, 1.405))
    if clkb_pin:
        pins.append(Pin("CLKB", t0 + 4, 0, 2.375, 3.085))
    straps = [
        Strap(x, 1, [(X("D3"), 2.3), (X("D3"), 1.55), (X("D5"), 1.55), (X("D5"), 0.6)]),
        Strap(h, 1, [(X("D5"), 2.3), (X("D5"), 1.95), (X("D9"), 1.95), (X("D9"), 2.3)]),
        Strap(Y, 1, [(X("D1"), 2.3), (X("D1"), 1.9), (X("J0", 0.085), 1.9)]),
        Strap(Y, 1, [(X("D11"), 2.3), (X("D11"), 1.9), (X("J12", -0.085), 1.9)]),
        Strap(Y, 0, [(X("J0", 0.085), 1.2), (X("J12", -0.085), 1.2)]),
        Strap(Y, 0, [(X("D5"), 0.6), (X("D5"), 1.2)]),
        Strap("CLKB", 1, [(X("G6", 0.11), 1.1), (X("G8"), 1.1), (X("G8"), 1.6)]),
    ]
    if carry_out_to:
        straps.append(Strap(Y, 1, [(X("J12", -0.085), 1.9), (carry_out_to, 1.9)]))
    cols = [(c[n], {r: rows[r][i] for r in rows}) for i, n in enumerate(names)]
    return dict(cols=cols, pads=pads, pins=pins, straps=straps, w=w, x={c["J0"]: round(off + 0.155, 3)},
                clkb=X("G6"))


def ubm_carry4_dyn():
    o = [0.0, 6 * SITE, 14 * SITE, 20 * SITE]
    s0 = _dn_stage("a", o[0], "P0", "CI", "G0", "c1n", "x0", "f0", carry_in_pin=True,
                   carry_out_to=("G2b", f"J0b{0.46 - 0.155:+.3f}"), clk_pin=True)
    s1 = _dp_stage("b", o[1], "P1", "c1n", "G1", "c2", "x1", "h1", carry_in_pin=False, carry_out_to="G2c-0.140")
    s2 = _dn_stage("c", o[2], "P2", "c2", "G2", "c3n", "x2", "f2", carry_in_pin=False,
                   carry_out_to=("G2d", f"J0d{0.46 - 0.155:+.3f}"))
    s3 = _dp_stage("d", o[3], "P3", "c3n", "G3", "CO", "x3", "h3", carry_in_pin=False, y_pin=True, clkb_pin=True)
    p = _slice("ubm_carry4_dyn", [s0, s1, s2, s3], 0.74, 1.12)
    p.sites = 28
    for s in (s0, s1, s2, s3):
        p.w.update(s["w"])
    # the clock lines
    p.straps.append(Strap("CLK", 0, [(f"t{round(o[0] / SITE) + 1}", YCLK), (s2["clk"][1], YCLK)]))
    p.straps.append(Strap("CLKB", 0, [(s1["clkb"], YCLKB), (f"t{round(o[3] / SITE) + 4}", YCLKB)]))
    return p


# -- BiCMOS (NORA) slice ------------------------------------------------------------------
#
# ubm_carry4_bi (197 sites): stage 0 bn_aoi21 (49 sites), stage 1 bp_oai21 (50, the last one
# holding stage 2's jumpers Jk/Jb), stage 2 bn_aoi21 (49), stage 3 bp_oai21 (49), left to right
# (CI enters on the left, CO leaves on the right), each stage the device arrangement of its
# single cell (plans/bicmos.py: the HBTs between a left MOS group and the right group MR), but
# with its two npn13G2 in one zone, bbox against bbox (matrix.Hbt.pair: 31 sites for the two
# instead of 2 x 17), under one VDD bypass.  Inner nets keep the CDL's names (z0, ck1,
# ...).  Everything that runs from stage to stage uses the top half, on five levels L1..L5
# (cell y): over the HBT zones only L2..L5 (L1 would meet the VDD bypass), and each zone carries
# at most three of them:
#   * carries: a stage's Y comes up its inverter's gate (G21 / G22) into the top half and runs
#     right to the next stage's A2 gate, which takes a top-channel pad: c1 on L2, c2 on L1, c3
#     on L4;
#   * CLK (stages 0, 2; pin on stage 0 as in the cell): stage 0 brings it up G18 of its Q1 group
#     to L3, which runs over its zones and MR and straight through stage 1 to a jumper Jk
#     before Jb; Jk takes it down to stage 2's CLK strap in the bottom channel;
#   * CLKB (stages 1, 3; pin on stage 3): from stage 1's head pads (L2) right through the
#     inverter (below) and along L2 to a jumper Jb just before stage 2's J0, down to the bottom
#     PMOS band (YB, under the VDD rail: the band holds no devices in a bn stage's logic),
#     along it to a jumper Jc after J8 and up to L5, over stage 2's Q1 group, zones and MR to
#     stage 3, and down to its head pads at L2;
#   * a bp stage's clock inverter (MPI/MNI on G18) takes ck up D19 from n1 to p1, which would
#     wall off the top half: ck uses the jumper J20 instead (n1 drain to J20's upper pad at
#     L4, the corridor level; p1 drain and MPU's G16 on its lower pad at L1), so CLK (L3) and
#     CLKB (L2) pass between;
#   * the bn stages' corridors (z, yi) move to free levels: stage 0 yi L4 / z L5 (CLK on L3
#     leaves G18 under them), stage 2 yi L2 / z L3 (CLKB on L5 above them); the bp stages'
#     ub/h straps and ck link sit on L1, the head's CLKB on L2, ck on L4, MR's yi on L5;
#   * stage 2's A1 pin spans two tracks below the CLKB line in the bottom band; only stage 3's
#     Y (CO) keeps the cell's Y pin.
# kit DRC 0 (alone, in abutment, in a kit row stack) and kit LVS match against
# cdl/ubm_carry4_bi.cdl: tests/test_bicmos_layout.py.
# L1..L5 (cell y): a Metal1 pitch (width + space) apart, L5 the wide-metal space (M1.e) under the
# top VSS rail: 5.68, 6.02, 6.36, 6.70, 7.04
_L5 = (nm(Template().height) - nm(Template().row.rail_hw) - rule("M1_e") - rule("M1_a") // 2)
SL = tuple((_L5 - (4 - i) * (rule("M1_a") + rule("M1_b"))) / 1000 for i in range(5))


def ubm_carry4_bi():
    from . import bicmos as bi
    L1, L2, L3, L4, L5 = SL
    sites = (49, 50, 49, 49)     # stage 1 ends with stage 2's jumpers Jb, Jk
    o = [sum(sites[:i]) * SITE for i in range(4)]
    s0 = bi._bn("a", o[0], dict(A1="P0", A2="CI", B1="G0", Y="c1"), "0", zc=L5, yic=L4, y_pin=False,
                cout=L2, clk_up=L3, pair=True)
    s1 = bi._bp("b", o[1], dict(A1="P1", A2="c1", B1="G1", Y="c2"), "1", ubl=L1, ckb_t=L2, ck_t=L1, ckc=L4,
                yic=L5, cin=L2, y_pin=False, clkb_pin=None, cout=L1, ck_jumper=True, pair=True)
    s2 = bi._bn("c", o[2], dict(A1="P2", A2="c2", B1="G2", Y="c3"), "2", zc=L3, yic=L2, a2_pin=False, cin=L1,
                clk_pin=False, y_pin=False, cout=L4, jumpers=(L2, L3, L5), pair=True)
    s3 = bi._bp("d", o[3], dict(A1="P3", A2="c3", B1="G3", Y="CO"), "3", ubl=L1, ckb_t=L2, ck_t=L1, ckc=L4,
                yic=L5, cin=L4, clkb_pin=(6.445, 5.96), ck_jumper=True, pair=True)
    top = bi.top
    cols, pads, pins, straps, w, x, hbts = [], [], [], [], {}, {}, []
    for st in (s0, s1, s2, s3):      # each stage ends on a diffusion column, begins on a poly one
        cols += st["cols"]
        pads += st["pads"]
        pins += st["pins"]
        straps += st["straps"]
        w.update(st["w"])
        x.update(st["x"])
        hbts += st["hbts"]
    straps += [
        Strap("c1", 1, [("G21a", top(L2)), ("G2b", top(L2))]),
        Strap("c2", 1, [("G22b", top(L1)), ("G2c+0.100", top(L1))]),
        Strap("c3", 1, [("G21c", top(L4)), ("G2d", top(L4))]),
        Strap("CLK", 1, [("G18a", top(L3)), ("Jkc", top(L3))]),
        Strap("CLKB", 1, [("G18b", top(L2)), ("Jbc", top(L2))]),
        Strap("CLKB", 1, [("Jcc", top(L5)), ("G6d", top(L5)), ("G6d", top(L2))]),
    ]
    return Plan(name="ubm_carry4_bi", sites=sum(sites), grid=bi._grid(cols), wn=0.74, wp=0.56, w=w, x=x,
                hbts=hbts, pads=pads, pins=pins, straps=straps)
