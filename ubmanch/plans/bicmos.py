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
"""
from ..matrix import Hbt, Pad, Pin, Plan, Strap
from ..template import Template

H = Template().height    # cell height (um), for the top half's row-local y of corridor levels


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
    grid = """
         J0  D1  G2  D3  G4  D5  G6  D7  J8  D9  G10 D11 G12 D13 G14 D15 J16 D17 G18 D19 Q1 Q2 D20 G21 D22 J23 D24 G25 D26 G27 D28
     n1: .   f   A2  ~   A1  z   B1  f   .   .   .   .   .   .   .   .   .   .   .   .   .  .  .   .   .   .   .   .   .   .   .
     p1: =f  .   .   .   =A1 z   CLK VDD =f  .   =yi .   .   .   =z  .   .   .   .   .   .  .  .   .   .   =yi .   =yi .   =z  .
     p0: =f  .   .   .   =A1 .   =CLK .  =f  .   =yi VDD CLK pb  z   Y   =Y  Y   CLK VDD .  .  VDD Y   yi  =yi nb  yi  ~   z   VDD
     n0: .   f   CLK VSS .   VSS CLK f   .   f   yi  Y   .   .   .   .   .   Y   CLK pb  .  .  VSS Y   yi  =yi nb  yi  VSS z   nb
    """
    w = {"n0:G2": 0.37, "n0:G6": 0.37, "p1:G6": 0.30, "n0:G10": 0.30, "p0:G14": 0.30, "n0:G18": 0.30,
         "p0:G21": 0.30, "n0:G21": 0.30, "p0:G25": 1.12, "p0:G27": 1.12, "n0:G25": 0.30, "n0:G27": 0.30,
         "p0:G12": 1.12}
    ck, yn, pbp, yp, pbn = 1.72, 1.38, 2.06, 2.42, 1.05     # bottom channel levels, cell y
    nbp, nbn, ym = 1.98, 1.38, 2.6                           # MR bottom channel levels
    zc, yic = 6.6, 6.0                                       # corridor, cell y
    top = lambda y: round(H - y, 3)  # noqa: E731  (cell y -> top-half row-local y)
    return Plan(
        name="ubm_bn_aoi21_x1", sites=52, grid=grid, wn=0.74, wp=0.56, w=w,
        hbts=[Hbt("Q1", c="VDD", b="pb", e="Y"), Hbt("Q2", c="Y", b="nb", e="VSS")],
        pads=[Pad("f", "J0", 1, 1.5, dx=0.085), Pad("f", "J8", 1, 1.5, dx=-0.085),
              Pad("f", "J0", 0, 1.1, dx=0.085), Pad("f", "J8", 0, 1.1, dx=-0.085),
              Pad("A2", "G2", 1, 2.0, dx=-0.1), Pad("B1", "G6", 1, top(5.1), dx=0.14),
              Pad("A1", "G4", 0, 2.5),
              Pad("CLK", "G2", 0, ck), Pad("CLK", "G6", 0, ck), Pad("CLK", "G12", 0, ck), Pad("CLK", "G18", 0, ck),
              Pad("yi", "G10", 1, top(5.38), dx=0.05), Pad("z", "G14", 1, top(zc)),
              Pad("Y", "J16", 0, yp), Pad("Y", "J16", 0, yn),
              Pad("Y", "G21", 0, ym, dx=-0.14), Pad("yi", "J23", 0, 2.32, dx=-0.12), Pad("yi", "J23", 0, 1.04, dx=-0.12),
              Pad("yi", "J23", 1, top(yic)), Pad("yi", "G25", 1, top(yic)), Pad("z", "G27", 1, top(zc))],
        pins=[Pin("A2", 1, 1, 1.955, 2.665), Pin("B1", 4, 1, top(5.185), top(4.895), span=1),
              Pin("A1", 3, 0, 2.375, 3.085), Pin("CLK", 1, 0, 1.535, 2.245),
              Pin("Y", 13, 0, 2.36, 3.09)],
        straps=[
            # logic (as ubm_dn_aoi21_x1)
            Strap("f", 1, [("D1", 0.7), ("D1", 1.5), ("J0+0.085", 1.5)]),
            Strap("f", 1, [("D7", 0.7), ("D7", 1.5), ("J8-0.085", 1.5)]),
            Strap("f", 0, [("J0+0.085", 1.1), ("D9", 1.1)]),
            Strap("f", 0, [("D1", 0.7), ("D1", 1.1)]),
            Strap("f", 0, [("D7", 0.7), ("D7", 1.1)]),
            Strap("f", 0, [("D9", 0.6), ("D9", 1.1)]),
            Strap("A1", 0, [("G4", 2.5), ("t3", 2.5)]),
            Strap("CLK", 0, [("t1", ck), ("G18", ck)]),
            # z: D5 down to MPZ, out right under the f pads, up into the corridor, over to MR's G27
            Strap("z", 1, [("D5", 0.7), ("D5", 3.1)]),
            Strap("z", 1, [("D5", top(5.72)), (2.7, top(5.72)), (2.7, top(zc)), ("G27", top(zc))]),
            # yi: from MR's J23/G25 along the corridor down to G10 (MNZ)
            Strap("yi", 1, [("G10+0.05", top(5.38)), (3.3, top(5.38)), (3.3, top(yic)), ("G25", top(yic))]),
            # Q1 group
            Strap("Y", 0, [("D11", 0.6), ("D11", yn), ("D17", yn)]),
            Strap("Y", 0, [("D17", 0.6), ("D17", yn)]),
            Strap("Y", 0, [("D15", 3.1), ("D15", yp), ("t13", yp)]),
            Strap("Y", 0, [("D17", 2.9), ("D17", yp)]),
            Strap("pb", 0, [("D13", 2.9), ("D13", pbp), ("t14", pbp), ("t14", 2.41), ("Q1-0.9", 2.41)]),
            Strap("pb", 0, [("D19", 0.6), ("D19", pbn), ("Q1", pbn), ("Q1", 2.4)]),
            # Q1 collector up into the VDD bypass over it
            Strap("VDD", 0, [("Q1", 4.7), ("Q1", 5.2)]),
            # Q1 emitter (Y) on to Q2's collector, round the inside of Q2's bypass
            Strap("Y", 0, [("t13", 2.88), ("Q2-1.65", 2.88), ("Q2-1.65", 4.685), ("Q2-0.9", 4.685)]),
            # Q2 emitter to the VSS rail, left of its base
            Strap("VSS", 0, [("Q2-0.3", 3.3), ("Q2-1.25", 3.3), ("Q2-1.25", 0.0)]),
            # Q2 base out right to MR: from its side (to MPS in p0) and from below (to MNK/MND in n0)
            Strap("nb", 0, [("Q2+0.9", 2.41), ("Q2+1.25", 2.41), ("Q2+1.25", nbp), ("D24", nbp), ("D24", 2.9)]),
            Strap("nb", 0, [("Q2", 2.4), ("Q2", nbn), ("D28", nbn), ("D28", 0.6)]),
            Strap("nb", 0, [("D24", 0.6), ("D24", nbn)]),
            # Q2 collector (Y) out right to the inverter's gate
            Strap("Y", 0, [("Q2+0.9", 4.685), ("Q2+1.6", 4.685), ("Q2+1.6", ym), ("G21-0.14", ym)]),
            # MR: the inverter's two yi drains onto the jumper J23
            Strap("yi", 0, [("D22", 3.1), ("D22", 2.32), ("J23-0.12", 2.32)]),
            Strap("yi", 0, [("D22", 0.6), ("D22", 1.04), ("J23-0.12", 1.04)]),
        ],
    )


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
    grid = """
         J0  D1  G2  D3  G4  D5  G6   D7  G8   D9  G10 D11 J12 D13 J14 D15 G16  D17 G18  D19 J20 Q1 Q2 D21 G22 D23 J24 D25 G26 D27 G28 D29
     n1: .   .   .   .   .   .   .    .   .    .   .   .   .   .   .   .   .    VSS CLKB ck  .   .  .  .   .   .   .   .   .   .   .   .
     p1: =ub ub  A2  ~   A1  h   CLKB VDD CLKB h   B1  ub  =ub .   .   .   =ck  VDD CLKB ck  .   .  .  .   .   .   =yi .   =yi .   =ck .
     p0: =ub .   =A2 .   =A1 .   =CLKB .  .    .   =B1 .   =ub .   =Y  Y   ck   ub  CLKB Y   =Y  .  .  VDD Y   yi  =yi qb  yi  ~   ck  VDD
     n0: .   .   .   .   .   .   .    .   .    .   .   .   .   .   .   VSS CLKB Y   CLKB ub  .   .  .  VSS Y   yi  =yi qb  yi  VSS ck  qb
    """
    w = {"p1:G6": 0.56, "p1:G8": 0.56, "p0:G16": 0.30, "n0:G16": 0.37, "n0:G18": 0.30, "p1:G18": 0.56,
         "n1:G18": 0.30, "p0:G22": 0.30, "n0:G22": 0.30, "n0:G26": 0.30, "n0:G28": 0.30}
    yp, ub, yn, ckb, ubn = 2.3, 1.95, 1.6, 1.2, 0.95     # bottom channel levels, cell y
    qbp, qbn, ym = 1.98, 1.38, 2.6                        # MR bottom channel levels
    ckc, ckb_t, ck_t = 6.6, 6.3, 5.88                     # corridor ck; top CLKB strap; top ck link
    top = lambda y: round(H - y, 3)  # noqa: E731  (cell y -> top-half row-local y)
    return Plan(
        name="ubm_bp_oai21_x1", sites=52, grid=grid, wn=0.30, wp=1.12, w=w,
        x={"J14": 3.75},              # D13 is empty: J14 kept clear of J12 and its pads by hand
        hbts=[Hbt("Q1", c="VDD", b="ub", e="Y"), Hbt("Q2", c="Y", b="qb", e="VSS")],
        pads=[Pad("ub", "J0", 1, 1.9, dx=0.085), Pad("ub", "J12", 1, 1.9, dx=-0.085),
              Pad("ub", "J0", 0, ub, dx=0.085), Pad("ub", "J12", 0, ub, dx=-0.085),
              Pad("CLKB", "G6", 1, top(ckb_t)), Pad("CLKB", "G8", 1, top(ckb_t)), Pad("CLKB", "G18", 1, top(ckb_t), dx=-0.1, vertical=True),
              Pad("CLKB", "G6", 0, ckb), Pad("CLKB", "G16", 0, ckb, dx=-0.1, vertical=True),
              Pad("A2", "G2", 0, 2.55, dx=-0.1), Pad("A1", "G4", 0, 2.55, dx=0.1), Pad("B1", "G10", 0, 2.55),
              Pad("ck", "G16", 1, top(ck_t)),
              Pad("Y", "J14", 0, yp, dx=-0.1), Pad("Y", "J14", 0, yn, dx=-0.1),
              Pad("Y", "J20", 0, yp, dx=0.1), Pad("Y", "J20", 0, yn, dx=0.1),
              Pad("Y", "G22", 0, ym, dx=-0.14), Pad("yi", "J24", 0, 2.32, dx=-0.12), Pad("yi", "J24", 0, 1.04, dx=-0.12),
              Pad("yi", "J24", 1, top(6.0)), Pad("yi", "G26", 1, top(6.0)), Pad("ck", "G28", 1, top(ckc))],
        pins=[Pin("A2", 1, 0, 2.375, 3.085), Pin("A1", 3, 0, 2.375, 3.085), Pin("B1", 5, 0, 2.375, 3.085),
              Pin("CLKB", 3, 1, top(6.445), top(6.155), span=1), Pin("Y", 13, 0, 2.36, 3.09)],
        straps=[
            # network (as ubm_dp_oai21_x1): ub ends down the jumpers, h ends joined over the head
            Strap("ub", 1, [("D1", 2.3), ("D1", 1.9), ("J0+0.085", 1.9)]),
            Strap("ub", 1, [("D11", 2.3), ("D11", 1.9), ("J12-0.085", 1.9)]),
            Strap("h", 1, [("D5", 2.3), ("D5", 1.95), ("D9", 1.95), ("D9", 2.3)]),
            Strap("CLKB", 1, [("G6", top(ckb_t)), ("G18-0.1", top(ckb_t))]),
            Strap("A1", 0, [("G4+0.1", 2.55), ("t3", 2.55)]),
            # clock inverter: ck across the channel at D19, to MPU's gate (G16) and out to the corridor
            Strap("ck", 1, [("D19", 0.6), ("D19", 3.1)]),
            Strap("ck", 1, [("G16", top(ck_t)), ("D19", top(ck_t))]),
            Strap("ck", 1, [("D19", top(ckc)), ("G28", top(ckc))]),
            Strap("yi", 1, [("J24", top(6.0)), ("G26", top(6.0))]),
            # bottom: CLKB low from the head's pad to MNY; ub along the middle to Q4's base
            Strap("CLKB", 0, [("G6", ckb), ("G16-0.1", ckb)]),
            Strap("ub", 0, [("J0+0.085", ub), ("t14", ub), ("t14", 2.41), ("Q1-0.9", 2.41)]),
            Strap("ub", 0, [("D17", 2.9), ("D17", ub)]),
            Strap("ub", 0, [("D19", 0.6), ("D19", ubn), ("Q1", ubn), ("Q1", 2.4)]),
            # Y: p0 ends high, n0 end low, joined through J14/J20; out to the pin and Q4's emitter
            Strap("Y", 0, [("D15", 3.1), ("D15", yp), ("J14-0.1", yp)]),
            Strap("Y", 0, [("J14-0.1", yn), ("J20+0.1", yn)]),
            Strap("Y", 0, [("D17", 0.6), ("D17", yn)]),
            Strap("Y", 0, [("D19", 2.9), ("D19", yp), ("t13", yp)]),
            # zones and MR as in ubm_bn_aoi21_x1
            Strap("VDD", 0, [("Q1", 4.7), ("Q1", 5.2)]),
            Strap("Y", 0, [("t13", 2.88), ("Q2-1.65", 2.88), ("Q2-1.65", 4.685), ("Q2-0.9", 4.685)]),
            Strap("VSS", 0, [("Q2-0.3", 3.3), ("Q2-1.25", 3.3), ("Q2-1.25", 0.0)]),
            Strap("qb", 0, [("Q2+0.9", 2.41), ("Q2+1.25", 2.41), ("Q2+1.25", qbp), ("D25", qbp), ("D25", 2.9)]),
            Strap("qb", 0, [("Q2", 2.4), ("Q2", qbn), ("D29", qbn), ("D29", 0.6)]),
            Strap("qb", 0, [("D25", 0.6), ("D25", qbn)]),
            Strap("Y", 0, [("Q2+0.9", 4.685), ("Q2+1.6", 4.685), ("Q2+1.6", ym), ("G22-0.14", ym)]),
            Strap("yi", 0, [("D23", 3.1), ("D23", 2.32), ("J24-0.12", 2.32)]),
            Strap("yi", 0, [("D23", 0.6), ("D23", 1.04), ("J24-0.12", 1.04)]),
        ],
    )
